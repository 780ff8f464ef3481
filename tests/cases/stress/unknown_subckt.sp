an instance of a subcircuit that nothing defines
xm1 d g s b sg13_hv_nmos w=1u l=0.45u
x1 d g nokit_cell
.end
