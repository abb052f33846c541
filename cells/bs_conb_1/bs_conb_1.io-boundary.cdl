* bs_conb_1 (io-boundary): tie cell, HI = 1 and LO = 0 from a cross-coupled pair (no gate on a rail)
.subckt bs_conb_1 HI LO VGND VNB VPB VPWR
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
.ends
