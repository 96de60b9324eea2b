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
let qv = 0

* threshold grid: cells of the full bisection over +-rng
let ncell = 2^nbis
let cell = 2*rng/ncell
let guard = 8
let failed = 0
let doubt = 0

* thresholds by code, decisions at zero input from the search
let thr = vector(64)
let known = vector(64)*0
let zdec = vector(64)*0 - 1

* code search by sign at zero input
let code = 0
let bitw = 32
alter vdp dc = 0
alter vdn dc = 0
while bitw >= 1
  let cc = code + bitw
  let b0 = vddv*(cc - 2*floor(cc/2))
  let b1 = vddv*(floor(cc/2) - 2*floor(cc/4))
  let b2 = vddv*(floor(cc/4) - 2*floor(cc/8))
  let b3 = vddv*(floor(cc/8) - 2*floor(cc/16))
  let b4 = vddv*(floor(cc/16) - 2*floor(cc/32))
  let b5 = vddv*(floor(cc/32) - 2*floor(cc/64))
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vt4 dc = $&b4
  alter vt5 dc = $&b5
  tran 10p $&tstop
  let const.qv[0] = v(q)[length(v(q))-1]
  destroy all
  if abs(qv - vddv/2) < 0.2*vddv
    let unclear = unclear + 1
  end
  let zdec[cc] = qv gt vddv/2
  if qv > vddv/2
    let code = cc
  end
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
let cj = vector(128)
let cd = vector(128)
let ic = 0
while ic < 6
  let cc = clist[ic]
  if cc < 0
    let cc = 0
  end
  if cc > 63
    let cc = 63
  end
  if (known[cc] < 0.5)*(failed < 0.5) > 0.5
    let b0 = vddv*(cc - 2*floor(cc/2))
    let b1 = vddv*(floor(cc/2) - 2*floor(cc/4))
    let b2 = vddv*(floor(cc/4) - 2*floor(cc/8))
    let b3 = vddv*(floor(cc/8) - 2*floor(cc/16))
    let b4 = vddv*(floor(cc/16) - 2*floor(cc/32))
    let b5 = vddv*(floor(cc/32) - 2*floor(cc/64))
    alter vt0 dc = $&b0
    alter vt1 dc = $&b1
    alter vt2 dc = $&b2
    alter vt3 dc = $&b3
    alter vt4 dc = $&b4
    alter vt5 dc = $&b5

    * Where the threshold is expected (V): the search's sign for the codes around zero, the raw
    * offset less or plus the reach of earlier runs for the ends.
    let plo = -6.25e-3
    let phi = 0
    if zdec[cc] = 0
      let plo = 0
      let phi = 6.25e-3
    end
    if ic = 0
      let plo = 4*plo
      let phi = 4*phi
    end
    if ic = 1
      let plo = thr[32] - 0.09
      let phi = thr[32] - 0.055
    end
    if ic = 2
      let dn = thr[32] - thr[0]
      let plo = thr[32] + 0.955*dn - 0.05*abs(dn) - 1e-3
      let phi = thr[32] + 0.955*dn + 0.05*abs(dn) + 1e-3
    end

    * The bisection starts from the smallest cell of the full one that holds that range, so it
    * steps through the same inputs near the threshold as the full one.
    let jlo = (plo + rng)/cell + 0.25
    let jhi = (phi + rng)/cell - 0.25
    if jlo < 0
      let jlo = 0
    end
    if jhi > ncell - 0.25
      let jhi = ncell - 0.25
    end
    if jhi < jlo
      let jhi = jlo
    end
    let w = 1
    while abs(floor(jlo/w) - floor(jhi/w)) > 0.5
      let w = 2*w
    end
    let jl = floor(jlo/w)*w
    let jh = jl + w
    if doubt > 0.5
      let jl = 0
      let jh = ncell
    end

    * decisions known for this code
    let cn = 0
    if zdec[cc] > -0.5
      let cj[0] = ncell/2
      let cd[0] = zdec[cc]
      let cn = 1
    end

    * A result within guard cells of an end of the cell holds only if that end decides as
    * assumed. Where it does not, this code and every later one bisect the full range, the known
    * decisions reused, since an expected range has proved wrong. A result in the first or last
    * cell of the full range fails, since nothing bounds it.
    let a = jl
    let b = jh
    let lo_ok = 0
    let hi_ok = 0
    let phase = 0

    * Code 32's far end is checked first, so that a raw offset beyond it (a fault) costs one run
    * before the full bisection instead of a bisection of the wrong cell.
    if ic = 0
      let phase = 2
      if zdec[cc] > 0.5
        let phase = 1
      end
    end
    while phase < 3
      let jq = -1
      if phase = 0
        if b - a > 1.5
          let jq = (a + b)/2
        else
          let phase = 3
          if (a < 0.5) + (b > ncell - 0.5) > 0.5
            let failed = 1
          else
            if (a - jl < guard)*(jl > 0.5)*(lo_ok < 0.5) > 0.5
              let phase = 1
            else
              if (jh - b < guard)*(jh < ncell - 0.5)*(hi_ok < 0.5) > 0.5
                let phase = 2
              end
            end
          end
        end
      end
      if phase = 1
        let jq = jl
      end
      if phase = 2
        let jq = jh
      end
      if jq > -0.5
        * decision at jq, known or run
        let dq = -1
        let i = 0
        while i < cn
          if abs(cj[i] - jq) < 0.5
            let dq = cd[i]
          end
          let i = i + 1
        end
        if dq < -0.5
          let hm = (jq*cell - rng)/2
          alter vdp dc = $&hm
          alter vdn dc = $&hm
          tran 10p $&tstop
          let const.qv[0] = v(q)[length(v(q))-1]
          destroy all
          if abs(qv - vddv/2) < 0.2*vddv
            let unclear = unclear + 1
          end
          let dq = qv gt vddv/2
          let cj[cn] = jq
          let cd[cn] = dq
          let cn = cn + 1
        end
        let was = phase
        let grown = 0
        if was = 0
          if dq > 0.5
            let b = jq
          else
            let a = jq
          end
        end
        if was = 1
          let phase = 0
          if dq < 0.5
            let lo_ok = 1
          else
            let jl = 0
            let jh = ncell
            let grown = 1
            let doubt = 1
          end
        end
        if was = 2
          let phase = 0
          if dq > 0.5
            let hi_ok = 1
          else
            let jl = 0
            let jh = ncell
            let grown = 1
            let doubt = 1
          end
        end
        if grown = 1
          let a = jl
          let b = jh
          let lo_ok = 0
          let hi_ok = 0
        end
      end
    end
    let thr[cc] = -rng + (a + 0.5)*cell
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
if failed > 0.5
  echo raw_offset_mv = failed
  echo trim_code = failed
  echo trimmed_offset_mv = failed
  echo trim_range_mv = failed
  echo lsb_mv = failed
  echo thr_code0_mv = failed
  echo thr_code63_mv = failed
else
  print raw_offset_mv
  print trim_code
  print trimmed_offset_mv
  print trim_range_mv
  print lsb_mv
  print thr_code0_mv
  print thr_code63_mv
end
print thr_res_mv
print unclear_decisions
rusage totcputime
.endc

.end
