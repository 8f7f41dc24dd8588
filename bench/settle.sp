* settle: tx_en edges both ways with a 27 GHz tone at the antenna
.include $ROOT/spice/zaptrel.spice

* SUPPLIES
vdd_ip vdd_ip 0 {vdd}
vddh_ip vddh_ip 0 {vddh}

* CONTROLS
* Logic levels reach the switch through 1 kohm, the output resistance of a
* small logic cell, with 50 ps edges.
* receive state, transmit from 20 ns to 90 ns, reset code 4
vtxs txs 0 pwl(0 0 20n 0 20.05n {vdd} 90n {vdd} 90.05n 0)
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
* -10 dBm available at the antenna
vtone src 0 sin(0 0.2 27e9)
rsrc src ant 50
rrx rx 0 50
rtx tx 0 50

xdut ant rx tx tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 det_rst cal_en clk vthr det vdd_ip vddh_ip 0 zaptrel

* xmu 0.49 and rshunt: pure trapezoidal integration stops the extracted switch in its
* first picoseconds at ff_cold (timestep too small). The default chgtol of 1e-14
* still stops it at ss_cold, and reads the transmit envelope settled 9 ns early;
* see transient-step.md
.option method=trap reltol=1e-3 xmu=0.49 rshunt=1e12 chgtol=1e-15

* The 0.3 ps print step only sets the first steps, which at 3 ps stop the
* extracted switch at ff_cold; the 3 ps limit sets the rest.

.control
set num_threads=1
* six digits of time repeat at sub-ps steps late in the record
set numdgt=12
save v(txs) v(rx) v(tx)
tran 0.3p 160n 0 3p
wrdata settle.dat v(txs) v(rx) v(tx)
.endc
.end
