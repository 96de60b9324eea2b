# ============================================================
# lane_logic.sdc: clocks, crossings and port budgets
# ============================================================

current_design lane_logic

# ------------------------------------------------------------
# Measured analog interface
# ------------------------------------------------------------
if {![info exists ::env(LANE_FLOW)]} {
  error "lane_logic.sdc: LANE_FLOW is not set"
}
source [file join $::env(LANE_FLOW) io_table.tcl]
set io_rows [io_delay_rows [file join $::env(LANE_FLOW) io_delays.csv]]

set ser8_setup    [io_delay $io_rows max ser8 d setup]
set ser8_hold     [io_delay $io_rows max ser8 d hold]
set ser8_recovery [io_delay $io_rows max ser8 idle recovery]
set ser8_removal  [io_delay $io_rows max ser8 idle removal]
set des_delay_max [io_delay $io_rows max des2to8 w delay_max]
set des_delay_min [io_delay $io_rows min des2to8 w delay_min]

# ------------------------------------------------------------
# Clocks
# ------------------------------------------------------------
set clk_period 4.0

create_clock -name clk_cfg   -period $clk_period [get_ports clk_cfg]
create_clock -name clk_tx    -period $clk_period [get_ports clk_tx]
create_clock -name rx_clk250 -period $clk_period [get_ports rx_clk250]

# ------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------
# Crossings
# ------------------------------------------------------------
# The three clocks have no fixed phase. Single bits cross through sync2 and reset_sync,
# buses through sync_word, and the meter's results are copied while its handshake holds
# them, so every crossing keeps a bound of one period on its data path and no hold check.
foreach {from to} {clk_cfg clk_tx  clk_cfg rx_clk250  clk_tx clk_cfg  rx_clk250 clk_cfg} {
  set_max_delay $clk_period -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# rst_n asserts at any time and each reset_sync releases it on its own clock
set_input_delay 0.0 -clock clk_cfg [get_ports rst_n]
set_max_delay $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------
# Ports
# ------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ser8 and des2to8 take the clock nets that drive clk_tx and rx_clk250, so their
# budgets count from the clock ports and the tree's delay is the logic's own

# ser8 takes tx_d on ck250's rising edge, the clock that clk_tx is
set_output_delay -clock clk_tx -max $ser8_setup             [get_ports {tx_d[*]}]
set_output_delay -clock clk_tx -min [expr {-$ser8_hold}]    [get_ports {tx_d[*]}]

# tx_idle resets ser8's input flops, so their recovery and removal bind it
set_output_delay -clock clk_tx -max $ser8_recovery          [get_ports tx_idle]
set_output_delay -clock clk_tx -min [expr {-$ser8_removal}] [get_ports tx_idle]

# des2to8 moves rx_w after rx_clk250's falling edge
set_input_delay -clock rx_clk250 -clock_fall -max $des_delay_max [get_ports {rx_w[*]}]
set_input_delay -clock rx_clk250 -clock_fall -min $des_delay_min [get_ports {rx_w[*]}]

# The user's registers and the controls' source hang on the same balanced clocks, so
# these budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set cfg_outside [at_mean_arrival clk_cfg]
set tx_outside  [at_mean_arrival clk_tx]
set rx_outside  [at_mean_arrival rx_clk250]

# Static analog controls: half a period for the route to the DACs
set_output_delay {*}$cfg_outside -max 2.0 [get_ports {trim_e[*] trim_o[*] delay[*]}]
set_output_delay {*}$cfg_outside -min 0.0 [get_ports {trim_e[*] trim_o[*] delay[*]}]
set_output_delay {*}$tx_outside  -max 2.0 [get_ports tx_en]
set_output_delay {*}$tx_outside  -min 0.0 [get_ports tx_en]

# User side: a quarter of the period outside on each side
set_input_delay  {*}$tx_outside  -max 1.0 [get_ports {din[*]}]
set_input_delay  {*}$tx_outside  -min 0.0 [get_ports {din[*]}]
set_input_delay  {*}$cfg_outside -max 1.0 [get_ports {reg_addr[*] reg_we reg_wdata[*]}]
set_input_delay  {*}$cfg_outside -min 0.0 [get_ports {reg_addr[*] reg_we reg_wdata[*]}]
set_output_delay {*}$tx_outside  -max 1.0 [get_ports din_take]
set_output_delay {*}$tx_outside  -min 0.0 [get_ports din_take]
set_output_delay {*}$rx_outside  -max 1.0 [get_ports {dout[*] dout_valid}]
set_output_delay {*}$rx_outside  -min 0.0 [get_ports {dout[*] dout_valid}]
set_output_delay {*}$cfg_outside -max 1.0 [get_ports {reg_rdata[*]}]
set_output_delay {*}$cfg_outside -min 0.0 [get_ports {reg_rdata[*]}]

# gb16to8 takes din only on the edge that ends din_take, every second clk_tx edge, and
# din moves on that edge. dout is not relaxed, although dout_valid marks the second
# of the two cycles that each word holds.
set_multicycle_path 2 -setup -from [get_ports {din[*]}]
set_multicycle_path 1 -hold  -from [get_ports {din[*]}]
