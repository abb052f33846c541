// bs_lcff_slls_1: slave-latch level-shifting master-slave flip-flop (Hamada et al. 1998; the SLLS of
// Zhao et al., TVLSI 2009, Fig. 1(b)): VDDL master, DCVSL slave on VDDH. Q takes D on the rising edge
// of CLK. D and CLK arrive at VDDL swing, Q is full VDDH swing.
// The cell carries its own well taps, so the bodies are VGND / VPWR (no VNB / VPB pins).
// Hand-written behavioural model, shared by both configurations.
`timescale 1ns / 1ps
`default_nettype none
module bs_lcff_slls_1 (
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
        // Measured on the extracted cell at tt, VDDL-swing edges of 50 ps, 5 fF on Q (ns), until the
        // characterised SDF replaces them; the larger value of the two configurations:
        //   core-boundary: CLK->Q 0.32 rise / 0.81 fall, setup 0.30, hold -0.12
        //   io-boundary:   CLK->Q 0.55 rise / 0.91 fall, setup 0.78, hold -0.34
        // Q falls through the weak cross-coupled PMOS P2 (the DCVSL fight), hence the slow fall.
        (posedge CLK => (Q +: D)) = (0.55, 0.91);
        $setuphold(posedge CLK, D, 0.78, -0.12);
    endspecify
endmodule
`default_nettype wire
