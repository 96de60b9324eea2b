boathook-lane slicer decision bench: clock to q for a 5 mV input
* ============================================================
* decision.sp: slicer clock to q for 5 mV
* ============================================================

Vdd vdd 0 {vdd}
Iref vdd iref dc 20u

* 5 mV differential, sign changing every cycle while clk is low
Vcm ncm 0 {vdd/2}
Vdp sp ncm pulse(-2.5m 2.5m 0.8n 40p 40p 0.96n 2n)
Vdn sm ncm pulse(2.5m -2.5m 0.8n 40p 40p 0.96n 2n)
Rsp sp inp 200
Rsm sm inn 200
Cw_inp inp 0 4.5f
Cw_inn inn 0 4.5f

* clock: 1 GHz, 40 ps edges, rising at 0.3 ns + k ns
Vck cks 0 pulse(0 {vdd} 0.3n 40p 40p 0.46n 1n)
Rck cks clk 100
Cw_clk clk 0 7.5f

* trim code 32, static through 1 kohm
Vt0 c0 0 dc 0
Vt5 c5 0 dc {vdd}
Rt0 c0 t0 1k
Rt1 c0 t1 1k
Rt2 c0 t2 1k
Rt3 c0 t3 1k
Rt4 c0 t4 1k
Rt5 c5 t5 1k

* the trim DAC is the slicer's load here, from its schematic
.include $ROOT/spice/trim_dac.sp

* device under test
Xsl inp inn clk trp trn q qb vdd 0 slicer
Xtd iref t0 t1 t2 t3 t4 t5 trp trn vdd 0 trim_dac

* next stage: des2to8's input inverter and 20 um of route on each output
Xlqn ql q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xlqp ql q vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xlbn qbl qb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xlbp qbl qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Cw_q q 0 3f
Cw_qb qb 0 3f

.control
set num_threads=1
tran 1p 6.2n
let vh = 0.5 * v(vdd)[0]

* q rises on the positive cycles (clk at 3.3 ns and 5.3 ns), falls on the negative ones
meas tran r1 trig v(clk) val=$&vh rise=1 td=3.2n targ v(q) val=$&vh rise=1 td=3.2n
meas tran r2 trig v(clk) val=$&vh rise=1 td=5.2n targ v(q) val=$&vh rise=1 td=5.2n
meas tran f1 trig v(clk) val=$&vh rise=1 td=2.2n targ v(q) val=$&vh fall=1 td=2.2n
meas tran f2 trig v(clk) val=$&vh rise=1 td=4.2n targ v(q) val=$&vh fall=1 td=4.2n
let tcq_rise_ps = 1e12 * max(r1, r2)
let tcq_fall_ps = 1e12 * max(f1, f2)
let tcq_ps = max(tcq_rise_ps, tcq_fall_ps)
print tcq_rise_ps tcq_fall_ps tcq_ps
.endc
.end
