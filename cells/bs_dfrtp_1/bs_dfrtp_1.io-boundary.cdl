* bs_dfrtp_1 (io-boundary): master-slave D flip-flop, rising edge, active-low asynchronous reset RESET_B.
* VDDH only (the reference for the level-converting flip-flops; no VDDL pin).
* Clocked-CMOS latches: CKN = !CLK, CKP = !CKN; master MIN (MX = !D while CLK = 0), MFW (MY = !MX),
* MFB (MX = NAND(MY, RESET_B) while CLK = 1); slave SIN (SA = !MY while CLK = 1), SFW (SB = !SA),
* SFB (SA = NAND(SB, RESET_B) while CLK = 0); OUT: Q = !SA.  RESET_B = 0 gives SA = 1, Q = 0 in
* either clock phase.  The cell is wider than the tap pitch and carries its own well taps:
* bodies are VGND / VPWR.  Transistors: 30; clocked: CKN, CKP (4) + MIN, MFB, SIN, SFB (8) = 12.
.subckt bs_dfrtp_1 CLK D RESET_B Q VGND VPWR
XCKN_MN CKN CLK VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCKN_MP CKN CLK VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XCKP_MN CKP CKN VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XCKP_MP CKP CKN VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMIN_MP1 mp1 D VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMIN_MP2 MX CKP mp1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMIN_MN2 MX CKN mn1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMIN_MN1 mn1 D VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMFW_MN MY MX VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMFW_MP MY MX VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMFB_MPY MK MY VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMFB_MPR MK RESET_B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMFB_MPC MX CKN MK VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XMFB_MNC MX CKP mf1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMFB_MNY mf1 MY mf2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XMFB_MNR mf2 RESET_B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XSIN_MP1 sp1 MY VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XSIN_MP2 SA CKN sp1 VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XSIN_MN2 SA CKP sn1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XSIN_MN1 sn1 MY VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XSFW_MN SB SA VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XSFW_MP SB SA VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XSFB_MPB SK SB VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XSFB_MPR SK RESET_B VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XSFB_MPC SA CKP SK VPWR sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=0.5
XSFB_MNC SA CKN sf1 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XSFB_MNB sf1 SB sf2 VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XSFB_MNR sf2 RESET_B VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
XOUT_MN Q SA VGND VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XOUT_MP Q SA VPWR VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
