v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1420 -460 0 0 0.3 0.3 {}
T {BIAS} -1260 -460 0 0 0.3 0.3 {}
T {R1 95 kohm: 4.4 uA through the diode stack, mirrored 1:1 into each detector
device. M1 20 um in eight fingers puts the cascode gate one weak-inversion Vgs
above nb, so drf and drep sit near 0.27 V. C1 1 pF holds nb while the RF gate
recharges through R3 after a step of the tone, which would otherwise carry
over into the next decision} -1260 -430 0 0 0.2 0.2 {}
T {SQUARE-LAW PAIR} -900 -460 0 0 0.3 0.3 {}
T {M3, M4 10 um / 0.13 um in four fingers, 4.4 uA each: weak inversion, where the
detected current per unit of noise is highest; 11 fF of gate is the most that
keeps the rf load under 10 fF. C2 8 um square (96 fF): 92 % of the rf amplitude
reaches the gate, 9.2 fF load with wiring. R3 9.2 kohm: 6.1 kohm shunt at rf for
27 GHz; a smaller R3 has less noise but loads rf below 5 kohm. R4 370 ohm: the replica
gate needs no RF isolation, so its resistor is kept small for noise.
M5, M6 1 um cascodes hold drf and drep at the same voltage} -900 -430 0 0 0.2 0.2 {}
T {MIRROR AND FOLDING} -520 -580 0 0 0.3 0.3 {}
T {M7, M8 2 um / 0.26 um with 22 kohm (0.1 V) degeneration: the mirror adds less
noise than M3 and settles in 0.5 ns after a step of the tone. M9 4 um folds the difference current into vdet; its gate on drep
keeps nx near 0.7 V, so vdet can rise to 0.5 V} -520 -550 0 0 0.2 0.2 {}
T {INTEGRATOR} -240 -120 0 0 0.3 0.3 {}
T {C3 4.5 um square: 45 fF on vdet with wiring and comparator, so a 65 mV tone
meets code 32 (136 mV) at tt. C4 3.3 um square: with the switch tree vtap
matches vdet at 3 GHz, so the kick of the comparator is common mode} -240 -90 0 0 0.2 0.2 {}
T {RESET DELAY} 100 -460 0 0 0.3 0.3 {}
T {M10 0.5 um clears vdet in the reset clock and leaves little charge on it when
it turns off. R5 85 kohm and C5 10 fF keep M10 off for about 0.3 ns after rst
rises, so the comparator decides before vdet falls. M11 1 um ends the reset at
once when rst falls. M12, M13 minimum inverter} 100 -430 0 0 0.2 0.2 {}
T {CODE COMPLEMENTS} 480 -620 0 0 0.3 0.3 {}
T {1 um / 0.5 um: each drives up to 32 switch gates in under 0.1 ns} 480 -590 0 0 0.2 0.2 {}
T {SWITCH TREE} 480 -20 0 0 0.3 0.3 {}
T {thr0 selects at the taps, thr5 at vtap. 0.7 um switches in the two lower levels,
1 um and 2 um above: the charge that a code change moves from the tree into the
string stays small, while the path to vtap stays near 8 kohm. vtap is within
0.12 LSB 3.5 ns after a step from 63, 0, 31, 16, 48 or 33 to 32} 480 10 0 0 0.2 0.2 {}
T {THRESHOLD STRING} 1480 -620 0 0 0.3 0.3 {}
T {rppd 8 um wide, 7 kohm in all. Every tap is 10^0.0145 times the one below, a
step of 0.145 dB, and the lengths allow for the kit's head resistance (70e-6 / w
ohm). The heads have their own temperature coefficient, so the step is 0.148 dB
at -40 C. vthr = 0.40 V through 200 ohm puts the top tap at 0.39 V and code 32
at 0.14 V; the string draws 56 uA from vthr.
SPAN: 63 steps span 9.1 dB of vtap. vdet carries a static -25 mV from the reset
release and the clock kicks, so in detected power the span is 7.5 dB. It holds
the tone from 55 to 75 mV peak (2.7 dB) with code 32 at 65 mV at tt, and the
gain spread: 2.8 dB over ss 1.08 V at 85 C and -40 C and ff 1.32 V at -40 C,
plus about 1 dB for the rhigh and cmim process corners, which were not run.
That leaves about 1 dB for offset. The comparator's 3-sigma offset (13 mV from
the kit mismatch model) is 0.4 dB at code 32 and fits. That of the detector
pair (4.8 mV of Vt across M3 and M4, 0.9 of the detected current) does not} 1480 -590 0 0 0.2 0.2 {}
T {estimated wire loads} -900 160 0 0 0.2 0.2 {}
C {ipin.sym} -1400 -400 0 0 {name=p1 lab=rf}
C {ipin.sym} -1400 -380 0 0 {name=p2 lab=rst}
C {ipin.sym} -1400 -360 0 0 {name=p3 lab=thr0}
C {ipin.sym} -1400 -340 0 0 {name=p4 lab=thr1}
C {ipin.sym} -1400 -320 0 0 {name=p5 lab=thr2}
C {ipin.sym} -1400 -300 0 0 {name=p6 lab=thr3}
C {ipin.sym} -1400 -280 0 0 {name=p7 lab=thr4}
C {ipin.sym} -1400 -260 0 0 {name=p8 lab=thr5}
C {ipin.sym} -1400 -240 0 0 {name=p9 lab=vthr}
C {opin.sym} -1400 -220 0 0 {name=p10 lab=vdet}
C {opin.sym} -1400 -200 0 0 {name=p11 lab=vtap}
C {iopin.sym} -1400 -180 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1400 -160 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rhigh.sym} -1200 -300 0 0 {name=R1 w=0.5e-6 l=32e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -330 0 1 {name=p14 lab=vdd}
C {lab_pin.sym} -1200 -270 0 1 {name=p15 lab=ncn}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 -150 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1200 -180 0 1 {name=p16 lab=ncn}
C {lab_pin.sym} -1240 -150 0 0 {name=p17 lab=ncn}
C {lab_pin.sym} -1200 -120 0 1 {name=p18 lab=nb}
C {lab_pin.sym} -1200 -150 0 1 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 0 0 0 {name=M2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1200 -30 0 1 {name=p20 lab=nb}
C {lab_pin.sym} -1240 0 0 0 {name=p21 lab=nb}
C {lab_pin.sym} -1200 30 0 1 {name=p22 lab=vss}
C {lab_pin.sym} -1200 0 0 1 {name=p23 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1050 0 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1050 -30 0 1 {name=p26 lab=nb}
C {lab_pin.sym} -1050 30 0 1 {name=p27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -850 -300 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -850 -330 0 1 {name=p28 lab=grf}
C {lab_pin.sym} -850 -270 0 1 {name=p29 lab=rf}
C {sg13g2_pr/rhigh.sym} -750 -300 0 0 {name=R3 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -750 -330 0 1 {name=p30 lab=nb}
C {lab_pin.sym} -750 -270 0 1 {name=p31 lab=grf}
C {sg13g2_pr/rhigh.sym} -650 -300 0 0 {name=R4 w=4e-6 l=0.96e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 -330 0 1 {name=p32 lab=nb}
C {lab_pin.sym} -650 -270 0 1 {name=p33 lab=grep}
C {sg13g2_pr/sg13_lv_nmos.sym} -870 0 0 0 {name=M3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -850 -30 0 1 {name=p34 lab=drf}
C {lab_pin.sym} -890 0 0 0 {name=p35 lab=grf}
C {lab_pin.sym} -850 30 0 1 {name=p36 lab=vss}
C {lab_pin.sym} -850 0 0 1 {name=p37 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 0 0 0 {name=M4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -650 -30 0 1 {name=p38 lab=drep}
C {lab_pin.sym} -690 0 0 0 {name=p39 lab=grep}
C {lab_pin.sym} -650 30 0 1 {name=p40 lab=vss}
C {lab_pin.sym} -650 0 0 1 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -870 -150 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -850 -180 0 1 {name=p42 lab=na}
C {lab_pin.sym} -890 -150 0 0 {name=p43 lab=ncn}
C {lab_pin.sym} -850 -120 0 1 {name=p44 lab=drf}
C {lab_pin.sym} -850 -150 0 1 {name=p45 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 -150 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -650 -180 0 1 {name=p46 lab=nx}
C {lab_pin.sym} -690 -150 0 0 {name=p47 lab=ncn}
C {lab_pin.sym} -650 -120 0 1 {name=p48 lab=drep}
C {lab_pin.sym} -650 -150 0 1 {name=p49 lab=vss}
C {sg13g2_pr/rhigh.sym} -480 -450 0 0 {name=R6 w=0.5e-6 l=7.33e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -480 0 1 {name=p50 lab=vdd}
C {lab_pin.sym} -480 -420 0 1 {name=p51 lab=sa}
C {sg13g2_pr/rhigh.sym} -330 -450 0 0 {name=R7 w=0.5e-6 l=7.33e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -330 -480 0 1 {name=p52 lab=vdd}
C {lab_pin.sym} -330 -420 0 1 {name=p53 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=p54 lab=sa}
C {lab_pin.sym} -520 -300 0 0 {name=p55 lab=na}
C {lab_pin.sym} -480 -270 0 1 {name=p56 lab=na}
C {lab_pin.sym} -480 -300 0 1 {name=p57 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -300 0 0 {name=M8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -330 0 1 {name=p58 lab=sb}
C {lab_pin.sym} -370 -300 0 0 {name=p59 lab=na}
C {lab_pin.sym} -330 -270 0 1 {name=p60 lab=nx}
C {lab_pin.sym} -330 -300 0 1 {name=p61 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -150 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -180 0 1 {name=p62 lab=nx}
C {lab_pin.sym} -370 -150 0 0 {name=p63 lab=drep}
C {lab_pin.sym} -330 -120 0 1 {name=p64 lab=vdet}
C {lab_pin.sym} -330 -150 0 1 {name=p65 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 50 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 20 0 1 {name=p66 lab=vdet}
C {lab_pin.sym} -240 50 0 0 {name=p67 lab=rg}
C {lab_pin.sym} -200 80 0 1 {name=p68 lab=vss}
C {lab_pin.sym} -200 50 0 1 {name=p69 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -80 50 0 0 {name=C3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 20 0 1 {name=p70 lab=vdet}
C {lab_pin.sym} -80 80 0 1 {name=p71 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 50 0 0 {name=C4 model=cap_cmim w=3.3e-6 l=3.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=p72 lab=vtap}
C {lab_pin.sym} 20 80 0 1 {name=p73 lab=vss}
C {sg13g2_pr/rhigh.sym} 120 -300 0 0 {name=R5 w=0.5e-6 l=28.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -330 0 1 {name=p74 lab=rst}
C {lab_pin.sym} 120 -270 0 1 {name=p75 lab=rg}
C {sg13g2_pr/cap_cmim.sym} 120 -150 0 0 {name=C5 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=p76 lab=rg}
C {lab_pin.sym} 120 -120 0 1 {name=p77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=p78 lab=rg}
C {lab_pin.sym} 180 -150 0 0 {name=p79 lab=rstb}
C {lab_pin.sym} 220 -120 0 1 {name=p80 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=p81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 350 -330 0 1 {name=p82 lab=vdd}
C {lab_pin.sym} 310 -300 0 0 {name=p83 lab=rst}
C {lab_pin.sym} 350 -270 0 1 {name=p84 lab=rstb}
C {lab_pin.sym} 350 -300 0 1 {name=p85 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -150 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -180 0 1 {name=p86 lab=rstb}
C {lab_pin.sym} 310 -150 0 0 {name=p87 lab=rst}
C {lab_pin.sym} 350 -120 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 350 -150 0 1 {name=p89 lab=vss}
C {capa.sym} -880 220 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} -880 190 0 0 {name=p90 lab=rf}
C {lab_pin.sym} -880 250 0 0 {name=p91 lab=vss}
C {capa.sym} -800 220 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} -800 190 0 0 {name=p92 lab=vdet}
C {lab_pin.sym} -800 250 0 0 {name=p93 lab=vss}
C {capa.sym} -720 220 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} -720 190 0 0 {name=p94 lab=vtap}
C {lab_pin.sym} -720 250 0 0 {name=p95 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=p96 lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=p97 lab=thr0}
C {lab_pin.sym} 520 -470 0 1 {name=p98 lab=thb0}
C {lab_pin.sym} 520 -500 0 1 {name=p99 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=p100 lab=thb0}
C {lab_pin.sym} 480 -350 0 0 {name=p101 lab=thr0}
C {lab_pin.sym} 520 -320 0 1 {name=p102 lab=vss}
C {lab_pin.sym} 520 -350 0 1 {name=p103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -500 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -530 0 1 {name=p104 lab=vdd}
C {lab_pin.sym} 620 -500 0 0 {name=p105 lab=thr1}
C {lab_pin.sym} 660 -470 0 1 {name=p106 lab=thb1}
C {lab_pin.sym} 660 -500 0 1 {name=p107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -350 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -380 0 1 {name=p108 lab=thb1}
C {lab_pin.sym} 620 -350 0 0 {name=p109 lab=thr1}
C {lab_pin.sym} 660 -320 0 1 {name=p110 lab=vss}
C {lab_pin.sym} 660 -350 0 1 {name=p111 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -500 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=p112 lab=vdd}
C {lab_pin.sym} 760 -500 0 0 {name=p113 lab=thr2}
C {lab_pin.sym} 800 -470 0 1 {name=p114 lab=thb2}
C {lab_pin.sym} 800 -500 0 1 {name=p115 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -350 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -380 0 1 {name=p116 lab=thb2}
C {lab_pin.sym} 760 -350 0 0 {name=p117 lab=thr2}
C {lab_pin.sym} 800 -320 0 1 {name=p118 lab=vss}
C {lab_pin.sym} 800 -350 0 1 {name=p119 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -530 0 1 {name=p120 lab=vdd}
C {lab_pin.sym} 900 -500 0 0 {name=p121 lab=thr3}
C {lab_pin.sym} 940 -470 0 1 {name=p122 lab=thb3}
C {lab_pin.sym} 940 -500 0 1 {name=p123 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -350 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -380 0 1 {name=p124 lab=thb3}
C {lab_pin.sym} 900 -350 0 0 {name=p125 lab=thr3}
C {lab_pin.sym} 940 -320 0 1 {name=p126 lab=vss}
C {lab_pin.sym} 940 -350 0 1 {name=p127 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -500 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 1 {name=p128 lab=vdd}
C {lab_pin.sym} 1040 -500 0 0 {name=p129 lab=thr4}
C {lab_pin.sym} 1080 -470 0 1 {name=p130 lab=thb4}
C {lab_pin.sym} 1080 -500 0 1 {name=p131 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -350 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -380 0 1 {name=p132 lab=thb4}
C {lab_pin.sym} 1040 -350 0 0 {name=p133 lab=thr4}
C {lab_pin.sym} 1080 -320 0 1 {name=p134 lab=vss}
C {lab_pin.sym} 1080 -350 0 1 {name=p135 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=p136 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=p137 lab=thr5}
C {lab_pin.sym} 1220 -470 0 1 {name=p138 lab=thb5}
C {lab_pin.sym} 1220 -500 0 1 {name=p139 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 1 {name=p140 lab=thb5}
C {lab_pin.sym} 1180 -350 0 0 {name=p141 lab=thr5}
C {lab_pin.sym} 1220 -320 0 1 {name=p142 lab=vss}
C {lab_pin.sym} 1220 -350 0 1 {name=p143 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MA0[31:0] l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=p144 lab=tap[62:0:2]}
C {lab_pin.sym} 480 120 0 0 {name=p145 lab=thb0}
C {lab_pin.sym} 520 150 0 1 {name=p146 lab=l1[31:0]}
C {lab_pin.sym} 520 120 0 1 {name=p147 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 270 0 0 {name=MB0[30:0] l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 240 0 1 {name=p148 lab=tap[61:1:2]}
C {lab_pin.sym} 480 270 0 0 {name=p149 lab=thr0}
C {lab_pin.sym} 520 300 0 1 {name=p150 lab=l1[30:0]}
C {lab_pin.sym} 520 270 0 1 {name=p151 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=MC0 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=p152 lab=vthr}
C {lab_pin.sym} 480 420 0 0 {name=p153 lab=thr0}
C {lab_pin.sym} 520 450 0 1 {name=p154 lab=l1[31]}
C {lab_pin.sym} 520 420 0 1 {name=p155 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 120 0 0 {name=MA1[15:0] l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 90 0 1 {name=p156 lab=l1[30:0:2]}
C {lab_pin.sym} 640 120 0 0 {name=p157 lab=thb1}
C {lab_pin.sym} 680 150 0 1 {name=p158 lab=l2[15:0]}
C {lab_pin.sym} 680 120 0 1 {name=p159 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 270 0 0 {name=MB1[15:0] l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 240 0 1 {name=p160 lab=l1[31:1:2]}
C {lab_pin.sym} 640 270 0 0 {name=p161 lab=thr1}
C {lab_pin.sym} 680 300 0 1 {name=p162 lab=l2[15:0]}
C {lab_pin.sym} 680 270 0 1 {name=p163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 120 0 0 {name=MA2[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 90 0 1 {name=p164 lab=l2[14:0:2]}
C {lab_pin.sym} 800 120 0 0 {name=p165 lab=thb2}
C {lab_pin.sym} 840 150 0 1 {name=p166 lab=l3[7:0]}
C {lab_pin.sym} 840 120 0 1 {name=p167 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 270 0 0 {name=MB2[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 240 0 1 {name=p168 lab=l2[15:1:2]}
C {lab_pin.sym} 800 270 0 0 {name=p169 lab=thr2}
C {lab_pin.sym} 840 300 0 1 {name=p170 lab=l3[7:0]}
C {lab_pin.sym} 840 270 0 1 {name=p171 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 120 0 0 {name=MA3[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 90 0 1 {name=p172 lab=l3[6:0:2]}
C {lab_pin.sym} 960 120 0 0 {name=p173 lab=thb3}
C {lab_pin.sym} 1000 150 0 1 {name=p174 lab=l4[3:0]}
C {lab_pin.sym} 1000 120 0 1 {name=p175 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 270 0 0 {name=MB3[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 240 0 1 {name=p176 lab=l3[7:1:2]}
C {lab_pin.sym} 960 270 0 0 {name=p177 lab=thr3}
C {lab_pin.sym} 1000 300 0 1 {name=p178 lab=l4[3:0]}
C {lab_pin.sym} 1000 270 0 1 {name=p179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 120 0 0 {name=MA4[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 90 0 1 {name=p180 lab=l4[2:0:2]}
C {lab_pin.sym} 1120 120 0 0 {name=p181 lab=thb4}
C {lab_pin.sym} 1160 150 0 1 {name=p182 lab=l5[1:0]}
C {lab_pin.sym} 1160 120 0 1 {name=p183 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 270 0 0 {name=MB4[1:0] l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 240 0 1 {name=p184 lab=l4[3:1:2]}
C {lab_pin.sym} 1120 270 0 0 {name=p185 lab=thr4}
C {lab_pin.sym} 1160 300 0 1 {name=p186 lab=l5[1:0]}
C {lab_pin.sym} 1160 270 0 1 {name=p187 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 90 0 1 {name=p188 lab=l5[0]}
C {lab_pin.sym} 1280 120 0 0 {name=p189 lab=thb5}
C {lab_pin.sym} 1320 150 0 1 {name=p190 lab=vtap}
C {lab_pin.sym} 1320 120 0 1 {name=p191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 270 0 0 {name=MB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 240 0 1 {name=p192 lab=l5[1]}
C {lab_pin.sym} 1280 270 0 0 {name=p193 lab=thr5}
C {lab_pin.sym} 1320 300 0 1 {name=p194 lab=vtap}
C {lab_pin.sym} 1320 270 0 1 {name=p195 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -480 0 0 {name=RS0 w=8e-6 l=26.04e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -510 0 1 {name=p200 lab=tap[0]}
C {lab_pin.sym} 1500 -450 0 1 {name=p201 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=RS1 w=8e-6 l=0.62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -430 0 1 {name=p202 lab=tap[1]}
C {lab_pin.sym} 1500 -370 0 1 {name=p203 lab=tap[0]}
C {sg13g2_pr/rppd.sym} 1500 -320 0 0 {name=RS2 w=8e-6 l=0.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -350 0 1 {name=p204 lab=tap[2]}
C {lab_pin.sym} 1500 -290 0 1 {name=p205 lab=tap[1]}
C {sg13g2_pr/rppd.sym} 1500 -240 0 0 {name=RS3 w=8e-6 l=0.69e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -270 0 1 {name=p206 lab=tap[3]}
C {lab_pin.sym} 1500 -210 0 1 {name=p207 lab=tap[2]}
C {sg13g2_pr/rppd.sym} 1500 -160 0 0 {name=RS4 w=8e-6 l=0.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -190 0 1 {name=p208 lab=tap[4]}
C {lab_pin.sym} 1500 -130 0 1 {name=p209 lab=tap[3]}
C {sg13g2_pr/rppd.sym} 1500 -80 0 0 {name=RS5 w=8e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -110 0 1 {name=p210 lab=tap[5]}
C {lab_pin.sym} 1500 -50 0 1 {name=p211 lab=tap[4]}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RS6 w=8e-6 l=0.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=p212 lab=tap[6]}
C {lab_pin.sym} 1500 30 0 1 {name=p213 lab=tap[5]}
C {sg13g2_pr/rppd.sym} 1500 80 0 0 {name=RS7 w=8e-6 l=0.82e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 50 0 1 {name=p214 lab=tap[7]}
C {lab_pin.sym} 1500 110 0 1 {name=p215 lab=tap[6]}
C {sg13g2_pr/rppd.sym} 1500 160 0 0 {name=RS8 w=8e-6 l=0.86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 130 0 1 {name=p216 lab=tap[8]}
C {lab_pin.sym} 1500 190 0 1 {name=p217 lab=tap[7]}
C {sg13g2_pr/rppd.sym} 1500 240 0 0 {name=RS9 w=8e-6 l=0.90e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 210 0 1 {name=p218 lab=tap[9]}
C {lab_pin.sym} 1500 270 0 1 {name=p219 lab=tap[8]}
C {sg13g2_pr/rppd.sym} 1500 320 0 0 {name=RS10 w=8e-6 l=0.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 290 0 1 {name=p220 lab=tap[10]}
C {lab_pin.sym} 1500 350 0 1 {name=p221 lab=tap[9]}
C {sg13g2_pr/rppd.sym} 1500 400 0 0 {name=RS11 w=8e-6 l=0.98e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 370 0 1 {name=p222 lab=tap[11]}
C {lab_pin.sym} 1500 430 0 1 {name=p223 lab=tap[10]}
C {sg13g2_pr/rppd.sym} 1500 480 0 0 {name=RS12 w=8e-6 l=1.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 450 0 1 {name=p224 lab=tap[12]}
C {lab_pin.sym} 1500 510 0 1 {name=p225 lab=tap[11]}
C {sg13g2_pr/rppd.sym} 1500 560 0 0 {name=RS13 w=8e-6 l=1.06e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 530 0 1 {name=p226 lab=tap[13]}
C {lab_pin.sym} 1500 590 0 1 {name=p227 lab=tap[12]}
C {sg13g2_pr/rppd.sym} 1500 640 0 0 {name=RS14 w=8e-6 l=1.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 610 0 1 {name=p228 lab=tap[14]}
C {lab_pin.sym} 1500 670 0 1 {name=p229 lab=tap[13]}
C {sg13g2_pr/rppd.sym} 1500 720 0 0 {name=RS15 w=8e-6 l=1.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 690 0 1 {name=p230 lab=tap[15]}
C {lab_pin.sym} 1500 750 0 1 {name=p231 lab=tap[14]}
C {sg13g2_pr/rppd.sym} 1650 -480 0 0 {name=RS16 w=8e-6 l=1.20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -510 0 1 {name=p232 lab=tap[16]}
C {lab_pin.sym} 1650 -450 0 1 {name=p233 lab=tap[15]}
C {sg13g2_pr/rppd.sym} 1650 -400 0 0 {name=RS17 w=8e-6 l=1.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -430 0 1 {name=p234 lab=tap[17]}
C {lab_pin.sym} 1650 -370 0 1 {name=p235 lab=tap[16]}
C {sg13g2_pr/rppd.sym} 1650 -320 0 0 {name=RS18 w=8e-6 l=1.31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -350 0 1 {name=p236 lab=tap[18]}
C {lab_pin.sym} 1650 -290 0 1 {name=p237 lab=tap[17]}
C {sg13g2_pr/rppd.sym} 1650 -240 0 0 {name=RS19 w=8e-6 l=1.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -270 0 1 {name=p238 lab=tap[19]}
C {lab_pin.sym} 1650 -210 0 1 {name=p239 lab=tap[18]}
C {sg13g2_pr/rppd.sym} 1650 -160 0 0 {name=RS20 w=8e-6 l=1.41e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -190 0 1 {name=p240 lab=tap[20]}
C {lab_pin.sym} 1650 -130 0 1 {name=p241 lab=tap[19]}
C {sg13g2_pr/rppd.sym} 1650 -80 0 0 {name=RS21 w=8e-6 l=1.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -110 0 1 {name=p242 lab=tap[21]}
C {lab_pin.sym} 1650 -50 0 1 {name=p243 lab=tap[20]}
C {sg13g2_pr/rppd.sym} 1650 0 0 0 {name=RS22 w=8e-6 l=1.53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -30 0 1 {name=p244 lab=tap[22]}
C {lab_pin.sym} 1650 30 0 1 {name=p245 lab=tap[21]}
C {sg13g2_pr/rppd.sym} 1650 80 0 0 {name=RS23 w=8e-6 l=1.59e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 50 0 1 {name=p246 lab=tap[23]}
C {lab_pin.sym} 1650 110 0 1 {name=p247 lab=tap[22]}
C {sg13g2_pr/rppd.sym} 1650 160 0 0 {name=RS24 w=8e-6 l=1.66e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 130 0 1 {name=p248 lab=tap[24]}
C {lab_pin.sym} 1650 190 0 1 {name=p249 lab=tap[23]}
C {sg13g2_pr/rppd.sym} 1650 240 0 0 {name=RS25 w=8e-6 l=1.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 210 0 1 {name=p250 lab=tap[25]}
C {lab_pin.sym} 1650 270 0 1 {name=p251 lab=tap[24]}
C {sg13g2_pr/rppd.sym} 1650 320 0 0 {name=RS26 w=8e-6 l=1.79e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 290 0 1 {name=p252 lab=tap[26]}
C {lab_pin.sym} 1650 350 0 1 {name=p253 lab=tap[25]}
C {sg13g2_pr/rppd.sym} 1650 400 0 0 {name=RS27 w=8e-6 l=1.86e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 370 0 1 {name=p254 lab=tap[27]}
C {lab_pin.sym} 1650 430 0 1 {name=p255 lab=tap[26]}
C {sg13g2_pr/rppd.sym} 1650 480 0 0 {name=RS28 w=8e-6 l=1.93e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 450 0 1 {name=p256 lab=tap[28]}
C {lab_pin.sym} 1650 510 0 1 {name=p257 lab=tap[27]}
C {sg13g2_pr/rppd.sym} 1650 560 0 0 {name=RS29 w=8e-6 l=2.01e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 530 0 1 {name=p258 lab=tap[29]}
C {lab_pin.sym} 1650 590 0 1 {name=p259 lab=tap[28]}
C {sg13g2_pr/rppd.sym} 1650 640 0 0 {name=RS30 w=8e-6 l=2.08e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 610 0 1 {name=p260 lab=tap[30]}
C {lab_pin.sym} 1650 670 0 1 {name=p261 lab=tap[29]}
C {sg13g2_pr/rppd.sym} 1650 720 0 0 {name=RS31 w=8e-6 l=2.16e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 690 0 1 {name=p262 lab=tap[31]}
C {lab_pin.sym} 1650 750 0 1 {name=p263 lab=tap[30]}
C {sg13g2_pr/rppd.sym} 1800 -480 0 0 {name=RS32 w=8e-6 l=2.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -510 0 1 {name=p264 lab=tap[32]}
C {lab_pin.sym} 1800 -450 0 1 {name=p265 lab=tap[31]}
C {sg13g2_pr/rppd.sym} 1800 -400 0 0 {name=RS33 w=8e-6 l=2.33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -430 0 1 {name=p266 lab=tap[33]}
C {lab_pin.sym} 1800 -370 0 1 {name=p267 lab=tap[32]}
C {sg13g2_pr/rppd.sym} 1800 -320 0 0 {name=RS34 w=8e-6 l=2.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -350 0 1 {name=p268 lab=tap[34]}
C {lab_pin.sym} 1800 -290 0 1 {name=p269 lab=tap[33]}
C {sg13g2_pr/rppd.sym} 1800 -240 0 0 {name=RS35 w=8e-6 l=2.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -270 0 1 {name=p270 lab=tap[35]}
C {lab_pin.sym} 1800 -210 0 1 {name=p271 lab=tap[34]}
C {sg13g2_pr/rppd.sym} 1800 -160 0 0 {name=RS36 w=8e-6 l=2.60e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -190 0 1 {name=p272 lab=tap[36]}
C {lab_pin.sym} 1800 -130 0 1 {name=p273 lab=tap[35]}
C {sg13g2_pr/rppd.sym} 1800 -80 0 0 {name=RS37 w=8e-6 l=2.70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -110 0 1 {name=p274 lab=tap[37]}
C {lab_pin.sym} 1800 -50 0 1 {name=p275 lab=tap[36]}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RS38 w=8e-6 l=2.80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=p276 lab=tap[38]}
C {lab_pin.sym} 1800 30 0 1 {name=p277 lab=tap[37]}
C {sg13g2_pr/rppd.sym} 1800 80 0 0 {name=RS39 w=8e-6 l=2.91e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 50 0 1 {name=p278 lab=tap[39]}
C {lab_pin.sym} 1800 110 0 1 {name=p279 lab=tap[38]}
C {sg13g2_pr/rppd.sym} 1800 160 0 0 {name=RS40 w=8e-6 l=3.01e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 130 0 1 {name=p280 lab=tap[40]}
C {lab_pin.sym} 1800 190 0 1 {name=p281 lab=tap[39]}
C {sg13g2_pr/rppd.sym} 1800 240 0 0 {name=RS41 w=8e-6 l=3.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 210 0 1 {name=p282 lab=tap[41]}
C {lab_pin.sym} 1800 270 0 1 {name=p283 lab=tap[40]}
C {sg13g2_pr/rppd.sym} 1800 320 0 0 {name=RS42 w=8e-6 l=3.24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 290 0 1 {name=p284 lab=tap[42]}
C {lab_pin.sym} 1800 350 0 1 {name=p285 lab=tap[41]}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=RS43 w=8e-6 l=3.36e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 1 {name=p286 lab=tap[43]}
C {lab_pin.sym} 1800 430 0 1 {name=p287 lab=tap[42]}
C {sg13g2_pr/rppd.sym} 1800 480 0 0 {name=RS44 w=8e-6 l=3.48e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 450 0 1 {name=p288 lab=tap[44]}
C {lab_pin.sym} 1800 510 0 1 {name=p289 lab=tap[43]}
C {sg13g2_pr/rppd.sym} 1800 560 0 0 {name=RS45 w=8e-6 l=3.61e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 530 0 1 {name=p290 lab=tap[45]}
C {lab_pin.sym} 1800 590 0 1 {name=p291 lab=tap[44]}
C {sg13g2_pr/rppd.sym} 1800 640 0 0 {name=RS46 w=8e-6 l=3.74e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 610 0 1 {name=p292 lab=tap[46]}
C {lab_pin.sym} 1800 670 0 1 {name=p293 lab=tap[45]}
C {sg13g2_pr/rppd.sym} 1800 720 0 0 {name=RS47 w=8e-6 l=3.88e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 690 0 1 {name=p294 lab=tap[47]}
C {lab_pin.sym} 1800 750 0 1 {name=p295 lab=tap[46]}
C {sg13g2_pr/rppd.sym} 1950 -480 0 0 {name=RS48 w=8e-6 l=4.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -510 0 1 {name=p296 lab=tap[48]}
C {lab_pin.sym} 1950 -450 0 1 {name=p297 lab=tap[47]}
C {sg13g2_pr/rppd.sym} 1950 -400 0 0 {name=RS49 w=8e-6 l=4.17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -430 0 1 {name=p298 lab=tap[49]}
C {lab_pin.sym} 1950 -370 0 1 {name=p299 lab=tap[48]}
C {sg13g2_pr/rppd.sym} 1950 -320 0 0 {name=RS50 w=8e-6 l=4.32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -350 0 1 {name=p300 lab=tap[50]}
C {lab_pin.sym} 1950 -290 0 1 {name=p301 lab=tap[49]}
C {sg13g2_pr/rppd.sym} 1950 -240 0 0 {name=RS51 w=8e-6 l=4.47e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -270 0 1 {name=p302 lab=tap[51]}
C {lab_pin.sym} 1950 -210 0 1 {name=p303 lab=tap[50]}
C {sg13g2_pr/rppd.sym} 1950 -160 0 0 {name=RS52 w=8e-6 l=4.63e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -190 0 1 {name=p304 lab=tap[52]}
C {lab_pin.sym} 1950 -130 0 1 {name=p305 lab=tap[51]}
C {sg13g2_pr/rppd.sym} 1950 -80 0 0 {name=RS53 w=8e-6 l=4.80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -110 0 1 {name=p306 lab=tap[53]}
C {lab_pin.sym} 1950 -50 0 1 {name=p307 lab=tap[52]}
C {sg13g2_pr/rppd.sym} 1950 0 0 0 {name=RS54 w=8e-6 l=4.97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -30 0 1 {name=p308 lab=tap[54]}
C {lab_pin.sym} 1950 30 0 1 {name=p309 lab=tap[53]}
C {sg13g2_pr/rppd.sym} 1950 80 0 0 {name=RS55 w=8e-6 l=5.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 50 0 1 {name=p310 lab=tap[55]}
C {lab_pin.sym} 1950 110 0 1 {name=p311 lab=tap[54]}
C {sg13g2_pr/rppd.sym} 1950 160 0 0 {name=RS56 w=8e-6 l=5.33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 130 0 1 {name=p312 lab=tap[56]}
C {lab_pin.sym} 1950 190 0 1 {name=p313 lab=tap[55]}
C {sg13g2_pr/rppd.sym} 1950 240 0 0 {name=RS57 w=8e-6 l=5.52e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 210 0 1 {name=p314 lab=tap[57]}
C {lab_pin.sym} 1950 270 0 1 {name=p315 lab=tap[56]}
C {sg13g2_pr/rppd.sym} 1950 320 0 0 {name=RS58 w=8e-6 l=5.72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 290 0 1 {name=p316 lab=tap[58]}
C {lab_pin.sym} 1950 350 0 1 {name=p317 lab=tap[57]}
C {sg13g2_pr/rppd.sym} 1950 400 0 0 {name=RS59 w=8e-6 l=5.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 370 0 1 {name=p318 lab=tap[59]}
C {lab_pin.sym} 1950 430 0 1 {name=p319 lab=tap[58]}
C {sg13g2_pr/rppd.sym} 1950 480 0 0 {name=RS60 w=8e-6 l=6.13e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 450 0 1 {name=p320 lab=tap[60]}
C {lab_pin.sym} 1950 510 0 1 {name=p321 lab=tap[59]}
C {sg13g2_pr/rppd.sym} 1950 560 0 0 {name=RS61 w=8e-6 l=6.35e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 530 0 1 {name=p322 lab=tap[61]}
C {lab_pin.sym} 1950 590 0 1 {name=p323 lab=tap[60]}
C {sg13g2_pr/rppd.sym} 1950 640 0 0 {name=RS62 w=8e-6 l=6.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 610 0 1 {name=p324 lab=tap[62]}
C {lab_pin.sym} 1950 670 0 1 {name=p325 lab=tap[61]}
C {sg13g2_pr/rppd.sym} 1950 720 0 0 {name=RS63 w=8e-6 l=6.81e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 690 0 1 {name=p326 lab=vthr}
C {lab_pin.sym} 1950 750 0 1 {name=p327 lab=tap[62]}
