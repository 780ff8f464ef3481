tapgen taps, VL, tap droop and supply ramps of the tap generator
* ----------------------------------------------------------------------------
* tapgen.sp    taps, VL, droop and supply ramps of tapgen
* ----------------------------------------------------------------------------

.param vcc_on  = 1
.param vdh_on  = 1
.param t_on    = 5u
.param t_ramp  = 10u
.param t_h     = 5u
.param t_edge  = 20u
.param t_vl    = 60u
.param i_load  = 0

* The leg bench's tap charge over one period at code 6 on the extracted leg
* (tt), drawn in one 1 ns triangle each. VL carries the gate charge of one N1
* switch, 200/0.6 um taken to 3 V, rounded up to 3 pC.
.param q_t1    = 6.32p
.param q_t2    = 2.38p
.param q_t3    = 4.03p
.param q_vl    = 3p

* ============================================================================
* Supplies and loads
* ============================================================================

vvcc  vcc   0  pwl(0 {vcc_on * vcc} {t_on} {vcc_on * vcc} {t_on + t_ramp} {vcc})
vvdh  vddh  0  pwl(0 {vdh_on * vddh} {t_h} {vdh_on * vddh} {t_h + t_ramp} {vddh})
xtg   vcc vddh t1 t2 t3 vl 0 tapgen

il    vl  0  {i_load}
it1   t1  0  pwl(0 0 {t_edge} 0 {t_edge + 0.5n} {2 * q_t1 / 1n} {t_edge + 1n} 0)
it2   0   t2 pwl(0 0 {t_edge} 0 {t_edge + 0.5n} {2 * q_t2 / 1n} {t_edge + 1n} 0)
it3   0   t3 pwl(0 0 {t_edge} 0 {t_edge + 0.5n} {2 * q_t3 / 1n} {t_edge + 1n} 0)
ivl   vl  0  pwl(0 0 {t_vl} 0 {t_vl + 0.5n} {2 * q_vl / 1n} {t_vl + 1n} 0)

.option method = gear klu
.save v(vcc) v(vddh) v(t1) v(t2) v(t3) v(vl) i(vvcc) i(vvdh)

.control
set num_threads = 1

* ============================================================================
* Rest and standby
* ============================================================================

op
let t1_err = v(t1) - v(vcc) / 4
let t2_err = v(t2) - v(vcc) / 2
let t3_err = v(t3) - 3 * v(vcc) / 4
let vl_rest = v(vl)
let vcc_ua = -1e6 * i(vvcc)
let vddh_ua = -1e6 * i(vvdh)
echo "figure t1_err_v = $&t1_err"
echo "figure t2_err_v = $&t2_err"
echo "figure t3_err_v = $&t3_err"
echo "figure vl_v = $&vl_rest"
echo "figure i_vcc_ua = $&vcc_ua"
echo "figure i_vddh_ua = $&vddh_ua"
destroy all

* ============================================================================
* VL over its load range
* ============================================================================

dc il 0 5u 0.25u
let vl_low = vecmin(v(vl))
let vl_high = vecmax(v(vl))
echo "figure vl_load_min_v = $&vl_low"
echo "figure vl_load_max_v = $&vl_high"
destroy all

* ============================================================================
* Tap charge and VL step
* ============================================================================

tran 1n 100u 0 20n
write tapgen_droop.raw
destroy all

* ============================================================================
* VCC ramps, VDDH first and after VCC
* ============================================================================

alterparam vcc_on = 0
alterparam t_edge = 1
alterparam t_vl = 1
alterparam t_ramp = 10u
alterparam vdh_on = 1
alterparam t_h = 0
reset
tran 10n 60u 0 0.1u
write tapgen_ramp_10_early.raw
destroy all
alterparam vdh_on = 0
alterparam t_h = 20u
reset
tran 10n 60u 0 0.1u
write tapgen_ramp_10_late.raw
destroy all

alterparam t_ramp = 100u
alterparam vdh_on = 1
alterparam t_h = 0
reset
tran 10n 240u 0 1u
write tapgen_ramp_100_early.raw
destroy all
alterparam vdh_on = 0
alterparam t_h = 110u
reset
tran 10n 240u 0 1u
write tapgen_ramp_100_late.raw
destroy all

rusage totalcputime
.endc

.end
