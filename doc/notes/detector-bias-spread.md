# Detector gain spread over the corners

## What failed

The first bias ran R1 from vdd into a stack of two diodes (M1 for the cascode
gate, M2 for the square-law pair). A short deck of the detector alone, with
the decision timing of the logic, gave vdet at the end of a decide clock for
a 63 mV tone at rx of 73 mV at ss_cold and 241 mV at ff_cold (134 mV at tt).
Across the corners and the tone range (39.6 to 100 mV at rx) vdet moved by
more than 16 dB, and at ff_cold the top of that range saturated M9.

## Cause

- Two gate-source voltages below a 1.08 V supply leave little across R1 in
  the cold, so the bias branch fell to 1.1 uA at ss_cold and rose to 5.3 uA
  at ff_cold (3.7 uA at tt).
- rhigh moves by 25 % over its corners, in the same direction as the
  transistors at ff_cold.
- In weak inversion the detected current per unit of bias grows in the cold,
  because the tone is a larger fraction of n kT/q.

## Fix

- One diode (M2) under R1 and R2, with ncn taken between them about 0.3 V
  above nb for the cascodes. The bias then follows vdd minus one
  gate-source voltage.
- M2 at half the width of M3, so the bias branch costs 2.2 uA at tt, and the
  bias and the pair are switched off together by MB0 when cal_en is low.
- C3 sized so that the strongest tone at ff_cold stays below the top taps.

With this bias and C3 at 6.5 um square, vdet at the decision was:

| Corner | 39.6 mV | 63 mV | 100 mV |
|---|---|---|---|
| tt | 29.3 mV | 80.8 mV | 216 mV |
| ss_hot | 15.1 mV | 46.2 mV | 130 mV |
| ss_cold | 22.2 mV | 58.2 mV | 172 mV |
| ff_cold | 59.4 mV | 154 mV | 392 mV |

The range that the string must hold is 15.1 to 392 mV, 14.1 dB, against
17.5 dB between tap 3 and tap 124. C3 was then raised to 7.9 um square, which
scales vdet by about 0.7 and centres that range on the string.

## Where it stands

The rhigh spread is still in the bias. A bias from an rppd resistor (10 %
spread) would narrow the range by about 1.5 dB, at about 1 mm of 0.5 um
wide rppd, and was not tried.

## Runs
Schematic. The table comes from ngspice decks run outside signoff while the
cell was designed with 1.5 ps steps.
