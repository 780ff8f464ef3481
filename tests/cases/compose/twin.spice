* ----------------------------------------------------------------------------
* twin.spice    two placed unit cells in series
* ----------------------------------------------------------------------------

.subckt twin A B G1 G2 GND
XU1 MID G1 A GND unit
XU2 B G2 MID GND unit
.ends

.subckt unit D G S GND
XM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=1 m=1
.ends
