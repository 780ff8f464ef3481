* ----------------------------------------------------------------------------
* halves.spice    one ladder segment, two short rppd tied to their upper ends
* ----------------------------------------------------------------------------

.subckt halves A B GND
XR1 C A C rppd w=0.5u l=5u ps=0.18u b=0 m=1
XR2 B C B rppd w=0.5u l=5u ps=0.18u b=0 m=1
.ends
