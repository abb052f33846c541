// bs_lcff_phl_1: pulsed half-latch level-converting flip-flop (Ishihara, Sheikh, Nikolic 2004; the PHL
// of Zhao et al., TVLSI 2009, Fig. 3). Q takes D on the rising edge of CLK (the explicit pulse opens
// the latch for a short window after the edge). D and CLK arrive at VDDL swing, Q is full VDDH swing.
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
        // Measured on the extracted cell at tt, VDDL-swing edges of 50 ps, 5 fF on Q (ns), until the
        // characterised SDF replaces them; the larger value of the two configurations:
        //   core-boundary: CLK->Q 0.66 rise / 0.57 fall, setup -0.25, hold 0.60
        //   io-boundary:   CLK->Q 1.26 rise / 1.21 fall, setup -0.07, hold 0.91
        // A pulsed latch: data may arrive after the edge (negative setup) and must then stay for the
        // pulse (long hold).
        (posedge CLK => (Q +: D)) = (1.26, 1.21);
        $setuphold(posedge CLK, D, -0.07, 0.91);
    endspecify
endmodule
`default_nettype wire
