# StrongARM kickback stored on vdet

## What failed

Every clock edge of the PMOS-input StrongARM moved a floating 70 fF input by
about 48 mV: up when clk rises (tail and p nodes charge), down when clk falls
(p nodes reset to vss). vtap recovers through the DAC, but vdet is the
integrator and keeps the charge. The falling edge comes in the middle of the
integration, so it left a static step of about -48 mV on vdet, a third of the
signal.

## Cause

The input pair (4 um in two fingers) couples the tail and drain swings into
its gates through Cgs and Cgd, and nothing cancels that charge.

## Fix

- C1 and C2 (cap_cmim) from an inverted clock to each input carry the opposite
  charge. Sized at 1.55 um square (3.6 fF), the net kick of the falling edge
  on a floating input is within a few mV near 0.12 V.
- The first version drove C1 and C2 from clkb, whose edge is much faster than
  the rise of tail and p. The two charges then arrived at different times:
  -43 mV at 150 ps into the decision, and -16 mV between a floating vdet and a
  resistive vtap, which moved the trip point by about 0.5 dB. C1 and C2 now
  have their own 0.5 um long inverter (clkn), whose edge lines up with the
  p nodes; the differential kick inside the decision window is below 1 mV.

The cancellation depends on the input level by about 6 mV per 90 mV of input,
so a static, level-dependent offset remains. It is the same for every decision
at a given code and only moves the threshold.

## Runs
Schematic. The figures above come from ngspice decks run outside signoff while the cell was designed (2026-12-22); the final tt figures of bench/detcmp.sp were repeated by `make detcmp` on 2026-12-23.
