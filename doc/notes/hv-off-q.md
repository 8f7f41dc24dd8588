# Off-state Q of sg13_hv_nmos is near 7

## What was found
An off sg13_hv_nmos with its gate floating behind a resistor shows a Q of 6 to
8 at 27 GHz in .ac runs of single devices at tt, run outside signoff, against 126 for an sg13_lv_nmos of the same layout style. More
fingers make it worse (Q 3.8 at ten fingers of 2 um).

## Cause
The kit's hv model keeps its substrate network (rbulko, rwello, rjunso and
rjundo) in every mode, while the lv model enables it only in rf mode. The
junction and gate-to-bulk currents of an off device flow through hundreds of
ohms.

## Consequence and handling
The transmit resonators cannot reach the receive arm's Q. Devices are drawn
with one finger each and repeated with m, which divides that resistance. The
transmit loss is at most 6.0 dB across the band at tt (calibrate bench,
whole sign-off run of 2026-12-23, schematic). No row
of the specification holds transmit loss. The receive arm is unaffected,
because the transmit stack is on whenever the receive path is used.
