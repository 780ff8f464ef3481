.subckt pmos_well D G S GND
XM1 D G S S sg13_hv_pmos w=20u l=0.5u ng=2 m=1
.ends
