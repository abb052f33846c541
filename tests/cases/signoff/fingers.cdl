* two-finger nfets (m=2, one of them on a continuation line), a two-finger pfet, trailing comment
.SUBCKT nand_x A B Y VGND VNB VPB VPWR
XMN1 Y A n1 VNB sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15
XMN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8
+ m=2 w=0.65 l=0.15   $ stacked
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=2
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS
