* Hand-written R+C-style netlist (terminal suffixes .tN as Magic's extresist writes them):
* 6 transistors; clocked by the rule of seqsim.clocked_devices: X0 and X1 (gate CLK) and X3
* (gate ckb, a net driven only by the CLK inverter) = 3; X2 (gate D), X4/X5 (gate x) are not.
.subckt ff VGND VPWR D CLK Q VDDL
X0 ckb.t0 CLK.t1 VGND.t0 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 ckb.t1 CLK.t0 VPWR.t0 VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X2 x.t0 D.t0 n1 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X3 n1 ckb.t2 VGND.t1 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X4 Q.t0 x.t1 VGND.t2 VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X5 Q.t1 x.t2 VPWR.t1 VPWR sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
R0 CLK CLK.t0 12.5
R1 CLK CLK.t1 12.5
C0 Q VGND 0.5f
.ends
