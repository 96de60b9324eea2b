* ============================================================
* slicer.sp: StrongARM slicer, lvt pair, NAND SR latch
* ============================================================

.subckt slicer inp inn clk trp trn q qb vdd vss

* tail
Xmt tail clk vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 $ 18 um: tail current for the drawn cell's decision at ss

* input pair, lvt
Xm1 trp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ gm/ID ~8 at ss (sizing/gmid_nfet_01v8_lvt.csv), W*L 1.5 um^2 for offset
Xm2 trn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 $ matched to Xm1

* regenerative latch
Xm3 sn rn trp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ regeneration tau about 30 ps at ss
Xm4 rn sn trn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ matched to Xm3
Xm5 sn rn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: light on sn and rn in the drawn cell
Xm6 rn sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to Xm5

* precharge, clk low
Xp1 sn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um: sn back at vdd by the next edge at ss, -40 C
Xp2 rn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matched to Xp1
Xp3 trp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 um restores trp against trim_dac's sink
Xp4 trn clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matched to Xp3

* buffers to the SR latch
* Two inverters keep the latch off sn and rn. Driven straight from them, the switching
* output's Miller charge leaves a memory of the last decision.
Xs1n s1 sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p/n 4.8; 0.84 um clears s1 in precharge after a late decision
Xs1p s1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: at ss, -40 C s1 rises only once sn is near 0.5 V
Xs2n snb s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nfet-heavy: fast falling snb into Xq_pa
Xs2p snb s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ rises only in precharge, 2 um: the drivers release q and qb early
Xr1n r1 rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to Xs1n
Xr1p r1 rn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to Xs1p
Xr2n rnb r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xs2n
Xr2p rnb r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to Xs2p

* SR latch, each output driven from both sides
* s1 pulls qb down and r1 pulls q down one stage ahead of the NAND inputs, so neither output
* waits for the other to switch. The NAND stacks only hold.
Xq_na q qb xq vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold only; 2 um resolves a decision left open at clk's fall before the next edge
Xq_nb xq snb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xq_na
Xq_nr q r1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ reset pull-down, sized for q's route
Xq_pa q snb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ set pull-up, sized for q's drawn route
Xq_pb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pull-up: small so the pull-down wins fast
Xqb_na qb q xqb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of Xq_na
Xqb_nb xqb rnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror of Xq_nb
Xqb_ns qb s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ mirror of Xq_nr
Xqb_pa qb rnb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ mirror of Xq_pa
Xqb_pb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of Xq_pb

.ends slicer
