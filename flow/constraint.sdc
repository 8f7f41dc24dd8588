# CLOCKS
set period 4.0
create_clock -name clk -period $period [get_ports clk]

# The root gate passes clk unchanged while open.
create_generated_clock -name root -combinational -source [get_ports clk] \
    [get_pins root_gate.gate_cell/X]

# The sequencer clock rises on the falling root edge of each settle clock.
# It is combinational from the root clock, so that its latency is not traced
# through the divider's latches into the NOR gate's block input.
create_generated_clock -name sequence -combinational -source [get_pins root_gate.gate_cell/X] \
    -master_clock root -edges {4 5 8} [get_pins sequence_gate.gate_cell/Y]

# The divider's latches are never open while their D changes, so their D to
# Q arcs are cut.  Through them OpenSTA gives decide a late latency half a
# clock too long.
set_disable_timing -from D -to Q [get_cells {divider.low_cell divider.high_cell}]

# The hold-off counter's clock rises with decide, on the root edge that
# starts each decide clock.  The divider output itself gets no clock,
# because the tree builder stops on a generated clock at a register output.
create_generated_clock -name decide -source [get_pins root_gate.gate_cell/X] \
    -master_clock root -edges {1 3 5} [get_pins hold_gate.gate_cell/X]

# Gates built from plain cells (root OR, sequencer NOR, hold-off AND) keep
# their clock gating checks, like the kit's latch gates.
sta::set_gated_clk_checks_enabled 1

# DERATES AND LIMITS
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# det changes 0.3 to 0.6 ns after the clk edge that ends a decide clock and
# holds through the next dwell.
set_input_delay -clock clk -max 0.6 [get_ports det]
set_input_delay -clock clk -min 0.3 [get_ports det]

# rst_n, start and tx_en are asynchronous to clk.  Each keeps a bound of
# half a clock to the registers it reaches, and no hold check.
set asynchronous [get_ports {rst_n start tx_en}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay [expr {$period / 2}] -from $asynchronous
set_false_path -hold -from $asynchronous

# OUTPUTS
# Every output drives one input of the analog top.  code_rx must reach the
# bank before the decide clock starts, on the clk edge after the sequencer
# edge.  thr and the others have until the decision, two clk edges later.
set_load 0.005 [all_outputs]
set_output_delay -clock clk 0.0 [get_ports {code_rx[*] code_tx[*] thr[*] cal_en busy done err}]

# det_rst is timed against decide as it reaches the hold-off gate, because a
# change of searching that comes after decide rises glitches det_rst (as busy
# falls and the divider is reset) or shortens the first decide clock.
set_output_delay -clock decide -reference_pin [get_pins hold_gate.gate_cell/X] 0.0 \
    [get_ports det_rst]

# decide itself drives det_rst, so the hold check against its own edge is void.
set_false_path -hold -to [get_ports det_rst]
set slow_outputs [get_ports {thr[*] code_tx[*] cal_en busy done err}]
set_multicycle_path 2 -setup -to $slow_outputs
set_multicycle_path 1 -hold -to $slow_outputs
