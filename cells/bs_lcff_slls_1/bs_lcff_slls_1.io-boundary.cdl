* bs_lcff_slls_1 (io-boundary): slave-latch level-shifting (SLLS) master-slave flip-flop, Hamada et
* al., CICC 1998, as described in Zhao et al., TVLSI 2009, Fig. 1(b): the master latch runs on VDDL, the
* slave latch is a DCVSL level converter on VDDH whose VDDL-swing inputs (M, MB, CLK) reach only NMOS.
* Rising edge: the master is transparent while CLK = 0, the slave is written while CLK = 1.
* Devices: P1/P2 are the cross-coupled VDDH PMOS of the paper's DCVSL scheme (Fig. 1(a)); the figure
* names no other device, so: I1 clock inverter CLK -> CKN (VDDL); master clocked-CMOS input MIN
* (MB = !D while CLK = 0), forward inverter MFW (M = !MB), clocked feedback MFB (MB = !M while CLK = 1);
* slave pull-downs N1 (gate M, pulls SB) and N2 (gate MB, pulls S) over the shared clocked foot N3
* (gate CLK); N4/N5 the slave's NMOS keepers (P1/N4: SB -> S, P2/N5: S -> SB); I2 output inverter
* Q = !SB, so Q = D and the load sits off the latch.
* Changes against the paper:
* - No VDDL nwell: the VDDL-powered PMOS of I1, MIN, MFW and MFB (sources on VDDL) sit in the cell's
*   VDDH nwell, body VPWR.  They are driven only by VDDL-swing signals and turn fully off at VDDL; no
*   VDDL-swing signal drives a PMOS on VDDH, and hvnwell.8 to a VDDL well never arises.  The body
*   effect (1.5 V reverse bias) halves their current, hence w = 1.5 on the forward path.
* - The slave's two write stacks share one clocked foot N3 (only one of N1 / N2 is on at a time).
* - N1, N2 and N3 have two fingers each (a/b): a 1.8 V gate on one 0.75 um finger in series loses to
*   the 3.3 V cross-coupled PMOS at ss.
* The cell is wider than the tap pitch and carries its own well taps: bodies are VGND / VPWR.
* Transistors: 24 (21 devices, N1-N3 in two fingers); clocked: I1 (2), MIN_MP2, MIN_MN2, MFB_MP2,
* MFB_MN2, N3a/b = 8.
.subckt bs_lcff_slls_1 CLK D Q VGND VPWR VDDL
XI1_MN CKN CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XI1_MP CKN CLK VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMIN_MP1 a D VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMIN_MP2 MB CLK a VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMIN_MN2 MB CKN b VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIN_MN1 b D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMFW_MN M MB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMFW_MP M MB VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMFB_MP1 c M VDDL VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMFB_MP2 MB CKN c VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
XMFB_MN2 MB CLK e VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMFB_MN1 e M VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN1a SB M t VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN1b SB M t VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2a S MB t VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN2b S MB t VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3a t CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XN3b t CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XP1 S SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.7
XP2 SB S VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.7
XN4 S SB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XN5 SB S VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XI2_MN Q SB VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XI2_MP Q SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
