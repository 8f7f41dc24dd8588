# The transmit arm does not isolate with vddh absent

## What failed
The rail_missing bench of crossing/crossing.toml holds every logic input low
and sets one rail to 0 V. With vdd at 0 V the antenna to transmit port
isolation is 35.8 dB across the band, because the level shifter's clamp puts
the transmit gate line (ton) at vddh. With vddh at 0 V it is 9.1 dB against
20 dB (`signoff sim crossing/crossing.toml rail_missing --corner
tt_vdd_missing,tt_vddh_missing`, extracted arm cells, 2026-12-23).

## Cause
ton is driven from vddh, so it sits near 0 V and the hv shunt stacks are off.
Forcing ton to vdd through 100 ohm in a copy of that deck gave 22.2 dB, so a
gate line at 1.2 V would be enough.

## Attempt
An hv PMOS from vlo (vdd for the arm state shifter) to outb, gated by vddh,
was added to the level shifter. It lifted ton only to 0.50 V and drew 35 uA
from vdd. The drain junctions of the 32 um output PMOS and of every other hv
PMOS on the line sit in wells tied to vddh, so with vddh held at 0 V they
clamp ton one diode drop above it. The PMOS was taken out again.

## Where it stands
The case stays listed. A mend needs the wells of the gate line's PMOS devices
on a rail of their own that follows the higher of vdd and vddh, which moves
the output stage and its stress readout, and was not built.
