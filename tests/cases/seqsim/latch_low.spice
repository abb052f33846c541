* latch_low: a hand-written transparent-low D latch (core-boundary devices, VDDH only), the damaged
* "flip-flop" of tests/test_lcff.py: Q follows D while CLK = 0 and holds while CLK = 1.  Sampled only at
* the end of each cycle of the seqsim timing (D changes at the start, CLK high from T/2 to 3T/4) it
* gives the same Q as a rising-edge flip-flop; but Q changes at the start of the cycle, before the
* clock edge, which seqsim.check_before_edge must report.
.subckt latch_low CLK D Q VGND VPWR
* CKB = !CLK
XCKB_N CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCKB_P CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
* input transmission gate D -> M, open while CLK = 0
XTI_N M CKB D VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTI_P M CLK D VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* MB = !M, Q = !MB
XI1_N MB M VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1_P MB M VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XI2_N Q MB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI2_P Q MB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
* feedback transmission gate Q -> M, open while CLK = 1
XTF_N M CLK Q VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTF_P M CKB Q VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
