* ============================================================
* pad_esd.sp: pad plate and ESD diodes, 150 fF
* ============================================================

.subckt pad_esd pad vdd vss

Xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=13 perim=24 $ ~20 fF at 0.9 V reverse, tt
Xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=19.5 perim=26 $ ~20 fF at 0.9 V reverse, tt
Xplate pad vss sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 $ ~111 fF at tt: 150 fF with the diodes
.ends pad_esd
