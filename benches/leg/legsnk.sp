legsnk SNK ceiling of the conducting sink stack at code 6
* ----------------------------------------------------------------------------
* legsnk.sp    highest SNK at which the sink stack still carries 3 mA
* ----------------------------------------------------------------------------
* Leg B conducts as in a cathodic phase: P1 off, N1 on at VL. Its electrode
* sits at its lowest at code 6, VCC less 0.44 V of PMOS stack and 9.47 V of
* load at the end of a phase into Rs = 3 kOhm with Cdl. SNK is swept upward,
* and the ceiling is the SNK at which the stack current falls to 3 mA.

vcc   vcc  0  {vcc}
vt1   t1   0  {vcc / 4}
vt2   t2   0  {vcc / 2}
vt3   t3   0  {3 * vcc / 4}
vgp   gp   0  {vcc}
vgn   gn   0  3.0
vel   el   0  {vcc - 0.44 - 9.47}
vsnk  snk  0  0
xlb   vcc t1 t2 t3 gp gn el snk 0 leg

.control
set num_threads = 1
dc vsnk 0 2.5 2m
let stack = -i(vel)
meas dc snk_ceiling_v when stack = 3m fall = 1
.endc

.end
