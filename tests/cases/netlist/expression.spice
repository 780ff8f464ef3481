.subckt nmos_tub D G S GND
* widths from a parameter are not read
XM1 D G S S sg13_hv_nmos w='2*5u' l=0.6u ng=2 m=1
.ends
