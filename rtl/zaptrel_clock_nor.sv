// NOR clock gate for an inverted clock, mapped onto sg13g2_nor2_1 for synthesis.
`timescale 1ns/1ps

module zaptrel_clock_nor (
    input  logic clock,
    input  logic block,   // changes only while clock is high
    output logic gated_clock
);

  assign gated_clock = !(clock || block);

endmodule
