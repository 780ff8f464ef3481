legphase post case, one kit PMOS in tapgen and in each leg
* ----------------------------------------------------------------------------
* run.sp    run deck of the synthetic legphase post script runs
* ----------------------------------------------------------------------------

.param vcc      = 12.0
.param t_first  = 40u
.param w_phase  = 10u
.param t_gap    = 2u
.param t_order  = 200n
.param t_settle = 4u
.param t_ano    = {t_first + w_phase + t_gap}

* T3 is kept off the tapgen device, so only post.py itself reads it.
.subckt tapgen vcc vddh t1 t2 t3 vl gnd
xp  t1  t1   t2   t2   sg13_hv_pmos w=1u l=0.4u ng=1
.ends tapgen

.subckt leg vcc t1 t2 t3 gp1 gn1 el snk gnd
xp  st  gp1  vcc  vcc  sg13_hv_pmos w=1u l=0.4u ng=1
.ends leg

vcc   vcc   0  {vcc}
vvdh  vddh  0  3.3
xtg   vcc vddh t1 t2 t3 vl 0 tapgen

vt1a  t1  t1a  0
vt2a  t2  t2a  0
vt3a  t3  t3a  0
vt1b  t1  t1b  0
vt2b  t2  t2b  0
vt3b  t3  t3b  0

rgpa  gpa  vcc  500
rgna  gna  0    500
rgpb  gpb  vcc  500
rgnb  gnb  0    500
rsnk  snk  0    100meg
xla   vcc t1a t2a t3a gpa gna ea snk 0 leg
xlb   vcc t1b t2b t3b gpb gnb eb snk 0 leg

vrs   ea   ers  0
rs    ers  em   2.78k
cdl   em   eb   319n
rf    em   eb   56.2k

.control
op
.endc

.end
