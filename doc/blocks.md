# Blocks, ports and conventions

One subcircuit a file, `spice/NAME.sp`, holding `.subckt NAME ...` (private helper subcircuits of
that block may follow in the same file, named `NAME_*`). The architecture's budgets are in the
table at the end of this page; sizes are taken at the slow corner from the project's tables in
sizing/.

## Conventions

- Supplies: every subcircuit ends its port list with `vdd vss`. The transmitting die (tx_clkbuf,
  tx_div, ser8, tx_drv and their pads) and the receiving die (its pads, rx_term and every block
  after them) each have a supply of their own, anywhere in 1.71 to 1.89 V. The corners give the
  transmitting die's as the parameter vdd_tx and the receiving die's as vdd, equal at the locked
  corners. A bench that spans both dies feeds each die, and the sources that drive it, from its
  own supply. The benches give the aggressor and their own sources supplies of their own.
- Devices: the kit's `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (L >= 0.15 um) and, in
  the slicer only, `sky130_fd_pr__nfet_01v8_lvt` (W >= 0.42 um). Every MOSFET carries ad, as, pd
  and ps: for a single finger of width W (um), ad = as = 0.29*W (um^2) and pd = ps = 2*(W+0.29) (um);
  for nf fingers, the shared diffusions are counted once.
- Passives: `sky130_fd_pr__cap_mim_m3_1` (w, l in um, about 2 fF/um^2), `sky130_fd_pr__res_high_po`
  (and its fixed-width forms `_0p35`, `_0p69`, `_1p41`, ... ; count the heads in the value), the
  kit's ESD diodes `sky130_fd_pr__diode_pw2nd_05v5` and `sky130_fd_pr__diode_pd2nw_05v5` in their `_esd`
  forms (the plain forms carry a near-zero series resistance that stalls the simulator).
- Wire loads: every net longer than a cell carries `Cw_<net>` to vss at 0.15 fF per um of
  estimated route, with the route length in its comment, until the block is drawn.
- Nothing behavioural inside a block: no B, E, F, G, H source, no XSPICE (A) instance, no S or W
  switch, no ideal delay line. Only the benches hold sources.
- Comments: each device line has a short comment giving the reason for its size, and the table
  row it came from where a table set it, e.g. `* gm/ID 12 at ss, L 0.15: sizing/gmid_nfet_01v8.csv`.
- Digital levels: 0 and vdd. Control pins (idle, cal, rst_n, codes) are static or slow; the benches
  drive them through 1 kOhm.
- Reference current: a block with an `iref` pin sinks 20 uA into it from the bench (a
  diode-connected nfet to vss inside the block).

## Ports

| block | ports (in order) | function |
|---|---|---|
| tx_clkbuf | ck ckb ck1 ck1b vdd vss | buffers the bench's 1 GHz clock to both phases |
| tx_div | ck1 ck1b rst_n ck500 ck500b ck250 ck250b vdd vss | /2 and /4; while rst_n = 0, ck500 = ck250 = 0; the first rising ck1 edge after rst_n rises makes ck500 rise, and ck250 rises with it |
| ser_mux | a b ck ckb y vdd vss | 2:1 mux with a retiming latch on b: y follows a while ck is high and the latched b while ck is low |
| ser8 | d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd vss | input flops on ck250's rising edge, tree 8->4->2->1, d0 leaves first; idle = 1 holds q high, qb low |
| tx_drv | in inb en outp outn vdd vss | per leg an input inverter, a NAND onto the final pfet and a NOR onto the final nfet; each leg drives its wire through Cs (cap_mim_m3_1) in parallel with Rs (res_high_po); outp follows in; en = 0 turns both final devices of each leg off, so the pair floats |
| pad_esd | pad vdd vss | kit ESD diodes to both rails and the pad plate, 150 fF in all |
| rx_term | padp padn vcm vdd vss | Rt per leg to vcm, vcm = vdd/2 divider with MIM decoupling, the route's wire load on each pad net; the slicers or clk_amp connect at the pads |
| clk_amp | inp inn iref ck ckb vdd vss | 180 mVppd at 1 GHz, any common mode (AC-coupled into self-biased inverters), to rail-to-rail ck, ckb with a duty loop; ck is high while inp > inn |
| dline | ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd vss | two matched inverter chains with binary switched capacitors; dl6 is the MSB; a larger code is a longer delay; ckd is in phase with ck |
| rx_clkbuf | ckd ckdb clk_s clk_sb vdd vss | drives both slicers' clocks and des2to8; clk_s in phase with ckd |
| slicer | inp inn clk trp trn q qb vdd vss | StrongARM, lvt input pair, SR latch driven from both sides; decides on clk's rising edge, q = 1 when inp - inn exceeds its threshold; holds q while clk is low; trp, trn are its integrating nodes for the trim DAC |
| trim_dac | iref t0 t1 t2 t3 t4 t5 trp trn vdd vss | offset binary, t5 the MSB: code 32 trims nothing, a code above 32 raises the slicer's threshold (a larger inp - inn is needed for q = 1), 0 and 63 are the ends |
| des2to8 | de do clk_s clk_sb rst_n w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd vss | de from the slicer clocked on clk_s's rise, do from the one clocked on clk_sb's rise; w0 is the first bit received; w changes on rx_clk250's falling edge, so the logic captures it on the rising edge |
| dffr | d ck rst_n q qb vdd vss | rising-edge D flip-flop with asynchronous reset: q = 0 and qb = 1 while rst_n = 0, and the first rising ck edge after rst_n rises captures d |

## Offset calibration

The slicers are trimmed with the far transmitter's data pair disabled (tx_drv en = 0). Both
final devices of each leg are then off, so the pair floats behind Cs and Rs and both receive
pads settle to the receiver's vcm through Rt. The slicers see zero differential input at their own
common mode, and no switch sits in the signal path. The logic's cal output reaches the transmit
side as tx_en = not cal through the TX-side synchroniser, and the sequencer waits 64 clk_cfg
cycles (256 ns) after each change of cal before it counts, because the synchroniser, the wire's
Rt·C and the floating driver node together take some 20 to 35 ns to settle.

## Blocks in transistors (spice/)

Each block below is described by what its netlist does not show at a glance. Figures are from the
schematics at the locked corners (tt, ss, ff) and name the bench that gave them. Loads are those
that each block was sized for.

### tx_clkbuf and tx_div

tx_clkbuf is two matched two-stage inverter chains with weak cross-coupled pairs at the middle
nodes and at the outputs. The pairs pull each edge towards its complement's, and both chains see
equal loads, so the differential crossings keep the input's duty. Each phase drives about 40 fF:
ser8's last-stage muxes (about 8 fF) and retiming flip-flops (about 5 fF), tx_div (about 3 fF),
the clock pair's tx_drv (about 8 fF) and 100 µm of route (15 fF). ser8 and tx_div hang dummy gates
of equal size on ck1b where they load only ck1.

tx_div is a ripple divider of two toggling dffr. f500 toggles on ck1 and f250 on f500's q, and
each output passes two inverters, with a weak cross-coupled pair at the outputs that evens out the
one-inverter skew between a flip-flop's q and qb. ck250 rises one flip-flop delay after ck500,
which gives ser8's 500 MHz muxes extra hold margin, because their b latches close on ck500's rising
edge and their inputs move after ck250's edges. ck500 and ck500b each drive two ser_mux and 60 µm of
route. ck250 drives ser8's eight input flip-flops, four ser_mux and the logic's clk_tx input (about
45 fF) over 100 µm, and ck250b drives four ser_mux over 100 µm.

### ser_mux and ser8

In ser_mux, b passes a transmission gate that is open while ck is high into a latch, which a
clocked keeper holds while ck is low. a is inverted once to match the latch. Two transmission gates
pass the inverted a while ck is high and the latched b while ck is low, and an inverter drives y.
Both edges at y are started by a clock edge that switches between two settled nodes, so the two
halves see the same clock-to-y path and keep ck's duty. a and b must change together once a
period, while ck is low and after the latch has closed. The cell is sized for the next ser_mux
input (about 3 fF) or ser8's output stage (about 6 fF) and up to 20 µm of route, which ser8
carries. It must settle within 0.6 of the half period at ss. The 500 and 250 MHz stages use the same
cell with two and four times the time and are not measured on their own.

ser8 is built as in the table below. Each mux stage is a ser_mux, which passes its port a first.

| stage | clock | outputs |
|---|---|---|
| input | dffr on ck250's rising edge, reset by idle | qb carries d[i], which passes one inverter first |
| 8 to 4 | ser_mux on ck250b | u0 = (d0, d4), u1 = (d2, d6), u2 = (d1, d5), u3 = (d3, d7) |
| 4 to 2 | ser_mux on ck500b | va = d0 d2 d4 d6, vb = d1 d3 d5 d7 |
| retiming | dffr on ck1's rising edge | ra, rb and their complements rab, rbb |
| 2 to 1 | two ser_mux on ck1b | w from ra and rb, wb from rab and rbb |
| output | two inverters each, cross-coupled pairs | q from w, qb from wb |

The 500 MHz streams are retimed because, taken straight from the tree, they move one tx_div delay
and one mux delay after ck1 rises (about 520 ps at ss), past the ck1 falling edge at which the last
stage starts to pass them. Retimed, they move one clock-to-q after ck1 rises. The doubled last
stage gives every crossing of q and qb one rising and one falling edge through mirrored devices,
so the corner's pfet-to-nfet drive ratio does not shift the even bits against the odd ones.

The ck250 rising edge at t = 0 captures d0 to d7. d0 leaves q at the ck1 falling edge 4.5 ns after
the ck1 rising edge that made this ck250 edge, and d1 to d7 follow every 500 ps, so the next word's
d0 follows 4 ns later. The latency from the capturing ck250 edge to d0 at q is therefore 4.5 ns less
tx_div's ck1-to-ck250 delay, plus ck1 to q. With idle = 1 the input flip-flops are reset and every
tree input carries a one, so q is held high and qb low while the clocks run, once the tree has
emptied (one word, 4 ns). The first ck250 edge after idle falls captures d again. q and qb drive
tx_drv's input (about 9 fF) over 30 µm. The clock routes are carried by tx_clkbuf and tx_div.

The transmit bench (benches/tx.sp) gives the figures below for the transmit clocks and the
serialiser. The last stage's settling is the ck1 edge (50 %) to w at 90 % or 10 %, and its margin
is the time by which ra changes before the ck1 falling edge that passes it.

| figure | tt | ss | ff |
|---|---|---|---|
| ck1 − ck1b duty (%) | 50.00 | 49.99 | 50.00 |
| ck1 duty at vdd/2 (%) | 49.96 | 49.70 | 50.08 |
| ck1 10–90 % edge, the larger (ps) | 57 | 69 | 48 |
| tx_clkbuf supply current (µA) | 340 | 329 | 360 |
| first ck1 rise after reset to ck500 rising (ps) | 262 | 343 | 205 |
| first ck1 rise after reset to ck250 rising (ps) | 434 | 573 | 337 |
| tx_div supply current (µA) | 199 | 194 | 206 |
| q − qb duty-cycle distortion on 1010 words (ps) | 0.89 | 1.35 | 0.69 |
| q 10–90 % edge, the larger (ps) | 67 | 80 | 58 |
| latency, ck250 edge to d0 at q (ns) | 4.25 | 4.17 | 4.30 |
| last stage settling (ps) | 122 | 165 | 90 |
| last stage settling, fraction of the half period | 0.24 | 0.33 | 0.18 |
| ra's change before the ck1 falling edge (ps) | 328 | 266 | 373 |
| ser8 supply current (µA) | 190 | 187 | 196 |

The bit order is d0 to d7 with no error in 16 bits at each corner, and 11 ns into idle with d = 0
q is at vdd and qb below 0.1 mV.

### tx_drv, pad_esd and rx_term

Each tx_drv leg takes the opposite input through an inverter, so in and inb each see one
inverter's load. The inverter drives a NAND onto the final pfet and a NOR onto the final nfet, so
en = 0 turns both final devices off without a stacked device in the final stage.

In pad_esd, the pad plate's capacitance to the substrate is a cap_mim_m3_1 to vss, so it follows
the kit's capacitance corner. The diodes are 13 and 19.5 µm² drawn, which the _esd forms' model
counts 1.54 times (20 and 30 µm²), a small charged-device clamp pair of about 20 fF each at 0.9 V
of reverse bias at tt. A 1 GHz .ac run of a scratch deck at the pad's 0.9 V operating point gives
149 fF at tt, 171 fF at ss and 129 fF at ff, against 150 fF ± 15 %, and moving that point from
0.8 to 1.0 V changes it by 0.2 fF.

### clk_amp

Each pad drives its own inverter chain through a series MIM capacitor, and a feedback resistor
holds the first inverter at its own trip point, so any input common mode is accepted. Each phase
has a duty loop that compares its low-passed output with a vdd/2 reference and steers current into
the first stage's input.

### dline

dline is two matched chains of 32 loaded inverter stages, chain a from ck to ckd and chain b from
ckb to ckdb. Each chain has 36 inversions (an input inverter, the 32 stages and three output
inverters). The count is even, so each path from ck to clk_s or clk_sb has as many rising as
falling stage edges and the corner's drive ratio does not skew one phase against the other. Weak
cross-coupled pairs at ao, bo and at ckd, ckdb average what is left of the two chains' rise and
fall difference.

Each stage node carries four equal switched-capacitor units, which the code bits share as in the
table below.

| bit | units a node | nodes | units in all |
|---|---|---|---|
| dl6 | 2 | 1 to 32 | 64 |
| dl5 | 1 | 1 to 32 | 32 |
| dl4 | 1 | 1 to 16 | 16 |
| dl3 | 1 | 17 to 24 | 8 |
| dl2 | 1 | 25 to 28 | 4 |
| dl1 | 1 | 29 and 30 | 2 |
| dl0 | a half unit | 31 and 32 | 1 |

At codes 127, 64 and 63 every node carries the same load within a half unit, so the chain is
uniform where the MSB changes. Every bit sits on as many odd as even nodes, so its units delay a
rising and a falling edge alike. A whole LSB unit on one node steps the two edges by different
amounts, which is why the LSB is split into two half units.

A unit is an nfet switch, its gate on the code line, from the stage node to a MOS capacitor (an
nfet gate with source, drain and bulk at vss). With the switch off, the node sees only the switch's
drain junction and overlap. With it on, the capacitor follows the node up to about vdd − Vt, so a
rising node sees it over its whole swing and a falling node only below vdd − Vt. A stage's rising
output is therefore slower than its falling one, and as the two alternate along the chain, the
difference cancels between neighbouring stages. A half unit is the switch alone. A switched MIM
capacitor is not used, because its own corner spread adds to the drivers' and leaves the ss steps
too large for the ff range. A MOS capacitor with its gate on the node is not used either, because it
loads the line nearly as much off as on.

The stage inverters are minimum size, because a minimum driver gives the most delay per fF
switched and so the least power for the range. With 32 stages a stage takes about 110 ps at ss at
code 127, and its edges stay well inside the 500 ps half period. A line of 16 stages with 8 units
each lost the clock at ss at code 127. The 0.84 by 0.225 µm capacitor gives about 8.7 ps a unit at
ff, enough for 900 ps at ff over 127 units, with an average step of about 12 ps at ss.

The code is static and is driven through 1 kΩ from the logic. A change while the clock runs moves
the delay within one pass through the line. The code lines run along both chains from pins at the
output end (a stage pitch of about 4 µm, the chains mirrored about the code bus).

The delay bench (benches/delay.sp, dline with rx_clkbuf) gives the figures below. The range and the
largest step are rows of the sign-off and are given with the results in the README.

| figure | tt | ss | ff |
|---|---|---|---|
| smallest step (ps) | 6.9 | 9.2 | 4.3 |
| duty error added, dcd_added_ps (ps) | 3.3 | 1.7 | 4.6 |
| phase skew (ps) | 4.9 | 1.0 | 4.6 |
| delay at code 0 (ps) | 1653 | 2314 | 1234 |
| delay at code 127 (ps) | 2938 | 3858 | 2340 |
| power at code 0, 64 and 127 (mW) | 1.73, 2.21, 2.68 | 1.63, 2.04, 2.44 | 1.87, 2.43, 2.97 |

No runt and no extra or missing clk_s edge was seen when the code switched between 0 and 127 and
between 63 and 64.

### rx_clkbuf

rx_clkbuf is two matched two-stage inverter chains with cross-coupled pairs at m, mb and at clk_s,
clk_sb. The two phases therefore cross together, and the rise and fall difference of dline's
chains is averaged once more. Each phase drives about 55 fF: one slicer's clock input (10 to
20 fF), des2to8's clock inputs (about 20 fF) and 100 µm of route (15 fF), which this cell carries.
Stage 2's pfet is 2.67 times its nfet, against 2.55 for equal rise and fall at tt, to centre clk_s's
rise on clk_sb's fall over the corners, whose drive ratio moves that crossing by about 8 ps from ss
to ff. The cross pair at the outputs is half of stage 2, because a full-size pair did not narrow
that spread and slowed the edges.

slicer_e decides on clk_s's rising edge and slicer_o on clk_sb's. The two edges come from separate
chains, so the delay bench's phase skew moves the odd slicer's decision against the even one's.
The lane and the clock-path bench therefore read each slicer's instant on its own clock.

### slicer

The clk switch feeds the lvt input pair, whose drains trp and trn are the integrating nodes.
Cross-coupled nfets above them lead to sn and rn, which carry cross-coupled pfets to vdd and
precharge pfets. sn sits above trp and falls when inp > inn. sn and rn each pass two inverters
(sn to s1 to snb, rn to r1 to rnb) into an SR latch whose outputs are each driven from both sides.
snb low pulls q up and r1 high pulls q down; rnb low pulls qb up and s1 high pulls qb down. So q
falls one inverter after rn, without waiting for qb to rise, and both outputs move at once. Two
NAND stacks of 2 µm and two 1 µm cross pfets hold the state while clk is low, when s1 = r1 = 0 and
snb = rnb = 1 turn every driving device off. Driven straight from sn and rn, a switching output
loads its node with its Miller charge while the other does not. That gave a memory of the previous
decision of 0.7 to 1.7 mV at tt with the first NAND latch, and through the inverters it is below
0.4 mV one decision after start-up (table below). The first inverter is pfet-heavy, so that it
trips early on the falling node, and the second nfet-heavy, so that its output falls fast.

Once iref and the trim DAC's switched-off sinks have settled, as in use, the trim DAC leaves a
memory of the last decision above 0.4 mV at every corner, largest at ss. The slicer bench's offset
after trim is read at the second decision after start-up (Block benches). The running slicer's
trimmed threshold is larger, with the larger steps of a settled iref (trim_dac, below), and it moves
with the last decision.

The output stage was a plain NAND SR latch until the drawn cell missed 450 ps at ss, −40 °C (458 ps;
q's fall waited for qb to rise through the other NAND). The table gives the decision bench's clk
to q for 5 mV on the extracted cell, and the memory one decision after start-up, the shift of the
threshold after a +50 mV decision against after a −50 mV one (a two-cycle bisection from start-up
to 1 µV on the extracted cell, run once outside CI). "Old" is the NAND latch, on its bench's
former load (an inverter on q and qb) and on the real load (des2to8's first flip-flop and 4.5 fF of
route on q, qb unloaded).

| Point | Old, former load (ps) | Old, real load (ps) | New, real load (ps) | Memory old, one decision after start-up (mV) | Memory new, one decision after start-up (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V, 25 °C | 317.4 | 309.9 | 258.9 | 0.13 | 0.14 |
| ss, 1.71 V, 125 °C | 435.1 | 426.9 | 362.8 | 0.43 | 0.24 |
| ff, 1.89 V, −40 °C | 230.4 | 224.4 | 182.7 | 0.09 | 0.10 |
| ss, 1.71 V, −40 °C | 458.2 | 447.8 | 388.8 | 0.45 | 0.26 |

The figures above were taken with clk from a 40 ps ramp through 100 Ω. Clocked as in the lane, from
rx_clkbuf with both slicers and des2to8's clock buffers on its outputs, and read after iref has
settled, the new latch takes 253.9, 350.8, 178.7 and 375.7 ps at the same four points (`signoff sim
signoff/slicer.toml decision` at 88001f6).

The faster sn and rn precharge (2.5 µm) is part of the change: with 1.5 µm and the larger first
inverters, sn and rn were not back at vdd by the next edge at ss, −40 °C, and the memory there was
1.4 mV. So are the first inverters' 0.84 µm nfets, the second inverters' 2 µm pfets and the 2 µm
hold stacks. A decision still open when clk falls leaves s1 and r1 both high and snb and rnb both
low, so both outputs are driven from both sides. The drivers must then let go early in precharge,
and the hold stacks must resolve q and qb before the next edge. With 0.42 µm, 1 µm and 1 µm the
model's aperture bench at ss found q still undecided 1 ns after the edge, and with the first two
changes alone at ss, −40 °C.

The kit's matching constants (σ = A/√(W·L)) are 5.456 mV·µm for the lvt nfet, 3.356 mV·µm for the
nfet and 5.856 mV·µm for the pfet. The input pair (W·L = 1.5 µm²) contributes 5.456·√(2/1.5) =
6.3 mV, and the latch's share is divided by the integration gain.

The sizes are set at ss (1.71 V, 125 °C) for a fast 5 mV decision on the drawn cell, whose wiring
adds 5 to 6 fF to sn, rn, trp, trn, q and qb. With the inputs at vdd/2 (0.855 V) and the lvt
threshold at 0.563 V, the tail sits at 55 to 75 mV while the pair integrates, so Vgs is 0.77 to
0.79 V and the pair runs at 28 to 34 µA/µm, a gm/ID of about 8 in the sizing table and 8.1 to 8.6
on the device. The other sizes come from transient sweeps of the cell at ss. The architecture's
250 ps budget for the decision at ss is not met (350.8 ps), in part because of the trim DAC's drains
and common-mode sink on trp and trn. The routes to trim_dac, des2to8, the clock buffer and rx_term
carry their wire loads outside the cell.

### trim_dac

trim_dac holds two binary arrays of unit current sinks, one with its drains on trn and one on trp.
A switch under each bit's sink turns it on, the trn array's bit k when tk = 1 and the trp array's
bit k when tk = 0 (a local inverse). One more unit on trp is always on, and its twin on trn is
always off. trn therefore carries c units and trp 64 − c, so the difference is 2(c − 32) units.
It is zero at code 32, −64 units at code 0 and +62 units at code 63, in steps of 2 units, while the
total of 64 units and the capacitance on trp and trn (64 unit drains each) do not depend on the
code. Current sunk from trn discharges it faster, as a higher inn would, so it raises the
threshold.

The sinks run all the time. While clk is low the slicer's precharge pfets carry them and hold trp
and trn near vdd, so the trim acts only while the slicer integrates and stops once trp and trn
fall below the sinks' headroom after the decision. The switches sit under the sinks and scale with
the bit (one 0.42 µm switch a unit, the diode's included), so every unit sees the same source drop
and the binary ratios hold.

The diode holds 14 units at iref/14 = 1.43 µA. The sinks, with their drains at about 1.5 V against
the diode's 0.74 V, carry 1.52 µA at ss (channel-length modulation, +6.6 %), and 62 units give
89 µA of difference, about 60 mV of reach at tt. The slicer's sensitivity, measured with an ideal
sink on trn alone at 10 to 40 µA, is 0.58 mV/µA at tt, 0.80 at ss and 0.48 at ff. With a fixed
iref the step follows that sensitivity, 1.7 times larger at ss than at ff, so six bits cannot hold
both a 2 mV step at ss and the 40 mV reach at ff. The reach at ff is kept, and the step at ss is
larger (lsb_mv of the slicer bench).

Each decision's swing on trp and trn reaches the iref node through the sinks' drain capacitance,
and iref rises over about 15 cycles of running (0.750 V at the operating point, 0.775 V before the
second decision, 0.810 V settled, tt, code 63). Reach and step grow with it. The slicer bench reads
the second decision, and the reach and step when settled are larger still (doc/failures.md, slicer
bench).

The arrays' drains (about 15 fF a side) and the 90 µA of common-mode sink slow the slicer's
decision at ss. A cascode at vdd between each array and its node made it faster but cut the reach
at ff to 32 mV and raised the offset, so none is used. A unit sink (W/L = 0.42/1 µm at 3.4 µA/µm,
Vgs 0.74 V, gm/ID 8.7 at ss) has a σ(Vth) of 5.2 mV, about 4.5 % of its current. Monotonicity over
all 64 codes has not been simulated.

### des2to8

de is slicer_e's q, decided on clk_s's rising edge, valid 100 to 250 ps after it and held for one
period. do is slicer_o's q with the same timing on clk_sb's rising edge. The word is w = (e0, o0,
e1, o1, e2, o2, e3, o3), in which w0 is the first bit received and e_k is sampled before o_k.
rx_clk250 is clk_s divided by 4 at 50 % duty. w changes about one dffr clock-to-q after rx_clk250
falls, so the logic captures w on rx_clk250's rising edge with about 2 ns of margin on each side.
While rst_n = 0 every flip-flop is cleared (w = 0, rx_clk250 = 1). The block is built as in the
table below, every flip-flop a dffr reset by rst_n.

| part | clock | function |
|---|---|---|
| clock buffers | clk_s, clk_sb | two inverters each, cks for the 8 shift-register flip-flops and cksb for fe0 and the counter. Each pin sees one small inverter (about 2.5 fF). |
| even phase | cksb, then cks | fe0 takes de half a period after its sampling edge, in the middle of its valid window (about 300 ps of setup and 500 ps of hold margin). fe1 to fe4 shift it on cks. |
| odd phase | cks | fo1 takes do half a period after its sampling edge, and fo2 to fo4 shift it. |
| word counter | cksb | a two-stage Johnson counter, clk_s divided by 4 with one bit changing per cycle, started from 00 by rst_n |
| word register | wck, fb's q buffered | fw0 to fw7, loaded on a clk_sb edge half a period after the shift registers moved (an estimated 450 ps of setup and hold margin) |
| rx_clk250 | fb's qb buffered | falls as wck rises and the word register loads |

After clk_s's rising edge, fe4 to fe1 hold e0 to e3 and fo4 to fo1 hold o0 to o3 of one word. The
first wck rise is the second clk_sb rise after rst_n rises. That phase sets which received bit
lands in w0, and the logic's aligner (gb8to16) chooses the word boundary. The wire loads are
estimated for a block of 19 flip-flops of about 60 by 40 µm, and the routes of clk_s and clk_sb are
counted in rx_clkbuf.

The deserialiser bench (benches/des.sp) gives the figures below.

| figure | tt | ss | ff |
|---|---|---|---|
| errors in 128 bits | 0 | 0 | 0 |
| latency, e0's sampling edge to w valid (ns) | 5.07 | 5.25 | 4.94 |
| w valid to the sampling rx_clk250 rise, worst (ns) | 1.83 | 1.77 | 1.87 |
| sampling rx_clk250 rise to the next w change (ns) | 2.15 | 2.20 | 2.12 |
| supply current (µA) | 582 | 572 | 598 |
| power (mW) | 1.05 | 0.98 | 1.13 |

The latency is 4.5 clk_s periods to the loading clk_sb edge, then the counter, the wck buffer and
the word register (about 0.57 ns at tt and 0.75 ns at ss). At ss, slicer outputs that change 100,
250 or 550 ps after the decision edge give no error and 650 ps gives errors, because the retiming
flip-flops sample 500 ps plus this block's clock buffer after the decision edge. The power at tt
is 5 % over the architecture's 1 mW for this block, because 11 flip-flops and two clock buffers
toggle at 1 GHz.

### dffr

Local inverters make ckb and ckd from ck. The master is open while ck is low and the slave while
ck is high, both through transmission gates. Reset sits in the master's forward gate
(m2 = NAND(m1, rst_n)) and in the slave's feedback gate (s1 = NAND(q, rst_n)). It therefore forces
q = 0 in both clock phases without contention, because with ck high the master drives s1 = 1
through the slave's gate and with ck low the slave's own feedback NAND does. qb is one inverter
later than q. The cell is sized for a load of at most 10 fF (one dffr d input or one mux gate and a
few µm of route) and has no wire loads inside. Its clock pin is 1.95 µm of gate (2.5 fF), its d pin
one transmission gate (about 1.5 fF) and its rst_n pin 2.9 µm of gate (3.7 fF).

The timing below comes from the flip-flop bench (benches/dffr.sp), which places the cell as
des2to8's fe0. d comes through 200 Ω with 40 ps edges and 30 µm of route, ck through 100 Ω, 50 µm
and des2to8's two-inverter clk_sb buffer, which also drives the clock inverters of fa and fb. q
drives fe1's d pin, whose master is open because cks falls as cksb rises, and 10 µm of route.
Times run from ck's 50 % crossing at the pin to q's, and offsets between the pins' 50 % crossings.
Clock to q is taken with d settled 0.7 ns before the edge. A d edge passes when q takes the right
value (the new one for setup, the old one for hold), within 30 % of vdd of its rail, with a clock
to q at most 10 % above the settled one. Setup is the latest passing d edge before ck, and hold
the earliest passing d edge after it. Each is bisected in 9 steps, to 1.8 ps for setup and 1.2 ps
for hold, and the last passing offset is printed. A negative setup means that d may arrive after the edge. The figures come from
`signoff sim signoff/lane.toml dffr --corner CORNER` at commit f2bd9b8 (ss at −40 °C with
`--corner ss`, which also runs the row dffr_setup_cold's point), 8 to 12 CPU s a point.

| figure | tt (1.8 V, 25 °C) | ss (1.71 V, 125 °C) | ff (1.89 V, −40 °C) | ss (1.71 V, −40 °C) |
|---|---|---|---|---|
| clock to q, q rising (ps) | 169.8 | 224.5 | 130.5 | 221.8 |
| clock to q, q falling (ps) | 188.6 | 254.3 | 139.7 | 260.6 |
| setup, d rising (ps) | −9.5 | −9.0 | −8.7 | −12.1 |
| setup, d falling (ps) | 7.0 | 5.7 | 9.2 | 6.2 |
| hold, d rising (ps) | 39.9 | 55.2 | 28.6 | 53.5 |
| hold, d falling (ps) | 10.6 | 20.2 | 4.1 | 15.0 |

The master's input gate closes on ckb for its nfet and one inverter later on ckd for its pfet, so
a rising d, which the pfet passes, is still taken after the edge and must be held longest. The rows
dffr_setup (every corner) and dffr_setup_cold (ss, −40 °C) hold the worse setup to the 30 ps that
the slicer's decision_time bound leaves for it.

## Block benches (benches/)

Each block bench is a plain ngspice deck that is fed from {vdd}, or from {vdd_tx} on the
transmitting die, and prints its figures as `name = number`. The table below gives what each deck drives and through which source, its loads
and the figures it prints.

| deck | drives | loads | figures |
|---|---|---|---|
| slicer.sp | slicer and trim_dac. Inputs at vdd/2 through 200 Ω and 30 µm each, clk a 1 GHz pulse with 40 ps edges through 100 Ω and 50 µm, iref 20 µA, code bits static through 1 kΩ. | des2to8's first flip-flop (dffr) and 30 µm on q, clocked by a complementary pulse through 100 Ω, 50 µm and des2to8's two-inverter clock buffer with its 40 µm, and 10 µm on the flip-flop's output. qb is unloaded, as in the lane. | raw_offset_mv, trim_code, trimmed_offset_mv, trim_range_mv, lsb_mv, thr_code0_mv, thr_code63_mv, thr_res_mv, unclear_decisions |
| decision.sp | slicer on clk_s, with trim_dac at code 32 from its schematic as its load. ±5 mV through 200 Ω and 30 µm each, twenty cycles of the pattern before the ten decisions measured. rx_clkbuf from its schematic, its inputs from a 1 GHz pulse with 30 ps edges through two inverters sized as dline's output drivers (n 0.42 and 0.84 µm, p twice that, with dline's cross pair and 50 µm). | the odd slicer and its own trim DAC on clk_sb and the same inputs, des2to8's two-inverter clock buffers on clk_s and clk_sb with their routes and their flip-flops' clock inverters, and des2to8's first flip-flop (dffr) and 30 µm on q, qb unloaded, as in the lane | tcq_rise_ps, tcq_fall_ps, tcq_ps, wrong_decisions, undecided_reads |
| dffr.sp | dffr as des2to8's fe0. d through 200 Ω with 40 ps edges and 30 µm, ck a 1 GHz pulse with 40 ps edges through 100 Ω, 50 µm and des2to8's clk_sb buffer with its 40 µm and the clock inverters of fa and fb, rst_n high through 1 kΩ. | fe1's d pin (a dffr with its master open) and 10 µm on q, qb unloaded | tcq_rise_ps, tcq_fall_ps, tcq_ps, setup_rise_ps, setup_fall_ps, setup_ps, hold_rise_ps, hold_fall_ps, hold_ps |
| delay.sp | dline and rx_clkbuf on a supply of their own. A 1 GHz clock with 30 ps edges through an inverter pair that stands for clk_amp's output stage (n 1, p 2.55 µm, with a weak cross pair) and 50 µm, each code bit from its own source through 1 kΩ. | per phase, a slicer's clock input (an inverter of n 4, p 8 µm, about 15 fF) and des2to8's (n 5, p 10 µm, about 19 fF), each loaded by a 5 fF MIM | range_ps, max_step_ps, min_step_ps, dcd_added_ps, dcd_se_ps, phase_skew_ps, delay0_ps, delay127_ps, sum_err_steps, glitch_runts, glitch_extra_edges, power_c0_mw, power_c63_mw, power_c64_mw, power_c127_mw, and delay_table.txt in the run folder |
| clkamp.sp | rx_term and clk_amp, twice, each clk_amp on a supply of its own. A 1 GHz sine around vdd/2 from 1 kΩ a leg into 150 fF pads, 180 mVppd at the pads for copy A and 300 mVppd for copy B, iref 20 µA. | two inverters in series (n 1, p 2 µm) on each output | delay_ps, delay_rise_ps, delay_fall_ps, duty_pct, dcd_ps, power_uw, vppd_pad_mv, ck_low_mv, ck_high_mv, ck_swing_mv, period_ps, ck_rises, and copy B's delay, duty, distortion, power and pad swing with the suffix _300 |
| clkamp_dcd.sp | copy A of clkamp.sp alone, with mismatch on fixed seeds | as clkamp.sp | dcd_ps, duty_pct, delay_ps, power_uw, ck_swing_mv, ck_rises, dcd_ck_ps, dcd_ckb_ps, ckb_duty_pct, ckb_delay_ps, ckb_skew_ps |
| ckb_skew.sp | dline and rx_clkbuf as in delay.sp, at code 64 alone, with mismatch on fixed seeds | as delay.sp | spacing_ps, cross_ps, source_spacing_ps |
| des.sp | des2to8. clk_s and clk_sb as 1 GHz pulses with 30 ps edges through 100 Ω and 15 fF, de and do with 40 ps edges through 200 Ω, rst_n rising at 4.2 ns through 1 kΩ. | an inverter on each w (n 0.42, p 0.84 µm) and on rx_clk250 (n 1, p 2 µm), on a supply of their own | bits_compared, errors, unclear, clk_bad, reset_bad, latency_ns, setup_ns, hold_ns, idd_ua, p_uw, and each word read |
| tx.sp | tx_clkbuf, tx_div, ser8, tx_drv for data and for the clock pair, and their pads, each on a supply of its own at vdd_tx. A 1 GHz differential clock with 30 ps edges through 100 Ω, rst_n, idle and en through 1 kΩ, d0 to d7 with 50 ps edges through 200 Ω, and a third tx_drv, disabled, whose inputs toggle at 1 GHz. | each pair over the 5 mm channel (no aggressor) into pads and 1 kΩ a leg to a 0.9 V vcm, the pads on vdd, and the logic's clk_tx input (an inverter of n 0.65, p 1.3 µm) on ck250, on a vdd_tx supply that is not counted | swing_mvppd, drv_delay_ps, drv_edge_ps, off_mvpp, i_drv_off_ua, ser8_dcd_ps, ser8_ui_ps, ser8_edge_ps, ser8_latency_ps, ser8_order_errors, ser_mux_settle_ps, ser_mux_settle_frac, ser8_last_setup_ps, data_clk_skew_ps, div_ck500_delay_ps, div_ck250_delay_ps, idle_far_mv, ck1_duty_pct, ck1_duty_se_pct, ck1_edge_ps, clk_far_duty_pct, clk_far_mvpp, the supply currents i_*_ua, p_tx_mw, e_tx_pj_per_bit |

In clkamp.sp each figure is a mean over four cycles after 20 ns of settling. A row on clkamp_dcd
takes the worst seed. clkamp_dcd.sp reads both outputs, because slicer_e's clock comes from ck and
slicer_o's from ckb. Its dcd_ps is the worse of the two outputs' own duty errors (dcd_ck_ps and
dcd_ckb_ps), and ckb_skew_ps is ckb's rise after ck's less half a period. duty_pct and delay_ps
are ck's.

ckb_skew.sp steps code 64 in before its clock starts and reads the edges of the second period at
vdd/2. spacing_ps is the time from clk_s's rise to clk_sb's next rise, 500 ps when the two chains
match, and cross_ps is the time from clk_s's fall to clk_sb's rise. source_spacing_ps is the same
spacing taken from ck to ckb, the share of the stand-in source. A clock that does not reach its
second period within the 6 ns run prints every figure as failed.

The slicer bench finds a threshold by bisection on a static differential input over ±200 mV in 11
steps, a bracket of 0.195 mV, and prints the bracket's centre. A threshold whose range is already
known (code 32 and the neighbours of the code found, from the search's signs at zero input, and
codes 0 and 63 from the thresholds measured before them) is bisected from the smallest cell of that
same grid that holds the range, so its last steps test the same inputs as a whole bisection. A
result near a cell's end has that end checked, and a failed check sends the code and every later
one back to the whole bisection. A threshold in the first or last cell of ±200 mV is printed as
failed. Each step is one transient of two
clock cycles on the same input, with clk edges at 0.3 and 1.3 ns, and q is read at 2.25 ns, after
the second fall, while the SR latch holds the second decision. The first decision swings trp, trn
and, through the sinks' drains, the trim DAC's iref node, as every decision does in use. iref takes
about 15 cycles to settle, so the reach read at the second decision is still short of its running
value. The trim search is a binary search over the code by the sign of the decision at zero input.
q = 1 there means that the threshold is below zero, so the code must rise. The threshold is then
measured at the code found and at its neighbours, and the smallest magnitude wins. trim_range_mv is
the smaller of threshold(63) − threshold(32) and threshold(32) − threshold(0), and lsb_mv is
(threshold(63) − threshold(0))/63. A decision is unclear when q lies between 30 % and 70 % of vdd at
the read instant. Each read is still taken against vdd/2, so the row slicer_undecided allows no
unclear decision.

The decision bench gives the slicer ±5 mV in the order 1 1 0 1 0 0 1 0 1 1 on the clk edges at
1.3 ns + k ns, so that edges follow a repeated decision as well as a changed one. tcq_ps is the
worst clk-to-q time over the six changes of q, and each decision is read while the SR latch holds
it. wrong_decisions reads q against vdd/2, and undecided_reads counts the reads between 30 % and
70 % of vdd, which the rows decision_undecided and decision_undecided_cold allow none of.

The delay bench runs one short transient per code. The code lines start at 0 and step to the code
before the clock starts, and the clock runs two periods. The first period sets the switched
capacitors' charge as in steady running, and the second is measured. The codes run from 127 down.
Code 127 runs first with a long stop time, and every other run stops 0.15 ns after the second
falling edge would leave the line at the code with its lowest clear bit set, which switches in every
capacitor that this code does. The input instant is the crossing
of ck and ckb, and the output instants are clk_s and clk_sb crossing vdd/2. The figures are
defined in the table below, in which x stands for r or f and c runs over the codes.

| figure | definition |
|---|---|
| d_r(c), d_f(c) | ck's rising (falling) crossing to clk_s rising (falling) |
| e_r(c), e_f(c) | ck's falling (rising) crossing to clk_sb rising (falling) |
| delay(c) | (d_r + d_f)/2, the table's delay_ps |
| range_ps | delay(127) − delay(0) |
| max_step_ps | the largest \|d_x(c+1) − d_x(c)\| |
| min_step_ps | the smallest d_x(c+1) − d_x(c), negative where the line is not monotonic |
| dcd_added_ps | the largest \|e_r − d_r\|, how far the odd slicer's clock edge moves against the even slicer's, with the input's half periods taken out |
| dcd_se_ps | the largest \|d_r − d_f\|, clk_s's own high time against ck's |
| phase_skew_ps | the largest \|e_f − d_r\| and \|e_r − d_f\|, clk_s and clk_sb crossing apart |
| sum_err_steps | the largest \|delay(c) − delay_short(c)\|, in mean steps (range/127) |

The short table is the model's. With w_i = delay(2^i) − delay(0), and S(c) and Q(c) the sums of w_i
and w_i² over c's set bits, delay_short(c) = delay(0) + S + (S² − Q)(γ + γ₂·S), where γ and γ₂
are set so that it meets delay(63) and delay(127) (interaction_table and interaction_fit in
boathook.measure).

In the glitch case (the design review's case R5), the clock runs on while the code switches, all
bits at once, from 0 to 127 at 8 ns, back to 0 at 16 ns, to 63 at 24 ns, to 64 at 32 ns and to 63
at 40 ns, and the run stops at 48 ns. Boundaries are set in each settled stretch, a quarter period
after an expected clk_s rising edge and 250 ps from any expected edge. Between them, the clk_s edges
seen are compared with those that the sweep's delays predict. glitch_extra_edges sums over the
five stretches the differences in rising and in falling edges. glitch_runts counts the pulses of
clk_s or clk_sb that cross 20 % of vdd but not 80 % (or 80 % but not 20 % going down) between the
first and the last boundary. The power figures are means over two whole periods in the settled
stretches of this run. A maximum time step of 20 ps with trtol=1 puts every delay about 15 ps late
against 2 ps steps and moves a step between codes by at most 0.3 ps (codes 63 and 64 at tt and
ss). The second period's delay is within 0.7 ps of a continuously running clock's (ss, code 127).

The deserialiser bench sends PRBS7 (x⁷ + x⁶ + 1 from the seed 1111111, b[0] the first bit), the
even bits on de and the odd bits on do, so that e_k = b[2k] is decided on clk_s's rise k and
o_k = b[2k+1] on clk_sb's. Each output changes tq = 250 ps after its decision edge, the late end of
the slicer's 100 to 250 ps, where setup at both retiming flip-flops is tightest. Their hold margin
is above 500 ps at either end. The first word loads on the second clk_sb rise after rst_n rises
(5.5 ns) and word m at 5.5 + 4m ns, holding w_j = b[8m + j]. Word m is read at the first rx_clk250
rise after its loading edge, and clk_bad counts successive reads that are not 4 ns ± 50 ps apart.
Word 0 is partly shifted in during reset and is printed, not compared, so words 1 to 16 give 128
bits. A bit is unclear when it lies further than 20 % of vdd from a rail at the read instant.
reset_bad counts w bits that are not 0, and rx_clk250 if it is not 1, at 3.9 ns. latency_ns runs
from the sampling edge of e0 (clk_s rising at the pin) to the last w bit of that word crossing
vdd/2, setup_ns from that crossing to the rx_clk250 rise that reads the word, and hold_ns from
that rise to the first w crossing of the next word, each the worst over the words. The supply
figures are means over 15 words (60 ns).

The transmit bench presents word k from 6 + 4(k − 1) ns and captures it about 1 ns before it
changes. The words are given in the table below (d0 to d7).

| words | d0 to d7 | use |
|---|---|---|
| 0 to 3 | 10101010 | driver delay and edges, ser8's distortion and settling |
| 4 to 7 | ones | settled swing, read on the last bit of the run |
| 8 to 11 | zeros | settled swing, read on the last bit of the run |
| 12 | 11010010 | bit order, ser8's latency |
| 13 | 00101101 | bit order |
| 14 and 15 | 10101010 | |
| 16 to 18 | zeros | idle = 1 from 70 ns |

The settled swing is read 250 ps before the far-end crossing that ends each run. The supply
currents are means over 9 to 69 ns (15 ck250 periods), and the energy per bit counts the transmit
side's supplies only.

## Link model and benches (boathook/)

The Python package boathook holds the benches that signoff runs as commands, the link model built
from the blocks' own transistor benches, and the measurements they share. A bench builds its
ngspice decks from $SIGNOFF_HEADER (the corner's models, temperature, vdd and vdd_tx) and
$SIGNOFF_NETLIST (the slice's cells), runs them in $SIGNOFF_DIR and prints its figures as
`name = number` lines. It exits non-zero, with the reason, when a run or a measurement fails. The
lane, the held lanes and the model each run the block benches they use in their own folder, and
nothing is kept between benches or runs. The block benches' pulse, front end and clock-path runs
hold both dies: tx_clkbuf, tx_div, ser8, both pairs' tx_drv, their pads and the sources that drive
them are fed from vdd_tx, and the receiving pads, rx_term, clk_amp and the blocks after it from
vdd. A header without vdd_tx fails the bench before any run. The lane also refuses a netlist in
which a cell holds a behavioural element, and fails when fewer than
127 bits are compared.

The modules are listed below.

| module | command | function |
|---|---|---|
| lane | `python3 -m boathook.lane` (bench lane), `--held` (bench lane_held) | block benches and training at the row's point (the locked corner's with `--held`), then the whole slice in transistors at the trained codes and the model against it |
| model | `python3 -m boathook.model` (bench model) | block benches, the peak-distortion eye at 5 mm and over 8 mm by the cascade, the error-rate estimate |
| blocks | - | the transistor benches behind the model's snapshot: trim table, delay table, supply sensitivity at code 0 over the supply range, aperture, clock path, victim and aggressor pulses; for the lane, the clock path's parts at the trained code over the range and ser8's launch delay over the transmitting die's |
| cascade | - | tx_drv's source and the receive loads from ngspice, cascaded with the interposer ladder at other route lengths |
| budget | `python3 -m boathook.budget` | the worst-case eye with every term named, from the last model run or a lane's lane.json (`--run`), with the drift of the sampling instants; `--check-path` holds the drift against the model bench's clock path |
| logic_bench, logic_tb | `python3 -m boathook.logic_bench` (bench logic) | the logic's cocotb cases on Icarus around a link emulator built on the model, each case in its own vvp run, then the reset test |
| train | `python3 -m boathook.train` | one training of the RTL on the model at a snapshot, with its trace |
| reset_test | - | lane_logic's output bits left unknown after reset |
| crossings | `python3 -m boathook.crossings` | the block benches at crossed corners, written to doc/crossed_corners.md |
| delay_sweep | `python3 -m boathook.delay_sweep` | the lane at a list of delay codes, written to doc/lane_delay_sweep.md |
| plot_eye | `python3 -m boathook.plot_eye` | the lane's eye at the slicer inputs as a PNG, folded as the lane folds it, with each slicer's clock edge |
| sim, measure, prbs | - | one ngspice run, waveform measurements, PRBS7 and PRBS15 |

The lane drives ser8 with 8-bit words at 250 MHz, d0 first. Two alternating words are sent while
the clocks and the bias settle, then a preamble of 32 ones and 32 zeros, one alternating word and
one PRBS7 period. The settled swing is read at the ends of the preamble's runs, and bits are
compared after des2to8, on rx_clk250's rising edges, over the PRBS7 period. The neighbouring pair
is driven by a tx_drv of its own, on a supply of its own, with an unrelated PRBS15. The deck runs
with ngspice's device bypass, which skips the models of devices whose terminals have not moved.
Against the same deck without it (tt, the deck of the clean CI run at 6ad89b6) the margins moved by
under 0.1 ps, the eye by 0.03 mV and the swing by 0.01 mV, and the deck's CPU fell from 939 to
782 s.

Each slicer decides one aperture after its own clock's rising edge, slicer_e on clk_s and
slicer_o on clk_sb, and the lane's margins are taken from those instants to the eye's edges. The
lane saves both clocks and fails when clk_sb does not rise within a quarter UI of a clk_s fall. It
prints the mean of that skew as clock_skew_ps. In the clock-path bench, lat_e_ps runs from ck1's
rising edge through cka's rise to clk_s's rise, and lat_o_ps from ck1's falling edge through cka's
fall to clk_sb's rise, each with the aperture added. dcd_ps is lat_o_ps − lat_e_ps. The aperture
bench clocks the slicer as the decision bench does, through rx_clkbuf with the lane's load on
clk_s and clk_sb. It steps the input around the second of two clock edges and bisects for the
latest step that the decision still takes. q drives des2to8's first flip-flop (a dffr with d = q)
on clk_sb through des2to8's two-inverter buffer, with 4.5 fF of route on q and 1.5 fF on the flop's
output, and qb drives nothing, as in the lane. A settling run of twenty cycles of alternating
decisions comes first, and every bisection run starts from its end state (`.ic` on every node
that no source sets), because iref and the floating sources of the trim DAC's switched-off sinks
take some 15 cycles to settle. A bisection run fails when iref moves more than 2 mV over its first
cycle.

With `--held`, the block benches and training run at the locked corner's point, and the aperture
bench runs once more at the row's own supply and temperature, because the slicer is slower away
from the training point. The margins take the row's aperture (aperture_e_ps, aperture_o_ps), and
the training point's is printed as aperture_train_e_ps and aperture_train_o_ps. Without `--held`
both come from the same run and are equal.

The measurements work in SI units (s, V, A, J) on waveforms whose time strictly increases. Each
one raises an error on an input it cannot measure and never returns a figure from a partial or
guessed input. The pattern generators shift each new bit in at bit 0 of the seed, which holds the
latest bit, so from the all-ones seed PRBS7 starts with six zeros and a one, and PRBS15 with 14
zeros and a one.

### Drift of the sampling instants

Each slicer's decision instant moves against the data when the supplies and the temperature leave
the point where the codes were trained. The two dies have supplies of their own, so the clock
path on the receiving die and ser8 on the transmitting die move apart. After training, the lane
measures the parts of that movement at the trained delay code, at the trained point, at each end
of the supply range (1.71 and 1.89 V) at the trained temperature, and at each corner of the
specified range (those supplies at −40 and 125 °C), once for each die. The points stay inside the
range, so a run trained at an end of it moves only towards the other end: ss (1.71 V, 125 °C) goes
to 1.89 V, 125 °C and to both supplies at −40 °C, and tt to six points. The corners are run
themselves, because supply and temperature do not add. At tt, 125 °C moves the instant 21 ps later
at 1.8 V but 13 ps earlier at 1.71 V, and the sum of the two axes put the instant 44 ps too late at
1.71 V, 125 °C (whole-path check below). The parts are listed in the table below.

| part | die | run | edge, slicer_e and slicer_o |
|---|---|---|---|
| dline and rx_clkbuf | receiving (vdd) | the delay deck at the trained code, one entry a point, its temperature set in the deck's loop | ck's rise to clk_s's rise, ck's fall to clk_sb's rise |
| clk_amp | receiving (vdd) | clk_amp alone as in the clkamp bench: 1 GHz at 180 mVppd from 1 kΩ a leg into pad_esd and rx_term, dline's input inverters as load, 20 ns to settle and four periods read | the pads' rising crossing to ck's rise, the falling crossing to ckb's rise |
| slicer aperture | receiving (vdd) | the aperture deck at the point, in 9 steps within ±100 ps of the trained point's aperture | the same cell for both |
| ser8's last mux | transmitting (vdd_tx) | tx_clkbuf, tx_div and ser8 on 1010 words with both pairs' tx_drv and pads as load, one entry a point, its flip-flops started on the word, 3.75 ns each, q read from 0.75 ns | each ck1 edge to the q edge it launches, the mean of three of each kind |

The clock pair's swing is set by the transmitting die, so the clk_amp runs keep the trained
point's swing while the receiving die's supply moves. Its own effect on clk_amp's delay (±5 % of
swing over the transmitting die's range) is not run. The clock pair's and the data pair's tx_drv,
pads, channel and rx_term are the same circuits on the same supplies, so their changes cancel.

The budget pairs every receiving point with every transmitting point at the same temperature. At
each pair the instant moves by Δclk_amp + Δdline + Δaperture − Δlat_q, a later instant being
positive, the first three taken at the receiving die's supply and Δlat_q at the transmitting
die's. The worst move each way is the largest over the pairs, and it lies where the dies sit at
opposite ends: a receiving die at 1.71 V with a transmitting die at 1.89 V slows the clock and
speeds the data, and the reverse moves the instant earlier. A lane_held run measures no drift of
its own, because it trains where its corner's lane trains. The lane writes the block benches'
snapshot, its trained codes and instants (instant_e_ps and instant_o_ps, each decision instant
after its bit's launch in the model's pulse coordinates), the drift record and its figures into
lane.json in its run folder. The drift record holds the receiving die's points, the trained
vdd_tx and ser8's launch delay at each transmitting point, and the budget fails on a record
without them.

`python3 -m boathook.budget --run FOLDER` reads that file, and `make model` runs the budget on
the model bench's own snapshot, which trains no code, so its clock-path lines say only that. From
a lane it prints each pair's parts and total, the temperature's own term with both dies at each
supply, each slicer's drift late and early over the whole range with the pair that gives it, and
the supply-induced jitter. The jitter is each slicer's slope against the receiving die's supply
alone plus its slope against the transmitting die's alone, for the steeper slicer, times 30 mV of
peak noise on each die (an assumption). The two dies' noise is unrelated, so the two terms add.
Each slicer's margins at the trained instant are taken on the peak-distortion eye (its own open
span, with the trimmed offset, sensitivity, 30 ps peak jitter and, for slicer_o, the duty error)
and less half the aperture window, the drift of that side and the jitter. These are the margins in
user mode, in which the margin monitor does not run and gives no credit. In PRBS mode with
retrain_en set, the monitor moves the delay by its step (3 codes after reset) each way and raises
retrain_req on errors there, so it leaves the delay of those 3 codes at the trained code as the
margin each side when it acts, and the budget prints that delay. Last, the lane's model margins
at the trained code (model_margin_*) are moved by the drift to each pair, as if the codes were
held there, and at tt the held lanes' recorded margins, taken with both dies on one supply, are
printed beside them.

The budget's clock-path lines before and after this measurement are given below, from the
lanes at tt and ss run with `signoff sim signoff/lane.toml lane --corner tt --at temp=25` and
`--corner ss --at temp=125` on 2026-12-21 at commit 30e345d (the same codes and margins as CI
at 6ad89b6: delay code 60 at tt and 36 at ss). Before, the budget read the model bench's
snapshot, took dline and rx_clkbuf alone at code 0 over ±50 mV, printed no temperature term and
clipped the drift to an assumed 40 ps trigger. Drift is in ps, later positive, and e/o are
slicer_e and slicer_o.

| line | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| supply sensitivity (ps/V) | 1440, dline and rx_clkbuf at code 0 | 2162, the instant at code 60 | 2190, dline and rx_clkbuf at code 0 | 2132, the instant at code 36 |
| drift late, e/o | 129.6 over the supply, clipped to 40 | +244.8/+245.2 at 1.71 V, −40 °C | 394.2 over the supply, clipped to 40 | +169.6/+170.4 at 1.71 V, −40 °C |
| drift early, e/o | as late | −181.0/−180.7 at 1.89 V, −40 °C | as late | −448.9/−448.4 at 1.89 V, −40 °C |
| temperature term, e | not measured | +50.3 (−40 °C) and −16.6 (125 °C) at 1.71 V, −28.8 and +47.0 at 1.89 V | not measured | +169.6 at 1.71 V, −65.1 at 1.89 V (125 to −40 °C) |
| supply-induced jitter, 30 mV peak | 43.2 | 64.9 | 65.7 | 64.0 |
| margin each side (before: width left / 2 less clipped drift and jitter) | 74.4 (−15.1 unclipped) | | 40.0 (−314.3 unclipped) | |
| user-mode margin, e early/late | | −85.1/−119.0 | | −364.5/−53.2 |
| user-mode margin, o early/late | | −100.4/−133.8 | | −378.4/−69.6 |
| margin the monitor leaves, early/late (3 codes) | | 30.4/30.3 | | 34.5/36.6 |

The margins in user mode come out negative at both corners. They are an architecture budget, no
locked row holds them, and signoff/pending carries them. The table below gives the lane's own
margins on the model at the trained code moved by the drift to each point, as if the codes were
held there, beside the held lanes' measured margins (lane_held in CI at 6ad89b6, transistors).

| corner | point | early e/o (ps) | late e/o (ps) | measured |
|---|---|---|---|---|
| tt | trained, 1.8 V, 25 °C | 224/223 | 247/248 | 227/226 early, 243/244 late |
| tt | 1.71 V, 125 °C | 401/401 | 70/70 | late 70/71 |
| tt | 1.89 V, −40 °C | 43/42 | 428/429 | early 51/51 |
| tt | 1.71 V, −40 °C | 468/468 | 3/3 | not run |
| ss | trained, 1.71 V, 125 °C | 219/220 | 246/245 | 223/223 early, 238/239 late |
| ss | 1.89 V, 125 °C | −165/−164 | 630/629 | not run |
| ss | 1.89 V, −40 °C | −230/−229 | 695/694 | not run |

In the clean CI run at 3b5c012 the typical corner trains delay code 61, one code later. The budget
from that lane's lane.json predicts late 59/60 ps at 1.71 V, 125 °C and early 52/52 ps at 1.89 V,
−40 °C, against 60/61 and 60/60 ps measured by the held lanes of the same run, and −8/−8 ps of late
margin at 1.71 V, −40 °C. Its user-mode margins are −76/−134 ps (slicer_e) and −91/−149 ps
(slicer_o) early/late at tt, and −365/−58 and −379/−74 ps at ss.

At ss a supply that rises from 1.71 to 1.89 V while user data run moves the instants 384 ps
earlier at 125 °C and 449 ps at −40 °C, against some 220 ps of early margin, and the held codes
would sample outside the eye on the model. At tt the codes held at 1.71 V, −40 °C keep 3 ps of
late margin on the model. The drift costs 134.6 CPU s in the lane at tt (six points) and 70.5 at
ss (three) (drift_cpu_s), against some 1440 and 1250 CPU s for the whole lane, and nothing in
the model bench.

The drift was checked once against the model bench's whole clock path by `make drift-check
CORNER=tt` on 2026-12-21 (the tt lane above, and the model bench run with `--at` at each of the
lane's six points, two at a time, some 5.5 CPU minutes each). The whole path runs from ck1
through the clock pair's tx_drv, channel and rx_term, clk_amp, dline at code 0 and rx_clkbuf to
each slicer's clock, with the aperture added and dline's delay table carried to code 60, less
lat_q. Its data move with lat_q and with the pulse's arrival at the pads (t_pad). The table gives
slicer_e in ps, and slicer_o lies within 0.8 ps of it.

| point | assembled | whole path | difference | data, estimate | data, run | pads, run |
|---|---|---|---|---|---|---|
| 1.71 V, 25 °C | +194.5 | +185.4 | +9.0 | −13.8 | −17.9 | −12.4 |
| 1.89 V, 25 °C | −152.2 | −145.8 | −6.4 | +11.1 | +14.2 | +9.9 |
| 1.71 V, −40 °C | +244.8 | +220.7 | +24.1 | −12.9 | −17.2 | −10.3 |
| 1.71 V, 125 °C | +177.9 | +172.4 | +5.4 | −14.7 | −21.5 | −17.7 |
| 1.89 V, −40 °C | −181.0 | −176.4 | −4.6 | +14.8 | +19.1 | +15.0 |
| 1.89 V, 125 °C | −105.2 | −102.4 | −2.8 | +6.8 | +6.1 | +1.7 |

The assembly lies within 9 ps of the whole path except at 1.71 V, −40 °C, where it puts the
instant 24 ps later, on the side that costs margin. There clk_amp alone, driven by a sine, slows
by 91 ps, and in the whole path it is driven through the channel by the clock pair's tx_drv. The
held lanes in CI at 6ad89b6 moved their instants by +174.2 ps at 1.71 V, 125 °C and −176.1 ps at
1.89 V, −40 °C (their clk_s edges against ser8's output and the data at the pads, read once from
their waveforms outside CI), within 2 ps of the whole path. A first version summed the supply and
the temperature ends apart: at 1.71 V, 125 °C it gave +216.3 ps and at 1.89 V, −40 °C
−152.3 ps, 44 and 24 ps from the whole path, so the corners are now run themselves.

With the two dies on supplies of their own, the lane at tt was run with `signoff sim
signoff/lane.toml lane --corner tt --at temp=25 -j 1` at commit 5c7d5a1 (delay code 61, trim
33/33, as in CI at 3b5c012). The table below gives ser8's launch delay at each point of the
transmitting die and its part in the drift, beside the former estimate (lat_q scaled by dline's
fractional change). The run agrees with the whole-path check's data column above within 0.1 ps,
and at the trained point it equals the clock-path bench's lat_q (181.7 ps).

| transmitting die | lat_q (ps) | data part, run (ps) | data part, former estimate (ps) |
|---|---|---|---|
| 1.8 V, 25 °C (trained) | 181.7 | | |
| 1.71 V, 25 °C | 199.6 | −17.9 | −13.7 |
| 1.89 V, 25 °C | 167.5 | +14.2 | +11.1 |
| 1.71 V, −40 °C | 198.9 | −17.2 | −12.9 |
| 1.71 V, 125 °C | 203.2 | −21.5 | −14.7 |
| 1.89 V, −40 °C | 162.6 | +19.1 | +14.8 |
| 1.89 V, 125 °C | 175.6 | +6.1 | +6.7 |

The budget's lines from that lane's lane.json are given below, read by the former budget (one
supply, ser8 estimated) and by the present one (`python3 -m boathook.budget --run` on the run
folder). Drift is in ps, later positive, and e/o are slicer_e and slicer_o.

| line | one supply | two supplies |
|---|---|---|
| drift late, e/o | +241.4/+241.7 at 1.71 V, −40 °C | +273.4/+273.7 at RX 1.71 V, TX 1.89 V, −40 °C |
| drift early, e/o | −180.1/−179.7 at 1.89 V, −40 °C | −212.0/−211.6 at RX 1.89 V, TX 1.71 V, −40 °C |
| supply-induced jitter, 30 mV peak | 64.3 (2142 ps/V) | 74.8 (2295 ps/V on RX and 199 ps/V on TX) |
| user-mode margin, e early/late | −73.7/−129.8 | −116.2/−172.4 |
| user-mode margin, o early/late | −88.8/−144.5 | −131.3/−187.1 |
| held codes, late e/o at 1.71 V, −40 °C (model) | −4/−4 | 0/0 with both dies there, −36/−36 with TX at 1.89 V |
| held codes, early e/o at 1.89 V, −40 °C (model) | 54/53 | 58/58 with both dies there, 22/22 with TX at 1.71 V |

At −40 °C a transmitting die at the other end of the range moves the instant 36.3 ps further
each way than a transmitting die at the same end, because ser8 then adds to the clock path's
drift instead of cancelling it. The receiving die's own slope is 2295 ps/V, against 2142 ps/V for
the two dies together. The drift cost 551 CPU s in that lane (drift_cpu_s, against 134.6 before).
Judged from the other parts' former cost, the seven ser8 runs of 14 ns took about 410 CPU s of it,
and about 8 ns of each run fills ser8's pipeline from reset.

The ser8 runs now start with each of ser8's flip-flops holding its bit of the word (an `.ic` on
one low node of every closed slave) and tx_div's reset ending before ck1's first edge, so q
alternates from ck1's first edge. The first falling launch, made from rest, is left out, and
three launches of each kind are read from 0.75 ns to 3.75 ns with `.options bypass=1`. A run fails
when the launches of one kind spread by more than 2 ps or when the window holds unequal numbers
of rising and falling edges. A longest time step of 10 ps moved every launch delay by 0.9 to
1.6 ps, so the 5 ps step is kept. The table below compares the seven tt points and the four ss
points with the former runs, each set run by `ser8_delays` alone under `signoff sim ... --corner
tt` and `--corner ss` at d4acbb3 (before) and c53671a (after).

| corner | transmitting die | lat_q before (ps) | lat_q after (ps) |
|---|---|---|---|
| tt | 1.8 V, 25 °C (trained) | 181.720 | 181.728 |
| tt | 1.71 V, 25 °C | 199.603 | 199.607 |
| tt | 1.89 V, 25 °C | 167.505 | 167.506 |
| tt | 1.71 V, −40 °C | 198.876 | 198.889 |
| tt | 1.71 V, 125 °C | 203.244 | 203.229 |
| tt | 1.89 V, −40 °C | 162.584 | 162.596 |
| tt | 1.89 V, 125 °C | 175.592 | 175.584 |
| ss | 1.71 V, 125 °C (trained) | 241.089 | 241.060 |
| ss | 1.89 V, 125 °C | 205.862 | 205.851 |
| ss | 1.71 V, −40 °C | 241.138 | 241.158 |
| ss | 1.89 V, −40 °C | 192.918 | 192.945 |

The seven tt runs cost 75.1 CPU s against 343.9 s before, and the four ss runs 47.1 s against
190.5 s.

## Logic (rtl/)

The training logic is synthesisable SystemVerilog for sky130hd, one module a file, with
lane_logic as its top. `yosys -c rtl/synth.tcl` maps it and prints its cell count.

| module | clock | function |
|---|---|---|
| gb16to8 | clk_tx | 16-bit words at 125 MHz to 8 bits at 250 MHz, d[0] first; user words, PRBS, the align word 0x00FF or idle fill |
| prbs_gen | clk_tx | PRBS7 or PRBS15, 8 bits a cycle |
| prbs_chk | rx_clk250 | self-synchronising checker, saturating error count; its all-zero lock-up counts as errors |
| rx_meter | rx_clk250 | a count window: synchronised clear, settling cycles, count, handshake to clk_cfg |
| gb8to16 | rx_clk250 | 8 to 16 bits with a bit slip of 0 to 15; drops the words the transmit side marks as idle fill |
| seq | clk_cfg | trim, centre and align, each with a time-out and a fail flag; the margin monitor |
| regs | clk_cfg | control, status, codes, error count, time-out, run and monitor step |
| idle | ungated clocks | stops the transmit side, drains, stops the receive side; wakes in the opposite order |
| clock_gate | - | the kit's sky130_fd_sc_hd__dlclkp_1 in synthesis, its latch and gate in simulation |
| sync2, sync_word, reset_sync, less_than | - | synchronisers, reset release per clock, a registered comparison |

The register map is on clk_cfg, 16 bits wide. A read has one clk_cfg cycle of latency, because
reg_rdata is registered: it returns the register that reg_addr selected at the last clk_cfg edge.
A write takes effect on the clk_cfg edge with reg_we high, so a read addressed in the write's own
cycle returns the old value. TRIM, DELAY and SLIP read the codes in force, which follow a write one
cycle later.

| addr | name | bits |
|---|---|---|
| 0 | CTRL (rw) | 0 start (reads 0, ignored while training), 1 idle, 2 prbs15, 3 tx_prbs, 4 override, 5 retrain_en |
| 1 | STATUS (ro) | 0 busy, 1 done, 2 trim_fail, 3 centre_fail, 4 align_fail, 5 idle_ack, 6 retrain_req, 7 cal |
| 2 | TRIM (rw) | 5:0 trim_e, 13:8 trim_o; reads the codes in force, writes take effect with override |
| 3 | DELAY (rw) | 6:0 delay, as TRIM |
| 4 | SLIP (rw) | 3:0 bit slip, as TRIM |
| 5 | ERRORS (ro) | the checker's count over the last centring window (saturating) |
| 6 | TIMEOUT (rw) | time-out of each step in units of 256 clk_cfg cycles, 0x0200 after reset |
| 7 | RUN (ro) | 6:0 first code of the kept run, 15:8 its length |
| 8 | MARGIN (rw) | 3:0 the margin monitor's step in delay codes, 3 after reset |
| 9 to 15 | none | read as 0, writes ignored |

Training runs in about 39,300 clk_cfg cycles (157 µs; 39,350 in the logic bench's case nominal):
the trim search in about 550 cycles, the centring over 128 codes in about 38,000 and the alignment
in under 950. The centring keeps the earliest complete error-free run of codes, a run that
touches neither end of the range. A later complete run replaces the kept one only when it is
longer by more than 2 codes, which keeps the clock as early in dline as the eye allows and so
limits the clock path's drift. With no complete run, the first of the longest runs is kept. The
delay is set to the kept run's centre, rounded down.

While tx_prbs is set and idle is not, the sequencer counts errors in windows at the trained code
and copies each count into ERRORS. With retrain_en set after training, the margin monitor follows
each centre window with one at the centre plus the MARGIN step (3 codes, about 40 ps) and one at
the centre minus it. Errors at a side raise retrain_req only when the centre windows before and
after it are both clean, because two dies that agree on the pattern over a sideband can switch
the far transmitter a window before this receiver's register. The pattern select is latched as
each window starts. A change of prbs15, tx_prbs or idle abandons the window in progress, returns
the delay to the centre and drops what the monitor holds, and the first window after a change or
after training waits CAL_SETTLE (64 clk_cfg cycles) before its request.

The checker adds a word's errors to its count five rx_clk250 edges after the word, and the meter
acknowledges a window two edges after that, so a window counts the errors of exactly the words it
enables. The logic bench checks this with bits flipped in a window's first and last words and in
the words on either side, in PRBS7 and PRBS15 (cases window_edges_prbs7 and window_edges_prbs15).

The logic bench runs on the model bench's snapshot of the blocks at tt, committed as
tests/cases/model_tt.json. `make model-snapshot` makes it again from the blocks as they stand, on a
committed tree, and writes the command and the commit into its generator field. Each case works out
the emulator's cursors from that snapshot in its own process and writes none of them to disk.

The logic bench judges each centring against the model's noiseless margins at the trained trim
codes. The delay must lie within 2 codes of the centre of the error-free run that holds it, plus
half the larger of the run's two edge uncertainties. An edge's uncertainty is the number of codes
at that end whose worst margin is at most k·σ, where σ is the case's slicer noise (1 mV) and
Q(k) = 10⁻³/1024. A code with more margin shows an error in a window of 1024 decisions per slicer
with odds below 10⁻³. At 1 mV, k·σ is 4.76 mV. The bench also rebuilds the runs from the count
that the sweep read at each code, applies the rule above, and requires RUN and DELAY to match it.
The margin monitor's cases change the mode while centre and side windows count, on a five-word
loopback (rx_w is tx_d five words later) and on the model.

In simulation, idle, rx_meter and seq compare each registered zero flag with its counter, and seq
checks that its state is one-hot, on every clock edge after reset. The logic bench counts any of
these checks that fires as a failure of its case. A signal that the bench reads as X or Z, a port
or a state it follows, also fails the case, and the case's reason names the signal. `yosys -c rtl/synth.tcl` also checks that rst_n
reaches only the six flops of the three reset synchronisers, and that each clock gate's enable
comes from a flop on that gate's own clock.

## Flow (flow/)

The logic is placed and routed by the stock OpenROAD flow (ORFS) for sky130hd, run by
`python3 -m boathook.flow` (bench flow, `make flow`) with flow/config.mk. Synthesis reads
rtl/files.f through the slang front end. The platform's adder map is left out, because its ripple
chains of full-adder cells cost 0.75 ns a bit at the slow corner. The flow repairs at two Liberty
corners together, slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C), with 50 ps of setup and
hold margin. The kit's library has no view at 125 °C or at 1.71 V, so the slow corner is taken
below the specified supply. After the clock tree is built, flow/post_cts.tcl reads the SDC again,
so that the user-side port budgets count from the built tree, and only then repairs timing. The
routed design is then timed by flow/judge.tcl with one Liberty corner loaded at a time, the SDC
and the extracted parasitics, and the bench reports the worse of the two corners.

The three clocks are defined on their ports, each at 4 ns, and have no fixed phase to each other.
Every crossing between them keeps a bound of one period on its data path
(`set_max_delay -ignore_clock_latency`) and no hold check. Single bits cross through sync2 and
reset_sync, buses through sync_word, and the meter's results are copied while its handshake holds
them. rst_n is asynchronous and is bounded the same way. A 5 % on-chip-variation derate (0.95
early, 1.05 late) is applied to cell and net delays.

| clock | source | period |
|---|---|---|
| clk_tx | tx_div's ck250 | 4 ns |
| rx_clk250 | des2to8 | 4 ns |
| clk_cfg | the bench | 4 ns |

The port budgets are listed below. ser8 and des2to8 take the same clock nets as the logic's
clock ports, so their budgets count from the port's edge, and the tree's own delay counts against
the logic. The other budgets count from the registers' mean clock arrival (signoff's
at_mean_arrival), because the user's registers hang on the same balanced clocks. The measured
values are read from flow/io_delays.csv at flow time, the largest of the maxima and the smallest
of the minima over tt, ss and ff, and a missing row stops the flow.

| ports | clock | max (ns) | min (ns) | source |
|---|---|---|---|---|
| tx_d | clk_tx rise, port | ser8 d setup | minus ser8 d hold | flow/io_delays.csv |
| tx_idle | clk_tx rise, port | ser8 idle recovery | minus ser8 idle removal | flow/io_delays.csv |
| rx_w | rx_clk250 fall, port | des2to8 w delay_max | des2to8 w delay_min | flow/io_delays.csv |
| trim_e, trim_o, delay | clk_cfg, mean arrival | 2.0 | 0.0 | half a period for the route to the DACs |
| tx_en | clk_tx, mean arrival | 2.0 | 0.0 | as above |
| din | clk_tx, mean arrival | 1.0 | 0.0 | a quarter period outside |
| reg_addr, reg_we, reg_wdata | clk_cfg, mean arrival | 1.0 | 0.0 | a quarter period outside |
| din_take, dout, dout_valid | clk_tx, rx_clk250, mean arrival | 1.0 | 0.0 | a quarter period outside |
| reg_rdata | clk_cfg, mean arrival | 1.0 | 0.0 | a quarter period outside |

din has two cycles for setup, because gb16to8 takes it only on the clk_tx edge that ends
din_take and din moves on that edge. dout is timed at the full rate, although dout_valid marks
the second of the two cycles that each word holds.

### Measured interface timing

The logic's input and output delays in the OpenROAD flow come from flow/io_delays.csv, which
`make io-delays` (flow/io_delays.py) measures on the cells' schematics at tt, ss and ff. In the
benches, ser8 is clocked by tx_clkbuf and tx_div, so ck250's edge is the one the slice makes,
loaded by the logic's clk_tx input. Its eight d pins switch together from 200 Ω sources with 100 ps
edges and 7.5 fF of route. Setup and hold are found by bisecting the data edge against ck250's
rising edge, both taken at vdd/2 at ser8's pins. A point passes when every input flop takes the
right value with a clock-to-q at most 10 % above that of a capture with the data about 1 ns away.
The table gives the worse of rising and falling data. Recovery is found the same way on the release
of idle. Removal is the earliest release at which every flop holds its reset value within 10 % of
vdd until the next edge. des2to8's w delays run from rx_clk250's falling edge to each w crossing
over 128 bits of PRBS7, with the logic's input inverters as loads. The measured figures are given
below in ns.

| figure (ns) | tt | ss | ff |
|---|---|---|---|
| ser8 d setup | 0.071 | 0.098 | 0.060 |
| ser8 d hold | −0.024 | −0.016 | −0.028 |
| ser8 idle recovery | 0.213 | 0.246 | 0.191 |
| ser8 idle removal | −0.184 | −0.204 | −0.169 |
| des2to8 w delay, min | 0.177 | 0.226 | 0.142 |
| des2to8 w delay, max | 0.200 | 0.261 | 0.154 |

A negative hold or removal means that the data or the release may come that long before the clock
edge. The figures come from one run of `make io-delays` on 2026-12-21: 270 ngspice runs and 70 CPU
minutes.

### Results

The table below gives the flow's figures from one `signoff sim signoff/lane.toml flow` on
2026-12-21 at commit fea3d77. Every stage of the flow and the judge read the measured table
(flow/io_delays.csv). The flow took 10.5 minutes of wall time and 17.9 minutes of CPU time with
NUM_CORES = 2.

| figure | slow | fast | reported | limit |
|---|---|---|---|---|
| setup slack (ns) | 0.118 | 1.451 | 0.118 | ≥ 0 |
| hold slack (ns) | 0.203 | 0.122 | 0.122 | ≥ 0 |
| violations after detailed routing | | | 0 | 0 |
| derate in the final SDC (%) | | | 5 | ≥ 5 |

The slowest paths at the slow corner run from seq's one-hot WINDOW state into the delay code
(0.118 ns) and from the checker's history into its zero-run flags (0.166 ns). The first routed
run, at commit 15a820e, missed setup by 0.691 ns on 118 endpoints. The checker then added its
eight flags in one rx_clk250 cycle, and seq decoded its binary state in the cycle that chose its
next state and idle's request. doc/failures.md gives those paths and the changes that closed
them, after which the logic bench still gave 0 failures in 15 cases.

### Slow Liberty corner

The slow library (ss, 1.60 V, 100 °C) bounds the specified slow corner (ss, 1.71 V, 125 °C) on
the cells of the worst setup paths, because the higher supply gains more than the higher
temperature costs. `python3 flow/liberty_corner.py` runs benches/stdcell_corner.sp on the kit's
cell netlists with ss transistors at both points. Its path is a dfrtp_1 launching through or4_4,
nor2_2, a2111o_1, buf_12, mux2_2, or4_1, or3_1 and o31ai_1 into a dfrtp_1, with a fanout of three
and 5 fF of route on each net (buf_12 drives eight mux2_2 selects and 40 fF). Every stage, the
clkbuf_16 clock buffer included, was faster at the specified point, by 10 % to 18 %, so the flow's
slow-corner derate needs no increase. The table below gives the figures of one run on 2026-12-21
at commit 8d81d27.

| figure | 1.60 V, 100 °C | 1.71 V, 125 °C | ratio |
|---|---|---|---|
| clock pin to D, rising launch (ps) | 2348 | 2035 | 0.867 |
| clock pin to D, falling launch (ps) | 4038 | 3404 | 0.843 |
| slowest stage's ratio (clkbuf_16) | | | 0.899 |
| dfrtp_1 setup, rising data (ps) | 83 | 91 | 1.08 |
| dfrtp_1 setup, falling data (ps) | 158 | 116 | 0.73 |

Setup is scanned in 25 ps steps, so the rising data's 8 ps is within one step. With its setup
added, the path is still at least 12 % faster at the specified point.

## Rules from the design review

These rules come from the design review (doc/design_review.rst) and bind the parts they name.

- Logic, idle (second review, case 1): the half-word phase bits of gb16to8 (on clk_tx) and of
  gb8to16 (on rx_clk250) run on the ungated clocks, so that their relation survives idle whatever
  the number of cycles each side's gate swallows. The logic bench idles the two sides for cycle
  counts of different parity and compares user words after wake.
- Model (second review, case 2): the peak-distortion height is taken on the smaller half of the
  eye: h(t) = 2·(p(t) − Σk≠0 |p(t+kT)| − Σk |x(t+kT)| − offset − sensitivity), with the trimmed
  offset (12 mV) and the sensitivity subtracted from each half, not once from the full opening;
  the budget's model eye is then about 101 mV, not 118 mV. Its test is a known pulse with a
  non-zero offset.
- Flow (second review, case 3): the logic's input and output delays come from des2to8 and ser8 as
  measured at each corner (minimum and maximum), not the flow's default 20 % of the period.
  des2to8 changes w on rx_clk250's falling edge (built).
- Training (second review, case 4): the sequencer keeps the earliest complete error-free run of
  delay codes and has a retraining trigger that acts before the measured drift of the clock
  path with supply and temperature uses up the margin; the bench lane_held holds the codes found
  at tt while supply and temperature move to either end (rows prbs_errors_drift and
  prbs_errors_drift_cold).
- Model (second review, case 5): the odd slicer samples at t + DCD, where DCD is the clock
  path's measured duty error plus, in the worse direction, the bound of the row clk_amp_dcd
  (15 ps) for its spread with mismatch, because benches share no results. The bound of the row
  ckb_skew (10 ps), for the spread of the two delay chains' spacing, adds to it.
