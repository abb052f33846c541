* bs_lcff_cpn_2 (io-boundary): clocked-pseudo-NMOS level-converting flip-flop after Zhao et al.,
* TVLSI 2009, Fig. 6(b).
* Q takes D on the rising CLK edge; D and CLK arrive at VDDL swing, Q is full VDDH swing.
* Paper devices kept: P1 (weak, always on, gate VGND) pulls X up; N1 (D) - N3 (CLK) - N7 (CKBD) - N5
* (QFB, bottom of the stack: conditional discharge, off once Q = 1) pull X down during the implicit
* pulse CLK AND CKBD; P2 (gate X) pulls QI (the paper's Q node) up; N4 (CLK) - N6 (CKBD) - N2 (DB) pull
* QI down; I1 (VDDL inverter, DB = !D); I2/I3 keep QI (I3 weak, long L); I4 (QFB = !QI, slow long-L
* NMOS, so that N5 opens only after QI has risen); the pulse delay chain CK1, CK2, CK3 (three VDDL
* inverters, CKBD = !CLK delayed; the long-L CK1_MN and the wide CK1_MP / CK2_MP set the pulse
* width).  As in the paper, D, CLK, DB and CKBD swing to VDDL and reach only NMOS gates (N1, N2, N3,
* N4, N6, N7) and the VDDL inverters.
* Changes against the paper:
* - Pulse chain: CK1_MN long (L 1.0), CK1_MP / CK2_MP w 1.0, CK3_MN L 0.5.  With minimum CK1 / CK2
*   and a long CK3_MN (L 2.0) the body-biased CK2_MP raised CKD1 slowly and CK3_MN pulled CKBD down
*   over about 2 ns (extracted, ss: CKBD 80 % / 20 % at 2.63 / 4.56 ns after CLK), so the window stayed
*   open and the hold time for D rising was 2.39 ns at ss.  Now CKBD falls sharply at 1.40 / 1.91 ns
*   (ss; tt 1.10 / 1.53 ns) and that hold is 0.96 ns at ss.  The long-L CK1_MN keeps the window open
*   at slow clock edges: with L 0.5 a 6 ns clock slew lost captures (D = 1 and mostly D = 0) at tt,
*   ff, -40 C, 100 C and VDDL 1.65 V; L 0.75 and 1.0 capture up to a 12 ns slew at all of them.
* - No VDDL nwell: the VDDL-powered PMOS (I1_MP, CK1_MP, CK2_MP, CK3_MP; sources on VDDL) sit in the
*   cell's VDDH nwell, body VPWR (1.50 V reverse body bias, hence I1_MP in two fingers and the wide
*   CK3_MP).  No VDDL-swing net gates a PMOS on VDDH, and nwell.2a to a VDDL well never arises.
* - I5 buffers Q from QN (I2's output) so the FO14 load sits off the keeper node QI (2 fingers).
* - Fingers (suffix a/b/c, one series stack per finger): N1, N3, N7, N5 have 2 (the X stack); N4,
*   N6, N2 have 3 (the QI stack: three 1.8 V-gate devices in series against the keeper); I1_MP has
*   2.
* Earlier versions restored D and CLK to VDDH with NMOS-input DCVSL pairs whose pass device sank the
* pair's PMOS current into the VDDL driver of CLK / D (a transient fight on every clock and data edge);
* that restore is gone: the paper's own VDDL inverters feed only NMOS gates.
* The cell is wider than the tap pitch and carries its own well taps: bodies are VGND / VPWR.
* Transistors: 38 (I5 in 2 fingers, fingers counted one by one); clocked: N3 (2) N7 (2) N4 (3) N6
* (3) CK1 (2) CK2 (2) CK3 (2) = 16 (paper: 23 / 10).
.subckt bs_lcff_cpn_2 CLK D Q VGND VPWR VDDL
XP1 X VGND VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
XN1a X D n1a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3a n1a CLK n2a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN7a n2a CKBD n3a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN5a n3a QFB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN1b X D n1b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3b n1b CLK n2b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN7b n2b CKBD n3b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN5b n3b QFB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XP2 QI X VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XN4a QI CLK m1a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN6a m1a CKBD m2a VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2a m2a DB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN4b QI CLK m1b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN6b m1b CKBD m2b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2b m2b DB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN4c QI CLK m1c VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN6c m1c CKBD m2c VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2c m2c DB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI1_MN DB D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XI1_MPa DB D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI1_MPb DB D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XCK1_MN CKB1 CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XCK1_MP CKB1 CLK VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XCK2_MN CKD1 CKB1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK2_MP CKD1 CKB1 VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XCK3_MN CKBD CKD1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK3_MP CKBD CKD1 VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI2_MN QN QI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI2_MP QN QI VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI3_MN QI QN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3
XI3_MP QI QN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3
XI4_MN QFB QI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XI4_MP QFB QI VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XI5_MN Q QN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 m=2 w=0.75 l=0.5
XI5_MP Q QN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 m=2 w=1.5 l=0.5
.ends
