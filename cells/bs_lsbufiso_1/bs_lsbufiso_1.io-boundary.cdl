* bs_lsbufiso_1 (io-boundary): level-shifting buffer, A at VDDL swing (1.8 V) -> X at VDDH (3.3 V), X = A & !SLEEP.
* SLEEP: isolation input, active high, VDDH domain (full VPWR swing); SLEEP = 1 forces X = 0
* whatever A does and while VDDL is off; the NOR output stage then has no path from VPWR.
* DCVSL: MN2 (gate VDDL, source A) makes the complement of A, so VDDL reaches only NMOS; w of one finger in um, m = parallel fingers
* MN1 and MN2 have two fingers each (suffix a/b) and the cross-coupled loads are long (L 2 um): MN2's
* current also flows through the VDDL driver of A, so the loads must be weak for the fight to be won below 1.8 V.
.subckt bs_lsbufiso_1 A SLEEP X VGND VNB VPB VPWR VDDL
XMN1a nb A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN1b nb A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2a nt VDDL A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN2b nt VDDL A VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP1 nb nt VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
XMP2 nt nb VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2
XMN3 X nb VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMN4 X SLEEP VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
XMP4 ns SLEEP VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
XMP3 X nb ns VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5
.ends
