# A large tone step carried over into the next decision

## What failed

With code 32 held and the tone stepping +4 dB and -6 dB between test slots,
vdet at the same test tone differed by 4.4 % depending on whether the slot
before was the loud or the quiet one (5.4 mV at 125 mV, tt). A third of a step
is 1.16 %, so the decision at +-1/3 step depended on history.

## Cause

- The mirror (4 um / 0.5 um, 45 kohm degeneration) had a pole near 110 MHz.
  At +4 dB its diode node na fell to 0.17 V and took about 4 ns to recover.
- The RF gate's mean charge depends on the tone amplitude because its gate
  capacitance is non-linear. After a step that charge flows through R3 into
  the shared gate bias. The bias was filtered by 118 kohm and 180 fF, so it
  moved by 1.6 mV and recovered over 20 ns. A common shift of the gate bias
  changes the detected current by its ratio to n Vt, about 4 %.

## Fix

- Mirror at 2 um / 0.26 um with 22 kohm: its pole is near 350 MHz and na
  settles inside the reset clock.
- No filter resistor on the gate bias. The bias diode M2 is the same device as
  M3 and M4 and runs at 4.4 uA, and C1 (1 pF) on nb takes the charge from the
  RF gate, so nb moves by about 0.2 mV instead.

The difference fell to 0.35 % (0.5 mV at 150 mV, 70 mV tone, tt), with no
wrong decision in the first cut's repeat run.

## Where it stands

cal_en now switches the bias off between calibrations, and nb must charge
again within the 64 ns hold-off. M2 is half the width of M3 and runs at
2.2 uA, and C1 is 100 fF (8.2 um square). After cal_en rises, vdet at the
decision is within 1.3 % of its final value after 42 ns, 0.15 % after 50 ns
and 0.01 % after 58 ns (tt, 63 mV tone); with 1 pF it would take several hundred ns.

The smaller C1 lets nb move more after a tone step. The repeat run of
bench/detcmp.sp prints memory_mv, the spread of vdet - vtap at the decision
between a test level that follows +4 dB and the same level after -6 dB:
0.62 mV at 57 mV (1.1 %), nearly a third of a step, where the first cut had
0.35 %. No decision of that run was wrong. A way out is a bias that stays on at a few hundred nA outside a
calibration and keeps nb charged, which the 5 uA idle budget allows.

## Runs
Schematic. The first-cut figures come from ngspice decks run outside signoff. The start-up figures come from a deck of the same kind with cal_en rising at the start of the run; memory_mv from `signoff sim signoff/zaptrel.toml detcmp --corner tt --out build/detector/signoff-detcmp`.
