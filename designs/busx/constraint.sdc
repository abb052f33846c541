# busx timing: one clock, clk_l from the low domain. The level-converting flip-flops take it
# directly, the VDDH register through the level shifter and the clock tree (clk_h); all I/O is
# timed from the rising edge at the port.
set period $::env(BUSX_CLOCK_PERIOD)
create_clock -name clk -period $period [get_ports clk_l]
set io_delay [expr {0.2 * $period}]
set_input_delay $io_delay -clock clk [get_ports {data_l[*] valid_l rst_n take_h}]
set_output_delay $io_delay -clock clk [get_ports {data_h[*] valid_h parity_h ready_h irq_h id_h[*]}]
set_load 0.01 [all_outputs]
# mode_l is a static setting (changed only while the bus is idle) and irq_l is asynchronous
# (isolated, then synchronised by its VDDH consumer); iso_h is static too. No timing through them.
set_false_path -from [get_ports {mode_l[*] irq_l iso_h}]
