* ============================================================
* dline_stub.sp: delay chains with set edge delays
* ============================================================

* Delays come from the test's .param lines (s): a_rise and a_fall from ck to ckd, b_rise and
* b_fall from ckb to ckdb. A chain's output is the earlier or the later of two delayed copies of
* its input, so that each edge takes its own delay. Both outputs are held low unless the code
* lines read 64 from 0.2 ns on, and live = 0 holds them low throughout.

.subckt dline ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd vss

* code 64
Bok ok vss V = (v(dl6) > v(vdd)/2 && v(dl5) < v(vdd)/2 && v(dl4) < v(vdd)/2
+ && v(dl3) < v(vdd)/2 && v(dl2) < v(vdd)/2 && v(dl1) < v(vdd)/2 && v(dl0) < v(vdd)/2) ? 1 : 0
Bgate gate vss V = {live}*((time < 0.2e-9 || v(ok) > 0.5) ? 1 : 0)

* chain a
Ea ina vss ck vss 1
Tar ina vss dar vss z0=50 td={a_rise}
Rar dar vss 50
Taf ina vss daf vss z0=50 td={a_fall}
Raf daf vss 50
Bckd ckd vss V = v(gate)*({a_rise} > {a_fall} ? min(v(dar), v(daf)) : max(v(dar), v(daf)))

* chain b
Eb inb vss ckb vss 1
Tbr inb vss dbr vss z0=50 td={b_rise}
Rbr dbr vss 50
Tbf inb vss dbf vss z0=50 td={b_fall}
Rbf dbf vss 50
Bckdb ckdb vss V = v(gate)*({b_rise} > {b_fall} ? min(v(dbr), v(dbf)) : max(v(dbr), v(dbf)))
.ends dline

.subckt rx_clkbuf ckd ckdb clk_s clk_sb vdd vss
Bs clk_s vss V = v(ckd)
Bsb clk_sb vss V = v(ckdb)
.ends rx_clkbuf

* conductance-level devices for the clock source and loads
* The pfet carries 0.4 of the nfet's conductance a micron, so that the source's cross pair
* resolves and its edges come out nearly equal, as the sized devices do.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
Bn d s I = {w}*1e-3*v(d,s)/(1 + exp(-(v(g,s) - 0.9)/0.05))
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0 nf=1
Bp s d I = {w}*0.4e-3*v(s,d)/(1 + exp(-(v(s,g) - 0.9)/0.05))
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
C1 c0 c1 {2e-15*w*l}
.ends sky130_fd_pr__cap_mim_m3_1
