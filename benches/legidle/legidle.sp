legidle idle legs on the extracted tapgen, electrode ramped and at rest
* ----------------------------------------------------------------------------
* legidle.sp    idle legs on the real taps, ramped and at rest
* ----------------------------------------------------------------------------

.param r_force = 1m
.param t_vcc   = 10u
.param t_move  = 50u
.param t_ramp  = 5m
.param t_top   = 0.5m

* ============================================================================
* Supplies and taps
* ============================================================================

* VCC rises in ten straight pieces, so the solver steps 1 us at most while it
* rises.
vcc   vcc   0  pwl(0 0 {t_vcc / 10} {vcc / 10} {2 * t_vcc / 10} {2 * vcc / 10}
+                {3 * t_vcc / 10} {3 * vcc / 10} {4 * t_vcc / 10} {4 * vcc / 10}
+                {5 * t_vcc / 10} {5 * vcc / 10} {6 * t_vcc / 10} {6 * vcc / 10}
+                {7 * t_vcc / 10} {7 * vcc / 10} {8 * t_vcc / 10} {8 * vcc / 10}
+                {9 * t_vcc / 10} {9 * vcc / 10} {t_vcc} {vcc})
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
vfa   fa   0    pwl(0 0 {t_move} 0 {t_move + t_ramp} {vcc} {t_move + t_ramp + t_top} {vcc}
+                 {t_move + 2 * t_ramp + t_top} 0)
rfa   fa   ea   {r_force}
vfb   fb   0    0
rfb   fb   eb   {r_force}

* Every run starts from VCC at 0 V, whose operating point is plain. An
* operating point at 12 V converged at ss_cold only by ngspice's transient op,
* which left microamperes that a DC solution does not carry, and a DC sweep
* of EA fell back to stepping at points and landed on false states of the
* off stacks' inner nodes, which only leakage sets.

* ngspice's own sparse solver, which took a third of the time of KLU, and
* reltol 1e-4. At the default reltol some VCC rises stop with a time step too
* small near VCC = 3 V, where the nodes of tapgen carry subthreshold currents.
.option method = gear trtol = 1 reltol = 1e-4

.control
set num_threads = 1

* ============================================================================
* EA ramped up and down
* ============================================================================
* t_move + 2 t_ramp + t_top, at 2.4 V/ms each way, in steps of 48 mV at most

tran 20u 10.55m
write legidle_ramp.raw
destroy all

* ============================================================================
* H-bridge at rest
* ============================================================================

alterparam r_force = 1e18
reset
tran 5u 550u
write legidle_rest.raw
destroy all

rusage totalcputime
.endc

.end
