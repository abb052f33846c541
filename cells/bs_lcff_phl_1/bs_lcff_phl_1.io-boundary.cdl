* bs_lcff_phl_1 (io-boundary): pulsed half-latch level-converting flip-flop (PHL), Ishihara, Sheikh
* and Nikolic, TVLSI 2004, as drawn in Zhao et al., TVLSI 2009, Fig. 3 (NMOS pass-transistor level shift).
* Paper devices kept: I1 (VDDL inverter, D -> DB), N1 (NMOS pass transistor, gate the pulse P: the level
* shift, node SF reaches VDDL - Vth), I2 (VDDH keeper QI -> SF that lifts SF to VDDH), N3 (gate P) - N2
* (gate DB), the series pair that pulls QI low so that I2 can lift SF.
* Devices the figure leaves unnamed, named here: I3 (SF -> QI, the latch's forward inverter), I4 (output
* inverter SF -> Q, so Q = D and the load sits off the keeper loop) and the pulse generator CK1..CK3.
* Changes against the paper:
* - The clock arrives at VDDL swing, so the pulse generator cannot start with a VDDH inverter: CK1 restores
*   CLK to VDDH as an NMOS-input DCVSL pair (CK1_MNA gate CLK pulls CKBH low, CK1_MNB gate VDDL / source
*   CLK pulls CKH low when CLK = 0, CK1_MPA/CK1_MPB cross-coupled, long L so they lose to the NMOS behind
*   the VDDL clock driver).  CK2 (slow-rising, long-L PMOS) gives CKD = !CKBH late; CK3 = NOR(CKBH, CKD)
*   is the pulse P (high from the rising CLK edge until CKD rises).  The paper's generator (inverter
*   chain, NAND, inverter) is replaced by this NOR form: the pulse starts one NMOS pull-down after CLK
*   rises instead of waiting for CKH's slow DCVSL rise.
* - No VDDL nwell: I1_MP (source VDDL) sits in the cell's VDDH nwell, body VPWR.  D and CLK (VDDL swing)
*   reach only NMOS gates and this VDDL-sourced PMOS, which turns fully off at D = VDDL; no VDDL-swing
*   signal drives a PMOS on VDDH, and hvnwell.8 to a VDDL well never arises.  The body effect (1.5 V
*   reverse bias) halves I1_MP's current, hence its two fingers (I1_MPa/b).
* - I2 is asymmetric: I2_MN long (it must lose to I1_MP through N1 when D falls), I2_MP shorter (it
*   restores SF to VDDH once N3-N2 has pulled QI low).  N3-N2 have two fingers each (a/b): their gates
*   see P and a VDDL-level DB against I3_MP.
* The cell is wider than the tap pitch and carries its own well taps: bodies are VGND / VPWR.
* Transistors: 24 (21 devices, I1_MP, N2, N3 in two fingers); clocked: CK1 (4), CK2 (2), CK3 (4),
* N1, N3a/b = 13 (paper: 23 / 14 with its inverter-chain generator).
.subckt bs_lcff_phl_1 CLK D Q VGND VPWR VDDL
XCK1_MNA CKBH CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XCK1_MNB CKH VDDL CLK VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XCK1_MPA CKBH CKH VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
XCK1_MPB CKH CKBH VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
XCK2_MN CKD CKBH VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK2_MP CKD CKBH VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
XCK3_MNA P CKD VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK3_MNB P CKBH VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCK3_MPA k1 CKD VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XCK3_MPB P CKBH k1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI1_MN DB D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI1_MPa DB D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XI1_MPb DB D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XN1 SF P DB VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3a QI P n1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2a n1 DB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3b QI P n2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2b n2 DB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI2_MN SF QI VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
XI2_MP SF QI VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XI3_MN QI SF VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XI3_MP QI SF VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XI4_MN Q SF VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI4_MP Q SF VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
