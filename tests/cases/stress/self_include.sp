a deck that includes itself
.include self_include.sp
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
.end
