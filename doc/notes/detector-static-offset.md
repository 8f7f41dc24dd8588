# vdet started each integration well below its reset level

## What failed

A fit of vdet at the decision against the square of the tone amplitude
(55 mV and 75 mV peak, tt) gave vdet = g a^2 - 34 mV with 58 fF on vdet. A
static offset does not hurt the bisection, but with taps in equal ratios it
shrinks the span that the DAC covers in detected power.

## Cause

- The reset switch (1 um) left its channel charge on vdet when it turned off:
  about -10 mV.
- The comparator's clock fall in the middle of the integration left about
  -20 mV, because the neutralising capacitors were a little small for the
  input level.

## Fix

- M10 at 0.5 um.
- C1 and C2 of the comparator at 1.55 um square instead of 1.45 um.

The fit now gives -25.5 mV with 45 fF on vdet, which is -19 mV scaled to the
old capacitance. At code 32 (138 mV) a DAC step of 0.145 dB is then 0.12 dB of
detected power, and the 63 steps cover 7.5 dB of detected power, not 9.1 dB.
The 7-bit string is placed from vdet measured at the decision at every
corner (see detector-bias-spread.md), so this offset is inside its span
figures. With the gated clock, the comparator's clock no longer falls inside
the integration, so the second cause above is gone.

## Runs
Schematic: ngspice decks of the first cut's detector, run outside signoff on
2026-12-22.
