* tx_drv: capacitively coupled wire driver, one leg per wire.
*
* Ports: in inb outp outn vdd vss
*   outp follows in, outn follows inb (two inversions each).
*
* Structure (per leg): pre-driver inverter, final inverter, then Cs (cap_mim_m3_1) in parallel
*   with Rs (res_high_po) to the wire. Each edge of the final inverter injects Cs's charge into the
*   wire (pre-emphasis); Rs with the receiver's Rt (1 kohm to vcm) sets the settled level:
*   per leg +-(vdd/2)*Rt/(Rs+Rchan+Rt), 4x that differential, about 196 mVppd at 1.71 V.
*   Flat compensation would be Rt*Cload/Rs ~ 61 fF; Cs is 105 fF at tt (120 fF at ss, cap high),
*   within the 100-120 fF range of review R10.
*   Rs: res_high_po_0p35, l = 15 um: 15.9 kohm at tt counting both heads (the kit's model adds the
*   heads; 1.96 kohm at l = 1 um), 18.5 kohm at ss, 13.6 kohm at ff.
* Load per leg: pad_esd (150 fF), the 5 mm channel (80 ohm/mm, 0.13 pF/mm) and the far pad with
*   Rt = 1 kohm to vcm.
* Figures (benches/tx.sp over channel/chan1_5mm.sp, no aggressor, tt / ss / ff):
*   settled far-end swing after 32 equal bits 206 / 199 / 212 mVppd; clock pair at the far pads
*   304 / 316 / 287 mVppd, duty 50.00 % at each corner; supply of the data pair's driver on the
*   bench's word table 264 / 261 / 269 uA, of the clock pair's 553 / 564 / 544 uA (1.0 mW at tt);
*   data crossings 183 / 243 / 140 ps after the clock pair's (ser8's last stage and buffers).
* Sizes: sizing/fo4.csv (ss row p2n1: FO4 102 ps, gate 1.28 fF per um
*   of total width; pfet/nfet = 2 keeps rise and fall within 12 % at every corner);
*   L = 0.15 um, pfet/nfet = 2. Multi-finger ad/as/pd/ps count shared diffusions once.

.subckt tx_drv in inb outp outn vdd vss
* --- leg p: in -> pre-driver -> final inverter -> Cs || Rs -> outp ---
Xprepn prp in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver: 6 um (7.7 fF) onto the final gate (24 um, 31 fF at 1.28 fF/um): fanout ~4, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xprepp prp in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n: sizing/fo4.csv p2n1
Xfinpn drp prp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ final: ~340 ohm at tt into Cs and the wire (~90 fF), tau ~30 ps << UI; 31 fF in: fanout ~3 (sizing/fo4.csv ss p2n1)
Xfinpp drp prp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2x n for equal edges: sizing/fo4.csv p2n1
Xcsp drp outp sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ Cs = 105 fF at tt (2 fF/um^2 at 7.25 um effective), 120 fF at ss (cap high): review R10 range
Xrsp drp outp vss sky130_fd_pr__res_high_po_0p35 l=15 $ Rs = 15.9 kohm at tt with both heads (18.5 k ss, 13.6 k ff); tau Rs*Cs = 1.7 ns
Cw_outp outp vss 3f $ 20 um to the pad at 0.15 fF/um
* --- leg n: inb -> pre-driver -> final inverter -> Cs || Rs -> outn ---
Xprenn prn inb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pre-driver: 6 um (7.7 fF) onto the final gate (24 um, 31 fF at 1.28 fF/um): fanout ~4, FO4 102 ps at ss (sizing/fo4.csv p2n1)
Xprenp prn inb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2x n: sizing/fo4.csv p2n1
Xfinnn drn prn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ final: ~340 ohm at tt into Cs and the wire (~90 fF), tau ~30 ps << UI; 31 fF in: fanout ~3 (sizing/fo4.csv ss p2n1)
Xfinnp drn prn vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 2x n for equal edges: sizing/fo4.csv p2n1
Xcsn drn outn sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1 $ Cs = 105 fF at tt (2 fF/um^2 at 7.25 um effective), 120 fF at ss (cap high): review R10 range
Xrsn drn outn vss sky130_fd_pr__res_high_po_0p35 l=15 $ Rs = 15.9 kohm at tt with both heads (18.5 k ss, 13.6 k ff); tau Rs*Cs = 1.7 ns
Cw_outn outn vss 3f $ 20 um to the pad at 0.15 fF/um

.ends tx_drv
