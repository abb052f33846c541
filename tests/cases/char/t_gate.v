// Hand-written test model: a differential gate with a VDDH-domain enable.
`timescale 1ns / 1ps
module t_gate (
    input  wire A,
    input  wire A_N,
    (* domain = "VDDH" *)
    input  wire EN,
    output wire X,
    output wire X_N
);
    assign X = EN & A;
    assign X_N = ~(EN & A);
    specify
        (A *> X, X_N) = (0.3, 0.3);
        (A_N *> X, X_N) = (0.3, 0.3);
        (EN => X) = (0.1, 0.1);
    endspecify
endmodule
