* ============================================================
* tx.sp: transmit side over the 5 mm channel
* ============================================================

* transmit supplies, counted
Vclk vdd_clk 0 {vdd_tx}
Vdiv vdd_div 0 {vdd_tx}
Vser vdd_ser 0 {vdd_tx}
Vdrd vdd_drd 0 {vdd_tx}
Vdrc vdd_drc 0 {vdd_tx}
Vpad vdd_pad 0 {vdd_tx}
* receiving die, not counted
Vrx vdd_rx 0 {vdd}
Vcm vcm 0 0.9

* clock, 1 GHz differential
Vck cks 0 PULSE(0 {vdd_tx} 0.5n 30p 30p 470p 1n)
Vckb ckbs 0 PULSE({vdd_tx} 0 0.5n 30p 30p 470p 1n)
Rck cks ck 100
Rckb ckbs ckb 100
* controls
Vrst rsts 0 PWL(0 0 4.2n 0 4.25n {vdd_tx})
Rrst rsts rst_n 1k
Vidle idles 0 PWL(0 {vdd_tx} 4.2n {vdd_tx} 4.25n 0 70n 0 70.05n {vdd_tx})
Ridle idles idle 1k
Ven ens 0 {vdd_tx}
Ren ens en 1k
Venoff enoffs 0 0
Renoff enoffs enoff 1k
* data words
Vd0 dsrc0 0 PWL(0n {vdd_tx} 34n {vdd_tx} 34.05n 0 50n 0 50.05n {vdd_tx} 54n {vdd_tx} 54.05n 0 58n 0 58.05n {vdd_tx} 66n {vdd_tx} 66.05n 0)
Rd0 dsrc0 d0 200
Vd1 dsrc1 0 PWL(0n 0 18n 0 18.05n {vdd_tx} 34n {vdd_tx} 34.05n 0 50n 0 50.05n {vdd_tx} 54n {vdd_tx} 54.05n 0)
Rd1 dsrc1 d1 200
Vd2 dsrc2 0 PWL(0n {vdd_tx} 34n {vdd_tx} 34.05n 0 54n 0 54.05n {vdd_tx} 66n {vdd_tx} 66.05n 0)
Rd2 dsrc2 d2 200
Vd3 dsrc3 0 PWL(0n 0 18n 0 18.05n {vdd_tx} 34n {vdd_tx} 34.05n 0 50n 0 50.05n {vdd_tx} 54n {vdd_tx} 54.05n 0)
Rd3 dsrc3 d3 200
Vd4 dsrc4 0 PWL(0n {vdd_tx} 34n {vdd_tx} 34.05n 0 54n 0 54.05n {vdd_tx} 66n {vdd_tx} 66.05n 0)
Rd4 dsrc4 d4 200
Vd5 dsrc5 0 PWL(0n 0 18n 0 18.05n {vdd_tx} 34n {vdd_tx} 34.05n 0 54n 0 54.05n {vdd_tx} 58n {vdd_tx} 58.05n 0)
Rd5 dsrc5 d5 200
Vd6 dsrc6 0 PWL(0n {vdd_tx} 34n {vdd_tx} 34.05n 0 50n 0 50.05n {vdd_tx} 54n {vdd_tx} 54.05n 0 58n 0 58.05n {vdd_tx} 66n {vdd_tx} 66.05n 0)
Rd6 dsrc6 d6 200
Vd7 dsrc7 0 PWL(0n 0 18n 0 18.05n {vdd_tx} 34n {vdd_tx} 34.05n 0 54n 0 54.05n {vdd_tx} 58n {vdd_tx} 58.05n 0)
Rd7 dsrc7 d7 200

* transmit side
Xclk ck ckb ck1 ck1b vdd_clk 0 tx_clkbuf
Xdiv ck1 ck1b rst_n ck500 ck500b ck250 ck250b vdd_div 0 tx_div
Xser d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd_ser 0 ser8
Xdrd q qb en dnp dnn vdd_drd 0 tx_drv
Xdrc ck1 ck1b en cnp cnn vdd_drc 0 tx_drv
Xpdnp dnp vdd_pad 0 pad_esd
Xpdnn dnn vdd_pad 0 pad_esd
Xpcnp cnp vdd_pad 0 pad_esd
Xpcnn cnn vdd_pad 0 pad_esd
* disabled driver, inputs toggled
Vdro vdd_dro 0 {vdd_tx}
Vof ofs 0 PULSE(0 {vdd_tx} 0.5n 50p 50p 450p 1n)
Vofb ofbs 0 PULSE({vdd_tx} 0 0.5n 50p 50p 450p 1n)
Rof ofs of 200
Rofb ofbs ofb 200
Xdro of ofb enoff onp onn vdd_dro 0 tx_drv
Xponp onp vdd_rx 0 pad_esd
Xponn onn vdd_rx 0 pad_esd
Xrtop onp vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.13
Xrton onn vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.13
* the logic's clk_tx input, on the transmitting die, not counted
Vlg vdd_lg 0 {vdd_tx}
Xlgn lg_o ck250 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xlgp lg_o ck250 vdd_lg vdd_lg sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* 5 mm channel, no aggressor
.include $ROOT/channel/chan1_5mm.sp
Xchd dnp dnn dfp dfn 0 chan1_5mm
Xchc cnp cnn cfp cfn 0 chan1_5mm

* far end, pads and Rt
Xpdfp dfp vdd_rx 0 pad_esd
Xpdfn dfn vdd_rx 0 pad_esd
Xpcfp cfp vdd_rx 0 pad_esd
Xpcfn cfn vdd_rx 0 pad_esd
Xrtdp dfp vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.13
Xrtdn dfn vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.13
Xrtcp cfp vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.13
Xrtcn cfn vcm 0 sky130_fd_pr__res_high_po_1p41 l=3.13

.control
tran 2p 82n 0 5p
let qd = v(q) - v(qb)
let vdf = v(dfp) - v(dfn)
let vcf = v(cfp) - v(cfn)
let ckd = v(ck1) - v(ck1b)
let vh = 0.5 * v(vdd_ser)[0]
let vlo = 0.1 * v(vdd_ser)[0]
let vhi = 0.9 * v(vdd_ser)[0]
* settled swing at the runs' ends
meas tran tx_hi when vdf=0 fall=1 td=36n
meas tran tx_lo when vdf=0 rise=1 td=52n
let th = tx_hi - 250p
let tl = tx_lo - 250p
meas tran v_hi find vdf at=$&th
meas tran v_lo find vdf at=$&tl
let swing_mvppd = 1000 * (v_hi - v_lo)
print swing_mvppd
* driver delay and edges
meas tran dq_r when v(q)=$&vh rise=2 td=13n
meas tran dd_r when v(xdrd.drp)=$&vh rise=1 td=$&dq_r
meas tran dq_f when v(q)=$&vh fall=2 td=13n
meas tran dd_f when v(xdrd.drp)=$&vh fall=1 td=$&dq_f
let drv_delay_ps = 1e12 * ((dd_r - dq_r) + (dd_f - dq_f)) / 2
meas tran dr_tr trig v(xdrd.drp) val=$&vlo rise=2 td=13n targ v(xdrd.drp) val=$&vhi rise=2 td=13n
meas tran dr_tf trig v(xdrd.drp) val=$&vhi fall=2 td=13n targ v(xdrd.drp) val=$&vlo fall=2 td=13n
let drv_edge_ps = 1e12 * max(dr_tr, dr_tf)
print drv_delay_ps drv_edge_ps
* disabled driver
let vof = v(onp) - v(onn)
meas tran off_pp pp vof from=9n to=69n
let off_mvpp = 1000 * off_pp
meas tran a_dro avg i(Vdro) from=9n to=69n
let i_drv_off_ua = -1e6 * a_dro
print off_mvpp i_drv_off_ua
* ser8 DCD on the 1010 words
meas tran sq_r1 when qd=0 rise=1 td=13n
meas tran sq_f1 when qd=0 fall=1 td=13n
meas tran sq_r2 when qd=0 rise=2 td=13n
meas tran sq_f2 when qd=0 fall=2 td=13n
meas tran sq_r3 when qd=0 rise=3 td=13n
meas tran sq_f3 when qd=0 fall=3 td=13n
meas tran sq_r4 when qd=0 rise=4 td=13n
meas tran sq_f4 when qd=0 fall=4 td=13n
meas tran sq_r5 when qd=0 rise=5 td=13n
meas tran sq_f5 when qd=0 fall=5 td=13n
meas tran sq_r6 when qd=0 rise=6 td=13n
meas tran sq_f6 when qd=0 fall=6 td=13n
meas tran sq_r7 when qd=0 rise=7 td=13n
meas tran sq_f7 when qd=0 fall=7 td=13n
meas tran sq_r8 when qd=0 rise=8 td=13n
meas tran sq_f8 when qd=0 fall=8 td=13n
meas tran sq_r9 when qd=0 rise=9 td=13n
meas tran sq_f9 when qd=0 fall=9 td=13n
meas tran sq_r10 when qd=0 rise=10 td=13n
meas tran sq_f10 when qd=0 fall=10 td=13n
let sq_sp = 0
let sq_sn = 0
if sq_f1 < sq_r1
  let sq_sp = sq_sp + sq_f2 - sq_r1
  let sq_sn = sq_sn + sq_r2 - sq_f2
  let sq_sp = sq_sp + sq_f3 - sq_r2
  let sq_sn = sq_sn + sq_r3 - sq_f3
  let sq_sp = sq_sp + sq_f4 - sq_r3
  let sq_sn = sq_sn + sq_r4 - sq_f4
  let sq_sp = sq_sp + sq_f5 - sq_r4
  let sq_sn = sq_sn + sq_r5 - sq_f5
  let sq_sp = sq_sp + sq_f6 - sq_r5
  let sq_sn = sq_sn + sq_r6 - sq_f6
  let sq_sp = sq_sp + sq_f7 - sq_r6
  let sq_sn = sq_sn + sq_r7 - sq_f7
  let sq_sp = sq_sp + sq_f8 - sq_r7
  let sq_sn = sq_sn + sq_r8 - sq_f8
  let sq_sp = sq_sp + sq_f9 - sq_r8
  let sq_sn = sq_sn + sq_r9 - sq_f9
else
  let sq_sp = sq_sp + sq_f1 - sq_r1
  let sq_sn = sq_sn + sq_r2 - sq_f1
  let sq_sp = sq_sp + sq_f2 - sq_r2
  let sq_sn = sq_sn + sq_r3 - sq_f2
  let sq_sp = sq_sp + sq_f3 - sq_r3
  let sq_sn = sq_sn + sq_r4 - sq_f3
  let sq_sp = sq_sp + sq_f4 - sq_r4
  let sq_sn = sq_sn + sq_r5 - sq_f4
  let sq_sp = sq_sp + sq_f5 - sq_r5
  let sq_sn = sq_sn + sq_r6 - sq_f5
  let sq_sp = sq_sp + sq_f6 - sq_r6
  let sq_sn = sq_sn + sq_r7 - sq_f6
  let sq_sp = sq_sp + sq_f7 - sq_r7
  let sq_sn = sq_sn + sq_r8 - sq_f7
  let sq_sp = sq_sp + sq_f8 - sq_r8
  let sq_sn = sq_sn + sq_r9 - sq_f8
end
let sq_pwp = sq_sp / 8
let sq_pwn = sq_sn / 8
let ser8_dcd_ps = 1e12 * abs(sq_pwp - sq_pwn)
let ser8_ui_ps = 1e12 * (sq_pwp + sq_pwn) / 2
print ser8_dcd_ps ser8_ui_ps
* ser8 edges
meas tran q_tr trig v(q) val=$&vlo rise=2 td=13n targ v(q) val=$&vhi rise=2 td=13n
meas tran q_tf trig v(q) val=$&vhi fall=2 td=13n targ v(q) val=$&vlo fall=2 td=13n
let ser8_edge_ps = 1e12 * max(q_tr, q_tf)
print ser8_edge_ps
* ser8 latency, word 12
meas tran t_c12 when v(ck250)=$&vh rise=1 td=52n
meas tran t_d12 when qd=0 rise=1 td=$&t_c12
let ser8_latency_ps = 1e12 * (t_d12 - t_c12)
print ser8_latency_ps
* bit order, words 12 and 13
let ser8_order_errors = 0
let ts0 = t_d12 + 250p
meas tran ob0 find qd at=$&ts0
let ser8_order_errors = ser8_order_errors + (ob0 lt 0)
let ts1 = t_d12 + 750p
meas tran ob1 find qd at=$&ts1
let ser8_order_errors = ser8_order_errors + (ob1 lt 0)
let ts2 = t_d12 + 1250p
meas tran ob2 find qd at=$&ts2
let ser8_order_errors = ser8_order_errors + (ob2 gt 0)
let ts3 = t_d12 + 1750p
meas tran ob3 find qd at=$&ts3
let ser8_order_errors = ser8_order_errors + (ob3 lt 0)
let ts4 = t_d12 + 2250p
meas tran ob4 find qd at=$&ts4
let ser8_order_errors = ser8_order_errors + (ob4 gt 0)
let ts5 = t_d12 + 2750p
meas tran ob5 find qd at=$&ts5
let ser8_order_errors = ser8_order_errors + (ob5 gt 0)
let ts6 = t_d12 + 3250p
meas tran ob6 find qd at=$&ts6
let ser8_order_errors = ser8_order_errors + (ob6 lt 0)
let ts7 = t_d12 + 3750p
meas tran ob7 find qd at=$&ts7
let ser8_order_errors = ser8_order_errors + (ob7 gt 0)
let ts8 = t_d12 + 4250p
meas tran ob8 find qd at=$&ts8
let ser8_order_errors = ser8_order_errors + (ob8 gt 0)
let ts9 = t_d12 + 4750p
meas tran ob9 find qd at=$&ts9
let ser8_order_errors = ser8_order_errors + (ob9 gt 0)
let ts10 = t_d12 + 5250p
meas tran ob10 find qd at=$&ts10
let ser8_order_errors = ser8_order_errors + (ob10 lt 0)
let ts11 = t_d12 + 5750p
meas tran ob11 find qd at=$&ts11
let ser8_order_errors = ser8_order_errors + (ob11 gt 0)
let ts12 = t_d12 + 6250p
meas tran ob12 find qd at=$&ts12
let ser8_order_errors = ser8_order_errors + (ob12 lt 0)
let ts13 = t_d12 + 6750p
meas tran ob13 find qd at=$&ts13
let ser8_order_errors = ser8_order_errors + (ob13 lt 0)
let ts14 = t_d12 + 7250p
meas tran ob14 find qd at=$&ts14
let ser8_order_errors = ser8_order_errors + (ob14 gt 0)
let ts15 = t_d12 + 7750p
meas tran ob15 find qd at=$&ts15
let ser8_order_errors = ser8_order_errors + (ob15 lt 0)
print ser8_order_errors
* last stage settling
meas tran tck_f when v(ck1)=$&vh fall=1 td=14n
meas tran tw_r when v(xser.w)=$&vhi rise=1 td=$&tck_f
meas tran tck_r when v(ck1)=$&vh rise=1 td=14n
meas tran tw_f when v(xser.w)=$&vlo fall=1 td=$&tck_r
let ser_mux_settle_ps = 1e12 * max(tw_r - tck_f, tw_f - tck_r)
let ser_mux_settle_frac = ser_mux_settle_ps / 500
print ser_mux_settle_ps ser_mux_settle_frac
* last stage setup margin
meas tran t_va when v(xser.ra)=$&vh fall=1 td=$&t_c12
meas tran t_vp when v(ck1)=$&vh fall=1 td=$&t_va
let ser8_last_setup_ps = 1e12 * (t_vp - t_va)
print ser8_last_setup_ps
* data against clock, far pads
meas tran t_dx when vdf=0 rise=1 td=14n
let t_dx0 = t_dx - 250p
meas tran t_cx when vcf=0 cross=1 td=$&t_dx0
let data_clk_skew_ps = 1e12 * (t_dx - t_cx)
print data_clk_skew_ps
* tx_div reset and first edges
meas tran div_rst_ck500_v find v(ck500) at=4n
meas tran div_rst_ck250_v find v(ck250) at=4n
meas tran t_k1 when v(ck1)=$&vh rise=1 td=4.25n
meas tran t_k5 when v(ck500)=$&vh rise=1 td=4.25n
meas tran t_k2 when v(ck250)=$&vh rise=1 td=4.25n
let div_ck500_delay_ps = 1e12 * (t_k5 - t_k1)
let div_ck250_delay_ps = 1e12 * (t_k2 - t_k1)
print div_ck500_delay_ps div_ck250_delay_ps
* idle
meas tran idle_q_v find v(q) at=81n
meas tran idle_qb_v find v(qb) at=81n
meas tran idle_far_mv find vdf at=81n
let idle_far_mv = 1000 * idle_far_mv
print idle_far_mv
* tx_clkbuf duty and edges
meas tran ck_r1 when ckd=0 rise=1 td=60n
meas tran ck_f1 when ckd=0 fall=1 td=60n
meas tran ck_r2 when ckd=0 rise=2 td=60n
meas tran ck_f2 when ckd=0 fall=2 td=60n
meas tran ck_r3 when ckd=0 rise=3 td=60n
meas tran ck_f3 when ckd=0 fall=3 td=60n
meas tran ck_r4 when ckd=0 rise=4 td=60n
meas tran ck_f4 when ckd=0 fall=4 td=60n
meas tran ck_r5 when ckd=0 rise=5 td=60n
meas tran ck_f5 when ckd=0 fall=5 td=60n
meas tran ck_r6 when ckd=0 rise=6 td=60n
meas tran ck_f6 when ckd=0 fall=6 td=60n
meas tran ck_r7 when ckd=0 rise=7 td=60n
meas tran ck_f7 when ckd=0 fall=7 td=60n
meas tran ck_r8 when ckd=0 rise=8 td=60n
meas tran ck_f8 when ckd=0 fall=8 td=60n
meas tran ck_r9 when ckd=0 rise=9 td=60n
meas tran ck_f9 when ckd=0 fall=9 td=60n
meas tran ck_r10 when ckd=0 rise=10 td=60n
meas tran ck_f10 when ckd=0 fall=10 td=60n
let ck_sp = 0
let ck_sn = 0
if ck_f1 < ck_r1
  let ck_sp = ck_sp + ck_f2 - ck_r1
  let ck_sn = ck_sn + ck_r2 - ck_f2
  let ck_sp = ck_sp + ck_f3 - ck_r2
  let ck_sn = ck_sn + ck_r3 - ck_f3
  let ck_sp = ck_sp + ck_f4 - ck_r3
  let ck_sn = ck_sn + ck_r4 - ck_f4
  let ck_sp = ck_sp + ck_f5 - ck_r4
  let ck_sn = ck_sn + ck_r5 - ck_f5
  let ck_sp = ck_sp + ck_f6 - ck_r5
  let ck_sn = ck_sn + ck_r6 - ck_f6
  let ck_sp = ck_sp + ck_f7 - ck_r6
  let ck_sn = ck_sn + ck_r7 - ck_f7
  let ck_sp = ck_sp + ck_f8 - ck_r7
  let ck_sn = ck_sn + ck_r8 - ck_f8
  let ck_sp = ck_sp + ck_f9 - ck_r8
  let ck_sn = ck_sn + ck_r9 - ck_f9
else
  let ck_sp = ck_sp + ck_f1 - ck_r1
  let ck_sn = ck_sn + ck_r2 - ck_f1
  let ck_sp = ck_sp + ck_f2 - ck_r2
  let ck_sn = ck_sn + ck_r3 - ck_f2
  let ck_sp = ck_sp + ck_f3 - ck_r3
  let ck_sn = ck_sn + ck_r4 - ck_f3
  let ck_sp = ck_sp + ck_f4 - ck_r4
  let ck_sn = ck_sn + ck_r5 - ck_f4
  let ck_sp = ck_sp + ck_f5 - ck_r5
  let ck_sn = ck_sn + ck_r6 - ck_f5
  let ck_sp = ck_sp + ck_f6 - ck_r6
  let ck_sn = ck_sn + ck_r7 - ck_f6
  let ck_sp = ck_sp + ck_f7 - ck_r7
  let ck_sn = ck_sn + ck_r8 - ck_f7
  let ck_sp = ck_sp + ck_f8 - ck_r8
  let ck_sn = ck_sn + ck_r9 - ck_f8
end
let ck_pwp = ck_sp / 8
let ck_pwn = ck_sn / 8
let ck1_duty_pct = 100 * ck_pwp / (ck_pwp + ck_pwn)
print ck1_duty_pct
meas tran cs_r1 when v(ck1)=$&vh rise=1 td=60n
meas tran cs_f1 when v(ck1)=$&vh fall=1 td=60n
meas tran cs_r2 when v(ck1)=$&vh rise=2 td=60n
meas tran cs_f2 when v(ck1)=$&vh fall=2 td=60n
meas tran cs_r3 when v(ck1)=$&vh rise=3 td=60n
meas tran cs_f3 when v(ck1)=$&vh fall=3 td=60n
meas tran cs_r4 when v(ck1)=$&vh rise=4 td=60n
meas tran cs_f4 when v(ck1)=$&vh fall=4 td=60n
meas tran cs_r5 when v(ck1)=$&vh rise=5 td=60n
meas tran cs_f5 when v(ck1)=$&vh fall=5 td=60n
meas tran cs_r6 when v(ck1)=$&vh rise=6 td=60n
meas tran cs_f6 when v(ck1)=$&vh fall=6 td=60n
meas tran cs_r7 when v(ck1)=$&vh rise=7 td=60n
meas tran cs_f7 when v(ck1)=$&vh fall=7 td=60n
meas tran cs_r8 when v(ck1)=$&vh rise=8 td=60n
meas tran cs_f8 when v(ck1)=$&vh fall=8 td=60n
meas tran cs_r9 when v(ck1)=$&vh rise=9 td=60n
meas tran cs_f9 when v(ck1)=$&vh fall=9 td=60n
meas tran cs_r10 when v(ck1)=$&vh rise=10 td=60n
meas tran cs_f10 when v(ck1)=$&vh fall=10 td=60n
let cs_sp = 0
let cs_sn = 0
if cs_f1 < cs_r1
  let cs_sp = cs_sp + cs_f2 - cs_r1
  let cs_sn = cs_sn + cs_r2 - cs_f2
  let cs_sp = cs_sp + cs_f3 - cs_r2
  let cs_sn = cs_sn + cs_r3 - cs_f3
  let cs_sp = cs_sp + cs_f4 - cs_r3
  let cs_sn = cs_sn + cs_r4 - cs_f4
  let cs_sp = cs_sp + cs_f5 - cs_r4
  let cs_sn = cs_sn + cs_r5 - cs_f5
  let cs_sp = cs_sp + cs_f6 - cs_r5
  let cs_sn = cs_sn + cs_r6 - cs_f6
  let cs_sp = cs_sp + cs_f7 - cs_r6
  let cs_sn = cs_sn + cs_r7 - cs_f7
  let cs_sp = cs_sp + cs_f8 - cs_r7
  let cs_sn = cs_sn + cs_r8 - cs_f8
  let cs_sp = cs_sp + cs_f9 - cs_r8
  let cs_sn = cs_sn + cs_r9 - cs_f9
else
  let cs_sp = cs_sp + cs_f1 - cs_r1
  let cs_sn = cs_sn + cs_r2 - cs_f1
  let cs_sp = cs_sp + cs_f2 - cs_r2
  let cs_sn = cs_sn + cs_r3 - cs_f2
  let cs_sp = cs_sp + cs_f3 - cs_r3
  let cs_sn = cs_sn + cs_r4 - cs_f3
  let cs_sp = cs_sp + cs_f4 - cs_r4
  let cs_sn = cs_sn + cs_r5 - cs_f4
  let cs_sp = cs_sp + cs_f5 - cs_r5
  let cs_sn = cs_sn + cs_r6 - cs_f5
  let cs_sp = cs_sp + cs_f6 - cs_r6
  let cs_sn = cs_sn + cs_r7 - cs_f6
  let cs_sp = cs_sp + cs_f7 - cs_r7
  let cs_sn = cs_sn + cs_r8 - cs_f7
  let cs_sp = cs_sp + cs_f8 - cs_r8
  let cs_sn = cs_sn + cs_r9 - cs_f8
end
let cs_pwp = cs_sp / 8
let cs_pwn = cs_sn / 8
let ck1_duty_se_pct = 100 * cs_pwp / (cs_pwp + cs_pwn)
print ck1_duty_se_pct
meas tran c_tr trig v(ck1) val=$&vlo rise=1 td=60n targ v(ck1) val=$&vhi rise=1 td=60n
meas tran c_tf trig v(ck1) val=$&vhi fall=1 td=60n targ v(ck1) val=$&vlo fall=1 td=60n
let ck1_edge_ps = 1e12 * max(c_tr, c_tf)
print ck1_edge_ps
* clock pair, far pads
meas tran cf_r1 when vcf=0 rise=1 td=60n
meas tran cf_f1 when vcf=0 fall=1 td=60n
meas tran cf_r2 when vcf=0 rise=2 td=60n
meas tran cf_f2 when vcf=0 fall=2 td=60n
meas tran cf_r3 when vcf=0 rise=3 td=60n
meas tran cf_f3 when vcf=0 fall=3 td=60n
meas tran cf_r4 when vcf=0 rise=4 td=60n
meas tran cf_f4 when vcf=0 fall=4 td=60n
meas tran cf_r5 when vcf=0 rise=5 td=60n
meas tran cf_f5 when vcf=0 fall=5 td=60n
meas tran cf_r6 when vcf=0 rise=6 td=60n
meas tran cf_f6 when vcf=0 fall=6 td=60n
meas tran cf_r7 when vcf=0 rise=7 td=60n
meas tran cf_f7 when vcf=0 fall=7 td=60n
meas tran cf_r8 when vcf=0 rise=8 td=60n
meas tran cf_f8 when vcf=0 fall=8 td=60n
meas tran cf_r9 when vcf=0 rise=9 td=60n
meas tran cf_f9 when vcf=0 fall=9 td=60n
meas tran cf_r10 when vcf=0 rise=10 td=60n
meas tran cf_f10 when vcf=0 fall=10 td=60n
let cf_sp = 0
let cf_sn = 0
if cf_f1 < cf_r1
  let cf_sp = cf_sp + cf_f2 - cf_r1
  let cf_sn = cf_sn + cf_r2 - cf_f2
  let cf_sp = cf_sp + cf_f3 - cf_r2
  let cf_sn = cf_sn + cf_r3 - cf_f3
  let cf_sp = cf_sp + cf_f4 - cf_r3
  let cf_sn = cf_sn + cf_r4 - cf_f4
  let cf_sp = cf_sp + cf_f5 - cf_r4
  let cf_sn = cf_sn + cf_r5 - cf_f5
  let cf_sp = cf_sp + cf_f6 - cf_r5
  let cf_sn = cf_sn + cf_r6 - cf_f6
  let cf_sp = cf_sp + cf_f7 - cf_r6
  let cf_sn = cf_sn + cf_r7 - cf_f7
  let cf_sp = cf_sp + cf_f8 - cf_r7
  let cf_sn = cf_sn + cf_r8 - cf_f8
  let cf_sp = cf_sp + cf_f9 - cf_r8
  let cf_sn = cf_sn + cf_r9 - cf_f9
else
  let cf_sp = cf_sp + cf_f1 - cf_r1
  let cf_sn = cf_sn + cf_r2 - cf_f1
  let cf_sp = cf_sp + cf_f2 - cf_r2
  let cf_sn = cf_sn + cf_r3 - cf_f2
  let cf_sp = cf_sp + cf_f3 - cf_r3
  let cf_sn = cf_sn + cf_r4 - cf_f3
  let cf_sp = cf_sp + cf_f4 - cf_r4
  let cf_sn = cf_sn + cf_r5 - cf_f4
  let cf_sp = cf_sp + cf_f5 - cf_r5
  let cf_sn = cf_sn + cf_r6 - cf_f5
  let cf_sp = cf_sp + cf_f6 - cf_r6
  let cf_sn = cf_sn + cf_r7 - cf_f6
  let cf_sp = cf_sp + cf_f7 - cf_r7
  let cf_sn = cf_sn + cf_r8 - cf_f7
  let cf_sp = cf_sp + cf_f8 - cf_r8
  let cf_sn = cf_sn + cf_r9 - cf_f8
end
let cf_pwp = cf_sp / 8
let cf_pwn = cf_sn / 8
let clk_far_duty_pct = 100 * cf_pwp / (cf_pwp + cf_pwn)
meas tran clk_far_pp pp vcf from=60n to=70n
let clk_far_mvpp = 1000 * clk_far_pp
print clk_far_duty_pct clk_far_mvpp
* supply currents
meas tran a_clk avg i(Vclk) from=9n to=69n
meas tran a_div avg i(Vdiv) from=9n to=69n
meas tran a_ser avg i(Vser) from=9n to=69n
meas tran a_drd avg i(Vdrd) from=9n to=69n
meas tran a_drc avg i(Vdrc) from=9n to=69n
meas tran a_pad avg i(Vpad) from=9n to=69n
let i_clkbuf_ua = -1e6 * a_clk
let i_div_ua = -1e6 * a_div
let i_ser8_ua = -1e6 * a_ser
let i_drv_data_ua = -1e6 * a_drd
let i_drv_clk_ua = -1e6 * a_drc
let i_pad_ua = -1e6 * a_pad
print i_clkbuf_ua i_div_ua i_ser8_ua i_drv_data_ua i_drv_clk_ua i_pad_ua
let p_tx_mw = 1e3 * v(vdd_ser)[0] * (i_clkbuf_ua + i_div_ua + i_ser8_ua + i_drv_data_ua + i_drv_clk_ua + i_pad_ua) * 1e-6
let e_tx_pj_per_bit = p_tx_mw * 1e-3 / 2e9 * 1e12
print p_tx_mw e_tx_pj_per_bit
.endc
.end
