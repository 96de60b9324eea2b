* ============================================================
* tx_div.sp: ck1 divided by 2 and 4, with reset
* ============================================================

.subckt tx_div ck1 ck1b rst_n ck500 ck500b ck250 ck250b vdd vss

* dividers
* ck250 rises one flop delay after ck500, which gives ser8's 500 MHz muxes hold margin.
Xf500 q5b ck1 rst_n q5 q5b vdd vss dffr $ toggle on ck1 rise
Xf250 q2b q5 rst_n q2 q2b vdd vss dffr $ toggle on q5 rise

* ck1b dummy, balances tx_clkbuf
Xdmn nc_ck1b ck1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as dffr's ck inverter
Xdmp nc_ck1b ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as dffr's ck inverter

* ck500, ck500b buffers
Xc5an i5 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fanout ~3, within dffr's 10 fF (sizing/fo4.csv)
Xc5ap i5 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Xc5bn ck500 i5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout ~2.5 into ~19 fF (sizing/fo4.csv)
Xc5bp ck500 i5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n
Xc5cn i5b q5b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Xc5an
Xc5cp i5b q5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Xc5dn ck500b i5b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xc5bn
Xc5dp ck500b i5b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n
Xc5xn ck500b ck500 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, minimum: evens out the q to qb skew
Xc5xp ck500b ck500 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xc5yn ck500 ck500b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xc5xn
Xc5yp ck500 ck500b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* ck250, ck250b buffers
Xc2an i2 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout ~4 (sizing/fo4.csv)
Xc2ap i2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xc2bn ck250 i2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ fanout ~4 into ~60 fF (sizing/fo4.csv)
Xc2bp ck250 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2x n
Xc2cn i2b q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xc2an
Xc2cp i2b q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xc2dn ck250b i2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as Xc2bn
Xc2dp ck250b i2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2x n
Xc2xn ck250b ck250 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak, 1/6 of the output
Xc2xp ck250b ck250 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Xc2yn ck250 ck250b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Xc2xn
Xc2yp ck250 ck250b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n

* wire loads
Cw_ck500 ck500 vss 9f $ 60 um to ser8
Cw_ck500b ck500b vss 9f $ 60 um to ser8
Cw_ck250 ck250 vss 15f $ 100 um to ser8 and the logic
Cw_ck250b ck250b vss 15f $ 100 um to ser8

.ends tx_div
