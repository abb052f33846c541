// Hand-written test model: tie cell with constant HI and LO outputs.
`timescale 1ns / 1ps
module t_conb (HI, LO, VPWR, VGND, VPB, VNB);
    output HI, LO;
    input VPWR, VGND, VPB, VNB;
    assign HI = 1'b1;
    assign LO = 1'b0;
endmodule
