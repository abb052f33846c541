* bs_lcff_cpn_2 (core-boundary): clocked-pseudo-NMOS level-converting flip-flop after Zhao et al.,
* TVLSI 2009, Fig. 6(b).
* Q takes D on the rising CLK edge; D and CLK arrive at VDDL swing, Q is full VDDH swing.
* Paper devices kept: P1 (weak, always on, gate VGND) pulls X up; N1 (D) - N3 (CLK) - N7 (CKBD) - N5
* (QFB, bottom of the stack: conditional discharge, off once Q = 1) pull X down during the implicit
* pulse CLK AND CKBD; P2 (gate X) pulls QI (the paper's Q node) up; N4 (CLK) - N6 (CKBD) - N2 (DB) pull
* QI down; I1 (VDDL inverter, DB = !D); I2/I3 keep QI (I3 weak, long L); I4 (QFB = !QI, slow long-L
* NMOS, so that N5 opens only after QI has risen); the pulse delay chain CK1, CK2, CK3 (three VDDL
* inverters, CKBD = !CLK delayed; the long-L CK1_MN and CK3_MN set the pulse width).  As in the
* paper, D, CLK, DB and CKBD swing to VDDL and reach only NMOS gates (N1, N2, N3, N4, N6, N7) and
* the VDDL inverters.
* Changes against the paper:
* - CK1_MN is long (L 1.5): CKB1 falls only once CLK is near VDDL, so the pulse window does not close
*   while a slow CLK edge is still low (at ff with a 1.5 ns clock slew a minimum CK1 let CKBD fall with
*   CLK at 1.12 V, X fell only to 0.53 V and D = 1 was lost); CK3_MN (L 0.5) keeps the fast-edge pulse.
* - No VDDL nwell: the VDDL-powered PMOS (I1_MP, CK1_MP, CK2_MP, CK3_MP; sources on VDDL) sit in the
*   cell's VDDH nwell, body VPWR (0.55 V reverse body bias, hence I1_MP wider than I1_MN).  No VDDL-
*   swing net gates a PMOS on VDDH, and nwell.2a to a VDDL well never arises.
* - I5 buffers Q from QN (I2's output) so the FO14 load sits off the keeper node QI (2 fingers).
* - Fingers (suffix a/b/c, one series stack per finger): N4, N6, N2 have 2 (the QI stack).
* Earlier versions restored D and CLK to VDDH with NMOS-input DCVSL pairs whose pass device sank the
* pair's PMOS current into the VDDL driver of CLK / D (a transient fight on every clock and data edge);
* that restore is gone: the paper's own VDDL inverters feed only NMOS gates.
* The cell is wider than the tap pitch and carries its own well taps: bodies are VGND / VPWR.
* Transistors: 30 (I5 in 2 fingers, fingers counted one by one); clocked: N3 N7 N4 (2) N6 (2) CK1
* (2) CK2 (2) CK3 (2) = 12 (paper: 23 / 10).
.subckt bs_lcff_cpn_2 CLK D Q VGND VPWR VDDL
XP1 X VGND VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XN1 X D n1 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN3 n1 CLK n2 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN7 n2 CKBD n3 VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN5 n3 QFB VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XP2 QI X VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XN4a QI CLK m1a VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN6a m1a CKBD m2a VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN2a m2a DB VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN4b QI CLK m1b VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN6b m1b CKBD m2b VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN2b m2b DB VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XI1_MN DB D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1_MP DB D VDDL VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
XCK1_MN CKB1 CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
XCK1_MP CKB1 CLK VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCK2_MN CKD1 CKB1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCK2_MP CKD1 CKB1 VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XCK3_MN CKBD CKD1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XCK3_MP CKBD CKD1 VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XI2_MN QN QI VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XI2_MP QN QI VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
XI3_MN QI QN VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=1
XI3_MP QI QN VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=1
XI4_MN QFB QI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI4_MP QFB QI VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XI5_MN Q QN VGND VGND sky130_fd_pr__nfet_01v8 m=2 w=0.65 l=0.15
XI5_MP Q QN VPWR VPWR sky130_fd_pr__pfet_01v8 m=2 w=1 l=0.15
.ends
