* trim_dac: 6-bit offset-binary current trim for the slicer's integrating nodes.
*
* Ports: iref t0 t1 t2 t3 t4 t5 trp trn vdd vss
*   iref: the bench sinks 20 uA into it (diode-connected nfet inside). t5 is the MSB.
*   Code c = 32*t5 + ... + t0. Code 32 trims nothing; a code above 32 raises the slicer's
*   threshold; 0 and 63 are the ends.
*
* Scheme: two binary arrays steered by the code bits. Each side (trn, trp) has its own array of
*   unit current sinks whose drains sit on that node for good; a switch under each bit's sink
*   turns it on: the trn array's bit k when tk = 1, the trp array's bit k when tk = 0 (local
*   inverse). One more unit on trp is always on, its twin on trn always off. So trn carries
*   c units, trp (64 - c): the difference (trn - trp) is 2*(c - 32) units: zero at code 32,
*   -64 units at code 0, +62 units at code 63, steps of 2 units; the total (64 units) and the
*   capacitance on trp and trn (64 unit drains each) do not depend on the code.
*   The arrays' drains (about 15 fF a side) and the 90 uA of common-mode sink slow the slicer's
*   decision at ss (247 -> 314 ps at 5 mV, first output). A cascode at vdd between each array and
*   its node cut that to 268 ps but also cut the reach at ff to 32 mV (limit 40) and raised the
*   offset: not used.
*   Current sunk from trn discharges it faster, as a higher inn would: the threshold rises.
* Unit current: iref/14 = 1.43 uA in the diode (14 units); the sinks, their drains at about
*   1.5 V against the diode's 0.74 V, carry 1.52 uA at ss (channel-length modulation, +6.6 %). Slicer sensitivity measured with an ideal
*   sink on trn alone at tt: 24 mV at 40 uA, 71 mV at 97 uA; 0.58 mV/uA (tt), 0.80 (ss), 0.48 (ff)
*   at 10 to 40 uA. 62 units = 89 uA of difference: about 60 mV of reach at tt. With a fixed
*   iref the step follows the slicer's sensitivity across corners (ss/ff = 1.7), so a 6-bit code
*   cannot hold both the step (2 mV) at ss and the reach (40 mV) at ff: the reach at ff is kept
*   (about 47 mV) and the step at ss is larger (see the bench's lsb_mv).
* Timing of the injection: the sinks run all the time and the slicer's precharge pfets carry
*   them while clk is low, holding trp and trn near vdd, so the trim acts only while the
*   slicer integrates; once trp and trn fall below the sinks' headroom (after the decision)
*   the current stops.
* Switches sit under the sinks, scaled with the bit (one 0.42 um switch a unit, the diode too),
*   so every unit sees the same source drop and the binary ratios hold.
* Matching: unit sink W/L = 0.42/1 (0.42 um^2) at 3.4 uA/um: Vgs 0.74 V, gm/ID 8.7 at ss
*   (sizing/gmid_nfet_01v8.csv, ss, L 1, Vgs 0.70-0.7625); sigma(Vth) 5.2 mV, so about 4.5 % of
*   a unit's current. Monotonicity over all 64 codes was not simulated.
* Diffusions: ad = as = 0.29*W, pd = ps = 2*(W+0.29) per unit; mult=N m=N for N units.
* Wire loads: trp and trn run about 15 um to the slicer: Cw_trp, Cw_trn 2.25 fF each.

.subckt trim_dac iref t0 t1 t2 t3 t4 t5 trp trn vdd vss

* --- reference: diode of 13 units over 13 unit switches (always on), decoupled ---
Xdio iref iref sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=14 m=14 $ diode, 14 units: 1.43 uA a unit at 3.4 uA/um, Vgs 0.74 V: gm/ID ~8.8 at L 1, ss (sizing/gmid_nfet_01v8.csv)
Xdsw sd vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=14 m=14 $ switch held fully on: the same source drop (5 mV) as every sink's switch; not sized from a table
Xdec vss iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MOS decoupling on the bias (about 30 fF) against kickback through the sinks; not sized from a table

* --- fixed unit on trp (on), twin on trn (off): balances code 32 and the capacitance ---
Xupf trp iref spf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit, always on: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xspf spf vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch held fully on; not sized from a table
Xunf trn iref snf vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit, dummy (twin of Xupf, switched off); not sized from a table
Xsnf snf vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch held off; not sized from a table

* --- bit 0: 1 unit(s) on each side ---
Xun0 trn iref sn0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit(s) into trn: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsn0 sn0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on when t0 = 1; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
Xup0 trp iref sp0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1 unit(s) into trp: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsp0 sp0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on when t0 = 0; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
* --- bit 1: 2 unit(s) on each side ---
Xun1 trn iref sn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 unit(s) into trn: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsn1 sn1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ on when t1 = 1; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
Xup1 trp iref sp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ 2 unit(s) into trp: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsp1 sp1 tb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2 $ on when t1 = 0; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
* --- bit 2: 4 unit(s) on each side ---
Xun2 trn iref sn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 unit(s) into trn: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsn2 sn2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ on when t2 = 1; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
Xup2 trp iref sp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ 4 unit(s) into trp: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsp2 sp2 tb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4 $ on when t2 = 0; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
* --- bit 3: 8 unit(s) on each side ---
Xun3 trn iref sn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 unit(s) into trn: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsn3 sn3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ on when t3 = 1; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
Xup3 trp iref sp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ 8 unit(s) into trp: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsp3 sp3 tb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8 $ on when t3 = 0; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
* --- bit 4: 16 unit(s) on each side ---
Xun4 trn iref sn4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ 16 unit(s) into trn: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsn4 sn4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ on when t4 = 1; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
Xup4 trp iref sp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ 16 unit(s) into trp: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsp4 sp4 tb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16 $ on when t4 = 0; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
* --- bit 5: 32 unit(s) on each side ---
Xun5 trn iref sn5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ 32 unit(s) into trn: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsn5 sn5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ on when t5 = 1; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table
Xup5 trp iref sp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ 32 unit(s) into trp: gm/ID ~8.6 at 3.6 uA/um (1.52 uA a unit), L 1, ss (sizing/gmid_nfet_01v8.csv)
Xsp5 sp5 tb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32 $ on when t5 = 0; code switch, fully on or off (static code): one minimum switch a unit; not sized from a table

* --- local inverses of the code bits (static) ---
Xi0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter: minimum p2n1 (sizing/fo4.csv), speed not needed
Xi0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xi1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter: minimum p2n1 (sizing/fo4.csv), speed not needed
Xi1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xi2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter: minimum p2n1 (sizing/fo4.csv), speed not needed
Xi2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xi3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter: minimum p2n1 (sizing/fo4.csv), speed not needed
Xi3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xi4n tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter: minimum p2n1 (sizing/fo4.csv), speed not needed
Xi4p tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1
Xi5n tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter: minimum p2n1 (sizing/fo4.csv), speed not needed
Xi5p tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n: sizing/fo4.csv p2n1

* --- wire loads: trp, trn to the slicer (15 um each) ---
Cw_trp trp vss 2.25f
Cw_trn trn vss 2.25f

.ends trim_dac
