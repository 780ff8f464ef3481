* ----------------------------------------------------------------------------
* calls.spice    subcircuit instances, good and bad
* ----------------------------------------------------------------------------

.subckt unit D G S GND
XM1 D G S S sg13_hv_nmos w=10u l=0.6u ng=1 m=1
.ends

.subckt good A B G GND
XU1 A G B GND unit
.ends

.subckt undefined A B G GND
XU1 A G B GND nowhere
.ends

.subckt short A B G GND
XU1 A G GND unit
.ends

.subckt long A B G GND
XU1 A G B GND GND unit
.ends
