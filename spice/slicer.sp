* slicer: StrongARM sense amplifier with an nfet_01v8_lvt input pair and a NAND SR latch.
*
* Ports: inp inn clk trp trn q qb vdd vss
*   clk low: precharge (sn, rn, trp, trn pulled to vdd; the tail is off); the SR latch holds q.
*   clk rising edge: decision; q = 1 when inp - inn exceeds the threshold.
*   trp, trn: the integrating nodes (drains of the inp and inn input devices), brought out for
*   trim_dac. Current sunk from trn raises the threshold, current sunk from trp lowers it.
*
* Structure: tail (clk) -> lvt input pair -> trp/trn -> cross-coupled nfets -> sn/rn, cross-coupled
*   pfets to vdd, four precharge pfets. sn is the node above trp: it falls when inp > inn.
*   sn and rn each pass two inverters (snb, rnb: low-going again) into the NAND SR latch:
*   q = NAND(snb, qb), qb = NAND(rnb, q): snb low sets q = 1, rnb low sets q = 0, both high hold.
*   The inverters keep the latch's state off sn and rn: driven straight from sn and rn, the NAND
*   that must switch loads its StrongARM node with its output's Miller charge while the other does
*   not, which gave a memory of the previous decision of +-0.7 to +-1.7 mV at tt (NAND pfet 1 to
*   2.5 um); through the inverters it is below 0.1 mV. The first inverter is pfet-heavy so that it
*   trips early on the falling node, the second nfet-heavy so that its output falls fast.
*
* Mismatch (kit matching constants, sigma per device = A/sqrt(W*L)): lvt nfet A = 5.456 mV*um,
*   nfet 3.356 mV*um, pfet 5.856 mV*um. The input pair (W*L = 1.5 um^2) contributes
*   5.456*sqrt(2/1.5) = 6.3 mV; the latch's share is divided by the integration gain.
*
* Sizes are set at the slow corner (ss, 1.71 V, 125 C) for a fast 5 mV decision on the drawn
*   cell (layout/slicer.tcl), whose wiring adds 5 to 6 fF on each of sn, rn, trp, trn, q and qb.
*   Bench decision (signoff/slicer.toml), trim_dac at code 32, clk (50 %) to q (50 %), worst of
*   six changes of q: 317 / 435 / 230 ps extracted at tt / ss / ff, 237 / 332 / 167 ps as this
*   schematic. The 250 ps budget at ss is not met; the trim DAC's drains and common-mode sink on
*   trp, trn cost about 65 ps.
* Inputs at vdd/2 (0.855 V at ss): lvt Vth 0.563 V at ss, L 0.15. While integrating, the tail
*   sits at 55-75 mV, so Vgs is 0.77-0.79 V and the pair runs at 28-34 uA/um, gm/ID about 8
*   (sizing/gmid_nfet_01v8_lvt.csv, ss, L 0.15; 8.1-8.6 on the device at ss). The other sizes come
*   from transient sweeps of this cell at ss.
* All nets are inside the cell; the routes to trim_dac (trp, trn), from the clock buffer (clk),
*   from rx_term (inp, inn) and to des2to8 (q, qb) carry their wire loads outside it.
* Diffusions: single finger ad = as = 0.29*W, pd = ps = 2*(W+0.29); nf fingers of width Wf:
*   drain nf/2 strips, source nf/2+1 strips, each 0.29*Wf, 2*(Wf+0.29).

.subckt slicer inp inn clk trp trn q qb vdd vss

* --- tail: clk switch ---
Xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ clk switch: 12 -> 18 um took 40 ps off the drawn cell's decision at ss (more tail current); 22 fF on clk

* --- input pair (lvt): integrating nodes trp (inp side), trn (inn side) ---
Xm1 trp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ gm/ID ~8 at 32 uA/um (330 uA integrating), L 0.15, ss (sizing/gmid_nfet_01v8_lvt.csv); L minimum for gm per fF of Cin; W*L 1.5 um^2: 6.3 mV pair sigma
Xm2 trn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ matched to Xm1: gm/ID ~8 at 32 uA/um, L 0.15, ss (sizing/gmid_nfet_01v8_lvt.csv)

* --- regenerative latch ---
Xm3 sn rn trp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ cross nfet: regeneration tau about 30 ps at ss (transient sweep), 2.7 mV sigma ahead of the integration gain; 3.8 fF on rn (sizing/fo4.csv ss)
Xm4 rn sn trn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matched to Xm3 (sizing/fo4.csv ss gate load)
Xm5 sn rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cross pfet: restores the high side; 1 um, half the first cut, is lighter on sn and rn in the drawn cell
Xm6 rn sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to Xm5

* --- precharge (clk low) ---
Xp1 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge switch: 1.5 um clears the last decision from sn in the drawn cell (1 um left 27 mV between sn and rn at ss)
Xp2 rn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to Xp1
Xp3 trp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ precharge switch: 2.5 um restores trp within the low phase against trim_dac's 45 uA at ss, -40 C (1.5 um left trp and trn 100 mV apart, a decision's memory)
Xp4 trn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matched to Xp3

* --- buffers: sn -> s1 -> snb, rn -> r1 -> rnb ---
Xs1n s1 sn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum nfet, p/n 4.8 (not p2n1): trip point up (about 1.0 V at ss) for the falling sn (sizing/fo4.csv base)
Xs1p s1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rising s1 drives s2 (3 um, 3.8 fF) in about 25 ps at ss (sizing/fo4.csv ss p2n1)
Xs2n snb s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet-heavy: falling snb drives the NAND's 4.5 um (5.8 fF) in about 20 ps at ss (sizing/fo4.csv ss p2n1)
Xs2p snb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rising edge only in precharge: half strength (sizing/fo4.csv base)
Xr1n r1 rn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to Xs1n (sizing/fo4.csv base)
Xr1p r1 rn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xs1p (sizing/fo4.csv ss p2n1)
Xr2n rnb r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xs2n (sizing/fo4.csv ss p2n1)
Xr2p rnb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to Xs2p (sizing/fo4.csv base)

* --- NAND SR latch: q = NAND(snb, qb), qb = NAND(rnb, q) ---
Xq_na q qb xq vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND stack (qb, top): twice the first cut, for q's 5 fF of drawn route
Xq_nb xq snb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NAND stack (snb, bottom): equal to Xq_na
Xq_pa q snb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ set pull-up: twice the first cut, for q's drawn route
Xq_pb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-up: static, kept small so the stack wins fast
Xqb_na qb q xqb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of Xq_na
Xqb_nb xqb rnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror of Xq_nb
Xqb_pa qb rnb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror of Xq_pa
Xqb_pb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of Xq_pb

.ends slicer
