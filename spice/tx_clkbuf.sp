* tx_clkbuf: buffers the bench's 1 GHz differential clock to both phases of ck1.
*
* Ports: ck ckb ck1 ck1b vdd vss
*   ck1 is in phase with ck, ck1b with ckb (two inversions each).
*
* Structure: two matched two-stage inverter chains (ck -> n1 -> ck1, ckb -> n1b -> ck1b) with weak
*   cross-coupled inverter pairs at n1/n1b and at ck1/ck1b, which pull each edge towards its
*   complement's and hold the phases complementary; the two chains see equal loads, so the
*   differential crossings keep the input's duty.
*
* Load (per phase): ser8's two last-stage ser_mux (4 TG/keeper gates each, ~8 fF) and its two
*   retiming dffr clock inputs (dummies of equal size on ck1b, ~5 fF), tx_div (one dffr clock input
*   on ck1 and an equal dummy on ck1b, ~3 fF), the clock pair's tx_drv pre-driver (2/4 um, ~8 fF),
*   and 100 um of route (Cw_ck1, Cw_ck1b, 15 fF): about 40 fF.
* Budget: duty 50 +-0.5 %, edges <= 80 ps at the worst corner.
* Figures (benches/tx.sp, tt / ss / ff): ck1 - ck1b duty 50.00 / 49.99 / 50.00 %; ck1 single-ended
*   duty at vdd/2 49.96 / 49.70 / 50.08 %; ck1 10-90 % edge (larger) 57 / 69 / 48 ps;
*   supply 340 / 329 / 360 uA.
* Sizes: sizing/fo4.csv (ss row p2n1: FO4 102 ps, gate 1.28 fF per um
*   of total width; pfet/nfet = 2 keeps rise and fall within 12 % at every corner):
*   output stage nfet 6 um against ~40 fF (4 um gave 83 ps edges at ss), stage 1 at 1/4 of it;
*   stage 1's pfet at 2.33x its nfet: it drives the heavy stage-2 gate, and its slower rising edge
*   at p/n 2 held ck1 high 0.6 % too long at ff (scratch deck build/tx/ckb_<corner>.sp);
*   L = 0.15 um. Multi-finger ad/as/pd/ps count shared diffusions once.

.subckt tx_clkbuf ck ckb ck1 ck1b vdd vss
* --- stage 1 ---
Xa1n n1 ck vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stage 1: 6.4 fF in, onto stage 2 (18 um, 23 fF) and the n1 pair: fanout ~4, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xa1p n1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ p/n 2.33, not p2n1's 2: ck1 duty 50 +-0.3 % at tt/ss/ff (2 gave 50.6 % at ff); base sizing/fo4.csv p2n1
Xb1n n1b ckb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stage 1, ckb side: equal to a1n (fanout ~4, sizing/fo4.csv p2n1)
Xb1p n1b ckb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ equal to a1p (p/n 2.33 on sizing/fo4.csv p2n1)
* --- weak cross-coupling at n1/n1b: 1/3.6 of stage 1 ---
Xx1n n1b n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupling: minimum p2n1 (1.61 fF in, sizing/fo4.csv), 1/4 of stage 1
Xx1p n1b n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xx2n n1 n1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupling, mirror of x1: minimum p2n1 (sizing/fo4.csv)
Xx2p n1 n1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
* --- stage 2 (outputs) ---
Xa2n ck1 n1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ output: 23 fF in, ~46 fF out: fanout ~2 for edges; 4 um gave 83 ps 10-90 at ss, over the 80 ps budget (sizing/fo4.csv ss p2n1)
Xa2p ck1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 2x n for equal edges: sizing/fo4.csv p2n1
Xb2n ck1b n1b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ output, ckb side: equal to a2n (sizing/fo4.csv p2n1)
Xb2p ck1b n1b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 2x n: sizing/fo4.csv p2n1
* --- cross-coupling at ck1/ck1b: 1/4 of stage 2 ---
Xx3n ck1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross-coupling: 1/4 of the output stage, 5.8 fF on ck1 at 1.28 fF/um (sizing/fo4.csv ss p2n1)
Xx3p ck1b ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n: sizing/fo4.csv p2n1
Xx4n ck1 ck1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cross-coupling, mirror of x3 (sizing/fo4.csv p2n1)
Xx4p ck1 ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x n: sizing/fo4.csv p2n1
* --- route to ser8, tx_div and the clock pair's tx_drv ---
Cw_ck1 ck1 vss 15f $ 100 um at 0.15 fF/um
Cw_ck1b ck1b vss 15f $ 100 um at 0.15 fF/um

.ends tx_clkbuf
