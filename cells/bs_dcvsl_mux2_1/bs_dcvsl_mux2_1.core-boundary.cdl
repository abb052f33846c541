* bs_dcvsl_mux2_1 (core-boundary): X = S ? A1 : A0, X_N = !X. DCVSL: true/complement inputs at VDDL swing (1.25 V) drive only
* the NMOS trees (nf is pulled low when X = 1, nfb when X = 0); cross-coupled VDDH (1.8 V) PMOS
* loads MP1/MP2 (weak, so the tree wins) and VDDH output inverters X = !nf, X_N = !nfb.
* No VDDL port: no device connects to VDDL (the inputs only reach NMOS gates), so the cell
* draws no VDDL current; the inputs' VDDL domain is the driver's.
* The cell carries its own well taps: the bodies are VGND / VPWR (no VNB / VPB ports).
.subckt bs_dcvsl_mux2_1 A0 A0_N A1 A1_N S S_N X X_N VGND VPWR
XMN1 s1 S VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN2 s0 S_N VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN3 nf A1 s1 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN4 nfb A1_N s1 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN5 nf A0 s0 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMN6 nfb A0_N s0 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XMP1 nf nfb VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMP2 nfb nf VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XMNX X nf VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPX X nf VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMNXN X_N nfb VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPXN X_N nfb VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
