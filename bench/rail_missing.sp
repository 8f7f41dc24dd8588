* rail_missing: transmit arm isolation with one supply absent, logic inputs low
.include $ROOT/spice/zaptrel.spice

* SUPPLIES
* The crossing corner sets the missing rail to 0 V.
vdd_ip vdd_ip 0 {vdd}
vddh_ip vddh_ip 0 {vddh}

* CONTROLS
* An unpowered logic holds every input low.
vlo lo 0 0
rtxen lo tx_en 1k
rr0 lo code_rx0 1k
rr1 lo code_rx1 1k
rr2 lo code_rx2 1k
rt0 lo code_tx0 1k
rt1 lo code_tx1 1k
rt2 lo code_tx2 1k
rth0 lo thr0 1k
rth1 lo thr1 1k
rth2 lo thr2 1k
rth3 lo thr3 1k
rth4 lo thr4 1k
rth5 lo thr5 1k
rth6 lo thr6 1k
rdr lo det_rst 1k
rcal lo cal_en 1k
rclk lo clk 1k
cdet det 0 3f
rthr lo vthr 200

* RF PORTS
vp1 ant 0 dc 0 ac 1 portnum 1 z0 50
vp2 tx 0 dc 0 ac 0 portnum 2 z0 50
rrx rx 0 50
.csparam Rbase=50

xdut ant rx tx tx_en code_rx0 code_rx1 code_rx2 code_tx0 code_tx1 code_tx2
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 det_rst cal_en clk vthr det vdd_ip vddh_ip 0 zaptrel

.control
set num_threads=1
sp lin 25 24e9 30e9 0
wrs2p rail_missing.s2p
.endc
.end
