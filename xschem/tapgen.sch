v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapgen   taps T1 T2 T3 of VCC and the logic rail VL} -160 -300 0 0 0.4 0.4 {}
T {the ladder's four segments in series, joined through a diode pair at each tap node} -160 -250 0 0 0.25 0.25 {layer=8}
T {D0 and P4 close the string, so the four intervals stay equal} -160 -220 0 0 0.25 0.25 {layer=8}
T {each follower lies between the levels beside its tap} -160 -190 0 0 0.25 0.25 {layer=8}
T {VL: MD and MP mirror 1:8, M1 senses VL against P1, MB mirrors D0, VP holds VL below its level without VCC} -160 -160 0 0 0.25 0.25 {layer=8}
T {decoupling only between adjacent levels, PMOS in inversion with the well on the upper one} -160 -130 0 0 0.25 0.25 {layer=8}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VCC sim_pinnumber=1}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VDDH sim_pinnumber=2}
C {opin.sym} -400 80 0 0 {name=p3 lab=T1 sim_pinnumber=3}
C {opin.sym} -400 120 0 0 {name=p4 lab=T2 sim_pinnumber=4}
C {opin.sym} -400 160 0 0 {name=p5 lab=T3 sim_pinnumber=5}
C {opin.sym} -400 200 0 0 {name=p6 lab=VL sim_pinnumber=6}
C {iopin.sym} -400 240 0 0 {name=p7 lab=GND sim_pinnumber=7}
C {ladder.sym} -100 400 0 0 {name=XL}
C {lab_pin.sym} -180 400 0 0 {name=l1 sig_type=std_logic lab=Q0}
C {lab_pin.sym} -180 420 0 0 {name=l2 sig_type=std_logic lab=P1}
C {lab_pin.sym} -180 440 0 0 {name=l3 sig_type=std_logic lab=Q1}
C {lab_pin.sym} -180 460 0 0 {name=l4 sig_type=std_logic lab=P2}
C {lab_pin.sym} -180 480 0 0 {name=l5 sig_type=std_logic lab=Q2}
C {lab_pin.sym} -180 500 0 0 {name=l6 sig_type=std_logic lab=P3}
C {lab_pin.sym} -180 520 0 0 {name=l7 sig_type=std_logic lab=Q3}
C {lab_pin.sym} -180 540 0 0 {name=l8 sig_type=std_logic lab=P4}
C {lab_pin.sym} -180 560 0 0 {name=l9 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=D0
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l10 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 220 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 0 0 0 {name=l13 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=P1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 380 0 0 0 {name=l15 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 30 0 0 {name=l16 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 0 0 0 {name=l17 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=N1
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l18 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 580 0 0 0 {name=l19 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 620 30 0 0 {name=l20 sig_type=std_logic lab=N1}
C {lab_pin.sym} 620 0 0 0 {name=l21 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=P2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 780 0 0 0 {name=l23 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 30 0 0 {name=l24 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 0 0 0 {name=l25 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=N2
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l26 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 980 0 0 0 {name=l27 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1020 30 0 0 {name=l28 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 0 0 0 {name=l29 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=P3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l30 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1180 0 0 0 {name=l31 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1220 30 0 0 {name=l32 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1220 0 0 0 {name=l33 sig_type=std_logic lab=N3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=N3
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l34 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1380 0 0 0 {name=l35 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1420 30 0 0 {name=l36 sig_type=std_logic lab=N3}
C {lab_pin.sym} 1420 0 0 0 {name=l37 sig_type=std_logic lab=N3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=P4
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 0 {name=l38 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1580 0 0 0 {name=l39 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1620 30 0 0 {name=l40 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1620 0 0 0 {name=l41 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=F1N
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l42 sig_type=std_logic lab=T2}
C {lab_pin.sym} 180 300 0 0 {name=l43 sig_type=std_logic lab=Q1}
C {lab_pin.sym} 220 330 0 0 {name=l44 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 300 0 0 {name=l45 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=F1P
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l46 sig_type=std_logic lab=T1}
C {lab_pin.sym} 380 300 0 0 {name=l47 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 330 0 0 {name=l48 sig_type=std_logic lab=GND}
C {lab_pin.sym} 420 300 0 0 {name=l49 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=F2N
l=2u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l50 sig_type=std_logic lab=T3}
C {lab_pin.sym} 580 300 0 0 {name=l51 sig_type=std_logic lab=Q2}
C {lab_pin.sym} 620 330 0 0 {name=l52 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 300 0 0 {name=l53 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=F2P
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l54 sig_type=std_logic lab=T2}
C {lab_pin.sym} 780 300 0 0 {name=l55 sig_type=std_logic lab=P2}
C {lab_pin.sym} 820 330 0 0 {name=l56 sig_type=std_logic lab=T1}
C {lab_pin.sym} 820 300 0 0 {name=l57 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=F3N
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l58 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 980 300 0 0 {name=l59 sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1020 330 0 0 {name=l60 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1020 300 0 0 {name=l61 sig_type=std_logic lab=T3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=F3P
l=2u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 270 0 0 {name=l62 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1180 300 0 0 {name=l63 sig_type=std_logic lab=P3}
C {lab_pin.sym} 1220 330 0 0 {name=l64 sig_type=std_logic lab=T2}
C {lab_pin.sym} 1220 300 0 0 {name=l65 sig_type=std_logic lab=T3}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=MD
l=1u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l66 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 180 600 0 0 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 630 0 0 {name=l68 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 600 0 0 {name=l69 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MP
l=1u
w=8u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l70 sig_type=std_logic lab=VDDH}
C {lab_pin.sym} 380 600 0 0 {name=l71 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 630 0 0 {name=l72 sig_type=std_logic lab=VL}
C {lab_pin.sym} 420 600 0 0 {name=l73 sig_type=std_logic lab=VDDH}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M1
l=2u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l74 sig_type=std_logic lab=VL}
C {lab_pin.sym} 580 600 0 0 {name=l75 sig_type=std_logic lab=P1}
C {lab_pin.sym} 620 630 0 0 {name=l76 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 600 0 0 {name=l77 sig_type=std_logic lab=VL}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MB
l=2u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l78 sig_type=std_logic lab=X}
C {lab_pin.sym} 780 600 0 0 {name=l79 sig_type=std_logic lab=Q0}
C {lab_pin.sym} 820 630 0 0 {name=l80 sig_type=std_logic lab=GND}
C {lab_pin.sym} 820 600 0 0 {name=l81 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=VP
l=4u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l82 sig_type=std_logic lab=VL}
C {lab_pin.sym} 980 600 0 0 {name=l83 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1020 630 0 0 {name=l84 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 600 0 0 {name=l85 sig_type=std_logic lab=VL}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 900 0 0 {name=C0
l=10u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 870 0 0 {name=l86 sig_type=std_logic lab=T1}
C {lab_pin.sym} 180 900 0 0 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 220 930 0 0 {name=l88 sig_type=std_logic lab=T1}
C {lab_pin.sym} 220 900 0 0 {name=l89 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=C1
l=10u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 0 {name=l90 sig_type=std_logic lab=T2}
C {lab_pin.sym} 380 900 0 0 {name=l91 sig_type=std_logic lab=T1}
C {lab_pin.sym} 420 930 0 0 {name=l92 sig_type=std_logic lab=T2}
C {lab_pin.sym} 420 900 0 0 {name=l93 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 900 0 0 {name=C2
l=10u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 870 0 0 {name=l94 sig_type=std_logic lab=T3}
C {lab_pin.sym} 580 900 0 0 {name=l95 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 930 0 0 {name=l96 sig_type=std_logic lab=T3}
C {lab_pin.sym} 620 900 0 0 {name=l97 sig_type=std_logic lab=T3}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 900 0 0 {name=C3
l=10u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 0 {name=l98 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 780 900 0 0 {name=l99 sig_type=std_logic lab=T3}
C {lab_pin.sym} 820 930 0 0 {name=l100 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 820 900 0 0 {name=l101 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 900 0 0 {name=CV
l=10u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 870 0 0 {name=l102 sig_type=std_logic lab=VL}
C {lab_pin.sym} 980 900 0 0 {name=l103 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1020 930 0 0 {name=l104 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1020 900 0 0 {name=l105 sig_type=std_logic lab=VL}
