# boathook-lane

boathook-lane is a 2 Gb/s per-wire die-to-die data slice for chiplets on a silicon interposer,
designed at transistor level in SKY130 at 1.8 V (±5 %, −40 to 125 °C). One slice is a
differential data lane and a forwarded 1 GHz clock pair over a 5 mm interposer route, with the
training logic that trims its slicers and centres its clock. The transmitter is capacitively
coupled: an inverter drives each wire through a series MIM capacitor, with a high-resistance poly
path beside it that holds the DC level, so each edge is pre-emphasised and the swing stays low
without a second supply. The receiver amplifies the forwarded clock, delays it on a
switched-capacitor line and samples the data with two trimmed StrongARM slicers, one on each
clock edge; a 2:8 deserialiser follows. A Python link model built from the blocks' own transistor
benches predicts the eye, and the logic is trained on that model before the transistors run.

## Block diagram

```
 TX die                                                         | interposer |  RX die
 din[15:0] -> gb16to8, prbs_gen (clk_tx) -> ser8 -> tx_drv (en) -> pad =[5 mm pair]= pad -> rx_term -+-> slicer_e (clk_s rise) -+-> des2to8 -> gb8to16, prbs_chk -> dout[15:0]
                                    ^ ck1, ck500, ck250                   ^ aggressor              |   slicer_o (clk_sb rise) +      | rx_clk250
 ck (1 GHz) -> tx_clkbuf -> tx_div                                                                 |      ^ trim_dac x2 (trim_e, trim_o)
              |  ck1 -> tx_drv -> pad =[5 mm pair]= pad -> rx_term -> clk_amp -> dline (7 b) -> rx_clkbuf -> clk_s, clk_sb
              seq, regs, idle (clk_cfg): trim_e, trim_o, delay, tx_en = not cal
```

The datasheet is [doc/datasheet.md](doc/datasheet.md). Blocks, ports, the logic's modules, its
register map and its flow are in doc/blocks.md. The design review is in doc/design_review.rst and
the design failures met are in doc/failures.md.

## Results

The figures below come from `.ci/run` on a clean clone at commit 114a2d3 on 2026-12-22, whose
`signoff run` gave SIGNOFF OPEN on signoff/lane.toml (three rows missed, all on the pending list:
prbs_errors_drift, slicer_undecided and ckb_skew) and SIGNOFF PASS on signoff/slicer.toml, with the slicer
simulated from its extracted layout and every other block from its schematic with estimated wire
loads. The datasheet is written from the record in doc/run/ of that run. Each row says whether its
figure comes from those transistors ("extracted slicer"), from schematics alone, from the link
model or from the logic's RTL. tt is 1.8 V, 25 °C; ss is 1.71 V, 125 °C, res and cap high; ff is
1.89 V, −40 °C, res and cap low; "ss cold" is ss at −40 °C, a crossing of the locked corners inside
the specified range. slicer_e's margins are read on clk_s's rise and slicer_o's on clk_sb's rise.

| Row (limit) | tt | ss | ff | ss cold | Source, bench |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s over 5 mm, trained codes (0) | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | extracted slicer, lane |
| Trained codes: trim_e / trim_o / delay | 33 / 33 / 61 | 33 / 33 / 35 | 34 / 34 / 62 | 33 / 33 / 23 | RTL on the model, lane |
| Settled swing at the receiver pads (≥ 150 mVppd) | 205 | 197 | 212 | 200 | extracted slicer, lane |
| Eye height at the slicer inputs (≥ 80 mV) | 209 | 210 | 206 | 211 | extracted slicer, lane |
| Eye width at the slicer inputs (≥ 0.45 UI) | 0.945 | 0.930 | 0.954 | 0.934 | extracted slicer, lane |
| Decision instant to the eye's edges, slicer_e early / late (ps) | 233 / 237 | 229 / 232 | 230 / 243 | 226 / 237 | extracted slicer, lane |
| Decision instant to the eye's edges, slicer_o early / late (ps) | 232 / 237 | 229 / 234 | 229 / 244 | 226 / 237 | extracted slicer, lane |
| Energy per bit, whole slice, PRBS7 (≤ 10 pJ/b at tt; stretch 6) | 4.55 | 4.12 | 5.18 | 3.56 | extracted slicer, lane |
| Model against transistors, eye height (≤ 20 %) | 2.0 % | 4.7 % | 1.7 % | 3.9 % | model and extracted slicer, lane |
| Model against transistors, eye width (≤ 20 %) | 0.38 % | 0.01 % | 0.18 % | 0.46 % | model and extracted slicer, lane |
| Model against transistors, margins (≤ 30 ps; project row) | 4.0 ps | 8.4 ps | 6.8 ps | 4.3 ps | model and extracted slicer, lane |
| Peak-distortion eye height, 12 mV offset, 30 ps jitter, aggressor at its worst phase, slicer_o's window widened by clk_amp's 15 ps and the chains' 10 ps (≥ 40 mV) | 134.4 | 128.5 | 139.9 | 130.1 | model, model (ss cold: lane) |
| Peak-distortion eye width (≥ 0.3 UI) | 0.653 | 0.608 | 0.686 | 0.611 | model, model (ss cold: lane) |
| Peak-distortion eye over 8 mm, height / width (stretch) | 121 mV / 0.619 | 117 mV / 0.576 | 97 mV / 0.578 | | model (cascade), model |
| Cascade against the transistor pulse at 5 mm (≤ 2 %; project row) | 0.005 % | 0.020 % | 0.063 % | | model, model |
| Slicer offset after trim, second decision after start-up, worst of 20 seeds (≤ 12 mV) | 0.88 | 2.05 | 1.46 | | extracted slicer, slicer |
| Trim reach, smaller side, worst of 20 seeds (≥ 40 mV) | 59.4 | 74.2 | 56.6 | | extracted slicer, slicer |
| Slicer raw offset sigma, 20 seeds (reported) | 5.67 mV | 5.59 mV | 6.31 mV | | extracted slicer, slicer |
| Delay line range (≥ 500 ps) | 1285 | 1544 | 1106 | | schematic, delay |
| Delay line largest step (≤ 40 ps) | 12.8 | 15.0 | 11.9 | | schematic, delay |
| Short delay table against the full one (≤ 1 step; project row) | 0.33 | 0.28 | 0.60 | | schematic, delay |
| Undecided slicer reads, worst of 20 seeds (0; project row) | 0 | **1** (pending) | 0 | | extracted slicer, slicer |
| Undecided reads of ten decisions at 5 mV (0; project rows) | 0 | 0 | 0 | 0 | extracted slicer, decision |
| dffr setup, worse edge (≤ 30 ps; project rows) | 7.0 ps | 5.7 ps | 9.2 ps | 6.2 ps | schematic, dffr |
| Typical corner's codes held at RX 1.71 V, TX 1.89 V, −40 °C: errors (0; project row) | **17 of 127** (pending) | | | | extracted slicer, lane_held |
| Typical corner's codes held at RX 1.89 V, TX 1.71 V, −40 °C: errors (0; project row) | 0 of 127 | | | | extracted slicer, lane_held |
| Clock amplifier duty error, worst of both outputs and 20 seeds (≤ 15 ps; project row) | 8.8 ps | | | | schematic, clkamp_dcd |
| clk_s's rise to clk_sb's rise at code 64, 20 seeds (490 to 510 ps; project row) | **445.9 to 541.0 ps** (pending) | | | | schematic, ckb_skew |
| clk_s's fall to clk_sb's rise at code 64, 20 seeds (±10 ps; project row) | 2.0 to 6.0 ps | | | | schematic, ckb_skew |
| Clock amplifier at ss cold: edges, swing, duty, delay (project rows) | | | | 10, 1782 mV, 49.9 %, 387 ps | schematic, clkamp |
| Logic bench: failures / cases / unknown bits after reset (0 / ≥ 6 / 0) | 0 / 27 / 0 | | | | RTL, logic |
| Setup slack after routing, worst of slow and fast Liberty, 5 % derate (≥ 0 ns) | 0.014 ns | | | | RTL through OpenROAD, flow |
| Hold slack after routing, worst of slow and fast Liberty, 5 % derate (≥ 0 ns) | 0.083 ns | | | | RTL through OpenROAD, flow |
| Violations after detailed routing (0); derate applied (≥ 5 %) | 0; 5 % | | | | RTL through OpenROAD, flow |

The slicer bench reads the offset after trim at the second decision after start-up, as the
smallest threshold among the trim search's code and its two neighbours. The running slicer's
trimmed threshold is larger and moves with the last decision (doc/blocks.md, slicer).

The transmitting die runs from its own supply, vdd_tx, in the lane deck and in every bench that
holds both dies, and the locked corners set it equal to vdd. The typical corner's codes (delay 61,
trims 33/33) are held with the dies at opposite ends of the supply and cold (bench lane_held,
project rows), each slicer's movement against the data and its slip against the latency of its
training point printed, a slip counting every compared bit as an error. At RX 1.71 V, TX 1.89 V,
−40 °C the instants move 247 ps later and the lane makes 17 errors of 127 (late margins −10.9 and
−10.7 ps, no slip). At RX 1.89 V, TX 1.71 V, −40 °C they move 207 ps earlier and the lane makes
none (early margins 26.3 and 26.2 ps, aperture 37.0 ps). The slow corner's codes held at 1.89 V,
−40 °C slip one bit early (movement −443 ps) and now read 127 errors, where the comparison had
realigned to 0 (`signoff sim signoff/lane.toml lane_held --corner ss --at vdd=1.89 --at vdd_tx=1.89
--at temp=-40` at 85c9933, outside CI). The budget from the lanes' run folders
(`python3 -m boathook.budget --run` on the lanes of the same CI run, doc/blocks.md) puts the
typical corner's drift at +277 ps (RX 1.71 V, TX 1.89 V, −40 °C) and −214 ps (RX 1.89 V, TX 1.71 V,
−40 °C) with 76 ps of supply-induced jitter, and the slow corner's at +218 and −505 ps with 77 ps. Its margins
in user mode come out negative at both corners (signoff/pending, clock-drift-margin). The logic
goes through the stock OpenROAD flow for sky130hd at 2708 cells; its slow Liberty corner (1.60 V, 100 °C) is slower than the specified
one on the worst paths' cells (`make liberty-corner`, doc/blocks.md), and its port budgets to ser8
and des2to8 come from their measured timing (flow/io_delays.csv). The planted model fault
(both termination resistors drawn a tenth as long) takes pda_height to 5.3 mV at ss, 8.4 mV at
tt and 11.6 mV at ff, each against 40 mV (its run in the clean CI run at 3b5c012).

The release checks give SIGNOFF PASS on both configurations: `signoff run signoff/lane.toml
--release` at c2cf37b (spec 36 of 36 in 3466 s, faults 3 of 3 in 678 s; 69.3 minutes and 381.5 CPU
minutes on 8 cores), and `signoff run signoff/slicer.toml --release` at 6ad89b6. No source, bench
or layout changed between 6ad89b6 and c2cf37b. Neither release check has been run again on the
changes after c2cf37b. Since 9ac447b the lane's configuration is OPEN, not PASS: the late held row
at its new point and the undecided-read row at ss are missed and pending, so no release is cut. The lane's release check after the slicer's first
redraw (acf3d7d) had failed: the model's and the lane's aperture bench at ss stopped on an
undecided slicer output (doc/failures.md, slicer), fixed in 6ad89b6. The project's own open items stay in signoff/pending,
which CI prints: budgets of the architecture that no locked row holds (the slicer's 250 ps decision
time at ss among them), parts of the model and review cases not built in full, and CI's time.

127 PRBS7 bits are compared at each corner after a preamble of 32 ones and 32 zeros (the settled
swing is read at the ends of those runs). A short transient run proves no low error rate, and
ngspice's devices are noiseless in transient. The model's bit-error rate is an estimate, which
the lane prints at each slicer's trained instant (ber_log10_estimate, the worse of the two). It
assumes 1 mV rms of Gaussian noise and 2 ps rms of random jitter on top of the trimmed offset
(12 mV), 30 ps of peak jitter, the slicers' duty error with 15 ps of mismatch and the slicer's
sensitivity, with every bit taken as the worst pattern and the aggressor at its worst phase. It
is 10^−983.3 at tt (delay code 61), 10^−898.8 at ss (code 36), 10^−1065.3 at ff and 10^−920.4 at
ss cold, in the clean CI run at 3b5c012. The energy per bit
by block comes from the lane's own supply branches (datasheet, section 4): at tt the largest
shares are dline's 0.75 pJ/b, the slicers' 0.63, the forwarded clock's driver 0.60 and
clk_amp's 0.55.

The eye at tt, from `make lane` and `make eye` on the fixed-code lane before training existed:

![eye at the slicer inputs, tt](doc/plots/lane_eye_tt.png)

Training on the model at tt (`make train`): the trim search of each slicer, and the checker's
errors against the delay code with the code kept:

![training trace](doc/plots/training_trace.png)

Channel loss (5 mm: 1.96 dB at 1 GHz with pads and termination; 8 mm: 5.21 dB), from
`python3 channel/gen.py --plot`:

![channel loss](doc/plots/channel_loss.png)

The block benches' rows are also held at crossings of the locked corners inside the specified
range (ss at 1.71 V, −40 °C; ff at 1.71 V, 125 °C; ss with res and cap low; ff with res and cap
high), on a configuration that `make crossings` generates and `signoff run` judges, outside CI.
doc/crossed_corners.md quotes signoff's table of that run (make crossings at 7ccdf67, extracted
slicer): SIGNOFF FAIL, with 41 of 44 items passed. One undecided slicer read in 20 seeds at ss,
−40 °C and at ss with res and cap low, and clk_amp's duty error under mismatch at 15.41 ps against
15 ps at ff, 1.71 V, 125 °C, stand in signoff/pending.

## The drawn slicer

The slicer is the one drawn block: layout/slicer.tcl places and wires its devices in Magic (the
lvt input pair interdigitated between dummies, the latch and precharge mirrored about the cell's
axis, clk on the axis to both halves). The cell is 17.30 by 18.84 µm (325.9 µm²). It has no DRC
error in the kit's KLayout deck or Magic's full rules, and netgen matches it to spice/slicer.sp
(`signoff run signoff/slicer.toml`). Every bench with a slicer in it, the lane included,
simulates the extracted netlist. The extracted wiring capacitance of the inner nets is given
below (each net's capacitors, coupling counted on both nets).

| net | inp | inn | trp | trn | sn | rn | clk | q | qb |
|---|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 1.45 | 1.38 | 5.84 | 5.80 | 5.97 | 5.79 | 5.20 | 6.73 | 6.96 |

The cell's own rows hold the clock-to-q time for a 5 mV input to 450 ps at tt, ss and ff and at
ss, −40 °C, and allow no wrong decision, over ten decisions that each follow a repeated or a
changed one. The loads are the trim DAC at code 32 and, on q, the deserialiser's first flip-flop on
its clock phase with 30 µm of route, as in the lane. The deserialiser takes the even slicer's
output on the other clock edge, 500 ps on, and 30 ps of that are kept for its flip-flop's setup,
which is 5.7 ps at ss and 6.2 ps at ss, −40 °C (bench dffr, `signoff sim signoff/lane.toml dffr
--corner ss` at f2bd9b8, held by rows dffr_setup and dffr_setup_cold). The SR latch drives each output
from both sides, so q's fall does not wait for qb to rise (doc/blocks.md, slicer). The extracted
cell, clocked through rx_clkbuf with the lane's load and read after iref has settled, gives 253.9,
350.8, 178.7 and 375.7 ps at tt, ss, ff and ss cold (bench decision, 0 wrong decisions; 258.9, 362.8,
182.7 and 388.8 ps from an ideal 40 ps ramp before 114a2d3), against 309.9, 426.9, 224.4 and 447.8 ps for the NAND latch before it on the same
load; its schematic alone gives 199.5, 281.4, 140.1 and 294.9 ps.
The table below sets the extracted slicer against its schematic at tt.

| at tt | decision time (ps) | raw offset sigma, 20 seeds (mV) | trimmed offset at the second decision, worst (mV) | trim reach, worst (mV) | trained codes e / o / delay | eye height (mV) | eye width (UI) | energy (pJ/b) |
|---|---|---|---|---|---|---|---|---|
| extracted slicer | 259 | 5.67 | 0.88 | 59.4 | 33 / 33 / 60 | 208.9 | 0.945 | 4.54 |
| schematic slicer | 200 | 7.35 | 1.27 | 66.4 | 32 / 32 / 62 | 208.4 | 0.945 | 4.43 |

The trimmed offset is read as under the results table. The extracted row is the CI run at 6ad89b6.
The schematic row comes from `signoff sim signoff/lane.toml lane --corner tt --schematic` and
`signoff sim signoff/lane.toml slicer --corner tt --schematic --samples 20` at acf3d7d, on the
latch's first sizes (0.42 µm first-inverter nfets, 1 µm second-inverter pfets and hold stacks), and
its decision time from `signoff sim signoff/slicer.toml decision --schematic` at 6ad89b6.

![slicer layout](doc/plots/slicer_layout.png)

## Set-up and use

The project needs ngspice (45), the SKY130 kit under $PDK_ROOT, Icarus Verilog, Yosys, OpenROAD
with the stock OpenROAD flow scripts under $FLOW_HOME, Magic, netgen, KLayout, Python 3.11 and
`signoff`, the sign-off command installed on this machine. `signoff` is the project's
sign-off: its last line decides, and only **SIGNOFF PASS** is signed off (SIGNOFF OPEN means that
every failure is on the pending list). Each command below installs the Python packages it needs
on first use (cocotb among them).

    make lane            # the whole slice at CORNER=tt (ss, ff): model, training, PRBS7 in transistors
    make test            # the slicer drawn, the pytest suite, `signoff run` on signoff/lane.toml and signoff/slicer.toml, the pending list

Other targets:

| target | what it does |
|---|---|
| `make model CORNER=ss` | the model's block benches and the peak-distortion eye, then the budget at 5 mm |
| `python3 -m boathook.budget --route-mm 5` | the worst-case eye with every voltage and timing term named, from the last `make model` run, which trains no code, so the clock path's lines say so |
| `python3 -m boathook.budget --run build/lane/tt` | the same from a lane's run folder (its lane.json), with the trained codes: each slicer's drift against the data over the whole specified range, the supply-induced jitter, the margins in user mode and those the margin monitor leaves in PRBS mode, and the margins with the codes held at each corner of the range |
| `make drift-check CORNER=tt` | the lane's assembled drift against the model bench's whole clock path at each end of the range (one model run a point; DRIFT_LANE names the lane's run folder) |
| `make train` | the logic bench's cases in cocotb on Icarus, and the training trace on the committed tt snapshot |
| `make model-snapshot` | that snapshot (tests/cases/model_tt.json) made again from the model bench at tt on a committed tree, its header naming the command and the commit |
| `make synth` | the logic through Yosys for sky130hd, with its cell count (2708 cells) |
| `make crossings` | the block benches' rows at the crossed corners in a generated configuration, judged by `signoff run` and quoted in doc/crossed_corners.md (about 75 minutes on 3 cores) |
| `make eye`, `make slicer`, `make delay` | the lane's eye PNG; block benches at CORNER |
| `make sizing`, `make channel` | the gm/ID and FO4 tables, the interposer ladders and their loss plot |
| `make delay-sweep` | the lane at a list of delay codes at CORNER |
| `make draw` | the slicer drawn by its Magic script into build/layout/ |
| `make layout` | the slicer drawn, `signoff run signoff/slicer.toml` (DRC, LVS, extraction, its rows), the lane at CORNER, and the layout's picture |
| `make flow` | the logic through the stock OpenROAD flow for sky130hd (bench flow): routed, then timed at the slow and fast Liberty corners one at a time with the 5 % derate |
| `make io-delays` | ser8's and des2to8's interface timing at tt, ss and ff, written to flow/io_delays.csv for the flow's port budgets (about 70 CPU minutes) |
| `make liberty-corner` | the worst paths' standard cells simulated at the slow Liberty point and at the specified slow corner |
| `make datasheet`, `make datasheet-record` | the datasheet from the committed run record; the record taken from a finished `signoff run` |

`make datasheet` writes the datasheet, [doc/datasheet.md](doc/datasheet.md), from the record of one sign-off run committed in doc/run/, which `make datasheet-record` takes from a finished `signoff run` of both configurations.

The CPU time of each bench, in one `signoff run signoff/lane.toml` with others beside it (the
lane's, the held lanes' and the model's from their own printed figures in the clean CI run at
114a2d3, the others from single runs named in the table). Every bench runs the block benches it
uses in its own folder, and nothing is kept between benches or runs.

| bench | CPU time a run | runs in `make test` |
|---|---|---|
| lane | 6.4 to 8.7 min of block benches, 20 s of training, 3.9 to 8.6 min of drift at the trained code (ser8 at the transmitting die's points and the aperture at each far point among it), 12.1 to 16.4 min of transistor lane | 4 |
| lane_held | 6.8 min of block benches at the training point, the aperture at the row's point, 16.7 to 17.3 min of transistor lane | 2 |
| model | 6.9 min of block benches and 1.2 min of cascade at tt; about 8 min under its planted fault | 3, and 3 more for its planted fault |
| delay | 10 min at tt and ss, 14 min at ff, each run stopping as its own code's edges leave the line (`signoff sim`, -j 1, at ddfe6b1) | 3 |
| slicer | 16 to 20 s a seed in 38 to 48 runs, 25 s in 59 runs under its planted fault (`signoff sim`, 5 seeds, -j 1, at 2bfee7d) | 60, and 60 more for its planted fault |
| logic | about 9 min (532 CPU s in `signoff sim signoff/lane.toml logic` at 427ed2b) | 1, and 1 more for each of its two planted faults |
| flow | about 11 min of wall time, 18 CPU minutes (OpenROAD on 2 threads) | 1 |
| dffr | 8 to 12 s a point (`signoff sim`, at f2bd9b8) | 4 |
| clkamp, clkamp_dcd | about 15 s, about 10 s a seed | 1, 20 |

`make test` took 39.9 minutes and 208.0 CPU minutes on 8 cores on a clean clone (`.ci/run` at commit
b889bab, both configurations): the lane's rows 29 minutes, its faults 9. The same benches took 69.6
minutes and 383.3 CPU minutes at 114a2d3 (rows 50 minutes, faults 16). It took 67.3 minutes and
387.2 CPU minutes at 9ac447b, before the slicer's benches ran twenty cycles through rx_clkbuf and
the ckb_skew bench its 20 seeds, and 54.5 minutes and 277.7 CPU minutes at 3b5c012, with the block
benches measured once a corner and shared by the lane, the held lanes and the model; that sharing is
removed, because benches share no results, and each of those five runs now pays its own 6 to 7 CPU
minutes of block benches. ser8's runs at the transmitting die's points add about 1.2 CPU minutes to
each drift, and the decision and dffr rows a few seconds a point. `.ci/run` prints its wall and CPU
time.

## Layout of the repository

| folder | what |
|---|---|
| spice/ | one block a file, hand-written SPICE subcircuits |
| benches/ | ngspice decks: slicer, delay, clock amplifier, transmit side, deserialiser |
| boathook/ | Python: the lane bench, the model's block benches, the link model, its cascade and budget, the logic bench and training, the crossings, measurements |
| rtl/ | the training logic in SystemVerilog and its Yosys script |
| flow/ | the logic's OpenROAD configuration, constraints and timing script, the measured interface table and its generator |
| channel/ | the interposer's RLGC ladder, generated by channel/gen.py |
| sizing/ | gm/ID and FO4 tables, generated by sizing/sweep.py |
| signoff/ | the sign-off configuration, the locked limits' copy, and the pending list |
| tests/ | pytest suite; tests/cases/ holds inputs the project wrote (the tt model snapshot), tests/faults/ planted faults |
| doc/ | the datasheet and its run record, blocks and logic, design review, failures, crossed corners, plots |
