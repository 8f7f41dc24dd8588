# The threshold DAC settled too slowly after a code change

## What failed

With a 14 kohm string and 2 um / 6 um tree switches, vtap was 5 to 8 LSB away
from its final value 3.5 ns after a change from code 63 to 32 (tt). The
requirement is a tenth of a step.

## Cause

Every code change moves the nodes of the tree from one tap to another, and
vtap itself moves by up to 0.25 V. That charge lands on the string, which has
the tree's junction and channel capacitance (about 0.5 pF) hanging on its
taps. The string then relaxes with a time constant near 1.4 ns. Changes that
flip all the low bits (63 to 32, 31 to 32) are the worst, because every node in
half of the tree moves.

## Fix

- String at 7 kohm (rppd 8 um wide; 0.6 um is the shortest segment, above the
  0.5 um minimum) instead of 14 kohm.
- Tree switches of 0.7 um, 1 um and 2 um from the taps up, which cuts the
  tree's capacitance on the string.
- vthr through 200 ohm instead of 1 kohm.

Wider switches made it worse: 4 um in the upper levels gave 0.4 LSB against
0.15 LSB with 2 um.

## Where it stands

The bench's settling run steps from 63, 0, 31, 16, 48 and 33 back to 32, each
3.5 ns before a decision. The worst error is 0.12 LSB (tt), so the tenth of a
step is still missed by a little. The string now draws 56 uA from vthr; a
lower string resistance settles faster but draws more, and was not tried.

## Runs
Schematic. The figures above come from ngspice decks run outside signoff while the cell was designed (2026-12-22); the final tt figures of bench/detcmp.sp were repeated by `make detcmp` on 2026-12-23.
