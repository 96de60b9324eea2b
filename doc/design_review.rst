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
       The clock-path bench inside ``model``: to come with the model.
   * - R2
     - The model's pulse came from the TX's step into the pads cascaded with a channel from an ideal
       source: 12× too large, and de-emphasised where the circuit pre-emphasises.
     - blocks
     - p(t) and x(t) from one transistor bench of tx_drv on the project's ladder into rx_term and
       the slicer; other lengths by tx_drv's Thevenin impedance in an ABCD cascade.
     - To come with the model (the pulse bench, and a test that the cascade matches it at 5 mm).
   * - R3
     - A sign-magnitude trim code broke the binary search: Vos = −20 mV ends at +40 mV residual.
     - blocks
     - Offset-binary code at the DAC: 32 trims nothing, 0 and 63 are the ends.
     - trim_dac is offset binary (spice/trim_dac.sp); the slicer bench's search runs on that code.
       Logic cases ±20, ±0.5, ±(reach − ½ LSB), ±(reach + 5 mV): to come with the logic.
   * - R4
     - The self-synchronising PRBS checker read a stuck-at-0 stream as error-free.
     - blocks
     - The checker counts its all-zero lock-up as errors.
     - To come with the logic (cases with a silent TX and a dead clock).
   * - R5
     - A delay-code change could glitch rx_clk250, the clock of the sequencer that made it.
     - risk
     - seq and regs on clk_cfg from the bench; after a code write the sequencer waits, clears the
       checker through a synchroniser and reads the count through a handshake.
     - The delay bench switches codes 0↔127 and 63↔64 with the clock running and prints runts and
       extra edges (glitch_runts, glitch_extra_edges). The logic case with a glitch on rx_clk250:
       to come with the logic.
   * - R6
     - Idle parked both legs low: Vcm collapsed to 0.42 V, clk_amp lost its bias, words slipped.
     - risk
     - ser8's idle holds q high (the pair parked differentially); the forwarded clock keeps
       running; idle's enable and synchronisers on ungated clocks.
     - ser8's idle input (spice/ser8.sp); rx_term's operating point with the pair parked. The
       logic case train → idle → wake: to come with the logic.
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
       code 0: to come with the logic.
   * - R9
     - The half-rate duty budget summed to 70–85 ps against 25 ps, and h(t) had no duty term.
     - margin
     - Allocations sum to 40 ps (tx_clkbuf ±0.5 %, ser8 10 ps, clk_amp ±1.5 %, dline 5 ps,
       rx_clkbuf 5 ps); the model samples the odd slicer at t + DCD.
     - Each block's header states its allocation and its measured duty error; the lane prints both
       slicers' margins. The clock-path bench's DCD at each corner: to come with the model.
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
     - To come with the logic: idle the two sides for cycle counts of different parity and
       compare user words after wake.
   * - S2
     - The model took offset and sensitivity once from the full opening: a 60 mV opening less
       12 mV and 5 mV passes 40 mV, but the smaller half is 30 − 17 = 13 mV (a 26 mV eye).
     - blocks
     - Subtract 2·(offset + sensitivity) in h(t) and in the budget (model eye ≈ 101 mV).
     - To come with the model: a known pulse with a non-zero offset.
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
       retraining trigger: to come with the logic.
   * - S5
     - clk_amp's input offset sets the spacing of the two slicers' clocks (3.5 ps of pulse width
       a mV at 180 mVppd); 10 mV gives 35 ps against 15 ps allowed, and only the slicer had
       mismatch seeds.
     - margin
     - A duty-correction loop in clk_amp; the model is to take the worst duty error.
     - Row clk_amp_dcd (bench clkamp_dcd, 20 mismatch seeds at tt): 33.6 ps on the first cut,
       10.85 ps with the loop. The model's use of it: to come with the model.
