legidle idle legs on the extracted tapgen, electrode swept, held and at rest
* ----------------------------------------------------------------------------
* legidle.sp    idle legs on the real taps, swept, held, at rest
* ----------------------------------------------------------------------------

.param el      = 0
.param latched = 0
.param r_force = 1m

* ============================================================================
* Supplies and taps
* ============================================================================

vcc   vcc   0  {vcc}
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
* Idle legs and electrode pair
* ============================================================================

rgpa  gpa  vcc  500
rgna  gna  0    500
rgpb  gpb  vcc  500
rgnb  gnb  0    500
rsnk  snk  0    100meg
xla   vcc t1a t2a t3a gpa gna ea snk 0 leg
xlb   vcc t1b t2b t3b gpb gnb eb snk 0 leg

rs    ea   em   2.78k
cdl   em   eb   319n
rf    em   eb   56.2k

* Electrode drives. Source fa moves EA and fb holds EB at 0 V, each through
* r_force. A source cannot be taken out between runs, so the rest run raises
* r_force to 1e18 Ohm (12 fA at 12 V) and both electrodes float.
vfa   fa   0    {el}
rfa   fa   ea   {r_force}
vfb   fb   0    0
rfb   fb   eb   {r_force}

* ============================================================================
* Starting states
* ============================================================================
* Near adapt's intended levels at EA = el, or near the latched state. Every
* run sets el and latched before its reset, so none inherits another's.
* ngspice also applies them at a sweep's first point, at the transient's
* operating point and wherever a sweep falls back to gmin or source stepping.

.nodeset v(xla.b)  = {latched ? 4.4 : min(3 * vcc / 4, max(el, vcc / 4))}
.nodeset v(xla.cp) = {latched ? 6.5 : max(vcc / 2, min(el, 3 * vcc / 4))}
.nodeset v(xla.cn) = {latched ? 4.4 : min(vcc / 2, max(el, vcc / 4))}
.nodeset v(t1)     = {latched ? 4.4 : vcc / 4}
.nodeset v(t2)     = {latched ? 8.2 : vcc / 2}
.nodeset v(t3)     = {latched ? 8.3 : 3 * vcc / 4}

* ngspice's default options stay. hbridge.inc's rshunt of 1e14 Ohm sent the
* first operating point at tt to ngspice's transient op, and at ss_cold it
* pulled the off stacks' inner nodes, which only leakage sets, toward GND.

.control
set num_threads = 1

* ============================================================================
* EA swept up and down
* ============================================================================
* Each DC plot gets a scale named time that holds EA, because the stress
* measurement reads a plot's scale as its time. The fall starts near the
* intended state, because from the latched one ngspice needed source stepping
* at 12 V, and the inner nodes of the off stacks stayed where it left them.

dc vfa 0 12 50m
let time = v(ea)
settype time time
setscale time
write legidle_up.raw
destroy all

alterparam el = 12
reset
dc vfa 12 0 -50m
let time = v(ea)
settype time time
setscale time
write legidle_down.raw
destroy all

* ============================================================================
* EA held, from either state
* ============================================================================

foreach hold 8 9 10 11
  alterparam el = $hold
  alterparam latched = 0
  reset
  op
  let time = v(ea)
  settype time time
  setscale time
  write legidle_op_{$hold}_intended.raw
  destroy all

  alterparam latched = 1
  reset
  op
  let time = v(ea)
  settype time time
  setscale time
  write legidle_op_{$hold}_latched.raw
  destroy all
end

* ============================================================================
* H-bridge at rest
* ============================================================================
* Both electrodes float. The operating point starts near the latched state,
* so a mended adapt must leave it.

alterparam el = 12
alterparam latched = 1
alterparam r_force = 1e18
reset
tran 1u 500u
write legidle_rest.raw
destroy all

rusage totalcputime
.endc

.end
