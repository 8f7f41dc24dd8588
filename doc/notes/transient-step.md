# Transient benches lost tone amplitude and ran too long

## What failed
The first calibration transient, at a 1.5 ps step with Gear integration,
would have taken about an hour for 560 ns, five times the budget of one
calibrate run. A 3 ps Gear step made it affordable but read the 27 GHz
receive loss 1.7 dB high (4.56 dB against 2.85 dB at a 0.5 ps step, in 6 ns
receive-state transients of the schematic at tt, run outside signoff with the
detector replaced by its 10 fF load).

## Cause
Gear integration damps a sinusoid noticeably at 12 points per period (0.23 dB
already at 1.5 ps). The run's cost was in the PSP devices: the bench's kit
standard cells on every logic line held a third of the device count, and the
first detector prototype nearly half.

## Fix
Transient benches use trapezoidal integration with reltol 1e-3 at a 3 ps
maximum step, which read 2.854 dB against 2.848 dB at 0.5 ps in the same
transients. XSPICE bridges cut trtol to 1, which halves the step, so the
calibration deck sets xtrtol back to 7. Logic levels
reach the switch through 1 kohm with 50 ps edges instead of through standard
cells. The detector is held to a small device count.

## The extracted switch stopped at its first steps
With the extracted cells, the p1db deck at ff_cold stopped with "timestep too
small" between 1.2 and 2.2 ps, on varying nodes, after an operating point that
needed gmin stepping (deck runs outside signoff, 2026-12-23). A 0.5 ps step
or a ramped tone did not help. A shunt of 1e12 ohm on every node
(`rshunt`) together with a little damping of the trapezoidal rule
(`xmu=0.49`, against 0.5 for the pure rule) passed in the two runs that tried
it, and each alone failed in one of them. On a 27 GHz series RLC of Q near 1
at a 3 ps step, xmu 0.49 reads the amplitude 0.9 % low, against 0.07 % for
the pure rule, so receive loss from a transient reads a little high.

That did not hold for the settle deck. Tried on the four corners' decks of
one sign-off run, each of a 3 ps, 1 ps and 0.3 ps first step, xmu 0.45 and
their pairs stopped at one corner or another. Gear integration started at
all four, but the transmit envelope it gave at tt and ff_cold still left the
0.5 dB band 25 windows before the next edge, so no settling time could be
read. A limit of 50 Newton iterations per step (itl4) with a charge
tolerance of 1e-16 (chgtol) started at all four corners but read 33.9 ns at
tt against 24.7 ns and ran past the bench's 30 minutes at the cold corners.
The settle deck keeps a 0.3 ps first step with xmu 0.49 and rshunt, which
runs at tt, ss_hot and ff_cold and stops at ss_cold; that corner stays open.
