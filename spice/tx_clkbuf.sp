* ============================================================
* tx_clkbuf.sp: 1 GHz clock buffer, both phases
* ============================================================

.subckt tx_clkbuf ck ckb ck1 ck1b vdd vss

* stage 1
Xa1n n1 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout ~4 onto stage 2 (sizing/fo4.csv)
Xa1p n1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ p/n 2.33, not 2: ck1 duty held at ff
Xb1n n1b ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as Xa1n
Xb1p n1b ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ as Xa1p

* weak cross pair at n1, n1b
Xx1n n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: minimum, 1/4 of stage 1
Xx1p n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xx2n n1 n1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xx1n
Xx2p n1 n1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* stage 2, outputs
Xa2n ck1 n1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fanout ~2 into 46 fF: edges under 80 ps at ss (sizing/fo4.csv)
Xa2p ck1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 2x n
Xb2n ck1b n1b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as Xa2n
Xb2p ck1b n1b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 2x n

* cross pair at ck1, ck1b
Xx3n ck1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1/4 of the output stage
Xx3p ck1b ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n
Xx4n ck1 ck1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as Xx3n
Xx4p ck1 ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n

* wire loads
Cw_ck1 ck1 vss 15f $ 100 um to ser8, tx_div and tx_drv
Cw_ck1b ck1b vss 15f $ 100 um, as ck1

.ends tx_clkbuf
