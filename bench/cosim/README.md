# Logic co-simulation

The calibration logic `zaptrel_cal` runs inside ngspice through the XSPICE `d_cosim` model, which hosts the Icarus Verilog runtime (`ivlng.so`, `ivlng.vpi` and `libvvp.so` in `/usr/local/lib/ngspice`). The top level is `zaptrel_cal_cosim`, a wrapper with the ports of `zaptrel_cal` in the same order that can also dump a VCD of the logic.

## Build

The compiled image goes into `build/`. The two clock gate modules are separate files:

```
iverilog -g2012 -Wall -s zaptrel_cal_cosim -o build/rtl/zaptrel_cal_cosim.vvp rtl/zaptrel_cal.sv rtl/zaptrel_clock_gate.sv rtl/zaptrel_clock_nor.sv bench/cosim/zaptrel_cal_cosim.v
```

## Connection

`d_cosim` has one input vector and one output vector. The ports fill them in declaration order, and a bus enters most significant bit first.

| vector | index | signal |
| --- | --- | --- |
| input | 0 to 4 | `clk`, `rst_n`, `start`, `tx_en`, `det` |
| output | 0 to 2 | `code_rx[2]`, `code_rx[1]`, `code_rx[0]` |
| output | 3 to 5 | `code_tx[2]`, `code_tx[1]`, `code_tx[0]` |
| output | 6 to 12 | `thr[6]` down to `thr[0]` |
| output | 13 to 17 | `det_rst`, `cal_en`, `busy`, `done`, `err` |

Analog nodes reach the logic through `adc_bridge` and come back through `dac_bridge`:

```
.model zaptrel_logic d_cosim simulation="ivlng" delay=200p
+ sim_args=["build/rtl/zaptrel_cal_cosim.vvp"]
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p

alogic_in [clk_a rst_n_a start_a tx_en_a det_a] [clk_d rst_n_d start_d tx_en_d det_d] to_logic
alogic [clk_d rst_n_d start_d tx_en_d det_d]
+ [rx2_d rx1_d rx0_d tx2_d tx1_d tx0_d thr6_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d
+  det_rst_d cal_en_d busy_d done_d err_d] zaptrel_logic
alogic_out [rx2_d rx1_d rx0_d tx2_d tx1_d tx0_d thr6_d thr5_d thr4_d thr3_d thr2_d thr1_d thr0_d
+  det_rst_d cal_en_d busy_d done_d err_d]
+ [rx2_a rx1_a rx0_a tx2_a tx1_a tx0_a thr6_a thr5_a thr4_a thr3_a thr2_a thr1_a thr0_a
+  det_rst_a cal_en_a busy_a done_a err_a] to_analog
```

Notes for the bench:

- The image path in `sim_args` is relative to the directory ngspice runs in.
- `delay=200p` stands for the clock-to-output delay of the mapped register (`sg13g2_dfrbpq_1`, 0.16 ns to 0.25 ns at light load). The model default is 1 ns, a quarter of the clock period.
- The bridges default to 1 ns delays, so their delays are always given.
- The logic inputs are 0 when the run starts. The registers reset on an edge of `rst_n`, so the wrapper holds the logic's `rst_n` unknown for the first picosecond, and its fall to 0 then resets the logic as a power-up would.
- No register is clocked until `rst_n` rises. The calibration that follows reset raises `busy` and `cal_en` 0.5 to 1.5 clocks later, on the second falling `clk` edge of the open root gate.

## Waveform dump

A second `sim_args` string of the form `+vcd+FILE` makes the wrapper dump every net of `zaptrel_cal` and of its clock gates under the VCD scope `zaptrel_cal_cosim/dut`. The file name follows a plus sign because ngspice rejects `=` inside a `sim_args` string. The dump is complete only when ngspice ends normally.

```
+ sim_args=["build/rtl/zaptrel_cal_cosim.vvp" "+vcd+build/zaptrel_cal_cosim.vcd"]
```

That VCD feeds the logic current estimate:

```
tclsh meas/logic_current.tcl -vcd build/zaptrel_cal_cosim.vcd
```

It averages over the first calibration in the file (`busy` rising to `done` rising) unless `-from` and `-to` give a window in ns. The script maps `zaptrel_cal` onto the kit's cells and replays the run's inputs on the mapped netlist in Icarus, so it also needs `iverilog` and `vvp`.

The script first dumps the RTL it is given (`-rtl`, `rtl/zaptrel_cal.sv` by default) in Icarus and compares its parameter values and signal names with those of the run. A run from an image compiled before the RTL last changed stops there, with the differences named, and the image must be rebuilt and the run repeated. An image that is older than the RTL but shows no difference in names is still caught by the replay, which must give every output of the run inside the window.
