an include of a file that does not exist
.include nowhere.spice
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
.end
