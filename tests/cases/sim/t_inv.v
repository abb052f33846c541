// Hand-written test model: inverter (Y = !A), power pins behind USE_POWER_PINS.
`timescale 1ns / 1ps
module t_inv (
    input  A,
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output Y
);
`ifndef USE_POWER_PINS
    supply1 VPWR; supply0 VGND; supply1 VPB; supply0 VNB;
`endif
    not (Y, A);
    specify
        (A => Y) = (0:0:0, 0:0:0);
    endspecify
endmodule
