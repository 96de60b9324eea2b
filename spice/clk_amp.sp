* ============================================================
* clk_amp.sp: forwarded-clock amplifier, rail to rail
* ============================================================

.subckt clk_amp inp inn iref ck ckb vdd vss

* input coupling
Xccp inp xp sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 290 fF, about 7x the first stage's input: 8-13 % loss
Xccn inn xn sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ as Xccp

* first stage, self-biased
X1pn yp xp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ at trip, 0.84 V at ss: 27 uA/um, gm/ID 8.5 (sizing/gmid_nfet_01v8.csv); 4x the next stage for gain when cold
X1pp yp xp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2x n
X1nn yn xn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as X1pn (sizing/gmid_nfet_01v8.csv)
X1np yn xn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as X1pp
XRfp yp xp vss sky130_fd_pr__res_high_po_0p35 l=32 $ about 33 kohm: the bias settles in a few ns; input high-pass near 100 MHz
XRfn yn xn vss sky130_fd_pr__res_high_po_0p35 l=32 $ as XRfp

* second stage
X2pn zp yp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same p/n as the first stage, so the same trip point
X2pp zp yp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n
X2nn zn yn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as X2pn
X2np zn yn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as X2pp

* third stage
X3pn wp zp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout ~2 onto the output stage (sizing/fo4.csv p2n1)
X3pp wp zp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x n
X3nn wn zn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as X3pn
X3np wn zn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ as X3pp

* output stage
X4pn ck wp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dline input, route, cross pair, filter: ~20 fF, fanout ~3 (sizing/fo4.csv p2n1)
X4pp ck wp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n
X4nn ckb wn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as X4pn
X4np ckb wn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ as X4pp
Xcxn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of the output stage: pulls the crossings together
Xcxp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2x n
Xcyn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as Xcxn
Xcyp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xcxp

* duty loop: low-pass of ck and ckb
XRa1 ck ck1f vss sky130_fd_pr__res_high_po w=0.35 l=26 $ 24 kohm
XRa2 ckb ckb1f vss sky130_fd_pr__res_high_po w=0.35 l=26 $ as XRa1
XCa1 ck1f vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 580 fF: 14 ns, the loop's dominant pole
XCa2 ckb1f vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ as XCa1
XRb1 ck1f ckf vss sky130_fd_pr__res_high_po w=0.35 l=26 $ 24 kohm
XRb2 ckb1f ckbf vss sky130_fd_pr__res_high_po w=0.35 l=26 $ as XRb1
XCb1 ckf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF: second section, 1 GHz ripple below 10 mV
XCb2 ckbf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ as XCb1

* duty loop: bias and vdd/2 reference
Xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA at 0.5 uA/um: weak inversion, L 1 for matching (sizing/gmid_nfet_01v8.csv)
Xmtp tp iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 uA tail: sets the loop gain; range +-130 mV at the first stage's output
Xmtn tn iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xmtp
XRm1 vdd vmid vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm: 9 uA
XRm2 vmid vss vss sky130_fd_pr__res_high_po_0p35 l=98.2 $ vmid = 0.4955 vdd: ck's duty at vdd/2 sits 0.45 % above its mean
XCm1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
XCm2 vdd vmid sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: vmid follows vdd/2 on supply steps

* duty loop, ck phase: ckf above vmid sinks current from xp
Xap1 dp vmid tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, 0.5 uA/um: weak inversion, gm/ID near its peak (sizing/gmid_nfet_01v8.csv); W*L 2 for offset
Xap2 xp ckf tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to Xap1 (sizing/gmid_nfet_01v8.csv)
Xlp1 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror, L 1 for matching
Xlp2 xp dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xlp1
* duty loop, ckb phase: ckbf above vmid sinks current from xn
Xan1 dn vmid tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xap1 (sizing/gmid_nfet_01v8.csv)
Xan2 xn ckbf tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xap2 (sizing/gmid_nfet_01v8.csv)
Xln1 dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xlp1
Xln2 xn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xlp2

* wire loads
Cw_ck ck vss 4.5f $ 30 um route to dline
Cw_ckb ckb vss 4.5f $ 30 um route to dline
Cw_ck1f ck1f vss 3f $ 20 um across the filter
Cw_ckb1f ckb1f vss 3f $ 20 um across the filter

.ends clk_amp
