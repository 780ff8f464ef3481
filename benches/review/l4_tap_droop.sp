l4 tap droop of a stand-in tap generator under the leg's tap charge
* ----------------------------------------------------------------------------
* l4_tap_droop.sp    tap droop under the leg's edge charge
* ----------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 37

.param vcc    = 12
.param cdec   = 0
.param t_edge = 10u

* ============================================================================
* Stand-in tap generator
* ============================================================================
* An rppd ladder of four equal segments with a diode-connected NMOS above and
* a PMOS below each tap node, and push-pull followers between neighbouring
* taps biased by those diodes, after the reference generator of the thesis
* (Design of 16-Channel Biphasic Stimulus Driver, Section 3.3.4). The lowest
* and highest diodes keep the four intervals equal. MF1P and MF3N carry the
* follower current of two neighbours, so they are twice as wide. The ladder
* carries 1.9 uA to 2.8 uA over the corners.

.subckt tapgen VCC T1 T2 T3 GND
.param wd = 2u ld = 2u wr = 0.5u lr = 480u wf = 2u
XD0  q0 q0 GND GND sg13_hv_nmos w={wd} l={ld} ng=1
XR1A m1 q0 m1 rppd w={wr} l={lr} b=0
XR1B p1 m1 p1 rppd w={wr} l={lr} b=0
XP1  p1 p1 n1 n1 sg13_hv_pmos w={wd} l={ld} ng=1
XN1  q1 q1 n1 n1 sg13_hv_nmos w={wd} l={ld} ng=1
XR2A m2 q1 m2 rppd w={wr} l={lr} b=0
XR2B p2 m2 p2 rppd w={wr} l={lr} b=0
XP2  p2 p2 n2 n2 sg13_hv_pmos w={wd} l={ld} ng=1
XN2  q2 q2 n2 n2 sg13_hv_nmos w={wd} l={ld} ng=1
XR3A m3 q2 m3 rppd w={wr} l={lr} b=0
XR3B p3 m3 p3 rppd w={wr} l={lr} b=0
XP3  p3 p3 n3 n3 sg13_hv_pmos w={wd} l={ld} ng=1
XN3  q3 q3 n3 n3 sg13_hv_nmos w={wd} l={ld} ng=1
XR4A m4 q3 m4 rppd w={wr} l={lr} b=0
XR4B p4 m4 p4 rppd w={wr} l={lr} b=0
XP4  p4 p4 VCC VCC sg13_hv_pmos w={wd} l={ld} ng=1
XF1N T2 q1 T1 T1 sg13_hv_nmos w={wf} l={ld} ng=1
XF1P GND p1 T1 T1 sg13_hv_pmos w={2 * wf} l={ld} ng=1
XF2N T3 q2 T2 T2 sg13_hv_nmos w={wf} l={ld} ng=1
XF2P T1 p2 T2 T2 sg13_hv_pmos w={wf} l={ld} ng=1
XF3N VCC q3 T3 T3 sg13_hv_nmos w={2 * wf} l={ld} ng=1
XF3P T2 p3 T3 T3 sg13_hv_pmos w={wf} l={ld} ng=1
.ends tapgen

* ============================================================================
* Generator, decoupling and the leg's tap charge
* ============================================================================
* The leg bench on the extracted leg draws 6.3 pC from T1 and returns 2.4 pC
* to T2 and 3.8 pC to 4.0 pC to T3 in one period at code 6, with peaks of 16 mA, 6 mA
* and 9 mA in the nanosecond after the source stack turns on. The stand-in
* draws the whole period's charge in one 1 ns triangle. Decoupling sits only
* between neighbouring levels.

vvcc vcc 0 {vcc}
xt   vcc t1 t2 t3 0 tapgen
c0   t1  0   {cdec + 1f}
c1   t2  t1  {cdec + 1f}
c2   t3  t2  {cdec + 1f}
c3   vcc t3  {cdec + 1f}
i1   t1  0   pwl(0 0 {t_edge} 0 {t_edge + 0.5n} 12.6m {t_edge + 1n} 0)
i2   0   t2  pwl(0 0 {t_edge} 0 {t_edge + 0.5n} 4.8m {t_edge + 1n} 0)
i3   0   t3  pwl(0 0 {t_edge} 0 {t_edge + 0.5n} 7.6m {t_edge + 1n} 0)

.option method = gear

.control
set num_threads = 1

op
let t1_off = v(t1) - v(vcc) / 4
let t2_off = v(t2) - v(vcc) / 2
let t3_off = v(t3) - 3 * v(vcc) / 4
let ladder_ua = -1e6 * i(vvcc)
echo "l4_t1_offset_v = $&t1_off"
echo "l4_t2_offset_v = $&t2_off"
echo "l4_t3_offset_v = $&t3_off"
echo "l4_vcc_ua = $&ladder_ua"

foreach c 10 30 100
  alterparam cdec = {$c}p
  reset
  tran 1n 40u 0 20n
  let t1_droop = 3 - vecmin(v(t1))
  let t3_rise = vecmax(v(t3)) - 9
  echo "l4_t1_droop_{$c}p_v = $&t1_droop"
  echo "l4_t3_rise_{$c}p_v = $&t3_rise"
  destroy all
end
.endc

.end
