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

Every figure below comes from the extracted core: rx_cell and tx_cell from their layouts, with the fingers of each RF device merged and the cells' wiring resistance in the assembly, and the other blocks as schematics. The figures come from `.ci/run` on a clean clone of commit 248dd22 with an empty HOME (2026-12-23), which ended SIGNOFF OPEN for zaptrel and SIGNOFF PASS for rx_cell and tx_cell. The calibrate figures of that run repeat those of `signoff sim signoff/zaptrel.toml calibrate --corner tt,ss_hot,ss_cold,ff_cold --samples 0` and `--corner tt --samples 4` on the same design, whose folders were read for the tables below. The later commits change documents only. Schematic figures of this circuit at every corner were not run this session. The corners are tt (1.2 V, 3.3 V, 27 C), ss_hot (1.08 V, 2.97 V, 85 C), ss_cold (1.08 V, 2.97 V, -40 C) and ff_cold (1.32 V, 3.63 V, -40 C).

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|---|
| Receive loss, 24 to 30 GHz, calibrated code | at most 5.0 dB | 3.40 dB (a) | not measured (b); 4.15 dB in the two tt samples that calibrate | 4.25 dB (ff_cold) | met at three corners, open at tt |
| Receive loss, stretch | at most 4.0 dB | 3.40 dB (a) | (b) | 4.25 dB (ff_cold) | missed |
| Isolation, antenna to receive port, transmit state | at least 20 dB | 37.0 dB (a) | (b); 35.0 dB in the samples | 30.4 dB (ss_hot) | met at three corners, open at tt |
| Antenna return loss, both states (stretch) | at least 10 dB | 6.7 dB (a) | (b) | 5.8 dB (ss_cold) | missed |
| Transmit input P1dB at 27 GHz, ss_hot | at least 10 dBm | | | above 28 dBm (bound; no 1 dB drop inside the steps, nor up to 34 dBm in a longer run) | not measured, listed |
| hv stress at 14 dBm, transmit (project row) | at most 3.63 V | | | 3.09 V (ff_cold) | met |
| Control edge to envelope within 0.5 dB | at most 50 ns | 35.0 ns (c) | 33.6 ns | 42.6 ns (ss_hot); 38.0 ns at ss_cold, 22.5 ns at ff_cold | met |
| Calibrated code against the least-loss code | at most 1 | | (b) | 1 (ff_cold: code 1 for 0); 0 at ss_hot and ss_cold | met at three corners, open at tt |
| The same under four fixed mismatch seeds, tt | at most 1 | | 0 in samples 2 and 4; samples 1 and 3 end with err (b) | | missed, listed |
| Centre-frequency error at the reset code | reported | | (b) | -1624 MHz (ss_hot), +233 MHz (ff_cold) | |
| Centre-frequency error at the calibrated code | reported | | (b) | +412 MHz (ss_hot), +1467 MHz (ff_cold) | |
| Current from both rails during calibration, tt | at most 120 uA | | (b); 161 and 165 uA in the samples | 154 to 163 uA at the other corners | missed, listed |
| 27 GHz receive loss after its own calibration, whole circuit, tt | at most 5.0 dB | | (b); 3.81 dB in the samples | | open |
| The same at every corner | at most 5.0 dB | | (b) | 3.95 dB (ss_hot) | met at three corners, open at tt |
| Model against transistors; logic bench, reset test and flow | | | | | not built, listed |

(a) Receive-state .sp of the schematic with the RF cards before the cells were drawn, with the calibrate bench's fixture, at code 4 (isolation at code 3), 2026-12-23. (b) At tt, and in mismatch samples 1 and 3, the calibration ends with err on an empty window: the code that set the peak tap fails its own re-check at that tap, because the detector's decision noise is about 0.6 of a step rms (doc/notes/search-decision-noise.md). The 128-tap detector calibrated at tt and in every tt sample, and failed at the other three corners. (c) `signoff sim` of the settle bench at tt on the schematic with the RF cards, 2026-12-23.

The calibrations that ended without err:

| Figure | ss_hot | ss_cold | ff_cold | tt sample 2 | tt sample 4 |
|---|---|---|---|---|---|
| Least-loss and calibrated code | 0, 0 | 0, 0 | 0, 1 | 0, 0 | 0, 0 |
| Calibration contrast (contrast_db) | 0.342 dB | 0.269 dB | 0.071 dB | 0.159 dB | 0.157 dB |
| Peak tap | 53 | 64 | 88 | 81 | 48 |
| Calibration time, busy to done | 336 ns | 304 ns | 320 ns | 320 ns | 288 ns |
| Current during calibration: vdd, vddh, vthr | 29.3, 3.7, 3.5 uA | 26.7, 3.6, 3.5 uA | 46.3, 4.0, 4.4 uA | 37.8, 3.8, 3.9 uA | 35.5, 4.0, 3.9 uA |
| Logic estimate (Yosys mapping, this run's activity) | 117.2 uA | 121.8 uA | 108.3 uA | 115.5 uA | 121.3 uA |
| Total | 153.8 uA | 155.6 uA | 162.9 uA | 160.9 uA | 164.7 uA |
| Current after done (14 to 34 ns after done) | 8.8 uA | 7.9 uA | 21.8 uA | 5.4 uA | 5.8 uA |

Other figures:

| Figure | Value | Run |
|---|---|---|
| Transmit power rating: input power at which the first hv device reaches 3.63 V | 19.4 dBm at ff_cold, 22.1 dBm at ss_hot | p1db bench, clean-clone run of 248dd22 |
| Peak hv voltages at 14 dBm, ff_cold | 3.07 V gate-source, 3.09 V gate-drain, 1.69 V drain-source, 4.88 V drain-body | p1db bench, same run |
| CI wall time | 1891 s (31.5 minutes) on 8 cores, of which 1612 s in the switch's benches; not measured on 2 cores | `.ci/run` on the clean clone above |
| Wiring resistance inside the drawn cells | rx_cell: RF 0.267, acg 0.197, ground 0.268 ohm; tx_cell: RF 0.219, mid 0.285, acg 0.166, ground 0.273 ohm | `make layouts` (layout scripts, squares and vias at typical sheet resistance) |
| Cell areas | rx_cell 5326 um2, tx_cell 7626 um2 | `make layouts` |
| Off-state Q of the cell at 27 GHz, code 4 | rx_cell 32.6 at tt, 24.4 at ss_hot; tx_cell 17.3 and 14.1 (Magic's own extraction, finger by finger) | signoff/rx_cell.toml and tx_cell.toml, clean-clone run of 248dd22 |
| CPU time of a calibration transient | a 20 ns transient of the whole switch takes 32 s with the segmented DAC against 74 s with the 128-tap one; one calibrate run took about 25 minutes with nine sharing the machine | ngspice analysis time of a deck taken from a calibrate run folder; the `signoff sim` runs above |
| Peak memory of one calibrate run, tt | 377 MB | `signoff sim` of calibrate at tt with the first cut's detector, 2026-12-23 (not measured again) |
| Detector and comparator at tt | DAC steps 0.119 to 0.147 dB over 16.7 dB at every corner; string at most 4.87 uA from vthr; detector 14.6 uA; comparator 8.7 uA; no wrong decision in the repeat run; noise estimate 1.08 mV against a third of a step of 0.57 mV at the trip tap | `make detcmp`, 2026-12-23, schematic; the step table from an operating point of every code at the four corners |
| Crossings (`make crossings`) | settle 28.6 ns (ss -40 C, fast passives), 41.4 ns (ff 85 C, low supplies), 40.0 ns (ss -40 C, vdd 1.08 V against vddh 3.63 V); p1db at ff 85 C: rating 22.0 dBm, no compression to 28 dBm; p1db at both ss -40 C crossings stopped in its first picoseconds (before the deck took chgtol 1e-15, not run again) | `make crossings`, 2026-12-23 |
| Power-up with a rail at 0 V, antenna to tx isolation | 35.8 dB with vdd at 0 V; 9.1 dB with vddh at 0 V, against 20 dB (doc/notes/vddh-missing.md) | rail_missing bench of crossing/crossing.toml |
| Not run | make cal-mismatch, make cal-tone, make cal-tx-fall | listed in signoff/pending |

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`). It runs the benches named in signoff/zaptrel.toml at every corner and mismatch sample and holds each figure to the specification's limits, which signoff/zaptrel.limits.toml holds unchanged. signoff/rx_cell.toml and signoff/tx_cell.toml check the drawn cells (DRC, LVS, one row on each cell alone, the planted layout fault). Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists every row, cell and fault not built yet.

## Commands

On a fresh machine with the tools of this workplace (ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenSTA, signoff and the IHP SG13G2 kit under `$PDK_ROOT`):

```
make main       # builds everything, then runs the calibrated switch at tt
make test       # Icarus test of the logic, Tcl measurement tests, scikit-rf peer checks
make detcmp     # detector and comparator repeatability at tt (about 5 minutes)
make cal-tone   # calibrate at tt with the tone at -13 and -7 dBm
make cal-mismatch  # calibrate under four mismatch seeds at ss_hot and ff_cold
make crossings  # settle, p1db and the rail-missing case at the crossings of crossing/crossing.toml
make cal-tx-fall  # calibrate at tt with tx_en high through reset, falling at 120 ns
make pictures   # the layout pictures in doc/
make logic-bench   # the logic's self-checking bench and reset test through signoff
make model-sparams    # Touchstone files of the model in both states, every code and corner
make model-cal-sweep  # the model's loss per code and the code picked over tone level and vthr
make plots      # the datasheet plots in doc/plots/ from a whole run's folders
make touchstone # Touchstone files of the calibrated switch per corner, read back by scikit-rf
```

`make main` prints every figure of the calibrate bench at tt and a line for each row it judges there, and it exits non-zero while any of those rows is missed or not measured (at present cal_current and the stretch rows).

`.ci/run` installs the system packages, runs `make test`, then `signoff run` whole on signoff/rx_cell.toml, signoff/tx_cell.toml and signoff/zaptrel.toml, and prints signoff/pending.

scikit-rf is installed from PyPI into build/venv for the peer check only.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: rx_cell, tx_cell, lshift, bankrail, rxdrv, detector, strongarm |
| spice/ | zaptrel.spice, the assembly with the lumped inductors, inverters and the drawn cells' wiring resistance |
| layout/ | Magic scripts of rx_cell and tx_cell, the finger merge of their extraction, the picture script |
| rtl/ | zaptrel_cal.sv and its clock gates |
| tb/ | Icarus test of zaptrel_cal, the self-checking logic bench and its path model, the reset test |
| model/ | Verilog-A shunt and bank elements, the model's cells, parameter extraction |
| flow/ | the OpenROAD flow script, its configuration and SDC for zaptrel_cal |
| bench/ | calibrate, p1db, settle, model, logic and flow benches, the d_cosim wrapper, the detector and comparator bench, the cells' off-state decks |
| meas/ | Tcl measurements (package zaptrel::meas) and the logic current estimate |
| signoff/ | configurations, locked limits, pending list |
| crossing/ | corners at the crossings of the specification's ranges, run outside CI |
| tests/ | tcltest files, test decks, planted faults, scikit-rf peer check |
| doc/ | datasheet and its plots (doc/plots.py), design review, design notes, layout pictures |
