* Hand-written AND-OR-invert Y = !((A1&A2)|B1) in ext2spice form
.subckt t_a21oi VPB VNB VGND VPWR A1 A2 B1 Y
X0 Y A1 a_s# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 a_s# A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 a_p# A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X4 a_p# A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X5 Y B1 a_p# VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 Y VGND 0.7f
.ends
