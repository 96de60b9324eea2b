* ============================================================
* rx_clkbuf.sp: receive clock buffer to the slicers
* ============================================================

.subckt rx_clkbuf ckd ckdb clk_s clk_sb vdd vss

* stage 1
Xa1n m ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout ~4 onto stage 2 (sizing/fo4.csv)
Xa1p m ckd vdd vdd sky130_fd_pr__pfet_01v8 w=2.14 l=0.15 ad=0.6206 as=0.6206 pd=4.86 ps=4.86 $ p/n 2.55, equal rise and fall at tt (sizing/fo4.csv equal_tt)
Xb1n mb ckdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xa1n
Xb1p mb ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=2.14 l=0.15 ad=0.6206 as=0.6206 pd=4.86 ps=4.86 $ as Xa1p

* cross pair at m, mb
Xx1n mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half of stage 1
Xx1p mb m vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ p/n as stage 1
Xx2n m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xx1n
Xx2p m mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72 $ p/n as stage 1

* stage 2, outputs
Xa2n clk_s m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ fanout ~5 into 55 fF: 60 ps edges at ss (sizing/fo4.csv)
Xa2p clk_s m vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ p/n 2.67: centres clk_s rise on clk_sb fall over the corners
Xb2n clk_sb mb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as Xa2n
Xb2p clk_sb mb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as Xa2p

* cross pair at clk_s, clk_sb
Xx3n clk_sb clk_s vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of stage 2
Xx3p clk_sb clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p/n as stage 2
Xx4n clk_s clk_sb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as Xx3n
Xx4p clk_s clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ p/n as stage 2

* wire loads
Cw_clk_s clk_s vss 15f $ 100 um to the slicers and des2to8
Cw_clk_sb clk_sb vss 15f $ 100 um, as clk_s
.ends rx_clkbuf
