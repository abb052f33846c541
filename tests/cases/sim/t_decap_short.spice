* Deliberately leaky decap: a resistive path VPWR-VGND (e.g. a merged net)
.subckt t_decap_short VPWR VGND VPB VNB
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
X1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1
R0 VPWR VGND 100k
.ends
