* bs_tap_1 (io-boundary): well tap, no devices. The n tap ties VPB to VPWR and the p tap ties VNB to VGND,
* so the cell has two nets (as the kit's tap cells declare them).
.subckt bs_tap_1 VGND VPWR
.ends
