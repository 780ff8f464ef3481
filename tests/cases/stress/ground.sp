a subcircuit port named GND in a real run
.lib cornerMOShv.lib mos_tt

.subckt cell d g GND
xm d g gnd gnd sg13_hv_nmos w=1u l=0.45u
.ends cell

vd    dnode  0     1
vg    gnode  GND   1
vlift lifted gnd   3
xc    dnode gnode lifted cell

.meas tran vdrain max par('abs(v(dnode))')

.control
set num_threads=1
run
write ground.raw
.endc
.tran 10n 100n
.end
