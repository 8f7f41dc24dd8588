# The threshold string settles too slowly after a code change

## What failed

- 6-bit string, first cut. With a 14 kohm string and 2 um / 6 um tree
  switches, vtap was 5 to 8 steps from its final value 3.5 ns after a change
  from code 63 to 32 (tt). A 7 kohm string and 0.7 um to 2 um switches
  brought that to 0.12 of a step, but the string drew 56 uA from vthr.
- 7-bit string at 90 kohm (4.4 uA from vthr). With 0.5 um switches in the
  lower levels and 1 um and 2 um above, vtap was 9.7 mV (6 steps) high 6 ns
  after the change from 63 to 64, and 3.9 mV low after 64 to 63.

## Cause

- A code change connects vtap to tree nodes that still sit on the path of
  the previous code. For 63 to 64, the upper half of the tree was pointing at
  tap 127 (0.39 V), so its nodes dump their charge on vtap when thr6 rises,
  and that charge drains through about 25 kohm of string and switches.
  Every change of thr6 is of this kind, and in ratio terms so are the
  changes at the other levels, because the taps are geometric.
- The bench's buffers drove thr directly, while thb came from the cell's
  own inverter with 64 gates on it. The switches that turned on and the ones
  that turned off at a node did not switch together, so their channel charge
  reached the string as a spike of up to 45 mV before it cancelled.
- Without C1 and C2 in the comparator, its gated clock edges moved vtap by
  +26 mV and -32 mV (see strongarm-kickback.md).

## Fix

- Each bit now drives the tree through its own pair: thb from a 1 um / 0.5 um
  inverter, and thd, the true level, from a small inverter and a second
  1 um / 0.5 um one, so both edges reach the switches together.
- 0.5 um switches at every level. Wider upper switches lower the path
  resistance but hold more of the old path's charge.
- C1 and C2 back in the comparator.

## Where it stands

bench/detcmp.sp steps 64, 63, 64, 57, 64, 56, 64 with two decisions per
code, and compares vtap at the first decision after each change with vtap at
the second. At tt the residue is 0.71 of a step for a one-tap change, 0.76
for seven taps and 0.64 for eight, against a third. Decisions at a held code
repeat within 0.02 mV, so the comparator is not the cause.

What is left is the charge of the old path, and it cannot be sized away
within 5 uA of string current. Two ways out were not tried: a tree whose
unused half is parked next to the selected half (the upper half at tap 64
while thr6 is 0, the lower half at tap 63 while it is 1, and the same at
every level), which needs gated selects for each level, or a source follower
on vtap, which costs current and adds its own offset.

## Runs
Schematic. The first-cut figures come from ngspice decks run outside signoff;
the present figures from `signoff sim signoff/zaptrel.toml detcmp --corner tt
--out build/detector/signoff-detcmp` (settle_1tap_lsb, settle_7tap_lsb,
settle_8tap_lsb).
