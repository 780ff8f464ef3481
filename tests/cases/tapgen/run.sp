tapgen post case, one kit PMOS and one kit NMOS between the taps
* ----------------------------------------------------------------------------
* run.sp    run deck of the synthetic tapgen post script runs
* ----------------------------------------------------------------------------

.param vcc     = 12.0
.param vddh    = 3.3
.param t_edge  = 20u
.param t_vl    = 60u

.subckt tapgen vcc vddh t1 t2 t3 vl vss
xp  t3  t2    vcc vcc sg13_hv_pmos w=1u l=0.4u ng=1
xn  vl  vddh  t1  vss sg13_hv_nmos w=1u l=0.45u ng=1
.ends tapgen

vvcc  vcc   0  {vcc}
vvdh  vddh  0  {vddh}
xtg   vcc vddh t1 t2 t3 vl 0 tapgen

.save v(vcc) v(vddh) v(t1) v(t2) v(t3) v(vl)

.control
alterparam t_edge = 1
alterparam t_vl = 1
.endc

.end
