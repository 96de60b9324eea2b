* ============================================================
* stdcell_corner.sp: worst setup path of sky130hd cells
* ============================================================

Vdd vdd 0 {vdd}

* clock and leaf buffers
Vclk clk 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Xck clk 0 0 vdd vdd ck sky130_fd_sc_hd__clkbuf_16
Xckb clk 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_16
* a leaf's other flops and route
Cck ck 0 60f

* launch data 0, 1, 0 at the edges of 1, 11 and 21 ns
Vd d 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
Xlaunch ck d vdd 0 0 vdd vdd n0 sky130_fd_sc_hd__dfrtp_1

* slow path through seq's delay code
Xor4x4 n0 0 0 0 0 0 vdd vdd n1 sky130_fd_sc_hd__or4_4
Xnor2 n1 0 0 0 vdd vdd n2 sky130_fd_sc_hd__nor2_2
Xa2111 n2 vdd 0 0 0 0 0 vdd vdd n3 sky130_fd_sc_hd__a2111o_1
Xbuf12 n3 0 0 vdd vdd n4 sky130_fd_sc_hd__buf_12
Xmux vdd 0 n4 0 0 vdd vdd n5 sky130_fd_sc_hd__mux2_2

* slow path through the checker's zero flags
Xor4x1 n5 0 0 0 0 0 vdd vdd n6 sky130_fd_sc_hd__or4_1
Xor3 n6 0 0 0 0 vdd vdd n7 sky130_fd_sc_hd__or3_1
Xo31 n7 0 0 vdd 0 0 vdd vdd n8 sky130_fd_sc_hd__o31ai_1
Xcapture ck n8 vdd 0 0 vdd vdd qc sky130_fd_sc_hd__dfrtp_1

* fanout of three, placement route
Xl0a n0 0 0 0 0 0 vdd vdd l0a sky130_fd_sc_hd__or4_4
Xl0b n0 0 0 0 0 0 vdd vdd l0b sky130_fd_sc_hd__or4_4
Xl1a n1 0 0 0 vdd vdd l1a sky130_fd_sc_hd__nor2_2
Xl1b n1 0 0 0 vdd vdd l1b sky130_fd_sc_hd__nor2_2
Xl2a n2 vdd 0 0 0 0 0 vdd vdd l2a sky130_fd_sc_hd__a2111o_1
Xl2b n2 vdd 0 0 0 0 0 vdd vdd l2b sky130_fd_sc_hd__a2111o_1
Xl5a n5 0 0 0 0 0 vdd vdd l5a sky130_fd_sc_hd__or4_1
Xl5b n5 0 0 0 0 0 vdd vdd l5b sky130_fd_sc_hd__or4_1
Xl6a n6 0 0 0 0 vdd vdd l6a sky130_fd_sc_hd__or3_1
Xl6b n6 0 0 0 0 vdd vdd l6b sky130_fd_sc_hd__or3_1
Xl7a n7 0 0 vdd 0 0 vdd vdd l7a sky130_fd_sc_hd__o31ai_1
Xl7b n7 0 0 vdd 0 0 vdd vdd l7b sky130_fd_sc_hd__o31ai_1
Cw0 n0 0 5f
Cw1 n1 0 5f
Cw2 n2 0 5f
Cw3 n3 0 5f
Cw5 n5 0 5f
Cw6 n6 0 5f
Cw7 n7 0 5f
Cw8 n8 0 5f

* buf_12 drives the eight code bits' selects over a long route
Xl4a 0 vdd n4 0 0 vdd vdd l4a sky130_fd_sc_hd__mux2_2
Xl4b 0 vdd n4 0 0 vdd vdd l4b sky130_fd_sc_hd__mux2_2
Xl4c 0 vdd n4 0 0 vdd vdd l4c sky130_fd_sc_hd__mux2_2
Xl4d 0 vdd n4 0 0 vdd vdd l4d sky130_fd_sc_hd__mux2_2
Xl4e 0 vdd n4 0 0 vdd vdd l4e sky130_fd_sc_hd__mux2_2
Xl4f 0 vdd n4 0 0 vdd vdd l4f sky130_fd_sc_hd__mux2_2
Xl4g 0 vdd n4 0 0 vdd vdd l4g sky130_fd_sc_hd__mux2_2
Cw4 n4 0 40f

* setup bank, rising data
Vr0 dr0 0 pwl(0 0 20.550n 0 20.650n {vdd})
Xr0 ckb dr0 vdd 0 0 vdd vdd qr0 sky130_fd_sc_hd__dfrtp_1
Vr1 dr1 0 pwl(0 0 20.575n 0 20.675n {vdd})
Xr1 ckb dr1 vdd 0 0 vdd vdd qr1 sky130_fd_sc_hd__dfrtp_1
Vr2 dr2 0 pwl(0 0 20.600n 0 20.700n {vdd})
Xr2 ckb dr2 vdd 0 0 vdd vdd qr2 sky130_fd_sc_hd__dfrtp_1
Vr3 dr3 0 pwl(0 0 20.625n 0 20.725n {vdd})
Xr3 ckb dr3 vdd 0 0 vdd vdd qr3 sky130_fd_sc_hd__dfrtp_1
Vr4 dr4 0 pwl(0 0 20.650n 0 20.750n {vdd})
Xr4 ckb dr4 vdd 0 0 vdd vdd qr4 sky130_fd_sc_hd__dfrtp_1
Vr5 dr5 0 pwl(0 0 20.675n 0 20.775n {vdd})
Xr5 ckb dr5 vdd 0 0 vdd vdd qr5 sky130_fd_sc_hd__dfrtp_1
Vr6 dr6 0 pwl(0 0 20.700n 0 20.800n {vdd})
Xr6 ckb dr6 vdd 0 0 vdd vdd qr6 sky130_fd_sc_hd__dfrtp_1
Vr7 dr7 0 pwl(0 0 20.725n 0 20.825n {vdd})
Xr7 ckb dr7 vdd 0 0 vdd vdd qr7 sky130_fd_sc_hd__dfrtp_1
Vr8 dr8 0 pwl(0 0 20.750n 0 20.850n {vdd})
Xr8 ckb dr8 vdd 0 0 vdd vdd qr8 sky130_fd_sc_hd__dfrtp_1
Vr9 dr9 0 pwl(0 0 20.775n 0 20.875n {vdd})
Xr9 ckb dr9 vdd 0 0 vdd vdd qr9 sky130_fd_sc_hd__dfrtp_1
Vr10 dr10 0 pwl(0 0 20.800n 0 20.900n {vdd})
Xr10 ckb dr10 vdd 0 0 vdd vdd qr10 sky130_fd_sc_hd__dfrtp_1
Vr11 dr11 0 pwl(0 0 20.825n 0 20.925n {vdd})
Xr11 ckb dr11 vdd 0 0 vdd vdd qr11 sky130_fd_sc_hd__dfrtp_1
Vr12 dr12 0 pwl(0 0 20.850n 0 20.950n {vdd})
Xr12 ckb dr12 vdd 0 0 vdd vdd qr12 sky130_fd_sc_hd__dfrtp_1
Vr13 dr13 0 pwl(0 0 20.875n 0 20.975n {vdd})
Xr13 ckb dr13 vdd 0 0 vdd vdd qr13 sky130_fd_sc_hd__dfrtp_1
Vr14 dr14 0 pwl(0 0 20.900n 0 21.000n {vdd})
Xr14 ckb dr14 vdd 0 0 vdd vdd qr14 sky130_fd_sc_hd__dfrtp_1
Vr15 dr15 0 pwl(0 0 20.925n 0 21.025n {vdd})
Xr15 ckb dr15 vdd 0 0 vdd vdd qr15 sky130_fd_sc_hd__dfrtp_1
Vr16 dr16 0 pwl(0 0 20.950n 0 21.050n {vdd})
Xr16 ckb dr16 vdd 0 0 vdd vdd qr16 sky130_fd_sc_hd__dfrtp_1
Vr17 dr17 0 pwl(0 0 20.975n 0 21.075n {vdd})
Xr17 ckb dr17 vdd 0 0 vdd vdd qr17 sky130_fd_sc_hd__dfrtp_1
Vr18 dr18 0 pwl(0 0 21.000n 0 21.100n {vdd})
Xr18 ckb dr18 vdd 0 0 vdd vdd qr18 sky130_fd_sc_hd__dfrtp_1
Vr19 dr19 0 pwl(0 0 21.025n 0 21.125n {vdd})
Xr19 ckb dr19 vdd 0 0 vdd vdd qr19 sky130_fd_sc_hd__dfrtp_1
Vr20 dr20 0 pwl(0 0 21.050n 0 21.150n {vdd})
Xr20 ckb dr20 vdd 0 0 vdd vdd qr20 sky130_fd_sc_hd__dfrtp_1
Vr21 dr21 0 pwl(0 0 21.075n 0 21.175n {vdd})
Xr21 ckb dr21 vdd 0 0 vdd vdd qr21 sky130_fd_sc_hd__dfrtp_1
Vr22 dr22 0 pwl(0 0 21.100n 0 21.200n {vdd})
Xr22 ckb dr22 vdd 0 0 vdd vdd qr22 sky130_fd_sc_hd__dfrtp_1
Vr23 dr23 0 pwl(0 0 21.125n 0 21.225n {vdd})
Xr23 ckb dr23 vdd 0 0 vdd vdd qr23 sky130_fd_sc_hd__dfrtp_1
Vr24 dr24 0 pwl(0 0 21.150n 0 21.250n {vdd})
Xr24 ckb dr24 vdd 0 0 vdd vdd qr24 sky130_fd_sc_hd__dfrtp_1
Vr25 dr25 0 pwl(0 0 21.175n 0 21.275n {vdd})
Xr25 ckb dr25 vdd 0 0 vdd vdd qr25 sky130_fd_sc_hd__dfrtp_1
Vr26 dr26 0 pwl(0 0 21.200n 0 21.300n {vdd})
Xr26 ckb dr26 vdd 0 0 vdd vdd qr26 sky130_fd_sc_hd__dfrtp_1
Vr27 dr27 0 pwl(0 0 21.225n 0 21.325n {vdd})
Xr27 ckb dr27 vdd 0 0 vdd vdd qr27 sky130_fd_sc_hd__dfrtp_1

* setup bank, falling data
Vf0 df0 0 pwl(0 {vdd} 20.550n {vdd} 20.650n 0)
Xf0 ckb df0 vdd 0 0 vdd vdd qf0 sky130_fd_sc_hd__dfrtp_1
Vf1 df1 0 pwl(0 {vdd} 20.575n {vdd} 20.675n 0)
Xf1 ckb df1 vdd 0 0 vdd vdd qf1 sky130_fd_sc_hd__dfrtp_1
Vf2 df2 0 pwl(0 {vdd} 20.600n {vdd} 20.700n 0)
Xf2 ckb df2 vdd 0 0 vdd vdd qf2 sky130_fd_sc_hd__dfrtp_1
Vf3 df3 0 pwl(0 {vdd} 20.625n {vdd} 20.725n 0)
Xf3 ckb df3 vdd 0 0 vdd vdd qf3 sky130_fd_sc_hd__dfrtp_1
Vf4 df4 0 pwl(0 {vdd} 20.650n {vdd} 20.750n 0)
Xf4 ckb df4 vdd 0 0 vdd vdd qf4 sky130_fd_sc_hd__dfrtp_1
Vf5 df5 0 pwl(0 {vdd} 20.675n {vdd} 20.775n 0)
Xf5 ckb df5 vdd 0 0 vdd vdd qf5 sky130_fd_sc_hd__dfrtp_1
Vf6 df6 0 pwl(0 {vdd} 20.700n {vdd} 20.800n 0)
Xf6 ckb df6 vdd 0 0 vdd vdd qf6 sky130_fd_sc_hd__dfrtp_1
Vf7 df7 0 pwl(0 {vdd} 20.725n {vdd} 20.825n 0)
Xf7 ckb df7 vdd 0 0 vdd vdd qf7 sky130_fd_sc_hd__dfrtp_1
Vf8 df8 0 pwl(0 {vdd} 20.750n {vdd} 20.850n 0)
Xf8 ckb df8 vdd 0 0 vdd vdd qf8 sky130_fd_sc_hd__dfrtp_1
Vf9 df9 0 pwl(0 {vdd} 20.775n {vdd} 20.875n 0)
Xf9 ckb df9 vdd 0 0 vdd vdd qf9 sky130_fd_sc_hd__dfrtp_1
Vf10 df10 0 pwl(0 {vdd} 20.800n {vdd} 20.900n 0)
Xf10 ckb df10 vdd 0 0 vdd vdd qf10 sky130_fd_sc_hd__dfrtp_1
Vf11 df11 0 pwl(0 {vdd} 20.825n {vdd} 20.925n 0)
Xf11 ckb df11 vdd 0 0 vdd vdd qf11 sky130_fd_sc_hd__dfrtp_1
Vf12 df12 0 pwl(0 {vdd} 20.850n {vdd} 20.950n 0)
Xf12 ckb df12 vdd 0 0 vdd vdd qf12 sky130_fd_sc_hd__dfrtp_1
Vf13 df13 0 pwl(0 {vdd} 20.875n {vdd} 20.975n 0)
Xf13 ckb df13 vdd 0 0 vdd vdd qf13 sky130_fd_sc_hd__dfrtp_1
Vf14 df14 0 pwl(0 {vdd} 20.900n {vdd} 21.000n 0)
Xf14 ckb df14 vdd 0 0 vdd vdd qf14 sky130_fd_sc_hd__dfrtp_1
Vf15 df15 0 pwl(0 {vdd} 20.925n {vdd} 21.025n 0)
Xf15 ckb df15 vdd 0 0 vdd vdd qf15 sky130_fd_sc_hd__dfrtp_1
Vf16 df16 0 pwl(0 {vdd} 20.950n {vdd} 21.050n 0)
Xf16 ckb df16 vdd 0 0 vdd vdd qf16 sky130_fd_sc_hd__dfrtp_1
Vf17 df17 0 pwl(0 {vdd} 20.975n {vdd} 21.075n 0)
Xf17 ckb df17 vdd 0 0 vdd vdd qf17 sky130_fd_sc_hd__dfrtp_1
Vf18 df18 0 pwl(0 {vdd} 21.000n {vdd} 21.100n 0)
Xf18 ckb df18 vdd 0 0 vdd vdd qf18 sky130_fd_sc_hd__dfrtp_1
Vf19 df19 0 pwl(0 {vdd} 21.025n {vdd} 21.125n 0)
Xf19 ckb df19 vdd 0 0 vdd vdd qf19 sky130_fd_sc_hd__dfrtp_1
Vf20 df20 0 pwl(0 {vdd} 21.050n {vdd} 21.150n 0)
Xf20 ckb df20 vdd 0 0 vdd vdd qf20 sky130_fd_sc_hd__dfrtp_1
Vf21 df21 0 pwl(0 {vdd} 21.075n {vdd} 21.175n 0)
Xf21 ckb df21 vdd 0 0 vdd vdd qf21 sky130_fd_sc_hd__dfrtp_1
Vf22 df22 0 pwl(0 {vdd} 21.100n {vdd} 21.200n 0)
Xf22 ckb df22 vdd 0 0 vdd vdd qf22 sky130_fd_sc_hd__dfrtp_1
Vf23 df23 0 pwl(0 {vdd} 21.125n {vdd} 21.225n 0)
Xf23 ckb df23 vdd 0 0 vdd vdd qf23 sky130_fd_sc_hd__dfrtp_1
Vf24 df24 0 pwl(0 {vdd} 21.150n {vdd} 21.250n 0)
Xf24 ckb df24 vdd 0 0 vdd vdd qf24 sky130_fd_sc_hd__dfrtp_1
Vf25 df25 0 pwl(0 {vdd} 21.175n {vdd} 21.275n 0)
Xf25 ckb df25 vdd 0 0 vdd vdd qf25 sky130_fd_sc_hd__dfrtp_1
Vf26 df26 0 pwl(0 {vdd} 21.200n {vdd} 21.300n 0)
Xf26 ckb df26 vdd 0 0 vdd vdd qf26 sky130_fd_sc_hd__dfrtp_1
Vf27 df27 0 pwl(0 {vdd} 21.225n {vdd} 21.325n 0)
Xf27 ckb df27 vdd 0 0 vdd vdd qf27 sky130_fd_sc_hd__dfrtp_1
.save v(clk) v(ck) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(qc) v(ckb)
+ v(qr0) v(qr1) v(qr2) v(qr3) v(qr4) v(qr5) v(qr6) v(qr7) v(qr8) v(qr9) v(qr10) v(qr11) v(qr12)
+ v(qr13) v(qr14) v(qr15) v(qr16) v(qr17) v(qr18) v(qr19) v(qr20) v(qr21) v(qr22) v(qr23)
+ v(qr24) v(qr25) v(qr26) v(qr27)
+ v(qf0) v(qf1) v(qf2) v(qf3) v(qf4) v(qf5) v(qf6) v(qf7) v(qf8) v(qf9) v(qf10) v(qf11) v(qf12)
+ v(qf13) v(qf14) v(qf15) v(qf16) v(qf17) v(qf18) v(qf19) v(qf20) v(qf21) v(qf22) v(qf23)
+ v(qf24) v(qf25) v(qf26) v(qf27)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p 30n 0 5p
wrdata stdcell_corner.txt v(clk) v(ck) v(ckb) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(qr0) v(qr1) v(qr2) v(qr3) v(qr4) v(qr5) v(qr6) v(qr7) v(qr8) v(qr9) v(qr10) v(qr11) v(qr12) v(qr13) v(qr14) v(qr15) v(qr16) v(qr17) v(qr18) v(qr19) v(qr20) v(qr21) v(qr22) v(qr23) v(qr24) v(qr25) v(qr26) v(qr27) v(qf0) v(qf1) v(qf2) v(qf3) v(qf4) v(qf5) v(qf6) v(qf7) v(qf8) v(qf9) v(qf10) v(qf11) v(qf12) v(qf13) v(qf14) v(qf15) v(qf16) v(qf17) v(qf18) v(qf19) v(qf20) v(qf21) v(qf22) v(qf23) v(qf24) v(qf25) v(qf26) v(qf27)
.endc
.end
