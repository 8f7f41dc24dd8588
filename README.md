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

Every figure below comes from the extracted core: rx_cell and tx_cell from their layouts, with the fingers of each RF device merged and the cells' wiring resistance in the assembly, and the other blocks as schematics. The figures come from `.ci/run` on a clean clone of commit f7ae771 with an empty HOME (2026-12-23); the circuits, benches and logic have not changed since. Schematic figures of this circuit at every corner were not run this session; the schematic column gives the figures that exist and names their run. The corners are tt (1.2 V, 3.3 V, 27 C), ss_hot (1.08 V, 2.97 V, 85 C), ss_cold (1.08 V, 2.97 V, -40 C) and ff_cold (1.32 V, 3.63 V, -40 C).

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|---|
| Receive loss, 24 to 30 GHz, calibrated code | at most 5.0 dB | 3.40 dB (a) | 4.15 dB | not measured at ss_hot, ss_cold, ff_cold (b) | met at tt, open |
| Receive loss, stretch | at most 4.0 dB | 3.40 dB (a) | 4.15 dB | (b) | missed at tt |
| Isolation, antenna to receive port, transmit state | at least 20 dB | 37.0 dB (a) | 35.0 dB | (b) | met at tt, open |
| Antenna return loss, both states (stretch) | at least 10 dB | 6.7 dB (a) | 6.8 dB | (b) | missed |
| Transmit input P1dB at 27 GHz, ss_hot | at least 10 dBm | | | above 28 dBm (bound; no 1 dB drop inside the steps) | not measured, listed |
| hv stress at 14 dBm, transmit (project row) | at most 3.63 V | | | 3.09 V (ff_cold) | met |
| Control edge to envelope within 0.5 dB | at most 50 ns | 35.0 ns (c) | 24.7 ns | 34.6 ns (ss_hot); not measured at ss_cold (d) | met at three corners, open |
| Calibrated code against the least-loss code | at most 1 | | 0 (both 0) | (b) | met at tt, open |
| The same under four fixed mismatch seeds, tt | at most 1 | | 0 in every sample | | met |
| Centre-frequency error at the reset code | reported | | -735 MHz | (b) | |
| Centre-frequency error at the calibrated code | reported | | +1112 MHz | (b) | |
| Current from both rails during calibration, tt | at most 120 uA | | 189 uA (49 uA analog, 140 uA logic estimate) | | missed, listed |
| 27 GHz receive loss after its own calibration, whole circuit, tt | at most 5.0 dB | | 3.82 dB | | met |
| The same at every corner | at most 5.0 dB | | 3.82 dB | (b) | met at tt, open |
| Model against transistors; logic bench, reset test and flow | | | | | not built, listed |

(a) Receive-state .sp of the schematic with the RF cards before the cells were drawn, with the calibrate bench's fixture, at code 4 (isolation at code 3), 2026-12-23. (b) At ss_hot and ss_cold the calibration ends with err: a code that reached the peak tap fails its own re-check at the same tap, because vtap still lags the last threshold change by up to 0.7 of a step (detector_repeatability in signoff/pending). At ff_cold the bench stops reading its logic record, where two rows print the same time. (c) `signoff sim` of the settle bench at tt on the schematic with the RF cards, 2026-12-23. (d) ngspice stops the extracted switch 1.9 ps into the transient (timestep too small); see doc/notes/transient-step.md.

The calibration at tt, same run:

| Figure | Value |
|---|---|
| Least-loss code and calibrated code | 0 and 0 |
| 27 GHz loss against code | 3.61, 3.64, 3.68, 3.76, 3.85, 3.99, 4.18, 4.40 dB for codes 0 to 7 |
| Calibration contrast (calibrate.contrast_db) | 0.156 dB |
| Peak tap | 82 of 127 |
| Calibration time, busy to done | 296 ns |
| Current during calibration, by part | vdd 37.7 uA, vddh 6.8 uA, vthr 4.4 uA, logic 140.2 uA (estimate from a Yosys mapping, 36.2 uA of it in the clock network) |
| Current after done (idle window 14 to 34 ns after done) | 12.7 uA, with the logic's estimate; the switch's idle budget is 5 uA |
| Transmit loss, 24 to 30 GHz | 7.6 dB at most (no row) |

Other figures:

| Figure | Value | Run |
|---|---|---|
| Transmit power rating: input power at which the first hv device reaches 3.63 V | 19.4 dBm at ff_cold, 22.1 dBm at ss_hot | p1db bench, same clean-clone run |
| Peak hv voltages at 14 dBm, ff_cold | 3.07 V gate-source, 3.09 V gate-drain, 1.69 V drain-source, 4.88 V drain-body | p1db bench, same run |
| Wiring resistance inside the drawn cells | rx_cell: RF 0.267, acg 0.197, ground 0.268 ohm; tx_cell: RF 0.219, mid 0.285, acg 0.166, ground 0.273 ohm | `make layouts` (layout scripts, squares and vias at typical sheet resistance) |
| Cell areas | rx_cell 5326 um2, tx_cell 7626 um2 | `make layouts` |
| Off-state Q of the cell at 27 GHz, code 4 | rx_cell 32.6 at tt, 24.4 at ss_hot; tx_cell 17.3 and 14.1 (Magic's own extraction, finger by finger) | signoff/rx_cell.toml and tx_cell.toml, same run |
| CPU time and peak memory of one calibrate run, tt | about 28 minutes and 377 MB | `signoff sim` of calibrate at tt on the extracted core with the first cut's detector, 2026-12-23; with the present detector one run took about 45 minutes in the clean-clone run, with eight runs sharing the machine |
| Detector and comparator at tt | DAC steps 0.144 to 0.146 dB over 18.4 dB; string 4.37 uA from vthr; detector 14.6 uA; comparator 8.7 uA; rx load 0.044 dB; no wrong decision at one third of a step after large steps; repeatability sum 3.17 mV against 0.68 mV | `signoff sim signoff/zaptrel.toml detcmp --corner tt`, 2026-12-23, schematic |
| CI wall time | 61 minutes on 8 cores, with other runs sharing the machine; that run ended SIGNOFF FAIL because signoff/pending still lacked the rows that the run reported open, and .ci/run stopped at that line; the pending list was then completed from its report and .ci/run mended to print the list and the time after a failing run | `.ci/run` on the clean clone above |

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
