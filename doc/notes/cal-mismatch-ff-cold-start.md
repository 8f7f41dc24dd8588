# Calibrate transient stops at ff_cold under one mismatch seed

## What failed
In `make cal-mismatch`, the calibration transient of ff_cold seed 3 stopped
at 2.95 ps with "timestep too small" on node ant, so the calibrate bench
printed no figure for that sample. The nominal ff_cold run and seeds 1 and 2
ran through, as did ss_hot and its four seeds.

## Cause
Not confirmed. The calibration deck's option line (bench/common.tcl) has the
trapezoidal rule with xmu 0.49 and rshunt, but not the charge tolerance of
1e-15 that the settle and p1db decks needed to start the extracted switch at
the cold corners (transient-step.md). The failure has the same signature: a
stop in the first few picoseconds on an RF node.

## Fix and where it stands
The calibration deck of this sample, with chgtol 1e-15 added to its option
line and run by hand outside the bench, started and calibrated: done rose at
343 ns without err, on code 1. It took 57 minutes of wall time with the
machine shared, against about 25 minutes for the other samples, so the
option was not put into the calibrate bench, where every run would pay for
it inside CI's budget. The cal_code_mismatch row runs at tt only, so no
locked row depends on this sample, but the corner mismatch record in
signoff/pending stays incomplete.

## Runs
- `make cal-mismatch`, 2026-12-23, extracted core: folder
  build/signoff/cal-mismatch/spec/calibrate/ff_cold_sample_3, cal.log line 756.
- The same folder's cal.sp with chgtol=1e-15, `ngspice -b cal.sp`, 2026-12-23
  (outcome read from its calibration.vcd).
