* p1db: transmit state, 27 GHz power steps into tx
.include $ROOT/spice/zaptrel.spice

* SUPPLIES
vdd_ip vdd_ip 0 {vdd}
vddh_ip vddh_ip 0 {vddh}

* CONTROLS
* Logic levels reach the switch through 1 kohm, the output resistance of a
* small logic cell, with 50 ps edges.
* transmit state at reset code 4
vtxs txs 0 {vdd}
rtxen txs tx_en 1k
vlo lo 0 0
vhi hi 0 {vdd}
rr0 lo code_rx0 1k
rr1 lo code_rx1 1k
rr2 hi code_rx2 1k
rt0 lo code_tx0 1k
rt1 lo code_tx1 1k
rt2 hi code_tx2 1k
rth0 lo thr0 1k
rth1 lo thr1 1k
rth2 lo thr2 1k
rth3 lo thr3 1k
rth4 lo thr4 1k
rth5 lo thr5 1k
rth6 hi thr6 1k
rdr hi det_rst 1k
* detector, string and comparator off, as outside a calibration
rcal lo cal_en 1k

* CLOCK, 250 MHz with 50 ps edges
vclks clks 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clks clk 200
* comparator output loaded by a logic input
cdet det 0 3f

* THRESHOLD REFERENCE
vthrs vthrs 0 0.40
rthr vthrs vthr 200

* RF PORTS
* Available power steps 0 to 28 dBm, 2 dB apart, 2 ns each: the amplitude
* node holds the open-circuit peak voltage of a 50 ohm source. A 30 dBm step
* stops ngspice on the extracted switch (timestep too small on vddh).
vamp amp 0 pwl(0 0.6325 2n 0.6325 2.05n 0.7962 4n 0.7962 4.05n 1.002 6n 1.002
+ 6.05n 1.262 8n 1.262 8.05n 1.589 10n 1.589 10.05n 2 12n 2 12.05n 2.518 14n 2.518
+ 14.05n 3.17 16n 3.17 16.05n 3.991 18n 3.991 18.05n 5.024 20n 5.024 20.05n 6.325
+ 22n 6.325 22.05n 7.962 24n 7.962 24.05n 10.02 26n 10.02 26.05n 12.62 28n 12.62
+ 28.05n 15.89 30n 15.89)
btone src 0 v = v(amp) * sin(2 * 3.14159265358979 * 27e9 * time)
rsrc src tx 50
rant ant 0 50
rrx rx 0 50

xdut ant rx tx tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 det_rst cal_en clk vthr det vdd_ip vddh_ip 0 zaptrel

* a 1 ps step: at 2 ps the steps from 28 dBm up stop ngspice at ss_hot
* xmu 0.49 and rshunt: pure trapezoidal integration stops the extracted switch in its
* first picoseconds at ff_cold (timestep too small), and so does the default chgtol
* at the ss -40 C crossings; see transient-step.md
.option method=trap reltol=1e-3 xmu=0.49 rshunt=1e12 chgtol=1e-15

.control
set num_threads=1
* six digits of time repeat at sub-ps steps late in the record
set numdgt=12
save v(amp) v(ant) v(xdut.t1) v(xdut.xt1.g1) v(xdut.xt1.mid) v(xdut.xt1.g2) v(xdut.acgt1)
+ v(xdut.t2) v(xdut.xt2.g1) v(xdut.xt2.mid) v(xdut.xt2.g2) v(xdut.acgt2)
+ v(xdut.xt1.x0) v(xdut.xt1.x1) v(xdut.xt1.x2) v(xdut.xt2.x0) v(xdut.xt2.x1) v(xdut.xt2.x2)
+ v(xdut.tb0) v(xdut.tb1) v(xdut.tb2)
tran 1p 30n 0 1p
wrdata p1db_ports.dat v(amp) v(ant)
wrdata p1db_stress.dat v(xdut.t1) v(xdut.xt1.g1) v(xdut.xt1.mid) v(xdut.xt1.g2) v(xdut.acgt1)
+ v(xdut.t2) v(xdut.xt2.g1) v(xdut.xt2.mid) v(xdut.xt2.g2) v(xdut.acgt2)
+ v(xdut.xt1.x0) v(xdut.xt1.x1) v(xdut.xt1.x2) v(xdut.xt2.x0) v(xdut.xt2.x1) v(xdut.xt2.x2)
+ v(xdut.tb0) v(xdut.tb1) v(xdut.tb2)
.endc
.end
