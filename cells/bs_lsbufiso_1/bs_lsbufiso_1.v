// bs_lsbufiso_1: level-shifting buffer with isolation, X = A & !SLEEP. Hand-written behavioural model,
// shared by both configurations. A is in the VDDL domain (VDDL swing); X is in the VDDH (VPWR) domain.
// SLEEP is the isolation input: active high and in the VDDH domain (full VPWR swing, it drives a PMOS).
// SLEEP = 1 forces X = 0 whatever A does, also while VDDL is off (A and VDDL at 0 V or floating).
`timescale 1ns / 1ps
`default_nettype none
module bs_lsbufiso_1 (
    input  wire A,
    (* domain = "VDDH" *)
    input  wire SLEEP,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
    input  wire VDDL,
`endif
    output wire X
);
    assign X = A & ~SLEEP;
    specify
        // rise/fall (ns): extracted tt core-boundary, 21 fF (io-boundary tt: 0.65, 0.74) until the SDF replaces them
        (A => X) = (0.28, 0.51);
        (SLEEP => X) = (0.1, 0.05);
    endspecify
endmodule
`default_nettype wire
