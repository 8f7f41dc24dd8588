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
