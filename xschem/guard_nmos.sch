v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guard_nmos   HV NMOS on the substrate inside p-tap and n-tap guard rings} -160 -180 0 0 0.4 0.4 {}
T {n-tap guard ring, no device} 180 132 0 0 0.25 0.25 {layer=8}
N 20 -80 20 -30 {lab=D}
N 20 -80 160 -80 {lab=D}
N 20 30 20 80 {lab=S}
N 20 80 160 80 {lab=S}
N -160 0 -20 0 {lab=G}
N 20 0 160 0 {lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=0.6u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} 160 -80 0 0 {name=p1 lab=D sim_pinnumber=1}
C {ipin.sym} -160 0 0 0 {name=p2 lab=G sim_pinnumber=2}
C {iopin.sym} 160 80 0 0 {name=p3 lab=S sim_pinnumber=3}
C {iopin.sym} 160 0 0 0 {name=p4 lab=GND sim_pinnumber=4}
C {iopin.sym} 160 140 0 0 {name=p5 lab=VDDH sim_pinnumber=5}
