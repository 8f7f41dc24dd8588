# Zaptrel datasheet

Zaptrel is a 24 to 30 GHz single-pole double-throw transmit/receive switch for the antenna port of a phased-array front end, on IHP SG13G2. Each arm is a second-order bandpass filter whose resonators are the off-state shunt transistors of that arm, tuned out by shunt inductors and coupled by capacitive J-inverters. The arm whose shunts are on shorts its first resonator, and the inverter to the antenna junction turns that short into an open, so the other arm sees an unloaded junction. A 3-bit capacitor bank on every resonator retunes both filters. The code is set at start-up by zaptrel_cal, a SystemVerilog calibration that steps the codes with a 27 GHz tone at the antenna and reads a square-law detector through a StrongARM comparator.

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
  tx_en                             --> lshift (3.3 V) --> tx_cell gates, acg bias
  code_tx[2:0]                      --> lshift x3, high level from bankrail --> transmit bank
  zaptrel_cal: clk, rst_n, start, tx_en, det --> code_rx, code_tx, thr, det_rst, cal_en, busy, done, err
```

rx_cell and tx_cell are drawn in Magic. Inductors, inverters and the other blocks are schematics. "Extracted core" below means the drawn cells from their layout, with the fingers of each RF device merged and the wiring resistance of the cells in the assembly, and every other block as its schematic.

## Ports

| Port | Dir | Domain | Function |
|---|---|---|---|
| ant, rx, tx | RF | 50 ohm | antenna, receive and transmit ports, DC at 0 V |
| tx_en | in | 1.2 V | 1 selects transmit (transmit arm through, receive arm isolating) |
| code_rx[2:0] | in | 1.2 V | receive bank code |
| code_tx[2:0] | in | 1.2 V | transmit bank code |
| thr[6:0] | in | 1.2 V | threshold DAC code |
| det_rst | in | 1.2 V | 1 holds the detector's integrator in reset |
| cal_en | in | 1.2 V | 1 powers the detector, the threshold string and the comparator |
| clk | in | 1.2 V | 250 MHz clock |
| vthr | in | analog | threshold reference |
| det | out | 1.2 V | comparator decision, 1 when the detected power exceeds the threshold |
| vdd, vddh, vss | supply | | 1.2 V, 3.3 V, ground |

zaptrel_cal drives code_rx, code_tx, thr, det_rst and cal_en. Its own pins are:

| Pin | Dir | Function |
|---|---|---|
| rst_n | in | active-low reset, after which a calibration runs |
| start | in | asks for a calibration |
| busy | out | high while a calibration runs |
| done | out | rises at the end of every calibration |
| err | out | set when a calibration failed and the code held before it was restored |

## Operating conditions

| Corner | Process | vdd | vddh | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 3.30 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 2.97 V | 85 C | wcs |
| ss_cold | ss | 1.08 V | 2.97 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | 3.63 V | -40 C | bcs |

The calibration tone is -10 dBm at 27 GHz into the antenna. Mismatch is four fixed seeds.

## Runs

Every figure below names one of these runs. All of them simulate the extracted core. Note that signoff's own tables label these figures "on the schematic", while the cell netlist of each run (cells.spice) holds rx_cell and tx_cell extracted.

| Run | What | Design |
|---|---|---|
| W | `.ci/run` on a clean clone, whole `signoff run`: settle at the four corners, p1db at ss_hot and ff_cold, calibrate at ss_cold | commit 248dd22 |
| C | `signoff sim` of the calibrate bench at tt and four tt mismatch seeds | working tree of 2026-12-23, later than 248dd22 |
| M | `make cal-mismatch`: calibrate at ss_hot and ff_cold with four seeds each | same working tree as C |
| V | `signoff sim signoff/zaptrel.toml model --corner tt` | working tree of 2026-12-23 |

The cells of C, M and W are the same netlist, and the .sp figures of calibrate at ss_hot (loss, isolation, return loss, centre frequencies) agree between M and W to the last digit. The calibration logic differs between W and C/M, so the calibration figures of ss_cold come from the older logic.

Schematic figures of the current circuit were not run at any corner. The README keeps the first cut's schematic figures at tt, taken before the cells were drawn.

## Results

| Row | Limit | tt, extracted | tt, schematic | tt, model | Worst corner, extracted | Worst, schematic | Worst, model | Status |
|---|---|---|---|---|---|---|---|---|
| Receive loss, 24 to 30 GHz, calibrated code (rx_il) | at most 5.0 dB | 4.15 dB (C) | not run | not run | 4.25 dB, ff_cold (M) | not run | not run | met |
| Receive loss, stretch (rx_il_stretch) | at most 4.0 dB | 4.15 dB (C) | not run | not run | 4.25 dB, ff_cold (M) | not run | not run | unmet at every corner, 4.10 to 4.25 dB (stretch) |
| Isolation, antenna to rx, transmit state (rx_iso) | at least 20 dB | 35.0 dB (C) | not run | not run | 30.4 dB, ss_hot (M) | not run | not run | met |
| Antenna return loss, both states (ant_rl) | at least 10 dB | 6.8 dB (C) | not run | not run | 5.8 dB, ss_cold (W) | not run | not run | unmet at every corner, 5.8 to 7.7 dB (stretch) |
| Transmit input P1dB at 27 GHz (tx_p1db) | at least 10 dBm, ss_hot only | row not held at tt | not run | not run | no figure, ss_hot (W) | not run | not run | not measured: the gain never drops 1 dB up to the top step of 28.0 dBm, so only the bound is printed |
| Control edge to envelope within 0.5 dB (settle) | at most 50 ns | 33.6 ns (W) | not run | not run | 42.6 ns, ss_hot (W) | not run | not run | met |
| Calibrated code against least-loss code (cal_code) | at most 1 | 0 (C) | not run | not run | 1, ff_cold (M) | not run | not run | met |
| The same, four tt mismatch seeds (cal_code_mismatch) | at most 1 | 1, seed 3 (C) | not run | not run | row held at tt only | n/a | n/a | met |
| Centre-frequency error, reset code (f0_before) | reported | -735 MHz (C) | not run | not run | -1624 MHz, ss_hot (M) | not run | not run | reported |
| Centre-frequency error, calibrated code (f0_after) | reported | +1112 MHz (C) | not run | not run | +1467 MHz, ff_cold (M) | not run | not run | reported |
| Current from both rails during calibration (cal_current) | at most 120 uA, tt only | 164.6 uA (C) | not run | not run | row held at tt only | n/a | n/a | unmet, 164.6 uA |
| 27 GHz receive loss after its own calibration, tt (main_tt) | at most 5.0 dB | 3.82 dB (C) | not run | not run | row held at tt only | n/a | n/a | met |
| The same at every corner (main) | at most 5.0 dB | 3.82 dB (C) | not run | not run | 3.95 dB, ss_hot (M) | not run | not run | met |
| Model against transistors, 27 GHz receive loss at code 4 (model_il) | at most 0.3 dB | 3.851 dB (V) | not run | 4.003 dB (V) | not run | not run | not run | met at tt with 0.153 dB, other corners not run |
| Logic self-checking bench (logic_bench) | 0 failures | not run | not run | not run | not run | not run | not run | not run for this datasheet |
| Logic outputs unknown after reset (logic_reset) | 0 outputs | not run | not run | not run | not run | not run | not run | not run for this datasheet |
| Routed logic violations (flow_violations) | 0 | not run | not run | not run | not run | not run | not run | not run for this datasheet |
| Setup slack, slow and fast, 5% derate (flow_setup) | at least 0 ns | not run | not run | not run | not run | not run | not run | not run for this datasheet |
| Hold slack, slow and fast, 5% derate (flow_hold) | at least 0 ns | not run | not run | not run | not run | not run | not run | not run for this datasheet |
| hv stress at 14 dBm, transmit (project row hv_stress) | at most 3.63 V, ff_cold only | row not held at tt | not run | not run | 3.09 V, ff_cold (W) | not run | not run | met |

The corner figures of calibrate take tt from C, ss_hot and ff_cold from M and ss_cold from W:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rx_il_max_db | 4.151 | 4.220 | 4.100 | 4.250 |
| iso_min_db | 35.01 | 30.38 | 32.43 | 38.32 |
| ant_rl_min_db | 6.79 | 6.04 | 5.83 | 7.66 |
| rx_tone_loss_db | 3.815 | 3.949 | 3.844 | 3.756 |
| Least-loss and calibrated code | 0, 0 | 0, 0 | 0, 0 | 0, 1 |

Under mismatch, the four tt seeds (C) give code errors of 0, 0, 1 and 0, and the four ss_hot seeds (M) give 0 in every case. At ff_cold (M), seed 1 gives 0 and seed 2 gives 1. The transient of seed 3 stopped in its first picoseconds (doc/notes/cal-mismatch-ff-cold-start.md). Seed 4 ran its transient through, but the bench then stopped at the logic current estimate, because rtl/zaptrel_cal.sv had changed during the run, so it printed no figure.

## Calibration

| Figure | tt (C) | ss_hot (M) | ss_cold (W) | ff_cold (M) |
|---|---|---|---|---|
| Calibration contrast | 0.156 dB | 0.342 dB | 0.269 dB | 0.071 dB |
| Peak tap | 72 | 53 | 64 | 88 |
| Time, busy to done | 264 ns | 304 ns | 304 ns | 304 ns |
| vdd, vddh, vthr during calibration | 38.3, 4.2, 3.8 uA | 30.4, 4.0, 3.5 uA | 26.7, 3.6, 3.5 uA | 47.0, 4.1, 4.3 uA |
| Analog total | 46.3 uA | 37.9 uA | 33.8 uA | 55.4 uA |
| Logic estimate | 118.3 uA | 124.5 uA | 121.8 uA | 113.1 uA |
| Total | 164.6 uA | 162.4 uA | 155.6 uA | 168.5 uA |
| Idle current after done | 5.5 uA | 8.7 uA | 7.9 uA | 21.8 uA |

The logic's part is an estimate from a Yosys mapping of zaptrel_cal without routing, with the run's own switching activity. The logic alone is about 118 uA at tt, so cal_current stays unmet whatever the analog blocks draw. Across the tt seeds the total is 161.7 to 172.9 uA.

## Transmit power rating

The p1db bench steps the available power at tx from 0 to 28 dBm in 2 dB steps at 27 GHz, in the transmit state at code 4. The transmit power rating is the input power at which the first hv device reaches 3.63 V between any two of gate, drain and source.

| Figure | ss_hot (W) | ff_cold (W) |
|---|---|---|
| Power rating | 22.1 dBm | 19.4 dBm |
| Small-signal gain, tx to ant | -7.67 dB | -6.29 dB |
| Peak gate-source at 14 dBm | 2.53 V | 3.07 V |
| Peak gate-drain at 14 dBm | 2.57 V | 3.09 V |
| Peak drain-source at 14 dBm | 1.47 V | 1.69 V |
| Peak drain-body, source-body at 14 dBm | 4.18 V, 3.13 V | 4.88 V, 3.80 V |
| 1 dB compression | none up to 28.0 dBm | none up to 28.0 dBm |

The rating, not compression, limits the transmit power. We quote 19.4 dBm at the input, set by ff_cold.

## Model parameters

The model bench extracts the Verilog-A shunt and bank parameters from AC runs of the extracted cells, each driven by the assembly's own drivers. Only tt was run (V). The other corners are not run for this datasheet.

| Parameter | rx_cell, tt | tx_cell, tt | Other corners |
|---|---|---|---|
| Ron | 3.758 ohm | 5.694 ohm | not run |
| Coff | 73.81 fF | 58.90 fF | not run |
| Roff | 1714.6 ohm | 471.2 ohm | not run |
| cpar | 14.23 fF | 156.98 fF | not run |
| acg capacitor, series resistance | 3.043 pF, 0.058 ohm | 3.448 pF, 0.065 ohm | not run |
| Bias resistor | 1992.5 ohm | 1992.5 ohm | not run |
| Bank unit capacitor | 31.20 fF | 26.19 fF | not run |
| Bank steps, bits 0, 1, 2 | 10.94, 22.81, 44.16 fF | 6.75, 14.08, 27.38 fF | not run |
| Bit weights | 1, 1.994, 3.845 | 1, 2.014, 3.926 | not run |
| Bank switch Ron, bits 0, 1, 2 | 7.50, 3.79, 1.91 ohm | 18.17, 9.15, 4.61 ohm | not run |
| Bank switch Coff, bits 0, 1, 2 | 56.1, 104.4, 200.2 fF | 63.9, 123.4, 242.7 fF | not run |
| Bank switch Roff, bits 0, 1, 2 | 1073, 529, 262 ohm | 917, 514, 280 ohm | not run |

## Cell areas

| Cell | Area |
|---|---|
| rx_cell | 5326 um2 |
| tx_cell | 7626 um2 |

Both come from `make layouts`. The inductors, inverters and pads are not drawn, so no die area is given.

## S-parameters

`make touchstone` writes three 2-port Touchstone files for each corner under build/touchstone/, all at the calibrated code of that corner's run. A 2-port file holds one state and one path, so each corner has a receive file (tx_en 0, ant to rx), an isolation file (tx_en 1, ant to rx) and a transmit file (tx_en 1, ant to tx), with the third port in 50 ohm. The first comment line of each file gives the state, ports, code, corner and netlist. Every file is read back by the Tcl reader and by scikit-rf, whose figures must agree within 0.01 dB. TOUCHSTONE_RUNS names the calibrate run folders (by default those of the last whole run).

## Plots

`make plots` draws these from a whole run's folders (PLOT_SPEC, PLOT_ARGS). The set in doc/plots/ was drawn from runs C and M for calibrate and run W for p1db and settle.

| Plot | Content | Runs |
|---|---|---|
| ![](plots/receive_loss_codes.png) | receive loss at each code about the tone, the wide sweep at the reset and calibrated codes, tt | C |
| ![](plots/isolation_return_loss.png) | isolation and antenna return loss in both states at the calibrated code, tt, ss_hot and ff_cold | C, M |
| ![](plots/transmit_power_stress.png) | output power and peak hv stress against input power, ss_hot and ff_cold | W |
| ![](plots/settle_envelope.png) | envelope after each tx_en edge, tt and ss_hot (the slowest corner) | W |
| ![](plots/calibration_trace.png) | thr and code_rx against time from the calibration's VCD, tt | C |
