* Hand-written 3.3 V inverter (g5v0d10v5) in ext2spice form
.subckt t_inv_hv A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5
X1 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.3 l=0.5
C0 Y VGND 0.6f
.ends
