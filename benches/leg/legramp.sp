legramp VCC ramps with the driver idle, VL before and after VCC
* ----------------------------------------------------------------------------
* legramp.sp    device stress while VCC rises from 0 V to 12 V
* ----------------------------------------------------------------------------
* The taps follow VCC as k x VCC / 4. Every switch is off: P1 gates follow
* VCC and N1 gates stay at 0 V. VL is 3.0 V from the start, or rises to
* 3.0 V in 1 us after VCC has settled. The electrode pair carries the thesis
* load and floats.

.param t_init  = 0
.param t_cat   = 0
.param t_ano   = 0
.param t_dis   = 0
.param t_edge  = 1u
.param t_order = 0
.param t_ramp  = 10u
.param vl_late = 0

vcc   vcc  0  pwl(0 0 1u 0 {1u + t_ramp} {vcc})
bt1   t1   0  v = v(vcc) / 4
bt2   t2   0  v = v(vcc) / 2
bt3   t3   0  v = 3 * v(vcc) / 4
vvl   vl   0  pwl(0 {3.0 * (1 - vl_late)} {2u + t_ramp} {3.0 * (1 - vl_late)} {3u + t_ramp} 3.0)
bgpa  gpa  0  v = v(vcc)
bgpb  gpb  0  v = v(vcc)
vgna  gna  0  0
vgnb  gnb  0  0
csnk  snk  0  5p
rsnk  snk  0  100meg
xla   vcc t1 t2 t3 gpa gna ea snk 0 leg
xlb   vcc t1 t2 t3 gpb gnb eb snk 0 leg
vrs   ea   ers  0
rs    ers  em   2.78k
cdl   em   eb   319n
rf    em   eb   56.2k

.option method = gear klu
.include $ROOT/benches/leg/save.inc

* Each ramp takes at least 100 time steps. Ten times finer steps moved no
* figure by more than 0.03 mV at any corner and took 3.5 times as long.

.control
set num_threads = 1
alterparam t_ramp = 10u
reset
tran 100n 20u
write legramp_A_early10_0.raw
destroy all

alterparam vl_late = 1
reset
tran 100n 20u
write legramp_A_late10_0.raw
destroy all

alterparam t_ramp = 100u
alterparam vl_late = 0
reset
tran 1u 110u
write legramp_A_early100_0.raw
destroy all

alterparam vl_late = 1
reset
tran 1u 110u
write legramp_A_late100_0.raw
destroy all
rusage totalcputime
.endc

.end
