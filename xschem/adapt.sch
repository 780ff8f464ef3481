v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adapt   middle gates of one leg from its electrode and the taps} -160 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MA
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=T2}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=CP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=CP}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB
l=0.6u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=T2}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=CN}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=CN}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MC
l=0.6u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=T3}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=P23}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=CP}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=CP}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=MD
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=T1}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=R23}
C {lab_pin.sym} 920 -30 0 0 {name=l15 sig_type=std_logic lab=CN}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=CN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=ME
l=0.6u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=CN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MF
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 280 0 0 {name=l21 sig_type=std_logic lab=T2}
C {lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 220 0 0 {name=l23 sig_type=std_logic lab=CP}
C {lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=CP}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 250 0 0 {name=R4
l=0.6u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 220 0 0 {name=l25 sig_type=std_logic lab=EL}
C {lab_pin.sym} 280 250 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 280 0 0 {name=l27 sig_type=std_logic lab=R34}
C {lab_pin.sym} 320 250 0 0 {name=l28 sig_type=std_logic lab=R34}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 250 0 0 {name=R3
l=0.6u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 0 {name=l29 sig_type=std_logic lab=R34}
C {lab_pin.sym} 580 250 0 0 {name=l30 sig_type=std_logic lab=CN}
C {lab_pin.sym} 620 280 0 0 {name=l31 sig_type=std_logic lab=R23}
C {lab_pin.sym} 620 250 0 0 {name=l32 sig_type=std_logic lab=R23}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 250 0 0 {name=R2
l=0.6u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 220 0 0 {name=l33 sig_type=std_logic lab=R23}
C {lab_pin.sym} 880 250 0 0 {name=l34 sig_type=std_logic lab=T1}
C {lab_pin.sym} 920 280 0 0 {name=l35 sig_type=std_logic lab=R12}
C {lab_pin.sym} 920 250 0 0 {name=l36 sig_type=std_logic lab=R12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 250 0 0 {name=R1
l=0.6u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 220 0 0 {name=l37 sig_type=std_logic lab=R12}
C {lab_pin.sym} 1180 250 0 0 {name=l38 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1220 280 0 0 {name=l39 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1220 250 0 0 {name=l40 sig_type=std_logic lab=GND}
C {iopin.sym} -400 0 0 0 {name=p1 lab=EL sim_pinnumber=1}
C {lab_pin.sym} -400 0 0 1 {name=l41 sig_type=std_logic lab=EL}
C {ipin.sym} -400 40 0 0 {name=p2 lab=T1 sim_pinnumber=2}
C {lab_pin.sym} -400 40 0 1 {name=l42 sig_type=std_logic lab=T1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=T2 sim_pinnumber=3}
C {lab_pin.sym} -400 80 0 1 {name=l43 sig_type=std_logic lab=T2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=T3 sim_pinnumber=4}
C {lab_pin.sym} -400 120 0 1 {name=l44 sig_type=std_logic lab=T3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=P23 sim_pinnumber=5}
C {lab_pin.sym} -400 160 0 1 {name=l45 sig_type=std_logic lab=P23}
C {iopin.sym} -400 200 0 0 {name=p6 lab=B sim_pinnumber=6}
C {lab_pin.sym} -400 200 0 1 {name=l46 sig_type=std_logic lab=B}
C {iopin.sym} -400 240 0 0 {name=p7 lab=CN sim_pinnumber=7}
C {lab_pin.sym} -400 240 0 1 {name=l47 sig_type=std_logic lab=CN}
C {iopin.sym} -400 280 0 0 {name=p8 lab=CP sim_pinnumber=8}
C {lab_pin.sym} -400 280 0 1 {name=l48 sig_type=std_logic lab=CP}
C {ipin.sym} -400 320 0 0 {name=p9 lab=P34 sim_pinnumber=9}
C {lab_pin.sym} -400 320 0 1 {name=l49 sig_type=std_logic lab=P34}
C {iopin.sym} -400 360 0 0 {name=p10 lab=GND sim_pinnumber=10}
C {lab_pin.sym} -400 360 0 1 {name=l67 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MG1
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 0 {name=l50 sig_type=std_logic lab=P34}
C {lab_pin.sym} -20 500 0 0 {name=l51 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 530 0 0 {name=l52 sig_type=std_logic lab=G12}
C {lab_pin.sym} 20 500 0 0 {name=l53 sig_type=std_logic lab=P34}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=MG2
l=0.6u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 470 0 0 {name=l54 sig_type=std_logic lab=G12}
C {lab_pin.sym} 280 500 0 0 {name=l55 sig_type=std_logic lab=CP}
C {lab_pin.sym} 320 530 0 0 {name=l56 sig_type=std_logic lab=B}
C {lab_pin.sym} 320 500 0 0 {name=l57 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=MH1
l=0.6u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 0 {name=l58 sig_type=std_logic lab=H12}
C {lab_pin.sym} 580 500 0 0 {name=l59 sig_type=std_logic lab=B}
C {lab_pin.sym} 620 530 0 0 {name=l60 sig_type=std_logic lab=R34}
C {lab_pin.sym} 620 500 0 0 {name=l61 sig_type=std_logic lab=R34}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 500 0 0 {name=MH2
l=0.5u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 0 {name=l62 sig_type=std_logic lab=B}
C {lab_pin.sym} 880 500 0 0 {name=l63 sig_type=std_logic lab=CN}
C {lab_pin.sym} 920 530 0 0 {name=l64 sig_type=std_logic lab=H12}
C {lab_pin.sym} 920 500 0 0 {name=l65 sig_type=std_logic lab=B}
