// Latch and AND clock gate, mapped onto sg13g2_lgcp_1 for synthesis.
`timescale 1ns/1ps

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
