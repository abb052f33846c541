// bs_inv_1: inverter, Y = !A. Hand-written behavioural model, shared by both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_inv_1 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire Y
);
    assign Y = ~A;
    specify
        // placeholder rise/fall delays (ns) until the characterised SDF replaces them
        (A => Y) = (0.06, 0.04);
    endspecify
endmodule
`default_nettype wire
