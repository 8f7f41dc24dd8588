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
A 0.3 ps first step with xmu 0.49 and rshunt ran at tt, ss_hot and ff_cold
and stopped at ss_cold at 1.9 ps, on node tx.

A tighter charge tolerance alone (chgtol 1e-15 against the default 1e-14)
started the ss_cold deck, while abstol 1e-10 or 1e-11, gmin 1e-15 and the KLU
solver each left it stopping at the same point. With chgtol 1e-15 added to
the 0.3 ps first step, xmu 0.49 and rshunt, the decks of the clean-clone
run's four corners (extracted core, run by hand with four sharing the
machine) all ran through.

| corner | settle_ns | settle_rx_ns | ngspice time |
|---|---|---|---|
| tt | 33.9 | 14.7 | 822 s |
| ss_hot | 43.4 | 18.8 | 858 s |
| ss_cold | 37.8 | 23.6 | 1409 s |
| ff_cold | 22.3 | 9.6 | 1533 s |

The transmit envelope now settles 9 ns later than the default tolerance
read at tt and ss_hot (24.7 and 34.6 ns), the same 33.9 ns at tt that the
itl4 and chgtol 1e-16 run gave. We take the tighter tolerance as the closer
reading, because the charge tolerance bounds the local error of the hv
stack's gate charge, which sets the envelope's tail. The settle deck keeps
chgtol 1e-15, and the bench may take 45 minutes.
