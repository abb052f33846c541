// bs_lcff_phl_1: clocked-pseudo-NMOS level-converting flip-flop (Zhao et al., TVLSI 2009), 1x output driver.
// Q takes D on the rising edge of CLK. D and CLK arrive at VDDL swing, Q is full VDDH swing.
// The cell carries its own well taps, so the bodies are VGND / VPWR (no VNB / VPB pins).
// Hand-written behavioural model, shared by both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_lcff_phl_1 (
    input  wire CLK,
    input  wire D,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VPWR,
    input  wire VDDL,
`endif
    output wire Q
);
    reg q_r;
    always @(posedge CLK) q_r <= D;
    assign Q = q_r;
    specify
        // placeholder values (ns) until the characterised SDF replaces them; the pulse-window
        // hold is longer than a master-slave flop's
        (posedge CLK => (Q +: D)) = (0.45, 0.40);
        $setup(D, posedge CLK, 0.10);
        $hold(posedge CLK, D, 0.15);
    endspecify
endmodule
`default_nettype wire
