* ============================================================
* delay.sp: delay line and clock buffer at every code
* ============================================================

Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}

* clock source, clk_amp's output stage
Vp sp 0 pulse(0 {vdd} 0.3n 30p 30p 470p 1n 2)
Vn sn 0 pulse({vdd} 0 0.3n 30p 30p 470p 1n 2)
XS1n ckb sp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1p ckb sp vdd vdd sky130_fd_pr__pfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
XS2n ck sn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2p ck sn vdd vdd sky130_fd_pr__pfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
XS3n ckb ck 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XS4n ck ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
Cw_ck ck 0 7.5f
Cw_ckb ckb 0 7.5f

* code lines through 1 kohm
Vb0 s0 0 pwl(0 0 50p 0 100p 0)
Vb1 s1 0 pwl(0 0 50p 0 100p 0)
Vb2 s2 0 pwl(0 0 50p 0 100p 0)
Vb3 s3 0 pwl(0 0 50p 0 100p 0)
Vb4 s4 0 pwl(0 0 50p 0 100p 0)
Vb5 s5 0 pwl(0 0 50p 0 100p 0)
Vb6 s6 0 pwl(0 0 50p 0 100p 0)
Rb0 s0 dl0 1k
Rb1 s1 dl1 1k
Rb2 s2 dl2 1k
Rb3 s3 dl3 1k
Rb4 s4 dl4 1k
Rb5 s5 dl5 1k
Rb6 s6 dl6 1k

* device under test
Xdl ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdut 0 dline
Xrb ckd ckdb clk_s clk_sb vdut 0 rx_clkbuf

* slicer and des2to8 clock loads
XLs1n ls1 clk_s 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLs1p ls1 clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XLs2n ls2 clk_s 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XLs2p ls2 clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCs1 ls1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCs2 ls2 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XLb1n lb1 clk_sb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLb1p lb1 clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XLb2n lb2 clk_sb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XLb2p lb2 clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCb1 lb1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCb2 lb2 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

.option trtol=1
.save v(ck) v(ckb) v(clk_s) v(clk_sb) v(vdd) i(vdut)
.tran 20p 12n

.control
* Results live in the const plot, made before any analysis and filled by index, so that they
* outlast the plot of each run, which is destroyed.
let vv = 0
let tstp = 12e-9
let tfall = 0
let dr = vector(128)
let df = vector(128)
let er = vector(128)
let ef = vector(128)
* supply value
op
let const.vv[0] = v(vdd)
destroy
let half = vv/2
let lo20 = 0.2*vv
let hi80 = 0.8*vv

* sweep from code 127 down, code 127 with the long stop
let n = 0
while n le 127
  let c = 127 - n
  let b0 = vv*(c - 2*floor(c/2))
  let b1 = vv*(floor(c/2) - 2*floor(c/4))
  let b2 = vv*(floor(c/4) - 2*floor(c/8))
  let b3 = vv*(floor(c/8) - 2*floor(c/16))
  let b4 = vv*(floor(c/16) - 2*floor(c/32))
  let b5 = vv*(floor(c/32) - 2*floor(c/64))
  let b6 = vv*(floor(c/64) - 2*floor(c/128))
  alter vb0 pwl = [ 0 0 50p 0 100p $&b0 ]
  alter vb1 pwl = [ 0 0 50p 0 100p $&b1 ]
  alter vb2 pwl = [ 0 0 50p 0 100p $&b2 ]
  alter vb3 pwl = [ 0 0 50p 0 100p $&b3 ]
  alter vb4 pwl = [ 0 0 50p 0 100p $&b4 ]
  alter vb5 pwl = [ 0 0 50p 0 100p $&b5 ]
  alter vb6 pwl = [ 0 0 50p 0 100p $&b6 ]
  * Every other run stops 0.15 ns after the second falling edge of the code with c's lowest
  * clear bit set would leave the line, since that code's switches include c's.
  let ts = const.tstp
  if n gt 0
    let bw = 1
    while floor(c/bw) - 2*floor(c/(2*bw)) gt 0.5
      let bw = 2*bw
    end
    let sup = c + bw
    let ts = tfall + 1e-12*max(df[sup], er[sup]) + 0.15e-9
  end
  tran 20p $&ts
  let vdi = v(ck) - v(ckb)
  meas tran w_ir when vdi=0 rise=2
  meas tran w_if when vdi=0 fall=2
  meas tran w_sr when v(clk_s)=half rise=2
  meas tran w_sf when v(clk_s)=half fall=2
  meas tran w_br when v(clk_sb)=half rise=2
  meas tran w_bf when v(clk_sb)=half fall=2
  let const.dr[c] = 1e12*(w_sr - w_ir)
  let const.df[c] = 1e12*(w_sf - w_if)
  let const.er[c] = 1e12*(w_br - w_if)
  let const.ef[c] = 1e12*(w_bf - w_ir)
  if n eq 0
    let const.tfall[0] = w_if
  end
  destroy
  let n = n + 1
end

* sweep figures
let dmean = (dr + df)/2
let sr = dr[1,127] - dr[0,126]
let sf = df[1,127] - df[0,126]
let range_ps = dmean[127] - dmean[0]
let max_step_ps = vecmax(abs(sr))
let mx2 = vecmax(abs(sf))
if mx2 gt max_step_ps
  let max_step_ps = mx2
end
let min_step_ps = vecmin(sr)
let mn2 = vecmin(sf)
if mn2 lt min_step_ps
  let min_step_ps = mn2
end
let dcd_added_ps = vecmax(abs(er - dr))
let dcd_se_ps = vecmax(abs(dr - df))
let phase_skew_ps = vecmax(abs(ef - dr))
let sk2 = vecmax(abs(er - df))
if sk2 gt phase_skew_ps
  let phase_skew_ps = sk2
end
let delay0_ps = dmean[0]
let delay127_ps = dmean[127]

* short table against the full one
let ssum = vector(128)
let qsum = vector(128)
let k = 0
while k lt 128
  let s = 0
  let q = 0
  let bw = 1
  while bw lt 128
    let bv = floor(k/bw) - 2*floor(k/(2*bw))
    if bv gt 0.5
      let wi = dmean[bw] - dmean[0]
      let s = s + wi
      let q = q + wi*wi
    end
    let bw = 2*bw
  end
  let ssum[k] = s
  let qsum[k] = q
  let k = k + 1
end
* gamma and gamma2 through codes 63 and 127
let a11 = ssum[63]*ssum[63] - qsum[63]
let a12 = a11*ssum[63]
let a21 = ssum[127]*ssum[127] - qsum[127]
let a22 = a21*ssum[127]
let y1 = dmean[63] - dmean[0] - ssum[63]
let y2 = dmean[127] - dmean[0] - ssum[127]
let det = a11*a22 - a12*a21
let gamma = (y1*a22 - a12*y2)/det
let gamma2 = (a11*y2 - a21*y1)/det
let step_mean = range_ps/127
let dshort = dmean[0] + ssum + (ssum*ssum - qsum)*(gamma + gamma2*ssum)
let sum_err_steps = vecmax(abs(dmean - dshort))/step_mean
echo "# dline + rx_clkbuf delay at each code (ps): code delay_ps d_r d_f e_r e_f" > delay_table.txt
let k = 0
while k lt 128
  let t1 = dmean[k]
  let t2 = dr[k]
  let t3 = df[k]
  let t4 = er[k]
  let t5 = ef[k]
  echo $&k $&t1 $&t2 $&t3 $&t4 $&t5 >> delay_table.txt
  let k = k + 1
end
echo range_ps = $&range_ps
echo max_step_ps = $&max_step_ps
echo min_step_ps = $&min_step_ps
echo dcd_added_ps = $&dcd_added_ps
echo dcd_se_ps = $&dcd_se_ps
echo phase_skew_ps = $&phase_skew_ps
echo delay0_ps = $&delay0_ps
echo delay127_ps = $&delay127_ps
echo sum_err_steps = $&sum_err_steps

* glitch case, clock running
alter vp pulse = [ 0 $&vv 0.3n 30p 30p 470p 1n 60 ]
alter vn pulse = [ $&vv 0 0.3n 30p 30p 470p 1n 60 ]
* all bits at once
alter vb0 pwl = [ 0 0 8n 0 8.05n $&vv 16n $&vv 16.05n 0 24n 0 24.05n $&vv 32n $&vv 32.05n 0 40n 0 40.05n $&vv ]
alter vb1 pwl = [ 0 0 8n 0 8.05n $&vv 16n $&vv 16.05n 0 24n 0 24.05n $&vv 32n $&vv 32.05n 0 40n 0 40.05n $&vv ]
alter vb2 pwl = [ 0 0 8n 0 8.05n $&vv 16n $&vv 16.05n 0 24n 0 24.05n $&vv 32n $&vv 32.05n 0 40n 0 40.05n $&vv ]
alter vb3 pwl = [ 0 0 8n 0 8.05n $&vv 16n $&vv 16.05n 0 24n 0 24.05n $&vv 32n $&vv 32.05n 0 40n 0 40.05n $&vv ]
alter vb4 pwl = [ 0 0 8n 0 8.05n $&vv 16n $&vv 16.05n 0 24n 0 24.05n $&vv 32n $&vv 32.05n 0 40n 0 40.05n $&vv ]
alter vb5 pwl = [ 0 0 8n 0 8.05n $&vv 16n $&vv 16.05n 0 24n 0 24.05n $&vv 32n $&vv 32.05n 0 40n 0 40.05n $&vv ]
alter vb6 pwl = [ 0 0 8n 0 8.05n $&vv 16n $&vv 16.05n 0 32n 0 32.05n $&vv 40n $&vv 40.05n 0 ]
tran 20p 48n
let vdi = v(ck) - v(ckb)
meas tran g_t0r when vdi=0 rise=1
meas tran g_t0f when vdi=0 fall=1
meas tran g_i0 avg i(vdut) from=5n to=7n
meas tran g_i127 avg i(vdut) from=13n to=15n
meas tran g_i63 avg i(vdut) from=29n to=31n
meas tran g_i64 avg i(vdut) from=37n to=39n
let power_c0_mw = -1e3*vv*g_i0
let power_c127_mw = -1e3*vv*g_i127
let power_c63_mw = -1e3*vv*g_i63
let power_c64_mw = -1e3*vv*g_i64

* stretch codes, ends and boundaries
let gc = vector(6)
let gc[0] = 0
let gc[1] = 127
let gc[2] = 0
let gc[3] = 63
let gc[4] = 64
let gc[5] = 63
let gtime = vector(6)
let gtime[0] = 8n
let gtime[1] = 16n
let gtime[2] = 24n
let gtime[3] = 32n
let gtime[4] = 40n
let gtime[5] = 48n
let wb = vector(6)
let er_r = vector(6)
let er_f = vector(6)
let i = 0
while i lt 6
  let cc = gc[i]
  let ddr = 1e-12*const.dr[cc]
  let ddf = 1e-12*const.df[cc]
  let kk = floor((gtime[i] - 0.1e-9 - g_t0r - ddr)/1e-9 - 0.25)
  let wb[i] = g_t0r + ddr + (kk + 0.25)*1e-9
  let er_r[i] = floor((wb[i] - g_t0r - ddr)/1e-9) + 1
  let er_f[i] = floor((wb[i] - g_t0f - ddf)/1e-9) + 1
  let i = i + 1
end
* crossings of clk_s and clk_sb
let np = length(time)
let n1 = np - 1
let n2 = np - 2
let tm = time[1,$&n1]
let sh = v(clk_s) gt half
let s_up = (sh[1,$&n1] - sh[0,$&n2]) gt 0.5
let s_dn = (sh[0,$&n2] - sh[1,$&n1]) gt 0.5
let glitch_extra_edges = 0
let i = 1
while i lt 6
  let wa = wb[i-1]
  let wz = wb[i]
  let win = (tm gt wa) * (tm le wz)
  let seen_r = mean(s_up*win)*length(win)
  let seen_f = mean(s_dn*win)*length(win)
  let exp_r = er_r[i] - er_r[i-1]
  let exp_f = er_f[i] - er_f[i-1]
  let glitch_extra_edges = glitch_extra_edges + abs(seen_r - exp_r) + abs(seen_f - exp_f)
  let i = i + 1
end
let wa = wb[0]
let wz = wb[5]
let win = (tm gt wa) * (tm le wz)
let glitch_runts = 0
let a20 = v(clk_s) gt lo20
let a80 = v(clk_s) gt hi80
let u20 = (a20[1,$&n1] - a20[0,$&n2]) gt 0.5
let u80 = (a80[1,$&n1] - a80[0,$&n2]) gt 0.5
let d20 = (a20[0,$&n2] - a20[1,$&n1]) gt 0.5
let d80 = (a80[0,$&n2] - a80[1,$&n1]) gt 0.5
let glitch_runts = glitch_runts + abs(mean((u20 - u80)*win)*length(win)) + abs(mean((d80 - d20)*win)*length(win))
let a20 = v(clk_sb) gt lo20
let a80 = v(clk_sb) gt hi80
let u20 = (a20[1,$&n1] - a20[0,$&n2]) gt 0.5
let u80 = (a80[1,$&n1] - a80[0,$&n2]) gt 0.5
let d20 = (a20[0,$&n2] - a20[1,$&n1]) gt 0.5
let d80 = (a80[0,$&n2] - a80[1,$&n1]) gt 0.5
let glitch_runts = glitch_runts + abs(mean((u20 - u80)*win)*length(win)) + abs(mean((d80 - d20)*win)*length(win))

echo glitch_runts = $&glitch_runts
echo glitch_extra_edges = $&glitch_extra_edges
echo power_c0_mw = $&power_c0_mw
echo power_c63_mw = $&power_c63_mw
echo power_c64_mw = $&power_c64_mw
echo power_c127_mw = $&power_c127_mw
.endc
.end
