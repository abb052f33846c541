// bs_dfrtp_1: D flip-flop, rising edge, active-low asynchronous reset (RESET_B = 0 -> Q = 0).
// VDDH only; the reference for the level-converting flip-flops. The cell carries its own well taps,
// so the bodies are VGND / VPWR (no VNB / VPB pins). Hand-written behavioural model, both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_dfrtp_1 (
    input  wire CLK,
    input  wire D,
    input  wire RESET_B,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VPWR,
`endif
    output wire Q
);
    reg q_r;
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q_r <= 1'b0;
        else q_r <= D;
    assign Q = q_r;
    specify
        // placeholder values (ns) until the characterised SDF replaces them
        (posedge CLK => (Q +: D)) = (0.35, 0.30);
        (negedge RESET_B => (Q +: 1'b0)) = (0.25, 0.25);
        $setup(D, posedge CLK, 0.15);
        $hold(posedge CLK, D, 0.05);
        $recovery(posedge RESET_B, posedge CLK, 0.15);
    endspecify
endmodule
`default_nettype wire
