# The transmit arm settled in 49 ns at ss_cold on the RF cards

## What failed
With every RF device on the kit's RF card, the settle bench gave 49.0 ns at
ss_cold against the 50 ns limit (35.0 ns at tt), where the plain cards had
given 40 ns. The slow direction was the transmit path after tx_en rises
(`signoff sim` of the settle bench, 2026-12-23, schematic).

## Cause
A run of the same deck with the level shifter's outputs saved showed that
the transmit arm waited on its state lines, not on its resonators. The arm
state lines carry both stacks' gates behind 2 kohm and the acg bias of both
cells (3 pF each behind 2 kohm). The level shifter's output buffers, 8 um and
4 um hv devices driven straight from the latch, needed about 60 ns to pull
the gate line down to vdd and about 90 ns to bring the acg bias to within
5 % of vddh at ss_cold.

A first attempt lowered the stack's mid-node bias resistor from 20 kohm to
2 kohm, on the guess that the mid node's junctions charged slowly. It gave
51.0 ns and was taken back.

## Fix
The output buffers are four times wider (32 um and 16 um), and two small hv
inverters between the latch and the buffers keep the latch nodes light. The
same run gives 41.0 ns at ss_cold.
