# Zaptrel

Zaptrel is a 24 to 30 GHz single-pole double-throw transmit/receive switch for the antenna port of a phased-array front end, built at transistor level on IHP SG13G2. Each arm is a second-order bandpass filter whose resonators are the off-state shunt transistors of that arm, tuned out by shunt inductors, with capacitive J-inverters between them. The arm whose shunts are on shorts its first resonator, and the inverter to the antenna junction turns that short into an open. A 3-bit capacitor bank on every resonator, set by a start-up calibration in SystemVerilog, retunes both filters as Coff and the MIM capacitance move with process and temperature.

## Block diagram

```
                              ant
                               |
               LJ (to vss) ----+---- C01r ---+--- C12r ---+--- C23r --- rx ---+--- detector --- strongarm --- det
                               |             |            |                   |        ^ thr[5:0], vthr, det_rst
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
  tx_en, code_tx[2:0]               --> lshift x4 (3.3 V) --> tx_cell gates (resting at vdd when off), acg bias, transmit bank
  zaptrel_cal (SystemVerilog): clk, rst_n, start, tx_en, det --> code_rx, code_tx, thr, det_rst, busy, done, err
```

## Ports of the analog top (spice/zaptrel.spice)

| Port | Dir | Domain | Function |
|---|---|---|---|
| ant, rx, tx | RF | 50 ohm | antenna, receive and transmit ports, DC at 0 V |
| tx_en | in | 1.2 V | 1 selects transmit: transmit arm through, receive arm isolating |
| code_rx0..2 | in | 1.2 V | receive bank code |
| code_tx0..2 | in | 1.2 V | transmit bank code |
| thr0..5 | in | 1.2 V | threshold DAC code |
| det_rst | in | 1.2 V | 1 holds the detector's integrator in reset (settle clock) |
| clk | in | 1.2 V | 250 MHz comparator clock |
| vthr | in | analog | threshold reference |
| det | out | 1.2 V | comparator decision, 1 when the detected power exceeds the threshold |
| vdd, vddh, vss | supply | | 1.2 V, 3.3 V, ground |

## Results

Every figure below comes from the schematic (no block is drawn yet, so nothing is extracted) and from the whole sign-off run of 2026-12-23 (`signoff run signoff/zaptrel.toml`), unless its row names another run. The corners are tt (1.2 V, 3.3 V, 27 C), ss_hot (1.08 V, 2.97 V, 85 C), ss_cold (1.08 V, 2.97 V, -40 C) and ff_cold (1.32 V, 3.63 V, -40 C).

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Receive loss, 24 to 30 GHz, calibrated code | at most 5.0 dB | 3.12 dB | 3.26 dB (ss_hot) | met on the schematic |
| Receive loss, stretch | at most 4.0 dB | 3.12 dB | 3.26 dB (ss_hot) | met on the schematic |
| Isolation, antenna to receive port, transmit state | at least 20 dB | 38.6 dB | 33.3 dB (ss_hot) | met on the schematic |
| Antenna return loss, both states (stretch) | at least 10 dB | 7.0 dB | 6.6 dB (ss_cold) | missed, listed |
| Transmit input P1dB at 27 GHz, ss_hot | at least 10 dBm | | above 24 dBm (no 1 dB compression up to the top step) | met on the schematic |
| Control edge to envelope within 0.5 dB | at most 50 ns | 25.4 ns | 40.0 ns (ss_cold) | met on the schematic |
| Calibrated code against the least-loss code | at most 1 | 0 | 1 (ss_hot) | met on the schematic |
| The same under four fixed mismatch seeds, tt | at most 1 | 0 to 1 | | met on the schematic |
| Centre-frequency error at the reset code | reported | -840 MHz | -1895 to +297 MHz | |
| Centre-frequency error at the calibrated code | reported | +971 MHz | +14 to +1409 MHz | |
| Current from both rails during calibration, tt | at most 120 uA | 573 uA (131 uA analog, 441 uA logic estimate) | | missed, listed |
| 27 GHz receive loss after its own calibration, whole circuit | at most 5.0 dB | 2.66 dB | 2.79 dB (ss_hot) | met on the schematic |
| Model against transistors; logic bench, reset test and flow | | | | not built, listed |

Other figures of the same run:

| Figure | Value | Note |
|---|---|---|
| Calibration contrast (calibrate.contrast_db), tt | 0.137 dB | smaller 27 GHz loss increase three codes from the best; 0.11 to 0.29 dB over the corners |
| 27 GHz loss against code, tt | 2.75, 2.73, 2.73, 2.77, 2.87, 3.02, 3.23, 3.52 dB for codes 0 to 7 | .sp sweep in the calibrate bench |
| Transmit loss, 24 to 30 GHz, tt | 6.0 dB at most | no row; hv devices' off-state Q near 7 |
| Peak hv gate-drain and drain-source voltage at 14 dBm, ss_hot | 3.05 V and 1.54 V | p1db bench; the ff_cold crossing run is listed |
| Calibration time | 516 ns from request to done | |
| Logic current, estimated | 441 uA, 110 uA of it in the clock network | OpenSTA on a Yosys mapping with the run's own VCD, no routing |

Figures of other runs:

| Figure | Value | Run |
|---|---|---|
| CPU time of one calibrate run, tt | 14 min 34 s (user) | `signoff sim signoff/zaptrel.toml calibrate --corner tt --samples 0`, 2026-12-23 |
| Detector and comparator: wrong decisions one third of a step from the trip point after large steps | 0 of the repeats at +1/3 and at -1/3 | `make detcmp` (tt), 2026-12-23, schematic |
| Detector gain, DAC steps and span | 35.9 mV per dB; 0.144 to 0.146 dB; 9.1 dB of vtap | `make detcmp` (tt) |
| Decision noise, estimate from .noise | 2.00 mV rms against 1.57 mV for a third of a step | `make detcmp` (tt); missed, listed |
| DAC settling 3.5 ns after a code change | 0.12 of a step against 0.1 | `make detcmp` (tt); missed, listed |
| Detector and comparator current | 29.4 uA from vdd, 55.6 uA from vthr | `make detcmp` (tt) |
| CI wall time | 1210 s (20 min), 1186 s of it in the sign-off spec check | `.ci/run` on a clean clone with an empty HOME, 2026-12-23, at the commit before this figure was written; it ended SIGNOFF OPEN and exited 0 |

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`). It runs the benches named in signoff/zaptrel.toml at every corner and mismatch sample and holds each figure to the specification's limits, which signoff/zaptrel.limits.toml holds unchanged. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which also lists every row, cell and fault not built yet.

## Commands

On a fresh machine with the tools of this workplace (ngspice, xschem, Icarus Verilog, Yosys, OpenSTA, signoff and the IHP SG13G2 kit under `$PDK_ROOT`):

```
make main     # builds the netlists and the logic, then runs the calibrated switch at tt
make test     # Icarus test of the logic, Tcl measurement tests, scikit-rf peer checks
```

`.ci/run` installs the system packages, runs `make test`, then `signoff run signoff/zaptrel.toml` whole, and prints signoff/pending.

scikit-rf is installed from PyPI into build/venv for the peer check only.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: rx_cell, tx_cell, lshift, rxdrv, detector, strongarm |
| spice/ | zaptrel.spice, the assembly with the lumped inductors and inverters |
| rtl/ | zaptrel_cal.sv |
| tb/ | Icarus test of zaptrel_cal |
| bench/ | calibrate, p1db and settle benches, the d_cosim wrapper, the detector and comparator bench |
| meas/ | Tcl measurements (package zaptrel::meas) and the logic current estimate |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tcltest files, test decks, scikit-rf peer check |
| doc/ | design review and design notes |
