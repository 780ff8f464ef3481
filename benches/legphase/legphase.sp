legphase one pulse pair of conducting legs on the extracted tapgen at codes 1 to 3
* ----------------------------------------------------------------------------
* legphase.sp    conducting legs on the real taps, codes 1 to 3
* ----------------------------------------------------------------------------

.param code     = 1
.param t_vcc    = 10u
.param t_first  = 40u
.param w_phase  = 10u
.param t_gap    = 2u
.param t_order  = 200n
.param t_edge   = 5n
.param t_settle = 4u

* ============================================================================
* Supplies and taps
* ============================================================================

vcc   vcc   0  pwl(0 0 {t_vcc} {vcc})
vvdh  vddh  0  {vddh}
xtg   vcc vddh t1 t2 t3 vl 0 tapgen

* tap currents of each leg
vt1a  t1  t1a  0
vt2a  t2  t2a  0
vt3a  t3  t3a  0
vt1b  t1  t1b  0
vt2b  t2  t2b  0
vt3b  t3  t3b  0

* ============================================================================
* Phase timing
* ============================================================================
* After the idle rest, a cathodic phase from t_first and an anodic phase
* t_gap after its end, each w_phase long. Order B: the sink stack and the sink
* current switch first, the source stack t_order later, and they turn off in
* the reverse order.

.param t_ano = {t_first + w_phase + t_gap}

vsa   sa    0  pwl(0 0 {t_first + t_order} 0 {t_first + t_order + t_edge} 1
+                  {t_first + w_phase - t_order} 1 {t_first + w_phase - t_order + t_edge} 0)
vsb   sb    0  pwl(0 0 {t_ano + t_order} 0 {t_ano + t_order + t_edge} 1
+                  {t_ano + w_phase - t_order} 1 {t_ano + w_phase - t_order + t_edge} 0)
vka   ka    0  pwl(0 0 {t_ano} 0 {t_ano + t_edge} 1 {t_ano + w_phase} 1 {t_ano + w_phase + t_edge} 0)
vkb   kb    0  pwl(0 0 {t_first} 0 {t_first + t_edge} 1 {t_first + w_phase} 1 {t_first + w_phase + t_edge} 0)
vden  den   0  pwl(0 0 {t_first} 0 {t_first + t_edge} 1 {t_first + w_phase} 1 {t_first + w_phase + t_edge} 0
+                  {t_ano} 0 {t_ano + t_edge} 1 {t_ano + w_phase} 1 {t_ano + w_phase + t_edge} 0)

* ============================================================================
* Switch drives and sink
* ============================================================================
* The drives stand in for lsh (P1 off at VCC, on at T3) and ctl (N1 off at
* 0 V, on at VL). Each gate is switched between its two levels through
* 500 Ohm, whose conductance moves in t_edge, so the gate charge comes from
* tapgen. The sink stands in for dac3.

bgpa1 gpa   t3   i = (v(gpa) - v(t3)) * v(sa) / 500
bgpa0 gpa   vcc  i = (v(gpa) - v(vcc)) * (1 - v(sa)) / 500
bgpb1 gpb   t3   i = (v(gpb) - v(t3)) * v(sb) / 500
bgpb0 gpb   vcc  i = (v(gpb) - v(vcc)) * (1 - v(sb)) / 500
bgna1 gna   vl   i = (v(gna) - v(vl)) * v(ka) / 500
bgna0 gna   0    i = v(gna) * (1 - v(ka)) / 500
bgnb1 gnb   vl   i = (v(gnb) - v(vl)) * v(kb) / 500
bgnb0 gnb   0    i = v(gnb) * (1 - v(kb)) / 500
bdac  snk   0  i = code * 0.5m * v(den) * tanh(v(snk) / 0.1)
csnk  snk   0  5p
rsnk  snk   0  100meg

* ============================================================================
* Legs and electrode pair
* ============================================================================

xla   vcc t1a t2a t3a gpa gna ea snk 0 leg
xlb   vcc t1b t2b t3b gpb gnb eb snk 0 leg
vrs   ea   ers  0
rs    ers  em   2.78k
cdl   em   eb   319n
rf    em   eb   56.2k

* ngspice's own sparse solver, not KLU. With KLU the solver took about 20
* iterations a point on some extractions of the same cells and ran past ten
* minutes a corner. The other options are those of the leg benches
* (benches/leg/hbridge.inc) but rshunt. Without trtol = 1, some runs stopped
* with a time step too small at T3 at the sink turn-on.
.option method = gear abstol = 1e-10 itl4 = 50 trtol = 1

* Each run stops at the end of its anodic phase, t_first + 2 w_phase + t_gap,
* which post.py checks against the run.

.control
set num_threads = 1
foreach c 1 2 3
  alterparam code = $c
  reset
  tran 0.2u 62u
  write legphase_{$c}.raw
  destroy all
end
rusage totalcputime
.endc

.end
