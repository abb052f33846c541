* bs_inv_4's old, wrong form: w of one finger with nf=4 (ngspice reads a total width of 0.65 um)
.subckt inv_nf A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=4
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 m=4 w=1 l=0.15
.ends
