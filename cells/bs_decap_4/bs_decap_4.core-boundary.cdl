* bs_decap_4 (core-boundary): nfet gate on VPWR over VGND, pfet gate on VGND over VPWR
.subckt bs_decap_4 VGND VNB VPB VPWR
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=1
XMP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.5 l=1
.ends
