# Comparator current over its share after the clock gate was added

## What failed

With the clock gate in place and the first stage unchanged, the comparator
drew 11.3 uA at tt from its own supply, one decision per 8 ns dwell, against
a share of 6 uA.

## Cause

We split the cell's supply into three in a copy of the netlist (gate,
first stage, output latch) and integrated the charge of each over a dwell:

- The first stage took about 30 fC per decision. Tail, p1, p2 and the
  winning x node charge to vdd at every decision and are discharged at reset.
- The clock gate took 37 fC. The NAND that makes clkb and the latch behind it
  were sized like the former clock inverter (1 um), and clkn charged C1 and
  C2 (3.6 fF each) at every gated edge.
- The output path took 11 fC, mostly in the y inverters while x1 or x2 rose
  slowly through mid-rail.

## Fix

- C1 and C2 shrink with the input pair, to 1.35 um square. They were
  removed at first, which the string's settling could not afford (see
  strongarm-kickback.md).
- Gate latch and en logic at 0.3 um PMOS and 0.2 um NMOS, NAND at 0.5 um and
  0.6 um.
- Input pair 3 um in two fingers, tail 0.8 um, reset switches 0.3 um, y
  inverters 0.3 um and 0.2 um, output latch 0.3 um.

## Where it stands

bench/detcmp.sp gives 8.7 uA at tt (ivdd_cmp_ua), still over the 6 uA share,
now that C1 and C2 are back (see strongarm-kickback.md). The next cuts are the
clkn inverter and the y inverters. The smaller pair raises the comparator's
input noise, which the decision budget already misses (see detector-noise.md).

## Runs
Schematic. The charges come from ngspice decks run outside signoff while the
cell was designed.
