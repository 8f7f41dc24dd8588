# The transmit stack shared its voltage badly and doubled Ron times Coff

## What failed
An equal pair of 570 um sg13_hv_nmos devices in series (Ron 3.9 ohm) showed
229 fF off, twice the 120 fF expected for two equal capacitors in series, and
the transmit arm's loss came out at 6.3 to 6.9 dB (.ac and .sp runs at tt,
run outside signoff).

## Cause
The stack's middle node carries two deep drain/source junctions to the
substrate. That capacitance to ground is larger than either device's own off
capacitance, so the top device takes most of the RF swing and the stack looks
like the top device alone, with the bottom device adding resistance only.

## Fix
The bottom device is made 2.5 times wider than the top one (360 um over
900 um): Ron 4.8 ohm and 148 fF off, so Ron times Coff fell from 0.89 to
0.71 ps. The voltage that stacking cannot share is handled by resting the off
gates at vdd instead of 0 V. The off top device then holds vddh minus vdd plus
half the swing from gate to drain: 3.36 V at 14 dBm and tt (p1db bench run
alone at tt on 2026-12-22, schematic) and 3.05 V at ss_hot in the whole
sign-off run of 2026-12-23. The ff_cold check at 3.63 V is still to be run.
