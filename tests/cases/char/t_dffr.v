// Hand-written test model: D flip-flop with active-low clear and active-high preset, every check kind.
`timescale 1ns / 1ps
module t_dffr (
    input  wire CLK,
    input  wire D,
    input  wire RN,
    input  wire SET,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VPWR,
`endif
    output wire Q
);
    reg q_r;
    always @(posedge CLK or negedge RN or posedge SET)
        if (!RN) q_r <= 1'b0;
        else if (SET) q_r <= 1'b1;
        else q_r <= D;
    assign Q = q_r;
    specify
        specparam tcq = 0.3;
        (posedge CLK => (Q +: D)) = (tcq, tcq);   // clock to Q
        (negedge RN => (Q +: 1'b0)) = (0.2, 0.2);
        (posedge SET => (Q +: 1'b1)) = (0.2, 0.2);
        $setup(D, posedge CLK, 0.1);
        $hold(posedge CLK, D, 0.05);
        $recovery(posedge RN, posedge CLK, 0.1);
        $removal(posedge RN, posedge CLK, 0.1);
    endspecify
endmodule
