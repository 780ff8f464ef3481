legforced one leg off with its electrode forced from 0 V to 12 V and back
* ----------------------------------------------------------------------------
* legforced.sp    electrode of an idle leg forced across the whole range
* ----------------------------------------------------------------------------
* Every switch is off. The electrode of leg A rises from 0 V to VCC in 1 us
* through 100 Ohm from an ideal source, stays 3 us and falls back in 1 us.
* The other electrode is held at 0 V across the thesis load. Its leg is left
* out: with its electrode held it only repeats leg A's starting state, and on
* the extracted netlist it would double the run time.

.param t_init  = 0
.param t_cat   = 0
.param t_ano   = 0
.param t_dis   = 0
.param t_edge  = 1u
.param t_order = 0
.param t_up    = 1u
.param t_down  = 5u

vcc   vcc  0  {vcc}
vt1   t1   0  {vcc / 4}
vt2   t2   0  {vcc / 2}
vt3   t3   0  {3 * vcc / 4}
vvl   vl   0  3.0
vgpa  gpa  0  {vcc}
vgna  gna  0  0
csnk  snk  0  5p
rsnk  snk  0  100meg
xla   vcc t1 t2 t3 gpa gna ea snk 0 leg
vfe   fe   0  pwl(0 0 {t_up} 0 {t_up + t_edge} {vcc} {t_down} {vcc} {t_down + t_edge} 0)
rfe   fe   ea  100
veb   eb   0  0
vrs   ea   ers  0
rs    ers  em   2.78k
cdl   em   eb   319n
rf    em   eb   56.2k

.option method = gear klu
.include $ROOT/benches/leg/save.inc

.control
set num_threads = 1
tran 0.5n 9u 0 0.5n
write legforced_A_forced_0.raw
rusage totalcputime
.endc

.end
