* ============================================================
* dline.sp: 7-bit switched-capacitor clock delay line
* ============================================================

.subckt dline ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd vss

* code complements for the transmission gates
Xi0n dn0 dl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static line: minimum p2n1 (sizing/fo4.csv)
Xi0p dn0 dl0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi1n dn1 dl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xi0n
Xi1p dn1 dl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi2n dn2 dl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xi1n
Xi2p dn2 dl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi3n dn3 dl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xi1n
Xi3p dn3 dl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi4n dn4 dl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xi1n
Xi4p dn4 dl4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi5n dn5 dl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xi1n
Xi5p dn5 dl5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi6n dn6 dl6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xi1n
Xi6p dn6 dl6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* chain a, ckb to ckd: nine inversions, so ckd follows ck
Xa1 ckb a1 vdd vss dline_stage
Xa2 a1 a2 vdd vss dline_stage
Xa3 a2 a3 vdd vss dline_stage
Xa4 a3 a4 vdd vss dline_stage
Xa5 a4 a5 vdd vss dline_stage
Xa6 a5 a6 vdd vss dline_stage
Xa7 a6 a7 vdd vss dline_stage
Xa8 a7 a8 vdd vss dline_stage
Xa61 a1 dl6 dn6 vdd vss dline_unit
Xa62 a2 dl6 dn6 vdd vss dline_unit
Xa63 a3 dl6 dn6 vdd vss dline_unit
Xa64 a4 dl6 dn6 vdd vss dline_unit
Xa65 a5 dl6 dn6 vdd vss dline_unit
Xa66 a6 dl6 dn6 vdd vss dline_unit
Xa67 a7 dl6 dn6 vdd vss dline_unit
Xa68 a8 dl6 dn6 vdd vss dline_unit
Xa51 a1 dl5 dn5 vdd vss dline_unit
Xa54 a4 dl5 dn5 vdd vss dline_unit
Xa55 a5 dl5 dn5 vdd vss dline_unit
Xa58 a8 dl5 dn5 vdd vss dline_unit
Xa42 a2 dl4 dn4 vdd vss dline_unit wc=8.25
Xa47 a7 dl4 dn4 vdd vss dline_unit wc=8.25
Xa33 a3 dl3 dn3 vdd vss dline_unit
Xa26 a6 dl2 dn2 vdd vss dline_unit wc=2.27 wn=0.84 wp=0.84
Xa16 a6 dl1 dn1 vdd vss dline_unit wc=0.84 lc=0.22 wn=0.84 wp=0.84
Xa03 a3 dl0 dn0 vdd vss dline_gate

* chain b, ck to ckdb
Xb1 ck b1 vdd vss dline_stage
Xb2 b1 b2 vdd vss dline_stage
Xb3 b2 b3 vdd vss dline_stage
Xb4 b3 b4 vdd vss dline_stage
Xb5 b4 b5 vdd vss dline_stage
Xb6 b5 b6 vdd vss dline_stage
Xb7 b6 b7 vdd vss dline_stage
Xb8 b7 b8 vdd vss dline_stage
Xb61 b1 dl6 dn6 vdd vss dline_unit
Xb62 b2 dl6 dn6 vdd vss dline_unit
Xb63 b3 dl6 dn6 vdd vss dline_unit
Xb64 b4 dl6 dn6 vdd vss dline_unit
Xb65 b5 dl6 dn6 vdd vss dline_unit
Xb66 b6 dl6 dn6 vdd vss dline_unit
Xb67 b7 dl6 dn6 vdd vss dline_unit
Xb68 b8 dl6 dn6 vdd vss dline_unit
Xb51 b1 dl5 dn5 vdd vss dline_unit
Xb54 b4 dl5 dn5 vdd vss dline_unit
Xb55 b5 dl5 dn5 vdd vss dline_unit
Xb58 b8 dl5 dn5 vdd vss dline_unit
Xb42 b2 dl4 dn4 vdd vss dline_unit wc=8.25
Xb47 b7 dl4 dn4 vdd vss dline_unit wc=8.25
Xb33 b3 dl3 dn3 vdd vss dline_unit
Xb26 b6 dl2 dn2 vdd vss dline_unit wc=2.27 wn=0.84 wp=0.84
Xb16 b6 dl1 dn1 vdd vss dline_unit wc=0.84 lc=0.22 wn=0.84 wp=0.84
Xb03 b3 dl0 dn0 vdd vss dline_gate

* output drivers
Xaon ckd a8 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ fanout ~3 into rx_clkbuf, the cross pair and 7.5 fF of route (sizing/fo4.csv)
Xaop ckd a8 vdd vdd sky130_fd_pr__pfet_01v8 w=8.56 l=0.15 ad=2.482 as=2.482 pd=17.7 ps=17.7 $ p/n 2.55, equal rise and fall at tt (sizing/fo4.csv equal_tt)
Xbon ckdb b8 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ as Xaon
Xbop ckdb b8 vdd vdd sky130_fd_pr__pfet_01v8 w=8.56 l=0.15 ad=2.482 as=2.482 pd=17.7 ps=17.7 $ as Xaop

* cross pair at ckd, ckdb
Xxan ckdb ckd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a quarter of the driver: pulls the chains' edges together, never holds them
Xxap ckdb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
Xxbn ckd ckdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xxan
Xxbp ckd ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n

* wire loads
Cw_dl6 dl6 vss 20f $ 130 um along both chains
Cw_dn6 dn6 vss 20f $ 130 um
Cw_dl5 dl5 vss 10f $ 65 um
Cw_dn5 dn5 vss 10f $ 65 um
Cw_dl4 dl4 vss 6f $ 40 um
Cw_dn4 dn4 vss 6f $ 40 um
Cw_dl3 dl3 vss 3f $ 20 um
Cw_dn3 dn3 vss 3f $ 20 um
Cw_dl2 dl2 vss 3f $ 20 um
Cw_dn2 dn2 vss 3f $ 20 um
Cw_dl1 dl1 vss 3f $ 20 um
Cw_dn1 dn1 vss 3f $ 20 um
Cw_dl0 dl0 vss 3f $ 20 um
Cw_dn0 dn0 vss 3f $ 20 um
Cw_ckd ckd vss 7.5f $ 50 um to rx_clkbuf
Cw_ckdb ckdb vss 7.5f $ 50 um to rx_clkbuf
.ends dline

* stage: one inverter whose output carries the units
.subckt dline_stage in out vdd vss

Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice minimum: code 0 is set by the next gate and the units' switches, not by this width
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ p/n 2.5, equal rise and fall at tt (sizing/fo4.csv equal_tt)
.ends dline_stage

* unit: a transmission gate onto a MOS capacitor
* A gate passes both halves of the swing, so the capacitor slows the rising and the falling edge
* alike; an nfet switch alone loads the rising edge only, and the clock's duty then swings from
* node to node by the added delay.
.subckt dline_unit n b bn vdd vss wn=0.96 wp=2.4 wc=7.85 lc=0.45

Xs n b x vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ lvt: passes the lower half with little drop
Xt n bn x vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58} $ 2.5x n: equal on-resistance over the upper half
Xc vss x vss vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} ad={0.29*wc} as={0.29*wc} pd={2*wc+0.58} ps={2*wc+0.58} $ 1.67 um2: the range at ss short of losing the clock at code 127
.ends dline_unit

* least bit: a transmission gate alone, its junctions the capacitor
.subckt dline_gate n b bn vdd vss

Xs n b x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the small units' gates
Xt n bn x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xs
.ends dline_gate
