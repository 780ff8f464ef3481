two devices and a resistor, xma first
xma da ga sa ba sg13_hv_nmos w=1u l=0.45u
xmb db gb sb bb sg13_hv_pmos w=1u l=0.4u
xr1 r1 r2 rb rppd w=0.5u l=2u
vsup da 0 1
rload r2 0 1k
cpar ga 0 1f
.end
