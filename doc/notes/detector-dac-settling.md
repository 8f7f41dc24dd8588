# The threshold DAC settles too slowly after a coarse code change

## Design

The threshold DAC is a segmented product DAC. thr3 to thr6 select one of 16
coarse taps of a geometric rppd string (91.3 kohm, each tap 1.275 times the
one below) through a four-level tree of 30 switches, 1 um wide. thr0 to thr2
set the resistance between the cal_en switch MS and the top of the string
(3.16, 6.31 and 12.6 kohm, binary weighted). That resistance scales every tap
by the same ratio, so the fine code multiplies the coarse tap and a carry
steps by the ratio of eight fine steps.

Each fine bit passes the string current either through its resistor and one
12 um switch or through a second 12 um switch alone. A switch resistance is
therefore in series in both states and drops out of the step, and the switch
that opens and the one that closes move together (see
detector-fine-switches.md).

| Figure (tt) | Value |
|---|---|
| Code 127 | 396.9 mV |
| Code 0 | 8.36 mV |
| Span | 16.77 dB |
| Fine steps | 0.122 to 0.146 dB |
| Carries (codes 7 to 8 and the like) | 0.124 dB |
| Current from vthr | 3.5 uA at code 64, 4.35 uA at code 127 |
| Detector devices | 122 (MOS, resistors and capacitors) |

Over tt, ss_hot, ss_cold and ff_cold every step lies between 0.119 and
0.147 dB, the codes are monotonic, the span is 16.73 to 16.78 dB and the
largest current from vthr is 4.87 uA (ff_cold, code 127). The fine steps rise
with the fine code because the top resistance falls linearly while the taps
fall geometrically. The carries move with the switch resistance, from 0.119 dB
at ff_cold to 0.147 dB at ss_cold.

## What failed

- The 7-bit string with a 128-tap, 7-level tree (254 switches of 0.5 um) left
  vtap 0.71 of a step from its final value 6 ns after a one-tap change (tt),
  against a third. The ss_hot and ss_cold calibrations failed on this lag, and
  the tree made a 20 ns transient of the whole switch take 74 s.
- In the product DAC, every change of thr4 to thr6 still leaves more than a
  third of a step at the next decision. Coarse changes (+8, -7) near the tt
  peak leave 0.8 to 1.2 steps at tt and 1.0 to 1.4 at ss_cold, and the carry
  from code 63 to 64, where all seven bits change, leaves 1.7 steps at tt and
  2.0 at ss_cold.

## Cause

- vtap carries about 107 fF (C4 matched to vdet for the kick) and is charged
  through the Thevenin resistance of its tap. For a string drawing I from
  vthr, a tap at voltage V has a resistance of V / I (1 - V / vthr) at least,
  whatever the DAC architecture. Near code 64 (58 mV, 3.5 uA) that is 14 kohm,
  so the time constant is about 1.8 ns, and a change of eight steps needs
  ln(24) time constants, 7.6 ns, to come within a third of a step. At the tt
  peak and above, the tap resistance is 20 to 25 kohm. The product DAC makes
  this worse at low fine codes, where the top resistance is largest and the
  current is 20 % below its value at fine code 7.
- A coarse change connects vtap to tree nodes that still hold the tap of the
  previous path. When thr6 rises, the upper half was pointing at tap 15
  (0.39 V), and that charge lands on vtap as an overshoot of about 10 steps.
- For the carry from code 63 to 64, the fine code moves every tap down by
  seven steps through the string top while the tree moves vtap up by eight.
  The two settle with different time constants, so the net one-step change
  passes through a large excursion.

## Fix

- The 128-tap tree is replaced by the product DAC above. The fine steps and
  the checks (+1, -1 inside a coarse tap) no longer touch the tree. They
  settle to 0.05 to 0.17 of a step at code 64 and to 0.2 to 0.43 of a step
  at codes 81 to 98 (tt and ss_cold), where the tap resistance is higher.
- Tree switches at 1 um. 2 um switches doubled the residue of the carry from
  63 to 64 (3.4 against 1.6 steps), and 0.5 um ones doubled that of the
  change from 64 to 56 (0.68 against 0.34), both at tt with an earlier fine
  chain.
- The 20 ns deck of the whole switch takes 32 s instead of 74 s.

## Where it stands

bench/detcmp.sp gives settle_1tap_lsb 1.75 (the carry from 63 to 64),
settle_7tap_lsb 0.30 and settle_8tap_lsb 0.21 at tt, with no wrong decision
in the repeat run. Fine changes meet the third of a step at the bench's
codes but not everywhere near the tt peak. Coarse changes and carries do not,
at tt or at ss_cold, and the first cause above means that no passive string
within 5 uA can settle an eight-step change at the tt peak in 6 ns with
107 fF on vtap. The search recovers from a coarse decision that stops one tap
early, because the fine climb goes on past eight steps, so the lag costs
dwells rather than accuracy, but this has not been shown by the calibrate
bench. The calibrate bench then showed that a later code's climb by 8 and
back by 7 reads its level low, so later codes now climb in single steps
(search-decision-noise.md, which also records a wait dwell after every
coarse change, tried in the Icarus test and not kept). Ways out that were
not tried:

- a tree that parks its unused half next to the selected half, which removes
  the overshoot but not the RC lag,
- a buffer on vtap, which costs current and adds its own offset.

The span fell from 18.4 dB to 16.8 dB at the bottom end, so the weak end of
the detected range at ss_hot has less margin than before. This needs a check
with the calibrate bench.

## Runs

Schematic. The settling figures come from a direct deck run outside signoff
(the detector and comparator with the bench's clock and code timing, codes
held for two decisions) at tt and
ss_cold with code sequences 64-63-64-57-64-56-64, 72-80-88-81-82-83-82-83
and 88-96-104-97-98-97-96-95. The tap tables come from operating points of
every code at the four corners, run outside signoff. The bench figures are
settle_1tap_lsb, settle_7tap_lsb and settle_8tap_lsb of `signoff sim
signoff/zaptrel.toml detcmp --corner tt` (`make detcmp`). The 20 ns time is
the ngspice analysis time of a 20 ns calibration transient of the whole
switch, taken from a calibrate run folder, with this detector in place of
the 128-tap one.
