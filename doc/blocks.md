# Blocks, ports and conventions

One subcircuit a file, `spice/NAME.sp`, holding `.subckt NAME ...` (private helper subcircuits of
that block may follow in the same file, named `NAME_*`). The architecture's budgets are in the
table at the end of this page; sizes are taken at the slow corner from the project's tables in
sizing/.

## Conventions

- Supplies: every subcircuit ends its port list with `vdd vss`. The slice has one supply; the
  benches give the aggressor and their own sources supplies of their own.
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
- Comments: each device line has a short comment giving the reason for its size and the table row
  it came from, e.g. `* gm/ID 12 at ss, L 0.15: sizing/gmid_nfet_01v8.csv`.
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
| slicer | inp inn clk trp trn q qb vdd vss | StrongARM, lvt input pair, NAND SR latch; decides on clk's rising edge, q = 1 when inp - inn exceeds its threshold; holds q while clk is low; trp, trn are its integrating nodes for the trim DAC |
| trim_dac | iref t0 t1 t2 t3 t4 t5 trp trn vdd vss | offset binary, t5 the MSB: code 32 trims nothing, a code above 32 raises the slicer's threshold (a larger inp - inn is needed for q = 1), 0 and 63 are the ends |
| des2to8 | de do clk_s clk_sb rst_n w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd vss | de from the slicer clocked on clk_s's rise, do from the one on its fall; w0 is the first bit received; w changes on rx_clk250's falling edge, so the logic captures it on the rising edge |

## Offset calibration

The slicers are trimmed with the far transmitter's data pair disabled (tx_drv en = 0). Both
final devices of each leg are then off, so the pair floats behind Cs and Rs and both receive
pads settle to the receiver's vcm through Rt. The slicers see zero differential input at their own
common mode, and no switch sits in the signal path. The logic's cal output reaches the transmit
side as tx_en = not cal through the TX-side synchroniser, and the sequencer waits 64 clk_cfg
cycles (256 ns) after each change of cal before it counts, because the synchroniser, the wire's
Rt·C and the floating driver node together take some 20 to 35 ns to settle.

## Link model and benches (boathook/)

The Python package boathook holds the benches that signoff runs as commands, the link model built
from the blocks' own transistor benches, and the measurements they share. A bench builds its
ngspice decks from $SIGNOFF_HEADER (the corner's models, temperature and vdd) and
$SIGNOFF_NETLIST (the slice's cells), runs them in $SIGNOFF_DIR and prints its figures as
`name = number` lines. It exits non-zero, with the reason, when a run or a measurement fails. The
lane also refuses a netlist in which a cell holds a behavioural element, and fails when fewer than
127 bits are compared.

The modules are listed below.

| module | command | function |
|---|---|---|
| lane | `python3 -m boathook.lane` (bench lane), `--held` (bench lane_held) | block benches and training at the row's point (the locked corner's with `--held`), then the whole slice in transistors at the trained codes and the model against it |
| model | `python3 -m boathook.model` (bench model) | block benches, the peak-distortion eye at 5 mm and over 8 mm by the cascade, the error-rate estimate |
| blocks | - | the transistor benches behind the model's snapshot: trim table, delay table, supply sensitivity, aperture, clock path, victim and aggressor pulses |
| cascade | - | tx_drv's source and the receive loads from ngspice, cascaded with the interposer ladder at other route lengths |
| budget | `python3 -m boathook.budget` | the worst-case eye with every term named, from the last model run |
| logic_bench, logic_tb | `python3 -m boathook.logic_bench` (bench logic) | the logic's cocotb cases on Icarus around a link emulator built on the model, then the reset test |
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
is driven by a tx_drv of its own, on a supply of its own, with an unrelated PRBS15.

The measurements work in SI units (s, V, A, J) on waveforms whose time strictly increases. Each
one raises an error on an input it cannot measure and never returns a figure from a partial or
guessed input. The pattern generators shift each new bit in at bit 0 of the seed, which holds the
latest bit, so from the all-ones seed PRBS7 starts with six zeros and a one, and PRBS15 with 14
zeros and a one.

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

The register map is on clk_cfg, 16 bits wide. A read returns the register at reg_addr in the same
cycle, and a write takes effect on the clk_cfg edge with reg_we high.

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

Training runs in about 39,000 clk_cfg cycles (157 µs): the trim search in about 550 cycles, the
centring over 128 codes in about 37,800 and the alignment in under 950. The centring keeps the
earliest complete error-free run of codes (the first of the longest runs that touches neither end
of the range, if there is one) and sets its centre. After training, with retrain_en set, the
margin monitor moves the delay code by the MARGIN step (3 codes, about 40 ps) to each side after
every centre window and raises retrain_req on errors at either side.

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
  (15 ps) for its spread with mismatch, because benches share no results.
