# vtap carried twice the capacitance of vdet

## What failed

With 47 fF of cap_cmim on each of vdet and vtap, the comparator's clock edge
kicked vdet by -36 mV and vtap by -20 mV, so the comparator saw a 16 mV
differential kick at the moment it decided. The trip point moved by about
0.5 dB from the level where vdet equals vtap.

## Cause

The switch tree is part of vtap's capacitance at the time scale of the kick.
With 2 um switches in the lower levels and 6 um in the upper ones the tree
added 50 to 60 fF: vtap measured 115 fF at 3 GHz against 58 fF on vdet.

## Fix

- Smaller switches: 0.7 um in the two lower levels, 1 um and 2 um above (this
  also speeds up the DAC, see detector-dac-settling.md).
- C4 on vtap is sized with the tree in place, from an .ac run at 3 GHz:
  3.3 um square on vtap against 4.5 um on vdet gives 45 fF and 43 fF.
- The remaining differential kick within the decision window is below 1 mV
  (see strongarm-kickback.md).

## Runs
Schematic. The figures above come from ngspice decks run outside signoff while the cell was designed (2026-12-22); the final tt figures of bench/detcmp.sp were repeated by `make detcmp` on 2026-12-23.
