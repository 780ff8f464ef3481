a MOS with three nets
xm1 d g s sg13_hv_nmos w=1u l=0.45u
.end
