* bs_conb_1 (core-boundary): tie cell, HI = 1 and LO = 0 from a cross-coupled pair (no gate on a rail)
.subckt bs_conb_1 HI LO VGND VNB VPB VPWR
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
