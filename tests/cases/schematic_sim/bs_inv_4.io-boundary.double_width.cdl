* Damaged copy of cells/bs_inv_4/bs_inv_4.io-boundary.cdl, written by hand for the CDL-vs-extraction test:
* one device (XMP1) at double its width: the CDL is faster than wiring explains; must fail
.subckt bs_inv_4 A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 m=4 w=0.75 l=0.5
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 m=4 w=3 l=0.5
.ends
