// bs_fill_2: filler (no logic). Hand-written model, shared by both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_fill_2 (
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR
`endif
);
endmodule
`default_nettype wire
