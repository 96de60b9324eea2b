* ============================================================
* rx_term.sp: receive termination, Rt to a vdd/2 common mode
* ============================================================

.subckt rx_term padp padn vcm vdd vss

* termination, 1.01 kohm at tt (0.86 ff, 1.20 ss) with heads
XRtp padp vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ Rt, w 1.41 for matching between legs
XRtn padn vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.2 $ as XRtp

* common mode divider and decoupling
XRd1 vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=41.5 $ 20 kohm with heads: 45 uA at 1.8 V
XRd2 vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=41.5 $ matched to XRd1: vcm = vdd/2
XCd1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF: a 20 fC common-mode kick moves vcm < 8 mV
XCd2 vdd vcm sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF to vdd: vcm follows vdd/2 on supply steps

* wire loads
Cw_padp padp vss 7.5f $ 50 um route to the two slicers or clk_amp
Cw_padn padn vss 7.5f $ 50 um route, matched to padp
Cw_vcm vcm vss 4.5f $ 30 um between divider and Rt

.ends rx_term
