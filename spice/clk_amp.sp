* clk_amp: forwarded-clock amplifier, 180 mVppd at 1 GHz (common mode vdd/2 from rx_term) to
* rail-to-rail ck, ckb, with a duty-cycle correction loop.
*
* Ports: inp inn iref ck ckb vdd vss
*   ck is high while inp > inn. iref: the bench sinks 20 uA into the pin (diode nfet inside).
*
* Structure:
*   1. nfet_01v8 (regular Vt) differential pair, tail mirrored 20:1 from iref (400 uA), loads
*      pfet diodes with a cross-coupled pfet pair at half their width (gain boost, no hysteresis:
*      cross/diode = 0.5 < 1); outputs an (falls while inp > inn) and ap, common mode ~0.8 V.
*   2. Two complementary self-biased differential amplifiers (Bazes type), one per phase, each
*      biasing its own tails from its own mirror node; single-ended rail-to-rail outputs
*      bk (low while inp > inn) and bkb.
*   3. Output inverters ck = not bk, ckb = not bkb, and a cross-coupled inverter pair at half
*      their size between ck and ckb that pulls the two phases' crossings together.
*   4. Duty-cycle correction: ck and ckb each low-passed by two res_high_po/MIM sections
*      (about 1.2 ns and 1.0 ns; the 1 GHz ripple left at ckf, ckbf is about 20 mV), compared by
*      an nfet pair (L 0.5, tail 60 uA from iref) whose drains sink current from stage 1's
*      outputs: ck high too long -> ckf > ckbf -> more current out of ap -> ck's high time
*      shrinks. The pair's full range moves stage 1's crossing like an input offset of about
*      45 mV, inside the 85 mV input peak, so ck keeps toggling while the loop settles.
*      A ck/ckb duty difference of 1 ps gives 3.6 mV at ckf - ckbf.
*
* Loop: proportional, loop gain about 3 at tt (seed 11 of benches/clkamp_dcd.sp: 33.6 ps in the
*   first cut without the loop, 8.4 ps with it). From the DC operating point (ck near 0, ckb near
*   0.7 V) ck's high time is within 1 ps of its final value after about 15 ns at ss (scratch
*   trace over 40 ns); the benches measure after 20 ns.
* Where the residual duty error comes from:
*   - input-referred offset of stage 1 (pfet loads at L 0.15, the pair) and of stage 2 (devices
*     at L 0.15), divided by 1 + loop gain: the spread over seeds;
*   - rise/fall delay asymmetry of the chain, common to ck and ckb, which a ck-to-ckb comparison
*     cannot see: set by the output inverters' p/n (1.45) and held down by the cross-coupled
*     pair at the outputs; it also depends on the input swing (ck's duty at 180 and 300 mVppd
*     differs by 0.5 to 0.75 %);
*   - the loop's own offset: correction pair W*L 3 um2, a few mV at ckf - ckbf, about 1 ps.
*
* Figures (signoff sim signoff/lane.toml clkamp --corner C; mean of 4 cycles after 20 ns; delay
*   from the input crossing at inp, inn to ck at vdd/2):
*               delay    duty     dcd     power    | at 300 mVppd: delay  duty    dcd
*     tt      350 ps   49.59 %   4.1 ps  1079 uW   |               337 ps 50.13 % 1.3 ps
*     ss      410 ps   49.95 %   0.5 ps   960 uW   |               382 ps 50.70 % 7.0 ps
*     ff      262 ps   49.46 %   5.4 ps  1253 uW   |               252 ps 49.09 % 9.1 ps
*   Mismatch (signoff sim signoff/lane.toml clkamp_dcd --corner tt --samples 20): worst dcd
*   10.85 ps (sample 8), sigma 3.0 ps, against 15 ps.
*   Not met: delay <= 250 ps at ss (410 ps: stage 1 about 130 ps, the self-biased stage about
*   170 ps, the output inverter about 110 ps at ss). Power at ff is 1.25 mW.
*
* Sizes at ss (1.71 V, 125 C) from sizing/gmid_nfet_01v8.csv, sizing/gmid_pfet_01v8.csv and
* sizing/fo4.csv (rows cited per device as corner, L, current density, gm/ID); single finger,
* ad = as = 0.29*W, pd = ps = 2*(W+0.29).

.subckt clk_amp inp inn iref ck ckb vdd vss

* --- stage 1: reference, tail, input pair, loads ---
Xmr iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ iref diode, 5 uA/um: gm/ID 10 at ss, L 0.5 (sizing/gmid_nfet_01v8.csv); L 0.5 for mirror accuracy
Xmt tail iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 $ 20 x 20 uA = 400 uA tail, row of Xmr (sizing/gmid_nfet_01v8.csv); 300 uA was 8 ps slower at ss
Xm1 an inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 200 uA, 10 uA/um: gm/ID 8-9 at ss between the L 0.25 and 0.5 rows (sizing/gmid_nfet_01v8.csv); W*L 6 um2 for offset
Xm2 ap inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to Xm1 (sizing/gmid_nfet_01v8.csv)
Xml1 an an vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ diode load ~130 uA, 22 uA/um: gm/ID 4.1, Vsg 0.95 V at ss, L 0.15 (sizing/gmid_pfet_01v8.csv): output CM ~0.8 V
Xml2 ap ap vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to Xml1 (sizing/gmid_pfet_01v8.csv)
Xmc1 an ap vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ cross-coupled, half the diode, same density row as Xml1 (sizing/gmid_pfet_01v8.csv): gain x2, no latch
Xmc2 ap an vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to Xmc1 (sizing/gmid_pfet_01v8.csv)

* --- stage 2a: self-biased amplifier, ck phase (in+ = an, in- = ap, output bk) ---
Xban1 va an sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n input, bias side; L 0.15 for ft ~25 GHz at gm/ID 7.7, ss (sizing/gmid_nfet_01v8.csv); 4 um: 13 ps faster than 3 um at ss
Xban2 bk ap sa vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ n input, output side, as Xban1 (sizing/gmid_nfet_01v8.csv)
Xbap1 va an ta vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p/n 1.5, under fo4.csv's equal-delay 2.55 (sizing/fo4.csv): the output inverters set the duty
Xbap2 bk ap ta vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ p input, output side, as Xbap1 (sizing/fo4.csv)
Xbant sa va vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ n tail, gate on own bias node va; 2x the input device, L 0.15 row as Xban1 (sizing/gmid_nfet_01v8.csv)
Xbapt ta va vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ p tail, gate on va; 1.5x the n tail as Xbap1 (sizing/fo4.csv)
* --- stage 2b: the same, ckb phase (in+ = ap, in- = an, output bkb) ---
Xbbn1 vb ap sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xban1 (sizing/gmid_nfet_01v8.csv)
Xbbn2 bkb an sb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xban2 (sizing/gmid_nfet_01v8.csv)
Xbbp1 vb ap tb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xbap1 (sizing/fo4.csv)
Xbbp2 bkb an tb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as Xbap2 (sizing/fo4.csv)
Xbbnt sb vb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xbant (sizing/gmid_nfet_01v8.csv)
Xbbpt tb vb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as Xbapt (sizing/fo4.csv)

* --- stage 3: output inverters and the duty-balancing cross-coupled pair ---
Xokn ck bk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~5x fo4.csv's Wn 0.42 (sizing/fo4.csv): dline input (~5 fF), 30 um route, the loop's 24 kohm
Xokp ck bk vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ p/n 1.45, under fo4.csv's p2n1 (sizing/fo4.csv): balances bk's slow rise; p/n 2 gave duty 52.2 % tt, 53.7 % ss (weak cross pair)
Xobn ckb bkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xokn (sizing/fo4.csv)
Xobp ckb bkb vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ as Xokp (sizing/fo4.csv)
Xcxn ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the output inverter, 2.4x fo4.csv's Wn 0.42 (sizing/fo4.csv): 0.42 left ck's duty 1.1 % apart between 180 and 300 mVppd
Xcxp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ p/n 1.2, under fo4.csv's p2n1 (sizing/fo4.csv)
Xcyn ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xcxn (sizing/fo4.csv)
Xcyp ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as Xcxp (sizing/fo4.csv)

* --- duty-cycle correction: two-section low-pass of ck and ckb, then a correction pair ---
XRf1 ck ck1f vss sky130_fd_pr__res_high_po w=0.35 l=26 $ about 24 kohm with heads; with XCf1 1.2 ns: settles in < 20 ns (kit passive; no sizing table applies)
XRf2 ckb ckb1f vss sky130_fd_pr__res_high_po w=0.35 l=26 $ matched to XRf1 (kit passive; no sizing table applies)
XCf1 ck1f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF (kit passive; no sizing table applies)
XCf2 ckb1f vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to XCf1 (kit passive; no sizing table applies)
XRg1 ck1f ckf vss sky130_fd_pr__res_high_po w=0.35 l=26 $ about 24 kohm, second section: 1 GHz ripple down to ~20 mV (kit passive; no sizing table applies)
XRg2 ckb1f ckbf vss sky130_fd_pr__res_high_po w=0.35 l=26 $ matched to XRg1 (kit passive; no sizing table applies)
XCg1 ckf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF plus Xcc1's gate (~25 fF): about 1.0 ns (kit passive; no sizing table applies)
XCg2 ckbf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ matched to XCg1 (kit passive; no sizing table applies)
Xct ctail iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ 60 uA, row of Xmr (sizing/gmid_nfet_01v8.csv): range +-60 uA, about 45 mV of input offset
Xcc1 ap ckf ctail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA, 5 uA/um: gm/ID 10 at ss, L 0.5 (sizing/gmid_nfet_01v8.csv); L 0.5 for offset, W 6 keeps ap's load small
Xcc2 an ckbf ctail vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to Xcc1 (sizing/gmid_nfet_01v8.csv)

* --- wire loads ---
Cw_ck ck vss 4.5f $ 30 um route to dline
Cw_ckb ckb vss 4.5f $ 30 um route to dline

.ends clk_amp
