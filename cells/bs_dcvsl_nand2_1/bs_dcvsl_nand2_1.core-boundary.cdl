* bs_dcvsl_nand2_1 (core-boundary): X = !(A & B), X_N = A & B. DCVSL: true/complement inputs at VDDL swing (1.25 V) drive only
* the NMOS trees (nf is pulled low when X = 1, nfb when X = 0); cross-coupled VDDH (1.8 V) PMOS
* loads MP1/MP2 (weak, so the tree wins) and VDDH output inverters X = !nf, X_N = !nfb.
* No VDDL port: no device connects to VDDL (the inputs only reach NMOS gates), so the cell
* draws no VDDL current; the inputs' VDDL domain is the driver's.
* The cell carries its own well taps: the bodies are VGND / VPWR (no VNB / VPB ports).
.subckt bs_dcvsl_nand2_1 A A_N B B_N X X_N VGND VPWR
XMN1 nf A_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN2 nf B_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN3 nfb B m VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN4 m A VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMP1 nf nfb VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMP2 nfb nf VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMNX X nf VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X nf VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNXN X_N nfb VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPXN X_N nfb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
