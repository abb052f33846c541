* bs_buf_8 (io-boundary): X = A; 2-finger input inverter into an 8-finger output inverter
.subckt bs_buf_8 A X VGND VNB VPB VPWR
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=2 w=0.75 l=0.5
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=2 w=1.5 l=0.5
XMN2 X n1 VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=8 w=0.75 l=0.5
XMP2 X n1 VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=8 w=1.5 l=0.5
.ends
