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
4. Where the current of attempt 3 went, from report_power per instance in
   the estimate's work folder, and what replaced it. The figures are the
   estimate for the Icarus test's typical calibration (busy rising to done
   rising, 280 ns), from `tclsh tb/run_logic_test.tcl -vcd FILE` and
   `tclsh meas/logic_current.tcl -vcd FILE` at the typical Liberty corner.

   | Part | Attempt 3 (uA) | Attempt 4 (uA) | Change |
   |---|---|---|---|
   | Logic gates | 38.9 | 29.8 | thr as a 3-bit and a 4-bit up/down count whose direction is det, no hold-off count in the window registers |
   | thr registers | 23.9 | 20.9 | smaller loads behind the new next-state logic |
   | Divide-by-two | 14.9 | 9.5 | two latches in place of a toggling register |
   | Root gate and clk wire | 11.9 | 9.1 | an OR gate held high while shut, in place of sg13g2_lgcp_1 |
   | Threshold group gate | 8.4 | 6.1 | clocks thr alone |
   | phase and above, with their gate | 8.1 | 7.2 | a gate of their own, opened only when they change |
   | Window registers and gate | 12.3 | 5.4 | no longer clocked through the hold-off |
   | Hold-off counter | none | 3.1 | ripple count on decide rising, behind an AND gate |
   | Sequencer NOR | 6.1 | 6.0 | |
   | Code registers and gate | 7.5 | 7.5 | |
   | Control registers and gate | 3.6 | 1.9 | control gate behind the code gate |
   | tx_en sample | 2.3 | 2.2 | |
   | Total | 137.8 | 108.7 | |

   The calibrate bench's inputs of its last typical run, replayed into the
   new logic with det moved 4 ns earlier, give exactly the bench's outputs
   4 ns earlier and an estimate of 114.2 uA over 296 ns, against 140.2 uA
   for the same run on attempt 3. With clk running and no calibration the
   estimate is 1.42 uA, all of it the one gate input on clk and its wire
   (the test's window after "start while busy", and 14 to 34 ns after done
   in the bench replay).

   The root gate now rests high, and the divide-by-two is held with decide
   high while the gate is shut. The first sequencer edge therefore comes one
   clock earlier after a request or reset than before, so busy and every
   later output move 4 ns earlier. Measured from busy, each calibration of
   the Icarus test gives the same outputs cycle for cycle as attempt 3,
   except "tx_en in the hold-off", whose tx_en pulses are timed from the
   test's start and so fall at another point of the dwells. reset_seen is
   now cleared when done rises instead of when busy rises, because a root
   enable that dips as busy rises would now reset the divide-by-two.

## What is left
The estimate is 108.7 uA for the test's typical calibration and 114.2 uA
for the bench's, against the 65 uA share, so cal_current stays open. The
fixed-rate parts are the root gate and clk wire (9.1 uA), the
divide-by-two (9.5 uA) and the sequencer NOR (6.0 uA). A transistor divider
and root gate in the analog top would remove at most these 24.6 uA, which
still leaves the logic near 85 uA. The rest is spent on every dwell by
standard cells: about 21 fC per register clock event and 25 fC per register
toggle, 1.5 to 2.5 uA for each closed sg13g2_lgcp_1 on the 125 MHz clock,
and the thr registers and their next-state logic on 19 thr changes of the
typical run (63 and 64 alternate four times, each flipping all seven bits).
Reaching 60 uA would need the sequencer itself out of standard cells or a
slower dwell.

Idle with clk running is 1.42 uA. The 2 fF of clk wire alone is 0.6 uA, so
under 1 uA needs a root gate input well below 1 fF or clk stopped upstream.

The OpenROAD flow, when it is built, must keep these as timing checks: the
root gate's enable against clk, decide against root_clock at the sequencer
NOR and the hold-off AND, searching falling ahead of decide as the gate
shuts, the control gate's extra delay behind the code gate, and the ripple
counter's four clocks.

## After the search stopped re-checking the climbing code
With the climbing code marked by its decision on the way up and the
window's centre rounded toward the search's best code (three more
registers), the Icarus test's typical calibration takes 272 ns and its
estimate is 112.0 uA. The whole switch at tt, extracted core, draws 164.6 uA
during its calibration: vdd 38.3 uA, vddh 4.2 uA, vthr 3.8 uA and a logic
estimate of 118.3 uA over 264 ns (`signoff sim signoff/zaptrel.toml
calibrate --corner tt`, 2026-12-23, before the rounding change, which does
not move that run's outcome). The four tt mismatch samples give 161.7 to
172.9 uA.
