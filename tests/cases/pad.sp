* 6.0 dB 50 ohm pi pad
* K = 10^(6.0/20) = 1.995262
* shunt arms 50 (K+1)/(K-1) = 150.476 ohm, series arm 50 (K^2-1)/(2K) = 37.3519 ohm

vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50

rshunt1 in 0 150.476
rseries in out 37.3519
rshunt2 out 0 150.476

.csparam Rbase=50

.control
set num_threads=1
set rndseed=1
sp lin 61 24g 30g 0
wrs2p pad.s2p
.endc

.end
