* ============================================================
* decision.sp: slicer clock to q for 5 mV
* ============================================================

Vdd vdd 0 {vdd}
Iref vdd iref dc 20u

* 5 mV input, decisions 0 1 1 0 1 0 0 1 0 1 three times, then 1
* Kickback through the sinks' drains moves iref for some 15 cycles, so the first twenty cycles
* are left to settle and the ten decisions measured, 1 1 0 1 0 0 1 0 1 1, come after them.
Vcm ncm 0 {vdd/2}
Vdp sp ncm pwl(0 -2.5m 0.8n -2.5m 0.84n 2.5m 2.8n 2.5m 2.84n -2.5m 3.8n -2.5m 3.84n 2.5m
+ 4.8n 2.5m 4.84n -2.5m 6.8n -2.5m 6.84n 2.5m 7.8n 2.5m 7.84n -2.5m 8.8n -2.5m 8.84n 2.5m
+ 9.8n 2.5m 9.84n -2.5m 10.8n -2.5m 10.84n 2.5m 12.8n 2.5m 12.84n -2.5m 13.8n -2.5m 13.84n 2.5m
+ 14.8n 2.5m 14.84n -2.5m 16.8n -2.5m 16.84n 2.5m 17.8n 2.5m 17.84n -2.5m 18.8n -2.5m 18.84n 2.5m
+ 19.8n 2.5m 19.84n -2.5m 20.8n -2.5m 20.84n 2.5m 22.8n 2.5m 22.84n -2.5m 23.8n -2.5m 23.84n 2.5m
+ 24.8n 2.5m 24.84n -2.5m 26.8n -2.5m 26.84n 2.5m 27.8n 2.5m 27.84n -2.5m 28.8n -2.5m 28.84n 2.5m)
Edn sm ncm sp ncm -1
Rsp sp inp 200
Rsm sm inn 200
Cw_inp inp 0 4.5f
Cw_inn inn 0 4.5f

* clock source: dline's output drivers, 1 GHz
Vca ca 0 pulse(0 {vdd} 0.3n 30p 30p 470p 1n)
Vcb cb 0 pulse({vdd} 0 0.3n 30p 30p 470p 1n)
Xa2n aq ca 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as dline's Xao2n
Xa2p aq ca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb2n bq cb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2p bq cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3n ckd aq 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as dline's Xao3n
Xa3p ckd aq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xb3n ckdb bq 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb3p ckdb bq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxcn ckdb ckd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xxcp ckdb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxdn ckd ckdb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xxdp ckd ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_ckd ckd 0 7.5f
Cw_ckdb ckdb 0 7.5f

* receive clock buffer, from its schematic
.include $ROOT/spice/rx_clkbuf.sp
Xrb ckd ckdb clk_s clk_sb vdd 0 rx_clkbuf

* trim code 32
Vt0 c0 0 dc 0
Vt5 c5 0 dc {vdd}
Rt0 c0 t0 1k
Rt1 c0 t1 1k
Rt2 c0 t2 1k
Rt3 c0 t3 1k
Rt4 c0 t4 1k
Rt5 c5 t5 1k

* trim DAC load, from its schematic
.include $ROOT/spice/trim_dac.sp

* des2to8's first flip-flop, from its schematic
.include $ROOT/spice/dffr.sp

* device under test: the even slicer on clk_s
Xsl inp inn clk_s trp trn q qb vdd 0 slicer
Xtd iref t0 t1 t2 t3 t4 t5 trp trn vdd 0 trim_dac

* odd slicer on clk_sb and the same pair, with its own trim DAC
Iref_o vdd iref_o dc 20u
Xso inp inn clk_sb tpo tno qo qob vdd 0 slicer
Xto iref_o t0 t1 t2 t3 t4 t5 tpo tno vdd 0 trim_dac
Cw_qo qo 0 4.5f

* des2to8's clock buffers on clk_s
Xcs1n cksn clk_s 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcs1p cksn clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcs2n cks cksn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcs2p cks cksn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
Cw_cks cks 0 12f
* eight flip-flops' clock inverters on cks, as one
Xfsn fsk cks 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
Xfsp fsk cks vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96

* des2to8's clock buffers on clk_sb, and the next stage: fe0 takes q, qb unloaded as in the lane
Xcb1n cksbn clk_sb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcb1p cksbn clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcb2n cksb cksbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb2p cksb cksbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_cksb cksb 0 6f
Xfe0 q cksb vdd e0 e0b vdd 0 dffr
Cw_q q 0 4.5f
Cw_e0 e0 0 1.5f
* fa and fb's clock inverters on cksb, as one
Xfbn fbk cksb 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xfbp fbk cksb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

.control
set num_threads=1
tran 1p 31.8n
let vh = 0.5 * v(vdd)[0]

* clk_s to q, each change of q
meas tran f3 trig v(clk_s) val=$&vh rise=1 td=23.3n targ v(q) val=$&vh fall=1 td=23.3n
meas tran r4 trig v(clk_s) val=$&vh rise=1 td=24.3n targ v(q) val=$&vh rise=1 td=24.3n
meas tran f5 trig v(clk_s) val=$&vh rise=1 td=25.3n targ v(q) val=$&vh fall=1 td=25.3n
meas tran r7 trig v(clk_s) val=$&vh rise=1 td=27.3n targ v(q) val=$&vh rise=1 td=27.3n
meas tran f8 trig v(clk_s) val=$&vh rise=1 td=28.3n targ v(q) val=$&vh fall=1 td=28.3n
meas tran r9 trig v(clk_s) val=$&vh rise=1 td=29.3n targ v(q) val=$&vh rise=1 td=29.3n
let tcq_rise_ps = 1e12 * max(max(r4, r7), r9)
let tcq_fall_ps = 1e12 * max(max(f3, f5), f8)
let tcq_ps = max(tcq_rise_ps, tcq_fall_ps)

* decisions, each read while held, 50 ps before the next rise of clk_s
meas tran e1 when v(clk_s)=$&vh rise=1 td=21.3n
meas tran e2 when v(clk_s)=$&vh rise=1 td=22.3n
meas tran e3 when v(clk_s)=$&vh rise=1 td=23.3n
meas tran e4 when v(clk_s)=$&vh rise=1 td=24.3n
meas tran e5 when v(clk_s)=$&vh rise=1 td=25.3n
meas tran e6 when v(clk_s)=$&vh rise=1 td=26.3n
meas tran e7 when v(clk_s)=$&vh rise=1 td=27.3n
meas tran e8 when v(clk_s)=$&vh rise=1 td=28.3n
meas tran e9 when v(clk_s)=$&vh rise=1 td=29.3n
meas tran e10 when v(clk_s)=$&vh rise=1 td=30.3n
let read = e1 + 0.95e-9
meas tran q1 find v(q) at=$&read
let read = e2 + 0.95e-9
meas tran q2 find v(q) at=$&read
let read = e3 + 0.95e-9
meas tran q3 find v(q) at=$&read
let read = e4 + 0.95e-9
meas tran q4 find v(q) at=$&read
let read = e5 + 0.95e-9
meas tran q5 find v(q) at=$&read
let read = e6 + 0.95e-9
meas tran q6 find v(q) at=$&read
let read = e7 + 0.95e-9
meas tran q7 find v(q) at=$&read
let read = e8 + 0.95e-9
meas tran q8 find v(q) at=$&read
let read = e9 + 0.95e-9
meas tran q9 find v(q) at=$&read
let read = e10 + 0.95e-9
meas tran q10 find v(q) at=$&read
let wrong_decisions = (q1 lt vh) + (q2 lt vh) + (q3 gt vh) + (q4 lt vh) + (q5 gt vh)
let wrong_decisions = wrong_decisions + (q6 gt vh) + (q7 lt vh) + (q8 gt vh) + (q9 lt vh) + (q10 lt vh)

* reads between 30 and 70 % of vdd, no decision either way
let band = 0.4*vh
let undecided_reads = (abs(q1 - vh) lt band) + (abs(q2 - vh) lt band) + (abs(q3 - vh) lt band)
let undecided_reads = undecided_reads + (abs(q4 - vh) lt band) + (abs(q5 - vh) lt band)
let undecided_reads = undecided_reads + (abs(q6 - vh) lt band) + (abs(q7 - vh) lt band)
let undecided_reads = undecided_reads + (abs(q8 - vh) lt band) + (abs(q9 - vh) lt band)
let undecided_reads = undecided_reads + (abs(q10 - vh) lt band)
print tcq_rise_ps tcq_fall_ps tcq_ps wrong_decisions undecided_reads
.endc
.end
