// bs_lsbuf_dcvsl_4: level-shifting buffer, X = A, 4x output drive. Hand-written behavioural model,
// shared by both configurations. A is in the VDDL domain (VDDL swing), X in the VDDH (VPWR) domain.
`timescale 1ns / 1ps
`default_nettype none
module bs_lsbuf_dcvsl_4 (
    input  wire A,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    input  wire VDDL,
`endif
    output wire X
);
    assign X = A;
    specify
        // rise/fall (ns): extracted tt core-boundary, 21 fF (io-boundary tt: 0.70, 1.06) until the SDF replaces them
        (A => X) = (0.19, 0.66);
    endspecify
endmodule
`default_nettype wire
