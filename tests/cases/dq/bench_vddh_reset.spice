* Hand-written: a VDDH-only flop `dffr` (pins CLK D RESET_B Q VGND VPWR) at core-boundary:
* drivers on VDDH (their ammeter on vpwr), no VDDL source, RESET_B tied to the cell's VPWR
* (inactive), inputs swing 1.8 V.  Power pattern 0110 in cycles 1-4 after the warm-up cycle 0:
* D rises at the start of cycle 2 (8000 ps, 2000 ps before its edge), falls at the start of cycle 4.
Vvpwr vpwr 0 DC 1.8
Vvload vload 0 DC 1.8
Vam_vpwr vpwr dut_vpwr 0
Vam_drv vpwr drv 0
Vclk_in clk_in 0 PULSE(1.8 0 1975p 50p 50p 1950p 4000p)
Vd_in d_in 0 PWL(0 1.8 7975p 1.8 8025p 0 15975p 0 16025p 1.8)
Xdrv_clk 0 drv drv 0 clk clk_in bs_inv_1
Xdrv_d 0 drv drv 0 d d_in bs_inv_1
Xdut clk d dut_vpwr q 0 dut_vpwr dffr
