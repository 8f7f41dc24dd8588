// Clock cells of zaptrel_cal on fixed kit cells, read in place of their behavioural models for synthesis.

// Latch and AND clock gate
module zaptrel_clock_gate (input clock, input enable, output gated_clock);
  sg13g2_lgcp_1 gate_cell (.CLK(clock), .GATE(enable), .GCLK(gated_clock));
endmodule

// NOR gate on the inverted clock
module zaptrel_clock_nor (input clock, input block, output gated_clock);
  sg13g2_nor2_1 gate_cell (.A(clock), .B(block), .Y(gated_clock));
endmodule

// AND gate of the hold-off counter
module zaptrel_clock_and (input clock, input enable, output gated_clock);
  sg13g2_and2_1 gate_cell (.A(clock), .B(enable), .X(gated_clock));
endmodule

// Root gate held high while closed
module zaptrel_root_gate (input clock, input enable, output gated_clock);
  wire disabled;
  sg13g2_inv_1 enable_cell (.A(enable), .Y(disabled));
  sg13g2_or2_1 gate_cell (.A(clock), .B(disabled), .X(gated_clock));
endmodule

// Divide-by-two from two latches
module zaptrel_clock_divider (input clock, input reset_n, output divided);
  wire following, settle;
  sg13g2_dllrq_1 low_cell (.D(divided), .GATE_N(clock), .RESET_B(reset_n), .Q(following));
  sg13g2_dlhrq_1 high_cell (.D(following), .GATE(clock), .RESET_B(reset_n), .Q(settle));
  sg13g2_inv_1 flip_cell (.A(settle), .Y(divided));
endmodule
