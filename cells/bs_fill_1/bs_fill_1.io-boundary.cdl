* bs_fill_1 (io-boundary): filler, no devices; VGND, VNB, VPB and VPWR are four separate nets
.subckt bs_fill_1 VGND VNB VPB VPWR
.ends
