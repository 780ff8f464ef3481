v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {leg   one H-bridge leg: PMOS and NMOS stacks with their adapt} -160 -200 0 0 0.4 0.4 {}
C {stack_p4.sym} 1700 0 0 0 {name=XP}
C {lab_pin.sym} 1620 0 0 0 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 1620 20 0 0 {name=l2 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1620 40 0 0 {name=l3 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1620 60 0 0 {name=l4 sig_type=std_logic lab=CP}
C {lab_pin.sym} 1620 80 0 0 {name=l5 sig_type=std_logic lab=B}
C {lab_pin.sym} 1620 100 0 0 {name=l6 sig_type=std_logic lab=P12}
C {lab_pin.sym} 1620 120 0 0 {name=l7 sig_type=std_logic lab=P23}
C {lab_pin.sym} 1620 140 0 0 {name=l8 sig_type=std_logic lab=P34}
C {lab_pin.sym} 1620 160 0 0 {name=l9 sig_type=std_logic lab=EL}
C {lab_pin.sym} 1620 180 0 0 {name=l10 sig_type=std_logic lab=GND}
C {stack_n4.sym} 2000 0 0 0 {name=XN}
C {lab_pin.sym} 1920 0 0 0 {name=l11 sig_type=std_logic lab=SNK}
C {lab_pin.sym} 1920 20 0 0 {name=l12 sig_type=std_logic lab=GN1}
C {lab_pin.sym} 1920 40 0 0 {name=l13 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1920 60 0 0 {name=l14 sig_type=std_logic lab=CN}
C {lab_pin.sym} 1920 80 0 0 {name=l15 sig_type=std_logic lab=B}
C {lab_pin.sym} 1920 100 0 0 {name=l16 sig_type=std_logic lab=N12}
C {lab_pin.sym} 1920 120 0 0 {name=l17 sig_type=std_logic lab=N23}
C {lab_pin.sym} 1920 140 0 0 {name=l18 sig_type=std_logic lab=N34}
C {lab_pin.sym} 1920 160 0 0 {name=l19 sig_type=std_logic lab=EL}
C {lab_pin.sym} 1920 180 0 0 {name=l20 sig_type=std_logic lab=GND}
C {adapt.sym} 2300 0 0 0 {name=XA}
C {lab_pin.sym} 2220 0 0 0 {name=l21 sig_type=std_logic lab=EL}
C {lab_pin.sym} 2220 20 0 0 {name=l22 sig_type=std_logic lab=T1}
C {lab_pin.sym} 2220 40 0 0 {name=l23 sig_type=std_logic lab=T2}
C {lab_pin.sym} 2220 60 0 0 {name=l24 sig_type=std_logic lab=T3}
C {lab_pin.sym} 2220 80 0 0 {name=l25 sig_type=std_logic lab=P23}
C {lab_pin.sym} 2220 100 0 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 2220 120 0 0 {name=l27 sig_type=std_logic lab=CN}
C {lab_pin.sym} 2220 140 0 0 {name=l28 sig_type=std_logic lab=CP}
C {lab_pin.sym} 2220 160 0 0 {name=l29 sig_type=std_logic lab=P34}
C {lab_pin.sym} 2220 180 0 0 {name=l40 sig_type=std_logic lab=GND}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VCC sim_pinnumber=1}
C {lab_pin.sym} -400 0 0 1 {name=l30 sig_type=std_logic lab=VCC}
C {ipin.sym} -400 40 0 0 {name=p2 lab=T1 sim_pinnumber=2}
C {lab_pin.sym} -400 40 0 1 {name=l31 sig_type=std_logic lab=T1}
C {ipin.sym} -400 80 0 0 {name=p3 lab=T2 sim_pinnumber=3}
C {lab_pin.sym} -400 80 0 1 {name=l32 sig_type=std_logic lab=T2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=T3 sim_pinnumber=4}
C {lab_pin.sym} -400 120 0 1 {name=l33 sig_type=std_logic lab=T3}
C {ipin.sym} -400 160 0 0 {name=p5 lab=GP1 sim_pinnumber=5}
C {lab_pin.sym} -400 160 0 1 {name=l34 sig_type=std_logic lab=GP1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=GN1 sim_pinnumber=6}
C {lab_pin.sym} -400 200 0 1 {name=l35 sig_type=std_logic lab=GN1}
C {iopin.sym} -400 240 0 0 {name=p7 lab=EL sim_pinnumber=7}
C {lab_pin.sym} -400 240 0 1 {name=l36 sig_type=std_logic lab=EL}
C {iopin.sym} -400 280 0 0 {name=p8 lab=SNK sim_pinnumber=8}
C {lab_pin.sym} -400 280 0 1 {name=l37 sig_type=std_logic lab=SNK}
C {iopin.sym} -400 320 0 0 {name=p9 lab=GND sim_pinnumber=9}
C {lab_pin.sym} -400 320 0 1 {name=l38 sig_type=std_logic lab=GND}
