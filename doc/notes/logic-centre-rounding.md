# Window centre rounded down instead of toward the best code

## What failed
The plan rounds the window's centre toward the search's best code (the fix
of review finding C9), but zaptrel_cal rounded an odd sum down, and so did
the reference search of the Icarus test. The logic bench found it by
counting the calibrations where the two roundings differ: 99 of the 189
that ended without err, on a stand-in receive path with its least loss at
code 0.

## Cause
The rule was dropped when the search became a single pass that builds the
window as it goes. Rounding down happened to suit a curve whose least loss
sits at code 0, so no test missed.

## Fix
The best code is the last code that climbed, which the window always holds.
zaptrel_cal keeps it in three registers behind the window's clock gate and
adds one to an odd centre when the best code lies above it. The Icarus
reference and the logic bench's own outcome check follow the same rule.
The Icarus test's typical estimate rose from 110.3 to 112.0 uA.

## Where it stands
With the loss per code from the Verilog-A model at tt, the logic bench
rounds up in 76 of its calibrations, all within one code of the least-loss
code (`signoff sim signoff/zaptrel.toml logic --corner tt`, 2026-12-23).
Codes within one tap of each other reach the same peak, and the first of
them in the visiting order (4, 5, 7, 6, 2, 3, 1, 0) climbs, so on this
curve the best code is often 1 or 2 rather than 0. The calibrate runs made
with the earlier logic were replayed into both versions in Icarus from the
logic inputs in their VCDs (the earlier logic reproduces every recorded
code). Three of the twelve that finished end on code 1 instead of code 0
with the new rounding: ss_hot seed 2 and ff_cold seed 4 of make cal-mismatch
and the -13 dBm run of make cal-tone, each a window of codes 0 and 1 whose
last climbing code is 1. Their least-loss code is 0, so the code error
becomes 1, within the row. The whole run of the new logic gives code error
0 at tt, ss_hot and ss_cold, 1 at ff_cold and 0, 0, 1, 0 in the tt mismatch
samples (`.ci/run` on a clean clone of 41953f0).
