* des2to8: 2:8 deserialiser behind the two slicers, with the word clock rx_clk250.
*
* Ports: de do clk_s clk_sb rst_n w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd vss
*   de: slicer_e's q (decides on clk_s's rising edge, valid 100-250 ps after it, held one period).
*   do: slicer_o's q (decides on clk_sb's rising edge = clk_s's falling edge, same timing).
*   w = (e0, o0, e1, o1, e2, o2, e3, o3): w0 is the first bit received, e_k sampled before o_k.
*   rx_clk250 = clk_s / 4, 50 % duty. w changes just after rx_clk250's falling edge (about one
*   dffr clock-to-q later), so the logic captures w on rx_clk250's rising edge with about 2 ns of
*   margin on each side.
*   rst_n = 0: every flip-flop cleared (w = 0, rx_clk250 = 1).
*
* Structure (all flip-flops are dffr, reset by rst_n):
*   - Clock buffers: clk_s -> two inverters -> cks (8 flip-flops of the shift registers);
*     clk_sb -> two inverters -> cksb (fe0 and the word counter). Each input pin sees one small
*     inverter (about 2.5 fF).
*   - Even phase: fe0 takes de on cksb, half a period after de's sampling edge, in the middle of
*     de's valid window (de valid 250 ps after its edge at the latest, changing 100 ps after the
*     next one at the earliest: about 300 ps of setup and 500 ps of hold margin with this
*     block's clock buffer); fe1..fe4 shift it on cks. Taking de on cks at once would leave
*     only the slicer's 100 ps minimum delay, less this block's clock buffer, as hold margin.
*   - Odd phase (retimed into clk_s's domain): fo1 takes do on cks, half a period after do's
*     sampling edge (do is valid 100-250 ps after clk_sb's rise); fo2..fo4 shift it on cks.
*     After clk_s's rising edge, fe4..fe1 hold e0..e3 and fo4..fo1 hold o0..o3 of one word.
*   - Word counter: two-stage Johnson counter on cksb (fa: d = qb of fb; fb: d = q of fa),
*     a /4 of clk_s with 50 % duty and one bit changing per cycle; started from 00 by rst_n.
*     (fa's q is a /4 too; no separate /2 is needed, since the shift registers run on clk_s.)
*   - Word register fw0..fw7 on wck = buffered q of fb (rises on a clk_sb edge, half a period
*     after the shift registers moved: an estimated 450 ps of setup and hold margin to them).
*   - rx_clk250 = buffered qb of fb, so it falls with wck's rise, when the word register loads.
*   Framing: the first wck rise is the second clk_sb rise after rst_n rises; which received bit
*   lands in w0 is set by that phase; the logic's aligner (gb8to16) chooses the word boundary.
*
* Figures (benches/des.sp: clk_s/clk_sb 1 GHz through 100 ohm with 30 ps edges, PRBS7 with even
*   bits on de and odd bits on do, each 250 ps after its decision edge, 128 bits compared; w and
*   rx_clk250 loaded by the logic's input inverters):
*                                                   tt        ss        ff
*   errors in 128 bits                              0         0         0
*   latency, e0's sampling edge to w valid          5.07 ns   5.25 ns   4.94 ns
*   w valid to the sampling rx_clk250 rise (worst)  1.83 ns   1.77 ns   1.87 ns
*   sampling rx_clk250 rise to next w change        2.15 ns   2.20 ns   2.12 ns
*   supply current (power)                          582 uA (1.05 mW)  572 uA (0.98 mW)  598 uA (1.13 mW)
*   Latency: 4.5 clk_s periods to the loading clk_sb edge, then the counter, the wck buffer and
*   the word register (about 0.57 ns at tt, 0.75 ns at ss).
*   Slicer delay tolerance at ss: 100, 250 and 550 ps after the decision edge give no error,
*   650 ps gives errors (the retiming flip-flops sample 500 ps plus this block's clock buffer
*   after the decision edge).
*   Power at tt is 5 % over the architecture's 1 mW allocation for this block: 11 flip-flops
*   and two clock buffers toggle at 1 GHz.
*
* Sizes: L 0.15 um; pfet = 2x nfet (sizing/fo4.csv case p2n1, ss: FO4 about 100 ps);
*   gate load 1.28 fF per um of gate width (sizing/fo4.csv cin_ff_per_um). A dffr clock input is
*   1.95 um of gate (2.5 fF), its d input a TG (about 1.5 fF), its rst_n 2.9 um (3.7 fF).
* Wire loads (0.15 fF/um), routes estimated for a 19-flip-flop block about 60 x 40 um; the routes
*   from rx_clkbuf (clk_s, clk_sb) are counted in that cell.

.subckt des2to8 de do clk_s clk_sb rst_n w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd vss

* --- clock buffers ---
Xcs1n cksn clk_s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ input stage: 2.5 fF on clk_s; fanout 2.3 into cs2 (5.8 fF), FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xcs1p cksn clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xcs2n cks cksn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 dffr clocks (20 fF) + Cw_cks (12 fF) from 5.8 fF: fanout 5.5, edges about 80 ps at ss (sizing/fo4.csv ss p2n1)
Xcs2p cks cksn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x n: sizing/fo4.csv p2n1
Xcb1n cksbn clk_sb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ input stage equal to cs1: both phases load rx_clkbuf alike (sizing/fo4.csv p2n1)
Xcb1p cksbn clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xcb2n cksb cksbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3 dffr clocks (7.5 fF) + Cw_cksb (6 fF) from 3.8 fF: fanout 3.5, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xcb2p cksb cksbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n: sizing/fo4.csv p2n1
Cw_cks cks vss 12f $ 80 um trunk along the 8 shift-register flip-flops
Cw_cksb cksb vss 6f $ 40 um to fe0, fa, fb
Cw_de de vss 4.5f $ 30 um route from slicer_e
Cw_do do vss 4.5f $ 30 um route from slicer_o
Cw_rst_n rst_n vss 22.5f $ 150 um to the 19 flip-flops

* --- even phase: de on cksb, then four stages on cks ---
Xfe0 de cksb rst_n e0 e0b vdd vss dffr $ half a period after de's sampling edge
Xfe1 e0 cks rst_n e1 e1b vdd vss dffr $ into clk_s's domain
Xfe2 e1 cks rst_n e2 e2b vdd vss dffr $ shift stage 2
Xfe3 e2 cks rst_n e3 e3b vdd vss dffr $ shift stage 3
Xfe4 e3 cks rst_n e4 e4b vdd vss dffr $ shift stage 4: e0 of the word at the load
Cw_e0 e0 vss 1.5f $ 10 um, next flip-flop
Cw_e1 e1 vss 3f $ 20 um, next flip-flop and the word register
Cw_e2 e2 vss 3f $ 20 um
Cw_e3 e3 vss 3f $ 20 um
Cw_e4 e4 vss 3f $ 20 um

* --- odd phase: do retimed on cks, then three more stages ---
Xfo1 do cks rst_n o1 o1b vdd vss dffr $ half a period after do's sampling edge
Xfo2 o1 cks rst_n o2 o2b vdd vss dffr $ shift stage 2
Xfo3 o2 cks rst_n o3 o3b vdd vss dffr $ shift stage 3
Xfo4 o3 cks rst_n o4 o4b vdd vss dffr $ shift stage 4: o0 of the word at the load
Cw_o1 o1 vss 3f $ 20 um, next flip-flop and the word register
Cw_o2 o2 vss 3f $ 20 um
Cw_o3 o3 vss 3f $ 20 um
Cw_o4 o4 vss 3f $ 20 um

* --- word counter: Johnson /4 on cksb (00 -> 10 -> 11 -> 01) ---
Xfa cb_b cksb rst_n ca cab vdd vss dffr $ d = qb of fb: 00 -> 10 -> 11 -> 01
Xfb ca cksb rst_n cb cb_b vdd vss dffr $ cb rises on the load edge (10 -> 11)
Cw_ca ca vss 1.5f $ 10 um
Cw_cb cb vss 1.5f $ 10 um
Cw_cb_b cb_b vss 1.5f $ 10 um

* --- word clock: wck = cb through two inverters ---
Xwk1n wckn cb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 2.5 fF on cb, within dffr's 10 fF; fanout 2.3 into wk2 (5.8 fF), FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xwk1p wckn cb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xwk2n wck wckn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 8 dffr clocks (20 fF) + Cw_wck (9 fF) from 5.8 fF: fanout 5 (sizing/fo4.csv ss p2n1)
Xwk2p wck wckn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x n: sizing/fo4.csv p2n1
Cw_wck wck vss 9f $ 60 um along the word register

* --- rx_clk250 = cb_b through two inverters ---
Xrk1n rkn cb_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 2.5 fF on cb_b; fanout 2.3 into rk2 (5.8 fF), FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xrk1p rkn cb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xrk2n rx_clk250 rkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ route (7.5 fF) + the logic's clock input from 5.8 fF: edges under 80 ps at ss (sizing/fo4.csv ss p2n1)
Xrk2p rx_clk250 rkn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x n: sizing/fo4.csv p2n1
Cw_rx_clk250 rx_clk250 vss 7.5f $ 50 um to the logic

* --- word register on wck: w = (e0, o0, e1, o1, e2, o2, e3, o3) ---
Xfw0 e4 wck rst_n w0 w0b vdd vss dffr $ e0, first bit received
Xfw1 o4 wck rst_n w1 w1b vdd vss dffr $ o0
Xfw2 e3 wck rst_n w2 w2b vdd vss dffr $ e1
Xfw3 o3 wck rst_n w3 w3b vdd vss dffr $ o1
Xfw4 e2 wck rst_n w4 w4b vdd vss dffr $ e2
Xfw5 o2 wck rst_n w5 w5b vdd vss dffr $ o2
Xfw6 e1 wck rst_n w6 w6b vdd vss dffr $ e3
Xfw7 o1 wck rst_n w7 w7b vdd vss dffr $ o3
Cw_w0 w0 vss 7.5f $ 50 um to the logic
Cw_w1 w1 vss 7.5f $ 50 um to the logic
Cw_w2 w2 vss 7.5f $ 50 um to the logic
Cw_w3 w3 vss 7.5f $ 50 um to the logic
Cw_w4 w4 vss 7.5f $ 50 um to the logic
Cw_w5 w5 vss 7.5f $ 50 um to the logic
Cw_w6 w6 vss 7.5f $ 50 um to the logic
Cw_w7 w7 vss 7.5f $ 50 um to the logic

.ends des2to8
