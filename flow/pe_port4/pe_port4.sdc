current_design pe_port4

set clk_period 10.0
set io_share 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay [expr {$clk_period * $io_share}] -clock clk [get_ports {rst_n d[*] sel_d[*] code_d[*] mon_en}]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [get_ports {q[*] sel[*] code[*] mon_out}]

# The monitor ring runs on its own. Its loop is cut at the enabling NAND, and
# its clock is given 2 ns, shorter than the 2.475 ns that ngspice gives for
# the ring at the typical corner (make ring), so that the first divider
# flip-flop is timed with some room.
set_disable_timing -from B -to Y [get_cells mon_enable]
create_clock -name monitor_ring -period 2.0 [get_pins mon_enable/Y]
# Each divided clock names the ring as its source. A source at the previous
# stage's clock pin, which lies on the ring, stalls OpenSTA's check_setup.
create_generated_clock -name monitor_div_1 -source [get_pins mon_enable/Y] -divide_by 2 [get_pins mon_div_1/Q]
create_generated_clock -name monitor_div_2 -source [get_pins mon_enable/Y] -divide_by 4 [get_pins mon_div_2/Q]
create_generated_clock -name monitor_div_3 -source [get_pins mon_enable/Y] -divide_by 8 [get_pins mon_div_3/Q]

# The core samples mon_out through its own synchroniser.
set_clock_groups -asynchronous -group {clk} -group {monitor_ring monitor_div_1 monitor_div_2 monitor_div_3}
