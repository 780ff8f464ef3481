leg of nested subcircuits
.global vbody
.include nested_cells.spice

vcc   vcc    GND  6
vlift lifted 0    3
vbias vbody  gnd  5
xleg  vcc in out lifted leg
.end
