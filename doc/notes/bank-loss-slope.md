# Receive loss at 27 GHz fell toward code 0

## What failed
The first tuning of the receive arm (from a lumped-model optimisation of the
band's worst loss) gave a 27 GHz loss that rose with every code at tt, from
2.15 dB at code 0 to 3.33 dB at code 7 (.sp of the schematic, run outside
signoff). The calibration looks for the code of
least 27 GHz loss, so it would have chosen code 0 at every corner and the bank
would never have recentred anything.

## Cause
Each code adds one 29 fF unit through an 8.2 ohm switch (unit Q 25). With the
resonators' inductors at Q 15, seven units on add about a third to a
resonator's loss conductance, roughly 0.1 dB of receive loss per code. The
passband is wide and flat, and its lower edge is set by the capacitive
inverters rather than by the resonators, so one code retunes the 27 GHz loss
by only hundredths of a dB. The bank's own loss slope won.

Switches eight times wider (unit Q 200) still left the curve monotonic in the
same kind of run, which showed that the flat response, not the switch size
alone, was the cause.

## Fix and what remains
The assembled arm (transmit coupling capacitors reduced, real gate resistors
and wire loads) had its 27 GHz minimum at code 1 to 2 at tt on the plain
device cards. The RF cards move it to code 3 at tt on the schematic:

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| 27 GHz loss, tt, schematic, RF cards (dB) | 3.23 | 3.15 | 3.09 | 3.07 | 3.08 | 3.15 | 3.28 | 3.48 |
| Band-worst loss (dB) | 3.49 | 3.46 | 3.43 | 3.41 | 3.40 | 3.80 | 4.31 | 4.91 |

These come from the receive-state .sp sweep of the calibrate bench's fixture,
run on its own at tt (2026-12-23, schematic with the estimated wire loads).
The least-loss code is 2 at ss_hot, 3 at ss_cold and 4 at ff_cold.

## On the extracted cells
The drawn rx_cell adds about 60 fF to its RF node, mostly finger metal of the
shunt facing acg, which moved the least-loss code below 0 with the schematic's
inductors. We scaled both receive inductors down and swept the extracted core
at tt (same fixture, 2026-12-23, extracted cells without their wiring
resistance):

| Inductor scale (R1, R2) | Least-loss code | 27 GHz loss, codes 0 to 4 (dB) | Band-worst at that code (dB) |
|---|---|---|---|
| 0.88, 0.86 | 0 | 3.02 3.04 3.07 3.13 3.21 | 3.41 |
| 0.84, 0.82 | 0 (1 ties) | 3.18 3.18 3.19 3.22 3.25 | 3.52 |
| 0.80, 0.78 | 2 | 3.36 3.36 3.35 3.36 3.36 | 3.72 |
| 0.78, 0.76 | 2 (4 ties) | 3.45 3.45 3.44 3.45 3.44 | 3.79 |
| 0.76, 0.74 | 4 | 3.54 3.54 3.54 3.54 3.53 | 3.93 |

Putting the least-loss code at 3 or 4, as the plan's trim budget asks, costs
0.5 dB of band-worst loss, and it leaves the 27 GHz curve flat within
0.01 dB over five codes, far under one threshold step, so the calibration
would pick among ties. The loss conductance of a Q 15 inductor grows as its
inductance falls, and every unit switched on adds more loss than its
retuning saves, so the minimum sits at the bottom of the span at every
corner whatever the tuning. We kept the 0.88 and 0.86 scale: the least loss
in the band and a 27 GHz curve that falls monotonically to code 0, which the
calibration can follow. The centring target of the trim budget stays open in
signoff/pending.
