* Hand-written decap: nfet gate on VPWR, source/drain on VGND; pfet gate on VGND, s/d on VPWR
.subckt t_decap VPWR VGND VPB VNB
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1
X1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=1
C0 VPWR VGND 0.3f
.ends
