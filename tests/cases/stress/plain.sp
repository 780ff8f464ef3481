plain SPICE MOS and diode lines
m1 d g s b nmos_any w=1u l=1u
d1 s d dmod
.end
