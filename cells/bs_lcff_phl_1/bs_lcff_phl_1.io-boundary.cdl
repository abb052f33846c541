* bs_lcff_phl_1 (io-boundary): pulsed half-latch level-converting flip-flop (PHL) of Ishihara, Sheikh
* and Nikolic, TVLSI 2004, as described in Zhao et al., TVLSI 2009, Sec. II-B and Fig. 3 (NMOS
* pass-transistor level shift, explicit pulse generator).  The figure is not in our copy of the paper;
* the circuit follows its text.  Q takes D on the rising CLK edge; D and CLK arrive at VDDL swing, Q is
* full VDDH swing.
* Paper devices kept: I1 (VDDL inverter D -> DB), N1 (NMOS pass transistor, gate the pulse P: the level
* shift, SF reaches at most VDDL through it), I2 (VDDH keeper QI -> SF that lifts SF to VDDH), N3 (gate
* P) over N2 (gate DB), the series pair that pulls the paper's output node (QI here) low so that I2 can
* lift SF; I3 (SF -> QI) the forward inverter that drives that node.
* Changes against the paper:
* - Output: the paper takes Q at the N3-N2 node; here that node is the internal QI and I4 (QI -> QN),
*   I5 (QN -> Q) buffer it, so the output load sits off the keeper loop and the port is Q = D.
* - Pulse generator (the paper's inverter chain, NAND and inverter on VDDH cannot take a VDDL-swing
*   clock): CK0 (VDDL inverter, CKBL = !CLK) and the NMOS-input DCVSL pair CK1 (CK1_MNA gate CLK pulls
*   CKBH low, CK1_MNB gate CKBL pulls CKH low, cross-coupled CK1_MPA/CK1_MPB) restore the clock to VDDH;
*   CK2 (slow-rising, long-L PMOS) gives CKD = !CKBH late; CK3 = NOR(CKBH, CKD) is the pulse P, high
*   from the rising CLK edge until CKD rises.
* - No VDDL nwell: the VDDL-powered PMOS (I1_MP, CK0_MP; sources on VDDL) sit in the cell's VDDH nwell,
*   body VPWR.  They are driven only by VDDL-swing signals and turn fully off at VDDL; no VDDL-swing
*   signal drives a PMOS on VDDH, and hvnwell.8 to a VDDL well never arises.  The body effect (1.5 V
*   reverse bias) halves their current, hence I1_MP's four fingers.
* - I2 is asymmetric: I2_MN long (it must lose to I1_MP through N1 when D falls), I2_MP shorter (it
*   restores SF to VDDH once N3-N2 has pulled QI low) but still weak (N1 and I1_MN must beat it when
*   D rises).
* - Fingers (suffix a/b/c/d): I1_MP has four, N2 and N3 three, CK1_MNA (whose 1.8 V gate starts the
*   pulse) two.  Writing D = 0, DB must charge SF through N1 against the keeper I2_MN and N3-N2 (N2's
*   gate on DB) must pull QI low against I3_MP, fully on while SF is only at VDDL - Vth: with two I1_MP
*   and two N3-N2 fingers DB sagged to 1.14 V at tt -40 C (1.03 V at VDDL 1.65 V), QI got no lower than
*   1.68 V (2.71 V) during the pulse and D = 0 was lost.
* The cell is wider than the tap pitch and carries its own well taps: bodies are VGND / VPWR.
* Transistors: 33 (fingers counted one by one); clocked: CK0 (2), CK1 (5), CK2 (2), CK3 (4), N1,
* N3 (3) = 17 (paper: 23 / 14).
.subckt bs_lcff_phl_1 CLK D Q VGND VPWR VDDL
XCK0_MN CKBL CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK0_MP CKBL CLK VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XCK1_MNAa CKBH CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XCK1_MNAb CKBH CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XCK1_MNB CKH CKBL VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XCK1_MPA CKBH CKH VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
XCK1_MPB CKH CKBH VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.6
XCK2_MN CKD CKBH VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK2_MP CKD CKBH VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
XCK3_MNA P CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK3_MNB P CKBH VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK3_MPA k1 CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XCK3_MPB P CKBH k1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI1_MN DB D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI1_MPa DB D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI1_MPb DB D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI1_MPc DB D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI1_MPd DB D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XN1 SF P DB VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3a QI P n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2a n1 DB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3b QI P n2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2b n2 DB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3c QI P n3 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2c n3 DB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI2_MN SF QI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XI2_MP SF QI VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XI3_MN QI SF VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XI3_MP QI SF VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XI4_MN QN QI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI4_MP QN QI VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XI5_MN Q QN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI5_MP Q QN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
