// bs_dcvsl_xor2_1: DCVSL XOR2, X = A ^ B, X_N = !(A ^ B). Hand-written behavioural model, shared by both configurations.
// Inputs come as true/complement pairs (P, P_N) at VDDL swing; X and X_N are VDDH outputs.
// A pair that is not complementary (P == P_N) is not a valid DCVSL input: both outputs are x.
// The cell carries its own well taps, so the bodies are VGND / VPWR (no VNB / VPB pins).
// No VDDL pin: the cell has no device on VDDL (its inputs only drive NMOS gates).
`timescale 1ns / 1ps
`default_nettype none
module bs_dcvsl_xor2_1 (
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VPWR,
`endif
    output wire X,
    output wire X_N
);
    wire valid = (A ^ A_N) & (B ^ B_N);
    wire f = A ^ B;
    assign X = valid ? f : 1'bx;
    assign X_N = valid ? ~f : 1'bx;
    specify
        // placeholder rise/fall delays (ns) until the characterised SDF replaces them
        (A *> X, X_N) = (0.3, 0.3);
        (A_N *> X, X_N) = (0.3, 0.3);
        (B *> X, X_N) = (0.3, 0.3);
        (B_N *> X, X_N) = (0.3, 0.3);
    endspecify
endmodule
`default_nettype wire
