// Hand-written test model: AND-OR-invert, Y = !((A1 & A2) | B1); asymmetric in its inputs.
`timescale 1ns / 1ps
module t_a21oi (
    output Y,
    input  A1,
    input  A2,
    input  B1
`ifdef USE_POWER_PINS
    , input VPWR, input VGND, input VPB, input VNB
`endif
);
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 => Y) = (0.1, 0.1);
        (A2 => Y) = (0.1, 0.1);
        (B1 => Y) = (0.08, 0.08);
    endspecify
endmodule
