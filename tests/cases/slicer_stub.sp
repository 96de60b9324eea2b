* ============================================================
* slicer_stub.sp: ideal slicer and trim DAC for the slicer bench
* ============================================================

* threshold (V) = thr0 + w0*t0 + ... + w5*t5, set by the test's .param lines
.subckt trim_dac iref t0 t1 t2 t3 t4 t5 trp trn vdd vss
Rref iref vss 10k
Bthr trp vss V = {thr0} + {w0}*(v(t0) > 0.9) + {w1}*(v(t1) > 0.9) + {w2}*(v(t2) > 0.9)
+ + {w3}*(v(t3) > 0.9) + {w4}*(v(t4) > 0.9) + {w5}*(v(t5) > 0.9)
Rtrn trn vss 1k
.ends trim_dac

* q high when the input exceeds the threshold on trp; qlevel scales it (a stuck or idle q)
.subckt slicer inp inn clk trp trn q qb vdd vss
Bq q vss V = {qlevel} * {vdd} * (v(inp) - v(inn) > v(trp))
Bqb qb vss V = {vdd} - v(q)
Rclk clk vss 1meg
.ends slicer

.subckt dffr d ck rst_n q qb vdd vss
Rq q vss 1meg
Rqb qb vss 1meg
.ends dffr

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rds d s 10k
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
Rds d s 10k
.ends sky130_fd_pr__pfet_01v8
