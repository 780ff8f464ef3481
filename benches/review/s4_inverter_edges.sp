s4 hv inverter overshoot past its rails
* ----------------------------------------------------------------------------
* s4_inverter_edges.sp    hv inverter overshoot past its rails
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.temp 37

.param rail = 3.3

* ============================================================================
* Circuit
* ============================================================================

vrail  rail 0   {rail}
vin    in   0   pulse(0 {rail} 1n 0.2n 0.2n 2n 10n)

xmn    out  in  0     0     sg13_hv_nmos w=1u l=0.6u
xmp    out  in  rail  rail  sg13_hv_pmos w=2u l=0.5u
cload  out  0   3f

* ============================================================================
* Runs
* ============================================================================
* The design's rail at exactly 3.3 V, then the internal 3.0 V rail of the fix.

.control
set num_threads = 1

tran 1p 6n 0 1p
let nmos_vds = vecmax(abs(v(out)))
let nmos_vgd = vecmax(abs(v(in) - v(out)))
let pmos_vds = vecmax(abs(v(rail) - v(out)))
let pmos_vgd = vecmax(abs(v(in) - v(out)))
let worst    = max(max(nmos_vds, pmos_vds), max(nmos_vgd, v(rail)[0]))
echo "s4_design_nmos_vds = $&nmos_vds"
echo "s4_design_nmos_vgd = $&nmos_vgd"
echo "s4_design_pmos_vds = $&pmos_vds"
echo "s4_design_pmos_vgd = $&pmos_vgd"
echo "s4_design_worst = $&worst"

alterparam rail = 3.0
reset
tran 1p 6n 0 1p
let nmos_vds = vecmax(abs(v(out)))
let nmos_vgd = vecmax(abs(v(in) - v(out)))
let pmos_vds = vecmax(abs(v(rail) - v(out)))
let pmos_vgd = vecmax(abs(v(in) - v(out)))
let worst    = max(max(nmos_vds, pmos_vds), max(nmos_vgd, v(rail)[0]))
echo "s4_fix_nmos_vds = $&nmos_vds"
echo "s4_fix_nmos_vgd = $&nmos_vgd"
echo "s4_fix_pmos_vds = $&pmos_vds"
echo "s4_fix_pmos_vgd = $&pmos_vgd"
echo "s4_fix_worst = $&worst"
.endc

.end
