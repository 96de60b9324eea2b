* rx_clkbuf: buffers dline's outputs to both slicers and the deserialiser.
*
* Ports: ckd ckdb clk_s clk_sb vdd vss
*   clk_s is in phase with ckd, clk_sb with ckdb (two inversions each).
*
* Structure: two matched two-stage inverter chains (ckd -> m -> clk_s, ckdb -> mb -> clk_sb) with
*   cross-coupled inverter pairs at m/mb and at clk_s/clk_sb: each pair pulls an edge towards its
*   complement's, so the two phases cross together (skew budget <= 5 ps) and the residual rise/fall
*   difference of dline's two chains is averaged once more.
*
* Load per phase: one slicer's clock input (slicer_e on clk_s, slicer_o on clk_sb: tail and
*   precharge gates, 10-20 fF), des2to8's clock inputs (about 20 fF) and 100 um of route
*   (Cw_clk_s, Cw_clk_sb, 15 fF, in this cell): about 55 fF.
*
* Sizes (L 0.15 um):
*   stage 1 nfet 0.84 / pfet 2.14 um: the pfet/nfet ratio 2.55 of sizing/fo4.csv case equal_tt (equal rise and
*   fall delay at tt); fanout about 4 into stage 2 and the m/mb pair; its input (about 3.8 fF) is
*   dline's output driver's load.
*   stage 2 nfet 3 / pfet 8 um: 55 fF plus the cross-coupling is about fanout 5 of its own input
*   (11.0 um of gate at 1.27 fF/um, sizing/fo4.csv cin_ff_per_um), edges about 60 ps at ss. Its
*   pfet/nfet ratio 2.67 centres clk_s's rise against clk_sb's fall over the corners: the corners'
*   drive ratio moves that crossing by about 8 ps from ss to ff (at ratio 2.53: +1 ps at ss,
*   -6 at tt, -7 at ff; at 2.8: +7, -1, -1.5; code 0, benches/delay.sp's load).
*   Cross-coupling at m/mb minimum, at clk_s/clk_sb half of stage 2 (a full-size pair did not narrow
*   that spread and slowed the edges).

.subckt rx_clkbuf ckd ckdb clk_s clk_sb vdd vss
* --- stage 1 ---
Xa1n m ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1: 3.8 fF in, onto stage 2 (14 fF) and the m pair: fanout ~4, FO4 105 ps at ss (sizing/fo4.csv equal_tt)
Xa1p m ckd vdd vdd sky130_fd_pr__pfet_01v8 w=2.14 l=0.15 ad=0.6206 as=0.6206 pd=4.86 ps=4.86 $ p/n 2.55 for equal rise and fall at tt: sizing/fo4.csv equal_tt
Xb1n mb ckdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stage 1, ckdb side: equal to a1n (sizing/fo4.csv equal_tt)
Xb1p mb ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.14 l=0.15 ad=0.6206 as=0.6206 pd=4.86 ps=4.86 $ equal to a1p (sizing/fo4.csv equal_tt)
* --- cross-coupling at m/mb ---
Xx1n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupling: the minimum equal_tt inverter (0.42/1.07, 1.89 fF in, sizing/fo4.csv), half of stage 1
Xx1p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ sizing/fo4.csv equal_tt ratio
Xx2n m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupling, mirror of x1 (sizing/fo4.csv equal_tt)
Xx2p m mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ sizing/fo4.csv equal_tt ratio
* --- stage 2 (outputs) ---
Xa2n clk_s m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ output: 14 fF of gate into 55 fF plus the cross-coupling, fanout ~5, edges about 60 ps at ss (sizing/fo4.csv ss equal_tt)
Xa2p clk_s m vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ p/n 2.67 (equal_tt 2.55 of sizing/fo4.csv): centres clk_s rise on clk_sb fall over the corners
Xb2n clk_sb mb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ output, mb side: equal to a2n (sizing/fo4.csv equal_tt)
Xb2p clk_sb mb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ equal to a2p (sizing/fo4.csv equal_tt base)
* --- cross-coupling at clk_s/clk_sb: half of stage 2 ---
Xx3n clk_sb clk_s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross-coupling: half the output stage, 7 fF on clk_s at 1.27 fF/um (sizing/fo4.csv ss equal_tt)
Xx3p clk_sb clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p/n 2.67 as stage 2 (sizing/fo4.csv equal_tt base)
Xx4n clk_s clk_sb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross-coupling, mirror of x3 (sizing/fo4.csv equal_tt)
Xx4p clk_s clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p/n 2.67 as stage 2 (sizing/fo4.csv equal_tt base)
* --- route to the slicers and des2to8 ---
Cw_clk_s clk_s vss 15f $ 100 um at 0.15 fF/um
Cw_clk_sb clk_sb vss 15f $ 100 um at 0.15 fF/um
.ends rx_clkbuf
