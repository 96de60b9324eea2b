# boathook-lane

boathook-lane is a 2 Gb/s per-wire die-to-die data slice for chiplets on a silicon interposer,
designed at transistor level in SKY130 at 1.8 V (±5 %, −40 to 125 °C). One slice is a
differential data lane and a forwarded 1 GHz clock pair over a 5 mm interposer route. Its
transmitter is capacitively coupled: an inverter drives each wire through a series MIM capacitor,
with a high-resistance poly path beside it that holds the DC level, so each edge is pre-emphasised
and the swing stays low without a second supply. The receiver amplifies the forwarded clock,
delays it on a switched-capacitor line and samples the data with two trimmed StrongARM slicers,
one on each clock edge; a 2:8 deserialiser follows.

## Block diagram

```
 TX die                                                      | interposer |  RX die
 d[7:0] @250M -> ser8 (8:1 mux tree) -> tx_drv -> pad =[5 mm pair]= pad -> rx_term -+-> slicer_e (clk_s rise) -+-> des2to8 -> w[7:0], rx_clk250
                  ^ ck1, ck500, ck250                                  ^ aggressor   |   slicer_o (clk_s fall) -+
 ck (1 GHz) -> tx_clkbuf -> tx_div                                                   |      ^ trim_dac x2 (6 b)
              |  ck1 -> tx_drv -> pad =[5 mm pair]= pad -> rx_term -> clk_amp -> dline (7 b) -> rx_clkbuf -> clk_s, clk_sb
```

Blocks, ports and conventions: doc/blocks.md. Design review: doc/design_review.rst. Design
failures met: doc/failures.md.

## Results

Figures from `signoff run signoff/lane.toml` (transistor schematic with estimated wire loads; no
block is drawn yet and the model is not built yet, so no figure comes from the model). tt is
1.8 V, 25 °C; ss is 1.71 V, 125 °C, res and cap high; ff is 1.89 V, −40 °C, res and cap low.

| Row (limit) | tt | ss | ff | Bench |
|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s over 5 mm (0) | 0 of 127 | 0 of 127 | 0 of 127 | lane |
| PRBS7 errors, tt code held at 1.71 V, 125 °C (0; project row) | 0 of 127 | | | lane |
| Settled swing at the receiver pads (≥ 150 mVppd) | 205 | 197 | 212 | lane |
| Eye height at the slicer inputs (≥ 80 mV) | 205 | 210 | 209 | lane |
| Eye width at the slicer inputs (≥ 0.45 UI) | 0.94 | 0.93 | 0.96 | lane |
| Clock edge to the eye's edges, slicer_e early / late (ps) | 257 / 211 | 91 / 372 | 158 / 316 | lane |
| Energy per bit, whole slice, PRBS7 (≤ 10 pJ/b at tt; stretch 6) | 4.31 | 3.98 | 4.68 | lane |
| Slicer offset after trim, worst of 20 seeds (≤ 12 mV) | 0.88 | 0.88 | 0.88 | slicer |
| Trim reach, smaller side, worst of 20 seeds (≥ 40 mV) | 48.0 | 61.7 | 43.9 | slicer |
| Slicer raw offset sigma, 20 seeds (reported) | 7.3 mV | 7.3 mV | 7.5 mV | slicer |
| Delay line range (≥ 500 ps) | 1285 | 1544 | 1106 | delay |
| Delay line largest step (≤ 40 ps) | 12.8 | 15.0 | 11.9 | delay |
| Delay code glitch, runts / extra edges (review R5) | 0 / 0 | 0 / 0 | 0 / 0 | delay |
| Clock amplifier duty error, worst of 20 seeds (≤ 15 ps; project row) | 10.9 ps | | | clkamp_dcd |
| Peak-distortion eye, model agreement, logic, flow | not built yet | | | pending |

The lane runs at fixed codes until the training logic exists: trim 32 (no trim) and delay 96,
the centre of the longest error-free run of codes in the recorded sweep at tt
(doc/lane_delay_sweep.md). 127 PRBS7 bits are compared at each corner after a preamble of 32
ones and 32 zeros (the settled swing is read at the ends of those runs). The eye at tt:

![eye at the slicer inputs, tt](doc/plots/lane_eye_tt.png)

Channel loss (5 mm: 1.96 dB at 1 GHz with pads and termination; 8 mm: 5.21 dB), from
`python3 channel/gen.py --plot`:

![channel loss](doc/plots/channel_loss.png)


Each figure above comes from the bench named beside it in that run. A short transient run
proves no low error rate:
the lane compares the bits that it states, and ngspice's devices are noiseless in transient.
Rows not met and parts not built yet are listed in signoff/pending, which CI prints.

## Set-up and use

The project needs ngspice (45), the SKY130 kit under $PDK_ROOT, Python 3.11 and `signoff`, the
sign-off command installed on this machine. `signoff` is the project's sign-off: its last line
decides, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that every failure is on the
pending list). Each command below installs the Python packages it needs on first use.

    make lane            # the whole slice at CORNER=tt (ss, ff): PRBS7 at 2 Gb/s, bits and errors
    make test            # the pytest suite, then `signoff run signoff/lane.toml`, then the pending list

`make test` took 28 minutes on 8 cores (160 CPU minutes, most of them in the four lane runs and
the three delay-bench runs); `make lane` takes about 16 CPU minutes a corner.

Other targets: `make eye` (the PNG of the last `make lane` run's eye), `make slicer` and
`make delay` (block benches at CORNER), `make sizing` (the gm/ID
and FO4 tables in sizing/), `make channel` (the interposer ladders in channel/ and their loss
plot), `make delay-sweep` (the lane's delay code swept at CORNER, recorded in
doc/lane_delay_sweep.md). `make model`, `make train`, `make layout` and `make datasheet` belong to
parts not built yet and say so.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| benches/ | ngspice decks: slicer, delay, clock amplifier, transmit side, deserialiser |
| boathook/ | Python: the lane bench (lane.py), its measurements (measure.py), PRBS, the delay sweep |
| channel/ | the interposer's RLGC ladder, generated by channel/gen.py |
| sizing/ | gm/ID and FO4 tables, generated by sizing/sweep.py |
| signoff/ | the sign-off configuration, the locked limits' copy, and the pending list |
| tests/ | pytest suite; tests/cases/ holds inputs the project wrote, tests/faults/ planted faults |
| doc/ | blocks, design review, failures, plots |
