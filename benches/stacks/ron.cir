* stack on-resistance at 3 mA
* ----------------------------------------------------------------------------
* ron.cir    on-resistance of the 4-high NMOS and PMOS stacks
* ----------------------------------------------------------------------------

* ============================================================================
* NMOS stack, gates at T1
* ============================================================================

Vsnk    snk     0       1.0
Vgn     gn      0       3.3
Ieln    0       eln     3m
Xn4     snk gn gn gn gn n12 n23 n34 eln 0 stack_n4

* ============================================================================
* PMOS stack, middle gates 1.5 V below their sources
* ============================================================================
* Each middle gate hangs from its own source through a 1.5 V source, so it
* keeps the least overdrive allowed for a conducting stack however much the
* devices below it drop. The gates draw no current, so the sources load
* nothing.

Vcc     vcc     0       12
Vgp1    gp1     0       9.9
Vsg2    p12     gp2     1.5
Vsg3    p23     gp3     1.5
Vsg4    p34     gp4     1.5
Ielp    elp     0       3m
Xp4     vcc gp1 gp2 gp3 gp4 p12 p23 p34 elp 0 stack_p4

* ============================================================================
* PMOS stack, middle gates fixed at 10.5 V
* ============================================================================

Vgpf    gpf     0       10.5
Ielf    elf     0       3m
Xp4f    vcc gp1 gpf gpf gpf f12 f23 f34 elf 0 stack_p4

.control
set num_threads=1
set rndseed=1

* The drops are tens of mV read between nodes near 12 V, so the relative
* tolerance is tightened well below the default 1e-3.
option reltol=1e-6
op

* NMOS figures
let vds_n1 = v(n12) - v(snk)
let vds_n2 = v(n23) - v(n12)
let vds_n3 = v(n34) - v(n23)
let vds_n4 = v(eln) - v(n34)
let ron_n4 = (v(eln) - v(snk)) / 3m
echo "vds_n1_v = $&vds_n1"
echo "vds_n2_v = $&vds_n2"
echo "vds_n3_v = $&vds_n3"
echo "vds_n4_v = $&vds_n4"
echo "ron_n4_ohm = $&ron_n4"

* PMOS figures, tracking gates
let vsd_p1 = v(vcc) - v(p12)
let vsd_p2 = v(p12) - v(p23)
let vsd_p3 = v(p23) - v(p34)
let vsd_p4 = v(p34) - v(elp)
let ron_p4 = (v(vcc) - v(elp)) / 3m
echo "vsd_p1_v = $&vsd_p1"
echo "vsd_p2_v = $&vsd_p2"
echo "vsd_p3_v = $&vsd_p3"
echo "vsd_p4_v = $&vsd_p4"
echo "ron_p4_ohm = $&ron_p4"

* PMOS figures, fixed gates
let vsd_p1_fixed = v(vcc) - v(f12)
let vsd_p2_fixed = v(f12) - v(f23)
let vsd_p3_fixed = v(f23) - v(f34)
let vsd_p4_fixed = v(f34) - v(elf)
let ron_p4_fixed = (v(vcc) - v(elf)) / 3m
echo "vsd_p1_fixed_v = $&vsd_p1_fixed"
echo "vsd_p2_fixed_v = $&vsd_p2_fixed"
echo "vsd_p3_fixed_v = $&vsd_p3_fixed"
echo "vsd_p4_fixed_v = $&vsd_p4_fixed"
echo "ron_p4_fixed_ohm = $&ron_p4_fixed"

rusage totalcputime
.endc

.end
