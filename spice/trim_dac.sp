* ============================================================
* trim_dac.sp: 6-bit offset-binary current trim for the slicer
* ============================================================

.subckt trim_dac iref t0 t1 t2 t3 t4 t5 trp trn vdd vss

* reference diode, 14 units
Xdio iref iref sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=14 m=14 $ gm/ID ~8.8 at L 1, ss (sizing/gmid_nfet_01v8.csv)
Xdsw sd vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=14 m=14 $ held on: same source drop as the sinks
Xdec vss iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MOS decoupling against kickback

* fixed unit on trp, its twin off on trn
Xupf trp iref spf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 for matching, gm/ID ~8.6 at ss (sizing/gmid_nfet_01v8.csv)
Xspf spf vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held on
Xunf trn iref snf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy twin of Xupf
Xsnf snf vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held off

* bit 0, 1 unit a side
Xun0 trn iref sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xupf
Xsn0 sn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on when t0 = 1, one switch a unit
Xup0 trp iref sp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xupf
Xsp0 sp0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on when t0 = 0, one switch a unit

* bit 1, 2 units a side
Xun1 trn iref sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ as Xupf
Xsn1 sn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ on when t1 = 1, one switch a unit
Xup1 trp iref sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ as Xupf
Xsp1 sp1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ on when t1 = 0, one switch a unit

* bit 2, 4 units a side
Xun2 trn iref sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ as Xupf
Xsn2 sn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ on when t2 = 1, one switch a unit
Xup2 trp iref sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ as Xupf
Xsp2 sp2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ on when t2 = 0, one switch a unit

* bit 3, 8 units a side
Xun3 trn iref sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ as Xupf
Xsn3 sn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ on when t3 = 1, one switch a unit
Xup3 trp iref sp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ as Xupf
Xsp3 sp3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ on when t3 = 0, one switch a unit

* bit 4, 16 units a side
Xun4 trn iref sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ as Xupf
Xsn4 sn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ on when t4 = 1, one switch a unit
Xup4 trp iref sp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ as Xupf
Xsp4 sp4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ on when t4 = 0, one switch a unit

* bit 5, 32 units a side
Xun5 trn iref sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ as Xupf
Xsn5 sn5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ on when t5 = 1, one switch a unit
Xup5 trp iref sp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ as Xupf
Xsp5 sp5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ on when t5 = 0, one switch a unit

* code bit inverses
Xi0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static: minimum
Xi0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static: minimum
Xi1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static: minimum
Xi2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static: minimum
Xi3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static: minimum
Xi4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n
Xi5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static: minimum
Xi5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n

* wire loads
Cw_trp trp vss 2.25f $ 15 um to the slicer
Cw_trn trn vss 2.25f $ 15 um to the slicer

.ends trim_dac
