* tx_cell off: resonator admittance at 27 GHz, bank at code 4

* SUPPLIES
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vss vss 0 0

* CONTROLS
* Off: gates at vdd as the gate line rests, acg biased to vddh.
* Code 4: b2 on at vddh, complements at vdd when off.
von on 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 vddh 0
vbb0 bb0 vdd 0
vbb1 bb1 vdd 0
vbb2 bb2 0 0

xdut rf acg on vddh b0 b1 b2 bb0 bb1 bb2 vss tx_cell

* RF PORT
* The rf node sits at acg's DC level, as the shunt inductor holds it.
vrf rf 0 dc {vddh} ac 1

.control
set num_threads=1
save i(vrf)
ac lin 1 27e9 27e9
let y = -i(vrf)
let g = real(y)
let b = imag(y)
let q = b / g
let c_ff = b / (2 * pi * 27e9) * 1e15
print q c_ff
.endc
.end
