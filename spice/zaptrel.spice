* zaptrel: filter-integrated SPDT transmit/receive switch, 24 to 30 GHz

.subckt zaptrel ant rx tx tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2
+ thr0 thr1 thr2 thr3 thr4 thr5 det_rst clk vthr det vdd vddh vss

* INDUCTORS AND LINES
* Lumped with a Q of 15 at 27 GHz: R = 2*pi*27e9*L/15, outside the drawn core.
* junction shunt: resonates both arms' first coupling capacitors at 27 GHz
lj ant nlj 199.3p
rlj nlj vss 2.254

* receive resonators: tune the shunt cell and its neighbours' coupling capacitance
lr1 r1 nlr1 108.5p
rlr1 nlr1 acgr1 1.227
lr2 r2 nlr2 124.4p
rlr2 nlr2 acgr2 1.407

* transmit resonators
lt1 t1 nlt1 80.2p
rlt1 nlt1 acgt1 0.907
lt2 t2 nlt2 103.6p
rlt2 nlt2 acgt2 1.172

* RECEIVE ARM
* C01r and C12r are capacitive J-inverters (the quarter-wave inverters of the
* prototype); their shunt parts are absorbed into the junction and resonators.
xc01r ant r1 cap_cmim w=10.44e-6 l=10.44e-6 m=1
* J12 of the second-order prototype, 199 fF
xc12r r1 r2 cap_cmim w=11.47e-6 l=11.47e-6 m=1
* second resonator loaded directly by the port: 32 fF sets its external Q
xcfr2 r2 vss cap_cmim w=4.566e-6 l=4.566e-6 m=1
* port DC block, 3 ohm at 27 GHz
xc23r r2 rx cap_cmim w=36.46e-6 l=36.46e-6 m=1
xr1 r1 acgr1 ron rbias rb0 rb1 rb2 rbb0 rbb1 rbb2 vss rx_cell
xr2 r2 acgr2 ron rbias rb0 rb1 rb2 rbb0 rbb1 rbb2 vss rx_cell

* TRANSMIT ARM
* 125 fF: kept small, because in the receive state the on stack loads the
* junction by Ron*(w*C01t)^2
xc01t ant t1 cap_cmim w=9.065e-6 l=9.065e-6 m=1
xc12t t1 t2 cap_cmim w=10.655e-6 l=10.655e-6 m=1
xc23t t2 tx cap_cmim w=36.46e-6 l=36.46e-6 m=1
xt1 t1 acgt1 ton tbias tb0 tb1 tb2 tbb0 tbb1 tbb2 vss tx_cell
xt2 t2 acgt2 ton tbias tb0 tb1 tb2 tbb0 tbb1 tbb2 vss tx_cell

* DRIVERS
xdrv tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2 ron rbias rb0 rb1 rb2
+ rbb0 rbb1 rbb2 tbb0 tbb1 tbb2 vdd vss rxdrv
* arm state: tbias rests at 0 V on, vddh off; the gate line rests at vdd when off
xls0 tx_en tbias ton vdd vddh vdd vss lshift
xls1 code_tx0 tb0 tbn0 vdd vddh vss vss lshift
xls2 code_tx1 tb1 tbn1 vdd vddh vss vss lshift
xls3 code_tx2 tb2 tbn2 vdd vddh vss vss lshift

* CALIBRATION DETECTOR
xdet rx det_rst thr0 thr1 thr2 thr3 thr4 thr5 vthr vdet vtap vdd vss detector
xcmp vdet vtap clk det vdd vss strongarm

.ends zaptrel
