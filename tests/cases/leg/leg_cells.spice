* ----------------------------------------------------------------------------
* leg_cells.spice    one kit PMOS and NMOS as a stand-in leg
* ----------------------------------------------------------------------------
* Each tap carries 3 uA per volt through its own 1 MOhm load.

.subckt leg vcc t1 t2 t3 gp gn e snk gnd
xp  e   gp  vcc vcc sg13_hv_pmos w=20u l=0.4u ng=4
xn  e   gn  snk gnd sg13_hv_nmos w=20u l=0.45u ng=4
rt1 t1  gnd 1meg
rt2 t2  gnd 1meg
rt3 t3  gnd 1meg
.ends leg
