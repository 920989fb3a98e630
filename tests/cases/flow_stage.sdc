###############################################################################
# Created by write_sdc
###############################################################################
current_design yl_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 20.0000 [get_ports {clk_i}]
set_clock_uncertainty 0.0500 clk
set_input_delay 6.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {c_i[0]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {f_o[6]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
