* 6.0 dB 50 ohm pi pad followed by a 50 ohm series resistor
* Port 2 sees 100 ohm, so S22 = 1/3 (return loss 9.5424 dB).
* Port 1 sees that mismatch through the pad twice: return loss 9.5424 + 12.0 = 21.5424 dB.
* S21 = S12 = (2/3) / K: loss 6.0 + 3.5218 = 9.5218 dB.

vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

rshunt1 in 0 150.476
rseries in mid 37.3519
rshunt2 mid 0 150.476
rextra mid out 50

.csparam Rbase=50

.control
set num_threads=1
set rndseed=1
sp lin 61 24g 30g 0
wrs2p pad_series.s2p
.endc

.end
