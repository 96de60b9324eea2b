* ============================================================
* ckb_skew.sp: spacing of clk_s and clk_sb at code 64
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

* code 64 through 1 kohm
* The code is stepped in before the clock starts: from the operating point the switched
* capacitors hold charge that moves the first edges.
Vb0 s0 0 0
Vb1 s1 0 0
Vb2 s2 0 0
Vb3 s3 0 0
Vb4 s4 0 0
Vb5 s5 0 0
Vb6 s6 0 pwl(0 0 50p 0 100p {vdd})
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
.save v(ck) v(ckb) v(clk_s) v(clk_sb) v(vdd)
.tran 1p 6n 0 5p

.control
* A failed measure keeps the value set before it, so every edge starts at -1 and a clock that
* never reaches its second period prints failed.
let t_ir = -1
let t_ibr = -1
let t_sr = -1
let t_sf = -1
let t_br = -1
run
meas tran vdd_v find v(vdd) at=0.2n
let half = vdd_v/2

* second period
meas tran t_ir when v(ck)=half rise=2
meas tran t_sr when v(clk_s)=half rise=2
meas tran t_sf when v(clk_s)=half fall=2
if t_ir gt 0
  meas tran t_ibr when v(ckb)=half rise=1 td=$&t_ir
end
if t_sr gt 0
  meas tran t_br when v(clk_sb)=half rise=1 td=$&t_sr
end

* figures
if t_ir lt 0 or t_ibr lt 0 or t_sr lt 0 or t_sf lt 0 or t_br lt 0
  echo spacing_ps = failed
  echo cross_ps = failed
  echo source_spacing_ps = failed
else
  let spacing_ps = 1e12*(t_br - t_sr)
  let cross_ps = 1e12*(t_br - t_sf)
  let source_spacing_ps = 1e12*(t_ibr - t_ir)
  echo spacing_ps = $&spacing_ps
  echo cross_ps = $&cross_ps
  echo source_spacing_ps = $&source_spacing_ps
end
.endc
.end
