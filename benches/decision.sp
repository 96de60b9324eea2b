* ============================================================
* decision.sp: slicer clock to q for 5 mV
* ============================================================

Vdd vdd 0 {vdd}
Iref vdd iref dc 20u

* 5 mV input, decisions 1 1 0 1 0 0 1 0 1 1
Vcm ncm 0 {vdd/2}
Vdp sp ncm pwl(0 -2.5m 0.80n -2.5m 0.84n 2.5m 2.80n 2.5m 2.84n -2.5m 3.80n -2.5m 3.84n 2.5m
+ 4.80n 2.5m 4.84n -2.5m 6.80n -2.5m 6.84n 2.5m 7.80n 2.5m 7.84n -2.5m 8.80n -2.5m 8.84n 2.5m)
Vdn sm ncm pwl(0 2.5m 0.80n 2.5m 0.84n -2.5m 2.80n -2.5m 2.84n 2.5m 3.80n 2.5m 3.84n -2.5m
+ 4.80n -2.5m 4.84n 2.5m 6.80n 2.5m 6.84n -2.5m 7.80n -2.5m 7.84n 2.5m 8.80n 2.5m 8.84n -2.5m)
Rsp sp inp 200
Rsm sm inn 200
Cw_inp inp 0 4.5f
Cw_inn inn 0 4.5f

* clock, 1 GHz
Vck cks 0 pulse(0 {vdd} 0.3n 40p 40p 0.46n 1n)
Rck cks clk 100
Cw_clk clk 0 7.5f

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

* device under test
Xsl inp inn clk trp trn q qb vdd 0 slicer
Xtd iref t0 t1 t2 t3 t4 t5 trp trn vdd 0 trim_dac

* next stage: des2to8's fe0 on clk_sb through its clock buffer, qb unloaded as in the lane
Vckb cksbs 0 pulse({vdd} 0 0.3n 40p 40p 0.46n 1n)
Rckb cksbs clkb 100
Cw_clkb clkb 0 7.5f
Xcb1n cksbn clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcb1p cksbn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcb2n cksb cksbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb2p cksb cksbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_cksb cksb 0 6f
Xfe0 q cksb vdd e0 e0b vdd 0 dffr
Cw_q q 0 4.5f
Cw_e0 e0 0 1.5f

.control
set num_threads=1
tran 1p 11.3n
let vh = 0.5 * v(vdd)[0]

* clk to q, each change of q
meas tran f3 trig v(clk) val=$&vh rise=1 td=3.2n targ v(q) val=$&vh fall=1 td=3.2n
meas tran r4 trig v(clk) val=$&vh rise=1 td=4.2n targ v(q) val=$&vh rise=1 td=4.2n
meas tran f5 trig v(clk) val=$&vh rise=1 td=5.2n targ v(q) val=$&vh fall=1 td=5.2n
meas tran r7 trig v(clk) val=$&vh rise=1 td=7.2n targ v(q) val=$&vh rise=1 td=7.2n
meas tran f8 trig v(clk) val=$&vh rise=1 td=8.2n targ v(q) val=$&vh fall=1 td=8.2n
meas tran r9 trig v(clk) val=$&vh rise=1 td=9.2n targ v(q) val=$&vh rise=1 td=9.2n
let tcq_rise_ps = 1e12 * max(max(r4, r7), r9)
let tcq_fall_ps = 1e12 * max(max(f3, f5), f8)
let tcq_ps = max(tcq_rise_ps, tcq_fall_ps)

* decisions, read while held
meas tran q1 find v(q) at=2.25n
meas tran q2 find v(q) at=3.25n
meas tran q3 find v(q) at=4.25n
meas tran q4 find v(q) at=5.25n
meas tran q5 find v(q) at=6.25n
meas tran q6 find v(q) at=7.25n
meas tran q7 find v(q) at=8.25n
meas tran q8 find v(q) at=9.25n
meas tran q9 find v(q) at=10.25n
meas tran q10 find v(q) at=11.25n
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
