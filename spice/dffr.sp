* dffr: static master-slave D flip-flop, rising-edge triggered, active-low asynchronous reset.
*
* Ports: d ck rst_n q qb vdd vss
*   q takes d on ck's rising edge; q = 0, qb = 1 while rst_n = 0 (asynchronous, either clock phase);
*   the first rising ck edge after rst_n rises captures d.
*
* Structure: local clock inverters (ckb = not ck, ckd = not ckb); master transparent while ck is
*   low (TG on ckb/ckd), slave transparent while ck is high. Reset sits in the master's forward gate
*   (m2 = NAND(m1, rst_n)) and in the slave's feedback gate (s1 = NAND(q, rst_n)), so it forces
*   q = 0 in both clock phases without any contention: with ck high the master drives s1 = 1 through
*   the slave TG, with ck low the slave's own feedback NAND does.
*   q = not s1; qb = not q (one inverter later than q).
*
* Load assumed in sizing: one dffr d input or one mux/TG gate plus a few um of route, <= 10 fF.
* All internal nets are within the cell; no wire loads inside.
*
* Timing (transistor level; ck and d through 100 ohm with 30 ps edges, q loaded by 5 fF; times
*   from ck's 50 % crossing at the pin to q's 50 % crossing; d swept on a 10 ps grid, one
*   instance per offset, in a one-off deck that is not one of the project's benches):
*                               ss (1.71 V, 125 C)   tt (1.8 V, 25 C)
*   clock-to-q, q rising        193 ps               146 ps
*   clock-to-q, q falling       225 ps               168 ps
*   setup (clock-to-q +10 %)    30 ps                20 ps
*   hold                        10 ps                10 ps
*   (hold: d changing 10 ps after ck's edge keeps the old value, at 0 ps the new one is taken;
*   setup: the latest d edge before ck whose clock-to-q grows by at most 10 %, both polarities.
*   Not measured at ff.)
* Divide-by-2 check at ss (d = qb, ck 1 GHz): q stays below 5 mV while rst_n = 0, rises 193 ps
*   after the first ck edge following reset release, and toggles with a 2.000 ns period.
*
* Sizes: L = 0.15 um throughout (minimum, for speed); pfet = 2x nfet for the inverters as
*   sizing/fo4.csv case p2n1 (ss: FO4 102 ps; gate load 1.28 fF per um of gate width).
*   ad = as = 0.29*W, pd = ps = 2*(W+0.29).
* Loads at the pins: ck 1.95 um of gate (2.5 fF), d one TG (about 1.5 fF with its junctions),
*   rst_n 2.9 um of gate (3.7 fF).

.subckt dffr d ck rst_n q qb vdd vss

* --- local clock: ckb = not ck, ckd = not ckb (each drives 4 TG gates) ---
Xckbn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 4 TG gates (2.7 fF) and ckd (2.5 fF): fanout 2 from 2.5 fF, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xckbp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xckdn ckd ckb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as ckb, edges matched: 4 TG gates (3.3 fF), fanout 1.3 (sizing/fo4.csv p2n1)
Xckdp ckd ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1

* --- master: TG1 (on while ck low) d -> m1; m2 = NAND(m1, rst_n); feedback m1 = not m2 via TG2 (on while ck high) ---
Xt1n d ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ TG: about 2.5 kohm at ss into 3 fF (m2 NAND gate 2 um at 1.28 fF/um, sizing/fo4.csv ss)
Xt1p d ckd m1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ TG pair, equal W: passes both levels (sizing/fo4.csv p2n1 gate load)
Xm2na m2 m1 mx vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND stack: 2x a 0.5 um inverter nfet, onto s1 via TG3 (~5 fF) (sizing/fo4.csv p2n1)
Xm2nb mx rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND stack, reset leg: equal to m2na (sizing/fo4.csv p2n1)
Xm2pa m2 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND pull-up, 2x of the 0.5 um nfet: sizing/fo4.csv p2n1
Xm2pb m2 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset pull-up: static only, minimum W; not sized from a table
Xf1n m1f m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter: minimum W, hold only; not sized from a table
Xf1p m1f m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper inverter: minimum W; not sized from a table
Xt2n m1f ckd m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG: minimum W, hold only; not sized from a table
Xt2p m1f ckb m1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG: minimum W; not sized from a table

* --- slave: TG3 (on while ck high) m2 -> s1; q = not s1; feedback s1 = NAND(q, rst_n) via TG4 (on while ck low) ---
Xt3n m2 ckd s1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ TG into the q inverter's 3.8 fF gate (3 um at 1.28 fF/um, sizing/fo4.csv ss)
Xt3p m2 ckb s1 vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ TG pair, equal W (sizing/fo4.csv p2n1 gate load)
Xqn q s1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output: 3.8 fF in, up to 10 fF + qb and keeper gates (~14 fF): fanout ~3.6, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xqp q s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n: sizing/fo4.csv p2n1
Xf2na s1f q sx vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper NAND stack: hold only, s1 = not q; not sized from a table
Xf2nb sx rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ keeper NAND stack, reset leg; not sized from a table
Xf2pa s1f q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper pull-up: hold, minimum W; not sized from a table
Xf2pb s1f rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset pull-up: sets s1 = 1 through TG4 with ck low; static, not sized from a table
Xt4n s1f ckb s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback TG: minimum W; not sized from a table
Xt4p s1f ckd s1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ feedback TG: pfet 2x to pass the reset 1; static, not sized from a table

* --- qb = not q ---
Xqbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ qb: one dffr d input + route (~5 fF) from 2.5 fF: fanout 2, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xqbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1

.ends dffr
