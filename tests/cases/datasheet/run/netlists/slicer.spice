* slicer, extracted by Magic
.subckt slicer inp inn clk trp trn q qb vdd vss
X0 trp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
C0 trp vss 5.8f
.ends
