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
rth5 hi thr5 1k
rdr hi det_rst 1k

* CLOCK, 250 MHz with 50 ps edges
vclks clks 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rclk clks clk 200
* comparator output loaded by a logic input
cdet det 0 3f

* THRESHOLD REFERENCE
vthrs vthrs 0 0.40
rthr vthrs vthr 200

* RF PORTS
* Available power steps 0 to 24 dBm, 2 dB apart, 2 ns each: the amplitude
* node holds the open-circuit peak voltage of a 50 ohm source.
vamp amp 0 pwl(0 0.632 2n 0.632 2.05n 0.796 4n 0.796 4.05n 1.002 6n 1.002 6.05n 1.262
+ 8n 1.262 8.05n 1.589 10n 1.589 10.05n 2.0 12n 2.0 12.05n 2.518 14n 2.518 14.05n 3.170
+ 16n 3.170 16.05n 3.991 18n 3.991 18.05n 5.024 20n 5.024 20.05n 6.325 22n 6.325
+ 22.05n 7.962 24n 7.962 24.05n 10.024 26n 10.024)
btone src 0 v = v(amp) * sin(2 * 3.14159265358979 * 27e9 * time)
rsrc src tx 50
rant ant 0 50
rrx rx 0 50

xdut ant rx tx tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2
+ thr0 thr1 thr2 thr3 thr4 thr5 det_rst clk vthr det vdd_ip vddh_ip 0 zaptrel

.option method=trap reltol=1e-3

.control
set num_threads=1
tran 2p 26n 0 2p
wrdata p1db_ports.dat v(amp) v(ant)
wrdata p1db_stress.dat v(xdut.t1) v(xdut.xt1.g1) v(xdut.xt1.mid) v(xdut.xt1.g2) v(xdut.acgt1)
+ v(xdut.t2) v(xdut.xt2.g1) v(xdut.xt2.mid) v(xdut.xt2.g2) v(xdut.acgt2)
+ v(xdut.xt1.x0) v(xdut.xt1.x1) v(xdut.xt1.x2) v(xdut.xt2.x0) v(xdut.xt2.x1) v(xdut.xt2.x2)
+ v(xdut.tb0) v(xdut.tb1) v(xdut.tb2)
.endc
.end
