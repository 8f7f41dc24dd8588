# Current during calibration is over the row

## What was found
The first cut drew 573 uA at tt during a calibration against the 120 uA row:
131 uA from the analog rails and an estimated 441 uA for the logic, with
another 55.6 uA from vthr into the threshold string left out (whole sign-off
run of 2026-12-23, schematic). The calibrate bench now counts vdd, vddh and
vthr together with the logic's estimate and prints each part.

## Cause
- The logic is made of the kit's standard cells. From the typical Liberty a
  register costs about 40 fJ per clock event, and a clock gate about 2.4 uA
  at 250 MHz even when closed. A calibration needs several hundred register
  clock events in a few hundred ns, and the divide-by-two and the root clock
  gate run at 250 MHz for the whole of it.
- Every code change toggles receive-bank gates of 0.2 to 0.8 pF and the bank
  drain nodes at 1.2 V.
- The first detector, comparator and string ran all the time.

## Attempts
1. Complement inverters of their own in rxdrv (doc/notes/rxdrv-latch.md):
   analog part 204 to 131 uA, total 649 to 573 uA at tt (calibrate bench,
   `signoff sim` runs of 2026-12-22 and 2026-12-23, schematic).
2. The plan's calibration: a request latch and root clock gate, a 125 MHz
   sequencer, clock gates on the held registers, the rising coarse-then-fine
   search over three sweeps of the codes, and cal_en powering the detector,
   the string (4.4 uA from vthr) and the comparator. The logic's estimate for
   the Icarus test's typical calibration was 108.9 uA over 376 ns, and the
   co-simulated whole switch at tt drew about 40 uA in the receive bank
   alone (runs of 2026-12-23, estimate from a Yosys mapping).
3. A search that visits each code once, so that the code changes 8 or 9
   times per calibration instead of 23. The calibration's charge stayed
   about the same (38.6 against 40.9 pC in the logic for the test's typical
   case), but it is shorter, so the logic's average rose to 137.8 uA over
   280 ns (Icarus test and estimate, 2026-12-23). The receive bank's share
   falls by about the ratio of code changes. The whole-switch figure of this
   attempt is in the README's results.

## What is left
The logic's fixed-rate parts (divide-by-two 14.9 uA, root clock gate 9.6 uA,
sequencer clock gate 6.1 uA, clock wire 2.3 uA, tx_en register 2.3 uA in the
estimate) could move into transistor cells of the analog top, where a dynamic
divider costs a fraction of a standard-cell register. That removes at most
about 35 uA, which still leaves the logic over 100 uA, so cal_current stays
open. The root gate and clock wire also draw 5.75 uA while idle if clk keeps
running, over the switch's 5 uA idle budget, so clk would have to stop
upstream between calibrations.
