# The transmit path does not compress inside the power steps

## What was found
The first p1db bench stepped 0 to 24 dBm and printed the top step when the
gain never dropped 1 dB. With the steps taken further, the gain at ss_hot
had dropped 0.5 dB at 26 dBm and then rose again toward 30 dBm (transient
of the p1db deck run outside signoff, 2026-12-23, schematic). ngspice stopped
with "timestep too small" at 28 dBm with a 2 ps step at ss_hot, above 30 dBm
at ff_cold, and at the start of the run at ff_cold with a 2 ps step (an
internal node of the RF card's receive shunt).

## Handling
The bench steps 0 to 28 dBm with a 1 ps step; a 30 dBm step stops ngspice
on the extracted switch.
A gain that never drops 1 dB inside the steps is printed as
tx_p1db_above_dbm, a lower bound, and tx_p1db_dbm is not printed, so the
tx_p1db row stays unmeasured rather than passing on the top step. Above the
stress rating the compression point is of little use anyway: the first hv
device reaches 3.63 V at about 20 dBm at ff_cold and 22 dBm at ss_hot, and
the bench prints that input power as the transmit power rating.

## Third attempt
With the charge tolerance that starts the settle deck at ss_cold (chgtol
1e-15), the ss_hot p1db deck of the clean-clone run went on through 30, 32
and 34 dBm steps, and the gain still did not drop 1 dB (bench post script
run by hand on that record, extracted core). The power rating from stress
stayed at 22.1 dBm. At 34 dBm the stress readout is far past the rating, so
a compression point above it says nothing about the part. The bench keeps
its 28 dBm top step, and the tx_p1db row stays printed as a bound after
three attempts (24, 28 and 34 dBm tops).
