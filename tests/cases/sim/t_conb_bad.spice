* Deliberately wrong tie cell: HI output driven by the nfet (outputs swapped)
.subckt t_conb_bad VPWR VGND VPB VNB HI LO
X0 a_g# a_g# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 LO a_g# VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 a_h# a_h# VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 HI a_h# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
