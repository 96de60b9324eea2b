* ============================================================
* clkamp_dcd.sp: clock amplifier duty error under mismatch
* ============================================================

* k_src is the source's amplitude over the pad's
.param f0=1e9
.param k_src=2.61
.param vsa={0.18*k_src/4}

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}

* copy A, 180 mVppd at the pads
Vpa spa 0 dc {vdd/2} sin({vdd/2} {vsa} {f0} 0 0 0)
Vna sna 0 dc {vdd/2} sin({vdd/2} {-vsa} {f0} 0 0 0)
Rspa spa pada 1k
Rsna sna padna 1k
XCpa pada 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XCna padna 0 sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66
XTa pada padna vcma vdd 0 rx_term
Iira vdda ira 20u
XAa pada padna ira cka ckba vdda 0 clk_amp
XL1na la1 cka 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1pa la1 cka vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2na la2 la1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2pa la2 la1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3na lb1 ckba 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3pa lb1 ckba vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4na lb2 lb1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4pa lb2 lb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran 1p 25.5n 0 1p

.control
run
meas tran vdd_v find v(vdd) at=1n
let half = vdd_v/2
* copy A
let a_vdi = v(pada)-v(padna)
meas tran a_r1 when v(cka)=half rise=1 td=20n
meas tran a_r2 when v(cka)=half rise=2 td=20n
meas tran a_r3 when v(cka)=half rise=3 td=20n
meas tran a_r4 when v(cka)=half rise=4 td=20n
meas tran a_r5 when v(cka)=half rise=5 td=20n
meas tran a_f1 when v(cka)=half fall=1 td=20n
meas tran a_f2 when v(cka)=half fall=2 td=20n
meas tran a_f3 when v(cka)=half fall=3 td=20n
meas tran a_f4 when v(cka)=half fall=4 td=20n
meas tran a_ir1 when a_vdi=0 rise=1 td=20n
meas tran a_if1 when a_vdi=0 fall=1 td=20n
meas tran a_ir2 when a_vdi=0 rise=2 td=20n
meas tran a_if2 when a_vdi=0 fall=2 td=20n
meas tran a_ir3 when a_vdi=0 rise=3 td=20n
meas tran a_if3 when a_vdi=0 fall=3 td=20n
meas tran a_ir4 when a_vdi=0 rise=4 td=20n
meas tran a_if4 when a_vdi=0 fall=4 td=20n
meas tran a_pi pp a_vdi from=20n to=24n
meas tran a_lo min v(cka) from=20n to=24n
meas tran a_hi max v(cka) from=20n to=24n
meas tran a_ia avg i(vdda) from=20n to=24n
let a_per = (a_r5 - a_r1)/4
let a_hs = 0
let a_ds = 0
let a_dr = 0
let a_t = a_f1 - a_r1
let a_hs = a_hs + a_t - a_per*floor(a_t/a_per)
let a_t = a_r1 - a_ir1
let a_dr = a_dr + a_t - a_per*floor(a_t/a_per)
let a_t = a_f1 - a_if1
let a_ds = a_ds + a_t - a_per*floor(a_t/a_per)
let a_t = a_f2 - a_r2
let a_hs = a_hs + a_t - a_per*floor(a_t/a_per)
let a_t = a_r2 - a_ir2
let a_dr = a_dr + a_t - a_per*floor(a_t/a_per)
let a_t = a_f2 - a_if2
let a_ds = a_ds + a_t - a_per*floor(a_t/a_per)
let a_t = a_f3 - a_r3
let a_hs = a_hs + a_t - a_per*floor(a_t/a_per)
let a_t = a_r3 - a_ir3
let a_dr = a_dr + a_t - a_per*floor(a_t/a_per)
let a_t = a_f3 - a_if3
let a_ds = a_ds + a_t - a_per*floor(a_t/a_per)
let a_t = a_f4 - a_r4
let a_hs = a_hs + a_t - a_per*floor(a_t/a_per)
let a_t = a_r4 - a_ir4
let a_dr = a_dr + a_t - a_per*floor(a_t/a_per)
let a_t = a_f4 - a_if4
let a_ds = a_ds + a_t - a_per*floor(a_t/a_per)
let a_hi_t = a_hs/4
let a_lo_t = a_per - a_hi_t
* copy A, ckba: rises as the input falls
meas tran b_r1 when v(ckba)=half rise=1 td=20n
meas tran b_r2 when v(ckba)=half rise=2 td=20n
meas tran b_r3 when v(ckba)=half rise=3 td=20n
meas tran b_r4 when v(ckba)=half rise=4 td=20n
meas tran b_f1 when v(ckba)=half fall=1 td=20n
meas tran b_f2 when v(ckba)=half fall=2 td=20n
meas tran b_f3 when v(ckba)=half fall=3 td=20n
meas tran b_f4 when v(ckba)=half fall=4 td=20n
let b_hs = 0
let b_ds = 0
let b_dr = 0
let b_ph = 0
let b_t = b_f1 - b_r1
let b_hs = b_hs + b_t - a_per*floor(b_t/a_per)
let b_t = b_r1 - a_if1
let b_dr = b_dr + b_t - a_per*floor(b_t/a_per)
let b_t = b_f1 - a_ir1
let b_ds = b_ds + b_t - a_per*floor(b_t/a_per)
let b_t = b_r1 - a_r1
let b_ph = b_ph + b_t - a_per*floor(b_t/a_per)
let b_t = b_f2 - b_r2
let b_hs = b_hs + b_t - a_per*floor(b_t/a_per)
let b_t = b_r2 - a_if2
let b_dr = b_dr + b_t - a_per*floor(b_t/a_per)
let b_t = b_f2 - a_ir2
let b_ds = b_ds + b_t - a_per*floor(b_t/a_per)
let b_t = b_r2 - a_r2
let b_ph = b_ph + b_t - a_per*floor(b_t/a_per)
let b_t = b_f3 - b_r3
let b_hs = b_hs + b_t - a_per*floor(b_t/a_per)
let b_t = b_r3 - a_if3
let b_dr = b_dr + b_t - a_per*floor(b_t/a_per)
let b_t = b_f3 - a_ir3
let b_ds = b_ds + b_t - a_per*floor(b_t/a_per)
let b_t = b_r3 - a_r3
let b_ph = b_ph + b_t - a_per*floor(b_t/a_per)
let b_t = b_f4 - b_r4
let b_hs = b_hs + b_t - a_per*floor(b_t/a_per)
let b_t = b_r4 - a_if4
let b_dr = b_dr + b_t - a_per*floor(b_t/a_per)
let b_t = b_f4 - a_ir4
let b_ds = b_ds + b_t - a_per*floor(b_t/a_per)
let b_t = b_r4 - a_r4
let b_ph = b_ph + b_t - a_per*floor(b_t/a_per)
let b_hi_t = b_hs/4
let b_lo_t = a_per - b_hi_t
* ck's figures; dcd_ps is the worse of ck's and ckb's own duty errors
let delay_ps = 1e12*(a_dr + a_ds)/(2*4)
let delay_rise_ps = 1e12*a_dr/4
let delay_fall_ps = 1e12*a_ds/4
let duty_pct = 100*a_hi_t/a_per
let dcd_ck_ps = 1e12*abs(a_hi_t - a_lo_t)/2
let ckb_delay_ps = 1e12*(b_dr + b_ds)/(2*4)
let ckb_duty_pct = 100*b_hi_t/a_per
let dcd_ckb_ps = 1e12*abs(b_hi_t - b_lo_t)/2
let dcd_ps = max(dcd_ck_ps, dcd_ckb_ps)
* ckb's rise after ck's, less half a period
let ckb_skew_ps = 1e12*(b_ph/4 - a_per/2)
let power_uw = -1e6*vdd_v*a_ia
let vppd_pad_mv = 1000*a_pi
let ck_low_mv = 1000*a_lo
let ck_high_mv = 1000*a_hi
let ck_swing_mv = ck_high_mv - ck_low_mv
let period_ps = 1e12*a_per
* ck rises in 14 to 24 ns, ten when live
let a_up = v(cka) gt half
let a_win = (time gt 14e-9) * (time lt 24e-9)
let a_n = length(a_up)
let a_step = (a_up[1,a_n-1] gt a_up[0,a_n-2]) * a_win[1,a_n-1]
let ck_rises = mean(a_step) * length(a_step)
* figures
print dcd_ps duty_pct delay_ps power_uw ck_swing_mv ck_rises
print dcd_ck_ps dcd_ckb_ps ckb_duty_pct ckb_delay_ps ckb_skew_ps
.endc
.end
