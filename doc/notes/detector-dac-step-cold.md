# DAC steps above 0.15 dB at -40 C

## What failed

With taps drawn for 0.148 dB steps, the short corner runs gave a largest step
of 0.1516 dB at -40 C (ss 1.08 V and ff 1.32 V), above the 0.15 dB limit. At
tt the steps were 0.147 to 0.149 dB.

## Cause

The kit's rppd model gives the contact heads a temperature coefficient of
-950 ppm/K and the body +170 ppm/K. The short segments near the bottom of the
string are up to 31 % head, so in the cold they grow against the long bottom
resistor and the lowest steps widen by about 2 %.

## Fix

The taps are drawn for 0.145 dB. The steps are 0.144 to 0.146 dB at tt, and
the same head model gives 0.148 dB at most at -40 C. The span falls from 9.3 dB
to 9.1 dB of vtap.

## Runs
Schematic. The figures above come from ngspice decks run outside signoff while the cell was designed (2026-12-22); the final tt figures of bench/detcmp.sp were repeated by `make detcmp` on 2026-12-23.
