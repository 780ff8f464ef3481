* ----------------------------------------------------------------------------
* hbridge.inc    two legs as an H-bridge with ideal taps, drives and sink
* ----------------------------------------------------------------------------
* Parameters that a deck sets: code, order (0 for A, 1 for B), rs, cdl, rf,
* the phase times t_cat, t_ano, t_dis, t_end, the edge time t_edge and the
* delay t_order between the stack edges and the sink current.

* The edges of 0.5 ns move pF of gate and well capacitance by volts. The
* solver gets more iterations per time point than its default of 10, and
* every node 100 TOhm to ground (0.12 pA at 12 V, below the leakage that
* settles an off stack at ss_cold), without which some runs stop with a
* time step too small. On the extracted leg the current tolerance is 100 pA
* for the same reason; at code 6 and 7 into the thesis load it moved the
* stress by 0.2 mV and the tap charges by 0.04 % against the default 1 pA.
* The truncation error is held to a seventh of ngspice's default (trtol 1),
* which finished runs that stopped at the source stack's edges at ss_cold.
.option itl4 = 50 rshunt = 1e14 abstol = 1e-10 trtol = 1

* ============================================================================
* Supplies and taps
* ============================================================================

* VCC and the taps are ideal. Behind 1 Ohm, with or without decoupling, they
* stopped runs on the extracted leg with a time step too small at the source
* stack's edges and at the discharge edge.
vcc   vcc  0  {vcc}
vt1   t1   0  {vcc / 4}
vt2   t2   0  {vcc / 2}
vt3   t3   0  {3 * vcc / 4}
vvl   vl   0  3.0

* ============================================================================
* Phase timing
* ============================================================================
* Order A switches the stacks first and times the current by the sink alone.
* Order B switches the sink stack and the sink current first and the source
* stack t_order later, and turns them off in the reverse order.

.param w_phase = 50u
.param src_on  = {order * t_order}
.param src_off = {-order * t_order}
.param dac_on  = {(1 - order) * t_order}
.param dac_off = {-(1 - order) * t_order}

vsa   sa   0  pwl(0 0 {t_cat + src_on} 0 {t_cat + src_on + t_edge} 1
+                {t_cat + w_phase + src_off} 1 {t_cat + w_phase + src_off + t_edge} 0)
vsb   sb   0  pwl(0 0 {t_ano + src_on} 0 {t_ano + src_on + t_edge} 1
+                {t_ano + w_phase + src_off} 1 {t_ano + w_phase + src_off + t_edge} 0)
vka   ka   0  pwl(0 1 {t_init} 1 {t_init + t_edge} 0
+                {t_ano} 0 {t_ano + t_edge} 1 {t_ano + w_phase} 1 {t_ano + w_phase + t_edge} 0
+                {t_dis} 0 {t_dis + t_edge} 1 {t_end} 1)
vkb   kb   0  pwl(0 1 {t_init} 1 {t_init + t_edge} 0
+                {t_cat} 0 {t_cat + t_edge} 1 {t_cat + w_phase} 1 {t_cat + w_phase + t_edge} 0
+                {t_dis} 0 {t_dis + t_edge} 1 {t_end} 1)
vden  den  0  pwl(0 0 {t_cat + dac_on} 0 {t_cat + dac_on + t_edge} 1
+                {t_cat + w_phase + dac_off} 1 {t_cat + w_phase + dac_off + t_edge} 0
+                {t_ano + dac_on} 0 {t_ano + dac_on + t_edge} 1
+                {t_ano + w_phase + dac_off} 1 {t_ano + w_phase + dac_off + t_edge} 0)
vdis  dis  0  pwl(0 1 {t_init} 1 {t_init + t_edge} 0 {t_dis} 0 {t_dis + t_edge} 1 {t_end} 1)

* ============================================================================
* Switch drives and sink
* ============================================================================
* P1 is off at VCC and on at T3, N1 off at 0 V and on at VL.

bgpa  gpa  0  v = v(vcc) - (v(vcc) - v(t3)) * v(sa)
bgpb  gpb  0  v = v(vcc) - (v(vcc) - v(t3)) * v(sb)
bgna  gna  0  v = v(vl) * v(ka)
bgnb  gnb  0  v = v(vl) * v(kb)
* The sink stands in for dac3, and disch for a switch of about 100 Ohm that
* saturates at 5 mA. SNK carries a few pF, as the cascode drains of dac3 will.
bdac  snk  0  i = code * 0.5m * v(den) * tanh(v(snk) / 0.1)
bdis  snk  0  i = 5m * v(dis) * tanh(v(snk) / 0.5)
csnk  snk  0  5p
rsnk  snk  0  100meg

* ============================================================================
* Legs and electrode pair
* ============================================================================

xla   vcc t1 t2 t3 gpa gna ea snk 0 leg
xlb   vcc t1 t2 t3 gpb gnb eb snk 0 leg
vrs   ea   ers  0
rs    ers  em   {rs}
cdl   em   eb   {cdl}
rf    em   eb   {rf}
