# StrongARM kickback stored on vdet

## What failed

Every clock edge of the PMOS-input StrongARM moved a floating 70 fF input by
about 48 mV: up when clk rises (tail and p nodes charge), down when clk falls
(p nodes reset to vss). vtap recovers through the DAC, but vdet is the
integrator and keeps the charge. While the comparator fired on every clock,
the falling edge came in the middle of the integration and left a static step
of about -48 mV on vdet, a third of the signal.

## Cause

The input pair couples the tail and drain swings into its gates through Cgs
and Cgd, and nothing cancels that charge.

## First fix

C1 and C2 (cap_cmim, 3.6 fF) from a slow inverted clock (clkn) to each input
carried the opposite charge, and left a differential kick below 1 mV inside
the decision window.

## Present fix

The clock gate now passes only the edge that ends a decide clock, so the
comparator's clock rises at the decision and falls 2 ns later, in the settle
clock, while vdet is held in reset. No edge falls inside an integration any
more, so we first removed C1, C2 and clkn to save their charge (see
strongarm-gate-current.md). With the string at 90 kohm that was wrong:
without them each gated edge moved vtap by +26 mV and -32 mV, and vtap was
still 0.2 mV (an eighth of a step) from its level 6 ns after the falling edge.

- C1 and C2 are back, at 1.35 um square for the 3 um input pair, driven by
  the slow clkn from the gated clock. vtap then stays within 1.5 mV of its
  level through the rising edge, and returns to within 0.02 mV before the
  next decision.
- The falling edge still gives a short dip on vtap (clkn and the p nodes do
  not line up exactly), which coincides with the code change and recovers
  with the string.
- vdet and vtap carry matched capacitance at 3 GHz (105 fF each, see
  detector-vtap-capacitance.md), so what remains of the rising kick is
  common mode.
- The input PMOS pair's gate capacitance depends on where the tail floats in
  reset, which follows the lower input. vdet's capacitance, and with it the
  detector gain, therefore moves a little with vtap. In the bench's trip
  runs vdet came out 1.5 % above the value predicted from a run at code 64
  once vtap sat at the trip level, 14 mV higher. The bench finds the trip at
  the code it tests for this reason.

## Runs
Schematic. bench/detcmp.sp prints kick_residue_mv, the spread of vtap over
the decisions of its repeat run.
