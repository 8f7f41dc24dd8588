# The extracted cells made every transient several times slower

## What failed
Magic's extraction of rx_cell and tx_cell lists every finger of an RF MOS
device as a device of its own: 200 devices in rx_cell where the schematic has
four. With those netlists the settle bench at ss_cold had not finished after
30 minutes (9 minutes on the schematic), and the p1db bench at ss_hot took
over 21 minutes against 4.7 (`signoff sim` runs of 2026-12-23). Eight
calibrate runs of that kind would not fit the CI time.

## Cause
Each finger carries the RF card's non-quasi-static PSP model with its gate
and substrate networks, so the cost grows with the finger count.

## Fix
layout/merge_fingers.tcl writes the netlist that the sign-off simulates
(the `extracted` key of each drawn cell): the schematic's devices, each
given the drawn diffusion areas and perimeters of its fingers, plus every
wiring capacitor of Magic's extraction. The settle bench at ss_cold then
takes 7.4 minutes and p1db 5.0 minutes.

The merged form reads somewhat pessimistic against the finger-by-finger one,
in .sp sweeps of the receive state at tt (2026-12-23, both without the
wiring resistors):

| Netlist | Receive band-worst loss, code 0 | Transmit loss, code 3 |
|---|---|---|
| Finger by finger | 3.40 dB | 5.4 dB |
| Merged, drawn diffusion areas | 3.58 dB | 7.9 dB |
| Merged, areas computed by the kit | 3.57 dB | 10.5 dB |

The kit computes the diffusion of every finger of an ng=1 device as a lone
one, which nearly doubles the shared junctions of the transmit stack, so the
drawn areas matter there. The rest of the gap is the RF card's gate and
substrate network, which the kit scales with ng rather than finger by
finger.

The wiring resistance of the cells, carried as series resistors in the
assembly, costs another 0.6 dB of receive loss at tt, because the resonator's
current passes the cell's RF and acg wiring twice.
