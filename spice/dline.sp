* ============================================================
* dline.sp: 7-bit switched-capacitor clock delay line
* ============================================================

.subckt dline ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd vss

* input inverters
Xain a0 ck vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: light load on clk_amp
Xaip a0 ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xbin b0 ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xain
Xbip b0 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* chain a, ck to ckd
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

* chain b, ckb to ckdb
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

* output inverters
Xao1n ao a32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as a stage: node 32 loaded like the rest
Xao1p ao a32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xbo1n bo b32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xao1n
Xbo1p bo b32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
* cross pair at ao, bo
Xxan bo ao vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xao1n: averages the chains' edges
Xxap bo ao vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xxbn ao bo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xxan
Xxbp ao bo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xao2n aq ao vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, fanout ~2 into ao3 (sizing/fo4.csv)
Xao2p aq ao vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xbo2n bq bo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xao2n
Xbo2p bq bo vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
* output drivers
Xao3n ckd aq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fanout ~4 into about 14 fF (sizing/fo4.csv)
Xao3p ckd aq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
Xbo3n ckdb bq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xao3n
Xbo3p ckdb bq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x n
Xxcn ckdb ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross pair at ckd, ckdb: half the driver
Xxcp ckdb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xxdn ckd ckdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xxcn
Xxdp ckd ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* wire loads
Cw_dl6 dl6 vss 19.5f $ 130 um along both chains
Cw_dl5 dl5 vss 19.5f $ 130 um
Cw_dl4 dl4 vss 19.5f $ 130 um (nodes 1-16 lie at the far end)
Cw_dl3 dl3 vss 9.75f $ 65 um
Cw_dl2 dl2 vss 5.25f $ 35 um
Cw_dl1 dl1 vss 3f $ 20 um
Cw_dl0 dl0 vss 1.5f $ 10 um
Cw_ckd ckd vss 7.5f $ 50 um to rx_clkbuf
Cw_ckdb ckdb vss 7.5f $ 50 um to rx_clkbuf
.ends dline

* stage: an inverter, 2 units on b6, 1 on b5, 1 on bx
.subckt dline_stage in out b6 b5 bx vdd vss

Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: most delay per fF switched
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xu6 out b6 vss dline_unit mu=2
Xu5 out b5 vss dline_unit
Xux out bx vss dline_unit
.ends dline_stage

* last two stages: 3 units and a half unit
.subckt dline_stageh in out b6 b5 bx vdd vss

Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as dline_stage
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xu6 out b6 vss dline_unit mu=2
Xu5 out b5 vss dline_unit
Xuh out bx vss dline_unith
.ends dline_stageh

* unit: switch onto a MOS capacitor
* mu goes to each device's m, because an m on the instance does not reach the kit's devices,
* which are subcircuits themselves.
.subckt dline_unit n b vss mu=1

Xs n b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m={mu} $ minimum: small load while off
Xc vss x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.225 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={mu} $ about 8.7 ps a unit at ff
.ends dline_unit

* half unit: the switch alone
.subckt dline_unith n b vss

Xs n b x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as dline_unit's, no capacitor behind it
.ends dline_unith
