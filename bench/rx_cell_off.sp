* rx_cell off: resonator admittance at 27 GHz, bank at code 4

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS
* Off: gate low, acg biased high. Code 4: b2 on, b0 and b1 off.
von on 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 vdd 0
vbb0 bb0 vdd 0
vbb1 bb1 vdd 0
vbb2 bb2 0 0

xdut rf acg on vdd b0 b1 b2 bb0 bb1 bb2 vss rx_cell

* RF PORT
* The rf node sits at acg's DC level, as the shunt inductor holds it.
vrf rf 0 dc {vdd} ac 1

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
