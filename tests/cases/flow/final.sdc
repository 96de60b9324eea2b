###############################################################################
# Created by write_sdc
###############################################################################
current_design lane_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_cfg -period 4.0000 [get_ports {clk_cfg}]
set_propagated_clock [get_clocks {clk_cfg}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
