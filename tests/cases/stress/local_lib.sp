a library section outside the kit
.lib local.lib typical
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
.end
