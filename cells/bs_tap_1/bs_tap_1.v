// bs_tap_1: well tap (no logic); the taps tie VNB to VGND and VPB to VPWR, so only the rails are ports
// (as in the CDL). Hand-written model, shared by both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_tap_1 (
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VPWR
`endif
);
endmodule
`default_nettype wire
