// bs_conb_1: tie cell, HI = 1, LO = 0. Hand-written behavioural model, shared by both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_conb_1 (
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output wire HI,
    output wire LO
);
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
`default_nettype wire
