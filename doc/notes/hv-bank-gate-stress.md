# Transmit bank switches sat above the hv rating at ff_cold

## What failed
The p1db bench's stress readout at ff_cold gave 3.67 V gate to drain and
3.66 V gate to source on the on switch of transmit bank bit 2 at 14 dBm,
over the 3.63 V rating, and 3.64 V already at the lowest power step
(`signoff sim` of the p1db bench at ff_cold, 2026-12-23, schematic).

## Cause
The level shifter drove an on bank gate to vddh, which is itself 3.63 V at
ff_cold. The drain of an on switch swings a few tens of millivolts below
ground, which takes the gate-drain voltage over the rating at any power.

## Fix
A shared rail (bankrail) sits an hv PMOS diode drop below vddh, held by a
bleeder of a fraction of a microampere, and the three bank level shifters take their
output's high level from it through a new pin, vhi. The arm state level
shifter keeps vddh, because the acg bias and the on stack's gates need the
full rail. The rail is 3.05 V at ff_cold and 2.47 V at ss_hot (DC, schematic),
and the same p1db run then gives 3.09 V at 14 dBm, now on the top stack
device; the input power at which the first device reaches 3.63 V is 20.0 dBm.

The lower gate drive raises the transmit bank switches' on resistance at
ss_hot by roughly a quarter. No row holds the transmit bank's Q.
