* a device with only three nets
.subckt inv A Y VGND VNB VPB VPWR
XMN1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
