* cells of the delay bench, a test case
.subckt rx_clkbuf ckd ckdb clk_s clk_sb vdd vss
.ends
