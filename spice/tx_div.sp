* tx_div: divides ck1 (1 GHz) by 2 and by 4, with active-low reset.
*
* Ports: ck1 ck1b rst_n ck500 ck500b ck250 ck250b vdd vss
*   While rst_n = 0, ck500 = ck250 = 0 (ck500b = ck250b = 1). The first rising ck1 edge after
*   rst_n rises makes ck500 rise, and ck250 rises with it (one flip-flop delay later), so the
*   dividers always start in the same phase against ck1.
*
* Structure: ripple divider of two dffr toggles: f500 (clock ck1, d = its own qb) and f250
*   (clock f500's q, d = its own qb). Each output is buffered by two inverters from the flop's q
*   or qb, with weak cross-coupled inverters at the outputs to hold the phases complementary
*   (qb is one inverter later than q inside dffr).
*   ck250 rising one dffr delay after ck500 rising gives ser8's 500 MHz muxes extra hold margin
*   (their b latches close on ck500's rising edge, their inputs move after ck250's edges).
*   ck1b drives a dummy gate load equal to dffr's clock input, so tx_clkbuf's two phases are
*   loaded alike.
*
* Loads: ck500, ck500b: ser8's two 500 MHz ser_mux (~4 fF each) + 60 um route (Cw, 9 fF).
*   ck250: ser8's 8 input dffr clocks (~3 fF each) and 4 ser_mux (~4 fF each), the logic's clk_tx
*   input, ~45 fF, + 100 um route (Cw, 15 fF); ck250b: 4 ser_mux + 100 um route.
* Figures (benches/tx.sp, tt / ss / ff): ck500 = ck250 = 0 in reset; the first ck1 rising edge
*   after rst_n rises gives ck500 262 / 343 / 205 ps and ck250 434 / 573 / 337 ps later;
*   supply 199 / 194 / 206 uA.
* Sizes: sizing/fo4.csv (ss row p2n1: FO4 102 ps, gate 1.28 fF per um
*   of total width; pfet/nfet = 2 keeps rise and fall within 12 % at every corner);
*   L = 0.15 um, pfet/nfet = 2, dffr's q loaded by <= 10 fF as that cell assumes.

.subckt tx_div ck1 ck1b rst_n ck500 ck500b ck250 ck250b vdd vss
* --- dividers ---
Xf500 q5b ck1 rst_n q5 q5b vdd vss dffr $ /2 toggle on ck1 rising
Xf250 q2b q5 rst_n q2 q2b vdd vss dffr $ /2 toggle on q5 rising (/4 of ck1)
* --- dummy load on ck1b, equal to dffr's local clock inverter (0.65/1.3 um) ---
Xdmn nc_ck1b ck1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ dummy, equal to dffr's ckb inverter: balances tx_clkbuf's loads; not sized from a table
Xdmp nc_ck1b ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ dummy, equal to dffr's ckb inverter pfet; not sized from a table
* --- ck500 / ck500b buffers ---
Xc5an i5 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ first buffer: 2.5 fF on dffr's q (within its 10 fF), onto c5b (7.7 fF): fanout ~3, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xc5ap i5 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xc5bn ck500 i5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output: 7.7 fF in, ~19 fF out (2 ser_mux, Cw 9 fF, cross pair): fanout ~2.5, ~40 ps at ss (sizing/fo4.csv ss p2n1)
Xc5bp ck500 i5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n: sizing/fo4.csv p2n1
Xc5cn i5b q5b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ first buffer of qb, equal to c5an (fanout ~3, sizing/fo4.csv p2n1)
Xc5cp i5b q5b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xc5dn ck500b i5b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, equal to c5bn (sizing/fo4.csv p2n1)
Xc5dp ck500b i5b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n: sizing/fo4.csv p2n1
Xc5xn ck500b ck500 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupling: minimum p2n1 (1.61 fF in, sizing/fo4.csv); pulls q/qb's one-inverter skew together
Xc5xp ck500b ck500 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xc5yn ck500 ck500b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupling, mirror: minimum p2n1 (sizing/fo4.csv)
Xc5yp ck500 ck500b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
* --- ck250 / ck250b buffers ---
Xc2an i2 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first buffer: 3.8 fF on dffr's q, onto c2b (15 fF): fanout ~4, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xc2ap i2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n: sizing/fo4.csv p2n1
Xc2bn ck250 i2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ output: 15 fF in, ~60 fF out: fanout ~4, ~60 ps at ss (sizing/fo4.csv ss p2n1)
Xc2bp ck250 i2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2x n: sizing/fo4.csv p2n1
Xc2cn i2b q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first buffer of qb, equal to c2an (fanout ~4, sizing/fo4.csv p2n1)
Xc2cp i2b q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n: sizing/fo4.csv p2n1
Xc2dn ck250b i2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ output, equal to c2bn (sizing/fo4.csv p2n1)
Xc2dp ck250b i2b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2x n: sizing/fo4.csv p2n1
Xc2xn ck250b ck250 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak cross-coupling: 1/6 of the output (2.5 fF in at 1.28 fF/um, sizing/fo4.csv ss p2n1)
Xc2xp ck250b ck250 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xc2yn ck250 ck250b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak cross-coupling, mirror (sizing/fo4.csv p2n1)
Xc2yp ck250 ck250b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
* --- routes to ser8 and the logic ---
Cw_ck500 ck500 vss 9f $ 60 um at 0.15 fF/um
Cw_ck500b ck500b vss 9f $ 60 um at 0.15 fF/um
Cw_ck250 ck250 vss 15f $ 100 um at 0.15 fF/um (ser8 and the logic's clk_tx)
Cw_ck250b ck250b vss 15f $ 100 um at 0.15 fF/um

.ends tx_div
