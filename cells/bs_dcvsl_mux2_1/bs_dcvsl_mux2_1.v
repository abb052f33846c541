// bs_dcvsl_mux2_1: DCVSL MUX2, X = S ? A1 : A0, X_N = !X. Hand-written behavioural model, shared by both configurations.
// Inputs come as true/complement pairs (P, P_N) at VDDL swing; X and X_N are VDDH outputs.
// A pair that is not complementary (P == P_N) is not a valid DCVSL input: both outputs are x.
// The cell carries its own well taps, so the bodies are VGND / VPWR (no VNB / VPB pins).
// No VDDL pin: the cell has no device on VDDL (its inputs only drive NMOS gates).
`timescale 1ns / 1ps
`default_nettype none
module bs_dcvsl_mux2_1 (
    input  wire A0,
    input  wire A0_N,
    input  wire A1,
    input  wire A1_N,
    input  wire S,
    input  wire S_N,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VPWR,
`endif
    output wire X,
    output wire X_N
);
    wire valid = (A0 ^ A0_N) & (A1 ^ A1_N) & (S ^ S_N);
    wire f = S ? A1 : A0;
    assign X = valid ? f : 1'bx;
    assign X_N = valid ? ~f : 1'bx;
    specify
        // placeholder rise/fall delays (ns) until the characterised SDF replaces them
        (A0 *> X, X_N) = (0.3, 0.3);
        (A0_N *> X, X_N) = (0.3, 0.3);
        (A1 *> X, X_N) = (0.3, 0.3);
        (A1_N *> X, X_N) = (0.3, 0.3);
        (S *> X, X_N) = (0.3, 0.3);
        (S_N *> X, X_N) = (0.3, 0.3);
    endspecify
endmodule
`default_nettype wire
