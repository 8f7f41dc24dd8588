# Reset cleared vdet while the comparator was still deciding

## What failed

rst reaches the detector about 0.2 ns after the clock edge that fires the
comparator (the logic's clock-to-output delay in the bench). With the reset
switch driven straight from rst, vdet fell by 100 mV within 50 ps of rst,
while x1 and x2 of the comparator were only 50 mV apart. For an input near the
threshold the collapsing vdet could still pull the decision.

## Cause

Nothing in the detector holds vdet after the integration ends: the reset
switch (1 um) discharges the 58 fF integrator in about 0.1 ns.

## Fix

The reset switch M10 is driven through R5 (85 kohm) and C5 (10 fF): its gate
passes threshold about 0.3 ns after rst rises, so vdet keeps integrating until
the comparator has decided. M11, driven from an inverted rst, pulls the gate
down at once when rst falls, so the integration still starts with rst. The
reset still completes inside the 4 ns reset clock. Before each integration
vdet sits at the folded current times the switch resistance (4 mV for a 70 mV
tone), and a +4 dB slot before it changes that by less than 0.1 mV.

M10 was later cut to 0.5 um, which halves the charge it leaves on vdet when it
turns off (see detector-static-offset.md).

## Runs
Schematic: ngspice decks of the first cut's detector and comparator, run
outside signoff on 2026-12-22.
