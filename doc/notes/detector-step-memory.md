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

The difference fell to 0.35 % (0.5 mV at 150 mV, 70 mV tone, tt). The repeat
run at tt (eight decisions at +1/3 and eight at -1/3 step, each after a +4 dB
or -6 dB step) has no wrong decision. The remaining 0.35 % is about a third of
the margin at 1/3 step and adds to the noise in the decision budget.

## Runs
Schematic. The figures above come from ngspice decks run outside signoff while the cell was designed (2026-12-22); the final tt figures of bench/detcmp.sp were repeated by `make detcmp` on 2026-12-23.
