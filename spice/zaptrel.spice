.subckt zaptrel ant rx tx tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 det_rst cal_en clk vthr det vdd vddh vss

* INDUCTORS AND LINES
* Lumped with a Q of 15 at 27 GHz: R = 2*pi*27e9*L/15, outside the drawn core.
* junction shunt: resonates both arms' first coupling capacitors at 27 GHz
lj ant nlj 199.3p
rlj nlj vss 2.254

* receive resonators, tuned on the extracted cells (about 60 fF more per node)
* R1 carries both couplings, so it takes less L. A tuning that puts the
* least-loss code at 3 or 4 costs 0.5 dB (doc/notes/bank-loss-slope.md).
lr1 r1 nlr1 95.48p
rlr1 nlr1 acgr1 1.080
lr2 r2 nlr2 106.98p
rlr2 nlr2 acgr2 1.210

* transmit resonators: the hv stack's 148 fF plus bank and couplings, tuned
* for the least worst-case transmit loss with the receive loss held
lt1 t1 nlt1 80.2p
rlt1 nlt1 acgt1 0.907
lt2 t2 nlt2 103.6p
rlt2 nlt2 acgt2 1.172

* RECEIVE ARM
* C01r and C12r are capacitive J-inverters (the quarter-wave inverters of the
* prototype). Their shunt parts are absorbed into the junction and resonators.
xc01r ant r1 cap_cmim w=10.44e-6 l=10.44e-6 m=1
* J12 of the second-order prototype, 199 fF
xc12r r1 r2 cap_cmim w=11.47e-6 l=11.47e-6 m=1
* second resonator loaded directly by the port: 32 fF sets its external Q
xcfr2 r2 vss cap_cmim w=4.566e-6 l=4.566e-6 m=1
* port DC block, 3 ohm at 27 GHz
xc23r r2 rx cap_cmim w=36.46e-6 l=36.46e-6 m=1
xr1 r1w acgr1w ron rbias rb0 rb1 rb2 rbb0 rbb1 rbb2 vssr1 rx_cell
xr2 r2w acgr2w ron rbias rb0 rb1 rb2 rbb0 rbb1 rbb2 vssr2 rx_cell

* TRANSMIT ARM
* 125 fF: kept small, because in the receive state the on stack loads the
* junction by Ron*(w*C01t)^2
xc01t ant t1 cap_cmim w=9.065e-6 l=9.065e-6 m=1
* J12 of the transmit arm, 172 fF
xc12t t1 t2 cap_cmim w=10.655e-6 l=10.655e-6 m=1
* port DC block, 3 ohm at 27 GHz
xc23t t2 tx cap_cmim w=36.46e-6 l=36.46e-6 m=1
xt1 t1w acgt1w ton tbias tb0 tb1 tb2 tbb0 tbb1 tbb2 vsst1 tx_cell
xt2 t2w acgt2w ton tbias tb0 tb1 tb2 tbb0 tbb1 tbb2 vsst2 tx_cell

* WIRING INSIDE THE DRAWN CELLS
* Extraction is capacitance only, so each cell's RF, acg and ground wiring
* stands here as a series resistor, from the layout script's squares and vias
* at typical sheet resistance. The transmit stack's mid-node strap is added
* to its RF figure. Ground takes the larger of its two paths.
rwr1 r1 r1w 0.267
rwar1 acgr1 acgr1w 0.197
rwvr1 vssr1 vss 0.268
rwr2 r2 r2w 0.267
rwar2 acgr2 acgr2w 0.197
rwvr2 vssr2 vss 0.268
rwt1 t1 t1w 0.504
rwat1 acgt1 acgt1w 0.166
rwvt1 vsst1 vss 0.273
rwt2 t2 t2w 0.504
rwat2 acgt2 acgt2w 0.166
rwvt2 vsst2 vss 0.273

* DRIVERS
xdrv tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2 ron rbias rb0 rb1 rb2
+ rbb0 rbb1 rbb2 tbb0 tbb1 tbb2 vdd vss rxdrv
* arm state lines, tbias at 0 V on and vddh off, the gate line at vdd when off
xls0 tx_en tbias ton vdd vddh vddh vdd vss lshift
* transmit bank: on gates at the rail below vddh
xrail vddh vdd vbank vss bankrail
xls1 code_tx0 tb0 tbn0 vdd vddh vbank vss vss lshift
xls2 code_tx1 tb1 tbn1 vdd vddh vbank vss vss lshift
xls3 code_tx2 tb2 tbn2 vdd vddh vbank vss vss lshift

* CALIBRATION DETECTOR
xdet rx det_rst cal_en thr0 thr1 thr2 thr3 thr4 thr5 thr6 vthr vdet vtap vdd vss detector
xcmp vdet vtap clk det_rst cal_en det vdd vss strongarm

.ends zaptrel
