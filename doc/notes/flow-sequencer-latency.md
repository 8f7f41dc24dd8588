# Sequencer clock latency and the clock tree's current after the flow

The kit's OpenROAD flow (make flow, flow/config.mk and flow/constraint.sdc) routes zaptrel_cal cleanly, but the routed block misses setup at the slow Liberty corner and draws far more than the logic estimate.

## What failed

bench/flow.tcl on the routed block, one corner per OpenSTA session, 5% derate, OpenRCX parasitics:

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow (1.08 V, 125 C) | -0.583 ns | 0.304 ns |
| fast (1.32 V, -40 C) | 0.769 ns | 0.129 ns |

Routing DRC, KLayout DRC (global density rules aside), antennas, slew, capacitance and fanout are all clean, so flow_violations is met and flow_hold is met. flow_setup is missed at the slow corner by these paths:

- code_rx[2:0] to the bank, launched on a sequencer edge and due at the analog top before the decide clock starts 2 ns later: -0.58 to -0.33 ns.
- The hold-off counter's reset release (hold_run into hold_count[0]) against the next rise of decide, 2 ns after the sequencer edge: -0.25 ns (recovery).
- searching into det_rst against decide as it reaches the hold-off gate: -0.20 ns. This is the ordering that the RTL asks the flow to keep as busy falls.
- det into code_rx and code_tx, 2 ns from the comparator's edge to the sequencer edge less det's 0.6 ns: -0.15 to -0.02 ns. The centre's new rounding toward the best code lies on this path.

The routed netlist also draws 300.0 uA during the Icarus test's typical calibration, against 112.0 uA from the Yosys mapping (meas/logic_current.tcl with and without -routed):

| Part | Estimate | Routed |
|---|---|---|
| Registers | 44.79 uA | 42.48 uA |
| Logic gates | 35.78 uA | 59.83 uA |
| Clock gates (routed: with the tree buffers) | 30.03 uA | 196.89 uA |
| Clock root | 1.38 uA | 0.78 uA |
| Total | 111.99 uA | 299.99 uA |

## Cause

Both come from the clock tree. The sequencer clock passes the root OR gate, the NOR gate and one or two sg13g2_lgcp_1 cells, and the tree builder puts two levels of sg13g2_buf_4 on every gated net, even one with two sinks. It also adds delay buffers (delaybuf_*) to balance the gated trees against each other, although CTS_ARGS passes -delay_buffer_derate 0. At the slow corner the sequencer edge reaches code_rx 1.87 ns after the clk port, so every half-clock path from the sequencer is short by a few hundred picoseconds. The routed block has 36 clock buffers, 15 of them delay buffers, and they toggle at 125 to 250 MHz.

## Fix and status

Not fixed. The RTL was not changed. The levers are a tree without balancing buffers (clock nets of at most eight sinks need none, so the gated nets could be left out of clock_tree_synthesis with -clk_nets, or built by hand), and fewer gates between clk and the registers. The slow Liberty corner is 125 C, hotter than the project's 85 C corners, so the kit's 85 C view would give part of the margin back if one is made. cal_logic_ua in calibrate is still the estimate.

## Runs

- `tclsh flow/run.tcl` (the make flow recipe), RTL with the best-code rounding: 360.2 and 397.7 s CPU in two runs with the same result, 842 MB peak, 6 to 6.6 minutes wall on one core with other work on the machine.
- `signoff sim signoff/zaptrel.toml flow --corner tt`: violations 0, setup_slack_ns -0.5829, hold_slack_ns 0.1287.
- `tclsh meas/logic_current.tcl -vcd typ.vcd` and `-routed build/flow/results/ihp-sg13g2/zaptrel_cal/base`, VCD from `tclsh tb/run_logic_test.tcl -vcd typ.vcd`, window 16 to 288 ns.
