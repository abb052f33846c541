// t_dffs: falling-edge D flip-flop with asynchronous active-high SET, outputs Q and QN (test case).
`timescale 1ns / 1ps
module t_dffs (input wire CLK, input wire D, input wire SET,
`ifdef USE_POWER_PINS
    input wire VGND, input wire VPWR,
`endif
    output wire Q, output wire QN);
    reg q_r;
    always @(negedge CLK or posedge SET)
        if (SET) q_r <= 1'b1;
        else q_r <= D;
    assign Q = q_r;
    assign QN = ~q_r;
endmodule
