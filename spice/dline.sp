* dline: the receive clock's switched-capacitor delay line, 7-bit code.
*
* Ports: ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd vss
*   ckd is in phase with ck, ckdb with ckb. dl6 is the MSB; a larger code is a longer delay; code 0
*   is the shortest. The code is static (driven through 1 kohm from the logic); a change while the
*   clock runs moves the delay within one pass through the line (benches/delay.sp, glitch case).
*
* Structure: two matched chains of 32 loaded inverter stages (chain a from ck to ckd, chain b from
*   ckb to ckdb). Each chain has 36 inversions (input inverter, 32 stages, three output inverters):
*   an even count, so each path from ck to clk_s or clk_sb has as many rising as falling stage
*   edges and the corners' pfet/nfet drive ratio does not skew one against the other.
*   Each stage node carries 4 equal switched-capacitor units (parameter mu of dline_unit counts unit
*   cells drawn in parallel; it is passed to each device's m, because an m on the subcircuit
*   instance does not reach the kit's devices, which are subcircuits themselves):
*     dl6: 2 units on every node (64)   dl5: 1 on every node (32)   dl4: nodes 1-16 (16)
*     dl3: nodes 17-24 (8)   dl2: 25-28 (4)   dl1: 29-30 (2)   dl0: a half unit on 31 and on 32
*   At codes 127, 64 and 63 every node carries an equal load (within a half unit), so the chain is
*   uniform where the MSB carries. Every bit sits on as many odd as even nodes, so its units delay a
*   rising and a falling edge alike (a whole LSB unit on node 31 alone stepped the rising edge 16 ps
*   and the falling edge 11 ps from code 7 to 8 at tt; the halves step both by 10-11 ps).
*   Weak cross-coupled inverter pairs at the output (ao/bo and ckd/ckdb) pull each chain's edge
*   towards its complement's and average what is left of the two chains' rise/fall difference.
*
* Unit (dline_unit): an nfet switch (gate on the code line) from the stage node to a MOS capacitor
*   (nfet gate; source, drain and bulk at vss). Switch off: the node sees only the switch's drain
*   junction and overlap. Switch on: the capacitor follows the node up to about vdd - Vt, so a
*   rising node sees it over its whole swing and a falling node only below vdd - Vt; a stage's
*   rising output is slower than its falling one, and as the two alternate along the chain, the
*   difference cancels between neighbouring stages.
*   Choice of unit, from a 12-stage slice of this chain at 1 GHz (minimum inverters, 4 units on
*   every node, code lines at vdd; ps of delay per unit, ff / ss; base = stage delay, units off):
*     MOS 0.42 x 0.45 um behind the switch (this unit's area)   7.7 / 11.0   ratio 1.43   base 29 / 56
*     cap_mim_m3_1 1 x 1 um, switch to vss (2 units a node)    6.1 / 16.4   ratio 2.69   base 22 / 38
*     MOS 0.6 x 0.5 um, gate on the node, switch to vss         8.1 / 12.7   ratio 1.57   base 47 / 88
*   The MIM's own corner spread (width shrink and cap corner, high at ss and low at ff) adds to the
*   drivers' and leaves the ss steps too large for the ff range; the MOS capacitor with its gate on
*   the node loads the line nearly as much when off as when on. The switched MOS capacitor keeps the
*   ss steps small for the ff range at the lowest base delay and power.
*
* Sizes: stage inverter nfet 0.42 / pfet 0.84 um, L 0.15: minimum, case p2n1 of sizing/fo4.csv
*   (cin 1.61 fF); a minimum driver gives the most delay per fF switched, so the least power for the
*   range. 32 stages: at code 127 a stage takes about 110 ps at ss, and its edges stay well inside
*   the 500 ps half period (16 stages of 8 units lost the clock at ss, code 127).
*   Capacitor 0.84 x 0.225 um: about 8.7 ps a unit at ff (range >= 900 ps at ff over 127 units,
*   average step about 12 ps at ss). Half unit: the switch alone (with a 0.42 x 0.225 um capacitor
*   behind it, it weighed 3/4 of a unit and halved the 63 -> 64 step).
*
* Budget (architecture): range >= 900 ps at ff (limit 500), step <= 20 ps at ss (limit 40),
*   added duty error <= 5 ps, dline with rx_clkbuf about 2 mW at tt.
*   benches/delay.sp (dline with rx_clkbuf, schematic; ps unless marked):
*            range  max step  min step  dcd_added  phase skew  code 0  code 127  power (code 0/64/127)
*     tt     1285    12.8       6.9       3.3        4.9        1653    2938     1.73/2.21/2.68 mW
*     ss     1544    15.0       9.2       1.7        1.0        2314    3858     1.63/2.04/2.44 mW
*     ff     1106    11.9       4.3       4.6        4.6        1234    2340     1.87/2.43/2.97 mW
*   No runt and no extra or missing clk_s edge when the code switches 0 <-> 127, 63 <-> 64.
*
* Wire loads: the code lines run along both chains from pins at the output end (stage pitch about
*   4 um, chains mirrored about the code bus): dl6, dl5 130 um; dl4 130 um (nodes 1-16 lie at the
*   far end); dl3 65 um; dl2 35 um; dl1 20 um; dl0 10 um. The outputs ckd, ckdb run 50 um to
*   rx_clkbuf. Stage nodes are within their stage cell.

.subckt dline ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd vss
* --- input inverters: isolate clk_amp from the chains, give node 1 a chain-like input edge ---
Xain a0 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum p2n1 (1.61 fF in, FO4 102 ps at ss (sizing/fo4.csv p2n1)): light load on clk_amp
Xaip a0 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xbin b0 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to ain: sizing/fo4.csv p2n1
Xbip b0 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to aip: sizing/fo4.csv p2n1

* --- chain a (from ck; its output is ckd) ---
Xa1 a0 a1 dl6 dl5 dl4 vdd vss dline_stage
Xa2 a1 a2 dl6 dl5 dl4 vdd vss dline_stage
Xa3 a2 a3 dl6 dl5 dl4 vdd vss dline_stage
Xa4 a3 a4 dl6 dl5 dl4 vdd vss dline_stage
Xa5 a4 a5 dl6 dl5 dl4 vdd vss dline_stage
Xa6 a5 a6 dl6 dl5 dl4 vdd vss dline_stage
Xa7 a6 a7 dl6 dl5 dl4 vdd vss dline_stage
Xa8 a7 a8 dl6 dl5 dl4 vdd vss dline_stage
Xa9 a8 a9 dl6 dl5 dl4 vdd vss dline_stage
Xa10 a9 a10 dl6 dl5 dl4 vdd vss dline_stage
Xa11 a10 a11 dl6 dl5 dl4 vdd vss dline_stage
Xa12 a11 a12 dl6 dl5 dl4 vdd vss dline_stage
Xa13 a12 a13 dl6 dl5 dl4 vdd vss dline_stage
Xa14 a13 a14 dl6 dl5 dl4 vdd vss dline_stage
Xa15 a14 a15 dl6 dl5 dl4 vdd vss dline_stage
Xa16 a15 a16 dl6 dl5 dl4 vdd vss dline_stage
Xa17 a16 a17 dl6 dl5 dl3 vdd vss dline_stage
Xa18 a17 a18 dl6 dl5 dl3 vdd vss dline_stage
Xa19 a18 a19 dl6 dl5 dl3 vdd vss dline_stage
Xa20 a19 a20 dl6 dl5 dl3 vdd vss dline_stage
Xa21 a20 a21 dl6 dl5 dl3 vdd vss dline_stage
Xa22 a21 a22 dl6 dl5 dl3 vdd vss dline_stage
Xa23 a22 a23 dl6 dl5 dl3 vdd vss dline_stage
Xa24 a23 a24 dl6 dl5 dl3 vdd vss dline_stage
Xa25 a24 a25 dl6 dl5 dl2 vdd vss dline_stage
Xa26 a25 a26 dl6 dl5 dl2 vdd vss dline_stage
Xa27 a26 a27 dl6 dl5 dl2 vdd vss dline_stage
Xa28 a27 a28 dl6 dl5 dl2 vdd vss dline_stage
Xa29 a28 a29 dl6 dl5 dl1 vdd vss dline_stage
Xa30 a29 a30 dl6 dl5 dl1 vdd vss dline_stage
Xa31 a30 a31 dl6 dl5 dl0 vdd vss dline_stageh
Xa32 a31 a32 dl6 dl5 dl0 vdd vss dline_stageh

* --- chain b (from ckb; its output is ckdb) ---
Xb1 b0 b1 dl6 dl5 dl4 vdd vss dline_stage
Xb2 b1 b2 dl6 dl5 dl4 vdd vss dline_stage
Xb3 b2 b3 dl6 dl5 dl4 vdd vss dline_stage
Xb4 b3 b4 dl6 dl5 dl4 vdd vss dline_stage
Xb5 b4 b5 dl6 dl5 dl4 vdd vss dline_stage
Xb6 b5 b6 dl6 dl5 dl4 vdd vss dline_stage
Xb7 b6 b7 dl6 dl5 dl4 vdd vss dline_stage
Xb8 b7 b8 dl6 dl5 dl4 vdd vss dline_stage
Xb9 b8 b9 dl6 dl5 dl4 vdd vss dline_stage
Xb10 b9 b10 dl6 dl5 dl4 vdd vss dline_stage
Xb11 b10 b11 dl6 dl5 dl4 vdd vss dline_stage
Xb12 b11 b12 dl6 dl5 dl4 vdd vss dline_stage
Xb13 b12 b13 dl6 dl5 dl4 vdd vss dline_stage
Xb14 b13 b14 dl6 dl5 dl4 vdd vss dline_stage
Xb15 b14 b15 dl6 dl5 dl4 vdd vss dline_stage
Xb16 b15 b16 dl6 dl5 dl4 vdd vss dline_stage
Xb17 b16 b17 dl6 dl5 dl3 vdd vss dline_stage
Xb18 b17 b18 dl6 dl5 dl3 vdd vss dline_stage
Xb19 b18 b19 dl6 dl5 dl3 vdd vss dline_stage
Xb20 b19 b20 dl6 dl5 dl3 vdd vss dline_stage
Xb21 b20 b21 dl6 dl5 dl3 vdd vss dline_stage
Xb22 b21 b22 dl6 dl5 dl3 vdd vss dline_stage
Xb23 b22 b23 dl6 dl5 dl3 vdd vss dline_stage
Xb24 b23 b24 dl6 dl5 dl3 vdd vss dline_stage
Xb25 b24 b25 dl6 dl5 dl2 vdd vss dline_stage
Xb26 b25 b26 dl6 dl5 dl2 vdd vss dline_stage
Xb27 b26 b27 dl6 dl5 dl2 vdd vss dline_stage
Xb28 b27 b28 dl6 dl5 dl2 vdd vss dline_stage
Xb29 b28 b29 dl6 dl5 dl1 vdd vss dline_stage
Xb30 b29 b30 dl6 dl5 dl1 vdd vss dline_stage
Xb31 b30 b31 dl6 dl5 dl0 vdd vss dline_stageh
Xb32 b31 b32 dl6 dl5 dl0 vdd vss dline_stageh

* --- output: minimum first inverter (node 32 sees the same load as every other node), then two more ---
Xao1n ao a32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to a stage inverter, node 32 loaded like nodes 1-31: sizing/fo4.csv p2n1
Xao1p ao a32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xbo1n bo b32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to ao1n: sizing/fo4.csv p2n1
Xbo1p bo b32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
* weak cross-coupling of ao/bo: same size as the driver, averages the two chains' edges
Xxan bo ao vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupling: equal to ao1n, pulls bo to the complement of ao (sizing/fo4.csv p2n1)
Xxap bo ao vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xxbn ao bo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupling, mirror of xan (sizing/fo4.csv p2n1)
Xxbp ao bo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xao2n aq ao vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum p2n1 (1.61 fF in, FO4 102 ps at ss (sizing/fo4.csv p2n1)): fanout ~2 into ao3 (3.2 fF)
Xao2p aq ao vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xbo2n bq bo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to ao2n: sizing/fo4.csv p2n1
Xbo2p bq bo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
* output drivers: rx_clkbuf's input (n 0.84 / p 2.14 um, about 4 fF), the ckd/ckdb pair and 50 um of
* route (7.5 fF): about 14 fF
Xao3n ckd aq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x minimum (3.2 fF in at 1.29 fF/um) into about 14 fF: fanout ~4, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xao3p ckd aq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n: sizing/fo4.csv p2n1
Xbo3n ckdb bq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to ao3n: sizing/fo4.csv p2n1
Xbo3p ckdb bq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n: sizing/fo4.csv p2n1
Xxcn ckdb ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupling of ckd/ckdb: minimum p2n1, half the output driver (sizing/fo4.csv)
Xxcp ckdb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xxdn ckd ckdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross-coupling, mirror of xcn (sizing/fo4.csv p2n1)
Xxdp ckd ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1

* --- wire loads ---
Cw_dl6 dl6 vss 19.5f $ 130 um at 0.15 fF/um
Cw_dl5 dl5 vss 19.5f $ 130 um
Cw_dl4 dl4 vss 19.5f $ 130 um (nodes 1-16 lie at the far end)
Cw_dl3 dl3 vss 9.75f $ 65 um
Cw_dl2 dl2 vss 5.25f $ 35 um
Cw_dl1 dl1 vss 3f $ 20 um
Cw_dl0 dl0 vss 1.5f $ 10 um
Cw_ckd ckd vss 7.5f $ 50 um to rx_clkbuf
Cw_ckdb ckdb vss 7.5f $ 50 um to rx_clkbuf
.ends dline

* One loaded stage: an inverter and 4 units on its output (2 on b6, 1 on b5, 1 on bx;
* bx = vss on node 32: the dummy).
.subckt dline_stage in out b6 b5 bx vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum p2n1 (1.61 fF in, FO4 102 ps at ss (sizing/fo4.csv p2n1)): most delay per fF switched
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xu6 out b6 vss dline_unit mu=2
Xu5 out b5 vss dline_unit
Xux out bx vss dline_unit
.ends dline_stage

* The last two stages: 3 units and a half unit (the LSB's two halves, on an odd and an even node).
.subckt dline_stageh in out b6 b5 bx vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum p2n1 (1.61 fF in, FO4 102 ps at ss (sizing/fo4.csv p2n1)): equal to dline_stage
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xu6 out b6 vss dline_unit mu=2
Xu5 out b5 vss dline_unit
Xuh out bx vss dline_unith
.ends dline_stageh

* Unit: switch from the node to a MOS capacitor (nfet gate; source, drain and bulk at vss).
.subckt dline_unit n b vss mu=1
Xs n b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={mu} $ switch, gate on a static code line: minimum W keeps the off load small; not sized from a table; mu unit cells in parallel
Xc vss x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.225 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={mu} $ MOS capacitor 0.19 um2: about 8.7 ps a unit at ff, 12 at ss (header); not sized from a table; mu unit cells
.ends dline_unit

* Half unit: the switch alone; its channel and source diffusion weigh about half a unit (the LSB's
* two halves step the delay by 1.2 units on the rising edge and 1.0 on the falling one at tt).
.subckt dline_unith n b vss
Xs n b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch: equal to dline_unit's, no capacitor behind it; not sized from a table
.ends dline_unith
