a subcircuit without its end
.subckt open a b
xm1 a b a 0 sg13_hv_nmos w=1u l=0.45u
xo a b open
.end
