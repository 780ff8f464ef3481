a resistor and no well
xr1 a b c rppd w=0.5u l=2u
.end
