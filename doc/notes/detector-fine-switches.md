# Fine switches of the threshold DAC kicked the string top

## What failed

- The first fine chain shorted each fine resistor with one NMOS switch, 24 um
  wide so that its resistance spread over the corners would move a step by
  well under 0.01 dB. On the carry from code 63 to 64 the three switches
  opened together and pulled the string top from 0.40 V to -0.09 V. vtap was
  still 5 to 8 steps low at the next decision (tt).
- A series gate resistor of 25 kohm on each switch slowed the edges but left
  the string top at 0.10 V, and the residue at 5.5 steps.
- With two switches per bit (one in series with the resistor, one across it),
  2 um wide and the second driven from a single inverter, the carry step
  moved from 0.124 dB at tt to 0.28 dB at ss_cold.

## Cause

- The channel and overlap charge of three 24 um switches lands on the string
  top and the chain nodes, which are held only through 20 kohm of string and
  fine resistance, and their own junctions slow the recovery.
- Driving one switch of a pair straight from thr and the other through an
  inverter lets the two edges separate, so their charges do not cancel.
- At ss_cold the switches have about 0.2 V of overdrive near 0.35 V. Their
  resistance then changes with the 80 mV that the chain voltage moves between
  fine codes 7 and 0, so the two switches of a pair no longer match and the
  carry takes the difference of all three pairs.

## Fix

- Two switches per bit, so a switch resistance is in series in both states.
- Both switches driven from the cell's own pair of 2 um / 1 um inverters (thb
  and thd), so one opens as the other closes.
- 12 um switches in two fingers, and MS widened from 1 um to 16 um. The
  carries are 0.119 to 0.147 dB over the four corners, against 0.119 to
  0.28 dB with 2 um switches. 16 um switches would narrow that further but
  doubled the residue of the carry from code 63 to 64.

## Where it stands

The carry from 63 to 64 still leaves 1.7 steps at tt (see
detector-dac-settling.md), mostly from the tree and the RC of vtap. The
switch width is a compromise between the carry step at ss_cold and that
residue.

## Runs
Schematic. Direct decks run outside signoff while the cell was sized: tap
tables from an operating point at every code at the four corners, and
settling with the code sequence 64-63-64-57-64-56-64 at tt for each variant
of the fine chain.
