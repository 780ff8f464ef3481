* ----------------------------------------------------------------------------
* unit.spice    one hv NMOS, the library cell of twin
* ----------------------------------------------------------------------------

.subckt unit D G S GND
XM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=1 m=1
.ends
