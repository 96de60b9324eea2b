* ============================================================
* des2to8.sp: 2:8 deserialiser with its word clock
* ============================================================

.subckt des2to8 de do clk_s clk_sb rst_n w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd vss

* clock buffers
Xcs1n cksn clk_s vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 2.5 fF on clk_s, fanout 2.3 (sizing/fo4.csv)
Xcs1p cksn clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Xcs2n cks cksn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 5.5 into 8 flop clocks and route (sizing/fo4.csv)
Xcs2p cks cksn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x n
Xcb1n cksbn clk_sb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as Xcs1n: both phases load rx_clkbuf alike
Xcb1p cksbn clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Xcb2n cksb cksbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3.5 into 3 flop clocks and route (sizing/fo4.csv)
Xcb2p cksb cksbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n
Cw_cks cks vss 12f $ 80 um along the shift registers
Cw_cksb cksb vss 6f $ 40 um to fe0, fa, fb
Cw_de de vss 4.5f $ 30 um route from slicer_e
Cw_do do vss 4.5f $ 30 um route from slicer_o
Cw_rst_n rst_n vss 22.5f $ 150 um to the 19 flip-flops

* even phase
* de is taken on cksb, half a period after its sampling edge. Taken on cks, its hold margin
* would be only the slicer's 100 ps minimum delay less this block's clock buffer.
Xfe0 de cksb rst_n e0 e0b vdd vss dffr $ mid-window of de
Xfe1 e0 cks rst_n e1 e1b vdd vss dffr $ into clk_s's domain
Xfe2 e1 cks rst_n e2 e2b vdd vss dffr $ shift
Xfe3 e2 cks rst_n e3 e3b vdd vss dffr $ shift
Xfe4 e3 cks rst_n e4 e4b vdd vss dffr $ shift, e0 at the load
Cw_e0 e0 vss 1.5f $ 10 um, next flip-flop
Cw_e1 e1 vss 3f $ 20 um, next flop and word register
Cw_e2 e2 vss 3f $ 20 um
Cw_e3 e3 vss 3f $ 20 um
Cw_e4 e4 vss 3f $ 20 um

* odd phase
Xfo1 do cks rst_n o1 o1b vdd vss dffr $ mid-window of do
Xfo2 o1 cks rst_n o2 o2b vdd vss dffr $ shift
Xfo3 o2 cks rst_n o3 o3b vdd vss dffr $ shift
Xfo4 o3 cks rst_n o4 o4b vdd vss dffr $ shift, o0 at the load
Cw_o1 o1 vss 3f $ 20 um, next flop and word register
Cw_o2 o2 vss 3f $ 20 um
Cw_o3 o3 vss 3f $ 20 um
Cw_o4 o4 vss 3f $ 20 um

* word counter, Johnson /4 on cksb
Xfa cb_b cksb rst_n ca cab vdd vss dffr $ d = qb of fb
Xfb ca cksb rst_n cb cb_b vdd vss dffr $ cb rises on the load edge
Cw_ca ca vss 1.5f $ 10 um
Cw_cb cb vss 1.5f $ 10 um
Cw_cb_b cb_b vss 1.5f $ 10 um

* word clock wck
Xwk1n wckn cb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 2.5 fF on cb, fanout 2.3 (sizing/fo4.csv)
Xwk1p wckn cb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Xwk2n wck wckn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout 5 into 8 flop clocks and route (sizing/fo4.csv)
Xwk2p wck wckn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x n
Cw_wck wck vss 9f $ 60 um along the word register

* rx_clk250
Xrk1n rkn cb_b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 2.5 fF on cb_b, fanout 2.3 (sizing/fo4.csv)
Xrk1p rkn cb_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2x n
Xrk2n rx_clk250 rkn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ edges under 80 ps at ss into the logic (sizing/fo4.csv)
Xrk2p rx_clk250 rkn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ 2x n
Cw_rx_clk250 rx_clk250 vss 7.5f $ 50 um to the logic

* word register, w = (e0, o0, e1, o1, e2, o2, e3, o3)
Xfw0 e4 wck rst_n w0 w0b vdd vss dffr $ e0, first bit received
Xfw1 o4 wck rst_n w1 w1b vdd vss dffr $ o0
Xfw2 e3 wck rst_n w2 w2b vdd vss dffr $ e1
Xfw3 o3 wck rst_n w3 w3b vdd vss dffr $ o1
Xfw4 e2 wck rst_n w4 w4b vdd vss dffr $ e2
Xfw5 o2 wck rst_n w5 w5b vdd vss dffr $ o2
Xfw6 e1 wck rst_n w6 w6b vdd vss dffr $ e3
Xfw7 o1 wck rst_n w7 w7b vdd vss dffr $ o3
Cw_w0 w0 vss 7.5f $ 50 um to the logic
Cw_w1 w1 vss 7.5f $ 50 um to the logic
Cw_w2 w2 vss 7.5f $ 50 um to the logic
Cw_w3 w3 vss 7.5f $ 50 um to the logic
Cw_w4 w4 vss 7.5f $ 50 um to the logic
Cw_w5 w5 vss 7.5f $ 50 um to the logic
Cw_w6 w6 vss 7.5f $ 50 um to the logic
Cw_w7 w7 vss 7.5f $ 50 um to the logic

.ends des2to8
