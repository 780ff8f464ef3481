an instance with an unclosed brace
xm1 d g s b sg13_hv_nmos w={1u l=0.45u
.end
