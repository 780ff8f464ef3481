* leg and stage of the nesting cases

.subckt leg top in out GND
xstage top in mid GND stage
xload  mid out top rppd w=0.5u l=2u
rpull  out 0 10k
.ends leg

* The GND port is ground inside, so the net it is wired to stays open.
.subckt stage d g s GND
xn1  d g s gnd sg13_hv_nmos w=1u l=0.45u
xp1  d g inner vbody sg13_hv_pmos w=1u l=0.4u
rs   inner s 1k
xtub gnd d 0 isolbox l=5u w=5u
.ends
