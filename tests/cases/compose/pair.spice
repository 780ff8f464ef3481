* ----------------------------------------------------------------------------
* pair.spice    two hv NMOS in series, drain to source
* ----------------------------------------------------------------------------

.subckt pair OUT G1 G2 GND
XM1 MID G1 GND GND sg13_hv_nmos w=10u l=0.6u ng=1 m=1
XM2 OUT G2 MID MID sg13_hv_nmos w=10u l=0.6u ng=1 m=1
.ends
