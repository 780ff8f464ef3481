* stack_p4 split over continuation lines, upper-case keywords
.INCLUDE models.inc
.LIB cornerMOShv.lib mos_tt
.SUBCKT stack_p4 VCC G1 G2 G3 G4
+ p12 p23 p34 EL GND
XP1 p12 G1 VCC VCC SG13_HV_PMOS W=400U L=0.5U NG=40 M=1
XP2 p23 G2 p12 p12 sg13_hv_pmos
* comment inside a continued line
+ w = 400e-6 l = 0.5e-6 ; width and length in metres
+ ng=40 $ fingers
XP3 p34 G3 p23 p23 sg13_hv_pmos w=400u l=500n ng=40 m=2
MP4 EL G4 p34 p34 sg13_hv_pmos w=10000000p l=500000000f

.ENDS stack_p4
.END
XZ9 this line follows .end and is never read
