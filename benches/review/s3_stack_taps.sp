s3 off hv PMOS stack node placement against the taps
* ----------------------------------------------------------------------------
* s3_stack_taps.sp    off hv PMOS stack node placement
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.temp 37

.param vcc               = 12
.param tap1              = 3.3
.param tap2              = 6.6
.param tap3              = 9.9
.param offset            = 1
.param margin            = 0.3
.param threshold_current = 80u

* ============================================================================
* Supplies, taps and electrode
* ============================================================================

vvcc   vcc   0  {vcc}
vtap1  tap1  0  {tap1}
vtap2  tap2  0  {tap2}
vtap3  tap3  0  {tap3}
vel    el    0  0

* ============================================================================
* Gate levels
* ============================================================================
* The threshold is the VSG of a diode-connected replica of a stack device at
* 0.1 uA per square. Behavioural sources stand in for adapt and subtract
* offset x threshold plus the margin from each tap.

xrep   rep  rep  vcc  vcc  sg13_hv_pmos w=400u l=0.5u
irep   rep  0    {threshold_current}

bgate2 gate2  0  v = v(tap3) - offset * (v(vcc) - v(rep)) - margin
bgate3 gate3  0  v = v(tap2) - offset * (v(vcc) - v(rep)) - margin
bgate4 gate4  0  v = v(tap1) - offset * (v(vcc) - v(rep)) - margin

* ============================================================================
* Off stack
* ============================================================================
* Each device sits in its own well tied to its source.

xp1    n1  vcc    vcc  vcc  sg13_hv_pmos w=400u l=0.5u
xp2    n2  gate2  n1   n1   sg13_hv_pmos w=400u l=0.5u
xp3    n3  gate3  n2   n2   sg13_hv_pmos w=400u l=0.5u
xp4    el  gate4  n3   n3   sg13_hv_pmos w=400u l=0.5u

* ============================================================================
* Runs
* ============================================================================
* design     taps 3.3 V apart, gates one threshold plus 0.3 V inside the taps
* before     taps 3.3 V apart, gates at the taps
* equal      taps at 0.25, 0.5 and 0.75 of VCC with the same gate offset
* direct     taps at 0.25, 0.5 and 0.75 of VCC, gates at the taps

.control
set num_threads = 1

op
let threshold = v(vcc) - v(rep)
let p1_vds = v(vcc) - v(n1)
let p2_vds = v(n1) - v(n2)
let p3_vds = v(n2) - v(n3)
let p4_vds = v(n3) - v(el)
let p2_vsg = v(n1) - v(gate2)
let leak_pa = 1e12 * i(vel)
echo "s3_threshold = $&threshold"
echo "s3_design_leak_pa = $&leak_pa"
echo "s3_design_p2_vsg = $&p2_vsg"
echo "s3_design_p1_vds = $&p1_vds"
echo "s3_design_p2_vds = $&p2_vds"
echo "s3_design_p3_vds = $&p3_vds"
echo "s3_design_p4_vds = $&p4_vds"

alterparam offset = 0
alterparam margin = 0
reset
op
let p1_vds = v(vcc) - v(n1)
let p2_vds = v(n1) - v(n2)
let p3_vds = v(n2) - v(n3)
let p4_vds = v(n3) - v(el)
let p2_vsg = v(n1) - v(gate2)
echo "s3_before_p2_vsg = $&p2_vsg"
echo "s3_before_p1_vds = $&p1_vds"
echo "s3_before_p2_vds = $&p2_vds"
echo "s3_before_p3_vds = $&p3_vds"
echo "s3_before_p4_vds = $&p4_vds"

alterparam offset = 1
alterparam margin = 0.3
alterparam tap1 = 3.0
alterparam tap2 = 6.0
alterparam tap3 = 9.0
reset
op
let p1_vds = v(vcc) - v(n1)
let p2_vds = v(n1) - v(n2)
let p3_vds = v(n2) - v(n3)
let p4_vds = v(n3) - v(el)
echo "s3_equal_p1_vds = $&p1_vds"
echo "s3_equal_p2_vds = $&p2_vds"
echo "s3_equal_p3_vds = $&p3_vds"
echo "s3_equal_p4_vds = $&p4_vds"

alterparam offset = 0
alterparam margin = 0
reset
op
let p1_vds = v(vcc) - v(n1)
let p2_vds = v(n1) - v(n2)
let p3_vds = v(n2) - v(n3)
let p4_vds = v(n3) - v(el)
echo "s3_direct_p1_vds = $&p1_vds"
echo "s3_direct_p2_vds = $&p2_vds"
echo "s3_direct_p3_vds = $&p3_vds"
echo "s3_direct_p4_vds = $&p4_vds"
.endc

.end
