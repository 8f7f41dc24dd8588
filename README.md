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
| vthr | in | analog | threshold reference, 0.40 V from a source of 200 ohm or less |
| det | out | 1.2 V | comparator decision, 1 when the detected power exceeds the threshold, held for a dwell |
| vdd, vddh, vss | supply | | 1.2 V, 3.3 V, ground |

## Results

Every figure below comes from the extracted core: rx_cell and tx_cell from their layouts, with the fingers of each RF device merged and the cells' wiring resistance in the assembly, and the other blocks as schematics. Unless a row names another run, the figures come from `.ci/run` on a clean clone of commit 41953f0 with an empty HOME (2026-12-23), which ended SIGNOFF PASS for rx_cell and tx_cell and SIGNOFF OPEN for zaptrel (open: cal_current, flow_setup and tx_p1db, as listed; the three planted faults caught). Later commits change documents and the text of signoff/pending only. Schematic figures of this circuit were not run. The corners are tt (1.2 V, 3.3 V, 27 C), ss_hot (1.08 V, 2.97 V, 85 C), ss_cold (1.08 V, 2.97 V, -40 C) and ff_cold (1.32 V, 3.63 V, -40 C). doc/datasheet.md has the same figures with the plots.

| Row | Limit | Schematic, tt | Extracted, tt | Extracted, worst corner | Status |
|---|---|---|---|---|---|
| Receive loss, 24 to 30 GHz, calibrated code | at most 5.0 dB | 3.40 dB (a) | 4.15 dB | 4.25 dB (ff_cold) | met |
| Receive loss, stretch | at most 4.0 dB | 3.40 dB (a) | 4.15 dB | 4.25 dB (ff_cold) | missed (stretch) |
| Isolation, antenna to receive port, transmit state | at least 20 dB | 37.0 dB (a) | 35.0 dB | 30.4 dB (ss_hot) | met |
| Antenna return loss, both states (stretch) | at least 10 dB | 6.7 dB (a) | 6.8 dB | 5.8 dB (ss_cold) | missed (stretch) |
| Transmit input P1dB at 27 GHz, ss_hot | at least 10 dBm | | | above 28 dBm (bound; no 1 dB drop inside the steps, nor up to 34 dBm in a longer run) | not measured, listed |
| hv stress at 14 dBm, transmit (project row) | at most 3.63 V | | | 3.09 V (ff_cold) | met |
| Control edge to envelope within 0.5 dB | at most 50 ns | 35.0 ns (b) | 33.6 ns | 42.6 ns (ss_hot); 38.0 ns at ss_cold, 22.5 ns at ff_cold | met |
| Calibrated code against the least-loss code | at most 1 | | 0 | 1 (ff_cold: code 1 for 0) | met |
| The same under four fixed mismatch seeds, tt | at most 1 | | 0, 0, 1, 0 | | met |
| Centre-frequency error at the reset code (midpoint of the frequencies 1 dB above the least loss) | reported | | -735 MHz | -1624 MHz (ss_hot) | |
| Centre-frequency error at the calibrated code | reported | | +1112 MHz | +1467 MHz (ff_cold) | |
| Current from both rails during calibration, tt | at most 120 uA | | 169.6 uA | | missed, listed |
| 27 GHz receive loss after its own calibration, whole circuit, tt | at most 5.0 dB | | 3.82 dB | | met |
| The same at every corner | at most 5.0 dB | | 3.82 dB | 3.95 dB (ss_hot) | met |
| Verilog-A model against transistors, 27 GHz receive loss at code 4 | at most 0.3 dB | | 0.153 dB | 0.249 dB (ss_hot) | met |
| Logic self-checking bench, failures | 0 | | 0 (216 calibrations, loss per code from the model at tt) | | met |
| Logic outputs unknown after reset | 0 | | 0 | | met |
| Routed logic, violations | 0 | | 0 | | met |
| Routed logic, setup slack, slow and fast corners, 5% derate | at least 0 ns | | +0.769 ns fast | -0.583 ns slow (1.08 V, 125 C) | missed, listed |
| Routed logic, hold slack | at least 0 ns | | 0.304 ns slow | 0.129 ns fast | met |

(a) Receive-state .sp of the schematic with the RF cards before the cells were drawn, with the calibrate bench's fixture, at code 4 (isolation at code 3), 2026-12-23. (b) `signoff sim` of the settle bench at tt on the schematic with the RF cards, 2026-12-23.

The calibrations of that run:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Least-loss and calibrated code | 0, 0 | 0, 0 | 0, 0 | 0, 1 |
| Calibration contrast (contrast_db) | 0.156 dB | 0.342 dB | 0.269 dB | 0.071 dB |
| Peak tap | 72 | 53 | 64 | 88 |
| Calibration time, busy to done | 264 ns | 304 ns | 272 ns | 304 ns |
| Current during calibration: vdd, vddh, vthr | 38.3, 4.2, 3.8 uA | 30.4, 4.0, 3.5 uA | 28.0, 3.8, 3.5 uA | 47.0, 4.1, 4.3 uA |
| Logic estimate (Yosys mapping, this run's activity) | 123.3 uA | 130.0 uA | 131.8 uA | 116.6 uA |
| Total | 169.6 uA | 167.9 uA | 167.1 uA | 172.1 uA |
| Current after done (14 to 34 ns after done) | 5.5 uA | 8.7 uA | 7.7 uA | 21.8 uA |

The four tt mismatch samples give code errors 0, 0, 1 and 0, peak taps 68, 81, 88 and 48, and 166.5 to 178.9 uA during calibration. Where a calibration ends on code 1, the current after done holds the tail of the transmit bank's code change on vddh (about 18 uA in that window, falling to 2.8 uA 100 ns after done). The logic's figure is the Yosys mapping's. The routed netlist of the flow, read by OpenSTA with its parasitics, gives 300.0 uA for the Icarus test's typical calibration against 112.0 uA from the mapping, almost all of it a clock tree of 36 buffers (doc/notes/flow-sequencer-latency.md), so the calibration's true current is higher still than the table shows.

Records outside CI (make targets), run from the working tree just before 41953f0, whose logic rounded an odd window down instead of toward the best code. A replay of each run's recorded logic inputs into both versions of the logic in Icarus gives the same code in all but three: ss_hot seed 2, ff_cold seed 4 and the -13 dBm tone end on code 1 instead of 0 with the present logic (windows of codes 0 and 1 whose last climbing code is 1), a code error of 1, still within the row:

| Run | Result |
|---|---|
| `make cal-tone` (tt, tone at -13 and -7 dBm) | both calibrate to code 0 (code error 0), peak taps 48 and 96, rx_tone_loss 3.815 and 3.816 dB, 175.9 and 163.6 uA |
| `make cal-tx-fall` (tt, tx_en high through reset, falling at 120 ns) | calibrates to code 0 (code error 0), 328 ns busy to done; 278.0 uA over busy, because busy covers the transmit-to-receive switch (vddh 101.8 uA) |
| `make cal-mismatch` (ss_hot and ff_cold, four seeds each) | ss_hot nominal and seeds 1 to 4: code error 0 every time, 155.0 to 169.7 uA; ff_cold nominal 1, seed 1 0, seed 2 1; ff_cold seed 3 stopped at 2.95 ps with timestep too small (its deck with chgtol 1e-15, run by hand, calibrated to code 1 without err); ff_cold seed 4 ended its calibration at code 0 without err (from its VCD) but gave no figures, because the RTL changed while it ran (doc/notes/cal-mismatch-ff-cold-start.md) |
| `make crossings` | settle 28.6 ns (ss -40 C, fast passives), 41.4 ns (ff 85 C, low supplies), 40.0 ns (ss -40 C, vdd 1.08 V against vddh 3.63 V); p1db at ff 85 C: rating 22.0 dBm, no compression to 28 dBm; p1db at both ss -40 C crossings stops at 1.5 ps with timestep too small, also with chgtol 1e-15; detcmp at ff 85 C: no wrong decision, noise estimate 1.07 mV against a third of a step of 0.47 mV; detcmp at both ss -40 C crossings withholds its figures, because its stair check fails |
| rail_missing bench of crossing/crossing.toml | antenna to tx isolation 35.8 dB with vdd at 0 V, 9.1 dB with vddh at 0 V against 20 dB (doc/notes/vddh-missing.md) |
| `make model-sparams`, `make model-cal-sweep` | 64 Touchstone files of the model (the transmit ones wrong, doc/notes/model-transmit-state.md); the model's pick is code 0, or a tie that holds code 0, at every tone level and vthr within 10 % at every corner |

Other figures:

| Figure | Value | Run |
|---|---|---|
| Transmit power rating: input power at which the first hv device reaches 3.63 V | 19.4 dBm at ff_cold, 22.1 dBm at ss_hot | p1db bench, the CI run above |
| CI wall time | 3209 s (53.5 minutes) on 8 cores, over the 30 minute aim; not measured on 2 cores | `.ci/run` on the clean clone above |
| CI CPU time | 194.8 minutes of user plus sys (192.9 + 1.8), over the 150 minute budget; 44.7 minutes wall on 8 cores, not timed on 2 cores | `time .ci/run` on a clean clone of 18c0f10 with an empty HOME, 2026-12-25 (same outcome as the run above) |
| OpenROAD flow | 6.5 minutes wall, 360 to 398 s of CPU and 842 MB peak on one core | `tclsh flow/run.tcl`, 2026-12-23 |
| Wiring resistance inside the drawn cells | rx_cell: RF 0.267, acg 0.197, ground 0.268 ohm; tx_cell: RF 0.219, mid 0.285, acg 0.166, ground 0.273 ohm | `make layouts` (layout scripts, squares and vias at typical sheet resistance) |
| Cell areas | rx_cell 5326 um2, tx_cell 7626 um2 | `make layouts` |
| CPU time of a calibration transient | a 20 ns transient of the whole switch takes 32 s; one calibrate run took about 25 minutes with eight or nine sharing the machine | ngspice analysis time of a deck taken from a calibrate run folder; the `signoff sim` runs of 2026-12-23 |
| Peak memory of one calibrate run, tt | 377 MB | `signoff sim` of calibrate at tt with the first cut's detector, 2026-12-23 (not measured again) |
| Detector and comparator at tt | DAC steps 0.119 to 0.147 dB over 16.7 dB at every corner; string at most 4.87 uA from vthr; detector 14.6 uA; comparator 8.7 uA; no wrong decision in the repeat run; noise estimate 1.08 mV against a third of a step of 0.57 mV at the trip tap | `make detcmp`, 2026-12-23, schematic |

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
make flow       # the OpenROAD flow on zaptrel_cal (part of make all, about 6.5 minutes)
make model-sparams    # Touchstone files of the model in both states, every code and corner
make model-cal-sweep  # the model's loss per code and the code picked over tone level and vthr
make plots      # the datasheet plots in doc/plots/ from a whole run's folders
make touchstone # Touchstone files of the calibrated switch per corner, read back by scikit-rf
```

`make main` prints every figure of the calibrate bench at tt and a line for each row it judges there, and it exits non-zero while any of those rows is missed or not measured (at present cal_current and the stretch rows).

`.ci/run` installs the system packages, checks for the tools no registry serves (OpenVAF and the OpenROAD flow among them), runs `make setup` (which builds everything, the flow included) and `make test`, then `signoff run` whole on signoff/rx_cell.toml, signoff/tx_cell.toml and signoff/zaptrel.toml, and prints signoff/pending.

scikit-rf (the peer check and the Touchstone read check) and matplotlib (doc/plots.py) are installed from PyPI into build/venv.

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
