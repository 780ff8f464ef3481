extracted stack_n4 with its gates on one level and EL ramped to 12 V
.lib cornerMOShv.lib mos_tt
.include stack_n4.spice

vsnk snk 0 0
vg1  g1  0 3.3
vg2  g2  0 3.3
vg3  g3  0 3.3
vg4  g4  0 3.3
vel  el  0 pwl(0 0 1u 12 2u 12)
xn4  snk g1 g2 g3 g4 n12 n23 n34 el 0 stack_n4

.meas tran vtop max par('abs(v(el) - v(n34))')

.control
set num_threads=1
run
write extracted.raw
.endc
.tran 20n 2u
.end
