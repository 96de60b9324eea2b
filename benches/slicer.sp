* ============================================================
* slicer.sp: slicer offset, trim search and trim reach
* ============================================================

Vdd vdd 0 {vdd}
Iref vdd iref dc 20u

* differential input
Vcm ncm 0 {vdd/2}
Vdp sp ncm dc 0
Vdn ncm sm dc 0
Rsp sp inp 200
Rsm sm inn 200
Cw_inp inp 0 4.5f
Cw_inn inn 0 4.5f

* clock
Vck cks 0 pulse(0 {vdd} 0.3n 40p 40p 0.46n 1n)
Rck cks clk 100
Cw_clk clk 0 7.5f

* trim code
Vt0 c0 0 dc 0
Vt1 c1 0 dc 0
Vt2 c2 0 dc 0
Vt3 c3 0 dc 0
Vt4 c4 0 dc 0
Vt5 c5 0 dc 0
Rt0 c0 t0 1k
Rt1 c1 t1 1k
Rt2 c2 t2 1k
Rt3 c3 t3 1k
Rt4 c4 t4 1k
Rt5 c5 t5 1k

* device under test
Xsl inp inn clk trp trn q qb vdd 0 slicer
Xtd iref t0 t1 t2 t3 t4 t5 trp trn vdd 0 trim_dac

* des2to8's first flip-flop, from its schematic
.include $ROOT/spice/dffr.sp

* next stage: des2to8's fe0 on clk_sb through its clock buffer, qb unloaded as in the lane
Vckb cksbs 0 pulse({vdd} 0 0.3n 40p 40p 0.46n 1n)
Rckb cksbs clkb 100
Cw_clkb clkb 0 7.5f
Xcb1n cksbn clkb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcb1p cksbn clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcb2n cksb cksbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb2p cksb cksbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_cksb cksb 0 6f
Xfe0 q cksb vdd e0 e0b vdd 0 dffr
Cw_q q 0 4.5f
Cw_e0 e0 0 1.5f

.control
set num_threads=1
let vddv = @vdd[dc]
let unclear = 0
let rng = 0.2
let nbis = 11
* Two cycles on the same input, and q read after the second fall while the latch holds the
* second decision, so that trp, trn and the trim DAC enter it from a decision's swing.
let tstop = 2.25e-9

* thresholds by code
let thr = vector(64)
let known = vector(64)*0

* code search by sign at zero input
let code = 0
let bitw = 32
while bitw >= 1
  let ctry = code + bitw
  let cc = ctry
  let kb = 0
  while kb < 6
    let bv = floor(cc/2^kb) - 2*floor(cc/2^(kb+1))
    let vb = bv*vddv
    if kb = 0
      alter vt0 dc = $&vb
    end
    if kb = 1
      alter vt1 dc = $&vb
    end
    if kb = 2
      alter vt2 dc = $&vb
    end
    if kb = 3
      alter vt3 dc = $&vb
    end
    if kb = 4
      alter vt4 dc = $&vb
    end
    if kb = 5
      alter vt5 dc = $&vb
    end
    let kb = kb + 1
  end
  alter vdp dc = 0
  alter vdn dc = 0
  tran 10p $&tstop
  let qv = v(q)[length(v(q))-1]
  if abs(qv - vddv/2) < 0.2*vddv
    let unclear = unclear + 1
  end
  if qv > vddv/2
    let code = ctry
  end
  destroy all
  let bitw = floor(bitw/2)
end
let found = code

* thresholds by bisection
let clist = vector(6)
let clist[0] = 32
let clist[1] = 0
let clist[2] = 63
let clist[3] = found - 1
let clist[4] = found
let clist[5] = found + 1
let ic = 0
while ic < 6
  let cc = clist[ic]
  if cc < 0
    let cc = 0
  end
  if cc > 63
    let cc = 63
  end
  if known[cc] = 0
    let kb = 0
    while kb < 6
      let bv = floor(cc/2^kb) - 2*floor(cc/2^(kb+1))
      let vb = bv*vddv
      if kb = 0
        alter vt0 dc = $&vb
      end
      if kb = 1
        alter vt1 dc = $&vb
      end
      if kb = 2
        alter vt2 dc = $&vb
      end
      if kb = 3
        alter vt3 dc = $&vb
      end
      if kb = 4
        alter vt4 dc = $&vb
      end
      if kb = 5
        alter vt5 dc = $&vb
      end
      let kb = kb + 1
    end
    let lo = -rng
    let hi = rng
    let ib = 0
    while ib < nbis
      let mid = (lo + hi)/2
      let hm = mid/2
      alter vdp dc = $&hm
      alter vdn dc = $&hm
      tran 10p $&tstop
      let qv = v(q)[length(v(q))-1]
      if abs(qv - vddv/2) < 0.2*vddv
        let unclear = unclear + 1
      end
      if qv > vddv/2
        let hi = mid
      else
        let lo = mid
      end
      destroy all
      let ib = ib + 1
    end
    let thr[cc] = (lo + hi)/2
    let known[cc] = 1
  end
  let ic = ic + 1
end

* smallest threshold near the code found
let best = found
let cm = found - 1
if cm >= 0
  if abs(thr[cm]) < abs(thr[best])
    let best = cm
  end
end
let cp = found + 1
if cp <= 63
  if abs(thr[cp]) < abs(thr[best])
    let best = cp
  end
end

let raw_offset_mv = thr[32]*1000
let trim_code = best
let trimmed_offset_mv = abs(thr[best])*1000
let thr_code0_mv = thr[0]*1000
let thr_code63_mv = thr[63]*1000
let up_mv = (thr[63] - thr[32])*1000
let dn_mv = (thr[32] - thr[0])*1000
let trim_range_mv = up_mv
if dn_mv < up_mv
  let trim_range_mv = dn_mv
end
let lsb_mv = (thr[63] - thr[0])*1000/63
let thr_res_mv = 2*rng*1000/2^nbis
let unclear_decisions = unclear
print raw_offset_mv
print trim_code
print trimmed_offset_mv
print trim_range_mv
print lsb_mv
print thr_code0_mv
print thr_code63_mv
print thr_res_mv
print unclear_decisions
rusage totcputime
.endc

.end
