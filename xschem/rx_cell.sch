v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -520 -260 0 0 0.3 0.3 {}
T {SHUNT RESONATOR DEVICE} -160 -260 0 0 0.3 0.3 {}
T {168 um: Ron 3.4 ohm on, so two on-shunts give over 35 dB isolation;
Coff 60 fF off, a quarter of the node} -160 -220 0 0 0.2 0.2 {}
T {6 kohm: floats the gate at RF
(300 times 1/wCg), 1.7 ns with Cg} -300 60 0 0 0.2 0.2 {}
T {2 kohm: acg settles in 6 ns (3 pF)} 40 180 0 0 0.2 0.2 {}
T {3 pF: 2 ohm at 27 GHz in series with Ron} 160 180 0 0 0.2 0.2 {}
T {TRIM BANK} 280 -260 0 0 0.3 0.3 {}
T {29 fF unit, binary 1:2:4; 80 um switch per unit
gives unit Q 25 on (8.2 ohm) and halves the unit off;
step 12.5 fF, span 88 fF over the eight codes} 280 -220 0 0 0.2 0.2 {}
T {pull-ups to the bit's complement: no static current;
7.7k, 3.9k, 1.9k settle each branch in under 1 ns} 280 220 0 0 0.2 0.2 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=rf}
C {iopin.sym} -500 -180 0 0 {name=p2 lab=acg}
C {ipin.sym} -500 -160 0 0 {name=p3 lab=on}
C {ipin.sym} -500 -140 0 0 {name=p4 lab=bias}
C {ipin.sym} -500 -120 0 0 {name=p5 lab=b0}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=b1}
C {ipin.sym} -500 -80 0 0 {name=p7 lab=b2}
C {ipin.sym} -500 -60 0 0 {name=p8 lab=bb0}
C {ipin.sym} -500 -40 0 0 {name=p9 lab=bb1}
C {ipin.sym} -500 -20 0 0 {name=p10 lab=bb2}
C {iopin.sym} -500 0 0 0 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=168u ng=42 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p12 lab=rf}
C {lab_pin.sym} -20 0 0 0 {name=p13 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=p14 lab=acg}
C {lab_pin.sym} 20 0 0 1 {name=p15 lab=vss}
C {sg13g2_pr/rhigh.sym} -120 0 0 0 {name=R1 w=0.5e-6 l=1.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -30 0 0 {name=p16 lab=on}
C {lab_pin.sym} -120 30 0 0 {name=p17 lab=g}
C {sg13g2_pr/rhigh.sym} 100 120 0 0 {name=R2 w=2e-6 l=2.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 90 0 0 {name=p18 lab=bias}
C {lab_pin.sym} 100 150 0 0 {name=p19 lab=acg}
C {sg13g2_pr/cap_cmim.sym} 200 120 0 0 {name=C1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 90 0 0 {name=p20 lab=acg}
C {lab_pin.sym} 200 150 0 0 {name=p21 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 -100 0 0 {name=C2 model=cap_cmim w=4.35e-6 l=4.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=p22 lab=rf}
C {lab_pin.sym} 320 -70 0 0 {name=p23 lab=x0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 300 40 0 0 {name=M2 l=0.13u w=80u ng=20 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 10 0 1 {name=p24 lab=x0}
C {lab_pin.sym} 280 40 0 0 {name=p25 lab=b0}
C {lab_pin.sym} 320 70 0 1 {name=p26 lab=vss}
C {lab_pin.sym} 320 40 0 1 {name=p27 lab=vss}
C {sg13g2_pr/rhigh.sym} 400 140 0 0 {name=R3 w=0.5e-6 l=2.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 110 0 0 {name=p28 lab=bb0}
C {lab_pin.sym} 400 170 0 0 {name=p29 lab=x0}
C {sg13g2_pr/cap_cmim.sym} 520 -100 0 0 {name=C3 model=cap_cmim w=4.35e-6 l=4.35e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 0 {name=p30 lab=rf}
C {lab_pin.sym} 520 -70 0 0 {name=p31 lab=x1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 500 40 0 0 {name=M3 l=0.13u w=80u ng=20 m=2 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=p32 lab=x1}
C {lab_pin.sym} 480 40 0 0 {name=p33 lab=b1}
C {lab_pin.sym} 520 70 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 520 40 0 1 {name=p35 lab=vss}
C {sg13g2_pr/rhigh.sym} 600 140 0 0 {name=R4 w=1e-6 l=2.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 110 0 0 {name=p36 lab=bb1}
C {lab_pin.sym} 600 170 0 0 {name=p37 lab=x1}
C {sg13g2_pr/cap_cmim.sym} 720 -100 0 0 {name=C4 model=cap_cmim w=4.35e-6 l=4.35e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=p38 lab=rf}
C {lab_pin.sym} 720 -70 0 0 {name=p39 lab=x2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 700 40 0 0 {name=M4 l=0.13u w=80u ng=20 m=4 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=p40 lab=x2}
C {lab_pin.sym} 680 40 0 0 {name=p41 lab=b2}
C {lab_pin.sym} 720 70 0 1 {name=p42 lab=vss}
C {lab_pin.sym} 720 40 0 1 {name=p43 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 140 0 0 {name=R5 w=2e-6 l=2.7e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 110 0 0 {name=p44 lab=bb2}
C {lab_pin.sym} 800 170 0 0 {name=p45 lab=x2}
