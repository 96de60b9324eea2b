* rx_term: receiver termination for one differential pair (data or forwarded clock).
*
* Ports: padp padn cal inp inn vcm vdd vss
*   Rt (res_high_po, about 1 kohm per leg, heads counted) from each pad to vcm.
*   vcm = vdd/2 from a res_high_po divider (2 x 20 kohm: 45 uA at 1.8 V) decoupled by
*   2 x 1.25 pF cap_mim_m3_1 (one to vss, one to vdd, so vcm follows vdd/2 on supply steps).
*   Series transmission gates pad -> slicer side: on while cal = 0. With cal = 1 they open and
*   inp, inn are tied to vcm by small transmission gates (offset trim with zero input).
*   The clock pair's instance has cal tied to vss.
*
* Common-mode kick on vcm: a data edge with 10 % Cs mismatch between the legs (11 fF of 110 fF)
*   injects about 20 fC of common-mode charge; into 2.5 pF of decoupling (pads and channel add to
*   it) that is at most 8 mV, decaying with 10 kohm x 2.5 pF = 25 ns (measured below).
* Idle (data pair parked differentially through Rs = 16 kohm): the two legs' currents into vcm are
*   equal and opposite, so vcm stays at vdd/2 (operating point below).
*
* Figures (scratch benches in build/rxclk/, 1 GHz differential sine through 1 kohm per leg with
*   150 fF pads, each leg loaded by 7 lvt gates W = 4 um, about 38 fF, for two slicers' inputs):
*   swing loss across the series gates (1 - vppd(inp,inn)/vppd(padp,padn)):
*     ss 2.6 %, tt 2.0 %, ff 0.5 %
*   vcm at the idle operating point (padp to vdd, padn to vss through 16.4 kohm each):
*     vdd/2 to 1 mV at tt, ss, ff (0.900, 0.855, 0.945 V); both legs low instead: 0.42 V at tt.
*   CM kick, one edge through Cs 110 and 121 fF || 16 kohm, no channel: 5.0 mV tt, 4.1 ss, 6.3 ff.
*   DC current: divider 45 uA at tt; in idle the parked pair adds 52 uA through Rt (from the TX).
*
* Sizes: series gates are the widest devices here: at ss (1.71 V, 125 C) and a mid-rail signal
*   both halves see Vgs = vdd/2 with body effect; a 4/8 um gate measured 2.2 kohm, so 26/52 um
*   (about 340 ohm) is needed for < 3 % loss into 46 fF (slicers plus route). The price is about
*   45 fF of gate/junction capacitance on each pad.
*   Sizes from first principles and the runs above; each MOSFET's comment cites the row of
*   sizing/gmid_nfet_01v8.csv, sizing/gmid_pfet_01v8.csv or sizing/fo4.csv that bears on it (the
*   series gates work in triode, which the tables do not sweep: their Vth rows bound the
*   overdrive, the Ron run sets W). ad = as = 0.29*W, pd = ps = 2*(W+0.29) (single finger).

.subckt rx_term padp padn cal inp inn vcm vdd vss

* --- termination: 1.01 kohm at tt (0.86 ff, 1.20 ss); 220 ohm of it is the two-contact head ---
XRtp padp vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ Rt: 1 kohm incl. head, w 1.41 for matching between legs (kit resistor; the sizing tables cover MOSFETs only)
XRtn padn vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ Rt, same as padp leg (kit resistor; no sizing table applies)

* --- vcm divider and decoupling ---
XRd1 vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=41.5 $ 20 kohm incl. head: 45 uA total at 1.8 V (kit resistor; no sizing table applies)
XRd2 vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=41.5 $ 20 kohm, matched to XRd1: vcm = vdd/2 (kit resistor; no sizing table applies)
XCd1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF: CM kick of 20 fC -> < 8 mV (kit MIM capacitor, about 2 fF/um2; no sizing table applies)
XCd2 vdd vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF to vdd: vcm tracks vdd/2 on supply steps (kit MIM capacitor; no sizing table applies)

* --- cal inverter (cal is static) ---
Xcbn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ static control: 1.5x fo4.csv's Wn 0.42 (sizing/fo4.csv, case p2n1)
Xcbp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n, fo4.csv case p2n1 (sizing/fo4.csv)

* --- series transmission gates, on while cal = 0 ---
Xsnp padp calb inp vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ Ron ~340 ohm with p at ss mid-rail: loss 2.6 % into 46 fF; triode device, sized by the Ron run: sizing/gmid_nfet_01v8.csv gives Vth 0.72 V at ss, L 0.15, so only ~0.1 V of overdrive at mid-rail
Xspp padp cal inp vdd sky130_fd_pr__pfet_01v8 w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 2x n: equal share of Ron at mid-rail; sizing/gmid_pfet_01v8.csv gives Vth 0.49 V at ss, L 0.15; twice the width for its lower mobility (Ron run)
Xsnn padn calb inn vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ same as padp leg (sizing/gmid_nfet_01v8.csv, Ron run)
Xspn padn cal inn vdd sky130_fd_pr__pfet_01v8 w=52 l=0.15 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ same as padp leg (sizing/gmid_pfet_01v8.csv, Ron run)

* --- ties to vcm while cal = 1 (static; only hold the slicer inputs) ---
Xtnp inp cal vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds inp at vcm; small, 2.4x fo4.csv's Wn 0.42 (sizing/fo4.csv): adds < 2 fF when off
Xtpp inp calb vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ p half of the tie, same width as the n (sizing/fo4.csv Wn row; static, speed does not matter)
Xtnn inn cal vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same for inn (sizing/fo4.csv)
Xtpn inn calb vcm vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same for inn (sizing/fo4.csv)

* --- wire loads: inp, inn run to both slicers (or to clk_amp), vcm along the pair ---
Cw_inp inp vss 7.5f $ 50 um route to the two slicers' inputs
Cw_inn inn vss 7.5f $ 50 um route, matched to inp
Cw_vcm vcm vss 4.5f $ 30 um route between divider, Rt and ties

.ends rx_term
