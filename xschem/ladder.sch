v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder   four equal rppd segments, each half over its own NWell tied to its upper end} -160 -200 0 0 0.4 0.4 {}
T {the kit symbol writes no ps, so each instance's format adds it} -160 -150 0 0 0.25 0.25 {layer=8}
T {GND: substrate ring, no device} -160 -120 0 0 0.25 0.25 {layer=8}
C {iopin.sym} -400 0 0 0 {name=p1 lab=A1 sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=B1 sim_pinnumber=2}
C {iopin.sym} -400 80 0 0 {name=p3 lab=A2 sim_pinnumber=3}
C {iopin.sym} -400 120 0 0 {name=p4 lab=B2 sim_pinnumber=4}
C {iopin.sym} -400 160 0 0 {name=p5 lab=A3 sim_pinnumber=5}
C {iopin.sym} -400 200 0 0 {name=p6 lab=B3 sim_pinnumber=6}
C {iopin.sym} -400 240 0 0 {name=p7 lab=A4 sim_pinnumber=7}
C {iopin.sym} -400 280 0 0 {name=p8 lab=B4 sim_pinnumber=8}
C {iopin.sym} -400 320 0 0 {name=p9 lab=GND sim_pinnumber=9}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=0.5u
l=48.5u
model=rppd
body=C1
spiceprefix=X
b=21
m=1
ps=0.4u
format="@spiceprefix@name @pinlist @body @model w=@w l=@l ps=@ps b=@b m=@m"
}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=C1}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=A1}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2
w=0.5u
l=48.5u
model=rppd
body=B1
spiceprefix=X
b=21
m=1
ps=0.4u
format="@spiceprefix@name @pinlist @body @model w=@w l=@l ps=@ps b=@b m=@m"
}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=B1}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=C1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3
w=0.5u
l=48.5u
model=rppd
body=C2
spiceprefix=X
b=21
m=1
ps=0.4u
format="@spiceprefix@name @pinlist @body @model w=@w l=@l ps=@ps b=@b m=@m"
}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=C2}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=A2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4
w=0.5u
l=48.5u
model=rppd
body=B2
spiceprefix=X
b=21
m=1
ps=0.4u
format="@spiceprefix@name @pinlist @body @model w=@w l=@l ps=@ps b=@b m=@m"
}
C {lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=B2}
C {lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=C2}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5
w=0.5u
l=48.5u
model=rppd
body=C3
spiceprefix=X
b=21
m=1
ps=0.4u
format="@spiceprefix@name @pinlist @body @model w=@w l=@l ps=@ps b=@b m=@m"
}
C {lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=C3}
C {lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=A3}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6
w=0.5u
l=48.5u
model=rppd
body=B3
spiceprefix=X
b=21
m=1
ps=0.4u
format="@spiceprefix@name @pinlist @body @model w=@w l=@l ps=@ps b=@b m=@m"
}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 sig_type=std_logic lab=B3}
C {lab_pin.sym} 1000 30 0 0 {name=l12 sig_type=std_logic lab=C3}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R7
w=0.5u
l=48.5u
model=rppd
body=C4
spiceprefix=X
b=21
m=1
ps=0.4u
format="@spiceprefix@name @pinlist @body @model w=@w l=@l ps=@ps b=@b m=@m"
}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=C4}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=A4}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R8
w=0.5u
l=48.5u
model=rppd
body=B4
spiceprefix=X
b=21
m=1
ps=0.4u
format="@spiceprefix@name @pinlist @body @model w=@w l=@l ps=@ps b=@b m=@m"
}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 sig_type=std_logic lab=B4}
C {lab_pin.sym} 1400 30 0 0 {name=l16 sig_type=std_logic lab=C4}
