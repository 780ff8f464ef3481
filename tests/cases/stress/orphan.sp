a continuation line with nothing to continue
+ w=1u
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
.end
