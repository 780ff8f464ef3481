a bipolar line, which the check does not read
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
q1 c bq e npn13g2
.end
