v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -720 -300 0 0 0.3 0.3 {}
T {CLOCK GATE} -720 -700 0 0 0.3 0.3 {}
T {A latch, transparent while clk is low, takes en = cal_en and not rst, so only the
rising edge that ends a decide clock reaches the latch. Minimum devices throughout.
clkl is made from clk and cal_en, so no node toggles while cal_en is low} -720 -670 0 0 0.2 0.2 {}
T {NAND 0.5 um / 0.6 um: clkb drives the tail and four reset switches.
gclk minimum inverter. clkn 0.5 um / 0.25 um at 0.5 um
length, slow on purpose so that its edge lines up with the rise of tail, p1 and p2;
it only drives C1 and C2} 160 -670 0 0 0.2 0.2 {}
T {FIRST STAGE} -100 -400 0 0 0.3 0.3 {}
T {inputs 3 um in two fingers and tail 0.8 um, cut from 4 um and 1 um to
save charge per decision at some cost in noise.
C1, C2 1.35 um square from clkn cancel the charge that tail and p nodes
couple into the inputs at each clock edge} -100 -370 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIRS} -100 100 0 0 0.3 0.3 {}
T {1 um PMOS, 0.5 um NMOS: det settles within 0.7 ns of clk at a third of a DAC step} -100 130 0 0 0.2 0.2 {}
T {RESET SWITCHES} 420 100 0 0 0.3 0.3 {}
T {0.3 um: p1, p2, x1, x2 reach vss well inside the 2 ns before the next edge} 420 130 0 0 0.2 0.2 {}
T {OUTPUT LATCH} 880 -300 0 0 0.3 0.3 {}
T {minimum inverters give x1 and x2 the same load whatever the latch holds;
the NAND latch keeps out between decisions, out = 1 when inp > inn. cal_en low
clears it through M28 and M29} 880 -270 0 0 0.2 0.2 {}
T {estimated wire loads} 420 -300 0 0 0.2 0.2 {}
C {ipin.sym} -700 -240 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -220 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -200 0 0 {name=p3 lab=clk}
C {ipin.sym} -700 -180 0 0 {name=p4 lab=rst}
C {ipin.sym} -700 -160 0 0 {name=p5 lab=cal_en}
C {opin.sym} -700 -140 0 0 {name=p6 lab=out}
C {iopin.sym} -700 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -700 -100 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -560 0 0 {name=MG1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -590 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} -720 -560 0 0 {name=p10 lab=cal_en}
C {lab_pin.sym} -680 -530 0 1 {name=p11 lab=calb}
C {lab_pin.sym} -680 -560 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -460 0 0 {name=MG2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -490 0 1 {name=p13 lab=calb}
C {lab_pin.sym} -720 -460 0 0 {name=p14 lab=cal_en}
C {lab_pin.sym} -680 -430 0 1 {name=p15 lab=vss}
C {lab_pin.sym} -680 -460 0 1 {name=p16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -600 0 0 {name=MG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -630 0 1 {name=p17 lab=vdd}
C {lab_pin.sym} -600 -600 0 0 {name=p18 lab=rst}
C {lab_pin.sym} -560 -570 0 1 {name=p19 lab=ge1}
C {lab_pin.sym} -560 -600 0 1 {name=p20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -580 -530 0 0 {name=MG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -560 -560 0 1 {name=p21 lab=ge1}
C {lab_pin.sym} -600 -530 0 0 {name=p22 lab=calb}
C {lab_pin.sym} -560 -500 0 1 {name=p23 lab=en}
C {lab_pin.sym} -560 -530 0 1 {name=p24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -580 -460 0 0 {name=MG5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -560 -490 0 1 {name=p25 lab=en}
C {lab_pin.sym} -600 -460 0 0 {name=p26 lab=rst}
C {lab_pin.sym} -560 -430 0 1 {name=p27 lab=vss}
C {lab_pin.sym} -560 -460 0 1 {name=p28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -460 0 0 {name=MG6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -490 0 1 {name=p29 lab=en}
C {lab_pin.sym} -500 -460 0 0 {name=p30 lab=calb}
C {lab_pin.sym} -460 -430 0 1 {name=p31 lab=vss}
C {lab_pin.sym} -460 -460 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -600 0 0 {name=MG7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -360 -630 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} -400 -600 0 0 {name=p34 lab=clk}
C {lab_pin.sym} -360 -570 0 1 {name=p35 lab=clkl}
C {lab_pin.sym} -360 -600 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -280 -600 0 0 {name=MG8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -630 0 1 {name=p37 lab=vdd}
C {lab_pin.sym} -300 -600 0 0 {name=p38 lab=cal_en}
C {lab_pin.sym} -260 -570 0 1 {name=p39 lab=clkl}
C {lab_pin.sym} -260 -600 0 1 {name=p40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -530 0 0 {name=MG9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -560 0 1 {name=p41 lab=clkl}
C {lab_pin.sym} -400 -530 0 0 {name=p42 lab=clk}
C {lab_pin.sym} -360 -500 0 1 {name=p43 lab=gn1}
C {lab_pin.sym} -360 -530 0 1 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -460 0 0 {name=MG10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -360 -490 0 1 {name=p45 lab=gn1}
C {lab_pin.sym} -400 -460 0 0 {name=p46 lab=cal_en}
C {lab_pin.sym} -360 -430 0 1 {name=p47 lab=vss}
C {lab_pin.sym} -360 -460 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -640 0 0 {name=MG11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -670 0 1 {name=p49 lab=vdd}
C {lab_pin.sym} -200 -640 0 0 {name=p50 lab=en}
C {lab_pin.sym} -160 -610 0 1 {name=p51 lab=gp2}
C {lab_pin.sym} -160 -640 0 1 {name=p52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -570 0 0 {name=MG12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -160 -600 0 1 {name=p53 lab=gp2}
C {lab_pin.sym} -200 -570 0 0 {name=p54 lab=clk}
C {lab_pin.sym} -160 -540 0 1 {name=p55 lab=qb}
C {lab_pin.sym} -160 -570 0 1 {name=p56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -500 0 0 {name=MG13 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -530 0 1 {name=p57 lab=qb}
C {lab_pin.sym} -200 -500 0 0 {name=p58 lab=clkl}
C {lab_pin.sym} -160 -470 0 1 {name=p59 lab=gn3}
C {lab_pin.sym} -160 -500 0 1 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -430 0 0 {name=MG14 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -160 -460 0 1 {name=p61 lab=gn3}
C {lab_pin.sym} -200 -430 0 0 {name=p62 lab=en}
C {lab_pin.sym} -160 -400 0 1 {name=p63 lab=vss}
C {lab_pin.sym} -160 -430 0 1 {name=p64 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -640 0 0 {name=MG15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -670 0 1 {name=p65 lab=vdd}
C {lab_pin.sym} -80 -640 0 0 {name=p66 lab=q}
C {lab_pin.sym} -40 -610 0 1 {name=p67 lab=gp4}
C {lab_pin.sym} -40 -640 0 1 {name=p68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -570 0 0 {name=MG16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -40 -600 0 1 {name=p69 lab=gp4}
C {lab_pin.sym} -80 -570 0 0 {name=p70 lab=clkl}
C {lab_pin.sym} -40 -540 0 1 {name=p71 lab=qb}
C {lab_pin.sym} -40 -570 0 1 {name=p72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -500 0 0 {name=MG17 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -530 0 1 {name=p73 lab=qb}
C {lab_pin.sym} -80 -500 0 0 {name=p74 lab=clk}
C {lab_pin.sym} -40 -470 0 1 {name=p75 lab=gn5}
C {lab_pin.sym} -40 -500 0 1 {name=p76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 -430 0 0 {name=MG18 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -40 -460 0 1 {name=p77 lab=gn5}
C {lab_pin.sym} -80 -430 0 0 {name=p78 lab=q}
C {lab_pin.sym} -40 -400 0 1 {name=p79 lab=vss}
C {lab_pin.sym} -40 -430 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -560 0 0 {name=MG19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -590 0 1 {name=p81 lab=vdd}
C {lab_pin.sym} 40 -560 0 0 {name=p82 lab=qb}
C {lab_pin.sym} 80 -530 0 1 {name=p83 lab=q}
C {lab_pin.sym} 80 -560 0 1 {name=p84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -460 0 0 {name=MG20 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -490 0 1 {name=p85 lab=q}
C {lab_pin.sym} 40 -460 0 0 {name=p86 lab=qb}
C {lab_pin.sym} 80 -430 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 80 -460 0 1 {name=p88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -600 0 0 {name=MG21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -630 0 1 {name=p89 lab=vdd}
C {lab_pin.sym} 160 -600 0 0 {name=p90 lab=clk}
C {lab_pin.sym} 200 -570 0 1 {name=p91 lab=clkb}
C {lab_pin.sym} 200 -600 0 1 {name=p92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -600 0 0 {name=MG22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=p93 lab=vdd}
C {lab_pin.sym} 260 -600 0 0 {name=p94 lab=q}
C {lab_pin.sym} 300 -570 0 1 {name=p95 lab=clkb}
C {lab_pin.sym} 300 -600 0 1 {name=p96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -530 0 0 {name=MG23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -560 0 1 {name=p97 lab=clkb}
C {lab_pin.sym} 160 -530 0 0 {name=p98 lab=clk}
C {lab_pin.sym} 200 -500 0 1 {name=p99 lab=gn6}
C {lab_pin.sym} 200 -530 0 1 {name=p100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -460 0 0 {name=MG24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 -490 0 1 {name=p101 lab=gn6}
C {lab_pin.sym} 160 -460 0 0 {name=p102 lab=q}
C {lab_pin.sym} 200 -430 0 1 {name=p103 lab=vss}
C {lab_pin.sym} 200 -460 0 1 {name=p104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=p105 lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=p106 lab=clkb}
C {lab_pin.sym} 420 -570 0 1 {name=p107 lab=gclk}
C {lab_pin.sym} 420 -600 0 1 {name=p108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -460 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -490 0 1 {name=p109 lab=gclk}
C {lab_pin.sym} 380 -460 0 0 {name=p110 lab=clkb}
C {lab_pin.sym} 420 -430 0 1 {name=p111 lab=vss}
C {lab_pin.sym} 420 -460 0 1 {name=p112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -600 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -630 0 1 {name=p113 lab=vdd}
C {lab_pin.sym} 500 -600 0 0 {name=p114 lab=gclk}
C {lab_pin.sym} 540 -570 0 1 {name=p115 lab=clkn}
C {lab_pin.sym} 540 -600 0 1 {name=p116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -460 0 0 {name=M4 l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -490 0 1 {name=p117 lab=clkn}
C {lab_pin.sym} 500 -460 0 0 {name=p118 lab=gclk}
C {lab_pin.sym} 540 -430 0 1 {name=p119 lab=vss}
C {lab_pin.sym} 540 -460 0 1 {name=p120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -250 0 0 {name=M5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -280 0 1 {name=p121 lab=vdd}
C {lab_pin.sym} 60 -250 0 0 {name=p122 lab=clkb}
C {lab_pin.sym} 100 -220 0 1 {name=p123 lab=tail}
C {lab_pin.sym} 100 -250 0 1 {name=p124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=p125 lab=tail}
C {lab_pin.sym} -40 -100 0 0 {name=p126 lab=inp}
C {lab_pin.sym} 0 -70 0 1 {name=p127 lab=p1}
C {lab_pin.sym} 0 -100 0 1 {name=p128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=M7 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=p129 lab=tail}
C {lab_pin.sym} 160 -100 0 0 {name=p130 lab=inn}
C {lab_pin.sym} 200 -70 0 1 {name=p131 lab=p2}
C {lab_pin.sym} 200 -100 0 1 {name=p132 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=1.35e-6 l=1.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=p133 lab=clkn}
C {lab_pin.sym} 300 -70 0 1 {name=p134 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 380 -100 0 0 {name=C2 model=cap_cmim w=1.35e-6 l=1.35e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -130 0 1 {name=p135 lab=clkn}
C {lab_pin.sym} 380 -70 0 1 {name=p136 lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 50 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 20 0 1 {name=p137 lab=p1}
C {lab_pin.sym} -40 50 0 0 {name=p138 lab=x2}
C {lab_pin.sym} 0 80 0 1 {name=p139 lab=x1}
C {lab_pin.sym} 0 50 0 1 {name=p140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 50 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 20 0 1 {name=p141 lab=p2}
C {lab_pin.sym} 160 50 0 0 {name=p142 lab=x1}
C {lab_pin.sym} 200 80 0 1 {name=p143 lab=x2}
C {lab_pin.sym} 200 50 0 1 {name=p144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=p145 lab=x1}
C {lab_pin.sym} -40 220 0 0 {name=p146 lab=x2}
C {lab_pin.sym} 0 250 0 1 {name=p147 lab=vss}
C {lab_pin.sym} 0 220 0 1 {name=p148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 220 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 190 0 1 {name=p149 lab=x2}
C {lab_pin.sym} 160 220 0 0 {name=p150 lab=x1}
C {lab_pin.sym} 200 250 0 1 {name=p151 lab=vss}
C {lab_pin.sym} 200 220 0 1 {name=p152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 220 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=p153 lab=p1}
C {lab_pin.sym} 420 220 0 0 {name=p154 lab=clkb}
C {lab_pin.sym} 460 250 0 1 {name=p155 lab=vss}
C {lab_pin.sym} 460 220 0 1 {name=p156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=p157 lab=p2}
C {lab_pin.sym} 540 220 0 0 {name=p158 lab=clkb}
C {lab_pin.sym} 580 250 0 1 {name=p159 lab=vss}
C {lab_pin.sym} 580 220 0 1 {name=p160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 220 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=p161 lab=x1}
C {lab_pin.sym} 660 220 0 0 {name=p162 lab=clkb}
C {lab_pin.sym} 700 250 0 1 {name=p163 lab=vss}
C {lab_pin.sym} 700 220 0 1 {name=p164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=p165 lab=x2}
C {lab_pin.sym} 780 220 0 0 {name=p166 lab=clkb}
C {lab_pin.sym} 820 250 0 1 {name=p167 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=p168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=p169 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=p170 lab=x1}
C {lab_pin.sym} 920 -120 0 1 {name=p171 lab=y1}
C {lab_pin.sym} 920 -150 0 1 {name=p172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M17 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p173 lab=y1}
C {lab_pin.sym} 880 0 0 0 {name=p174 lab=x1}
C {lab_pin.sym} 920 30 0 1 {name=p175 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=p176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -150 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 1 {name=p177 lab=vdd}
C {lab_pin.sym} 1020 -150 0 0 {name=p178 lab=x2}
C {lab_pin.sym} 1060 -120 0 1 {name=p179 lab=y2}
C {lab_pin.sym} 1060 -150 0 1 {name=p180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M19 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=p181 lab=y2}
C {lab_pin.sym} 1020 0 0 0 {name=p182 lab=x2}
C {lab_pin.sym} 1060 30 0 1 {name=p183 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=p184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -150 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=p185 lab=vdd}
C {lab_pin.sym} 1160 -150 0 0 {name=p186 lab=y2}
C {lab_pin.sym} 1200 -120 0 1 {name=p187 lab=out}
C {lab_pin.sym} 1200 -150 0 1 {name=p188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=p189 lab=vdd}
C {lab_pin.sym} 1280 -150 0 0 {name=p190 lab=qn}
C {lab_pin.sym} 1320 -120 0 1 {name=p191 lab=out}
C {lab_pin.sym} 1320 -150 0 1 {name=p192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=p193 lab=out}
C {lab_pin.sym} 1160 0 0 0 {name=p194 lab=y2}
C {lab_pin.sym} 1200 30 0 1 {name=p195 lab=n1}
C {lab_pin.sym} 1200 0 0 1 {name=p196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 120 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=p197 lab=n1}
C {lab_pin.sym} 1160 120 0 0 {name=p198 lab=qn}
C {lab_pin.sym} 1200 150 0 1 {name=p199 lab=vss}
C {lab_pin.sym} 1200 120 0 1 {name=p200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -150 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -180 0 1 {name=p201 lab=vdd}
C {lab_pin.sym} 1420 -150 0 0 {name=p202 lab=y1}
C {lab_pin.sym} 1460 -120 0 1 {name=p203 lab=qn}
C {lab_pin.sym} 1460 -150 0 1 {name=p204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -150 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -180 0 1 {name=p205 lab=vdd}
C {lab_pin.sym} 1540 -150 0 0 {name=p206 lab=out}
C {lab_pin.sym} 1580 -120 0 1 {name=p207 lab=qn}
C {lab_pin.sym} 1580 -150 0 1 {name=p208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -150 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -180 0 1 {name=p209 lab=vdd}
C {lab_pin.sym} 1660 -150 0 0 {name=p210 lab=cal_en}
C {lab_pin.sym} 1700 -120 0 1 {name=p211 lab=qn}
C {lab_pin.sym} 1700 -150 0 1 {name=p212 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M26 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=p213 lab=qn}
C {lab_pin.sym} 1420 0 0 0 {name=p214 lab=y1}
C {lab_pin.sym} 1460 30 0 1 {name=p215 lab=n2}
C {lab_pin.sym} 1460 0 0 1 {name=p216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 120 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 90 0 1 {name=p217 lab=n2}
C {lab_pin.sym} 1420 120 0 0 {name=p218 lab=out}
C {lab_pin.sym} 1460 150 0 1 {name=p219 lab=n3}
C {lab_pin.sym} 1460 120 0 1 {name=p220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 240 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 210 0 1 {name=p221 lab=n3}
C {lab_pin.sym} 1420 240 0 0 {name=p222 lab=cal_en}
C {lab_pin.sym} 1460 270 0 1 {name=p223 lab=vss}
C {lab_pin.sym} 1460 240 0 1 {name=p224 lab=vss}
C {capa.sym} 480 -200 0 0 {name=C3 m=1 value=0.5f}
C {lab_pin.sym} 480 -230 0 0 {name=p225 lab=p1}
C {lab_pin.sym} 480 -170 0 0 {name=p226 lab=vss}
C {capa.sym} 560 -200 0 0 {name=C4 m=1 value=0.5f}
C {lab_pin.sym} 560 -230 0 0 {name=p227 lab=p2}
C {lab_pin.sym} 560 -170 0 0 {name=p228 lab=vss}
C {capa.sym} 640 -200 0 0 {name=C5 m=1 value=0.5f}
C {lab_pin.sym} 640 -230 0 0 {name=p229 lab=x1}
C {lab_pin.sym} 640 -170 0 0 {name=p230 lab=vss}
C {capa.sym} 720 -200 0 0 {name=C6 m=1 value=0.5f}
C {lab_pin.sym} 720 -230 0 0 {name=p231 lab=x2}
C {lab_pin.sym} 720 -170 0 0 {name=p232 lab=vss}
C {capa.sym} 800 -200 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 800 -230 0 0 {name=p233 lab=out}
C {lab_pin.sym} 800 -170 0 0 {name=p234 lab=vss}
C {capa.sym} 880 -200 0 0 {name=C8 m=1 value=1f}
C {lab_pin.sym} 880 -230 0 0 {name=p235 lab=clkb}
C {lab_pin.sym} 880 -170 0 0 {name=p236 lab=vss}
C {capa.sym} 960 -200 0 0 {name=C9 m=1 value=0.5f}
C {lab_pin.sym} 960 -230 0 0 {name=p237 lab=q}
C {lab_pin.sym} 960 -170 0 0 {name=p238 lab=vss}
