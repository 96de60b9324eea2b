* ser8: 8:1 serialiser, input flip-flops at 250 MHz, mux tree 8->4 (250 MHz) ->2 (500 MHz) ->1 (1 GHz).
*
* Ports: d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd vss
*
* Data path: d[i] -> inverter -> dffr (clock ck250, reset by idle) whose qb carries d[i] -> tree.
*   8->4: four ser_mux on ck = ck250b (their b latches close at ck250's rising edge, while the
*         input flops' outputs move one clock-to-q later): u0 = (d0,d4), u1 = (d2,d6),
*         u2 = (d1,d5), u3 = (d3,d7), a port first.
*   4->2: two ser_mux on ck = ck500b: va = u0,u1 -> d0 d2 d4 d6; vb = u2,u3 -> d1 d3 d5 d7.
*   retiming: va and vb are taken by two dffr on ck1's rising edge (ra, rb and their complements
*         rab, rbb from the flops' qb). Without it the 500 MHz outputs moved one tx_div delay plus
*         one mux delay after ck1 rose, about 520 ps at ss: past the ck1 falling edge at which the
*         last stage starts passing them. Retimed, they move one dffr clock-to-q after ck1 rises.
*   2->1: one ser_mux on ck = ck1b (y = ra while ck1 is low, the rb latched at ck1's rising edge
*         while ck1 is high): w = d0 d1 d2 ... d7.
*   The last stage is doubled: a second ser_mux on the same clocks takes rab, rbb and gives
*   wb = not w. q and qb come from w and wb through two inverters each, with weak cross-coupled
*   pairs. Every q-qb crossing then has one rising and one falling edge through mirrored devices,
*   so the pfet/nfet drive ratio (which moves with the corner) does not shift the even bits
*   against the odd ones.
* Bit order and latency (ck250 rising at t = 0 captures d0..d7; tx_div's ck250 edges follow
*   ck500's rising edges, which follow ck1's rising edges):
*   u0 carries d0 during ck250's low half [2, 4] ns; va carries d0 during [3, 4] ns (ck500 low);
*   ra takes it at the ck1 rising edge at 4 ns; the last mux passes ra while ck1 is low, so d0
*   leaves at the ck1 falling edge 4.5 ns after the ck1 rising edge that made this ck250 edge, and
*   d1..d7 follow every 500 ps: order d0, d1, ..., d7 at q, the next word's d0 4 ns later.
*   Latency from the capturing ck250 edge (50 %) to d0 at q - qb = 0: 4.5 ns less tx_div's ck1 ->
*   ck250 delay, plus ck1 -> q; benches/tx.sp (ser8_latency_ps): 4.25 / 4.17 / 4.30 ns at tt/ss/ff.
* Idle: idle = 1 resets all eight input flops (q = 0, qb = 1), so every tree input carries a one;
*   after the tree has emptied (at most one word, 4 ns) q is held high and qb low while the clocks
*   run. Releasing idle lets the next ck250 edge capture d again.
* Output: q and qb drive tx_drv's pre-driver (2/4 um, ~9 fF) over 30 um (Cw_q, Cw_qb).
* Budget: output DCD <= 10 ps, edges <= 120 ps (benches/tx.sp).
* Figures (benches/tx.sp, scratch copies with the corner headers; ff also through signoff sim),
*   tt / ss / ff: DCD of q - qb on 1010 (|mean high - mean low|, 8 bits each) 0.89 / 1.35 / 0.69 ps;
*   q 10-90 % edge (larger of rise, fall) 67 / 80 / 58 ps; bit order d0..d7 with no error in 16
*   bits; last stage: ck1 edge to w at 90 % 122 / 165 / 90 ps (0.24 / 0.33 / 0.18 of the half
*   period), ra's change 328 / 266 / 373 ps before the ck1 falling edge that passes it;
*   idle: q = vdd, qb < 0.1 mV 11 ns into idle with d = 0; supply 190 / 187 / 196 uA.
* Clock routes are carried by the driving blocks (tx_clkbuf's Cw_ck1*, tx_div's Cw_ck500*,
*   Cw_ck250*); ser8 carries its internal tree routes.
* Sizes: sizing/fo4.csv (ss row p2n1: FO4 102 ps, gate 1.28 fF per um
*   of total width; pfet/nfet = 2 keeps rise and fall within 12 % at every corner);
*   L = 0.15 um, pfet/nfet = 2.

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd vss
* --- idle: active-low reset of the input flops ---
Xidn idleb idle vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static control: 8 dffr rst_n pins + Cw (~42 fF) in < 1 ns; fanout 17 accepted as idle is static; sizing/fo4.csv p2n1
Xidp idleb idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Cw_idleb idleb vss 12f $ 80 um to the eight flops at 0.15 fF/um
* --- input inverters and flops (qb = d[i]) ---
Xi0n db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: minimum p2n1 (1.61 fF in) into one dffr d pin (~1.5 fF): fanout ~1, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xi0p db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xf0 db0 ck250 idleb fq0 s0 vdd vss dffr $ captures d0 on ck250 rising; qb = d0, 1 in idle
Cw_s0 s0 vss 1.5f $ 10 um flop to mux at 0.15 fF/um
Xi1n db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: minimum p2n1 (1.61 fF in) into one dffr d pin (~1.5 fF): fanout ~1, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xi1p db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xf1 db1 ck250 idleb fq1 s1 vdd vss dffr $ captures d1 on ck250 rising; qb = d1, 1 in idle
Cw_s1 s1 vss 1.5f $ 10 um flop to mux at 0.15 fF/um
Xi2n db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: minimum p2n1 (1.61 fF in) into one dffr d pin (~1.5 fF): fanout ~1, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xi2p db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xf2 db2 ck250 idleb fq2 s2 vdd vss dffr $ captures d2 on ck250 rising; qb = d2, 1 in idle
Cw_s2 s2 vss 1.5f $ 10 um flop to mux at 0.15 fF/um
Xi3n db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: minimum p2n1 (1.61 fF in) into one dffr d pin (~1.5 fF): fanout ~1, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xi3p db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xf3 db3 ck250 idleb fq3 s3 vdd vss dffr $ captures d3 on ck250 rising; qb = d3, 1 in idle
Cw_s3 s3 vss 1.5f $ 10 um flop to mux at 0.15 fF/um
Xi4n db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: minimum p2n1 (1.61 fF in) into one dffr d pin (~1.5 fF): fanout ~1, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xi4p db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xf4 db4 ck250 idleb fq4 s4 vdd vss dffr $ captures d4 on ck250 rising; qb = d4, 1 in idle
Cw_s4 s4 vss 1.5f $ 10 um flop to mux at 0.15 fF/um
Xi5n db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: minimum p2n1 (1.61 fF in) into one dffr d pin (~1.5 fF): fanout ~1, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xi5p db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xf5 db5 ck250 idleb fq5 s5 vdd vss dffr $ captures d5 on ck250 rising; qb = d5, 1 in idle
Cw_s5 s5 vss 1.5f $ 10 um flop to mux at 0.15 fF/um
Xi6n db6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: minimum p2n1 (1.61 fF in) into one dffr d pin (~1.5 fF): fanout ~1, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xi6p db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xf6 db6 ck250 idleb fq6 s6 vdd vss dffr $ captures d6 on ck250 rising; qb = d6, 1 in idle
Cw_s6 s6 vss 1.5f $ 10 um flop to mux at 0.15 fF/um
Xi7n db7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter: minimum p2n1 (1.61 fF in) into one dffr d pin (~1.5 fF): fanout ~1, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xi7p db7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xf7 db7 ck250 idleb fq7 s7 vdd vss dffr $ captures d7 on ck250 rising; qb = d7, 1 in idle
Cw_s7 s7 vss 1.5f $ 10 um flop to mux at 0.15 fF/um
* --- 8 -> 4 at 250 MHz ---
Xm0 s0 s4 ck250b ck250 u0 vdd vss ser_mux $ d0 then d4
Xm1 s2 s6 ck250b ck250 u1 vdd vss ser_mux $ d2 then d6
Xm2 s1 s5 ck250b ck250 u2 vdd vss ser_mux $ d1 then d5
Xm3 s3 s7 ck250b ck250 u3 vdd vss ser_mux $ d3 then d7
Cw_u0 u0 vss 2.25f $ 15 um at 0.15 fF/um
Cw_u1 u1 vss 2.25f $ 15 um at 0.15 fF/um
Cw_u2 u2 vss 2.25f $ 15 um at 0.15 fF/um
Cw_u3 u3 vss 2.25f $ 15 um at 0.15 fF/um
* --- 4 -> 2 at 500 MHz ---
XmA u0 u1 ck500b ck500 va vdd vss ser_mux $ d0 d2 d4 d6
XmB u2 u3 ck500b ck500 vb vdd vss ser_mux $ d1 d3 d5 d7
Cw_va va vss 2.25f $ 15 um at 0.15 fF/um
Cw_vb vb vss 2.25f $ 15 um at 0.15 fF/um
* --- retiming of the 500 MHz streams on ck1's rising edge (q and qb give the complements) ---
Xra va ck1 vdd ra rab vdd vss dffr $ va one dffr clock-to-q after ck1 rises; no reset needed
Xrb vb ck1 vdd rb rbb vdd vss dffr $ vb, same
Cw_ra ra vss 1.5f $ 10 um at 0.15 fF/um
Cw_rab rab vss 1.5f $ 10 um at 0.15 fF/um
Cw_rb rb vss 1.5f $ 10 um at 0.15 fF/um
Cw_rbb rbb vss 1.5f $ 10 um at 0.15 fF/um
* --- 2 -> 1 at 1 GHz, differential: w from (ra, rb), wb from their complements ---
Xmq ra rb ck1b ck1 w vdd vss ser_mux $ d0 d1 d2 ... d7
Xmqn rab rbb ck1b ck1 wb vdd vss ser_mux $ the complement, same clocks: q and qb paths mirror each other
* --- dummy loads on ck1b equal to the two retiming flops' clock inputs (dffr: 0.65/1.3 um) ---
Xdm1n nc1 ck1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ dummy, equal to dffr's ckb inverter: balances ck1/ck1b loads on tx_clkbuf; not sized from a table
Xdm1p nc1 ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ dummy, equal to dffr's ckb inverter pfet; not sized from a table
Xdm2n nc2 ck1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ second dummy, for Xrb: equal to dffr's ckb inverter; not sized from a table
Xdm2p nc2 ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ dummy, equal to dffr's ckb inverter pfet; not sized from a table
* --- output buffers: q = w, qb = wb, two inverters each, cross-coupled ---
Xs1n z1 w vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first buffer: 3.8 fF in, onto the 2/4 um output (7.7 fF) + cross pair: fanout ~2.5, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xs1p z1 w vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n: sizing/fo4.csv p2n1
Xs2n z2 wb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of s1 on the qb path (sizing/fo4.csv p2n1)
Xs2p z2 wb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n: sizing/fo4.csv p2n1
Xs3n z1 z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupling z2 -> z1: minimum p2n1 (1.61 fF in, sizing/fo4.csv)
Xs3p z1 z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xs4n z2 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak cross-coupling z1 -> z2: minimum p2n1 (sizing/fo4.csv)
Xs4p z2 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xo1n q z1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output: 7.7 fF in, tx_drv pre-driver (7.7 fF) + 30 um (4.5 fF) + cross pair: fanout ~2, ~40 ps at ss (sizing/fo4.csv ss p2n1)
Xo1p q z1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n: sizing/fo4.csv p2n1
Xo2n qb z2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output, equal to o1n (sizing/fo4.csv p2n1)
Xo2p qb z2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n: sizing/fo4.csv p2n1
Xo3n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak cross-coupling at the outputs: 1/3 of o1 (2.5 fF in, sizing/fo4.csv ss p2n1)
Xo3p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Xo4n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak cross-coupling, mirror (sizing/fo4.csv p2n1)
Xo4p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n: sizing/fo4.csv p2n1
Cw_q q vss 4.5f $ 30 um to tx_drv at 0.15 fF/um
Cw_qb qb vss 4.5f $ 30 um to tx_drv at 0.15 fF/um

.ends ser8
