# Sizing tables

The gm/ID and FO4 delay tables that every block is sized from, swept in ngspice on the kit's
models at the corners of `signoff/lane.limits.toml` (tt: 1.8 V, 25 °C; ss: 1.71 V, 125 °C;
ff: 1.89 V, −40 °C). Make them from the project's root with

    python3 sizing/sweep.py            # about a minute; at most 3 ngspice runs at once, one thread each

Decks, logs and raw sweeps go to `build/sizing/`. The CSVs are generated: do not edit them.
`tests/test_sizing.py` checks that the committed tables are sane (no simulation).

## gm/ID tables: `gmid_nfet_01v8.csv`, `gmid_pfet_01v8.csv`, `gmid_nfet_01v8_lvt.csv`

One curve per corner and L (0.15, 0.18, 0.25, 0.5, 1.0 µm), W = 1 µm, one finger with the
project's junction geometry, |VDS| = VDD/2, VSB = 0, |VGS| from 0.2 V to VDD in 62.5 mV steps
(plus VDD). For the pfet all voltages and Vth are magnitudes.

| column | meaning |
|---|---|
| id_per_w_ua_um | drain current density ID/W, µA/µm |
| gm_id_per_v | gm/ID, 1/V |
| gm_gds | intrinsic gain gm/gds at |VDS| = VDD/2 |
| ft_ghz | gm / (2π Cgg), Cgg = BSIM4 cgg + cgso + cgdo + cgbo (overlaps included; no junction or wire) |
| vth_v | the model's operating-point Vth at that bias |

gm, gds, ID and the capacitances are the BSIM4 operating-point values of the kit's device
(`@m.xN.msky130_fd_pr__nfet_01v8[gm]` ...). Each run checks the op-point Cgg against the gate
current of an .ac run at |VGS| = 0.9 V and stops if they differ by more than 5 %.

Reading: pick L and gm/ID at the slow corner, read the current density on that curve
(interpolate log(ID/W) against gm/ID), then W = ID / density; check ft and gm/gds on the same
row, and the same W at tt and ff. Worked example: an nfet_01v8 at L 0.15, gm/ID 10 at ss, has
12.9 µA/µm, so 20 µA needs W ≈ 1.55 µm.

Below about 1 µA/µm the pfet curves are not monotonic (the model's weak-inversion hump), and the
pfet at L 0.15 never exceeds gm/ID ≈ 12 at ss (15.5 at tt): for a high-gm/ID pfet use L ≥ 0.25.
The tables are at W = 1 µm; narrow devices (W < 1 µm, other model bins, e.g. the lvt at 0.42 µm)
differ and are checked in the block's own bench.

## FO4 table: `fo4.csv`

An inverter (L 0.15 µm) driven by an equal inverter that is itself FO4-loaded (the bench source
is 100 Ω with 30 ps edges, two stages ahead), loading four copies, each of which loads four more.
No wire load is included: add Cw_* to the load when a route is longer than a cell.

- case `p2n1`: Wn 0.42 µm, Wp 0.84 µm.
- case `equal_tt`: Wn 0.42 µm with the P/N ratio (column pn_ratio) that equalises rise and fall
  delay at tt, found by bisection; the same size is then run at ss and ff.
- tp_rise_ps / tp_fall_ps: 50 % to 50 % delay for the output rising / falling; tp_ps their mean;
  tr_out_ps / tf_out_ps: the output's 20–80 % edges.
- cin_ff: the switching input capacitance (gate charge over one full input edge / VDD, Miller
  included, mean of both edges); cin_ff_per_um: per µm of total gate width (Wn + Wp).
