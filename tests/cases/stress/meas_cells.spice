* leg of two stacked NMOS under an rppd load, on an isolated tub

.subckt stage top in bottom GND
xn2 top bias low low sg13_hv_nmos w=2u l=0.45u
xn1 low in bottom bottom sg13_hv_nmos w=2u l=0.45u
rb1 top bias 100k
rb2 bias gnd 100k
.ends stage

.subckt leg supply in out GND
xload supply out supply rppd w=0.5u l=5u
xstage out in tail tail stage
rtail tail 0 10
xtub tail supply gnd isolbox l=5u w=5u
.ends leg
