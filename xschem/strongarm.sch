v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -720 -300 0 0 0.3 0.3 {}
T {CLOCK DRIVERS} -520 -300 0 0 0.3 0.3 {}
T {clkb: 1 um / 0.5 um inverter for the tail and four reset switches.
clkn: 0.5 um / 0.25 um at 0.5 um length, slow on purpose so that its edge
lines up with the rise of tail, p1 and p2; it only drives C1 and C2} -520 -270 0 0 0.2 0.2 {}
T {FIRST STAGE} -100 -400 0 0 0.3 0.3 {}
T {inputs 4 um in two fingers: about 0.7 mV rms input noise over the first-stage
window with the DAC's kT/C; tail 1 um: about 0.13 ns from clk to p at 0.3 V.
C1, C2 1.55 um square (3.6 fF) from clkn cancel the charge that tail and p nodes
couple into the inputs at each clk edge, so vdet keeps no kick from the clock
fall in the middle of its integration} -100 -370 0 0 0.2 0.2 {}
T {CROSS-COUPLED PAIRS} -100 100 0 0 0.3 0.3 {}
T {1 um PMOS, 0.5 um NMOS: out settles within 0.6 ns of clk at a third of a DAC step} -100 130 0 0 0.2 0.2 {}
T {RESET SWITCHES} 420 100 0 0 0.3 0.3 {}
T {0.5 um: p1, p2, x1, x2 reach vss well inside the low half of clk} 420 130 0 0 0.2 0.2 {}
T {OUTPUT LATCH} 880 -300 0 0 0.3 0.3 {}
T {minimum inverters give x1 and x2 the same load whatever the latch holds;
the NAND latch keeps out while x1 and x2 are reset, out = 1 when inp > inn} 880 -270 0 0 0.2 0.2 {}
T {estimated wire loads} 420 -300 0 0 0.2 0.2 {}
C {ipin.sym} -700 -240 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -220 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -200 0 0 {name=p3 lab=clk}
C {opin.sym} -700 -180 0 0 {name=p4 lab=out}
C {iopin.sym} -700 -160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -700 -140 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 -150 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -460 -180 0 1 {name=p7 lab=vdd}
C {lab_pin.sym} -500 -150 0 0 {name=p8 lab=clk}
C {lab_pin.sym} -460 -120 0 1 {name=p9 lab=clkb}
C {lab_pin.sym} -460 -150 0 1 {name=p10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -460 -30 0 1 {name=p11 lab=clkb}
C {lab_pin.sym} -500 0 0 0 {name=p12 lab=clk}
C {lab_pin.sym} -460 30 0 1 {name=p13 lab=vss}
C {lab_pin.sym} -460 0 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -150 0 0 {name=M3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -180 0 1 {name=p15 lab=vdd}
C {lab_pin.sym} -320 -150 0 0 {name=p16 lab=clk}
C {lab_pin.sym} -280 -120 0 1 {name=p17 lab=clkn}
C {lab_pin.sym} -280 -150 0 1 {name=p18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M4 l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=p19 lab=clkn}
C {lab_pin.sym} -320 0 0 0 {name=p20 lab=clk}
C {lab_pin.sym} -280 30 0 1 {name=p21 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -250 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 -280 0 1 {name=p23 lab=vdd}
C {lab_pin.sym} 60 -250 0 0 {name=p24 lab=clkb}
C {lab_pin.sym} 100 -220 0 1 {name=p25 lab=tail}
C {lab_pin.sym} 100 -250 0 1 {name=p26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=p27 lab=tail}
C {lab_pin.sym} -40 -100 0 0 {name=p28 lab=inp}
C {lab_pin.sym} 0 -70 0 1 {name=p29 lab=p1}
C {lab_pin.sym} 0 -100 0 1 {name=p30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 -130 0 1 {name=p31 lab=tail}
C {lab_pin.sym} 160 -100 0 0 {name=p32 lab=inn}
C {lab_pin.sym} 200 -70 0 1 {name=p33 lab=p2}
C {lab_pin.sym} 200 -100 0 1 {name=p34 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=C1 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 1 {name=p35 lab=clkn}
C {lab_pin.sym} 300 -70 0 1 {name=p36 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 380 -100 0 0 {name=C2 model=cap_cmim w=1.55e-6 l=1.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -130 0 1 {name=p37 lab=clkn}
C {lab_pin.sym} 380 -70 0 1 {name=p38 lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 50 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 20 0 1 {name=p39 lab=p1}
C {lab_pin.sym} -40 50 0 0 {name=p40 lab=x2}
C {lab_pin.sym} 0 80 0 1 {name=p41 lab=x1}
C {lab_pin.sym} 0 50 0 1 {name=p42 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 50 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 200 20 0 1 {name=p43 lab=p2}
C {lab_pin.sym} 160 50 0 0 {name=p44 lab=x1}
C {lab_pin.sym} 200 80 0 1 {name=p45 lab=x2}
C {lab_pin.sym} 200 50 0 1 {name=p46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=p47 lab=x1}
C {lab_pin.sym} -40 220 0 0 {name=p48 lab=x2}
C {lab_pin.sym} 0 250 0 1 {name=p49 lab=vss}
C {lab_pin.sym} 0 220 0 1 {name=p50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 220 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 200 190 0 1 {name=p51 lab=x2}
C {lab_pin.sym} 160 220 0 0 {name=p52 lab=x1}
C {lab_pin.sym} 200 250 0 1 {name=p53 lab=vss}
C {lab_pin.sym} 200 220 0 1 {name=p54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 220 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 190 0 1 {name=p55 lab=p1}
C {lab_pin.sym} 420 220 0 0 {name=p56 lab=clkb}
C {lab_pin.sym} 460 250 0 1 {name=p57 lab=vss}
C {lab_pin.sym} 460 220 0 1 {name=p58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=p59 lab=p2}
C {lab_pin.sym} 540 220 0 0 {name=p60 lab=clkb}
C {lab_pin.sym} 580 250 0 1 {name=p61 lab=vss}
C {lab_pin.sym} 580 220 0 1 {name=p62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 220 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 190 0 1 {name=p63 lab=x1}
C {lab_pin.sym} 660 220 0 0 {name=p64 lab=clkb}
C {lab_pin.sym} 700 250 0 1 {name=p65 lab=vss}
C {lab_pin.sym} 700 220 0 1 {name=p66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 220 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=p67 lab=x2}
C {lab_pin.sym} 780 220 0 0 {name=p68 lab=clkb}
C {lab_pin.sym} 820 250 0 1 {name=p69 lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=p70 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 1 {name=p71 lab=vdd}
C {lab_pin.sym} 880 -150 0 0 {name=p72 lab=x1}
C {lab_pin.sym} 920 -120 0 1 {name=p73 lab=y1}
C {lab_pin.sym} 920 -150 0 1 {name=p74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=p75 lab=y1}
C {lab_pin.sym} 880 0 0 0 {name=p76 lab=x1}
C {lab_pin.sym} 920 30 0 1 {name=p77 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=p78 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -150 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -180 0 1 {name=p79 lab=vdd}
C {lab_pin.sym} 1020 -150 0 0 {name=p80 lab=x2}
C {lab_pin.sym} 1060 -120 0 1 {name=p81 lab=y2}
C {lab_pin.sym} 1060 -150 0 1 {name=p82 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=p83 lab=y2}
C {lab_pin.sym} 1020 0 0 0 {name=p84 lab=x2}
C {lab_pin.sym} 1060 30 0 1 {name=p85 lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=p86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 -150 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1200 -180 0 1 {name=p87 lab=vdd}
C {lab_pin.sym} 1160 -150 0 0 {name=p88 lab=y2}
C {lab_pin.sym} 1200 -120 0 1 {name=p89 lab=out}
C {lab_pin.sym} 1200 -150 0 1 {name=p90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=p91 lab=vdd}
C {lab_pin.sym} 1280 -150 0 0 {name=p92 lab=qb}
C {lab_pin.sym} 1320 -120 0 1 {name=p93 lab=out}
C {lab_pin.sym} 1320 -150 0 1 {name=p94 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=p95 lab=out}
C {lab_pin.sym} 1160 0 0 0 {name=p96 lab=y2}
C {lab_pin.sym} 1200 30 0 1 {name=p97 lab=n1}
C {lab_pin.sym} 1200 0 0 1 {name=p98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 120 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 90 0 1 {name=p99 lab=n1}
C {lab_pin.sym} 1160 120 0 0 {name=p100 lab=qb}
C {lab_pin.sym} 1200 150 0 1 {name=p101 lab=vss}
C {lab_pin.sym} 1200 120 0 1 {name=p102 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -150 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 -180 0 1 {name=p103 lab=vdd}
C {lab_pin.sym} 1420 -150 0 0 {name=p104 lab=y1}
C {lab_pin.sym} 1460 -120 0 1 {name=p105 lab=qb}
C {lab_pin.sym} 1460 -150 0 1 {name=p106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -150 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -180 0 1 {name=p107 lab=vdd}
C {lab_pin.sym} 1540 -150 0 0 {name=p108 lab=out}
C {lab_pin.sym} 1580 -120 0 1 {name=p109 lab=qb}
C {lab_pin.sym} 1580 -150 0 1 {name=p110 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 1 {name=p111 lab=qb}
C {lab_pin.sym} 1420 0 0 0 {name=p112 lab=y1}
C {lab_pin.sym} 1460 30 0 1 {name=p113 lab=n2}
C {lab_pin.sym} 1460 0 0 1 {name=p114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 120 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 90 0 1 {name=p115 lab=n2}
C {lab_pin.sym} 1420 120 0 0 {name=p116 lab=out}
C {lab_pin.sym} 1460 150 0 1 {name=p117 lab=vss}
C {lab_pin.sym} 1460 120 0 1 {name=p118 lab=vss}
C {capa.sym} 480 -200 0 0 {name=C3 m=1 value=0.5f}
C {lab_pin.sym} 480 -230 0 0 {name=p119 lab=p1}
C {lab_pin.sym} 480 -170 0 0 {name=p120 lab=vss}
C {capa.sym} 560 -200 0 0 {name=C4 m=1 value=0.5f}
C {lab_pin.sym} 560 -230 0 0 {name=p121 lab=p2}
C {lab_pin.sym} 560 -170 0 0 {name=p122 lab=vss}
C {capa.sym} 640 -200 0 0 {name=C5 m=1 value=0.5f}
C {lab_pin.sym} 640 -230 0 0 {name=p123 lab=x1}
C {lab_pin.sym} 640 -170 0 0 {name=p124 lab=vss}
C {capa.sym} 720 -200 0 0 {name=C6 m=1 value=0.5f}
C {lab_pin.sym} 720 -230 0 0 {name=p125 lab=x2}
C {lab_pin.sym} 720 -170 0 0 {name=p126 lab=vss}
C {capa.sym} 800 -200 0 0 {name=C7 m=1 value=2f}
C {lab_pin.sym} 800 -230 0 0 {name=p127 lab=out}
C {lab_pin.sym} 800 -170 0 0 {name=p128 lab=vss}
