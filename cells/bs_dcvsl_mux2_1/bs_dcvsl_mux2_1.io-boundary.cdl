* bs_dcvsl_mux2_1 (io-boundary): X = S ? A1 : A0, X_N = !X. DCVSL: true/complement inputs at VDDL swing (1.8 V) drive only
* the NMOS trees (nf is pulled low when X = 1, nfb when X = 0); cross-coupled VDDH (3.3 V) PMOS
* loads MP1/MP2 (weak, so the tree wins) and VDDH output inverters X = !nf, X_N = !nfb.
* No VDDL port: no device connects to VDDL (the inputs only reach NMOS gates), so the cell
* draws no VDDL current; the inputs' VDDL domain is the driver's.
* The cell carries its own well taps: the bodies are VGND / VPWR (no VNB / VPB ports).
* Every tree transistor has two fingers (suffix a/b) of w=0.75: one finger on a 1.8 V gate is too weak at ss.
.subckt bs_dcvsl_mux2_1 A0 A0_N A1 A1_N S S_N X X_N VGND VPWR
XMN1a s1 S VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1b s1 S VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2a s0 S_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2b s0 S_N VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3a nf A1 s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN3b nf A1 s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4a nfb A1_N s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4b nfb A1_N s1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN5a nf A0 s0 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN5b nf A0 s0 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN6a nfb A0_N s0 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN6b nfb A0_N s0 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 nf nfb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMP2 nfb nf VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMNX X nf VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPX X nf VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMNXN X_N nfb VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMPXN X_N nfb VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
