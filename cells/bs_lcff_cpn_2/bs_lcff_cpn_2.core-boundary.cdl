* bs_lcff_cpn_2 (core-boundary): clocked-pseudo-NMOS level-converting flip-flop after Zhao et al., TVLSI 2009, Fig. 6(b).
* D and CLK arrive at VDDL swing and reach only NMOS gates (N1, N3, N4, I1_MNA, CK1_MNA) and NMOS
* sources (I1_MNB, CK1_MNB, gate on VDDL); every PMOS and every inverter runs on VDDH, so the cell
* needs no VDDL nwell (the nwell.2a / hvnwell.8 spacing to the VDDH well never arises).
* Paper devices kept: P1 (weak, always on, gate VGND) pulls X up; N1 (D) - N3 (CLK) - N7 (CKBD)
* - N5 (QFB, bottom: conditional discharge) pull X down; P2 (gate X) pulls QI up; N4 (CLK) - N6 (CKBD)
* - N2 (DBH) pull QI down; I2/I3 keep QI (I3 weak), I4 makes QFB = !QI.
* Changes against the paper, all to keep VDDL off every PMOS:
* - I1 (the paper's VDDL inverter D -> N2 gate) is an NMOS-input DCVSL pair on VDDH: I1_MNA (gate D)
*   pulls DBH low, I1_MNB (gate VDDL, source D) pulls DH low when D = 0, I1_MPA/I1_MPB cross-coupled.
* - The implicit pulse: CK1 restores CLK to VDDH the same way (CKH), CK2 (slow long-L nfet) gives the
*   delayed complement CKBD = !CKH; the pulse window is CLK AND CKBD on N3/N7 and N4/N6.
* - I5 buffers Q from QN so the output load sits off the keeper node QI (2 finger(s)).
* The cell is wider than the tap pitch and carries its own well taps: bodies are VGND / VPWR.
* Transistors: 29 (I5 as 2 fingers each); clocked: N3 N4 N6 N7, CK1 (4), CK2 (2) = 10.
.subckt bs_lcff_cpn_2 CLK D Q VGND VPWR VDDL
XP1 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XN1 X D n1 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN3 n1 CLK n2 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN7 n2 CKBD n3 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN5 n3 QFB VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XP2 QI X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN4 QI CLK m1 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN6 m1 CKBD m2 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN2 m2 DBH VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XI1_MNA DBH D VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XI1_MNB DH VDDL D VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XI1_MPA DBH DH VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI1_MPB DH DBH VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI2_MN QN QI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2_MP QN QI VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI3_MN QI QN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
XI3_MP QI QN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1.5
XI4_MN QFB QI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI4_MP QFB QI VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCK1_MNA CKBH CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XCK1_MNB CKH VDDL CLK VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XCK1_MPA CKBH CKH VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCK1_MPB CKH CKBH VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCK2_MN CKBD CKH VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=2
XCK2_MP CKBD CKH VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI5_MN Q QN VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=2
XI5_MP Q QN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=2
.ends
