# busx timing: one clock, clk_l from the low domain. The level-converting flip-flops take its
# rising edge; the VDDH register (behind the level shifter and an inverter) takes the falling edge,
# and so do the VDDH-side neighbours: their inputs and outputs are timed from the falling edge.
# ready_h goes back to the low domain, which samples it on the rising edge.
set period $::env(BUSX_CLOCK_PERIOD)
create_clock -name clk -period $period [get_ports clk_l]
set io_delay [expr {0.2 * $period}]
set low_inputs [get_ports {data_l[*] valid_l irq_l mode_l[*]}]
set high_inputs [get_ports {rst_n take_h iso_h}]
set_input_delay $io_delay -clock clk $low_inputs
set_input_delay $io_delay -clock clk -clock_fall $high_inputs
set_output_delay $io_delay -clock clk -clock_fall [get_ports {data_h[*] valid_h parity_h irq_h id_h[*]}]
set_output_delay $io_delay -clock clk [get_ports ready_h]
set_load 0.01 [all_outputs]
# mode_l is a static setting (changed only while the bus is idle) and irq_l is asynchronous
# (isolated, then synchronised by its VDDH consumer); iso_h is static too. No timing through them.
set_false_path -from [get_ports {mode_l[*] irq_l iso_h}]
