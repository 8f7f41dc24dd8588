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

- Smaller switches: 0.7 um in the two lower levels, 1 um and 2 um above in
  the 6-bit tree, 0.5 um at every level in the 7-bit tree.
- C4 on vtap is sized with the tree in place, from an .ac run at 3 GHz with
  the comparator attached and in reset. With C3 at 7.9 um square on vdet
  and C4 at 7.8 um on vtap, vdet measures 105.6 fF and vtap 105.2 fF (tt,
  code 64).
- C3 grew from 4.5 um to 7.9 um when the string went to 7 bits, to place the
  detected range on the string (see detector-bias-spread.md), and C4 grew
  with it.
- The segmented DAC's 16-tap tree of 1 um switches carries less than the
  128-tap tree did, so C4 is 7.55 um square. vtap measures 107 fF against
  105.8 fF on vdet at 3 GHz (extrapolated from 107.1 fF at 7.6 um).

## Runs
Schematic. The capacitances come from .ac decks run outside signoff while
the cell was designed, with the comparator attached.
