* pad_esd: pad plate and the kit's ESD diodes to both rails, 150 fF in all.
*
* Ports: pad vdd vss
*
* Structure: n+/p-well diode from vss to pad, p+/n-well diode from pad to vdd, and the pad plate's
*   capacitance to the substrate, represented by a sky130_fd_pr__cap_mim_m3_1 to vss (it follows
*   the kit's capacitance corner). The diodes are the kit's ESD forms of
*   sky130_fd_pr__diode_pw2nd_05v5 and sky130_fd_pr__diode_pd2nw_05v5 (_esd: the same junction
*   model at 1.54x the drawn area, series 1.11 ohm, no internal rs). The plain forms carry an
*   internal series resistance of about 5e-11 ohm at these areas, which made ngspice take about
*   20 Newton iterations per time point (10x the CPU of the whole TX bench).
* Capacitance at the pad's 0.9 V operating point, 1 GHz .ac (scratch deck build/tx/pad_<corner>.sp;
*   target 150 fF +-15 % at every corner): tt 149 fF, ss 171 fF (+14 %), ff 129 fF (-14 %);
*   0.8 to 1.0 V moves it by 0.2 fF.
* Diode sizes: about 13 and 19.5 um^2 drawn (20 and 30 um^2 effective), a small die-to-die
*   (charged-device) clamp pair; about 20 fF each at 0.9 V reverse bias at tt.

.subckt pad_esd pad vdd vss
Xdn vss pad sky130_fd_pr__diode_pw2nd_05v5_esd area=13 perim=24 $ 20 um^2 effective: ~20 fF at 0.9 V reverse, tt (1.0 fF/um^2)
Xdp pad vdd sky130_fd_pr__diode_pd2nw_05v5_esd area=19.5 perim=26 $ 30 um^2 effective: ~20 fF at 0.9 V reverse, tt (0.66 fF/um^2)
Xplate pad vss sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3 $ pad plate: ~111 fF at tt (7.45 um effective at 2 fF/um^2), makes 150 fF with the diodes
.ends pad_esd
