* Damaged copy of cells/bs_inv_4/bs_inv_4.io-boundary.cdl, written by hand for the CDL-vs-extraction test:
* the four-finger devices written w=<one finger> nf=4 (ngspice: a total width of one finger); must fail
.subckt bs_inv_4 A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5 nf=4
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 nf=4
.ends
