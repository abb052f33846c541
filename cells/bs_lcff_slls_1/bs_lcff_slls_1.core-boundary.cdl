* bs_lcff_slls_1 (core-boundary): slave-latch level-shifting (SLLS) master-slave flip-flop, Hamada et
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
*   VDDL-swing signal drives a PMOS on VDDH, and nwell.2a to a VDDL well never arises.  The body
*   effect (0.55 V reverse bias) weakens them.
* - The slave's two write stacks share one clocked foot N3 (only one of N1 / N2 is on at a time).
* The cell is wider than the tap pitch and carries its own well taps: bodies are VGND / VPWR.
* Transistors: 21; clocked: I1 (2), MIN_MP2, MIN_MN2, MFB_MP2, MFB_MN2, N3 = 7.
.subckt bs_lcff_slls_1 CLK D Q VGND VPWR VDDL
XI1_MN CKN CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1_MP CKN CLK VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMIN_MP1 a D VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMIN_MP2 MB CLK a VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMIN_MN2 MB CKN b VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN_MN1 b D VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFW_MN M MB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFW_MP M MB VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMFB_MP1 c M VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFB_MP2 MB CKN c VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMFB_MN2 MB CLK e VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFB_MN1 e M VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1 SB M t VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN2 S MB t VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XN3 t CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XP1 S SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XP2 SB S VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XN4 S SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 SB S VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI2_MN Q SB VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XI2_MP Q SB VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
