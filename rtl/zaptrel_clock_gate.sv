// Clock cells of the calibration logic, each mapped onto fixed kit cells for synthesis.
`timescale 1ns/1ps

// Latch and AND clock gate (sg13g2_lgcp_1)
module zaptrel_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

  logic enable_latched;

  always_latch
    if (!clock) enable_latched <= enable;

  assign gated_clock = clock & enable_latched;

endmodule

// AND gate for an enable that changes only while clock is low (sg13g2_and2_1)
module zaptrel_clock_and (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

  assign gated_clock = clock & enable;

endmodule

// Root gate held high while closed (sg13g2_inv_1, sg13g2_or2_1), so that
// clk reaches one gate input and nothing behind it toggles
module zaptrel_root_gate (
    input  logic clock,
    input  logic enable,
    output logic gated_clock
);

  assign gated_clock = clock || !enable;

endmodule

// Divide-by-two from two latches (sg13g2_dllrq_1, sg13g2_dlhrq_1,
// sg13g2_inv_1), which draws about a third less than a toggling register.
// Reset leaves divided high, so that the sequencer's NOR gate stays closed
// through the first clock after the root gate opens.
module zaptrel_clock_divider (
    input  logic clock,
    input  logic reset_n,
    output logic divided   // changes just after a rising clock edge
);

  logic next;

  always_latch
    if (!reset_n)    next <= 1'b1;
    else if (!clock) next <= !divided;

  always_latch
    if (!reset_n)   divided <= 1'b1;
    else if (clock) divided <= next;

endmodule
