# Zaptrel

Zaptrel is a 24 to 30 GHz single-pole double-throw transmit/receive switch for the antenna port of a phased-array front end, built at transistor level on IHP SG13G2. Each arm is a second-order bandpass filter whose resonators are the off-state shunt transistors of that arm, tuned out by shunt inductors, with capacitive J-inverters between them. The arm whose shunts are on shorts its first resonator, and the inverter to the antenna junction turns that short into an open. A 3-bit capacitor bank on every resonator, set by a start-up calibration in SystemVerilog, retunes both filters as Coff and the MIM capacitance move with process and temperature.

## Block diagram

```
                              ant
                               |
               LJ (to vss) ----+---- C01r ---+--- C12r ---+--- C23r --- rx ---+--- detector --- strongarm --- det
                               |             |            |                   |        ^ thr[6:0], vthr, det_rst, cal_en
                             C01t          rx_cell      rx_cell               |
                               |          + LR1        + LR2, CfR2           50 ohm
                             tx_cell
                             + LT1
                               |
                             C12t
                               |
                             tx_cell --- C23t --- tx
                             + LT2

  tx_en, code_rx[2:0], code_tx[2:0] --> rxdrv (1.2 V) --> rx_cell gates, acg bias, receive bank, transmit bank pull-ups
  tx_en                             --> lshift (3.3 V) --> tx_cell gates (resting at vdd when off), acg bias
  code_tx[2:0]                      --> lshift x3, high level from bankrail --> transmit bank
  zaptrel_cal (SystemVerilog): clk, rst_n, start, tx_en, det --> code_rx, code_tx, thr, det_rst, cal_en, busy, done, err
```

rx_cell and tx_cell are drawn (layout/), and every bench simulates their extraction.

## Ports of the analog top (spice/zaptrel.spice)

| Port | Dir | Domain | Function |
|---|---|---|---|
| ant, rx, tx | RF | 50 ohm | antenna, receive and transmit ports, DC at 0 V |
| tx_en | in | 1.2 V | 1 selects transmit: transmit arm through, receive arm isolating |
| code_rx0..2 | in | 1.2 V | receive bank code |
| code_tx0..2 | in | 1.2 V | transmit bank code |
| thr0..6 | in | 1.2 V | threshold DAC code |
| det_rst | in | 1.2 V | 1 holds the detector's integrator in reset (settle clock) |
| cal_en | in | 1.2 V | 1 powers the detector, the threshold string and the comparator |
| clk | in | 1.2 V | 250 MHz clock; the comparator decides on the edge that ends a decide clock |
| vthr | in | analog | threshold reference |
| det | out | 1.2 V | comparator decision, 1 when the detected power exceeds the threshold, held for a dwell |
| vdd, vddh, vss | supply | | 1.2 V, 3.3 V, ground |

## Results

@RESULTS@

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`). It runs the benches named in signoff/zaptrel.toml at every corner and mismatch sample and holds each figure to the specification's limits, which signoff/zaptrel.limits.toml holds unchanged. signoff/rx_cell.toml and signoff/tx_cell.toml check the drawn cells (DRC, LVS, one row on each cell alone, the planted layout fault). Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists every row, cell and fault not built yet.

## Commands

On a fresh machine with the tools of this workplace (ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenSTA, signoff and the IHP SG13G2 kit under `$PDK_ROOT`):

```
make main       # builds everything, then runs the calibrated switch at tt
make test       # Icarus test of the logic, Tcl measurement tests, scikit-rf peer checks
make detcmp     # detector and comparator repeatability at tt (about 19 minutes)
make cal-tone   # calibrate at tt with the tone at -13 and -7 dBm
make cal-mismatch  # calibrate under four mismatch seeds at ss_hot and ff_cold
make crossings  # settle and p1db at the crossings of crossing/crossing.toml
make pictures   # the layout pictures in doc/
```

`make main` prints every figure of the calibrate bench at tt and a line for each row it judges there, and it exits non-zero while any of those rows is missed or not measured (cal_current is, see below).

`.ci/run` installs the system packages, runs `make test`, then `signoff run` whole on signoff/rx_cell.toml, signoff/tx_cell.toml and signoff/zaptrel.toml, and prints signoff/pending.

scikit-rf is installed from PyPI into build/venv for the peer check only.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: rx_cell, tx_cell, lshift, bankrail, rxdrv, detector, strongarm |
| spice/ | zaptrel.spice, the assembly with the lumped inductors, inverters and the drawn cells' wiring resistance |
| layout/ | Magic scripts of rx_cell and tx_cell, the finger merge of their extraction, the picture script |
| rtl/ | zaptrel_cal.sv and its clock gates |
| tb/ | Icarus test of zaptrel_cal |
| bench/ | calibrate, p1db and settle benches, the d_cosim wrapper, the detector and comparator bench, the cells' off-state decks |
| meas/ | Tcl measurements (package zaptrel::meas) and the logic current estimate |
| signoff/ | configurations, locked limits, pending list |
| crossing/ | corners at the crossings of the specification's ranges, run outside CI |
| tests/ | tcltest files, test decks, planted faults, scikit-rf peer check |
| doc/ | design review, design notes, layout pictures |
