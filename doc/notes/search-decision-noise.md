# Search decisions lost to DAC settling and comparator noise

## What failed
With the segmented threshold DAC in place, the calibration at tt ended with
err on an empty window (`signoff sim signoff/zaptrel.toml calibrate --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`, extracted core, 2026-12-23). The
slow and fast corners now calibrated. In the tt run, code 0 came last at a
peak of tap 69, exceeded tap 70 and climbed by a coarse step to 77. The
decision at 70 after the step back by 7 read 0, and the re-check at 69 read
0 as well, so no code was marked. Two of the four tt mismatch samples of a
second run ended the same way.

## Cause
- After a change of thr[6:3], vtap is still 0.8 to 2 steps from its final
  value at the next decision, while a change of thr[2:0] alone settles to
  0.2 to 0.4 of a step (detector-dac-settling.md). A later code's climb by
  8 and back by 7 therefore reads its level low.
- The decision noise is about 0.6 of a step rms at tt, against a third, so
  the re-check of the code that set the peak is close to a coin toss.

## Attempts
1. A wait dwell after every change of thr[6:3] and the window one tap below
   the peak (Icarus test only). The test's typical calibration grew from 280
   to 464 ns and the longest from 416 to 568 ns, past the calibrate bench's
   transient, and a window below the peak is the case that review finding C9
   showed pulling the result two codes off on a flat passband. It was not
   kept.
2. Codes after the first climb in single steps only, so that a later climb
   changes thr[6:3] only where it carries. The first code keeps the climb
   by 8 and then 1 from tap 0. The Icarus test passes with the case "best
   code passed over" now checking the single steps.

3. No re-check of the code that climbs. Its decision at the new peak tap,
   taken on the way up, marks it, and the tick that finds the tap above
   too high steps thr back down and moves to the next code. A dwell per
   climb goes, and the window can no longer be empty after a climb, so the
   Icarus case that dropped the path after the last raise now ends on the
   climbing code without err. With attempt 2 kept, tt and all four tt
   mismatch samples calibrate (code error 0, 0, 0, 1 and 0) and so do the
   tones at -13 and -7 dBm (`signoff sim signoff/zaptrel.toml calibrate
   --corner tt`, `make cal-tone`, extracted core, 2026-12-23).

## Where it stands
The search now ends on a code at every corner run so far (see the README's
results). The decision noise itself stays over its budget
(detector_repeatability in signoff/pending), so the codes marked beside the
climbing one are still a draw, and a climb on a noisy decision can move the
peak by a step.
