stress figure against a measure of the same pair
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include meas_cells.spice

vcc vcc 0 pwl(0 0 1u 6 2u 6)
vin in  0 pulse(0 3.3 0.2u 10n 10n 0.5u 1u)
xleg vcc in out 0 leg

* worst pair of the run and the supply, the highest well
.meas tran vpair max par('abs(v(out) - v(xleg.xstage.low))')
.meas tran vwell max par('abs(v(vcc))')

.control
set num_threads=1
run
write meas.raw
.endc
.tran 5n 2u
.end
