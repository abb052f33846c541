* bs_inv_4 (core-boundary): Y = !A, 4 fingers each side (m=4), w of one finger in um
.subckt bs_inv_4 A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 m=4 w=1 l=0.15
.ends
