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
and wire loads) has its 27 GHz minimum at code 1 to 2 at tt: 2.75, 2.73,
2.73, 2.77 and 2.87 dB for codes 0 to 4 in the whole sign-off run of
2026-12-23 (schematic), printed by the calibrate bench as loss_27g_code0_db
to loss_27g_code7_db. The least-loss code is 0 to 2 over the corners and the
calibration lands within one code of it everywhere. The calibration
therefore has a minimum to find, but the contrast is below one DAC step over
most codes. A steeper response costs band-edge loss. This stays the weakest
part of the design and is tracked by calibrate.contrast_db at every corner.
