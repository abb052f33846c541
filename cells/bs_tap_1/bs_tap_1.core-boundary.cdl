* bs_tap_1 (core-boundary): well tap, no devices; the p tap ties VNB to VGND, the n tap ties VPB to VPWR
.subckt bs_tap_1 VGND VNB VPB VPWR
.ends
