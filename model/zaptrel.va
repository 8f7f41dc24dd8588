`include "constants.vams"
`include "disciplines.vams"

// SHUNT ELEMENT
// The channel between d and s is on when the gate stands above s by more
// than vth. The state is a tanh of the gate voltage so that the element
// stays smooth for the Newton iteration. The off device loses through its
// gate and substrate to the body b, so roff runs from d to b.
module zaptrel_shunt(d, s, g, b);
    inout d, s, b;
    input g;
    electrical d, s, g, b;

    parameter real ron = 4.0 from (0:inf);      // on resistance
    parameter real coff = 60e-15 from [0:inf);  // off capacitance, d to s
    parameter real roff = 1e3 from (0:inf);     // off-state loss, d to b
    parameter real vth = 0.6;
    parameter real vwidth = 0.05 from (0:inf);

    real on;

    analog begin
        on = 0.5 * (1.0 + tanh((V(g, s) - vth) / vwidth));
        I(d, s) <+ on * V(d, s) / ron;
        I(d, s) <+ ddt((1.0 - on) * coff * V(d, s));
        I(d, b) <+ (1.0 - on) * V(d, b) / roff;
    end
endmodule

// BANK ELEMENT
// Three branches of 1, 2 and 4 unit capacitors from rf, each through a
// switch to vss. A switch is Ron when its bit is on and Coff with its loss
// in parallel when off. cpar holds the rest of the cell between rf and vss.
module zaptrel_bank(rf, vss, b0, b1, b2);
    inout rf, vss;
    input b0, b1, b2;
    electrical rf, vss, b0, b1, b2;
    electrical x0, x1, x2;

    parameter real cunit = 29e-15 from (0:inf);
    parameter real ron0 = 8.0 from (0:inf);
    parameter real ron1 = 4.0 from (0:inf);
    parameter real ron2 = 2.0 from (0:inf);
    parameter real coff0 = 30e-15 from [0:inf);
    parameter real coff1 = 60e-15 from [0:inf);
    parameter real coff2 = 120e-15 from [0:inf);
    parameter real roff0 = 4e3 from (0:inf);
    parameter real roff1 = 2e3 from (0:inf);
    parameter real roff2 = 1e3 from (0:inf);
    parameter real cpar = 0.0;
    parameter real vth = 0.6;
    parameter real vwidth = 0.05 from (0:inf);

    real on0, on1, on2;

    analog begin
        on0 = 0.5 * (1.0 + tanh((V(b0, vss) - vth) / vwidth));
        on1 = 0.5 * (1.0 + tanh((V(b1, vss) - vth) / vwidth));
        on2 = 0.5 * (1.0 + tanh((V(b2, vss) - vth) / vwidth));

        // unit capacitors
        I(rf, x0) <+ ddt(cunit * V(rf, x0));
        I(rf, x1) <+ ddt(2.0 * cunit * V(rf, x1));
        I(rf, x2) <+ ddt(4.0 * cunit * V(rf, x2));

        // switches
        I(x0, vss) <+ V(x0, vss) * (on0 / ron0 + (1.0 - on0) / roff0);
        I(x0, vss) <+ ddt((1.0 - on0) * coff0 * V(x0, vss));
        I(x1, vss) <+ V(x1, vss) * (on1 / ron1 + (1.0 - on1) / roff1);
        I(x1, vss) <+ ddt((1.0 - on1) * coff1 * V(x1, vss));
        I(x2, vss) <+ V(x2, vss) * (on2 / ron2 + (1.0 - on2) / roff2);
        I(x2, vss) <+ ddt((1.0 - on2) * coff2 * V(x2, vss));

        // fixed part
        I(rf, vss) <+ ddt(cpar * V(rf, vss));
    end
endmodule
