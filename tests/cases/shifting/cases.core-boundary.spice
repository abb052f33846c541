* Hand-written level-converting test cells (core-boundary), Magic ext2spice form: X devices, w/l in um.
* Good cells: t_lsbuf (X = A), t_dcvsl_nand2 (X = !(A&B), differential inputs), t_lsbufiso (X = A & !SLEEP).
* Bad cells, which the proofs must reject: t_pseudo_nmos (static contention: grounded-gate PMOS load),
* t_lowswing (output stage on VDDL: X high only reaches VDDL).

.subckt t_lsbuf A X VGND VNB VPB VPWR VDDL
* DCVSL shifter: n1 pulled down by A, n2 pulled down through an NMOS gated by VDDL with source A
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X1 n2 VDDL A VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X2 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4n X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4p X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

.subckt t_dcvsl_nand2 A A_N B B_N X VGND VNB VPB VPWR VDDL
* qn low when !A|!B (f true), q low when A&B; X = !qn
X0 qn A_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X1 qn B_N VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X2 q A m VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X3 m B VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X4 qn q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X5 q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X6n X qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X6p X qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

.subckt t_lsbufiso A SLEEP X VGND VNB VPB VPWR VDDL
* shifter as t_lsbuf, then X = NOR(n1, SLEEP) on VDDH; SLEEP is a VDDH-domain input
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X1 n2 VDDL A VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X2 n1 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X4 m SLEEP VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X5 X n1 m VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X7 X SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt t_pseudo_nmos A X VGND VNB VPB VPWR VDDL
* BAD: grounded-gate PMOS pull-up fights the A-driven pull-down -> static VDDH current when A=1
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
X1 n1 VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X2n X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2p X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

.subckt t_lowswing A X VGND VNB VPB VPWR VDDL
* BAD: buffer powered from VDDL, X high = VDDL only
X0n n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X0p n1 A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
X1n X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1p X n1 VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
