v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stack_p4   4-high HV PMOS stack, each well on its source} -160 -160 0 0 0.4 0.4 {}
T {substrate ring, no device} 200 512 0 0 0.25 0.25 {layer=8}
N 20 390 20 420 {lab=EL}
N 20 420 180 420 {lab=EL}
N 20 -60 20 -30 {lab=VCC}
N 20 0 100 0 {lab=VCC}
N 100 -60 100 0 {lab=VCC}
N 20 -60 100 -60 {lab=VCC}
N 100 -60 180 -60 {lab=VCC}
N 20 60 20 90 {lab=p12}
N 20 30 20 60 {lab=p12}
N 20 120 100 120 {lab=p12}
N 100 60 100 120 {lab=p12}
N 20 60 100 60 {lab=p12}
N 100 60 180 60 {lab=p12}
N 20 180 20 210 {lab=p23}
N 20 150 20 180 {lab=p23}
N 20 240 100 240 {lab=p23}
N 100 180 100 240 {lab=p23}
N 20 180 100 180 {lab=p23}
N 100 180 180 180 {lab=p23}
N 20 300 20 330 {lab=p34}
N 20 270 20 300 {lab=p34}
N 20 360 100 360 {lab=p34}
N 100 300 100 360 {lab=p34}
N 20 300 100 300 {lab=p34}
N 100 300 180 300 {lab=p34}
N -160 0 -20 0 {lab=G1}
N -160 120 -20 120 {lab=G2}
N -160 240 -20 240 {lab=G3}
N -160 360 -20 360 {lab=G4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=P1
l=0.5u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=P2
l=0.5u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=P3
l=0.5u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 360 0 0 {name=P4
l=0.5u
w=400u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} 180 -60 0 0 {name=p1 lab=VCC sim_pinnumber=1}
C {ipin.sym} -160 0 0 0 {name=p2 lab=G1 sim_pinnumber=2}
C {ipin.sym} -160 120 0 0 {name=p3 lab=G2 sim_pinnumber=3}
C {ipin.sym} -160 240 0 0 {name=p4 lab=G3 sim_pinnumber=4}
C {ipin.sym} -160 360 0 0 {name=p5 lab=G4 sim_pinnumber=5}
C {iopin.sym} 180 60 0 0 {name=p6 lab=p12 sim_pinnumber=6}
C {iopin.sym} 180 180 0 0 {name=p7 lab=p23 sim_pinnumber=7}
C {iopin.sym} 180 300 0 0 {name=p8 lab=p34 sim_pinnumber=8}
C {iopin.sym} 180 420 0 0 {name=p9 lab=EL sim_pinnumber=9}
C {iopin.sym} 180 500 0 0 {name=p10 lab=GND sim_pinnumber=10}
