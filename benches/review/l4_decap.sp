l4 decap hv MOS decoupling under a 1 ns charge pulse
* ----------------------------------------------------------------------------
* l4_decap.sp    hv MOS decoupling under a 1 ns charge pulse
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.temp 37

* ============================================================================
* Three ways to put 2000 um2 of hv gate between two levels 3 V apart
* ============================================================================
* Each capacitor sits at 3 V behind 1 GOhm and gives up 6.3 pC, T1's charge
* of one leg period, in a 1 ns triangle. An ideal 8.8 pF stands beside them.

vhi   hi  0  3
vlo   lo  0  0

* PMOS in inversion: well, source and drain on the upper level, gate on the lower
rpi   lo  pi  1g
xpi   hi  pi  hi  hi  sg13_hv_pmos w=200u l=10u ng=10
ipi   0   pi  pwl(0 0 10n 0 10.5n 12.6m 11n 0)

* PMOS in accumulation: well, source and drain on the lower level, gate on the upper
rpa   hi  pa  1g
xpa   lo  pa  lo  lo  sg13_hv_pmos w=200u l=10u ng=10
ipa   pa  0   pwl(0 0 10n 0 10.5n 12.6m 11n 0)

* NMOS in inversion, in the substrate
rni   hi  ni  1g
xni   lo  ni  lo  lo  sg13_hv_nmos w=200u l=10u ng=10
ini   ni  0   pwl(0 0 10n 0 10.5n 12.6m 11n 0)

rid   hi  id  1g
cid   id  0   8.8p
iid   id  0   pwl(0 0 10n 0 10.5n 12.6m 11n 0)

.option method = gear

.control
set num_threads = 1
tran 0.01n 200n 0 0.01n
let pi_peak = vecmax(v(pi))
let pi_end = v(pi)[length(v(pi)) - 1]
let pa_peak = 3 - vecmin(v(pa))
let pa_end = 3 - v(pa)[length(v(pa)) - 1]
let ni_peak = 3 - vecmin(v(ni))
let ni_end = 3 - v(ni)[length(v(ni)) - 1]
let id_peak = 3 - vecmin(v(id))
echo "l4_pmos_inversion_peak_v = $&pi_peak"
echo "l4_pmos_inversion_end_v = $&pi_end"
echo "l4_pmos_accumulation_peak_v = $&pa_peak"
echo "l4_pmos_accumulation_end_v = $&pa_end"
echo "l4_nmos_inversion_peak_v = $&ni_peak"
echo "l4_nmos_inversion_end_v = $&ni_end"
echo "l4_ideal_peak_v = $&id_peak"
.endc

.end
