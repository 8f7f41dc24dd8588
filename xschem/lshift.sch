v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -520 -300 0 0 0.3 0.3 {}
T {INPUT INVERTER} -300 -300 0 0 0.3 0.3 {}
T {minimum lv pair, drives two hv gates} -300 -270 0 0 0.2 0.2 {}
T {CROSS-COUPLED LATCH} 0 -300 0 0 0.3 0.3 {}
T {pull-downs 8 um hv against 0.5 um by 1 um hv pull-ups:
flips with vdd at 1.08 V against vddh at 3.63 V} 0 -270 0 0 0.2 0.2 {}
T {VDD-ABSENT CLAMP} 0 180 0 0 0.3 0.3 {}
T {three 0.3 um by 40 um hv PMOS in series: about 0.25 uA from vddh
while vdd holds pd low, because four shifters share the 5 uA idle budget.
With vdd absent, pd rises in under 100 ns and M10 pulls b low, so out
settles low and outb high} 0 210 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 420 -300 0 0 0.3 0.3 {}
T {32 um / 16 um hv: the arm state line carries two stacks' gates
and the acg bias (about 4 pF and 6 pF behind 1 kohm); at 8 um / 4 um
the transmit arm took 49 ns to settle at ss_cold. outb's pull-down returns to vlo, so the transmit gate line
can rest at vdd instead of 0 V. out's pull-up returns to vhi,
so a bank gate can sit below the hv rating at ff_cold} 420 -270 0 0 0.2 0.2 {}
C {ipin.sym} -500 -240 0 0 {name=p1 lab=in}
C {opin.sym} -500 -220 0 0 {name=p2 lab=out}
C {opin.sym} -500 -200 0 0 {name=p3 lab=outb}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -500 -160 0 0 {name=p5 lab=vddh}
C {iopin.sym} -500 -150 0 0 {name=p72 lab=vhi}
C {iopin.sym} -500 -140 0 0 {name=p6 lab=vlo}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -240 -230 0 1 {name=p8 lab=vdd}
C {lab_pin.sym} -280 -200 0 0 {name=p9 lab=in}
C {lab_pin.sym} -240 -170 0 1 {name=p10 lab=inb}
C {lab_pin.sym} -240 -200 0 1 {name=p11 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 -130 0 1 {name=p12 lab=inb}
C {lab_pin.sym} -280 -100 0 0 {name=p13 lab=in}
C {lab_pin.sym} -240 -70 0 1 {name=p14 lab=vss}
C {lab_pin.sym} -240 -100 0 1 {name=p15 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -200 0 0 {name=M3 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 -230 0 1 {name=p16 lab=vddh}
C {lab_pin.sym} 20 -200 0 0 {name=p17 lab=b}
C {lab_pin.sym} 60 -170 0 1 {name=p18 lab=a}
C {lab_pin.sym} 60 -200 0 1 {name=p19 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -80 0 0 {name=M4 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -110 0 1 {name=p20 lab=a}
C {lab_pin.sym} 20 -80 0 0 {name=p21 lab=in}
C {lab_pin.sym} 60 -50 0 1 {name=p22 lab=vss}
C {lab_pin.sym} 60 -80 0 1 {name=p23 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -200 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -230 0 1 {name=p24 lab=vddh}
C {lab_pin.sym} 220 -200 0 0 {name=p25 lab=a}
C {lab_pin.sym} 260 -170 0 1 {name=p26 lab=b}
C {lab_pin.sym} 260 -200 0 1 {name=p27 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -80 0 0 {name=M6 l=0.45u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -110 0 1 {name=p28 lab=b}
C {lab_pin.sym} 220 -80 0 0 {name=p29 lab=inb}
C {lab_pin.sym} 260 -50 0 1 {name=p30 lab=vss}
C {lab_pin.sym} 260 -80 0 1 {name=p31 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 300 0 0 {name=M7 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 270 0 1 {name=p32 lab=vddh}
C {lab_pin.sym} 20 300 0 0 {name=p33 lab=vss}
C {lab_pin.sym} 60 330 0 1 {name=p34 lab=pu1}
C {lab_pin.sym} 60 300 0 1 {name=p35 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 400 0 0 {name=M8 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 370 0 1 {name=p36 lab=pu1}
C {lab_pin.sym} 20 400 0 0 {name=p37 lab=vss}
C {lab_pin.sym} 60 430 0 1 {name=p38 lab=pu2}
C {lab_pin.sym} 60 400 0 1 {name=p39 lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 500 0 0 {name=M9 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 60 470 0 1 {name=p40 lab=pu2}
C {lab_pin.sym} 20 500 0 0 {name=p41 lab=vss}
C {lab_pin.sym} 60 530 0 1 {name=p42 lab=pd}
C {lab_pin.sym} 60 500 0 1 {name=p43 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 620 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 590 0 1 {name=p44 lab=pd}
C {lab_pin.sym} 20 620 0 0 {name=p45 lab=vdd}
C {lab_pin.sym} 60 650 0 1 {name=p46 lab=vss}
C {lab_pin.sym} 60 620 0 1 {name=p47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 620 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 590 0 1 {name=p48 lab=b}
C {lab_pin.sym} 220 620 0 0 {name=p49 lab=pd}
C {lab_pin.sym} 260 650 0 1 {name=p50 lab=vss}
C {lab_pin.sym} 260 620 0 1 {name=p51 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -200 0 0 {name=M12 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -230 0 1 {name=p52 lab=vhi}
C {lab_pin.sym} 440 -200 0 0 {name=p53 lab=bn}
C {lab_pin.sym} 480 -170 0 1 {name=p54 lab=out}
C {lab_pin.sym} 480 -200 0 1 {name=p55 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -80 0 0 {name=M13 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -110 0 1 {name=p56 lab=out}
C {lab_pin.sym} 440 -80 0 0 {name=p57 lab=bn}
C {lab_pin.sym} 480 -50 0 1 {name=p58 lab=vss}
C {lab_pin.sym} 480 -80 0 1 {name=p59 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -200 0 0 {name=M14 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -230 0 1 {name=p60 lab=vddh}
C {lab_pin.sym} 640 -200 0 0 {name=p61 lab=an}
C {lab_pin.sym} 680 -170 0 1 {name=p62 lab=outb}
C {lab_pin.sym} 680 -200 0 1 {name=p63 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -80 0 0 {name=M15 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -110 0 1 {name=p64 lab=outb}
C {lab_pin.sym} 640 -80 0 0 {name=p65 lab=an}
C {lab_pin.sym} 680 -50 0 1 {name=p66 lab=vlo}
C {lab_pin.sym} 680 -80 0 1 {name=p67 lab=vss}
C {capa.sym} 460 120 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 460 90 0 0 {name=p68 lab=a}
C {lab_pin.sym} 460 150 0 0 {name=p69 lab=vss}
C {capa.sym} 560 120 0 0 {name=C2 m=1 value=3f}
C {lab_pin.sym} 560 90 0 0 {name=p70 lab=b}
C {lab_pin.sym} 560 150 0 0 {name=p71 lab=vss}
T {estimated wire loads} 440 60 0 0 0.2 0.2 {}
T {PRE-DRIVERS} 860 -300 0 0 0.3 0.3 {}
T {2 um / 1 um hv: keep the latch nodes light, so the
weak latch flips fast at low vdd; each drives one buffer} 860 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -200 0 0 {name=M16 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=p73 lab=vddh}
C {lab_pin.sym} 860 -200 0 0 {name=p74 lab=b}
C {lab_pin.sym} 900 -170 0 1 {name=p75 lab=bn}
C {lab_pin.sym} 900 -200 0 1 {name=p76 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -80 0 0 {name=M17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -110 0 1 {name=p77 lab=bn}
C {lab_pin.sym} 860 -80 0 0 {name=p78 lab=b}
C {lab_pin.sym} 900 -50 0 1 {name=p79 lab=vss}
C {lab_pin.sym} 900 -80 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -200 0 0 {name=M18 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 1 {name=p81 lab=vddh}
C {lab_pin.sym} 1060 -200 0 0 {name=p82 lab=a}
C {lab_pin.sym} 1100 -170 0 1 {name=p83 lab=an}
C {lab_pin.sym} 1100 -200 0 1 {name=p84 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -80 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -110 0 1 {name=p85 lab=an}
C {lab_pin.sym} 1060 -80 0 0 {name=p86 lab=a}
C {lab_pin.sym} 1100 -50 0 1 {name=p87 lab=vss}
C {lab_pin.sym} 1100 -80 0 1 {name=p88 lab=vss}
C {capa.sym} 660 120 0 0 {name=C3 m=1 value=3f}
C {lab_pin.sym} 660 90 0 0 {name=p89 lab=an}
C {lab_pin.sym} 660 150 0 0 {name=p90 lab=vss}
C {capa.sym} 760 120 0 0 {name=C4 m=1 value=3f}
C {lab_pin.sym} 760 90 0 0 {name=p91 lab=bn}
C {lab_pin.sym} 760 150 0 0 {name=p92 lab=vss}
