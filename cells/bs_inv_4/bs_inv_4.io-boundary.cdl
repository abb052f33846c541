* bs_inv_4 (io-boundary): Y = !A, 4 fingers each side (m=4), w of one finger in um
.subckt bs_inv_4 A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=4 w=0.75 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=4 w=1.5 l=0.5
.ends
