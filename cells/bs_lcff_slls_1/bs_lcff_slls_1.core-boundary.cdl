* bs_lcff_slls_1 (core-boundary): slave-latch level-shifting (SLLS) master-slave flip-flop of Hamada et
* al., CICC 1998, as described in Zhao et al., TVLSI 2009, Sec. II-A and Fig. 1(b): the master latch runs
* on VDDL, the slave latch is a DCVSL level converter on VDDH whose VDDL-swing inputs (M, MB, CLK) reach
* only NMOS gates.  The figure is not in our copy of the paper; the circuit follows its text.
* Rising edge: the master is transparent while CLK = 0, the slave is written while CLK = 1.  D and CLK
* arrive at VDDL swing, Q is full VDDH swing.
* Devices: P1/P2 are the cross-coupled VDDH PMOS of the paper's DCVSL scheme (Fig. 1(a)); the paper names
* no other SLLS device, so: I1 clock inverter CLK -> CKN (VDDL); master transmission gates TG1 (D -> X,
* open while CLK = 0) and TG2 (M -> X, open while CLK = 1), inverters MI1 (MB = !X) and MI2 (M = !MB);
* slave pull-downs N1 (gate M, pulls SB) and N2 (gate MB, pulls S) over the clocked foot N3 (gate CLK),
* N4/N5 the slave's NMOS keepers (P1/N4: SB -> S, P2/N5: S -> SB); I2 output inverter Q = !SB, so Q = D
* and the load sits off the latch.
* Changes against the paper:
* - No VDDL nwell: the VDDL-powered PMOS (I1, TG1, TG2, MI1, MI2; sources and drains at VDDL level) sit
*   in the cell's VDDH nwell, body VPWR.  They are driven only by VDDL-swing signals and turn fully off
*   at VDDL; no VDDL-swing signal drives a PMOS on VDDH, and nwell.2a to a VDDL well never arises.  The
*   body effect (0.55 V reverse bias) weakens them.
* - The slave's two write stacks share one clocked foot N3 (only one of N1 / N2 is on at a time).
* The cell is wider than the tap pitch and carries its own well taps: bodies are VGND / VPWR.
* Transistors: 19; clocked: I1 (2), TG1 (2), TG2 (2), N3 = 7.
.subckt bs_lcff_slls_1 CLK D Q VGND VPWR VDDL
XI1_MN CKN CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XI1_MP CKN CLK VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XTG1_MN X CKN D VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG1_MP X CLK D VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XTG2_MN X CLK M VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTG2_MP X CKN M VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMI1_MN MB X VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI1_MP MB X VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMI2_MN M MB VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMI2_MP M MB VDDL VPWR sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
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
