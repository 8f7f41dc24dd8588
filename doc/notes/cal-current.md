# Current during calibration is nearly five times the row

## What was found
The calibrate bench at tt printed cal_current_ua = 573 against the 120 uA
row: 131 uA from the analog rails and an estimated 441 uA for the logic
(whole sign-off run of 2026-12-23, schematic).

| Part | Current | Source of the figure |
|---|---|---|
| Receive bank sweep (gates, bank nodes, drivers) | about 99 uA | transient of the switch run outside signoff at tt, code_rx stepping 0 to 7 every 8 ns with the detector held in reset: 126 uA from vdd, less the 27 uA the calibrate run shows during its hold-off |
| Detector, comparator and leakage | about 27 uA | calibrate run, vdd during the 64 ns hold-off |
| vddh (level shifters' vdd-absent clamps) | 3 to 4 uA | calibrate run |
| Logic, estimated | 441 uA, of which 110 uA clock network | OpenSTA on a Yosys mapping with the run's own VCD |

Before the rxdrv fix (doc/notes/rxdrv-latch.md) the analog part was 204 uA
at tt, because a bit's pull-ups fought its own gate driver during each code.

## Cause
- The receive bank switches are sized for a unit Q of 25 (80 um per unit,
  560 um per cell), so each sweep of codes 0 to 7 moves about 6 pC of gate
  and bank-node charge from vdd.
- The logic has about 40 registers clocked at 250 MHz for the whole 516 ns,
  and each register's clock pin costs several microwatts on its own. The
  plan's 40 uA share allows about 130 fF switched per cycle, less than the
  clock pins alone.

## Handling
cal_current stays unmet and listed. The candidates are a Gray-order sweep
(one bank bit toggles per code step, about 40 % less bank charge), bank
switches sized for a unit Q nearer 15, and gating the clock of the registers
that change once per sweep. Each changes the logic or the bank's loss slope
(doc/notes/bank-loss-slope.md), so they are left for the corner work, where
the calibration contrast is judged at every corner.

## Attempts
1. Complement inverters of their own in rxdrv (doc/notes/rxdrv-latch.md):
   analog part 204 to 131 uA, total 649 to 573 uA at tt (calibrate bench,
   `signoff sim` runs of 2026-12-22 and 2026-12-23, schematic). Still missed.
