io_ser8_d: ser8's d pins against ck250's rising edge, one data edge pair
* ============================================================
* io_ser8_d.sp: ser8 input flops, data edge near ck250
* ============================================================

* edge times set by flow/io_delays.py
.param pol=1
.param t1=3.9n
.param t2=6.1n
.param tedge=100p
.param lo={vdd*(1-pol)}
.param hi={vdd*pol}

Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}

* bench clock, 1 GHz
Vck cks 0 pulse(0 {vdd} 0.5n 30p 30p 470p 1n)
Vckb ckbs 0 pulse({vdd} 0 0.5n 30p 30p 470p 1n)
Rck cks ck 100
Rckb ckbs ckb 100

* static controls
Vrst rsts 0 pwl(0 0 0.2n 0 0.23n {vdd})
Rrst rsts rst_n 1k
Vidle idles 0 0
Ridle idles idle 1k

* the logic's tx_d outputs
Vd dsrc 0 pwl(0 {lo} {t1} {lo} {t1+tedge} {hi} {t2} {hi} {t2+tedge} {lo})
Rd0 dsrc d0 200
Rd1 dsrc d1 200
Rd2 dsrc d2 200
Rd3 dsrc d3 200
Rd4 dsrc d4 200
Rd5 dsrc d5 200
Rd6 dsrc d6 200
Rd7 dsrc d7 200
Cw_d0 d0 0 7.5f $ 50 um from the logic
Cw_d1 d1 0 7.5f
Cw_d2 d2 0 7.5f
Cw_d3 d3 0 7.5f
Cw_d4 d4 0 7.5f
Cw_d5 d5 0 7.5f
Cw_d6 d6 0 7.5f
Cw_d7 d7 0 7.5f

* transmit clocking and serialiser
Xclk ck ckb ck1 ck1b vdd 0 tx_clkbuf
Xdiv ck1 ck1b rst_n ck500 ck500b ck250 ck250b vdd 0 tx_div
Xser d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd 0 ser8

* loads: the logic's clk_tx, tx_drv's input inverters
Xlgn lg ck250 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xlgp lg ck250 vddl vddl sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xqn qo q 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqp qo q vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xqbn qbo qb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqbp qbo qb vddl vddl sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.save v(ck250) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xser.s0) v(xser.s1) v(xser.s2) v(xser.s3) v(xser.s4) v(xser.s5) v(xser.s6) v(xser.s7)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 9.8n 0 10p
wrdata io_ser8_d.txt v(ck250) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
+ v(xser.s0) v(xser.s1) v(xser.s2) v(xser.s3) v(xser.s4) v(xser.s5) v(xser.s6) v(xser.s7)
.endc
.end
