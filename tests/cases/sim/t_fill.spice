* Hand-written fill cell: no devices, rail capacitance only
.subckt t_fill VPWR VGND VPB VNB
C0 VPWR VGND 0.05f
.ends
