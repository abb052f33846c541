* bs_dcvsl_xor2_1 (io-boundary): X = A ^ B, X_N = !(A ^ B). DCVSL: true/complement inputs at VDDL swing (1.8 V) drive only
* the NMOS trees (nf is pulled low when X = 1, nfb when X = 0); cross-coupled VDDH (3.3 V) PMOS
* loads MP1/MP2 (long, so the tree wins) and VDDH output inverters X = !nf, X_N = !nfb.
* No VDDL port: no device connects to VDDL (the inputs only reach NMOS gates), so the cell
* draws no VDDL current; the inputs' VDDL domain is the driver's.
.subckt bs_dcvsl_xor2_1 A A_N B B_N X X_N VGND VNB VPB VPWR
XMN1 a1 A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2 a2 A_N VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3 nf B_N a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 nfb B a1 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN5 nf B a2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN6 nfb B_N a2 VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 nf nfb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMP2 nfb nf VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XMNX X nf VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPX X nf VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNXN X_N nfb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPXN X_N nfb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
