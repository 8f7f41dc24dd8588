# StrongARM output latch gave the comparator memory

## What failed

The first comparator drove a cross-coupled NOR latch straight from the
regeneration nodes x1 and x2. With a constant input of +0.5 mV (4 kohm and
70 fF on each input, tt, 1.2 V, 27 C) the output toggled on every clock:
1, 0, 1, 0.

## Cause

The load that each NOR input puts on x1 or x2 depends on the state the latch
holds. The side whose NOR output has to change sees the Miller charge of that
gate while it regenerates, so the previous decision biased the next one by
more than 0.5 mV.

## Fix

x1 and x2 now drive minimum inverters, and the inverters drive a NAND latch.
Both inverters start every decision from the same state (x1 and x2 reset low),
so the load on x1 and x2 no longer follows the latch.

We checked it with a +0.1 mV, +0.1 mV, -0.1 mV, -0.1 mV input pattern: all
eight decisions were right, so history now moves the trip point by less than
0.1 mV.

## Runs
Schematic: ngspice decks of the first cut's comparator, run outside signoff
on 2026-12-22.
