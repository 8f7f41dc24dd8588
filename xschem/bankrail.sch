v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -520 -260 0 0 0.3 0.3 {}
T {RAIL DIODE} -200 -260 0 0 0.3 0.3 {}
T {hv PMOS as a diode from vddh: the transmit bank's on gates sit
0.5 to 0.66 V below vddh (3.05 V at ff_cold), so the drain's swing
below ground leaves them inside the 3.63 V rating. An lv diode drops
less but would see over 1.3 V while the rail droops as the bank
gates charge} -200 -230 0 0 0.2 0.2 {}
T {BLEEDER} -200 60 0 0 0.3 0.3 {}
T {0.3 um by 30 um hv NMOS: 0.06 to 0.26 uA sets the diode's drop,
so the rail does not creep up to vddh through leakage} -200 90 0 0 0.2 0.2 {}
T {1 pF: holds the rail while a bank bit's gates charge} 200 60 0 0 0.2 0.2 {}
T {estimated wire loads} -500 200 0 0 0.2 0.2 {}
C {iopin.sym} -500 -200 0 0 {name=p1 lab=vddh}
C {ipin.sym} -500 -180 0 0 {name=p2 lab=vdd}
C {opin.sym} -500 -160 0 0 {name=p3 lab=vbank}
C {iopin.sym} -500 -140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=p5 lab=vddh}
C {lab_pin.sym} -20 -100 0 0 {name=p6 lab=vbank}
C {lab_pin.sym} 20 -70 0 1 {name=p7 lab=vbank}
C {lab_pin.sym} 20 -100 0 1 {name=p8 lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M2 l=30u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=p9 lab=vbank}
C {lab_pin.sym} -20 150 0 0 {name=p10 lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=p11 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=p12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 260 150 0 0 {name=C1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 120 0 0 {name=p13 lab=vbank}
C {lab_pin.sym} 260 180 0 0 {name=p14 lab=vss}
C {capa.sym} -480 260 0 0 {name=C2 m=1 value=5f
* estimated wire load: rail to the three bank level shifters}
C {lab_pin.sym} -480 230 0 0 {name=p15 lab=vbank}
C {lab_pin.sym} -480 290 0 0 {name=p16 lab=vss}
