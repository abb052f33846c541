// Hand-written test model: HV inverter (Y = !A)
`timescale 1ns / 1ps
module t_inv_hv (input A, output Y, input VPWR, input VGND, input VPB, input VNB);
    assign Y = !A;
endmodule
