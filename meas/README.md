# Measurements

The benches run ngspice and then turn its output files into figures with the Tcl package `zaptrel::meas` (namespace `::meas`). It needs Tcl 8.6 only. A bench script run from the repository root loads it with:

```tcl
lappend auto_path meas
package require zaptrel::meas
```

Every figure is printed as a `name = number` line by `meas::print`. A proc that cannot compute its figure raises a Tcl error whose message starts with `meas:`. This covers a missing file, garbled or truncated data, an event that never happens and an empty band. No proc returns a default value in place of a figure.

## S-parameters

ngspice writes the 2-port Touchstone file with `wrs2p` after an `sp` analysis (the deck needs `.csparam Rbase=50`). `read_s2p` is given the sweep the deck asked for and checks the file against it, so a short or shifted sweep fails. Option lines in Hz, kHz, MHz or GHz with RI, MA or DB data are read. Fields left out of the option line take the Touchstone defaults (GHz, MA, 50 ohm), but the line itself must be there.

A file is taken as truncated when its row count differs from the sweep, a row has other than 9 fields, or the last line has no line end. ngspice ends every row with a newline, and the last check catches a cut inside the last number, which would otherwise still parse.

Loss runs from port `in` to port `out`, so `in 1 out 2` uses S21 and `in 2 out 1` uses S12. Band figures are taken on the grid points inside the band, and the band must lie within the sweep. An S-parameter that is exactly zero has no finite loss and raises an error.

| proc | returns |
| --- | --- |
| `read_s2p path fstart fstop points` | dict with `file`, `z0`, `freq` (Hz), `S11`, `S21`, `S12`, `S22` as lists of `{re im}` |
| `loss_trace data in out` | loss in dB at every grid point (`in` equal to `out` gives return loss) |
| `worst_loss data in out fstart fstop` | largest loss over the band |
| `isolation data in out fstart fstop` | smallest loss over the band |
| `return_loss data port fstart fstop` | smallest return loss over the band |
| `loss_at data in out freq` | loss at one frequency, dB interpolated linearly between grid points |
| `centre freqs losses ?rise?` | midpoint of the two crossings of minimum loss + `rise` dB (default 1) |
| `centre_freq data in out ?rise?` | `centre` of the loss from `in` to `out` over the whole sweep |

The crossings of `centre` are searched outwards from the minimum and interpolated. Equal minima go to the lowest frequency. A crossing that is not found within the sweep is an error.

## Tuning codes

The code procs take a dict of code to loss at 27 GHz. Codes are decimal integers.

| proc | returns |
| --- | --- |
| `best_code losses` | code of least loss, a tie going to the lower code |
| `code_contrast losses ?step?` | smaller loss increase at best - `step` and best + `step` (default 3), over the codes that exist |
| `code_error a b` | absolute difference of two codes |

## Transients

`read_wrdata` reads `wrdata` output. The default layout is `paired`, with a time column before every vector. With `set wr_singlescale` there is one time column first, and the layout is `single`. A header row from `set wr_vecnames` is accepted. Time must increase strictly, and the time columns of one row must agree. A file cut at a row boundary still parses, so the last time must reach the stop time that the deck asked for.

Time steps are not uniform, so every integral is trapezoidal on the samples. A window end that falls between samples gets an interpolated value.

| proc | returns |
| --- | --- |
| `read_wrdata path vectors stop ?layout?` | dict with `time`, `vectors` (one value list each) and `names` |
| `tone times values freq t0 t1` | `{amplitude phase}` of `A cos(2 pi f t + phase)`, with phase in degrees and `t` absolute time |
| `envelope times values freq ?periods? ?start?` | list of `{window_centre amplitude}` over consecutive windows of `periods` periods (default 1) |
| `settling envelope tedge db count` | time from `tedge` to the last exit from +/- `db` around the final value |
| `p1db pin pout ?count?` | input-referred 1 dB compression point in dBm |
| `dbm amplitude resistance` | power of a peak amplitude into a resistance, in dBm |
| `peak_diff times a b t0 t1` | peak of `abs(a - b)` over the window |
| `average times values t0 t1` | time average over the window |
| `print name value ?channel?` | prints `name = value` |

The `tone` window must hold a whole number of periods. In `settling`, the final value is the mean of the last `count` windows. The exit time is interpolated linearly to the band edge, and only windows centred at or after `tedge` are considered. It is an error when the envelope never leaves the band after the edge, or when the record ends less than `count` windows after the last exit.

Note that a record which ends during a slow drift can pass the `settling` checks when the drift over the last windows stays within the band. Test `settling-4.20` holds a record that ends before its envelope settles, and it passes: the envelope is still outside the band in the last windows, so `settling` fails as it should.

In `p1db`, the small-signal gain is the mean over the lowest `count` steps (default 3). The compression point is interpolated between the two steps that bracket the 1 dB drop. A drop inside the lowest steps, or none at all, is an error.

## Peer check

`s2p_figures.tcl` prints the figures of one path of a Touchstone file:

```sh
tclsh meas/s2p_figures.tcl out.s2p -grid "24e9 30e9 61" -in 1 -out 2 > figures.txt
python3 tests/peer/skrf_peer.py out.s2p figures.txt --in 1 --out 2
```

The printed figures are `worst_loss`, `loss_at_freq`, `return_loss_in` and `return_loss_out`. The band is 24 to 30 GHz and the frequency is 27 GHz unless `-band` and `-freq` are given. `tests/peer/skrf_peer.py` reads the same file with scikit-rf and computes the same four figures. It exits non-zero when any figure differs by more than 0.01 dB or is missing. It needs the packages in `tests/peer/requirements.txt`.

## Tests

```sh
tclsh tests/all.tcl
```

This runs every `tests/*.test` file in its own tclsh. It exits non-zero when a test fails, when a file stops before its tcltest summary, and when a test is skipped for an unmet constraint. The measurement tests run ngspice on the decks in `tests/cases/` at test time. The peer tests use `python3`, or the interpreter named in `ZAPTREL_PYTHON`, and fail when it cannot import scikit-rf. Scratch files go to a folder under `TMPDIR` (default `/tmp`), and that folder is removed at the end.

## Logic current

`meas/logic_current.tcl` is a script of its own, not part of the package. It estimates the calibration logic's average current from a VCD of a co-simulation: Yosys maps zaptrel_cal onto the kit's standard cells (the clock gates onto sg13g2_lgcp_1), the run's inputs are replayed on the mapped netlist in Icarus, which must give the run's outputs, and OpenSTA reads that activity for every net; an estimated clock network and data-wire load are added. The script needs Yosys, Icarus Verilog and OpenSTA, and it stops when the RTL differs from the one that made the VCD. It prints `logic_current_ua` and `logic_clock_ua` and says that the figure is an estimate without routing.
