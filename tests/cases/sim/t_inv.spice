* Hand-written inverter in the form of Magic ext2spice R+C output (w/l in um, no units)
.subckt t_inv VPB VNB VGND VPWR A Y
X0 Y.t0 A.t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t0 VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 A A.t0 45.2
R1 Y Y.t0 12.1
R2 Y Y.t1 13.4
C0 A VGND 0.41f
C1 Y VGND 0.52f
C2 VPWR VGND 0.9f
.ends
