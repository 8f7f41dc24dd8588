v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -520 -300 0 0 0.3 0.3 {}
T {RECEIVE ARM STATE} -200 -300 0 0 0.3 0.3 {}
T {ron: two small inverters, load is two 6 kohm gate resistors.
rbias: 4 um / 2 um, charges two acg nodes through 2 kohm each} -200 -270 0 0 0.2 0.2 {}
T {RECEIVE BANK GATES} 400 -300 0 0 0.3 0.3 {}
T {second stages 2/4, 4/8 and 8/16 um for 0.26, 0.52 and 1.04 pF of switch gates:
each bit settles in about 0.3 ns, well inside the 4 ns settle clock} 400 -270 0 0 0.2 0.2 {}
T {COMPLEMENTS} 400 400 0 0 0.3 0.3 {}
T {drive only the bank pull-up resistors, from their own inverters: a pull-up
loading the gate chain's first stage held it midway at ss and 85 C, so a
set bit could hold itself on} 400 430 0 0 0.2 0.2 {}
C {ipin.sym} -500 -240 0 0 {name=p1 lab=tx_en}
C {ipin.sym} -500 -220 0 0 {name=p2 lab=code_rx0}
C {ipin.sym} -500 -200 0 0 {name=p3 lab=code_rx1}
C {ipin.sym} -500 -180 0 0 {name=p4 lab=code_rx2}
C {ipin.sym} -500 -160 0 0 {name=p5 lab=code_tx0}
C {ipin.sym} -500 -140 0 0 {name=p6 lab=code_tx1}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=code_tx2}
C {opin.sym} -500 -100 0 0 {name=p8 lab=ron}
C {opin.sym} -500 -80 0 0 {name=p9 lab=rbias}
C {opin.sym} -500 -60 0 0 {name=p10 lab=rb0}
C {opin.sym} -500 -40 0 0 {name=p11 lab=rb1}
C {opin.sym} -500 -20 0 0 {name=p12 lab=rb2}
C {opin.sym} -500 0 0 0 {name=p13 lab=rbb0}
C {opin.sym} -500 20 0 0 {name=p14 lab=rbb1}
C {opin.sym} -500 40 0 0 {name=p15 lab=rbb2}
C {opin.sym} -500 60 0 0 {name=p16 lab=tbb0}
C {opin.sym} -500 80 0 0 {name=p17 lab=tbb1}
C {opin.sym} -500 100 0 0 {name=p18 lab=tbb2}
C {iopin.sym} -500 120 0 0 {name=p19 lab=vdd}
C {iopin.sym} -500 140 0 0 {name=p20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -140 -230 0 1 {name=p21 lab=vdd}
C {lab_pin.sym} -180 -200 0 0 {name=p22 lab=tx_en}
C {lab_pin.sym} -140 -170 0 1 {name=p23 lab=rbias_i}
C {lab_pin.sym} -140 -200 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -140 -130 0 1 {name=p25 lab=rbias_i}
C {lab_pin.sym} -180 -100 0 0 {name=p26 lab=tx_en}
C {lab_pin.sym} -140 -70 0 1 {name=p27 lab=vss}
C {lab_pin.sym} -140 -100 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p29 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=p30 lab=rbias_i}
C {lab_pin.sym} 20 -170 0 1 {name=p31 lab=ron}
C {lab_pin.sym} 20 -200 0 1 {name=p32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p33 lab=ron}
C {lab_pin.sym} -20 -100 0 0 {name=p34 lab=rbias_i}
C {lab_pin.sym} 20 -70 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -230 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} 140 -200 0 0 {name=p38 lab=ron}
C {lab_pin.sym} 180 -170 0 1 {name=p39 lab=rbias}
C {lab_pin.sym} 180 -200 0 1 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -100 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -130 0 1 {name=p41 lab=rbias}
C {lab_pin.sym} 140 -100 0 0 {name=p42 lab=ron}
C {lab_pin.sym} 180 -70 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 180 -100 0 1 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -230 0 1 {name=p45 lab=vdd}
C {lab_pin.sym} 400 -200 0 0 {name=p46 lab=code_rx0}
C {lab_pin.sym} 440 -170 0 1 {name=p47 lab=n0}
C {lab_pin.sym} 440 -200 0 1 {name=p48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 1 {name=p49 lab=n0}
C {lab_pin.sym} 400 -100 0 0 {name=p50 lab=code_rx0}
C {lab_pin.sym} 440 -70 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 440 -100 0 1 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -200 0 0 {name=M9 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=p53 lab=vdd}
C {lab_pin.sym} 560 -200 0 0 {name=p54 lab=n0}
C {lab_pin.sym} 600 -170 0 1 {name=p55 lab=rb0}
C {lab_pin.sym} 600 -200 0 1 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=p57 lab=rb0}
C {lab_pin.sym} 560 -100 0 0 {name=p58 lab=n0}
C {lab_pin.sym} 600 -70 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 600 -100 0 1 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=p61 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=p62 lab=code_rx1}
C {lab_pin.sym} 440 30 0 1 {name=p63 lab=n1}
C {lab_pin.sym} 440 0 0 1 {name=p64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 1 {name=p65 lab=n1}
C {lab_pin.sym} 400 100 0 0 {name=p66 lab=code_rx1}
C {lab_pin.sym} 440 130 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 440 100 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M13 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=p69 lab=vdd}
C {lab_pin.sym} 560 0 0 0 {name=p70 lab=n1}
C {lab_pin.sym} 600 30 0 1 {name=p71 lab=rb1}
C {lab_pin.sym} 600 0 0 1 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=M14 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=p73 lab=rb1}
C {lab_pin.sym} 560 100 0 0 {name=p74 lab=n1}
C {lab_pin.sym} 600 130 0 1 {name=p75 lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M15 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=p77 lab=vdd}
C {lab_pin.sym} 400 200 0 0 {name=p78 lab=code_rx2}
C {lab_pin.sym} 440 230 0 1 {name=p79 lab=n2}
C {lab_pin.sym} 440 200 0 1 {name=p80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 1 {name=p81 lab=n2}
C {lab_pin.sym} 400 300 0 0 {name=p82 lab=code_rx2}
C {lab_pin.sym} 440 330 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 440 300 0 1 {name=p84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 200 0 0 {name=M17 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=p85 lab=vdd}
C {lab_pin.sym} 560 200 0 0 {name=p86 lab=n2}
C {lab_pin.sym} 600 230 0 1 {name=p87 lab=rb2}
C {lab_pin.sym} 600 200 0 1 {name=p88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 300 0 0 {name=M18 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 270 0 1 {name=p89 lab=rb2}
C {lab_pin.sym} 560 300 0 0 {name=p90 lab=n2}
C {lab_pin.sym} 600 330 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 600 300 0 1 {name=p92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 500 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 1 {name=p93 lab=vdd}
C {lab_pin.sym} 400 500 0 0 {name=p94 lab=code_tx0}
C {lab_pin.sym} 440 530 0 1 {name=p95 lab=tbb0}
C {lab_pin.sym} 440 500 0 1 {name=p96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 600 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 570 0 1 {name=p97 lab=tbb0}
C {lab_pin.sym} 400 600 0 0 {name=p98 lab=code_tx0}
C {lab_pin.sym} 440 630 0 1 {name=p99 lab=vss}
C {lab_pin.sym} 440 600 0 1 {name=p100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 500 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=p101 lab=vdd}
C {lab_pin.sym} 560 500 0 0 {name=p102 lab=code_tx1}
C {lab_pin.sym} 600 530 0 1 {name=p103 lab=tbb1}
C {lab_pin.sym} 600 500 0 1 {name=p104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 600 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=p105 lab=tbb1}
C {lab_pin.sym} 560 600 0 0 {name=p106 lab=code_tx1}
C {lab_pin.sym} 600 630 0 1 {name=p107 lab=vss}
C {lab_pin.sym} 600 600 0 1 {name=p108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 500 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 470 0 1 {name=p109 lab=vdd}
C {lab_pin.sym} 720 500 0 0 {name=p110 lab=code_tx2}
C {lab_pin.sym} 760 530 0 1 {name=p111 lab=tbb2}
C {lab_pin.sym} 760 500 0 1 {name=p112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 600 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 570 0 1 {name=p113 lab=tbb2}
C {lab_pin.sym} 720 600 0 0 {name=p114 lab=code_tx2}
C {lab_pin.sym} 760 630 0 1 {name=p115 lab=vss}
C {lab_pin.sym} 760 600 0 1 {name=p116 lab=vss}
T {estimated wire loads: bank gate lines run to both cells} -500 300 0 0 0.2 0.2 {}
C {capa.sym} -480 380 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} -480 350 0 0 {name=p117 lab=rb0}
C {lab_pin.sym} -480 410 0 0 {name=p118 lab=vss}
C {capa.sym} -380 380 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} -380 350 0 0 {name=p119 lab=rb1}
C {lab_pin.sym} -380 410 0 0 {name=p120 lab=vss}
C {capa.sym} -280 380 0 0 {name=C3 m=1 value=10f}
C {lab_pin.sym} -280 350 0 0 {name=p121 lab=rb2}
C {lab_pin.sym} -280 410 0 0 {name=p122 lab=vss}
C {capa.sym} -180 380 0 0 {name=C4 m=1 value=10f}
C {lab_pin.sym} -180 350 0 0 {name=p123 lab=rbias}
C {lab_pin.sym} -180 410 0 0 {name=p124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M25 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=p125 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=p126 lab=code_rx0}
C {lab_pin.sym} 920 530 0 1 {name=p127 lab=rbb0}
C {lab_pin.sym} 920 500 0 1 {name=p128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=p129 lab=rbb0}
C {lab_pin.sym} 880 600 0 0 {name=p130 lab=code_rx0}
C {lab_pin.sym} 920 630 0 1 {name=p131 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=p132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 500 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 470 0 1 {name=p133 lab=vdd}
C {lab_pin.sym} 1040 500 0 0 {name=p134 lab=code_rx1}
C {lab_pin.sym} 1080 530 0 1 {name=p135 lab=rbb1}
C {lab_pin.sym} 1080 500 0 1 {name=p136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 600 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 570 0 1 {name=p137 lab=rbb1}
C {lab_pin.sym} 1040 600 0 0 {name=p138 lab=code_rx1}
C {lab_pin.sym} 1080 630 0 1 {name=p139 lab=vss}
C {lab_pin.sym} 1080 600 0 1 {name=p140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 500 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 470 0 1 {name=p141 lab=vdd}
C {lab_pin.sym} 1200 500 0 0 {name=p142 lab=code_rx2}
C {lab_pin.sym} 1240 530 0 1 {name=p143 lab=rbb2}
C {lab_pin.sym} 1240 500 0 1 {name=p144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 600 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 570 0 1 {name=p145 lab=rbb2}
C {lab_pin.sym} 1200 600 0 0 {name=p146 lab=code_rx2}
C {lab_pin.sym} 1240 630 0 1 {name=p147 lab=vss}
C {lab_pin.sym} 1240 600 0 1 {name=p148 lab=vss}
