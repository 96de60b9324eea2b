* ============================================================
* dffr_stub.sp: flip-flop with set setup, hold and delays
* ============================================================

* Times come from the test's .param lines (s): setup_rise and setup_fall for d rising and
* falling before ck, hold_rise and hold_fall for d rising and falling after it, delay_rise and
* delay_fall from the decision to q's crossing, and late, the decision after ck's edge, more
* than either hold. qscale scales q: 0 a dead flip-flop, 0.5 one that
* never decides. Times are carried as nodes in ns, so that d's value at an instant already
* past comes from its last rise and fall.

* Trapezoidal integration rings on the held time nodes when a step is far longer than their
* 1 ps time constant, and a decision taken during the ringing is wrong.
.options method=gear

* d at instant t from its level now (1 or 0) and its last rise and fall
.func dat(t, now, rise, fall) = {now > 0.5 ? (t >= rise ? 1 : (t >= fall ? 0 : 1)) : (t >= fall ? 0 : (t >= rise ? 1 : 0))}

* a time edge of width 20 ps, 0 before t0 and 1 after
.func ramp(t, t0) = {min(max((t - t0)/0.02 + 0.5, 0), 1)}

.subckt dffr d ck rst_n q qb vdd vss

* clock edge, d's last rise and fall (ns)
Bedge edges vss V = v(ck) < v(vdd)/2 ? time*1e9 : v(edge)
Redge edges edge 100
Cedge edge vss 10f
Bup ups vss V = v(d) < v(vdd)/2 ? time*1e9 : v(up)
Rup ups up 100
Cup up vss 10f
Brise rises vss V = v(d) > v(vdd)/2 ? v(up) : v(rise)
Rrise rises rise 100
Crise rise vss 10f
Bdown downs vss V = v(d) > v(vdd)/2 ? time*1e9 : v(down)
Rdown downs down 100
Cdown down vss 10f
Bfall falls vss V = v(d) < v(vdd)/2 ? v(down) : v(fall)
Rfall falls fall 100
Cfall fall vss 10f

* decision, followed until late after the edge and held from then to the next edge
Bpick picks vss V = (v(ck) < v(vdd)/2 || time*1e9 < v(edge) + {late*1e9}) ?
+ ((dat(v(edge) - {setup_rise*1e9}, v(d) > v(vdd)/2, v(rise), v(fall)) > 0.5
+   && dat(v(edge) + {hold_fall*1e9}, v(d) > v(vdd)/2, v(rise), v(fall)) > 0.5) ? 1
+ : ((dat(v(edge) - {setup_fall*1e9}, v(d) > v(vdd)/2, v(rise), v(fall)) < 0.5
+   && dat(v(edge) + {hold_rise*1e9}, v(d) > v(vdd)/2, v(rise), v(fall)) < 0.5) ? 0 : 0.5))
+ : v(pick)
Rpick picks pick 100
Cpick pick vss 10f

* q before the edge, and q ramping to the decision delay_rise or delay_fall after it
Bold olds vss V = v(ck) < v(vdd)/2 ? v(qi) : v(old)
Rold olds old 100
Cold old vss 10f
Bqi qis vss V = v(ck) > v(vdd)/2 && abs(v(pick) - 0.5) > 0.25 ?
+ v(old) + (v(vdd)*v(pick) - v(old))*ramp(time*1e9, v(edge) + {late*1e9}
+ + (v(pick) > 0.5 ? {delay_rise*1e9} : {delay_fall*1e9})) : v(qi)
Rqi qis qi 100
Cqi qi vss 10f
Bq q vss V = {qscale}*v(qi)
Bqb qb vss V = v(vdd) - v(q)

* leaks, so that each held node has a DC path
Redgel edge vss 1g
Rupl up vss 1g
Rrisel rise vss 1g
Rdownl down vss 1g
Rfalll fall vss 1g
Rpickl pick vss 1g
Roldl old vss 1g
Rqil qi vss 1g
.ends dffr

* switch-level devices for the clock buffer
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
Sn d s g s nswitch
.model nswitch sw vt=0.9 vh=0.01 ron=1k roff=1g
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
Sp d s s g pswitch
.model pswitch sw vt=0.9 vh=0.01 ron=1k roff=1g
.ends sky130_fd_pr__pfet_01v8
