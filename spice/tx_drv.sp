* ============================================================
* tx_drv.sp: capacitively coupled wire driver with enable
* ============================================================

.subckt tx_drv in inb en outp outn vdd vss

* enable inverter
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static control, minimum p2n1 (sizing/fo4.csv)
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* leg p: input inverter
Xipn ap inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 7.7 fF in, onto the NAND and NOR (13 fF): fanout ~2 (sizing/fo4.csv p2n1)
Xipp ap inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n
* leg p: NAND onto the final pfet
Xgpna gpp ap gpx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two, 1.5 um effective onto the pfet gate (20 fF): fanout ~3 (sizing/fo4.csv p2n1)
Xgpne gpx en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static en at the rail end, as Xgpna
Xgppa gpp ap vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2x the stack's effective width (sizing/fo4.csv p2n1)
Xgppe gpp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static pull-up while disabled
* leg p: NOR onto the final nfet
Xgnna gnp ap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ onto the nfet gate (10 fF): fanout ~3 (sizing/fo4.csv p2n1)
Xgnne gnp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static pull-down while disabled
Xgnpe gnx enb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static enb at the rail end, as Xgnpa
Xgnpa gnp ap gnx vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stack of two, 1.5 um effective (sizing/fo4.csv p2n1)
* leg p: final stage, Cs || Rs
Xfinpn drp gnp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ ~340 ohm at tt into Cs and the wire (~90 fF): tau ~30 ps
Xfinpp drp gpp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2x n for equal edges (sizing/fo4.csv p2n1)
Xcsp drp outp sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ Cs 105 fF at tt, 120 fF at ss (cap high)
Xrsp drp outp vss sky130_fd_pr__res_high_po_0p35 l=15 $ Rs 15.9 kohm at tt with heads: sets the settled level with Rt
Cw_ap ap vss 1.5f $ 10 um to the NAND and NOR
Cw_gpp gpp vss 1.5f $ 10 um to the final pfet
Cw_gnp gnp vss 1.5f $ 10 um to the final nfet
Cw_outp outp vss 3f $ 20 um to the pad

* leg n: input inverter
Xinn an in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xipn
Xinp an in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as Xipp
* leg n: NAND onto the final pfet
Xgqna gpn an gqx vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xgpna
Xgqne gqx en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xgpne
Xgqpa gpn an vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xgppa
Xgqpe gpn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xgppe
* leg n: NOR onto the final nfet
Xgmna gnn an vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xgnna
Xgmne gnn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xgnne
Xgmpe gmx enb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xgnpe
Xgmpa gnn an gmx vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as Xgnpa
* leg n: final stage, Cs || Rs
Xfinnn drn gnn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ as Xfinpn
Xfinnp drn gpn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as Xfinpp
Xcsn drn outn sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ as Xcsp
Xrsn drn outn vss sky130_fd_pr__res_high_po_0p35 l=15 $ as Xrsp
Cw_an an vss 1.5f $ 10 um to the NAND and NOR
Cw_gpn gpn vss 1.5f $ 10 um to the final pfet
Cw_gnn gnn vss 1.5f $ 10 um to the final nfet
Cw_outn outn vss 3f $ 20 um to the pad

.ends tx_drv
