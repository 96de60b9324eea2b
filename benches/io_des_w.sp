io_des_w: des2to8's w against rx_clk250's falling edge over PRBS7
* ============================================================
* io_des_w.sp: des2to8 word outputs, PRBS7 stretch
* ============================================================

* slicer clock-to-q, the late end
.param tq=250p

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* sampling clocks, 1 GHz
Vcks cks 0 pulse(0 {vdd} 0.985n 30p 30p 470p 1n)
Vcksb cksb 0 pulse({vdd} 0 0.985n 30p 30p 470p 1n)
Rcks cks clk_s 100
Rcksb cksb clk_sb 100
Cw_clk_s clk_s 0 15f
Cw_clk_sb clk_sb 0 15f

* slicer outputs, PRBS7 even and odd bits
Vde des 0 pwl(
+ 0 0 4n 0 4.04n {vdd} 5n {vdd} 5.04n 0 7n 0 7.04n {vdd} 8n {vdd} 8.04n 0 10n 0 10.04n {vdd}
+ 12n {vdd} 12.04n 0 13n 0 13.04n {vdd} 15n {vdd} 15.04n 0 16n 0 16.04n {vdd} 17n {vdd}
+ 17.04n 0 18n 0 18.04n {vdd} 20n {vdd} 20.04n 0 21n 0 21.04n {vdd} 25n {vdd} 25.04n 0 26n 0
+ 26.04n {vdd} 28n {vdd} 28.04n 0 31n 0 31.04n {vdd} 33n {vdd} 33.04n 0 34n 0 34.04n {vdd}
+ 35n {vdd} 35.04n 0 37n 0 37.04n {vdd} 38n {vdd} 38.04n 0 39n 0 39.04n {vdd} 42n {vdd}
+ 42.04n 0 43n 0 43.04n {vdd} 46n {vdd} 46.04n 0 48n 0 48.04n {vdd} 50n {vdd} 50.04n 0 52n 0
+ 52.04n {vdd} 53n {vdd} 53.04n 0 54n 0 54.04n {vdd} 55n {vdd} 55.04n 0 56n 0 56.04n {vdd}
+ 57n {vdd} 57.04n 0 58n 0 58.04n {vdd} 65n {vdd} 65.04n 0 71n 0 71.04n {vdd} 72n {vdd}
+ 72.04n 0
+ ) td={tq-20p}
Vdo dos 0 pwl(
+ 0 0 7.5n 0 7.54n {vdd} 8.5n {vdd} 8.54n 0 13.5n 0 13.54n {vdd} 15.5n {vdd} 15.54n 0
+ 19.5n 0 19.54n {vdd} 20.5n {vdd} 20.54n 0 21.5n 0 21.54n {vdd} 22.5n {vdd} 22.54n 0
+ 25.5n 0 25.54n {vdd} 29.5n {vdd} 29.54n 0 31.5n 0 31.54n {vdd} 32.5n {vdd} 32.54n 0
+ 35.5n 0 35.54n {vdd} 36.5n {vdd} 36.54n 0 37.5n 0 37.54n {vdd} 39.5n {vdd} 39.54n 0
+ 41.5n 0 41.54n {vdd} 44.5n {vdd} 44.54n 0 45.5n 0 45.54n {vdd} 46.5n {vdd} 46.54n 0
+ 47.5n 0 47.54n {vdd} 48.5n {vdd} 48.54n 0 50.5n 0 50.54n {vdd} 55.5n {vdd} 55.54n 0
+ 56.5n 0 56.54n {vdd} 57.5n {vdd} 57.54n 0 61.5n 0 61.54n {vdd} 64.5n {vdd} 64.54n 0
+ 67.5n 0 67.54n {vdd} 68.5n {vdd} 68.54n 0 70.5n 0 70.54n {vdd} 71.5n {vdd} 71.54n 0
+ 73.5n 0 73.54n {vdd}
+ ) td={tq-20p}
Rde des de 200
Rdo dos do 200

* reset
Vrst rsts 0 pwl(0 0 4.2n 0 4.23n {vdd})
Rrst rsts rst_n 1k

Xdes de do clk_s clk_sb rst_n w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd 0 des2to8

* the logic's inputs
Xl0n l0 w0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl0p l0 w0 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl1n l1 w1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl1p l1 w1 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl2n l2 w2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl2p l2 w2 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl3n l3 w3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl3p l3 w3 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl4n l4 w4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl4p l4 w4 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl5n l5 w5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl5p l5 w5 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl6n l6 w6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl6p l6 w6 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xl7n l7 w7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xl7p l7 w7 vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlkn lk rx_clk250 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlkp lk rx_clk250 vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save v(rx_clk250) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 72.5n 0 10p
wrdata io_des_w.txt v(rx_clk250) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7)
.endc
.end
