// bs_decap_4: decoupling capacitor (no logic). Hand-written model, shared by both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_decap_4 (
`ifdef USE_POWER_PINS
    inout  wire VGND,
    inout  wire VNB,
    inout  wire VPB,
    inout  wire VPWR
`endif
);
endmodule
`default_nettype wire
