.subckt nmos_tub D G S GND params:
XM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=2 m=1
.ends
