* ============================================================
* slicer_undecided.sp: clocked slicer that stays mid-rail near threshold
* ============================================================

* threshold (V) = thr0 + w0*t0 + ... + w5*t5, set by the test's .param lines
.subckt trim_dac iref t0 t1 t2 t3 t4 t5 trp trn vdd vss
Rref iref vss 10k
Bthr trp vss V = {thr0} + {w0}*(v(t0) > 0.9) + {w1}*(v(t1) > 0.9) + {w2}*(v(t2) > 0.9)
+ + {w3}*(v(t3) > 0.9) + {w4}*(v(t4) > 0.9) + {w5}*(v(t5) > 0.9)
Rtrn trn vss 1k
.ends trim_dac

* Input taken on clk's rising edge and held until the next. q settles at
* vdd*(1 + tanh((input - threshold)/vwin))/2, so within 0.42*vwin of the threshold it stays
* between 30 and 70 % of vdd.
.subckt slicer inp inn clk trp trn q qb vdd vss
Bm ms vss V = v(clk) < v(vdd)/2 ? v(vdd)*(0.5 + 0.5*tanh((v(inp) - v(inn) - v(trp))/{vwin})) : v(m)
Rm ms m 100
Cm m vss 10f
Rml m vss 1g
Bq qs vss V = v(clk) > v(vdd)/2 ? v(m) : v(q)
Rq qs q 100
Cq q vss 10f
Rql q vss 1g
Bqb qb vss V = v(vdd) - v(q)
Rclk clk vss 1meg
.ends slicer

.subckt dffr d ck rst_n q qb vdd vss
Rq q vss 1meg
Rqb qb vss 1meg
.ends dffr

* kit devices as switches with gate and drain charge, so that clock buffers switch
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
Bds d s I = {100u*w/l}*v(d,s)*(1 + tanh((v(g,s) - 0.9)/0.05))/2
Cg g s {1.5f*w}
Cd d b {1f*w}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
Bds d s I = {100u*w/l}*v(d,s)*(1 + tanh((v(s,g) - 0.9)/0.05))/2
Cg g s {1.5f*w}
Cd d b {1f*w}
.ends sky130_fd_pr__pfet_01v8
