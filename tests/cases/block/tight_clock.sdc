# Damaged copy for the STA check: busx constrained at a 0.2 ns clock, which no path of the
# library can meet.
create_clock -name clk -period 0.2 [get_ports clk_l]
set_input_delay 0.04 -clock clk [get_ports {data_l[*] valid_l irq_l mode_l[*]}]
set_output_delay 0.04 -clock clk [get_ports ready_h]
