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
| vthr | in | analog | threshold reference, 0.40 V from a source of 200 ohm or less |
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

Every figure below names one of these runs. All of them simulate the extracted core. Note that signoff's own tables (values.csv, table.md) label these figures "on the schematic", while the cell netlist of each run (cells.spice) holds rx_cell and tx_cell extracted.

| Run | What | Benches | Design | Folder |
|---|---|---|---|---|
| W | `.ci/run` on a clean clone of 41953f0 with an empty HOME, 2026-12-23 | calibrate, settle and model at the four corners, calibrate at four tt mismatch seeds, p1db at ss_hot and ff_cold, logic and flow once | 41953f0 | /work/ci_clone3/build/signoff/zaptrel |
| M | `make cal-mismatch` | calibrate at ss_hot and ff_cold, nominal and four seeds each | working tree before 41953f0 | /work/scratch/cal-mismatch |
| T | `make cal-tone` | calibrate at tt with the tone at -13 and -7 dBm | working tree before 41953f0 | /work/scratch/cal-tone |
| F | `make cal-tx-fall` | calibrate at tt with tx_en high through reset, falling at 120 ns | working tree before 41953f0 | /work/scratch/cal-tx-fall |
| R | Icarus replay of the inputs recorded in the calibration VCDs of M, T and F (clk, rst_n, start, tx_en, det) | zaptrel_cal of fa77d69 and of 41953f0 | both | /work/scratch/h15/replay |

The logic of M, T and F differs from 41953f0 only in the window centre's rounding (doc/notes/logic-centre-rounding.md). Their cells are the same netlist as W's, and the nominal ss_hot and ff_cold runs of M repeat W's .sp figures, codes, peak taps and times to the last digit. Only the logic current estimate differs there, because 41953f0 adds the three best-code registers.

The rounding did change three outcomes. R reproduces every code that M, T and F recorded with the older logic, and with the logic of 41953f0 it ends ss_hot seed 2, ff_cold seed 4 and the -13 dBm tone run on code 1 instead of code 0. In each of them the window closed on codes 0 and 1, with code 1 as the last code that climbed. The outputs of both versions are identical up to that closing tick, so the transient up to done is unaffected. Only the final code differs, and with it the figures that calibrate takes at the calibrated code. Their least-loss code is 0, so each would have a code error of 1, still within the cal_code limit. The other nine completed calibrations of M, T and F end on the same code under both versions.

No schematic run of the current circuit exists at any corner. The README keeps the first cut's schematic figures at tt, taken before the cells were drawn.

## Results

Every figure in this table is from W, extracted core. The worst corner is the one nearest its limit, and for the reported rows the one with the largest error.

| Row | Limit | tt, extracted | tt, schematic | tt, model | Worst corner, extracted | Worst, schematic | Worst, model | Status |
|---|---|---|---|---|---|---|---|---|
| Receive loss, 24 to 30 GHz, calibrated code (rx_il) | at most 5.0 dB | 4.15 dB | not run | not run | 4.25 dB, ff_cold | not run | not run | met |
| Receive loss, stretch (rx_il_stretch) | at most 4.0 dB | 4.15 dB | not run | not run | 4.25 dB, ff_cold | not run | not run | unmet at every corner, 4.10 to 4.25 dB (stretch row) |
| Isolation, antenna to rx, transmit state (rx_iso) | at least 20 dB | 35.0 dB | not run | not run | 30.4 dB, ss_hot | not run | not run | met |
| Antenna return loss, both states (ant_rl) | at least 10 dB | 6.8 dB | not run | not run | 5.8 dB, ss_cold | not run | not run | unmet at every corner, 5.8 to 7.7 dB (stretch row) |
| Transmit input P1dB at 27 GHz (tx_p1db) | at least 10 dBm, ss_hot only | row not held at tt | not run | not run | above 28.0 dBm, ss_hot | not run | not run | unmet, because no P1dB was measured. The gain stays within 1 dB up to the top step of 28.0 dBm, so the bench prints only that bound |
| Control edge to envelope within 0.5 dB (settle) | at most 50 ns | 33.6 ns | not run | not run | 42.6 ns, ss_hot | not run | not run | met |
| Calibrated code against least-loss code (cal_code) | at most 1 | 0 | not run | not run | 1, ff_cold | not run | not run | met |
| The same, four tt mismatch seeds (cal_code_mismatch) | at most 1 | 1, seed 3 | not run | not run | row held at tt only | n/a | n/a | met |
| Centre-frequency error (midpoint of the frequencies 1 dB above the least loss), reset code (f0_before) | reported | -735 MHz | not run | not run | -1624 MHz, ss_hot | not run | not run | reported, -1624 to +233 MHz |
| Centre-frequency error, calibrated code (f0_after) | reported | +1112 MHz | not run | not run | +1467 MHz, ff_cold | not run | not run | reported, +408 to +1467 MHz |
| Current from both rails during calibration (cal_current) | at most 120 uA, tt only | 169.6 uA | not run | not run | row held at tt only | n/a | n/a | unmet, 169.6 uA |
| 27 GHz receive loss after its own calibration, tt (main_tt) | at most 5.0 dB | 3.82 dB | not run | not run | row held at tt only | n/a | n/a | met |
| The same at every corner (main) | at most 5.0 dB | 3.82 dB | not run | not run | 3.95 dB, ss_hot | not run | not run | met |
| Model against transistors, 27 GHz receive loss at code 4 (model_il) | at most 0.3 dB | 3.851 dB | not run | 4.003 dB | 4.260 dB, ss_hot | not run | 4.510 dB, ss_hot | met at every corner, error 0.153 dB at tt and 0.249 dB at ss_hot |
| hv stress at 14 dBm, transmit (project row hv_stress) | at most 3.63 V, ff_cold only | row not held at tt | not run | not run | 3.09 V, ff_cold | not run | not run | met |

The logic and flow rows run once, in Icarus and in the kit's OpenROAD flow, so they have no corner or netlist columns. Their figures are from W (logic/tt and flow/tt).

| Row | Limit | Figure | Status |
|---|---|---|---|
| Logic self-checking bench (logic_bench) | 0 failures | 0 failures in 216 judged calibrations (16 named, 200 random) | met |
| Logic outputs unknown after reset (logic_reset) | 0 outputs | 0 outputs in 2007 samples over 3 reset rounds | met |
| Routed logic violations (flow_violations) | 0 | 0 (routing DRC, KLayout DRC, antennas, slew, capacitance, fanout) | met |
| Setup slack, slow and fast, 5% derate (flow_setup) | at least 0 ns | -0.583 ns slow (1.08 V, 125 C), +0.769 ns fast (1.32 V, -40 C) | unmet, -0.583 ns at the slow corner |
| Hold slack, slow and fast, 5% derate (flow_hold) | at least 0 ns | +0.304 ns slow, +0.129 ns fast | met |

The logic bench rounded the centre up in 76 of its calibrations. KLayout DRC leaves 15 global density or coverage items to the chip's fill. The flow took 435.4 s of CPU and 842 MB at its peak. The setup paths that miss are described in doc/notes/flow-sequencer-latency.md.

The calibrate figures of W at each corner:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rx_il_max_db | 4.151 | 4.220 | 4.100 | 4.250 |
| iso_min_db | 35.01 | 30.38 | 32.43 | 38.32 |
| ant_rl_min_db | 6.79 | 6.04 | 5.83 | 7.66 |
| tx_il_max_db | 7.57 | 8.53 | 8.34 | 7.11 |
| rx_tone_loss_db | 3.815 | 3.949 | 3.844 | 3.756 |
| f0 error, reset and calibrated code (MHz) | -735, +1112 | -1624, +412 | -1568, +408 | +233, +1467 |
| Least-loss and calibrated code | 0, 0 | 0, 0 | 0, 0 | 0, 1 |

The settle figures of W, transmit edge and receive edge, are 33.6 and 14.5 ns at tt, 42.6 and 18.8 ns at ss_hot, 38.0 and 23.1 ns at ss_cold and 22.5 and 11.8 ns at ff_cold.

## Calibration

The calibration figures of W at each corner:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Calibration contrast | 0.156 dB | 0.342 dB | 0.269 dB | 0.071 dB |
| Peak tap | 72 | 53 | 64 | 88 |
| Time, busy to done | 264 ns | 304 ns | 272 ns | 304 ns |
| vdd, vddh, vthr during calibration | 38.3, 4.2, 3.8 uA | 30.4, 4.0, 3.5 uA | 28.0, 3.8, 3.5 uA | 47.0, 4.1, 4.3 uA |
| Analog total | 46.3 uA | 37.9 uA | 35.3 uA | 55.4 uA |
| Logic estimate (cal_logic_ua) | 123.3 uA | 130.0 uA | 131.8 uA | 116.6 uA |
| Total | 169.6 uA | 167.9 uA | 167.1 uA | 172.1 uA |
| Idle current after done | 5.5 uA | 8.7 uA | 7.7 uA | 21.8 uA |

cal_logic_ua is an estimate from a Yosys mapping of zaptrel_cal without routing, with the run's own switching activity. The logic alone is estimated at 123.3 uA at tt, so cal_current stays unmet whatever the analog blocks draw. The estimate is also low. For the Icarus test's typical calibration, the routed netlist with its parasitics gives 300.0 uA against 112.0 uA from the mapping, most of the difference in the clock gates and the buffers of the clock tree (doc/notes/flow-sequencer-latency.md).

The four tt mismatch seeds of W all end without err:

| Seed | 1 | 2 | 3 | 4 |
|---|---|---|---|---|
| Least-loss and calibrated code | 0, 0 | 0, 0 | 0, 1 | 0, 0 |
| Peak tap | 68 | 81 | 88 | 48 |
| Time, busy to done | 304 ns | 296 ns | 256 ns | 256 ns |
| rx_il_max_db | 4.150 | 4.152 | 4.162 | 4.150 |
| rx_tone_loss_db | 3.812 | 3.815 | 3.875 | 3.813 |
| Total current | 168.7 uA | 169.6 uA | 166.5 uA | 178.9 uA |

Mismatch at the other corners comes from M. Every run below ended without err, and the least-loss code is 0 in each.

| Run (M) | Calibrated code | Peak tap | Time, busy to done | Total current | Code with the logic of 41953f0 (R) |
|---|---|---|---|---|---|
| ss_hot, nominal | 0 | 53 | 304 ns | 162.4 uA | 0 |
| ss_hot, seed 1 | 0 | 47 | 312 ns | 161.4 uA | 0 |
| ss_hot, seed 2 | 0 | 64 | 280 ns | 169.7 uA | 1 |
| ss_hot, seed 3 | 0 | 72 | 288 ns | 165.9 uA | 0 |
| ss_hot, seed 4 | 0 | 24 | 352 ns | 155.0 uA | 0 |
| ff_cold, nominal | 1 | 88 | 304 ns | 168.5 uA | 1 |
| ff_cold, seed 1 | 0 | 88 | 312 ns | 174.6 uA | 0 |
| ff_cold, seed 2 | 1 | 104 | 304 ns | 176.4 uA | 1 |

Two ff_cold seeds of M gave no figures. The transient of seed 3 stopped at 2.95 ps with "timestep too small" on node ant. Its deck with chgtol 1e-15, run by hand with the older logic, calibrated to code 1 without err (doc/notes/cal-mismatch-ff-cold-start.md). Seed 4 ran its transient through and its VCD ends on code 0 without err, but the bench then stopped at the logic current estimate, because rtl/zaptrel_cal.sv had changed during the run. With the logic of 41953f0 it ends on code 1 (R), and its own 27 GHz sweep puts the least loss at code 0 (3.515 dB against 3.526 dB at code 1).

T and F calibrate at tt. Both ended without err, and the least-loss code is 0 in each.

| Run | Calibrated code | Peak tap | Time, busy to done | Total current | Code with the logic of 41953f0 (R) |
|---|---|---|---|---|---|
| T, tone -13 dBm | 0 | 48 | 240 ns | 175.9 uA | 1 |
| T, tone -7 dBm | 0 | 96 | 288 ns | 163.6 uA | 0 |
| F, tx_en falls at 120 ns | 0 | 72 | 328 ns | 278.0 uA | 0 |

In F, busy rises at 63 ns, 57 ns before tx_en falls, so its current window includes part of the transmit state. Its vdd and vddh figures are 69.6 and 101.8 uA, and they are not comparable with the other runs.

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

The rating, not compression, limits the transmit power. We quote 19.4 dBm at the input, set by ff_cold. The tx_p1db row is unmet because the bench measured no P1dB, and 28.0 dBm is only a lower bound on it.

## Model parameters

The model bench extracts the Verilog-A shunt and bank parameters from AC runs of the extracted cells, each driven by the assembly's own drivers, and compares the model with the transistors on the 27 GHz receive loss at code 4. All figures are from W.

| Corner | Transistors | Model | il_error_db |
|---|---|---|---|
| tt | 3.851 dB | 4.003 dB | 0.153 dB |
| ss_hot | 4.260 dB | 4.510 dB | 0.249 dB |
| ss_cold | 4.059 dB | 4.242 dB | 0.183 dB |
| ff_cold | 3.625 dB | 3.728 dB | 0.103 dB |

The model reads high at every corner. The transistor figures agree with calibrate's 27 GHz loss at code 4 of the same corner.

rx_cell:

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Ron (ohm) | 3.758 | 5.204 | 4.355 | 3.023 |
| Coff (fF) | 73.81 | 75.38 | 75.14 | 72.26 |
| Roff (ohm) | 1714.6 | 1676.8 | 1702.2 | 1746.9 |
| cpar (fF) | 14.23 | 14.19 | 14.22 | 14.27 |
| acg capacitor (pF) | 3.043 | 3.344 | 3.342 | 2.743 |
| acg series resistance (ohm) | 0.058 | 0.057 | 0.057 | 0.059 |
| Bias resistor (ohm) | 1992.5 | 2158.5 | 2874.7 | 1762.0 |
| Bank unit capacitor (fF) | 31.20 | 34.07 | 34.06 | 28.32 |
| Bank steps, bits 0, 1, 2 (fF) | 10.94, 22.81, 44.16 | 12.35, 25.75, 50.10 | 12.48, 26.00, 50.57 | 9.45, 19.73, 37.97 |
| Bit weights | 1, 1.994, 3.845 | 1, 1.994, 3.856 | 1, 1.994, 3.856 | 1, 1.994, 3.832 |
| Bank switch Ron, bits 0, 1, 2 (ohm) | 7.50, 3.79, 1.91 | 10.37, 5.22, 2.63 | 8.72, 4.40, 2.21 | 5.97, 3.03, 1.54 |
| Bank switch Coff, bits 0, 1, 2 (fF) | 56.1, 104.4, 200.2 | 56.8, 105.8, 202.9 | 56.6, 105.4, 202.1 | 55.4, 103.0, 197.6 |
| Bank switch Roff, bits 0, 1, 2 (ohm) | 1073, 529, 262 | 1088, 539, 267 | 1089, 537, 265 | 1065, 523, 258 |

tx_cell:

| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Ron (ohm) | 5.694 | 8.022 | 4.970 | 4.013 |
| Coff (fF) | 58.90 | 57.33 | 58.03 | 60.30 |
| Roff (ohm) | 471.2 | 415.9 | 435.2 | 529.3 |
| cpar (fF) | 156.98 | 164.15 | 162.13 | 150.30 |
| acg capacitor (pF) | 3.448 | 3.767 | 3.761 | 3.130 |
| acg series resistance (ohm) | 0.065 | 0.064 | 0.064 | 0.067 |
| Bias resistor (ohm) | 1992.5 | 2158.5 | 2874.7 | 1762.0 |
| Bank unit capacitor (fF) | 26.19 | 28.61 | 28.60 | 23.78 |
| Bank steps, bits 0, 1, 2 (fF) | 6.75, 14.08, 27.38 | 7.05, 14.68, 28.66 | 7.83, 16.32, 31.84 | 6.09, 12.75, 24.69 |
| Bit weights | 1, 2.014, 3.926 | 1, 2.013, 3.931 | 1, 2.013, 3.931 | 1, 2.015, 3.920 |
| Bank switch Ron, bits 0, 1, 2 (ohm) | 18.17, 9.15, 4.61 | 23.33, 11.79, 5.95 | 17.44, 8.77, 4.42 | 13.37, 6.71, 3.39 |
| Bank switch Coff, bits 0, 1, 2 (fF) | 63.9, 123.4, 242.7 | 64.7, 125.2, 246.6 | 64.6, 124.5, 244.8 | 63.3, 121.8, 239.1 |
| Bank switch Roff, bits 0, 1, 2 (ohm) | 917, 514, 280 | 936, 509, 270 | 889, 502, 275 | 872, 501, 281 |

## Cell areas

| Cell | Area |
|---|---|
| rx_cell | 5326 um2 |
| tx_cell | 7626 um2 |

Both come from `make layouts`. The inductors, inverters and pads are not drawn, so no die area is given.

## S-parameters

`make touchstone` writes three 2-port Touchstone files for each corner under build/touchstone/, all at the calibrated code of that corner's run. A 2-port file holds one state and one path, so each corner has a receive file (tx_en 0, ant to rx), an isolation file (tx_en 1, ant to rx) and a transmit file (tx_en 1, ant to tx), with the third port in 50 ohm. The first comment line of each file gives the state, ports, code, corner and netlist. Every file is read back by the Tcl reader and by scikit-rf, whose figures must agree within 0.01 dB. TOUCHSTONE_RUNS names the calibrate run folders (by default those of the last whole run).

## Plots

`make plots` draws these from a whole run's folders (PLOT_SPEC, PLOT_ARGS). The set in doc/plots/ was drawn from W alone, with `make plots PLOT_SPEC=/work/ci_clone3/build/signoff/zaptrel/spec` and no PLOT_ARGS.

| Plot | Content | Run |
|---|---|---|
| ![](plots/receive_loss_codes.png) | receive loss at each code about the tone, the wide sweep at the reset and calibrated codes, tt | W |
| ![](plots/isolation_return_loss.png) | isolation and antenna return loss in both states at the calibrated code, tt, ss_hot and ff_cold | W |
| ![](plots/transmit_power_stress.png) | output power and peak hv stress against input power, ss_hot and ff_cold | W |
| ![](plots/settle_envelope.png) | envelope after each tx_en edge, tt and ss_hot (the slowest corner) | W |
| ![](plots/calibration_trace.png) | thr and code_rx against time from the calibration's VCD, tt | W |
