// Hand-written test model: 2-input NAND (Y = !(A & B)), non-ANSI ports, power pins always present.
`timescale 1ns / 1ps
module t_nand2 (Y, A, B, VPWR, VGND, VPB, VNB);
    output Y;
    input A, B;
    input VPWR, VGND, VPB, VNB;
    wire and0;
    and (and0, A, B);
    not (Y, and0);
    specify
        (A => Y) = (0.05, 0.04);
        (B => Y) = (0.05, 0.04);
    endspecify
endmodule
