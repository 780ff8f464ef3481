wires and sources only
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.end
