* bs_lsbuf_dcvsl_1 (io-boundary): level-shifting buffer, A at VDDL swing (1.8 V) -> X at VDDH (3.3 V), X = A, 1x output.
* DCVSL: MN2 (gate VDDL, source A) makes the complement of A, so VDDL reaches only NMOS; W per finger in um
.subckt bs_lsbuf_dcvsl_1 A X VGND VNB VPB VPWR VDDL
XMN1 nb A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 nt VDDL A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 nb nt VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
XMP2 nt nb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
XMN3 X nb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP3 X nb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
