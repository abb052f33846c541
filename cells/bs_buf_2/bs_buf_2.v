// bs_buf_2: buffer, X = A. Hand-written behavioural model, shared by both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_buf_2 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire X
);
    assign X = A;
    specify
        // placeholder rise/fall delays (ns) until the characterised SDF replaces them
        (A => X) = (0.1, 0.08);
    endspecify
endmodule
`default_nettype wire
