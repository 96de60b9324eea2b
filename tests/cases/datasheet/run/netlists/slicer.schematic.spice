* slicer, schematic
.subckt slicer inp inn clk trp trn q qb vdd vss
XMinp trp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15
.ends
