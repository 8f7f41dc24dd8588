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

## 7-bit string

The 128-tap string kept the 0.145 dB design step, with segments from 39 ohm
at the bottom to 2.6 kohm at the top, each at the narrowest width (0.5, 1,
2, 4 or 8 um) that kept it at least 1 um long. Its steps were 0.144 to 0.146
dB at tt and 0.143 to 0.149 dB at ff_cold (-40 C, bcs resistors).

The segmented DAC that replaced it has 16 coarse segments of 0.66 to 19.7
kohm, each the narrowest of 0.5, 1 or 2 um whose heads stay under 6 % of it,
so the head coefficient hardly moves the coarse ratio in the cold. Its steps
are 0.119 to 0.147 dB over tt, ss_hot, ss_cold and ff_cold (detector-dac-settling.md).

## Runs
Schematic. The 6-bit figures come from ngspice decks run outside signoff. The
128-tap figures are dac_step_min_db and dac_step_max_db of `signoff sim
signoff/zaptrel.toml detcmp --corner tt --out build/detector/signoff-detcmp`
and of the same command with `--corner ff_cold --out
build/detector/signoff-detcmp-ff_cold`. The segmented DAC's figures come from
an operating point at every code and corner, run outside signoff.
