# Design failures met

Each first cut that did not work, with its cause and its fix, newest last within each part.

## Measurement code (boathook/measure.py)

- `margins` could not wrap a sampling phase around the UI. Cause: the eye record did not carry
  its UI. Fix: `Eye.ui`, set by `eye()`; `margins` refuses an eye without it.
- The test's waveform builder repeated time points when an edge lasted a whole UI, which the
  reader's strictly-increasing time check refused. Fix: edges that touch share one breakpoint.
- A repeated-time garbled case wrote a time that went backwards instead, so repetition went
  untested; a mutation of the check showed it. Fix: the case repeats the previous row's time.
- A first lane comparison searched every shift of the received stream; at a large shift only a
  few bits overlap, so an error-free sliver could beat the true alignment and hide errors. Fix:
  the shift is bounded by the slice's latency (MAX_SHIFT = 96 bits) and at least 127 PRBS7 bits
  must be compared.

## Sizing tables (sizing/)

- fT first used the model's cgg alone, which leaves out the overlap capacitance: 0.76 fF against
  1.25 fF from the gate current of an .ac run (nfet, L 0.15, VGS 0.9 V, tt), so fT read about 60 %
  high. Fix: the overlap terms are added, and every run checks fT against the .ac gate current.
- The first table test required gm/ID to fall at every step of current density; the pfet's curve
  has a bump below about 1 uA/um. Fix: the fall is required above 1 uA/um, where blocks are sized.
- The first test compared fT at ss and ff at every VGS, but the hot slow corner leaks more at low
  VGS. Fix: compared at equal gm/ID (6, 8, 10) and at VGS 1.7 V.

## Channel (channel/)

- A skin-effect corner of 17 GHz (two skin depths in 1 um of copper) forced 0.37 nH/mm of
  internal inductance on an 80 Ohm/mm wire and read about 0.1 dB too little loss. Fix: the
  corner set from a solid wire's internal inductance (mu0/8pi): 127 GHz.
- Two skin branches fitted only to 25 GHz left one branch at 0 Ohm, which the ladder reader
  refused. Fix: one branch at 40 GHz, fitted to 50 GHz; zero branches are dropped.
- The channel tests first took 168 s: multi-threaded BLAS on a shared machine and a 1 ps step.
  Fix: single-threaded BLAS, a 2 ps step, the transfer evaluated to 60 GHz only; now 5 s.

## Receiver termination and clock amplifier (spice/rx_term.sp, spice/clk_amp.sp)

- clk_amp's first pfet diode loads (2/0.3 um at 80 uA) put stage 1's output at 0.43 V and the
  amplifier did not switch. Fix: loads widened to 6/0.15 um with cross-coupled pfets; output
  common mode 0.7-0.85 V.
- With stage 1's output near 0.7 V the self-biased stage's nfet half starved (its tail at 4 mV)
  and took 370 ps. Fix: a 300 uA tail and wider loads; about 150-170 ps remain.
- Minimum-size balancing inverters left ck's duty at 46.8 % at ss. Fix: balancing inverters equal
  to the main ones (1/2 um): 49.2-49.9 % at every corner.
- The first clk_amp bench counted its source amplitude twice (359 mVppd for 180). Fix: the
  source scaled to give 180 mVppd at the pads.
- Counting ck's crossings from t = 0 failed when the first edges moved. Fix: crossings counted
  after 7 ns and taken modulo the period.
- The first cut missed its budgets: 493 ps of delay at ss against 250 ps, and a duty error with
  mismatch of 33.6 ps (seed 11 of 20 at tt) against its 15 ps allocation, as the second review
  predicted. Fix: the second cut below (duty-correction loop; 10.85 ps worst of 20 seeds).

## Slicer and trim DAC (spice/slicer.sp, spice/trim_dac.sp)

- The slicer remembered its previous decision (±0.7 to ±4.7 mV): with the NAND latch driven
  straight from the StrongARM's outputs, only the side that switches gets the output's Miller
  charge. Fix: the NAND's set input on its bottom nfet and a two-inverter buffer per side; memory
  ≤ 0.09 mV.
- The first cut took 370 ps to decide at ss, mostly in a weak 1 um NAND pull-up and a small
  tail. Fix: tail 12 um, NAND pull-up 2.5 um, skewed buffers.
- The trim reached only −27/+15 mV: switches steering one shared sink put the bit's capacitance
  on the node it trims, against the current. Fix: an array on each side, switches under the sinks.
- A one-cycle threshold read started from a fully settled precharge, unlike in use, and read
  48 mV of reach for 58. Fix: two cycles a step, the second read.
- A cascode between each DAC array and the integrating nodes brought the ss decision to 268 ps
  but cut the ff reach to 32 mV; dropped. Open: clk to q at 5 mV is 314/366 ps at ss with the DAC
  attached, against the 250 ps budget.
- clk_amp's second cut: a single 100 kOhm/100 fF filter in the duty-correction loop charged from
  the DC operating point at its open-loop rate: ck's high time overshot by 50 ps at 12 ns and
  took over 35 ns to settle. Fix: two 1.2 ns sections; settled in about 15 ns.
- With the loop closed, the nominal duty error stayed at 3.9 ps (tt) and 8.2 ps (ss): a rise/fall
  asymmetry common to ck and ckb is invisible to a loop that compares them. Fix: output inverter
  sizing and a stronger cross-coupled pair.
- A larger correction pair (W 12, 80 uA) loaded stage 1's outputs without adding loop gain
  (seed 11: 10 ps instead of 8.8). Kept at W 6, 60 uA.
- Removing the x/y inverter level saved about 95 ps at ss but moved the duty to 53.7 % at ss with
  p/n = 2 output inverters; p/n 1.2 left 1.1 % between 180 and 300 mVppd. Fix: a cross-coupled
  pair at half the inverters' size, p/n 1.45.
- Removing stage 1's cross-coupled gain boost cost 10 ps and 3 % of duty; it stays.
- Still open: clk_amp's delay is 410 ps at ss against its 250 ps budget, and 1.08 mW at tt.
- The forwarded clock was lost at ss, 1.71 V, −40 °C, a point inside the specified range that no
  locked corner pairs: rx_term's series gates passed 118 of 200 mVppd, and clk_amp's regular-Vt
  nfet pair had no headroom at a 0.855 V common mode. Fix: rx_term without series gates
  (calibration moved to the far transmitter's enable), and clk_amp AC-coupled into self-biased
  inverter chains.
- The first AC-coupled clk_amp still lost the clock at ss, −40 °C (duty 14.6 %, ck up to 1.02 V):
  the two thresholds (0.82 + 0.91 V) exceed 1.71 V there, so the self-biased inverters ran at
  5 µA instead of 52 µA, and a single correction pair comparing ck with ckb collapsed its tail as
  the duty fell. Fix: four stages with the first one four times the second, and a loop for each
  phase against vdd/2 through an OTA with a difference-current output.
- That loop oscillated at ss, −40 °C with a period of about 16 ns. Fix: a dominant 14 ns filter
  pole and the feedback resistor halved.
- Junction areas raised the ss delay from 226 to 275 ps. Fix: multi-finger devices, a smaller
  third stage and a quarter-size cross pair: 212 ps.
- The duty crept by about 1 ps every 4 ns at 20 ns (the first stage's bias, Rf·Cc about 20 ns),
  2.7 ps at ss, −40 °C. Fix: Rf 65 to 33 kΩ and the loop's tail 0.5 to 4 µA: at most 1.3 ps.
- The duty settled at 51.1 to 51.3 % at ff (finite loop gain, and ck's duty at vdd/2 sits 0.45 %
  above its mean). Fix: the 4 µA tail and the loop's reference at 0.4955·vdd.
- The fix for the one-cycle threshold read above never reached the slicer bench: each bisection step
  stopped at 1.25 ns, before the second clk edge at 1.3 ns, so raw_offset, trimmed_offset and
  trim_range came from a first decision started at the operating point, and q and qb each drove an
  inverter that des2to8 does not have. Fix: every step of the bisection and of the code search runs
  two cycles on the same input and reads q at 2.25 ns, after the second clk fall, and q drives
  des2to8's first flip-flop on clk_sb as in the decision bench, with qb unloaded. Reach and step
  grew by about a fifth at every corner. Each decision's swing on trp and trn reaches the trim DAC's
  iref node through the sinks' drains, and at tt iref stands at 0.775 V before the second edge
  against 0.750 V at the operating point (code 63). The table below gives the figures on the
  extracted slicer, nominal and over 20 seeds as the rows take them
  (`signoff sim signoff/lane.toml slicer --corner C --samples 0` and `--samples 20`, before at
  9e7e0f8 and after at 5de8e72). Every row is met before and after, and no decision was unclear.

  | figure | tt before | tt after | ss before | ss after | ff before | ff after |
  |---|---|---|---|---|---|---|
  | raw_offset_mv, nominal | −1.86 | −1.66 | −1.46 | −1.86 | −2.64 | −2.44 |
  | raw_offset_mv, sigma of 20 seeds | 7.35 | 7.35 | 7.20 | 6.90 | 8.10 | 8.11 |
  | trimmed_offset_mv, nominal | 0.29 | 0.49 | 0.49 | 1.66 | 0.49 | 0.49 |
  | trimmed_offset_mv, worst seed (at most 12) | 0.88 | 1.27 | 1.07 | 1.66 | 1.07 | 1.46 |
  | trim_range_mv, nominal | 52.1 | 63.1 | 66.0 | 79.1 | 49.0 | 60.7 |
  | trim_range_mv, worst seed (at least 40) | 46.3 | 56.3 | 59.2 | 70.1 | 43.4 | 54.1 |
  | lsb_mv, nominal | 1.69 | 2.04 | 2.13 | 2.54 | 1.58 | 1.96 |
  | lsb_mv, largest seed | 1.78 | 2.15 | 2.24 | 2.67 | 1.67 | 2.07 |

  A nominal run takes 2.1 times the CPU time (15 to 32 s at tt), a third of it for the flip-flop and
  its clock buffer. Open: iref settles only after about 15 cycles, at 0.810 V (tt, code 63, zero
  input). The same deck with 16 cycles a step put the ends at −83.1 and +77.1 mV at tt, as 24 cycles
  did (−67.1 and +61.4 mV at the second decision), and at −103.8 and +92.9 mV at ss, a step of
  3.1 mV (nominal). Near the threshold the first of the two equal decisions is itself marginal, and
  the second depends on it. At ss, code 32, nominal, the second flips at −1.85 mV after a 0 and at
  −0.75 mV after a 1, so a bisection can end on either edge, and the nominal trimmed offset at ss,
  1.66 mV, exceeds half a step.

- The drawn cell missed the deserialiser's 450 ps at ss, 1.71 V, −40 °C: 458 ps for 5 mV (q's rise
  393 ps), a point that no row covered. Cause: q = NAND(snb, qb) fell only after qb had risen
  through the other NAND, one NAND delay after q's rise would have come. Fix: each output is
  driven from both sides, q pulled down from r1 and qb from s1 by 3 µm nfets, with the NAND
  stacks cut to 1 µm to hold only; row decision_time_cold. The first cut with the pull-downs alone
  gave 375 ps for q's fall and 413 ps for its rise (s1 and r1 now carry the pull-downs' gates), so
  the first inverters' pfets went from 2 to 4 µm (381 ps on the drawn cell). Those larger inverters
  left sn and rn short of vdd at the next clock edge at ss, −40 °C, and the threshold moved by
  1.4 mV with the previous decision (0.45 mV before). The sn/rn precharge went from 1.5 to 2.5 µm:
  memory 0.29 mV and 373 ps on the redrawn cell (table in doc/blocks.md, slicer).
- A stronger second inverter (3 µm nfet) was tried for q's rise and gave nothing (381.6 ps at ss,
  −40 °C, and 10 ps slower at ss, 125 °C), so it stayed at 2 µm.
- The release check on that cell failed at ss (125 °C): the model's and the lane's aperture bench
  stopped on an undecided q (0.2 to 1.1 V at 2.28 ns) at the bisection's last steps. A decision
  still open when clk fell had left s1 and r1 high and snb and rnb low, so q and qb were driven from
  both sides, and in precharge the 0.42 µm first-inverter nfets cleared s1 and r1 only after some
  400 ps; the 1 µm hold stacks were still resolving at the read. First fix: first-inverter nfets
  0.84 µm and second-inverter pfets 2 µm, which let go of q and qb early in precharge. The aperture
  bench at ss then passed, and at ss, −40 °C it stopped on q = 0.62 V. On the extracted netlist,
  with the aperture deck's bisection started from two brackets at ss and ss, −40 °C, 2 and 3 µm
  cross pfets still left an undecided step and 2 or 4 µm hold stacks left none. Fix: 2 µm stacks,
  and the pull-downs cut to 2 µm (two 1 µm fingers) to fit below them: 258.9, 362.8, 182.7 and
  388.8 ps at tt, ss, ff and ss, −40 °C, memory 0.10 to 0.26 mV.
- With undecided reads failing the slicer bench (row slicer_undecided), one read of q at ss,
  mismatch sample 7 of 20, ended between 30 and 70 % of vdd 1.95 ns after the clock's rising
  edge (`signoff sim signoff/lane.toml slicer --corner ss --samples 20` at 368daf6). ff gave none
  in 20 seeds. The same sample's deck run by plain ngspice gave none, with thresholds some
  0.2 mV apart, so the read lies on a threshold to within the bisection's 0.195 mV cell. Not
  fixed: the row stands in signoff/pending until the slicer is timed with the lane's clock.
- The decision and aperture benches drove clk from a 40 ps ramp through 100 Ω and read the
  decisions from the first cycles, while the lane clocks the slicer from rx_clkbuf into both
  slicers and des2to8's clock buffers, and iref moves for some 15 cycles after the start. With
  probe lines added to the decision deck of 88001f6, clk_s rose in 75 ps at tt and 94 ps at ss, −40 °C
  (20 to 80 %), 271 and 340 ps after the source's edge, and iref's mean over a cycle went from
  0.750 V at the operating point to 0.737 V (tt, code 32) and from 0.805 to 0.796 V (ss, −40 °C),
  within 0.2 mV of its end by cycle 20. Fix: both benches drive rx_clkbuf from inverters sized as
  dline's output drivers, with the odd slicer and its trim DAC on clk_sb, des2to8's clock buffers
  on both phases and fe0 on q. The decision bench runs twenty cycles of its pattern before the
  first decision it measures and reads each decision 50 ps before the next rise of clk_s. The
  aperture bench runs twenty cycles once, and each bisection run starts from that run's end state,
  failing if iref moves more than 2 mV over its first cycle.
- Three cheaper starts for the aperture's bisection runs were tried and dropped, each read at tt
  by `signoff sim signoff/lane.toml model --corner tt`. Holding iref at its settled value through
  the operating point and letting it go at 50 ps left it 12.97 mV below that value at the measured
  edge (aperture 39.10 ps, 64ecffb), and holding it until 50 ps before the first edge left it
  2.86 mV below (39.39 ps, 6983670). The floating sources of the switched-off sinks sit at 0.51 V
  at the operating point and at 0.09 to 0.17 V when running (probe lines added to the decision
  deck of 88001f6, and the settling run at 7166c8d). Starting the trim DAC's own nodes from the
  settling run as well still left 2.14 mV (40.50 ps, 7166c8d). Starting every node from the
  settling run's end state at the same clock phase left 0.013 mV (40.20 ps, ac6e236).
- Clock to q fell at every point on the lane's clock, and both rows stay met. The table gives
  tcq_ps before (clean CI at 9ac447b) and after (`signoff sim signoff/slicer.toml decision
  --corner tt,ss` and `--corner ff` at 88001f6). The deck takes about 2 CPU minutes a point
  against 22 s.

  | figure | tt | ss | ff | ss, −40 °C |
  |---|---|---|---|---|
  | tcq_ps before (ps) | 258.92 | 362.84 | 182.65 | 388.83 |
  | tcq_ps after (ps) | 253.91 | 350.82 | 178.73 | 375.68 |

  Row decision_time went from 362.84 to 350.82 ps (ss) and decision_time_cold from 388.83 to
  375.68 ps, against 450 ps. The model bench's aperture at tt went from 43.61 ps (`signoff sim
  signoff/lane.toml model --corner tt` at 1d63daf) to 40.20 ps (the same at ac6e236). At ss it
  went from 76.90 ps (lane bench in the clean CI at 9ac447b) to 93.52 ps (`signoff sim
  signoff/lane.toml model --corner ss` at 1b9237e), and the lane's modelled decision instants move
  later by as much. The aperture bench took some 114 s of wall time at tt against 25 s, and the
  clock bench 326.0 CPU s against 237.8.
- doc/blocks.md stated the memory of the previous decision as below 0.4 mV at every corner, and the
  README and the datasheet gave the slicer bench's offset after trim, both read as the slicer in
  use. Both figures are taken one or two decisions after start-up, while iref and the floating
  sources of the trim DAC's switched-off sinks still hold their start-up state. In use they settle
  within some 15 cycles. A run of the extracted slicer settled as in use (clocked through rx_clkbuf
  for some 10 ns before the first trial, with the odd slicer and des2to8 on the other phase, outside
  CI and not committed) gave a memory of the last decision above 0.4 mV at every corner, largest at
  ss. Cause: the trim DAC, because the memory fell below 0.4 mV with trim_dac taken off trp and trn.
  With mismatch the same run gave trimmed thresholds larger than the bench's figure, still inside
  the 12 mV of the offset row, and the code that the logic's near step keeps depends on noise and on
  that memory. Fix: the statements are narrowed to start-up, and the settled memory and the larger
  running threshold are stated (doc/blocks.md, slicer, with the README and the datasheet). No
  circuit, bench or row changed, and no bench in CI reads the settled slicer.

## Flip-flop and deserialiser (spice/dffr.sp, spice/des2to8.sp)

- The word counter stuck at 00: the first Johnson flip-flop's d was wired to the second's q, not
  its qb, so no rx_clk250 edge came and no word was loaded. Fix: d from qb (00, 10, 11, 01).
- The deserialiser bench's first check never ran: in an ngspice control block `>` and `<` are
  output and input redirection, so the comparisons did nothing and wrote a stray file. Fix: gt,
  lt, ne, le.
- Taking de straight on clk_s would have left only the slicer's 100 ps minimum delay, less the
  block's clock buffer, as hold margin. Fix: de is taken first on clk_sb (about 300 ps setup and
  500 ps hold).

## Transmit side (spice/tx_*.sp, spice/ser*.sp, spice/pad_esd.sp)

- The kit's plain ESD diodes stalled the simulator: their series resistance at these areas is
  about 5e-11 Ohm, which cost some 20 Newton iterations a time point; the first bench had not
  finished after 14 CPU minutes. Fix: the kit's `_esd` forms of the same two diodes (1.11 Ohm in
  series), their area divided by 1.54 to keep the capacitance.
- ser8's first cut had one final mux and a splitter (an always-on gate on one side, an inverter
  on the other), so rise and fall did not cancel: 8.4 ps of duty error at tt, 20.7 ps at ss.
  Fix: the last stage doubled (a second ser_mux on the complements, mirrored buffers,
  cross-coupled); ≤ 1.35 ps.
- ser8's last stage failed setup at ss: the 500 MHz outputs moved about 520 ps after ck1 rose, at
  or after the ck1 edge that passes them. Fix: both retimed by dffr on ck1's rising edge (1 ns
  more latency).
- tx_clkbuf's 4/8 um output stage gave 83 ps edges at ss. Fix: 6/12 um, 69 ps.
- tx_clkbuf's single-ended duty was 50.64 % at ff with p/n = 2 in its first stage. Fix: p/n 2.33.
- tx_drv's enable first drove the NAND and NOR straight from the data input, which raised ser8's
  load from 6 to 10 µm and slowed its q edge from 67 to 79 ps. Fix: an input inverter for each
  leg, fed from the opposite input; the driver is 35 ps slower, alike on the data and clock pairs.

## Delay line and receive clock buffer (spice/dline.sp, spice/rx_clkbuf.sp)

- `m=` on a subcircuit instance did not reach the kit's transistors, which are subcircuits too,
  so units were counted once. Fix: a unit-count parameter passed to each device's `m`.
- A 1x1 um MIM unit made the delay per unit 2.7 times larger at ss than at ff, so ss steps would
  be too large for the ff range. Fix: a switched MOS capacitor (ratio 1.43).
- A MOS capacitor with its gate on the node and its switch to vss loaded the line almost as much
  off as on (60 % more base delay). Fix: the switch in series, the capacitor behind it.
- 16 stages of 8 units lost the clock at ss, code 127. Fix: 32 stages of 4 units.
- The first edge after the operating point was 70 ps off at ss (charge stored on the switched
  capacitors), and a clock started at the operating point swallowed its first pulse. Fix: the
  bench steps the code in before the clock starts and measures the second of two periods.
- A half unit with a half-area capacitor weighed 0.75 of a unit and halved the 63-to-64 step.
  Fix: the half unit is the switch alone.
- A whole LSB unit on one odd node stepped the rising and falling edges differently (16 against
  11 ps at tt). Fix: the LSB split across an odd and an even node.
- An odd inversion count (35) skewed clk_s against clk_sb by about 7 ps. Fix: 36 inversions and
  an output pfet/nfet ratio of 2.67.
- Open: the delay bench takes 14 to 20 CPU minutes per corner (128 transients on some 550
  transistors), against about 2 planned.
- A short line (code 0 with rx_clkbuf at most 500 ps at tt, eight loaded nodes a chain instead
  of 32) was built three ways and is not in the product; the long line stays. The attempts are in
  the history (daf114a, a71b8e1, a1afec6) and in the figures below.
  - An nfet switch onto a MOS capacitor, as in the long line, on six to eight nodes: the switch
    passes the node only up to vdd − Vt, so its capacitor loads the rising edge alone (at ss, code
    127, 190 to 290 ps a rising node against 60 to 75 ps falling). The high time then shrinks from
    node to node, and the line lost the clock at ss near code 127 beyond some 775 ps of range (runs
    outside CI). Fix tried: a transmission gate per unit, which loads both edges alike.
  - Transmission gates onto lvt MOS capacitors, 156 transistors (a71b8e1, delay bench `signoff sim
    signoff/lane.toml delay -j 3`): code 0 457.7, 600.3 and 355.7 ps at tt, ss and ff; range
    637.8, 731.4 and 525.7 ps; largest step of a single edge 28.5, 22.7 and 24.2 ps, smallest 1.4,
    0.8 and 1.2 ps; duty added at most 4.5 ps. It failed on four counts. The lvt devices break the
    specification's rule that only the slicer uses them. The glitch case gave 4 extra edges and 6
    runts at ss (2 runts at tt): a unit of some 30 fF, floating while off, shares its charge with a
    node of some 20 fF when it switches on. The short delay table (code 0, single bits, 63, 127)
    missed the full one by 6.1, 6.7 and 5.2 mean steps (row delay_sum_err, at most 1), up to
    38.6 ps near code 95 at ss: a node's delay depends on the units of its neighbours, which a sum
    over bits with one interaction term does not follow. The chains' spacing under mismatch (bench
    ckb_skew, 20 seeds at code 64, tt) was 484.8 to 519.9 ps at half this size (daf114a) and 489.4
    to 511.9 ps at this size with 6 % less capacitance, against 490 to 510.
  - The kit's nfet_01v8 in place of the lvt devices, each bit split between nodes of both edge
    polarities (a1afec6): the capacitors load the falling edge more than the rising one, and the
    line lost the clock at ss code 127 before the range at ff reached 516 ps. MIM capacitors
    (linear) raise the range at ss to 1.75 times that at ff, and the clock was lost at ss before ff
    reached 494 ps (runs outside CI).
  - The limit found: at 1 GHz a node's edge must finish inside the half period, so at ss a loaded
    node may add only some 100 ps, and eight nodes are what code 0 at 500 ps allows. Next: nine
    nodes with capacitors that load both edges alike (an nfet and a pfet capacitor a unit),
    rx_clkbuf's first stage doubled to win back the ninth node's code-0 delay, units that switch on
    slowly or at a known level, and a short delay table that follows the nodes.
- The delay bench read its second period with the code stepped in before the clock starts. A
  heavily loaded line starts from its operating point rail to rail and can swallow an edge at ss
  near code 127, which the lane, whose clock never restarts, does not do. The short line's bench
  (a71b8e1) steps the code in while the clock runs at code 0 and looks for each code's edges near
  the previous code's; an idle exit, which restarts the clock at the trained code, is not covered
  by it (review Q2).

- slicer_t's offset line (tline, not in the product; 87020a1, a commit that did not land): two inverting stages from ckd with
  switched MOS capacitors on both nodes, 5 bits, regular-Vt devices. Its delay bench
  (`signoff sim signoff/lane.toml tline --corner ss|ff` at 87020a1) put slicer_t's instant at
  -42.9 to +74.4 ps from clk_s's rise at ss (largest step 5.86 ps, monotonic, longest delay
  286.2 ps) and -28.6 to +84.0 ps at ff (5.61 ps, 215.3 ps). ff needs some +80 to +114 ps, so the
  reach falls short there, and the longest delay at ss passes the 250 ps that the plan allows a
  delay of slicer_t's own. The cause is in the plan's numbers: the delay that tline must give is
  the needed offset plus rx_clkbuf's own delay (163.6 ps at tt, 211.4 at ss, 131.0 at ff), which
  comes to some 207 to 268 ps at ss, 232 at tt and 211 to 245 at ff, nearly the same at every
  corner, while a CMOS line is 1.4 to 1.7 times slower at ss than at ff. A line whose top code
  reaches ff's crossing is some 350 ps long at ss. Next: read the 250 ps bound as the offset
  between slicer_t's instant and the slicers' (tline less rx_clkbuf, both drifting alike if
  tline's stages copy rx_clkbuf's), which the line meets at every code, and scale the switched
  capacitance some 1.4 times for ff's reach; tline's edge at code 31 and its load on ckd against
  ckdb are still to be measured.

## Lane bench (boathook/lane.py)

- The first lane deck ran with ngspice's default SPARSE solver and a 2 ps step limit: 16 CPU
  minutes had not reached 20 ns. Cause: some 1,700 transistors at 10 ms a matrix load and 500
  time points a nanosecond. Fix: KLU, a 10 ps step limit under the truncation-error control, one
  PRBS7 period with the preamble (about 16 CPU minutes a corner).
- The stimulus first let PRBS7 (which starts with six zeros) follow the run of zeros straight
  away, so the run read 38 bits; the run-end finder refused it. Fix: an alternating word between
  the preamble and the PRBS.
- The first delay-code sweep lost code 32: ngspice wrote its time stamps with 7 digits, two time
  points 10 fs apart printed equal, and the waveform reader refused the file. Fix: 12 digits.
- A lane run under signoff first ran ngspice without a .spiceinit in its folder (no one-thread
  setting, no kit compatibility mode). Fix: the lane writes its own .spiceinit, as signoff's
  decks have.
- The lane's margins at code 16 (18 ps to the late edge) and code 64 (40 ps) came with 8 and 1
  errors: the slicer decides some 38 ps after its clock edge, so a late margin under about 40 ps
  at the clock edge is outside the eye. Kept as measured; the clock-path bench of the model is to
  add the aperture (review R1).
- The lane's supply was split into one 0 V ammeter a block group, so that the datasheet can give
  the energy per bit by block. With the ammeters listed before the blocks, the transient operating
  point (KLU) diverged at tt. Fix: the ammeters are listed after the blocks. Over a 5 ns start
  the deck then took the same 643 time steps as without them, its voltages within 24 µV, and the
  whole tt lane kept its figures (`signoff sim signoff/lane.toml lane --corner tt --at temp=25`,
  commit 996101e: 0 errors of 127, eye 207.7 mV, 4.513 pJ/b against 4.51).
- A shorter preamble (runs of 24 bits instead of 32, still some 8 of the transmitter's DC-path
  time constants at ss) was tried to cut the lane's CPU. At tt it moved the late margins by 3.2
  and 4.5 ps and the settled swing by 0.7 % (206.4 against 205.0 mV): the run's end is not settled
  to the swing's 0.2 %, and the coupling capacitors' charge at the PRBS's start changes the eye.
  Rejected, the preamble stays at 32. ngspice's bypass alone, on the same deck from the clean
  CI run at 6ad89b6, cut the deck's CPU from 939 to 782 s with the margins within 0.1 ps, the
  eye within 0.03 mV and the swing within 0.01 mV, and is kept.
- The typical corner's codes held with the receiving die at 1.71 V, the transmitting die at
  1.89 V and −40 °C gave 17 errors of 127, with late margins of −10.9 and −10.7 ps
  (`signoff sim signoff/lane.toml lane_held --corner tt --at vdd=1.71 --at vdd_tx=1.89 --at
  temp=-40` at 368daf6). Cause: the clock path's CMOS delay, which the data path does not
  repeat, moved each instant 247 ps later against the data, against 233 ps of late margin at
  the training point. The same codes with both dies at 1.71 V and 125 °C had left 60 ps. Not
  fixed: the row stands in signoff/pending, and the clock is to be tracked in user mode.
- The slow corner's codes held at 1.89 V, −40 °C read 0 errors although each instant had moved
  443 ps early, into the previous bit: the comparison searched the latency over 96 bits afresh.
  Fix: the held lane reads each slicer's latency against its training point's model, and a slip
  counts every compared bit as an error (127 errors there, at 85c9933).
- The first deck on two supplies read ck250, q and the aggressor at vdd/2. Fix: the
  transmitting die's nets are read at vdd_tx/2, and each die has its own reset source.

## Training logic and its bench (rtl/, boathook/logic_tb.py)

- Instances named `checker` and `cell` are SystemVerilog keywords, which Icarus and read_slang
  refused. Fix: renamed.
- `rename` in a `yosys -c` Tcl script called Tcl's own command, so synthesis under `-q` failed
  silently and left a stale cell count. Fix: removed; the script fails on any latch but the clock
  gates and on any unmapped cell.
- A trim failure kept cal at 1, so tx_en stayed low and the link never came back. Fix: cal is
  released on every failure path.
- At the slow Liberty corner, comparators and adders mapped to maj3 chains (about 0.8 ns a stage)
  gave −8 ns of slack before layout. Fix: the meter's results copied into clk_cfg registers and
  the comparisons registered in two stages, a split time-out counter, a three-stage checker, rx_w
  registered and the slip taken in two steps: −0.8 ns before the flow's sizing.
- The first eye-wrap case moved the model's latency the wrong way. Fix: it shifts by the
  centre's delay and checks that an error-free run starts at code 0.
- The emulator's per-bit numpy calls cost about 70 µs a word. Fix: four words at a time.
- User words were first compared from reset, so words taken before training counted. Fix: the
  bench trains with tx_prbs set and compares from the switch to user words.
- The case idle_wake failed: gb8to16 flagged the transmit side's idle fill (0xFF bytes sent
  while the receive side drained and before it stopped) as user words, about 16 words of 0xFFFF
  an idle, and the first words after wake were fill. Fix: the transmit side sends a mark word
  (0x5A3C) in the first word slot after a stop and after a wake, and the receive side drops the
  fill between them while the synchronised stop request is up. A user word equal to the mark and
  in flight when a stop begins is still dropped, with any all-ones words right after it.
- With the idle request's old cancel, or a quick second request, the request could fall before the
  stop mark arrived or rise before the wake mark. Fix: the request holds for a whole drain in
  both directions.
- After a centring failure the delay stayed on the last code swept, which can be a code with no
  receive clock. Fix: it returns to the code in force before centring.
- The first routed run (commit 15a820e) missed setup by 0.691 ns at the slow Liberty corner, on
  118 endpoints. prbs_chk added its eight error flags in one rx_clk250 cycle through three adder
  levels (−0.691 ns into flagged_held). seq decoded its four-bit state in the same cycle that chose
  its next state, its codes and idle's request (−0.516 ns into the state, −0.486 ns into idle's
  count), and the stuck test of the trim check, the run's start test and the time-out's zero tests
  sat in front of the same multiplexers. The read path from reg_addr to reg_rdata had only the
  2 ns left between the two port budgets (−0.401 ns), and dout_valid kept only 0.023 ns. Fix: the checker registers its flags, adds
  them in two halves and then sums the halves, one stage each, with the count window's enable
  delayed to match and the meter's finishing wait two cycles longer. seq's state is one-hot and
  its stuck, run-start and pick tests are registered, and the time-out, idle and the meter keep
  their counters' zero flags in registers. reg_rdata is registered, and gb8to16 registers
  word_valid into the second cycle of each word. The logic bench still gave 0 failures in 15
  cases, the planted checker fault was still caught, and the flow met setup by 0.118 ns at
  commit fea3d77.
- A review of that change found idle's registered zero flag cleared on every load of the drain
  or wake count, so a count of 0 would have left the flag wrong and the counter would have wrapped
  round, 64 cycles late. lane_logic loads 16 and 4, so the built design never showed it. Fix: the
  flag takes (count == 0) on each load; simulation-only checks compare every zero flag with its
  counter in idle, rx_meter and seq, and a pytest drives idle alone at counts 0, 1 and 2 (30 checks
  fired on the old code).

## Flow (flow/, boathook/flow.py)

- With a 1 µm core margin, detailed routing left 17 spacing violations between the right edge's
  met3 pins and the power grid's VDD. Fix: a 4 µm core margin (flow/config.mk); 0 violations since.
- The platform's adder map built ripple chains of full-adder cells, 0.75 ns a bit at the slow
  corner. Fix: the map is left out, and Yosys builds its own carry-lookahead.

## Datasheet (boathook/datasheet.py)

- The record's first reader was written against single-bench runs and refused the first full
  sign-off run: a full run gives a sigma row as one value at "tt, sigma of 20 samples" rather than
  its samples, and the command benches without corners (logic, flow) carry the netlist
  "configured". Fix: such a where-string is read as the run's own summary, used only for a row of
  that statistic and never beside samples, and "configured" is a netlist kind; tests of both.
- The first run of the crossings' generated configuration errored on every row at ff, 1.71 V,
  125 °C: the crossing moved vdd_tx with vdd, and signoff refuses to move a parameter that a deck
  never reads. Fix: a crossing leaves vdd_tx at its corner's value.
- The README named the clean CI run at 114a2d3 for its results, but its trained delay codes at ss
  and ss, −40 °C (36 and 24) and the budget's drift (+273 and −212 ps at tt, +217 and −485 ps at
  ss, 75 ps of jitter) were left from an earlier run, while the record and signoff/pending held 35,
  23, +277, −214, +218, −505 and 76 to 77 ps. Cause: the README is written by hand and only part of
  it was brought up to that run. Fix: the README takes the record's codes and the pending row's
  budget, which `python3 -m boathook.budget --run` gave again on the lanes of the clean CI run at
  b889bab.

## Tests (tests/)

- A dry-run test of the Makefile first included `make -n test`. Make runs a recipe line that calls
  $(MAKE) even in a dry run, so the test started a real sign-off run. Fix: the dry-run test covers
  lane, slicer, model and layout, whose recipes do not call $(MAKE); test draws the slicer through
  the same prerequisite.

## Block benches of the model (boathook/blocks.py)

- Starting only clk_amp's filter nodes settled left a transient of about 40 ps over 5 ns in the
  clock path's delay: the clock stays static for about 0.7 ns before its first edge reaches
  clk_amp, and the filter's 1 ns sections drift meanwhile. Fix: every front-end node starts from
  the end state of a short front-end run.
- `.ic` across the channel's inductors stalled the run at t = 0 (timestep too small). Fix: the
  nodes between the channel's resistors and inductors are left free.
- The AC-coupled clk_amp starts at mid-rail and drops its first edge, which broke the pairing of
  edges by count. Fix: ck1 is paired with cka within one period, on settled edges.
- clk_amp's high time still drifts at 24 ns (about 1 ps every 2 ns at ss, following slow nodes
  such as the channel's dielectric branches). An extrapolated settled state did not hold in the
  full run (501.0 ps against 505.2 ps) and was dropped. The bench bounds the drift (3 ps in 4 ns,
  and the full run within 3 ps of the first run's end) and prints the extrapolated value.
- At ss, 1.71 V, −40 °C the trim table stopped on an undecided slicer: the bisection's first step
  puts the input exactly on a threshold of some 0.01 mV, where the slicer is still metastable when
  read. Fix: an undecided output is allowed only within 2 mV of the threshold found.
- The per-bit delay table was short by 54, 64 and 62 ps at code 127 (tt, ss, ff), 5 to 7 mean
  steps, because dline's delay grows faster than linearly with the load switched in. Fix: the
  short run also takes codes 63 and 127, and the table adds an interaction term
  (S² − Q)·(γ + γ₂·S) on the per-bit sum S, fitted to land on both: 0.33 steps at tt and 0.60 at
  ff against the full table.
- A single interaction term fitted at code 127 alone still missed by 1.06 steps at ff and 1.16
  at ff and 1.71 V, 125 °C, around codes 63 and 64. Fix: the second term, fitted at code 63.
- ser8's launch delay at the transmitting die's seven drift points cost some 410 CPU s a lane
  at 14 ns a point, 8 ns of it filling ser8's pipeline from reset. Fix: the flip-flops start on
  the word's state (.ic on a low node of each closed slave), reset ends before ck1's first edge,
  and three launches of each kind are read up to 3.75 ns with bypass on: 75 CPU s at tt, every
  delay within 0.03 ps. A 10 ps step limit moved the delays by 0.9 to 1.6 ps and was not kept.
- With the slicer clocked through rx_clkbuf, the lane at ss, −40 °C stopped in its drift runs:
  the aperture at RX 1.89 V lay more than 60 ps before the trained point's 107.3 ps, outside the
  far points' search, and no trial flipped (`signoff sim signoff/lane.toml lane --corner ss` at
  6ab661e). Fix: the search spans ±100 ps in nine steps (0.4 ps). The settling run before the
  bisection steps at 5 ps instead of 2 ps: the aperture at tt moved by 0.001 ps and a point's
  runs took 61 s instead of 78 s (runs outside CI).

## Link model (boathook/model.py, boathook/cascade.py)

- A function named `measure` in the cascade shadowed the module of that name, so the first run
  raised AttributeError. Fix: renamed `characterise`.
- The cascade's transfer was first solved on a linear 50 MHz grid; the source's pole near 30 to
  80 MHz left the settled level 7 % high at 16 ns and the ISI 1.6 to 2.3 % low. Fix: a
  logarithmic grid below 2 GHz (error under 0.05 %), with a test that catches the coarse grid;
  that 2.3 % is why the row cascade_5mm_err is held to 2 %.

- The budget printed the held lanes' measured margins (CI at 6ad89b6, delay code 60) beside its
  predictions for whatever code a lane had trained. In the CI run at 3b5c012 tt trained code 61,
  and the budget set 59/60 ps predicted beside 70/71 measured at the other code. Fix: the record
  names its run and its code (61, CI at 3b5c012), and is printed only beside a run trained at
  that code.

## Slicer layout (layout/slicer.tcl)

- LVS split trp and trn: the metal3 columns joining the input pair, the cross nfets and the
  trp/trn precharge were missing. Fix: drawn.
- Metal spacing (met1.2, met2.2): notches between via pads on tracks narrower than the pads.
  Fix: metal2 tracks 0.32 µm (a via pad's width) and metal1 jogs 0.26 µm.
- The decision bench gave no value, because q never switched: rn's crossing ran on metal2 over the
  clk bar (clk to rn 0.40 fF against 0.23 fF to sn), so the clock edge kicked rn and sn fell at
  either sign of a 5 mV input. With the crossings swapped the imbalance reversed. Fix: a centre
  crossover where sn and rn change tracks, clear of the clk bar (5.74 and 5.46 fF).
- A q/qb crossover at the top raised their coupling to 1.9 fF and slowed the decision. Fix:
  reverted; qb runs through the latch row instead (5.07 fF).
- The first extracted cell decided in 348 ps at tt and 526 ps at ss, against 259 and 368 ps for
  the schematic and the 450 ps row: the schematic had been sized with no wire inside the cell,
  and about 5.5 fF of route landed on each of sn, rn, trp, trn, q and qb. Probing showed sn and
  rn 27 mV apart when a decision began (the side that fell last was precharged short), and the
  3 µm trp/trn precharge devices held the integrating nodes up into the clock edge. Fix, chosen
  by scaling device groups in the extracted netlist at ss: the trp/trn precharge 3 to 1.5 µm, the
  sn/rn precharge 1 to 1.5 µm, the SR latch 1.5 times wider, and the cell redrawn: 303 ps at tt,
  397 ps at ss and 231 ps at ff (`signoff sim signoff/slicer.toml decision`, extracted).
- That resize broke the lane at ss: the model's aperture bench found the second of two equal
  decisions flipped at any input step time, and the lane stopped there at ss and at ss, −40 °C.
  The 1.5 µm trp/trn precharge could not restore the integrating nodes in the 500 ps low phase
  against the trim DAC's 45 µA a side: trp and trn began the next decision at 1.35 and 1.46 V,
  106 mV apart, which outweighs 5 mV. The decision bench had alternated its input every cycle,
  which that memory helps, so it passed. Fix: the decision bench now takes ten decisions, each
  after a repeated or a changed one, and counts wrong ones (row decision_memory); the precharge
  went back to 2.5 µm (2 µm still failed at ss, −40 °C on the scaled netlist), and the time was
  won instead with an 18 µm tail switch, 1 µm cross pfets and a NAND latch twice the first cut:
  317, 435 and 230 ps at tt, ss and ff on the redrawn cell, with no wrong decision.
- With those sizes the model's and the lane's benches at ff ran past their 20 and 40 minute
  limits: the clock-path deck at ff did not reach its operating point in 5 minutes (gmin
  stepping, then true gmin stepping), with the resized schematic as with its extraction, and the
  lane deck stalled the same way. A deck of one slicer and its trim DAC with the clock held high
  showed the cause: the latch held in evaluation has a DC solution at its metastable point (sn and
  rn both at 0.79 V), and Newton's method wandered around it; without the slicers, their trim
  DACs and des2to8, a short clock-path deck at ff converged in 13 s. Fix: the clock-path deck first solves the receive side alone
  (dline to des2to8, its clocks held at the front end run's last values) by 2 ns of transient
  from zero (ngspice's optran), and the full run starts from the front end's state and that one
  (36 s for the deck at ff, where the first sizes took 4 minutes); the lane deck, which starts
  cold, starts by the same transient. The resized slicer and its drawing came back, and the
  lane's benches simulate its extraction.
- The 3.75 µm NAND pull-up ran into the vdd rail and the 3 µm nfets into the side tap rows. Fix:
  the rail moved up and the taps down (the cell grew from 256.6 to 278.3 µm²); folding the
  pull-up into two fingers would have kept the height but not the schematic's single finger.

- The wider sn/rn precharge first had its added diffusion 0.21 µm above the cross pfet's, a notch
  that Magic's diff/tap.3 flagged (diffusion spacing 0.27 µm). Fix: it starts 0.27 µm above.

## Planted faults (tests/faults/)

- The first fault planted to move a model row drew tx_drv's series capacitors a tenth as long.
  The clock pair uses the same driver, so its swing collapsed with the data pair's: clk_amp's
  duty loop never settled and the model bench stopped with that reason instead of a figure,
  which the sign-off does not count as a caught fault. A second try drew the DC-path resistors
  in extra-high-resistance poly: the recharge of Cs through Rs then left a tail slower than the
  pulse bench's settling check allows, and the bench again stopped with its reason. Fix: the
  fault is in rx_term (both Rt a tenth as long), which takes pda_height to 24.0 mV at ss and
  31.8 mV at tt. At ff the short Rt settles the DC path before the pulse bench's settling
  fit (3 to 7 ns) begins, the fit read a noise ratio of −0.014 and the bench stopped. Fix: a tail
  that is no exponential but is flat to 0.2 % of the swing from 5 to 7 ns counts as settled, with
  its time constant given as a bound. The fault then takes pda_height to 38.3 mV at ff.

## Bench run time (benches/slicer.sp, benches/delay.sp)

- The narrowed bisection of the slicer bench first kept each decision with `let dq = qv > vddv/2`,
  which ngspice's control language reads as a redirection of the output to a file. No decision at
  zero input was kept, and on the ideal slicer of tests/test_slicer_bench.py every threshold was
  reported as failed. Fix: comparisons inside `let` are written with gt.
- The narrowed bisection first grew a cell whose end decided against it one level at a time and
  bisected each grown cell again. Under the planted trim-bus fault, where code 32 sits 65 mV below
  zero and the expected ranges of codes 0 and 63 follow from it, a seed took 97 to 120 runs against
  61 for the full bisection (tt, seeds 1 to 3). Fix: a failed end sends that code and every later
  one to the full bisection, the decisions already known reused, and code 32's far end (25 mV) is
  checked before its cell is bisected: 59 runs a seed under the fault, and one run more a seed
  without it.
- Saving only q in the slicer bench (`.save v(q)`) took 1 % off a seed at tt, inside the spread
  between two runs of the same seed, because the device evaluation of the transient steps is 96 %
  of the CPU time (ngspice's rusage on seed 1). Not kept.
- The delay bench was tried with a single clock period a code, the first pulse after the code lines
  step being the measured one. At tt, d_r read 2970.3 ps against 2940.8 ps at code 127 and
  1659.0 ps against 1653.8 ps at code 0, because the switched capacitors, the line and the buffer
  start from the operating point's charge. Fix: both periods are kept, and only each run's stop
  time moved.

## CI's cost

- CI took 68.2 minutes and 352.6 CPU minutes at 6ad89b6 against an aim of 30 minutes and 150 CPU
  minutes. First attempt: the block benches measured once for their inputs and kept for the
  lane, the held lanes and the model at one corner, and ngspice's device bypass in the lane deck.
  Second: the slicer bench's bisections narrowed to the cell that holds each known range and the
  delay bench's runs stopped at each code's own bound, every printed figure unchanged. Third: a
  shorter preamble in the lane (rejected, it moved the margins) and a single clock period a code in
  the delay bench (rejected, it moved the delays). With the logic bench's fewer Python wake-ups,
  CI took 54.5 minutes and 277.7 CPU minutes at 3b5c012, the lane's drift runs and the logic
  bench's new cases and second fault included. Cause of what is left: six transistor lanes of 12
  to 15 CPU minutes, set by edge activity in dline, des2to8 and ser8, and the delay bench's 128
  codes at three corners.
- The block benches' snapshot shared between the lane, the held lanes and the model at one corner
  was removed, because benches share no results: each of those runs measures its own block
  benches again (6 to 7 CPU minutes). With ser8's drift runs on the transmitting die's supply
  (about 1.2 CPU minutes a lane after they were cut from 14 to 3.75 ns a point) and the new
  decision and dffr rows, CI took 67.3 minutes and 387.2 CPU minutes at 9ac447b.
