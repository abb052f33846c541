* bs_dcvsl_nand2_1 (io-boundary): X = !(A & B), X_N = A & B. DCVSL: true/complement inputs at VDDL swing (1.8 V) drive only
* the NMOS trees (nf is pulled low when X = 1, nfb when X = 0); cross-coupled VDDH (3.3 V) PMOS
* loads MP1/MP2 (weak, so the tree wins) and VDDH output inverters X = !nf, X_N = !nfb.
* No VDDL port: no device connects to VDDL (the inputs only reach NMOS gates), so the cell
* draws no VDDL current; the inputs' VDDL domain is the driver's.
* The cell carries its own well taps: the bodies are VGND / VPWR (no VNB / VPB ports).
* Every tree transistor has two fingers (suffix a/b) of w=0.75: one finger on a 1.8 V gate is too weak at ss.
.subckt bs_dcvsl_nand2_1 A A_N B B_N X X_N VGND VPWR
XMN1a nf A_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1b nf A_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2a nf B_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2b nf B_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3a nfb B m VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3b nfb B m VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4a m A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4b m A VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 nf nfb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMP2 nfb nf VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMNX X nf VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPX X nf VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNXN X_N nfb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPXN X_N nfb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
