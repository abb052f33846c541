* bs_lsbuf_dcvsl_1 (core-boundary): level-shifting buffer, A at VDDL swing (1.25 V) -> X at VDDH (1.8 V), X = A, 1x output.
* DCVSL: MN2 (gate VDDL, source A) makes the complement of A, so VDDL reaches only NMOS; w of one finger in um, m = parallel fingers
.subckt bs_lsbuf_dcvsl_1 A X VGND VNB VPB VPWR VDDL
XMN1 nb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN2 nt VDDL A VNB sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMP1 nb nt VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.4
XMP2 nt nb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.4
XMN3 X nb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X nb VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
