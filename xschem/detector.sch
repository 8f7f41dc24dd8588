v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1420 -460 0 0 0.3 0.3 {}
T {ENABLE} -1420 0 0 0 0.3 0.3 {}
T {minimum inverter; MB0 1 um leaves under 0.1 V across it. MS 16 um in two fingers,
so its resistance (0.06 to 0.3 kohm over the corners) moves the fine steps by under 0.005 dB} -1420 30 0 0 0.2 0.2 {}
T {BIAS} -1260 -460 0 0 0.3 0.3 {}
T {R1, R2 52.5 um and 31.4 um: 2.2 uA through M2 from one Vgs below vdd, which
rises less with supply and cold than the two-diode stack did. R2 puts ncn
about 0.3 V above nb for the cascodes. M2 5 um in two fingers is half of M3,
so M3 and M4 run at twice the bias. C1 8.2 um square holds nb against the
charge that the RF gate returns after a tone step, and is small enough that
nb charges within the hold-off after cal_en rises} -1260 -430 0 0 0.2 0.2 {}
T {SQUARE-LAW PAIR} -900 -460 0 0 0.3 0.3 {}
T {M3, M4 10 um / 0.13 um in four fingers, 4.4 uA each: weak inversion, where the
detected current per unit of noise is highest. C2 8 um square (96 fF): 92 % of the
rf amplitude reaches the gate. R3 9.2 kohm: about 6 kohm of shunt at rf for 27 GHz;
a smaller R3 has less noise but loads rf. R4 370 ohm: the replica gate needs no RF
isolation, so its resistor is kept small for noise.
M5, M6 1 um cascodes hold drf and drep at the same voltage} -900 -430 0 0 0.2 0.2 {}
T {MIRROR AND FOLDING} -520 -580 0 0 0.3 0.3 {}
T {M7, M8 2 um / 0.26 um with 22 kohm (0.1 V) degeneration: the mirror adds less
noise than M3 and settles in 0.5 ns after a step of the tone. M9 4 um folds the
difference current into vdet; its gate on drep keeps nx near 0.7 V, so vdet can
rise to 0.5 V} -520 -550 0 0 0.2 0.2 {}
T {INTEGRATOR} -240 -120 0 0 0.3 0.3 {}
T {C3 7.9 um square: vdet stays under the top taps for the strongest tone at
ff_cold. C4 7.55 um square: with the tree and the comparator attached vtap matches
vdet at 3 GHz, so the kick of the comparator is common mode} -240 -90 0 0 0.2 0.2 {}
T {RESET DELAY} 100 -460 0 0 0.3 0.3 {}
T {M10 0.5 um clears vdet in the settle clock and leaves little charge on it when
it turns off. R5 85 kohm and C5 10 fF keep M10 off for about 0.3 ns after rst
rises, so the comparator decides before vdet falls. M11 1 um ends the reset at
once when rst falls. M12, M13 minimum inverter} 100 -430 0 0 0.2 0.2 {}
T {estimated wire loads} -900 160 0 0 0.2 0.2 {}
T {CODE COMPLEMENTS} 480 -1120 0 0 0.3 0.3 {}
T {thr3 to thr6: thb from a 1 um / 0.5 um inverter, thd from a 0.3 um / 0.2 um inverter and
a second 1 um / 0.5 um one, so the true and complement edges reach the tree together.
thr0 to thr2: thb and thd from two 2 um / 1 um inverters. The fine switch that opens and the
one that closes then move together, and their channel charge cancels at the string top;
with thd taken straight from thr the carry from code 63 to 64 left 2.5 times the residue} 480 -1090 0 0 0.2 0.2 {}
T {SWITCH TREE} 480 -20 0 0 0.3 0.3 {}
T {thr3 selects at the taps, thr6 at vtap. 1 um switches at every level: a code change
connects vtap to nodes that still hold the previous path, and wider switches carry more
of that charge; 0.5 um ones add too much resistance in series with the tap} 480 10 0 0 0.2 0.2 {}
T {FINE RESISTORS} 1680 -860 0 0 0.3 0.3 {}
T {thr0 to thr2 set the resistance between MS and the string, which scales every tap by the
same ratio. RF0, RF1, RF2 3.16, 6.31 and 12.6 kohm. Each bit passes the string current either
through its resistor and one switch or through the other switch alone, so a switch resistance
is in series in both states and leaves the step. MF0 to MF5 12 um in two fingers: their
resistance still shifts with the chain voltage at ss_cold, which moves the carries by 0.02 dB,
and wider switches slow the string top} 1680 -830 0 0 0.2 0.2 {}
T {THRESHOLD STRING} 1480 -620 0 0 0.3 0.3 {}
T {rppd, 91.3 kohm, 16 coarse taps, each 1.275 times the one below (eight fine steps). Each
segment is the narrowest of 0.5, 1 or 2 um whose heads (70e-6 / w ohm) stay under 6 % of it,
so the ratios hold in the cold, and the lengths allow for the heads. 92 kohm from vthr at
code 127 keeps the current under 5 uA at ff_cold.
STEPS: the fine steps rise with the fine code, from 0.122 to 0.146 dB; a carry is 0.124 dB
at tt and 0.119 to 0.147 dB over the corners. Code 127 at 0.397 V, code 0 at 8.4 mV (16.8 dB)} 1480 -590 0 0 0.2 0.2 {}
C {ipin.sym} -1400 -400 0 0 {name=p1 lab=rf}
C {ipin.sym} -1400 -380 0 0 {name=p2 lab=rst}
C {ipin.sym} -1400 -360 0 0 {name=p3 lab=cal_en}
C {ipin.sym} -1400 -340 0 0 {name=p4 lab=thr0}
C {ipin.sym} -1400 -320 0 0 {name=p5 lab=thr1}
C {ipin.sym} -1400 -300 0 0 {name=p6 lab=thr2}
C {ipin.sym} -1400 -280 0 0 {name=p7 lab=thr3}
C {ipin.sym} -1400 -260 0 0 {name=p8 lab=thr4}
C {ipin.sym} -1400 -240 0 0 {name=p9 lab=thr5}
C {ipin.sym} -1400 -220 0 0 {name=p10 lab=thr6}
C {ipin.sym} -1400 -200 0 0 {name=p11 lab=vthr}
C {opin.sym} -1400 -180 0 0 {name=p12 lab=vdet}
C {opin.sym} -1400 -160 0 0 {name=p13 lab=vtap}
C {iopin.sym} -1400 -140 0 0 {name=p14 lab=vdd}
C {iopin.sym} -1400 -120 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 150 0 0 {name=ME1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1380 120 0 1 {name=p16 lab=vdd}
C {lab_pin.sym} -1420 150 0 0 {name=p17 lab=cal_en}
C {lab_pin.sym} -1380 180 0 1 {name=p18 lab=enb}
C {lab_pin.sym} -1380 150 0 1 {name=p19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 300 0 0 {name=ME2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 270 0 1 {name=p20 lab=enb}
C {lab_pin.sym} -1420 300 0 0 {name=p21 lab=cal_en}
C {lab_pin.sym} -1380 330 0 1 {name=p22 lab=vss}
C {lab_pin.sym} -1380 300 0 1 {name=p23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1260 150 0 0 {name=MB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1240 120 0 1 {name=p24 lab=vdd}
C {lab_pin.sym} -1280 150 0 0 {name=p25 lab=enb}
C {lab_pin.sym} -1240 180 0 1 {name=p26 lab=pe}
C {lab_pin.sym} -1240 150 0 1 {name=p27 lab=vdd}
C {sg13g2_pr/rhigh.sym} -1200 -300 0 0 {name=R1 w=0.5e-6 l=52.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1200 -330 0 1 {name=p28 lab=pe}
C {lab_pin.sym} -1200 -270 0 1 {name=p29 lab=ncn}
C {sg13g2_pr/rhigh.sym} -1100 -300 0 0 {name=R2 w=0.5e-6 l=31.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -1100 -330 0 1 {name=p30 lab=ncn}
C {lab_pin.sym} -1100 -270 0 1 {name=p31 lab=nb}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 0 0 0 {name=M2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1200 -30 0 1 {name=p32 lab=nb}
C {lab_pin.sym} -1240 0 0 0 {name=p33 lab=nb}
C {lab_pin.sym} -1200 30 0 1 {name=p34 lab=vss}
C {lab_pin.sym} -1200 0 0 1 {name=p35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1050 0 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -1050 -30 0 1 {name=p36 lab=nb}
C {lab_pin.sym} -1050 30 0 1 {name=p37 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -850 -300 0 0 {name=C2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -850 -330 0 1 {name=p38 lab=grf}
C {lab_pin.sym} -850 -270 0 1 {name=p39 lab=rf}
C {sg13g2_pr/rhigh.sym} -750 -300 0 0 {name=R3 w=0.5e-6 l=3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -750 -330 0 1 {name=p40 lab=nb}
C {lab_pin.sym} -750 -270 0 1 {name=p41 lab=grf}
C {sg13g2_pr/rhigh.sym} -650 -300 0 0 {name=R4 w=4e-6 l=0.96e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -650 -330 0 1 {name=p42 lab=nb}
C {lab_pin.sym} -650 -270 0 1 {name=p43 lab=grep}
C {sg13g2_pr/sg13_lv_nmos.sym} -870 0 0 0 {name=M3 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -850 -30 0 1 {name=p44 lab=drf}
C {lab_pin.sym} -890 0 0 0 {name=p45 lab=grf}
C {lab_pin.sym} -850 30 0 1 {name=p46 lab=vss}
C {lab_pin.sym} -850 0 0 1 {name=p47 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 0 0 0 {name=M4 l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -650 -30 0 1 {name=p48 lab=drep}
C {lab_pin.sym} -690 0 0 0 {name=p49 lab=grep}
C {lab_pin.sym} -650 30 0 1 {name=p50 lab=vss}
C {lab_pin.sym} -650 0 0 1 {name=p51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -870 -150 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -850 -180 0 1 {name=p52 lab=na}
C {lab_pin.sym} -890 -150 0 0 {name=p53 lab=ncn}
C {lab_pin.sym} -850 -120 0 1 {name=p54 lab=drf}
C {lab_pin.sym} -850 -150 0 1 {name=p55 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -670 -150 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -650 -180 0 1 {name=p56 lab=nx}
C {lab_pin.sym} -690 -150 0 0 {name=p57 lab=ncn}
C {lab_pin.sym} -650 -120 0 1 {name=p58 lab=drep}
C {lab_pin.sym} -650 -150 0 1 {name=p59 lab=vss}
C {sg13g2_pr/rhigh.sym} -480 -450 0 0 {name=R6 w=0.5e-6 l=7.33e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -480 -480 0 1 {name=p60 lab=vdd}
C {lab_pin.sym} -480 -420 0 1 {name=p61 lab=sa}
C {sg13g2_pr/rhigh.sym} -330 -450 0 0 {name=R7 w=0.5e-6 l=7.33e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -330 -480 0 1 {name=p62 lab=vdd}
C {lab_pin.sym} -330 -420 0 1 {name=p63 lab=sb}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=M7 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 1 {name=p64 lab=sa}
C {lab_pin.sym} -520 -300 0 0 {name=p65 lab=na}
C {lab_pin.sym} -480 -270 0 1 {name=p66 lab=na}
C {lab_pin.sym} -480 -300 0 1 {name=p67 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -300 0 0 {name=M8 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -330 0 1 {name=p68 lab=sb}
C {lab_pin.sym} -370 -300 0 0 {name=p69 lab=na}
C {lab_pin.sym} -330 -270 0 1 {name=p70 lab=nx}
C {lab_pin.sym} -330 -300 0 1 {name=p71 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -150 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -180 0 1 {name=p72 lab=nx}
C {lab_pin.sym} -370 -150 0 0 {name=p73 lab=drep}
C {lab_pin.sym} -330 -120 0 1 {name=p74 lab=vdet}
C {lab_pin.sym} -330 -150 0 1 {name=p75 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -220 50 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 20 0 1 {name=p76 lab=vdet}
C {lab_pin.sym} -240 50 0 0 {name=p77 lab=rg}
C {lab_pin.sym} -200 80 0 1 {name=p78 lab=vss}
C {lab_pin.sym} -200 50 0 1 {name=p79 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -80 50 0 0 {name=C3 model=cap_cmim w=7.9e-6 l=7.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -80 20 0 1 {name=p80 lab=vdet}
C {lab_pin.sym} -80 80 0 1 {name=p81 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 20 50 0 0 {name=C4 model=cap_cmim w=7.55e-6 l=7.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=p82 lab=vtap}
C {lab_pin.sym} 20 80 0 1 {name=p83 lab=vss}
C {sg13g2_pr/rhigh.sym} 120 -300 0 0 {name=R5 w=0.5e-6 l=28.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -330 0 1 {name=p84 lab=rst}
C {lab_pin.sym} 120 -270 0 1 {name=p85 lab=rg}
C {sg13g2_pr/cap_cmim.sym} 120 -150 0 0 {name=C5 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=p86 lab=rg}
C {lab_pin.sym} 120 -120 0 1 {name=p87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=p88 lab=rg}
C {lab_pin.sym} 180 -150 0 0 {name=p89 lab=rstb}
C {lab_pin.sym} 220 -120 0 1 {name=p90 lab=vss}
C {lab_pin.sym} 220 -150 0 1 {name=p91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 -300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 350 -330 0 1 {name=p92 lab=vdd}
C {lab_pin.sym} 310 -300 0 0 {name=p93 lab=rst}
C {lab_pin.sym} 350 -270 0 1 {name=p94 lab=rstb}
C {lab_pin.sym} 350 -300 0 1 {name=p95 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 -150 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -180 0 1 {name=p96 lab=rstb}
C {lab_pin.sym} 310 -150 0 0 {name=p97 lab=rst}
C {lab_pin.sym} 350 -120 0 1 {name=p98 lab=vss}
C {lab_pin.sym} 350 -150 0 1 {name=p99 lab=vss}
C {capa.sym} -880 220 0 0 {name=C6 m=1 value=2f}
C {lab_pin.sym} -880 190 0 0 {name=p100 lab=rf}
C {lab_pin.sym} -880 250 0 0 {name=p101 lab=vss}
C {capa.sym} -800 220 0 0 {name=C7 m=1 value=3f}
C {lab_pin.sym} -800 190 0 0 {name=p102 lab=vdet}
C {lab_pin.sym} -800 250 0 0 {name=p103 lab=vss}
C {capa.sym} -720 220 0 0 {name=C8 m=1 value=3f}
C {lab_pin.sym} -720 190 0 0 {name=p104 lab=vtap}
C {lab_pin.sym} -720 250 0 0 {name=p105 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -500 0 0 {name=MI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=p401 lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=p402 lab=thr3}
C {lab_pin.sym} 520 -470 0 1 {name=p403 lab=thb3}
C {lab_pin.sym} 520 -500 0 1 {name=p404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -350 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=p405 lab=thb3}
C {lab_pin.sym} 480 -350 0 0 {name=p406 lab=thr3}
C {lab_pin.sym} 520 -320 0 1 {name=p407 lab=vss}
C {lab_pin.sym} 520 -350 0 1 {name=p408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -1000 0 0 {name=MJ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 1 {name=p409 lab=vdd}
C {lab_pin.sym} 480 -1000 0 0 {name=p410 lab=thr3}
C {lab_pin.sym} 520 -970 0 1 {name=p411 lab=tha3}
C {lab_pin.sym} 520 -1000 0 1 {name=p412 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -920 0 0 {name=MJ1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -950 0 1 {name=p413 lab=tha3}
C {lab_pin.sym} 480 -920 0 0 {name=p414 lab=thr3}
C {lab_pin.sym} 520 -890 0 1 {name=p415 lab=vss}
C {lab_pin.sym} 520 -920 0 1 {name=p416 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -840 0 0 {name=MJ2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -870 0 1 {name=p417 lab=vdd}
C {lab_pin.sym} 480 -840 0 0 {name=p418 lab=tha3}
C {lab_pin.sym} 520 -810 0 1 {name=p419 lab=thd3}
C {lab_pin.sym} 520 -840 0 1 {name=p420 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -760 0 0 {name=MJ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -790 0 1 {name=p421 lab=thd3}
C {lab_pin.sym} 480 -760 0 0 {name=p422 lab=tha3}
C {lab_pin.sym} 520 -730 0 1 {name=p423 lab=vss}
C {lab_pin.sym} 520 -760 0 1 {name=p424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -500 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -530 0 1 {name=p425 lab=vdd}
C {lab_pin.sym} 620 -500 0 0 {name=p426 lab=thr4}
C {lab_pin.sym} 660 -470 0 1 {name=p427 lab=thb4}
C {lab_pin.sym} 660 -500 0 1 {name=p428 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -350 0 0 {name=MI3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -380 0 1 {name=p429 lab=thb4}
C {lab_pin.sym} 620 -350 0 0 {name=p430 lab=thr4}
C {lab_pin.sym} 660 -320 0 1 {name=p431 lab=vss}
C {lab_pin.sym} 660 -350 0 1 {name=p432 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1000 0 0 {name=MJ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -1030 0 1 {name=p433 lab=vdd}
C {lab_pin.sym} 620 -1000 0 0 {name=p434 lab=thr4}
C {lab_pin.sym} 660 -970 0 1 {name=p435 lab=tha4}
C {lab_pin.sym} 660 -1000 0 1 {name=p436 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -920 0 0 {name=MJ5 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -950 0 1 {name=p437 lab=tha4}
C {lab_pin.sym} 620 -920 0 0 {name=p438 lab=thr4}
C {lab_pin.sym} 660 -890 0 1 {name=p439 lab=vss}
C {lab_pin.sym} 660 -920 0 1 {name=p440 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -840 0 0 {name=MJ6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -870 0 1 {name=p441 lab=vdd}
C {lab_pin.sym} 620 -840 0 0 {name=p442 lab=tha4}
C {lab_pin.sym} 660 -810 0 1 {name=p443 lab=thd4}
C {lab_pin.sym} 660 -840 0 1 {name=p444 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -760 0 0 {name=MJ7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -790 0 1 {name=p445 lab=thd4}
C {lab_pin.sym} 620 -760 0 0 {name=p446 lab=tha4}
C {lab_pin.sym} 660 -730 0 1 {name=p447 lab=vss}
C {lab_pin.sym} 660 -760 0 1 {name=p448 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -500 0 0 {name=MI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=p449 lab=vdd}
C {lab_pin.sym} 760 -500 0 0 {name=p450 lab=thr5}
C {lab_pin.sym} 800 -470 0 1 {name=p451 lab=thb5}
C {lab_pin.sym} 800 -500 0 1 {name=p452 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -350 0 0 {name=MI5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -380 0 1 {name=p453 lab=thb5}
C {lab_pin.sym} 760 -350 0 0 {name=p454 lab=thr5}
C {lab_pin.sym} 800 -320 0 1 {name=p455 lab=vss}
C {lab_pin.sym} 800 -350 0 1 {name=p456 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -1000 0 0 {name=MJ8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -1030 0 1 {name=p457 lab=vdd}
C {lab_pin.sym} 760 -1000 0 0 {name=p458 lab=thr5}
C {lab_pin.sym} 800 -970 0 1 {name=p459 lab=tha5}
C {lab_pin.sym} 800 -1000 0 1 {name=p460 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -920 0 0 {name=MJ9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -950 0 1 {name=p461 lab=tha5}
C {lab_pin.sym} 760 -920 0 0 {name=p462 lab=thr5}
C {lab_pin.sym} 800 -890 0 1 {name=p463 lab=vss}
C {lab_pin.sym} 800 -920 0 1 {name=p464 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -840 0 0 {name=MJ10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -870 0 1 {name=p465 lab=vdd}
C {lab_pin.sym} 760 -840 0 0 {name=p466 lab=tha5}
C {lab_pin.sym} 800 -810 0 1 {name=p467 lab=thd5}
C {lab_pin.sym} 800 -840 0 1 {name=p468 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -760 0 0 {name=MJ11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -790 0 1 {name=p469 lab=thd5}
C {lab_pin.sym} 760 -760 0 0 {name=p470 lab=tha5}
C {lab_pin.sym} 800 -730 0 1 {name=p471 lab=vss}
C {lab_pin.sym} 800 -760 0 1 {name=p472 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -500 0 0 {name=MI6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -530 0 1 {name=p473 lab=vdd}
C {lab_pin.sym} 900 -500 0 0 {name=p474 lab=thr6}
C {lab_pin.sym} 940 -470 0 1 {name=p475 lab=thb6}
C {lab_pin.sym} 940 -500 0 1 {name=p476 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -350 0 0 {name=MI7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -380 0 1 {name=p477 lab=thb6}
C {lab_pin.sym} 900 -350 0 0 {name=p478 lab=thr6}
C {lab_pin.sym} 940 -320 0 1 {name=p479 lab=vss}
C {lab_pin.sym} 940 -350 0 1 {name=p480 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -1000 0 0 {name=MJ12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -1030 0 1 {name=p481 lab=vdd}
C {lab_pin.sym} 900 -1000 0 0 {name=p482 lab=thr6}
C {lab_pin.sym} 940 -970 0 1 {name=p483 lab=tha6}
C {lab_pin.sym} 940 -1000 0 1 {name=p484 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -920 0 0 {name=MJ13 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -950 0 1 {name=p485 lab=tha6}
C {lab_pin.sym} 900 -920 0 0 {name=p486 lab=thr6}
C {lab_pin.sym} 940 -890 0 1 {name=p487 lab=vss}
C {lab_pin.sym} 940 -920 0 1 {name=p488 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -840 0 0 {name=MJ14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -870 0 1 {name=p489 lab=vdd}
C {lab_pin.sym} 900 -840 0 0 {name=p490 lab=tha6}
C {lab_pin.sym} 940 -810 0 1 {name=p491 lab=thd6}
C {lab_pin.sym} 940 -840 0 1 {name=p492 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -760 0 0 {name=MJ15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -790 0 1 {name=p493 lab=thd6}
C {lab_pin.sym} 900 -760 0 0 {name=p494 lab=tha6}
C {lab_pin.sym} 940 -730 0 1 {name=p495 lab=vss}
C {lab_pin.sym} 940 -760 0 1 {name=p496 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -500 0 0 {name=MK0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -530 0 1 {name=p497 lab=vdd}
C {lab_pin.sym} 1040 -500 0 0 {name=p498 lab=thr0}
C {lab_pin.sym} 1080 -470 0 1 {name=p499 lab=thb0}
C {lab_pin.sym} 1080 -500 0 1 {name=p500 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -350 0 0 {name=MK1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -380 0 1 {name=p501 lab=thb0}
C {lab_pin.sym} 1040 -350 0 0 {name=p502 lab=thr0}
C {lab_pin.sym} 1080 -320 0 1 {name=p503 lab=vss}
C {lab_pin.sym} 1080 -350 0 1 {name=p504 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -840 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -870 0 1 {name=p505 lab=vdd}
C {lab_pin.sym} 1040 -840 0 0 {name=p506 lab=thb0}
C {lab_pin.sym} 1080 -810 0 1 {name=p507 lab=thd0}
C {lab_pin.sym} 1080 -840 0 1 {name=p508 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -760 0 0 {name=MK3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -790 0 1 {name=p509 lab=thd0}
C {lab_pin.sym} 1040 -760 0 0 {name=p510 lab=thb0}
C {lab_pin.sym} 1080 -730 0 1 {name=p511 lab=vss}
C {lab_pin.sym} 1080 -760 0 1 {name=p512 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=MK4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=p513 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=p514 lab=thr1}
C {lab_pin.sym} 1220 -470 0 1 {name=p515 lab=thb1}
C {lab_pin.sym} 1220 -500 0 1 {name=p516 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -350 0 0 {name=MK5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -380 0 1 {name=p517 lab=thb1}
C {lab_pin.sym} 1180 -350 0 0 {name=p518 lab=thr1}
C {lab_pin.sym} 1220 -320 0 1 {name=p519 lab=vss}
C {lab_pin.sym} 1220 -350 0 1 {name=p520 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -840 0 0 {name=MK6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -870 0 1 {name=p521 lab=vdd}
C {lab_pin.sym} 1180 -840 0 0 {name=p522 lab=thb1}
C {lab_pin.sym} 1220 -810 0 1 {name=p523 lab=thd1}
C {lab_pin.sym} 1220 -840 0 1 {name=p524 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -760 0 0 {name=MK7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -790 0 1 {name=p525 lab=thd1}
C {lab_pin.sym} 1180 -760 0 0 {name=p526 lab=thb1}
C {lab_pin.sym} 1220 -730 0 1 {name=p527 lab=vss}
C {lab_pin.sym} 1220 -760 0 1 {name=p528 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -500 0 0 {name=MK8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -530 0 1 {name=p529 lab=vdd}
C {lab_pin.sym} 1320 -500 0 0 {name=p530 lab=thr2}
C {lab_pin.sym} 1360 -470 0 1 {name=p531 lab=thb2}
C {lab_pin.sym} 1360 -500 0 1 {name=p532 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -350 0 0 {name=MK9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -380 0 1 {name=p533 lab=thb2}
C {lab_pin.sym} 1320 -350 0 0 {name=p534 lab=thr2}
C {lab_pin.sym} 1360 -320 0 1 {name=p535 lab=vss}
C {lab_pin.sym} 1360 -350 0 1 {name=p536 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -840 0 0 {name=MK10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 -870 0 1 {name=p537 lab=vdd}
C {lab_pin.sym} 1320 -840 0 0 {name=p538 lab=thb2}
C {lab_pin.sym} 1360 -810 0 1 {name=p539 lab=thd2}
C {lab_pin.sym} 1360 -840 0 1 {name=p540 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -760 0 0 {name=MK11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -790 0 1 {name=p541 lab=thd2}
C {lab_pin.sym} 1320 -760 0 0 {name=p542 lab=thb2}
C {lab_pin.sym} 1360 -730 0 1 {name=p543 lab=vss}
C {lab_pin.sym} 1360 -760 0 1 {name=p544 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=MA0[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=p545 lab=tap[14:0:2]}
C {lab_pin.sym} 480 120 0 0 {name=p546 lab=thb3}
C {lab_pin.sym} 520 150 0 1 {name=p547 lab=l1[7:0]}
C {lab_pin.sym} 520 120 0 1 {name=p548 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 270 0 0 {name=MB0[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 240 0 1 {name=p549 lab=tap[15:1:2]}
C {lab_pin.sym} 480 270 0 0 {name=p550 lab=thd3}
C {lab_pin.sym} 520 300 0 1 {name=p551 lab=l1[7:0]}
C {lab_pin.sym} 520 270 0 1 {name=p552 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 120 0 0 {name=MA1[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 90 0 1 {name=p553 lab=l1[6:0:2]}
C {lab_pin.sym} 640 120 0 0 {name=p554 lab=thb4}
C {lab_pin.sym} 680 150 0 1 {name=p555 lab=l2[3:0]}
C {lab_pin.sym} 680 120 0 1 {name=p556 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 270 0 0 {name=MB1[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 240 0 1 {name=p557 lab=l1[7:1:2]}
C {lab_pin.sym} 640 270 0 0 {name=p558 lab=thd4}
C {lab_pin.sym} 680 300 0 1 {name=p559 lab=l2[3:0]}
C {lab_pin.sym} 680 270 0 1 {name=p560 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 120 0 0 {name=MA2[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 90 0 1 {name=p561 lab=l2[2:0:2]}
C {lab_pin.sym} 800 120 0 0 {name=p562 lab=thb5}
C {lab_pin.sym} 840 150 0 1 {name=p563 lab=l3[1:0]}
C {lab_pin.sym} 840 120 0 1 {name=p564 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 270 0 0 {name=MB2[1:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 840 240 0 1 {name=p565 lab=l2[3:1:2]}
C {lab_pin.sym} 800 270 0 0 {name=p566 lab=thd5}
C {lab_pin.sym} 840 300 0 1 {name=p567 lab=l3[1:0]}
C {lab_pin.sym} 840 270 0 1 {name=p568 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 120 0 0 {name=MA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 90 0 1 {name=p569 lab=l3[0]}
C {lab_pin.sym} 960 120 0 0 {name=p570 lab=thb6}
C {lab_pin.sym} 1000 150 0 1 {name=p571 lab=vtap}
C {lab_pin.sym} 1000 120 0 1 {name=p572 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 270 0 0 {name=MB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 240 0 1 {name=p573 lab=l3[1]}
C {lab_pin.sym} 960 270 0 0 {name=p574 lab=thd6}
C {lab_pin.sym} 1000 300 0 1 {name=p575 lab=vtap}
C {lab_pin.sym} 1000 270 0 1 {name=p576 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -720 0 0 {name=MS l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 -750 0 1 {name=p577 lab=vthr}
C {lab_pin.sym} 1460 -720 0 0 {name=p578 lab=cal_en}
C {lab_pin.sym} 1500 -690 0 1 {name=p579 lab=fine2}
C {lab_pin.sym} 1500 -720 0 1 {name=p580 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 -720 0 0 {name=RF2 w=1e-6 l=48.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -750 0 1 {name=p581 lab=fine2}
C {lab_pin.sym} 1700 -690 0 1 {name=p582 lab=mid2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -620 0 0 {name=MF4 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -650 0 1 {name=p583 lab=mid2}
C {lab_pin.sym} 1680 -620 0 0 {name=p584 lab=thb2}
C {lab_pin.sym} 1720 -590 0 1 {name=p585 lab=fine1}
C {lab_pin.sym} 1720 -620 0 1 {name=p586 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 -720 0 0 {name=MF5 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 -750 0 1 {name=p587 lab=fine2}
C {lab_pin.sym} 1800 -720 0 0 {name=p588 lab=thd2}
C {lab_pin.sym} 1840 -690 0 1 {name=p589 lab=fine1}
C {lab_pin.sym} 1840 -720 0 1 {name=p590 lab=vss}
C {sg13g2_pr/rppd.sym} 1960 -720 0 0 {name=RF1 w=1e-6 l=24.299e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -750 0 1 {name=p591 lab=fine1}
C {lab_pin.sym} 1960 -690 0 1 {name=p592 lab=mid1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 -620 0 0 {name=MF2 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -650 0 1 {name=p593 lab=mid1}
C {lab_pin.sym} 1940 -620 0 0 {name=p594 lab=thb1}
C {lab_pin.sym} 1980 -590 0 1 {name=p595 lab=fine0}
C {lab_pin.sym} 1980 -620 0 1 {name=p596 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -720 0 0 {name=MF3 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -750 0 1 {name=p597 lab=fine1}
C {lab_pin.sym} 2060 -720 0 0 {name=p598 lab=thd1}
C {lab_pin.sym} 2100 -690 0 1 {name=p599 lab=fine0}
C {lab_pin.sym} 2100 -720 0 1 {name=p600 lab=vss}
C {sg13g2_pr/rppd.sym} 2220 -720 0 0 {name=RF0 w=1e-6 l=12.013e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 -750 0 1 {name=p601 lab=fine0}
C {lab_pin.sym} 2220 -690 0 1 {name=p602 lab=mid0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -620 0 0 {name=MF0 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2240 -650 0 1 {name=p603 lab=mid0}
C {lab_pin.sym} 2200 -620 0 0 {name=p604 lab=thb0}
C {lab_pin.sym} 2240 -590 0 1 {name=p605 lab=tap[15]}
C {lab_pin.sym} 2240 -620 0 1 {name=p606 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 -720 0 0 {name=MF1 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 -750 0 1 {name=p607 lab=fine0}
C {lab_pin.sym} 2320 -720 0 0 {name=p608 lab=thd0}
C {lab_pin.sym} 2360 -690 0 1 {name=p609 lab=tap[15]}
C {lab_pin.sym} 2360 -720 0 1 {name=p610 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -480 0 0 {name=RS0 w=0.5e-6 l=4.412e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -510 0 1 {name=p611 lab=tap[0]}
C {lab_pin.sym} 1500 -450 0 1 {name=p612 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 -380 0 0 {name=RS1 w=2e-6 l=4.798e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -410 0 1 {name=p613 lab=tap[1]}
C {lab_pin.sym} 1500 -350 0 1 {name=p614 lab=tap[0]}
C {sg13g2_pr/rppd.sym} 1500 -280 0 0 {name=RS2 w=2e-6 l=6.193e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -310 0 1 {name=p615 lab=tap[2]}
C {lab_pin.sym} 1500 -250 0 1 {name=p616 lab=tap[1]}
C {sg13g2_pr/rppd.sym} 1500 -180 0 0 {name=RS3 w=2e-6 l=7.972e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -210 0 1 {name=p617 lab=tap[3]}
C {lab_pin.sym} 1500 -150 0 1 {name=p618 lab=tap[2]}
C {sg13g2_pr/rppd.sym} 1500 -80 0 0 {name=RS4 w=1e-6 l=5.014e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -110 0 1 {name=p619 lab=tap[4]}
C {lab_pin.sym} 1500 -50 0 1 {name=p620 lab=tap[3]}
C {sg13g2_pr/rppd.sym} 1500 20 0 0 {name=RS5 w=1e-6 l=6.469e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -10 0 1 {name=p621 lab=tap[5]}
C {lab_pin.sym} 1500 50 0 1 {name=p622 lab=tap[4]}
C {sg13g2_pr/rppd.sym} 1500 120 0 0 {name=RS6 w=1e-6 l=8.325e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 90 0 1 {name=p623 lab=tap[6]}
C {lab_pin.sym} 1500 150 0 1 {name=p624 lab=tap[5]}
C {sg13g2_pr/rppd.sym} 1500 220 0 0 {name=RS7 w=0.5e-6 l=5.271e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 190 0 1 {name=p625 lab=tap[7]}
C {lab_pin.sym} 1500 250 0 1 {name=p626 lab=tap[6]}
C {sg13g2_pr/rppd.sym} 1650 -480 0 0 {name=RS8 w=0.5e-6 l=6.797e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -510 0 1 {name=p627 lab=tap[8]}
C {lab_pin.sym} 1650 -450 0 1 {name=p628 lab=tap[7]}
C {sg13g2_pr/rppd.sym} 1650 -380 0 0 {name=RS9 w=0.5e-6 l=8.744e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -410 0 1 {name=p629 lab=tap[9]}
C {lab_pin.sym} 1650 -350 0 1 {name=p630 lab=tap[8]}
C {sg13g2_pr/rppd.sym} 1650 -280 0 0 {name=RS10 w=0.5e-6 l=11.226e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -310 0 1 {name=p631 lab=tap[10]}
C {lab_pin.sym} 1650 -250 0 1 {name=p632 lab=tap[9]}
C {sg13g2_pr/rppd.sym} 1650 -180 0 0 {name=RS11 w=0.5e-6 l=14.391e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -210 0 1 {name=p633 lab=tap[11]}
C {lab_pin.sym} 1650 -150 0 1 {name=p634 lab=tap[10]}
C {sg13g2_pr/rppd.sym} 1650 -80 0 0 {name=RS12 w=0.5e-6 l=18.427e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -110 0 1 {name=p635 lab=tap[12]}
C {lab_pin.sym} 1650 -50 0 1 {name=p636 lab=tap[11]}
C {sg13g2_pr/rppd.sym} 1650 20 0 0 {name=RS13 w=0.5e-6 l=23.574e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -10 0 1 {name=p637 lab=tap[13]}
C {lab_pin.sym} 1650 50 0 1 {name=p638 lab=tap[12]}
C {sg13g2_pr/rppd.sym} 1650 120 0 0 {name=RS14 w=0.5e-6 l=30.138e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 90 0 1 {name=p639 lab=tap[14]}
C {lab_pin.sym} 1650 150 0 1 {name=p640 lab=tap[13]}
C {sg13g2_pr/rppd.sym} 1650 220 0 0 {name=RS15 w=0.5e-6 l=38.507e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 190 0 1 {name=p641 lab=tap[15]}
C {lab_pin.sym} 1650 250 0 1 {name=p642 lab=tap[14]}
