* ============================================================
* dffr.sp: flip-flop clock to q, setup and hold
* ============================================================

Vdd vdd 0 {vdd}

* data through 200 ohm with 40 ps edges, and slicer_e's 30 um of route
Vd ds 0 pwl(0 0 0.6n 0 0.64n {vdd})
Rd ds d 200
Cw_d d 0 4.5f

* reset released
Vrst rsts 0 {vdd}
Rrst rsts rst_n 1k

* clock, 1 GHz through 100 ohm and 50 um, then des2to8's clk_sb buffer
Vck cks 0 pulse(0 {vdd} 0.3n 40p 40p 0.46n 1n)
Rck cks clk 100
Cw_clk clk 0 7.5f
Xcb1n ckn clk 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcb1p ckn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcb2n ck ckn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb2p ck ckn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_ck ck 0 6f

* device under test: des2to8's fe0
Xdut d ck rst_n q qb vdd 0 dffr

* fa and fb on cksb: the inverter that ck drives in each
Xfan cka ck 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfap cka ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xfbn ckf ck 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xfbp ckf ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

* next stage: fe1's d pin and 10 um of route
* fe1 runs on cks, which falls as cksb rises, so its master is held open.
Xfe1 q 0 rst_n q1 q1b vdd 0 dffr
Cw_q q 0 1.5f

.control
set num_threads=1
let vddv = @vdd[dc]
let vh = vddv/2
let nbis = 9
let failed = 0

* source timing: the measured edge crosses 50 % at 1.32 ns, the next one after the stop
let tedge = 1.32e-9
let tpre = 1.25e-9
let tstop = 2.0e-9

* jobs: setup with d rising, then falling; hold with d rising, then falling after the edge
let tcq = vector(2)
let offset = vector(4)
let job = 0
while job < 4
  let dnew = vddv*((job - 2*floor(job/2)) lt 0.5)
  let dold = vddv - dnew
  let lo = -0.2e-9
  let hi = 0.7e-9
  let tdata = 0.4e-9
  if job gt 1.5
    let lo = -0.3e-9
    let hi = 0.3e-9
    let tdata = 0.8e-9
  end

  * q before and after the edge, and the direction of its change
  let qold = dold
  let qnew = dnew
  if job gt 1.5
    let qold = dnew
    let qnew = dold
  end
  let qrise = qnew gt vh

  * The pass end runs first, and for setup it is the reference. A bisection in which no step
  * fails has no bound below, so it fails.
  let nfail = 0
  let step = -1
  while step lt nbis
    let x = (lo + hi)/2
    if step eq -1
      let x = hi
    end
    if job lt 1.5
      let t1 = tedge - x - 20e-12
      let t2 = t1 + 40e-12
      alter vd pwl = [ 0 $&dold $&t1 $&dold $&t2 $&dnew ]
    else
      let t1 = tedge + x - 20e-12
      let t2 = t1 + 40e-12
      alter vd pwl = [ 0 $&dnew 0.6e-9 $&dnew 0.64e-9 $&dold $&t1 $&dold $&t2 $&dnew ]
    end
    tran 10p $&tstop
    meas tran m_ck when v(ck)=$&vh rise=1 td=1.0e-9
    meas tran m_d when v(d)=$&vh cross=1 td=$&tdata
    meas tran m_pre find v(q) at=$&tpre
    let qend = v(q)[length(v(q))-1]

    * a pass holds the old q before the edge and the new one, decided, at the end
    let held = abs(m_pre - qold) lt 0.3*vddv
    let took = abs(qend - qnew) lt 0.3*vddv
    let pass = 0
    if held*took gt 0.5
      if qrise gt 0.5
        meas tran m_q when v(q)=$&vh rise=1 td=$&tpre
      else
        meas tran m_q when v(q)=$&vh fall=1 td=$&tpre
      end
      let delay = m_q - m_ck
      let pass = 1
      if (step eq -1)*(job lt 1.5) gt 0.5
        let tcq[job] = delay
      else
        let ref = tcq[1]
        if qrise gt 0.5
          let ref = tcq[0]
        end
        if delay gt 1.1*ref
          let pass = 0
        end
      end
    end

    * offset at the pins: d before ck for setup, d after ck for hold
    let here = m_ck - m_d
    if job gt 1.5
      let here = m_d - m_ck
    end
    if step eq -1
      if pass lt 0.5
        let failed = 1
      end
      let offset[job] = here
    end
    if step gt -0.5
      if pass gt 0.5
        let hi = x
        let offset[job] = here
      else
        let lo = x
        let nfail = nfail + 1
      end
    end
    destroy all
    let step = step + 1
  end
  if nfail lt 0.5
    let failed = 1
  end
  let job = job + 1
end

* figures, ps
let tcq_rise_ps = 1e12*tcq[0]
let tcq_fall_ps = 1e12*tcq[1]
let tcq_ps = max(tcq_rise_ps, tcq_fall_ps)
let setup_rise_ps = 1e12*offset[0]
let setup_fall_ps = 1e12*offset[1]
let setup_ps = max(setup_rise_ps, setup_fall_ps)
let hold_rise_ps = 1e12*offset[2]
let hold_fall_ps = 1e12*offset[3]
let hold_ps = max(hold_rise_ps, hold_fall_ps)
if failed gt 0.5
  echo tcq_rise_ps = failed
  echo tcq_fall_ps = failed
  echo tcq_ps = failed
  echo setup_rise_ps = failed
  echo setup_fall_ps = failed
  echo setup_ps = failed
  echo hold_rise_ps = failed
  echo hold_fall_ps = failed
  echo hold_ps = failed
else
  print tcq_rise_ps tcq_fall_ps tcq_ps
  print setup_rise_ps setup_fall_ps setup_ps
  print hold_rise_ps hold_fall_ps hold_ps
end
.endc

.end
