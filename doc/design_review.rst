Design review
=============

The plan was reviewed before any circuit, from the specification, the locked limits and the plan
alone, by working concrete cases through it (headroom, range, start-up and sequences at the worst
corner, recomputed budgets). Each finding below is kept with its failing case, its severity, the
fix, and the test or run that covers it. "To come" names the part that will carry a test not yet
built; such a case also stands in signoff/pending.

Severity: *blocks* a binding row; *risk* of a wrong result in use or a false pass; *margin* costs
margin without failing a row.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The model had no clock-path latency: at ss clk_amp + rx_clkbuf + the slicer's sampling
       instant − ser8's last mux leaves 140–340 ps unseen, against a ±112 ps half eye, and the term
       moves ~110 ps from ss to ff.
     - blocks
     - A clock-path bench at each corner feeds the model's sampling time.
     - The lane prints each slicer's sampling instant against its own eye (margin_e_*, margin_o_*).
       The clock-path bench inside ``model`` and ``lane`` (lat_e_ps, lat_o_ps, lat_q_ps,
       aperture); the lane's margins run from each slicer's decision instant.
   * - R2
     - The model's pulse came from the TX's step into the pads cascaded with a channel from an ideal
       source: 12× too large, and de-emphasised where the circuit pre-emphasises.
     - blocks
     - p(t) and x(t) from one transistor bench of tx_drv on the project's ladder into rx_term and
       the slicer; other lengths by tx_drv's Thevenin impedance in an ABCD cascade.
     - The pulse bench inside ``model`` and ``lane``; row cascade_5mm_err (the cascade against
       the transistor pulse at 5 mm).
   * - R3
     - A sign-magnitude trim code broke the binary search: Vos = −20 mV ends at +40 mV residual.
     - blocks
     - Offset-binary code at the DAC: 32 trims nothing, 0 and 63 are the ends.
     - trim_dac is offset binary (spice/trim_dac.sp); the slicer bench's search runs on that code.
       Logic bench cases offset_plus20, offset_minus20, offset_half, reach_edge,
       reach_edge_swapped, beyond_reach_plus and beyond_reach_minus.
   * - R4
     - The self-synchronising PRBS checker read a stuck-at-0 stream as error-free.
     - blocks
     - The checker counts its all-zero lock-up as errors.
     - Logic bench cases silent_tx_low, silent_tx_parked and dead_clock_range; the planted
       fault prbs_chk_no_lockup.
   * - R5
     - A delay-code change could glitch rx_clk250, the clock of the sequencer that made it.
     - risk
     - seq and regs on clk_cfg from the bench; after a code write the sequencer waits, clears the
       checker through a synchroniser and reads the count through a handshake.
     - The delay bench switches codes 0↔127 and 63↔64 with the clock running and prints runts and
       extra edges (glitch_runts, glitch_extra_edges). The logic case with a glitch on rx_clk250:
       the logic bench's case rx_clock_glitch.
   * - R6
     - Idle parked both legs low: Vcm collapsed to 0.42 V, clk_amp lost its bias, words slipped.
     - risk
     - ser8's idle holds q high (the pair parked differentially); the forwarded clock keeps
       running; idle's enable and synchronisers on ungated clocks.
     - ser8's idle input (spice/ser8.sp); rx_term's operating point with the pair parked. The
       logic bench's case idle_wake (train, idle, wake, user words compared).
   * - R7
     - The settled swing was read after PRBS7's longest run, 119–134 % of settled.
     - risk
     - A preamble of 32 equal bits of each polarity; the swing is read at their ends.
     - The lane bench (swing_mvppd, swing_run_bits); tests/test_measure.py: a known exponential
       settling.
   * - R8
     - A delay range of one UI at ff let its ends split the eye, landing 63 ps late.
     - margin
     - Range ≥ 900 ps at ff with a 7-bit code, step ≈ 15–20 ps at ss.
     - The delay bench at ff and ss (range_ps, max_step_ps). The logic case whose eye straddles
       code 0: the logic bench's case eye_wraps_code0.
   * - R9
     - The half-rate duty budget summed to 70–85 ps against 25 ps, and h(t) had no duty term.
     - margin
     - Allocations sum to 40 ps (tx_clkbuf ±0.5 %, ser8 10 ps, clk_amp ±1.5 %, dline 5 ps,
       rx_clkbuf 5 ps); the model samples the odd slicer at t + DCD.
     - Each block's header states its allocation and its measured duty error; the lane prints both
       slicers' margins. The clock-path bench's DCD at each corner enters the model (dcd_ps).
   * - R10
     - Cs of 100–250 fF over-emphasised and bought crosstalk, not height (36 mV at 200 fF).
     - margin
     - Cs ≈ 100–120 fF; crosstalk budget 35 mV and closure 70 ps at ss with cap high.
     - tx_drv's Cs (spice/tx_drv.sp). The pulse bench's x(t) at ss and the recorded Cs sweep: to
       come with the model.

Second round
------------

Cases found by reading the plan and the specification again; each was taken to the shortest
run that shows it where its part is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - After idle the kept bit slip can be wrong by 8 bits: the two half-word phase bits (gb16to8
       on clk_tx, gb8to16 on rx_clk250) sit behind separate clock gates; if one side swallows 100
       cycles and the other 101, every user word joins halves of two words, and the byte-wise
       PRBS checker still reads zero errors.
     - risk
     - Both phase bits run on the ungated clocks (doc/blocks.md, rules for the logic).
     - The logic bench's case idle_wake: the two sides idled for cycle counts of different
       parity, user words compared after wake.
   * - S2
     - The model took offset and sensitivity once from the full opening: a 60 mV opening less
       12 mV and 5 mV passes 40 mV, but the smaller half is 30 − 17 = 13 mV (a 26 mV eye).
     - blocks
     - Subtract 2·(offset + sensitivity) in h(t) and in the budget (model eye ≈ 101 mV).
     - tests/test_model.py: a known pulse with a non-zero offset.
   * - S3
     - A deserialiser word that changes just after rx_clk250's rising edge races the logic's
       clock tree, and the flow's default input delay (20 % of the period) hides it.
     - risk
     - des2to8 changes w on rx_clk250's falling edge; the flow takes measured I/O delays.
     - Deserialiser bench (benches/des.sp): w settles 1.77 ns before and holds 2.12 ns after the
       sampling rise, worst over tt, ss, ff. The flow's I/O delays: to come with the flow.
   * - S4
     - A delay code trained at 1.8 V, 25 °C can leave the eye at 1.71 V, 125 °C: the clock path
       (some 2 ns of inverters) slows by some 15 % while the data path has one mux to drift.
     - risk
     - Keep the earliest complete error-free run; hold the code while supply and temperature
       move; a retraining trigger before the drift uses the margin.
     - Row prbs_errors_drift: the lane at tt with the typical code held at 1.71 V, 125 °C. The
       rows move to bench lane_held (prbs_errors_drift, prbs_errors_drift_cold); the margin
       monitor and the logic bench's case drift_monitor.
   * - S5
     - clk_amp's input offset sets the spacing of the two slicers' clocks (3.5 ps of pulse width
       a mV at 180 mVppd); 10 mV gives 35 ps against 15 ps allowed, and only the slicer had
       mismatch seeds.
     - margin
     - A duty-correction loop in clk_amp; the model is to take the worst duty error.
     - Row clk_amp_dcd (bench clkamp_dcd, 20 mismatch seeds at tt): 33.6 ps on the first cut,
       10.85 ps with the loop, 5.34 ps with the AC-coupled amplifier. The model takes the row's
       bound, 15 ps, in the worse direction.

Review of the first lane
------------------------

One read of the landed lane (netlists, benches, the sign-off run and its waveforms), with short
runs outside CI where a reading raised a doubt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - At ss, 1.71 V, −40 °C the forwarded clock is lost: ck crosses vdd/2 only 1 to 3 times in
       10 ns; rx_term's series gates pass 118 of 200 mVppd, and clk_amp's regular-Vt nfet pair
       has no headroom at a 0.855 V common mode.
     - blocks
     - rx_term loses its series gates (offset calibration moves to the far transmitter's enable);
       clk_amp is AC-coupled (290 fF MIM) into self-biased four-inverter chains, with a duty
       loop for each phase against vdd/2.
     - Rows clk_amp_cold_edges, clk_amp_cold_swing, clk_amp_cold_duty and clk_amp_cold_delay
       (bench clkamp at ss, −40 °C); rows prbs_errors_cold, eye_height_cold and eye_width_cold
       (bench lane at ss, −40 °C, trained there).
   * - T2
     - The data pair passed the same gates: about 40 % of a 1 GHz swing lost at ss, −40 °C.
     - risk
     - Neither pair has a series device: the slicers connect at the pads, so the series loss
       is zero at every point of the range.
     - Rows eye_height_cold and eye_width_cold (bench lane at ss, −40 °C).
   * - T3
     - The model's delay table from the full delay bench (14 to 20 CPU minutes a corner) inside
       every lane run would push CI past its aim.
     - margin
     - The model's table comes from a short run inside the model and lane benches.
     - Row delay_sum_err: the short table (code 0, each single bit, codes 63 and 127 with an
       interaction term) within 0.33, 0.28 and 0.60 mean steps of the full table at tt, ss, ff;
       the plain per-bit sum was 5.3 to 7.2 steps off.
   * - T4
     - Both trim DACs shared one code bus in the lane.
     - risk
     - A bus for each slicer, trim_e and trim_o.
     - The lane prints trim_e and trim_o (bench lane).
   * - T5
     - Some 2 to 2.7 ns of CMOS clock path with no counterpart in the data path: holding the tt
       code at 1.71 V, 125 °C moved the late margin from 211 to about 50 ps; supply noise on it
       was in no budget.
     - margin
     - The clock-path bench prints the path's supply sensitivity; the budget prints drift and
       supply jitter as lines of their own; training keeps the earliest complete error-free run,
       and a margin monitor (±3 codes, about 40 ps) raises a retraining request.
     - ``python3 -m boathook.budget --route-mm 5``; rows prbs_errors_drift and
       prbs_errors_drift_cold (bench lane_held); logic case drift_monitor.

Review of the changed plan
--------------------------

One reading pass over the changes that the first lane's review asked for.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - A lane that trains through its row's supply and temperature retrains at the drifted point,
       so drift can never fail the row.
     - risk
     - Bench lane_held trains at its corner's locked supply and temperature and holds the codes
       at the row's point.
     - Rows prbs_errors_drift (tt codes at 1.71 V, 125 °C) and prbs_errors_drift_cold (tt codes
       at 1.89 V, −40 °C); the bench prints the point it trained at (train_vdd, train_temp).
   * - U2
     - Drift scaled to the earliest complete run is still about 130 ps, more than the 140 ps of
       width to spare at ss if it were put into pda_width.
     - blocks
     - pda_width keeps its definition; the budget prints drift and supply jitter as lines of
       their own against a retraining trigger.
     - ``python3 -m boathook.budget --route-mm 5`` after ``make model``.
   * - U3
     - Eye height and width agreement cannot see where the model samples: a 150 ps latency error
       leaves both unchanged.
     - risk
     - A project row holds each slicer's early and late margins from the model within 30 ps of
       the lane's; the lane also prints the model eye without crosstalk.
     - Row model_margin_agreement (lane.margin_err_ps ≤ 30 ps); the lane prints
       model_eye_height_noxt_mv and model_eye_width_noxt_ui.
   * - U4
     - A fifth lane run, the clock-path bench in every model and lane run and a serial rerun of
       the delay bench would take CI to about 55 minutes.
     - margin
     - The per-bit table's check runs inside the delay bench as a row; the clock-path bench starts
       from a settled duty loop; supply sensitivity on dline and rx_clkbuf alone.
     - Row delay_sum_err in the delay bench; the clock-path bench starts from the settled state
       of a short front-end run; CI's time in the README.
   * - U5
     - Once the clock pair loses its gates, the data pair's gates become a drift of their own:
       about 110 ps later cold than hot at 1 GHz.
     - margin
     - No series gates on either pair (T2).
     - Rows eye_height_cold and eye_width_cold; the held-code rows.

Review of the receive-path change
---------------------------------

One reading pass over the change that answers T1, T2 and U5 (no series gates, calibration at the
far transmitter, an AC-coupled clock amplifier), given only the specification and the changed
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The trim count could start before the pads settle after the transmitter is disabled: the
       TX-side synchroniser, Rt·C and the floating driver node take 18 to 34 ns, and a parked
       link reads all ones, so the first search step goes the wrong way.
     - risk
     - The sequencer waits 64 clk_cfg cycles (256 ns) after each change of cal before it counts.
       The logic bench's emulator switches at once, so the model carries no settling time.
     - The logic bench's trim cases; the tx bench prints what a disabled driver leaves at the far
       pads with its inputs toggling (4.9 mVpp).
   * - V2
     - The clock input's high-pass corner is Rf/(1 + A), not Rf: 90 to 150 MHz for 200 fF, a
       phase lead of 14 to 39 ps on the clock alone, drifting with temperature.
     - margin
     - Not taken as proposed: Rf (33 kΩ) is set by the duty loop's settling. The phase lead is part of
       clk_amp's measured delay over temperature (tt: 153, 166 and 195 ps at 125, 25 and −40 °C;
       ss: 212 ps hot, 387 ps cold), which the held-code rows judge.
     - Rows prbs_errors_drift, prbs_errors_drift_cold; the clkamp bench at each corner.
   * - V3
     - The self-biased stages' standing current (about 1.8 mW) was in no energy budget.
     - margin
     - Counted in the slice's supply: clk_amp draws 1.18 mW at tt and 1.82 mW at ff.
     - Row energy (bench lane at tt).
   * - V4
     - Keeping the later stages could move the cold headroom failure one stage on.
     - risk
     - Every stage after the coupling capacitors is a CMOS inverter at its own trip point.
     - Rows clk_amp_cold_* (bench clkamp at ss, −40 °C).

Review of the logic's timing change and its flow
------------------------------------------------

One reading pass over the logic's place-and-route flow and the RTL changes that met setup at the
slow corner (the error checker's three-stage count, the meter's longer wait, the one-hot
sequencer, registered zero flags, registered reads, dout_valid's cycle), given only the
specification and the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - If the checker's pipeline were one stage deeper than the meter's wait allows, a window whose
       only error is in its last word would hand over 0, and that delay code would be judged clean.
     - risk
     - None needed: a word's errors reach the count five rx_clk250 edges after the word, the count
       enable is delayed alike, and the meter acknowledges two edges later, the margin the
       unpipelined design had.
     - Logic-bench cases window_edges_prbs7 and window_edges_prbs15 (errors in a window's first
       and last word and just outside it, each window's count against a model of the unpipelined
       checker); a copy with the wait cut to 2 fails them.
   * - F2
     - din taken on the edge where it changes: with port-referenced budgets the user's launch at a
       clock edge would race the logic's own insertion delay.
     - risk
     - None in the RTL: the user side's budgets count from the registers' mean clock arrival,
       because the user's registers sit on the same balanced clock; the 2-cycle setup multicycle
       on din keeps its hold check on the launch edge (multicycle 1 -hold).
     - Bench flow: hold slack at the fast corner with these budgets.
   * - F3
     - The slow Liberty corner (1.60 V, 100 °C) is not the specified one (1.71 V, 125 °C); which of
       supply and temperature wins was not shown, against a setup slack of 3 % of the period.
     - risk
     - Shown by simulation: on the worst paths' cells the specified corner is faster at every
       stage (largest ratio 0.899, path 0.867 and 0.843), so the Liberty corner bounds it.
     - ``make liberty-corner`` (benches/stdcell_corner.sp), recorded in doc/blocks.md, Flow.
   * - F4
     - dout_valid, registered on the ungated clock, could stay high through a stop and hand one
       word over several times.
     - risk
     - None needed: the receive side stops only during idle fill, when dout_valid is already 0.
     - Logic-bench cases idle_wake and idle_wake_rx_late (stops in both word phases, odd and even
       stopped counts, every word once); every trained case checks that dout_valid is never high
       on two successive cycles.
   * - F5
     - Registered reads change the host's contract: a host that samples in the address's own
       cycle reads the previously addressed register.
     - risk
     - The register map states the one-cycle read latency and what addresses 9 to 15 return.
     - Logic-bench case register_reads (back-to-back reads of all 16 addresses, a read in a
       write's own cycle).
   * - F6
     - A registered zero flag not equal to its counter after a load: in idle, a load of a zero
       DRAIN or WAKE count left the flag clear, and the counter wrapped round, 64 cycles late.
       The built design loads 16 and 4, so it was latent.
     - risk
     - The flag takes (count == 0) on every load. Simulation-only checks compare each zero flag
       with its counter in idle, rx_meter and seq, and seq's state is checked one-hot on every
       edge; the logic bench fails a case in which one fires.
     - pytest of idle alone at counts 0, 1 and 2 (30 checks fired on the old code); logic-bench
       case timeout_loads (TIMEOUT 0 and 1).
   * - F7
     - rst_n bounded by one period with no removal check is right only if it drives nothing but
       the reset synchronisers; a clock gate enabled from another clock would clip a pulse under
       the crossing bound.
     - risk
     - rst_n drives only the three reset_sync instances, and each gate's enable is a flop on its
       own clock's ungated branch (tx_run on clk_tx, rx_run on rx_clk250).
     - Yosys select assertions in rtl/synth.tcl (``make synth``); two broken copies fail them.

Checks of the drawn slicer
--------------------------

The slicer is the one drawn block. Its layout is checked by the sign-off's analog configuration
(signoff/slicer.toml: DRC in the kit's KLayout deck and Magic's full rules, LVS in netgen,
extraction, and the cell's own rows on the extracted netlist). The table keeps each case that the
drawing failed and the check that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The first extracted cell decided in 526 ps at ss (348 ps at tt) against 368 ps for the
       schematic: about 5.5 fF of route on each of sn, rn, trp, trn, q and qb, none of it in the
       schematic's sizing. sn and rn began a decision 27 mV apart.
     - blocks
     - A resize chosen by scaling device groups of the extracted netlist at ss: tail switch
       18 µm, cross pfets 1 µm, sn/rn precharge 1.5 µm, SR latch twice the first cut, trp/trn
       precharge 2.5 µm, and the cell redrawn. The model's and the lane's decks then stalled at
       their operating point at ff; they now start the latches from a short transient.
     - Row decision_time (≤ 450 ps, signoff/slicer.toml): 435 ps at ss on the drawn cell, 522 ps
       on the first drawing.
   * - L4
     - A first resize took the trp/trn precharge to 1.5 µm: 397 ps at ss, but trp and trn then
       began a decision up to 106 mV apart after the trim DAC's sink, so two equal 5 mV inputs
       gave two different decisions. A bench that alternates its input every cycle passes such a
       cell.
     - blocks
     - Precharge 2.5 µm (2 µm still fails at ss, −40 °C). The decision bench takes each decision
       after a repeated and after a changed one.
     - Row decision_memory (0 wrong of 10, signoff/slicer.toml), which the first resize's
       drawing misses with 5 wrong of 10 at ss, hot and cold (it toggles every cycle); the
       model's aperture bench and the lane at ss and at ss, −40 °C.
   * - L2
     - rn's crossing over the clk bar coupled 0.40 fF to clk against 0.23 fF for sn, so the
       clock edge decided every cycle the same way.
     - blocks
     - sn and rn change tracks at a centre crossover clear of the clk bar; clk reaches both halves
       alike.
     - Rows decision_time and decision_memory: both signs of 5 mV, each after a repeated and
       after a changed decision, on the extracted netlist.
   * - L3
     - A layout that misses a contact or via, or crosses two nets, would still simulate if only its
       schematic were used.
     - risk
     - The cell's rows read the extracted netlist, and so do the lane's benches (the slicer's
       layout key in signoff/lane.toml).
     - LVS match; planted fault slicer_layout_crossover_via (one via of sn's crossover left out),
       caught by LVS.

Review of the trained lane and the drawn slicer
-----------------------------------------------

One reading of the landed lane after its logic, model, corners and drawn slicer, by three readers
side by side (the circuits and benches in ordinary operation; limits, errors and mode changes in
the logic; the budgets and CPU time), each working concrete cases from the files, with short runs
outside CI where a reading raised a doubt. A row whose fix is still to come stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - slicer_o is clocked by clk_sb's rising edge, but the lane read its margins, and the
       clock-path bench its latency and duty term, on clk_s's falling edge; the two come from
       separate chains in rx_clkbuf, up to 16.9 ps apart at ss, −40 °C.
     - margin
     - The lane deck and the clock-path bench save clk_sb; slicer_o's instant is clk_sb's rise,
       lat_o runs from ck1's fall through cka's fall to clk_sb's rise, and the lane prints
       clock_skew_ps. clkamp_dcd reads both of clk_amp's outputs and takes the worse.
     - pytest: test_odd_margins_follow_clk_sb_rising_edge, test_odd_margins_move_by_the_skew_in_both_orders,
       test_missing_clk_sb_fails (tests/test_lane.py), test_odd_latency_from_clk_sb_rising_edge,
       test_odd_latency_moves_by_the_skew_in_both_orders (tests/test_blocks.py); the lane's odd
       margins at every corner.
   * - W2
     - The slicer bench stopped at 1.25 ns, before its second clock edge, so it read a first
       decision out of the operating point.
     - margin
     - Two cycles on the same input, the second decision read at 2.25 ns while the latch holds it.
     - Bench slicer at tt, ss and ff with 20 seeds (rows raw_offset, trimmed_offset, trim_range,
       unclear_decisions); figures before and after in doc/failures.md.
   * - W3
     - The decision and aperture benches loaded q and qb with an inverter that des2to8 does not
       have.
     - margin
     - q drives des2to8's fe0 (spice/dffr.sp) on the complement clock through des2to8's clock
       buffer, with 4.5 fF of route; qb is unloaded, as in the lane.
     - Rows decision_time and decision_time_cold (signoff/slicer.toml); pytest
       test_aperture_deck_loads_q_with_des2to8_first_flip_flop.
   * - W4
     - lane_held judged the drifted point with the aperture measured at the training point.
     - margin
     - One aperture deck at the row's own point; the margins use it, and both apertures are
       printed (aperture_e_ps, aperture_train_e_ps).
     - Rows prbs_errors_drift and prbs_errors_drift_cold; pytest
       test_held_lane_takes_the_aperture_at_the_row.
   * - W5
     - The drawn slicer took 458.2 ps at ss, 1.71 V, −40 °C against the 450 ps of des2to8's
       retiming, because q's fall waited for qb to rise through the other NAND.
     - blocks
     - An SR latch driven from both sides (review Y1 to Y12 below), sn/rn precharge 2.5 µm;
       388.8 ps there, 362.8 ps at ss, 125 °C.
     - Row decision_time_cold (ss, −40 °C, at most 450 ps) beside decision_time.
   * - W6
     - The margin monitor is not fenced against a change of pattern, tx_prbs or idle while a side
       window counts. On a five-word loopback (rx_w is tx_d five words later; logic bench cases
       monitor_user_words and monitor_prbs15 on the sequencer of commit c2cf37b), a return to
       user words while a centre window counted read retrain_req 1 and ERRORS up to 565, and a
       switch to PRBS15 while a side window counted read retrain_req 1 with the delay still on
       the side code.
     - risk
     - seq takes prbs15 and latches it as each window starts. A change of pattern, tx_prbs or
       idle abandons the window with the delay back at the centre, and the next window waits
       CAL_SETTLE (64 clk_cfg cycles).
     - Cases monitor_prbs15, monitor_user_words and monitor_idle (five-word loopback, changes
       while centre and side windows count: retrain_req 0, ERRORS 0, DELAY at the centre 16
       cycles after the write); drift_after_prbs15 (retrain_req still rises on drift after a
       change, at 20 codes with the centre clean). All four missed on the sequencer of commit
       c2cf37b.
   * - W7
     - dead_clock_range passes with the delay's restore after a centring failure deleted.
     - risk
     - The case trains once, retrains with no receive clock over 40 codes after the first eye,
       and requires centre_fail and DELAY equal to the first training's code.
     - Case dead_clock_range; planted fault seq_no_delay_restore (both restores deleted), which
       the case catches (DELAY 85, the first dead code, against 62).
   * - W8
     - The centring verdict allows max(2, a quarter of the run).
     - risk
     - 2 codes plus half the larger of the run's edge uncertainties, the codes at each end whose
       margin is within 4.76 times the case's noise (doc/blocks.md, Logic). The bench also holds
       RUN and DELAY to the run that the rule keeps among the sweep's own readings.
     - Every centring case; pytest test_centring_verdict_allows_two_codes_and_the_noise. A
       ``>> 2`` slip in place of ``>> 1`` in a scratch copy missed nominal, offset_plus20,
       eye_wraps_code0 and two_runs_earliest (delay 51 against 62 in nominal).
   * - W9
     - Centring keeps the first of the longest runs, not the earliest complete one.
     - margin
     - A later complete run replaces the kept one only when it is longer by more than 2 codes
       (doc/blocks.md, Logic).
     - Cases two_runs_earliest (dline stretched to 1.2 times, runs of 33 and 35 codes: the
       earlier is kept, delay 52; the sequencer before the fix kept the later) and
       two_runs_later_longer (32 and 35 codes: the later is kept, delay 93); pytest
       test_kept_run_is_the_earliest_complete_unless_a_later_is_3_longer.
   * - W10
     - The budget's clock-path drift leaves out clk_amp and the trained code and is clipped.
     - margin
     - The lane measures each slicer's instant against the data at its trained code, at the
       trained point, at each end of the supply and at each corner of the range (clk_amp alone,
       dline and rx_clkbuf at the code, the aperture, lat_q scaled). The budget prints the drift
       whole, the supply-induced jitter from the same slope and the monitor's 3 codes as the
       margin it leaves.
     - pytest tests/test_budget.py (known ps/V and ps/°C, both ends and signs, a missing part
       fails); ``python3 -m boathook.budget --run`` on the lanes at tt and ss and
       ``make drift-check`` at tt (doc/blocks.md); the negative margins stand in
       signoff/pending (clock-drift-margin).
   * - W11
     - The peak-distortion eye aligns the aggressor's edges with the victim's.
     - risk
     - The crosstalk term is the largest ``sum |x(tau + kT)|`` over the aggressor's phase tau,
       swept at every sample of the pulse across one UI, and holds wherever the slicer samples.
       The budget's crosstalk row names that phase and prints the aligned term for reference. The
       superposed eye compared with the lane keeps the lane's own alignment. At tt, ss and ff the
       term is 40.8, 39.2 and 41.7 mV (the aggressor 139, 136 and 134 ps after the victim at the
       worst instant), pda_height 134.4, 128.5 and 139.9 mV (149.5, 139.5 and 158.3 aligned) and
       pda_width 0.693, 0.648 and 0.726 UI (0.703, 0.657 and 0.735 aligned). The term is above
       the architecture's 35 mV crosstalk allocation at every corner, and no locked row holds it.
     - pytest: test_crosstalk_worst_phase_known_spike,
       test_crosstalk_worse_of_two_phases_either_order, test_terms_add_up (tests/test_model.py);
       bench model at tt, ss and ff (``signoff sim``, one corner each, at 557bc98), rows
       pda_height and pda_width met.
   * - W12
     - CI's cost is set by benches that repeat work.
     - margin
     - The block benches are measured once a corner and kept for the lane, the held lanes and the
       model; the lane deck runs with device bypass; the slicer bench's bisections start from the
       cell that holds each known range and the delay bench stops each code at its own bound; the
       logic bench wakes Python less. CI's 150 CPU minutes are not reached yet.
     - The clean CI run at 3b5c012: 54.5 minutes and 277.7 CPU minutes against 68.2 and 352.6 at
       6ad89b6, every row and corner run; the lane deck at tt with and without bypass
       (doc/failures.md). Open in signoff/pending (review-W12 and ci-time).
   * - W13
     - The error-rate estimate is taken where no slicer samples.
     - note
     - The estimate is taken at each slicer's trained instant (the trained delay code's phase,
       slicer_o with its duty error and the mismatch in its window), and the lane prints the worse
       as ber_log10_estimate with each slicer's beside it. Its line names the noise, random jitter,
       trimmed offset, peak jitter, duty error and sensitivity. The model bench trains no code and
       prints none, and the budget says so for a run without trained codes.
     - pytest: test_error_rate_at_trained_instants_known_answer,
       test_error_rate_worse_slicer_either_order, test_garbled_trained_instants_fail,
       test_budget_without_a_trained_code_says_so, test_budget_error_rate_at_the_trained_instants,
       test_lane_prints_the_estimate_at_its_trained_code (tests/test_model.py); bench lane at tt
       and ss (``signoff sim`` at 557bc98): 10^−983.3 at tt (delay code 60), 10^−990.2 at tt,
       −40 °C (code 62) and 10^−898.8 at ss (code 36).
   * - W14
     - ``make lane`` on a fresh clone stopped at once: the slicer was not drawn.
     - blocks
     - Every target that runs a bench with the slicer depends on ``draw``.
     - pytest tests/test_makefile.py (a dry run of lane, slicer, model and layout shows the
       drawing first); ``make lane`` on a fresh clone with an empty HOME.

Review of the slicer's output latch
-----------------------------------

One reading pass over the changed output stage of the slicer (an SR latch driven from both sides
in place of the NAND SR latch, hold-only NAND stacks, larger first inverters), given only the
specification and the changed plan. The runs named "outside CI" used the decision bench's deck on
the extracted cell with its inputs replaced: a repeated decision at 5, 1 and 0.2 mV of each sign,
and a two-cycle bisection of the threshold after a +50 mV and after a −50 mV decision.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Y1
     - On a repeated decision with a small input, the losing side's r1 could pull q down before
       the winner's snb restores it, a glitch while des2to8's master is open.
     - risk
     - None needed: the losing side's first inverter does not trip (s1 stays below 14 mV on a
       5 mV decision at ss, −40 °C). A held q dips to 1.63 V at ss, −40 °C (1.64 V with the
       NAND latch) at 5 and 1 mV, the clock's feedthrough.
     - Outside CI: repeated decisions at 5, 1 and 0.2 mV at tt, ss −40 °C and ff, q's extremes
       while held. Not run at ff, 125 °C or the skewed corners (signoff/pending review-Y1).
   * - Y2
     - s1 and r1 now gate devices on q and qb, which hold the last decision, so a memory of it
       could return.
     - risk
     - The wider sn/rn precharge (2.5 µm) was added when the first cut showed 1.4 mV at ss,
       −40 °C; the memory is now 0.10 to 0.26 mV (0.09 to 0.45 mV with the NAND latch).
     - Outside CI: the two-cycle bisection at tt, ss, ff and ss −40 °C on the old and the new
       extracted cell (table in doc/blocks.md, slicer); row decision_memory.
   * - Y3
     - The decision bench times only changes of q at ±5 mV with the trim DAC at code 32.
     - risk
     - Partly: repeated decisions are read for their level, and the two-cycle slicer bench reads
       thresholds at codes 0, 32 and 63. Decisions at the ends of the trim range and at smaller
       inputs are not timed.
     - To come (signoff/pending review-Y3).
   * - Y4
     - An unresolved decision leaves q between the rails, where the NAND latch gave q = qb = 1.
       It happened: in the first release check, the model's and the lane's aperture bench at ss
       (125 °C) found q at 0.2 to 1.1 V 1 ns after the edge at the bisection's last steps. A
       decision still open when clk fell had left s1 and r1 high and snb and rnb low, and the
       0.42 µm first-inverter nfets and 1 µm second-inverter pfets released q and qb only late
       in precharge, so the 1 µm hold stacks were still resolving at the read.
     - fault
     - First-inverter nfets 0.84 µm and second-inverter pfets 2 µm, so the drivers let go early
       in precharge, and 2 µm hold stacks, which resolve q and qb before the next edge (with the
       first two alone the bench still stopped at ss, −40 °C). 15 ps on the decision at ss. A decision that is still open 450 ps after
       the edge is taken again by des2to8's fe0 and four more flip-flops before the logic counts
       it.
     - The aperture bench at ss (bench model and the lane's block benches), whose bisection ends
       within 0.15 ps of the flip; outside CI, the repeated-decision run at 0.2 mV.
   * - Y5
     - The 450 ps allowance leaves out duty error, jitter and the flip-flop's clock source.
     - risk
     - The allowance is the row's; the lane decks carry des2to8 in transistors on clk_s and clk_sb
       from rx_clkbuf, with the clock path's duty error, at every corner and crossing.
     - Rows prbs_errors at tt, ss, ff, prbs_errors_cold and the held rows (lane bench).
   * - Y6
     - The extracted figure was an estimate, and only ss, −40 °C had the new row.
     - risk
     - The figures are from the redrawn cell; decision_time keeps tt, ss (125 °C) and ff.
     - Rows decision_time (362.8 ps at ss) and decision_time_cold (388.8 ps), signoff/slicer.toml.
   * - Y7
     - Device comments no longer matched the devices (p/n 4.8, the buffers' reason).
     - fault
     - Rewritten with the present reasons.
     - spice/slicer.sp read against its devices.
   * - Y8
     - The larger first inverters load sn and rn and add kickback.
     - note
     - Net effect measured: 75 to 85 ps faster at ss. Kickback onto the shared inputs is not run
       alone.
     - Lane rows at every corner (both slicers on the same pads).
   * - Y9
     - s1 and r1 now cross to the opposite output, which can couple into q, qb or clk.
     - note
     - s1 reaches its pull-down on metal2 under the NAND stack, clear of clk, and the halves are
       mirrored.
     - DRC 0 and LVS match (signoff/slicer.toml); the memory run on the extracted cell (Y2).
   * - Y10
     - How the unmet 250 ps budget and the new row are carried.
     - note
     - The budget stays in signoff/pending (slicer-decision-time) with its best figure; the new
       row is met on the redrawn cell.
     - signoff/pending, printed by CI.
   * - Y11
     - Crowbar current while both sides drive an output.
     - note
     - None: no output is driven from both sides at once in a resolved decision.
     - Lane energy per bit by block (slicers), README.
   * - Y12
     - Hold, start-up and idle: the latch has no reset.
     - note
     - des2to8 and the logic see rst_n; the first words after the clock starts are not compared
       by the lane. Hold with clk stopped for a long time is not run.
     - Not run (signoff/pending review-Y12).
   * - Y13
     - Memory and trimmed offset, read one or two decisions after start-up, were stated for the
       running slicer.
     - fault
     - Narrowed to start-up, with the settled memory and threshold stated (doc/blocks.md, slicer).
     - No bench in CI reads them settled.

Review of the changes after W1 to W14
-------------------------------------

One reading pass over the changed plan and its work orders, given only the specification, the
limits, the plan and the findings above, without simulation. A row whose fix is still to come
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - X1
     - A whole clock path settled at vdd ± 50 mV and at the temperature ends in every lane would
       add some 80 CPU minutes to CI.
     - margin
     - The drift is assembled from short runs of the parts at the trained code inside each lane
       (no settled clock path), and checked once against the model bench's whole clock path in
       ``make drift-check``.
     - drift_cpu_s of the lanes at tt and ss (135 and 71 CPU s); ``make drift-check
       CORNER=tt`` (doc/blocks.md). CI's total against its cuts stands in signoff/pending
       (review-X1).
   * - X2
     - ck1 to clk_s counts the clock pair's own front end and leaves out ser8's last mux; ±50 mV
       leaves the range at ss and ff; the temperature term was not measured.
     - margin
     - Each slicer's instant against the data (lat_e − lat_q, lat_o − lat_q, clk_sb for
       slicer_o), one-sided inside 1.71 to 1.89 V and −40 to 125 °C, temperature measured, the
       corners run themselves because supply and temperature do not add.
     - pytest tests/test_blocks.py (points one-sided) and tests/test_budget.py (an ss run
       moves only to 1.89 V and −40 °C); the lanes at tt and ss; ``make drift-check``.
   * - X3
     - The budget credited the margin monitor in user mode, where it does not run.
     - risk
     - The budget prints the drift and the margins in user mode with no monitor credit, the
       monitor's margin apart (PRBS mode only), and the margins with the codes held over the
       range, ss at 1.89 V among them, beside the tt held lanes.
     - pytest tests/test_budget.py; ``python3 -m boathook.budget --run`` on the lane at ss.
   * - X4
     - The fence watches this die's register bits, and one register block drives both ends in
       the bench, so its cases pass by construction. With two dies agreeing over a sideband, a
       side window between the far transmitter's switch and the receiver's write counts the
       wrong pattern as drift.
     - risk
     - A side window's errors raise retrain_req only when the centre windows before and after
       it are clean.
     - Case monitor_far_tx_early: the far transmitter sends PRBS15 from a late side window on,
       the receiver's register follows a window later; retrain_req 0 (1 before the fix).
   * - X5
     - The budget read the model bench's snapshot, which has no trained code.
     - risk
     - The lane writes lane.json with its trained codes, instants and drift; from a model run
       alone the budget says that no code was trained.
     - pytest tests/test_lane.py (the snapshot written, held or not) and tests/test_budget.py
       (no code trained).

Review of the signed-off lane
-----------------------------

A reading of the lane after its release checks, in three parts: the circuits in operation and
at the range's ends, the project's rules, and the clock path's options. Runs outside CI are
named where a case rests on one. Z9's row and Z11 wait on the clock path's change; each stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - Z1
     - The block benches' snapshot was kept under build/cache by a hash of its inputs, and the
       lane, the held lanes and the model at one corner read it. The logic bench kept its
       cursors on disk between cases. A bench then reported what another bench had measured.
     - risk
     - The cache is removed. The lane, the held lanes and the model each run the block benches
       they use in their own run folder, and each logic case works out its cursors in memory.
     - pytest tests/test_logic_bench.py (cursors follow the snapshot, nothing written);
       ``signoff sim signoff/lane.toml logic`` at 427ed2b (532 CPU s against 535 s before);
       CI's CPU in the README.
   * - Z2
     - The crossings script read the locked rows, judged each figure and picked the worst seed
       itself, and its record still showed the first sizes' schematic slicer.
     - risk
     - ``make crossings`` writes a configuration under build/ with the block benches' rows
       copied as they stand, each crossing an ``at`` point or a corner of its own, and runs
       ``signoff run`` on it. The record quotes signoff's table and the items it did not pass.
     - pytest tests/test_crossings.py (rows and bounds copied unchanged, garbled input fails);
       ``make crossings`` (Block benches at crossed corners, section 1, names the run).
   * - Z3
     - The datasheet recomputed each row's worst from signoff's values and checked the table
       against it.
     - risk
     - The recomputation and its tests are removed. The datasheet quotes signoff's table and
       values as they stand.
     - pytest tests/test_datasheet.py; ``make datasheet`` on the committed record.
   * - Z4
     - A slicer output left between 30 and 70 % of vdd still gave a threshold in the slicer
       bench, and the decision bench read q against vdd/2 alone.
     - risk
     - Row slicer_undecided holds the slicer bench's unclear reads to 0 over 20 seeds. The
       decision bench prints undecided_reads, held to 0 by rows decision_undecided and
       decision_undecided_cold. The aperture bench fails on an undecided read.
     - pytest tests/test_undecided.py on a stub slicer that stays near mid-rail
       (tests/cases/slicer_undecided.sp): each bench fails on it, and the decision bench passed
       it before.
   * - Z5
     - The logic bench read X or Z as 0, so an unknown dout_valid read as "not valid".
     - risk
     - An unknown read fails the case and names the signal.
     - pytest tests/test_logic_bench.py with the planted tests/faults/dout_valid_unknown.patch
       (the old reading passed the nominal case) and a read of X and Z.
   * - Z6
     - The flip-flop's setup behind the slicer's 450 ps bound came from a deck that was not
       kept, and the logic bench ran on a model snapshot of the first schematic slicer.
     - risk
     - benches/dffr.sp times dffr as des2to8's first flip-flop. Rows dffr_setup and
       dffr_setup_cold hold its setup to the 30 ps that the bound assumes. ``make
       model-snapshot`` regenerates the logic bench's snapshot and names itself in the file.
     - ``signoff sim signoff/lane.toml dffr`` at f2bd9b8: setup 7.0, 5.7, 9.2 and 6.2 ps and
       hold 39.9, 55.2, 28.6 and 53.5 ps at tt, ss, ff and ss −40 °C. The snapshot made at
       372fdac, on which the logic bench's 27 cases pass.
   * - Z7
     - The late held row ran at 1.71 V, 125 °C, while the clock path is slowest against the
       data at 1.71 V, −40 °C.
     - risk
     - The held rows run the typical corner's codes at RX 1.71 V, TX 1.89 V, −40 °C (late) and
       RX 1.89 V, TX 1.71 V, −40 °C (early).
     - Bench lane_held in the clean CI run at 9ac447b: late point 17 errors of 127, late
       margins −10.9/−10.7 ps, instants 247 ps later, no slip (pending until the clock is
       tracked); early point 0 errors, early margins 26.3/26.2 ps, instants 207 ps earlier.
   * - Z8
     - Both dies shared one supply, so ser8's last mux moved with the receiver's clock path and
       hid some 36 ps of drift.
     - margin
     - The lane deck, the pulse, front end and clock-path runs, the transmit bench and the
       cascade feed the transmitting die from vdd_tx. The drift runs ser8 at the transmitting
       die's points, and the budget pairs every point of one die with every point of the other.
     - At tt's locked point the lane, model and tx figures are unchanged (4755c81, 5c7d5a1).
       The budget on the tt lane at 5c7d5a1 gives +273.4 ps late at RX 1.71 V, TX 1.89 V,
       −40 °C, 36.3 ps beyond both dies at 1.71 V. pytest tests/test_budget.py.
   * - Z9
     - The spacing of clk_s's fall and clk_sb's rise under mismatch is bounded by nothing.
     - margin
     - Bench ckb_skew (dline and rx_clkbuf at code 64) with rows ckb_skew (clk_s's rise to
       clk_sb's, 490 to 510 ps) and ckb_cross (clk_s's fall to clk_sb's rise, ±10 ps) over 20
       seeds at tt; the model widens the odd slicer's window by 10 ps beside clk_amp's 15 ps. A
       line that meets the row is to come.
     - ``signoff sim signoff/lane.toml ckb_skew --corner tt --samples 20`` at d59b285: spacing
       445.9 to 541.0 ps (row missed, signoff/pending), cross 2.0 to 6.0 ps. pytest
       tests/test_ckb_skew_bench.py, tests/test_model.py and tests/test_budget.py.
   * - Z10
     - The decision and aperture benches clock the slicer from an ideal ramp and read it before
       iref has settled.
     - risk
     - Both benches drive rx_clkbuf from inverters sized as dline's output drivers, with the
       odd slicer, des2to8's clock buffers and fe0 as its load. The decision bench measures
       after twenty cycles. The aperture bench starts each bisection run from the end state of a
       twenty-cycle run and fails when iref moves more than 2 mV over a run's first cycle.
     - ``signoff sim signoff/slicer.toml decision --corner tt,ss`` and ``--corner ff`` at
       88001f6: decision_time 350.8 ps (ss), decision_time_cold 375.7 ps, against 362.8 and
       388.8 ps on the ramp (clean CI at 9ac447b). ``signoff sim signoff/lane.toml model
       --corner tt`` at ac6e236: aperture 40.2 ps against 43.6 ps at 1d63daf, and ``--corner
       ss`` at 1b9237e: 93.5 ps against 76.9 ps (clean CI at 9ac447b). pytest
       tests/test_blocks.py and tests/test_undecided.py.
   * - Z11
     - The clock path holds 4.5 UI of delay that nothing tracks, and user-mode margins come
       out negative over the range.
     - blocks
     - To come: a short delay line, then clock tracking by a third slicer.
     - To come (signoff/pending, review-Z11 and clock-drift-margin).
   * - Z12
     - The slow corner's codes held at 1.89 V, −40 °C read 0 errors with the instant a whole
       bit early, because the comparison searched the latency afresh.
     - risk
     - The held lane prints each slicer's latency from its training point's model and from its
       own run, the movement against the data and the slip. A slip counts every compared bit
       as an error.
     - pytest tests/test_lane.py (a stream one bit early and one bit late caught, an unmoved
       one reads 0). The case run at 85c9933: movement −443 ps, slip −1, 127 errors (0 after
       realignment).

Review of the short delay line
------------------------------

P2 comes from the review of the plan that followed Z1 to Z11. Q1 to Q8 are one reading pass over
the short line as built (a71b8e1), given only the specification, the limits and that plan, without
simulation. The short line is not in the product (doc/failures.md, delay line), so every case here
is to come and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P2
     - The shorter line divides the drift by two to three only, and not at the worst phase: a
       centre up to half a run plus one UI above code 0 still leaves the eye when the supply
       rises at ss, and a 600 ps range at ff is too short to track it.
     - blocks
     - The range at ss bounded at the worst phase (1 UI, half the widest run, the worst early
       drift and one code); a pinned code raises retrain_req; training may take a run cut by
       code 0, judged by its twin one UI later.
     - To come (signoff/pending, review-P2). The lines built reach some 730 ps at ss
       (doc/failures.md).
   * - Q1
     - With a range of 526 ps at ff and 638 ps at tt, a run of 300 ps lies whole in range at
       only 45 % and 68 % of the data-to-clock phases; the lane runs one phase a corner.
     - blocks
     - Training takes a run cut by code 0 by its twin; the range at ff lengthened; a model sweep
       of the latency across one UI in steps of 25 ps at every corner, each step needing a
       centre three codes inside an error-free run.
     - To come (signoff/pending, review-Q1).
   * - Q2
     - An idle exit restarts the clock at the trained code, where the loaded line can swallow an
       edge at ss; the bench's steady-state reading hides it, and a swallowed edge swaps the
       slicers.
     - risk
     - A bench started from rest at codes 0, 64, 96 and 127 at ss, counting edges; the clock
       gated after the line, or a restart at code 0 with the code restored later, with its logic
       case.
     - To come (signoff/pending, review-Q2).
   * - Q3
     - A unit's capacitor floats while off and shares its charge with the node when it switches
       on (4 extra edges and 6 runts at ss in the glitch case).
     - risk
     - Units held at a known level while off, or code changes retimed to the line's clock; the
       change instant swept over one period at ss and ff for 0 to 127, 63 to 64, 95 to 96 and
       steps of ±3.
     - To come (signoff/pending, review-Q3).
   * - Q4
     - The chains' spacing misses its row (489.4 to 511.9 ps) and is run at tt and code 64 only;
       at ss and code 127 it scales to some ±22 ps, against the model's 10 ps.
     - margin
     - The mismatch bench at tt and ss, codes 0, 63, 64 and 127; the model's allowance from the
       worst measured spread, or larger stages.
     - To come (signoff/pending, review-Q4 and lane:spec:ckb_skew).
   * - Q5
     - A MOS capacitor loads one edge more than the other, and bits on nodes of one polarity
       then move the duty with the code; the spacing is run only at code 64, where it cancels.
     - margin
     - Every bit split over both polarities, or an nfet and a pfet capacitor a unit; duty and
       spacing reported at every code and corner.
     - To come (signoff/pending, review-Q5).
   * - Q6
     - The new path's drift and supply-induced jitter are not measured; scaled from the long line
       they are some −200 ps and 30 ps, the model's whole peak jitter.
     - margin
     - The budget run on the lanes of the short line, with the dies at opposite supply ends.
     - To come (signoff/pending, review-Q6).
   * - Q7
     - The units use nfet_01v8_lvt outside the slicer, against the specification; the largest
       step at ss is 22.7 ps against 20, and the smallest 0.8 ps.
     - blocks
     - The kit's nfet_01v8 in the line, the weights derived again, the step listed as unmet
       while it misses, and the delay bench run over mismatch seeds for its smallest step.
     - To come (signoff/pending, review-Q7). The nfet_01v8 line (a1afec6) lost the clock at ss
       before ff reached 516 ps (doc/failures.md).
   * - Q8
     - clk_amp's benches load it with the first stage and 12 fF, while node 1 carries 18 to
       75 fF with the code; at code 127 the units cost some 1.3 pJ/b more than at code 0.
     - margin
     - clk_amp loaded with the whole line at codes 0 and 127 at ss and ff; the line's energy at
       codes 0, 64 and 127.
     - To come (signoff/pending, review-Q8).

Review of clock tracking
------------------------

P1, P3, P4 and P5 come from the review of the plan that followed Z1 to Z11. T1 to T10 are one
reading pass over the plan for clock tracking as it is being built (slicer_t clocked through an
offset line, tline, from ckd; the model's ``track`` section; a tracking state in seq), given only
the specification and that plan, without simulation. Clock tracking is not in the product yet, so
every case here is to come and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - slicer_t on clk_s samples the clock's flat top (+133 mV at tt, 68 ps before the crossing),
       outside trim_t's reach of about ±52 mV.
     - blocks
     - slicer_t's instant put on the crossing by a short trained offset line; the clock's level
       there plus 3σ of raw offset at most 40 mV at every corner, seed and point.
     - To come (signoff/pending, review-P1). tline's first versions reach the crossing at ss
       but not at ff (doc/failures.md, delay line).
   * - P3
     - The margin monitor writes the trained code back in its side windows and on a mode change,
       throwing the tracked code away.
     - risk
     - The monitor's centre and restores follow the tracked code, tracking paused in side
       windows; a logic case returning from PRBS to user words with DELAY within one code.
     - To come (signoff/pending, review-P3).
   * - P4
     - Benches that measure for themselves raise CI's CPU; held and tracked lanes at two points
       would be four transistor lanes.
     - cost
     - The tracked lanes replace the held rows; ci-time stays pending with its figures.
     - To come (signoff/pending, review-P4 and ci-time).
   * - P5
     - The plan's drift ramps pass the retrain trigger, so no case shows tracking.
     - missing test
     - At each corner a ramp below the trigger with retrain_req low, one past it, one with the
       code pinned.
     - To come (signoff/pending, review-P5).
   * - T1
     - Tracking changes the delay code while user words run; at a binary carry (63 to 64) the
       switches change at slightly different times, and a unit switched onto a moving node can
       leave a runt on clk_s.
     - risk
     - One step at a time at a fixed phase of the line's clock; the lane deck stepped by one code
       across 31/32 and 63/64 at swept phases at ss and ff, zero errors and no runt.
     - To come (signoff/pending, review-T1).
   * - T2
     - The loop holds only the shared clock path against the clock pair: lat_q, rx_clkbuf, the
       duty of clk_s, trim_t's drift and tline's own drift stay untracked, and tline's drift may be
       20 to 30 % of its delay, not 10 %.
     - margin
     - Each untracked term in the budget; tline built like rx_clkbuf's first stage so that their
       drifts cancel; a lane trained at one end of the range and run at the other, tracked against
       held.
     - To come (signoff/pending, review-T2).
   * - T3
     - tline's range is not shown at both ends: at ss its code 0 must come in under rx_clkbuf, at
       ff its code 31 must reach 114 ps plus rx_clkbuf while staying within 250 ps at ss.
     - blocks
     - The offset table at three corners, both temperatures and 20 seeds, with the needed span
       drawn from lat_q at each point.
     - To come (signoff/pending, review-T3).
   * - T4
     - The step that the level budget allows rests on slicer_t's raw offset sigma, which the plan
       does not state.
     - margin
     - sigma from the 20-seed slicer bench, the level at the best code checked at every corner.
     - To come (signoff/pending, review-T4).
   * - T5
     - Dither, dead band and follow rate pull against each other: with jitter the window's count
       near the split is noisy, decisions in flight carry the old code into the next window, and
       the model's track_mv has no noise.
     - risk
     - N and the dead band from a stated noise figure, the first window after a step discarded,
       noise on slicer_t in the emulator; a ramp case with the code error recorded.
     - To come (signoff/pending, review-T5).
   * - T6
     - slicer_t fires on the crossing that clk_amp switches on, and its kickback follows its
       decision, a jitter on every slicer's clock.
     - margin
     - The kickback measured for both decisions at ss and ff and both temperatures, and added to
       the model's jitter if it is not small.
     - To come (signoff/pending, review-T6).
   * - T7
     - slicer_t sits at balance by design, so its q resolves slowly; the retiming edge, its time
       and the synchroniser are not stated.
     - risk
     - The retiming edge given its time after the slowest decision at ss, -40 C; the logic takes
       track through two flip-flops; the lane judges track, not slicer_t's raw q.
     - To come (signoff/pending, review-T7).
   * - T8
     - After idle or a side window the first window mixes decisions taken before, and a restore
       can race a step.
     - risk
     - Windows discarded after every pause and code change; restores and steps in one state
       machine; logic cases for idle and wake and for the monitor's return.
     - To come (signoff/pending, review-T8).
   * - T9
     - The sign read by two codes each side is weak at ff or on the clock's flat top, and a wrong
       sign runs away until the retrain trigger.
     - risk
     - A minimum count difference with a failure flag; the planted fault with the sign reversed
       caught by the ramp case.
     - To come (signoff/pending, review-T9).
   * - T10
     - The lane's transistor runs use fixed codes, so tracking never runs on transistors, and
       slicer_t's energy and CI's cost are not counted.
     - missing test
     - The tracked rows at the two worst points, the clock-path bench against the model's split,
       slicer_t and tline in the energy split, CI's CPU printed.
     - To come (signoff/pending, review-T10).
