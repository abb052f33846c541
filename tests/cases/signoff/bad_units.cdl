.subckt inv A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65u l=0.15u
.ends
