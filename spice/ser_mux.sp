* ser_mux: 2:1 serialiser mux with a retiming latch on b.
*
* Ports: a b ck ckb y vdd vss
*   y follows a while ck is high, and the b latched at ck's falling edge while ck is low.
*   a and b change together once a period of ck, while ck is low (after the latch has closed);
*   a is passed in the high half, the latched b in the following low half: a leaves first.
*
* Structure: b -> transmission gate (on while ck high) -> x; xb = not x; clocked keeper inverter
*   xb -> x (on while ck low) holds the latch. a -> inverter -> ab (matches the latch's inversion).
*   Mux: TG (on while ck high) ab -> m and TG (on while ck low) xb -> m; y = not m.
*   Both output transitions are started by a clock edge switching the mux TGs between two settled
*   nodes, so the high and low halves at y see the same path (clock to y) and keep ck's duty.
*
* Load assumed in sizing: the next ser_mux input (an inverter or a TG, about 3 fF) or the ser8
*   output splitter (about 6 fF), plus up to 20 um of route (3 fF, carried by ser8's Cw_*).
* Sizes: sizing/fo4.csv (ss row p2n1: FO4 102 ps, gate 1.28 fF per um
*   of total width; pfet/nfet = 2 keeps rise and fall within 12 % at every corner):
*   L = 0.15 um throughout; inverters pfet/nfet = 2 for equal edges; TGs equal n and p width.
*   Settling budget: 0.6 of the half period at ss, 300 ps for the 1 GHz stage. Measured in
*   benches/tx.sp on ser8's last stage (ck1 at 50 % to y at 90 % / 10 %): 122 / 165 / 90 ps at
*   tt / ss / ff, 0.24 / 0.33 / 0.18 of the half period; the 500 and 250 MHz stages use the same
*   cell with 2x and 4x the time (not measured separately).
* ad = as = 0.29*W, pd = ps = 2*(W+0.29) (single finger).

.subckt ser_mux a b ck ckb y vdd vss

* --- retiming latch on b: transparent while ck high ---
Xt1n b ck x vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ latch TG: ~2.5 kohm at ss into ~3 fF (xb gate 1.95 um at 1.28 fF/um, sizing/fo4.csv ss), <20 ps
Xt1p b ckb x vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ TG pair, equal W: passes both levels (sizing/fo4.csv p2n1 gate load)
Xl1n xb x vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ latch inverter: 2.5 fF in, ~4 fF out (mux TG, keeper): fanout ~1.6, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xl1p xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n for equal edges: sizing/fo4.csv p2n1
Xk1p kp xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: minimum W, hold only (static latch); not sized from a table
Xk2p x ck kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper enable, on while ck low: minimum W; not sized from a table
Xk2n x ckb kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper enable, on while ck low: minimum W; not sized from a table
Xk1n kn xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper: minimum W, hold only; not sized from a table
* --- a path: one inversion to match the latch ---
Xa1n ab a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ same as the latch inverter: equal polarity and drive (sizing/fo4.csv p2n1)
Xa1p ab a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
* --- mux: ab while ck high, xb while ck low ---
Xm1n ab ck m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mux TG: ~2.5 kohm at ss into ~5 fF (output inverter 3.8 fF at 1.28 fF/um + 2 TGs, sizing/fo4.csv ss)
Xm1p ab ckb m vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ TG pair, equal W (sizing/fo4.csv p2n1 gate load)
Xm2n xb ckb m vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ mux TG, mirror of m1: equal paths for both halves (sizing/fo4.csv p2n1 gate load)
Xm2p xb ck m vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ TG pair, equal W (sizing/fo4.csv p2n1 gate load)
* --- output ---
Xo1n y m vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output: 3.8 fF in, ~10 fF out (next stage + 20 um route): fanout ~2.6, ~40 ps at ss (sizing/fo4.csv ss p2n1)
Xo1p y m vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n: sizing/fo4.csv p2n1

.ends ser_mux
