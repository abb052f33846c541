* Hand-written: the bench of a level-converting flop `ff` (pins VGND VPWR D CLK Q VDDL) at
* core-boundary (VDDH 1.8 V, VDDL 1.25 V), 4 ns clock, one sweep point at 300 ps:
* cycle 0 warm-up (D = 0), cycle 1 D rises 300 ps before its edge at 6000 ps (5700 ps),
* cycle 2 D falls 300 ps before 10000 ps (9700 ps), cycle 3 guard.  The driver inputs carry the
* inverse of CLK and D with 50 ps ramps centred on those times.
Vvpwr vpwr 0 DC 1.8
Vvload vload 0 DC 1.8
Vam_vpwr vpwr dut_vpwr 0
Vvddl vddl 0 DC 1.25
Vam_vddl vddl dut_vddl 0
Vam_drv vddl drv 0
Vclk_in clk_in 0 PULSE(1.25 0 1975p 50p 50p 1950p 4000p)
Vd_in d_in 0 PWL(0 1.25 5675p 1.25 5725p 0 9675p 0 9725p 1.25)
Xdrv_clk 0 drv drv 0 clk clk_in bs_inv_1
Xdrv_d 0 drv drv 0 d d_in bs_inv_1
Xdut 0 dut_vpwr d clk q dut_vddl ff
Xld0 0 vload vload 0 ld0_y q bs_inv_1
Xld1 0 vload vload 0 ld1_y q bs_inv_1
Xld2 0 vload vload 0 ld2_y q bs_inv_1
Xld3 0 vload vload 0 ld3_y q bs_inv_1
Xld4 0 vload vload 0 ld4_y q bs_inv_1
Xld5 0 vload vload 0 ld5_y q bs_inv_1
Xld6 0 vload vload 0 ld6_y q bs_inv_1
Xld7 0 vload vload 0 ld7_y q bs_inv_1
Xld8 0 vload vload 0 ld8_y q bs_inv_1
Xld9 0 vload vload 0 ld9_y q bs_inv_1
Xld10 0 vload vload 0 ld10_y q bs_inv_1
Xld11 0 vload vload 0 ld11_y q bs_inv_1
Xld12 0 vload vload 0 ld12_y q bs_inv_1
Xld13 0 vload vload 0 ld13_y q bs_inv_1
