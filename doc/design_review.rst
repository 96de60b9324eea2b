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
