* Damaged copy of cells/bs_inv_4/bs_inv_4.core-boundary.cdl, written by hand for the CDL-vs-extraction test:
* one device (XMP1) at half its width: the CDL is slower than the layout; must fail
.subckt bs_inv_4 A Y VGND VNB VPB VPWR
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 m=4 w=0.5 l=0.15
.ends
