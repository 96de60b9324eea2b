* ============================================================
* ser8.sp: 8:1 serialiser, 250 MHz words to 2 Gb/s
* ============================================================

.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd vss

* idle, resets the input flops
Xidn idleb idle vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ fanout 17, accepted: idle is static
Xidp idleb idle vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Cw_idleb idleb vss 12f $ 80 um to the eight flops

* input flops, qb carries d
Xi0n db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, into one dffr d pin
Xi0p db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xf0 db0 ck250 idleb fq0 s0 vdd vss dffr $ d0 on ck250 rise, 1 in idle
Cw_s0 s0 vss 1.5f $ 10 um flop to mux
Xi1n db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, into one dffr d pin
Xi1p db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xf1 db1 ck250 idleb fq1 s1 vdd vss dffr $ d1 on ck250 rise, 1 in idle
Cw_s1 s1 vss 1.5f $ 10 um flop to mux
Xi2n db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, into one dffr d pin
Xi2p db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xf2 db2 ck250 idleb fq2 s2 vdd vss dffr $ d2 on ck250 rise, 1 in idle
Cw_s2 s2 vss 1.5f $ 10 um flop to mux
Xi3n db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, into one dffr d pin
Xi3p db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xf3 db3 ck250 idleb fq3 s3 vdd vss dffr $ d3 on ck250 rise, 1 in idle
Cw_s3 s3 vss 1.5f $ 10 um flop to mux
Xi4n db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, into one dffr d pin
Xi4p db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xf4 db4 ck250 idleb fq4 s4 vdd vss dffr $ d4 on ck250 rise, 1 in idle
Cw_s4 s4 vss 1.5f $ 10 um flop to mux
Xi5n db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, into one dffr d pin
Xi5p db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xf5 db5 ck250 idleb fq5 s5 vdd vss dffr $ d5 on ck250 rise, 1 in idle
Cw_s5 s5 vss 1.5f $ 10 um flop to mux
Xi6n db6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, into one dffr d pin
Xi6p db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xf6 db6 ck250 idleb fq6 s6 vdd vss dffr $ d6 on ck250 rise, 1 in idle
Cw_s6 s6 vss 1.5f $ 10 um flop to mux
Xi7n db7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, into one dffr d pin
Xi7p db7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xf7 db7 ck250 idleb fq7 s7 vdd vss dffr $ d7 on ck250 rise, 1 in idle
Cw_s7 s7 vss 1.5f $ 10 um flop to mux

* 8 to 4, 250 MHz
Xm0 s0 s4 ck250b ck250 u0 vdd vss ser_mux $ d0 then d4
Xm1 s2 s6 ck250b ck250 u1 vdd vss ser_mux $ d2 then d6
Xm2 s1 s5 ck250b ck250 u2 vdd vss ser_mux $ d1 then d5
Xm3 s3 s7 ck250b ck250 u3 vdd vss ser_mux $ d3 then d7
Cw_u0 u0 vss 2.25f $ 15 um
Cw_u1 u1 vss 2.25f $ 15 um
Cw_u2 u2 vss 2.25f $ 15 um
Cw_u3 u3 vss 2.25f $ 15 um

* 4 to 2, 500 MHz
XmA u0 u1 ck500b ck500 va vdd vss ser_mux $ d0 d2 d4 d6
XmB u2 u3 ck500b ck500 vb vdd vss ser_mux $ d1 d3 d5 d7
Cw_va va vss 2.25f $ 15 um
Cw_vb vb vss 2.25f $ 15 um

* retiming on ck1 rise
* Taken straight from the tree, the 500 MHz streams move after the ck1 fall at which the
* last stage passes them at ss.
Xra va ck1 vdd ra rab vdd vss dffr $ no reset needed
Xrb vb ck1 vdd rb rbb vdd vss dffr $ as Xra
Cw_ra ra vss 1.5f $ 10 um
Cw_rab rab vss 1.5f $ 10 um
Cw_rb rb vss 1.5f $ 10 um
Cw_rbb rbb vss 1.5f $ 10 um

* 2 to 1, 1 GHz, both polarities
Xmq ra rb ck1b ck1 w vdd vss ser_mux $ d0 d1 d2 ... d7
Xmqn rab rbb ck1b ck1 wb vdd vss ser_mux $ mirror of Xmq: q and qb paths match

* ck1b dummies for the retiming flops
Xdm1n nc1 ck1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as dffr's ck inverter
Xdm1p nc1 ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as dffr's ck inverter
Xdm2n nc2 ck1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as dffr's ck inverter
Xdm2p nc2 ck1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ as dffr's ck inverter

* output buffers
Xs1n z1 w vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout ~2.5 onto the output (sizing/fo4.csv)
Xs1p z1 w vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xs2n z2 wb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xs1n
Xs2p z2 wb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Xs3n z1 z2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, minimum
Xs3p z1 z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xs4n z2 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xs3n
Xs4p z2 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xo1n q z1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout ~2 into tx_drv and 30 um (sizing/fo4.csv)
Xo1p q z1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n
Xo2n qb z2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xo1n
Xo2p qb z2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n
Xo3n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ weak, 1/3 of the output
Xo3p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Xo4n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Xo3n
Xo4p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Cw_q q vss 4.5f $ 30 um to tx_drv
Cw_qb qb vss 4.5f $ 30 um to tx_drv

.ends ser8
