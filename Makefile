# boathook-lane: the main jobs. Every target sets itself up (Python packages) on a fresh machine.
# Sign-off is the installed `signoff` command; only its last line SIGNOFF PASS is signed off.

CORNER ?= tt
PYTHON ?= python3
STAMP := build/.pydeps

.PHONY: lane test pytest signoff pending eye slicer delay sizing channel delay-sweep \
        model train synth flow crossings draw layout datasheet io-delays liberty-corner \
        drift-check model-snapshot clean

$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The whole slice in transistors at one corner: PRBS7 at 2 Gb/s over 5 mm, bits and errors.
lane: $(STAMP) draw
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# The tests: the pytest suite, then the whole sign-off of each configuration, then the list of
# what is still open.
test: $(STAMP) draw
	$(PYTHON) -m pytest -q tests
	status=0; for config in signoff/lane.toml signoff/slicer.toml; do \
	  signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pytest: $(STAMP)
	$(PYTHON) -m pytest -q tests

signoff: $(STAMP) draw
	status=0; for config in signoff/lane.toml signoff/slicer.toml; do \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

# The lane's eye at CORNER as a small PNG, from the last `make lane` run.
eye: $(STAMP)
	$(PYTHON) -m boathook.plot_eye build/signoff/lane.sim.lane/spec/lane/$(CORNER) doc/plots/lane_eye_$(CORNER).png \
	  --title "boathook-lane eye at the slicer inputs, $(CORNER) (schematic, make lane)"

# Block benches at one corner.
slicer: $(STAMP) draw
	signoff sim signoff/lane.toml slicer --corner $(CORNER) --samples 20

delay: $(STAMP)
	signoff sim signoff/lane.toml delay --corner $(CORNER)

# Generators of committed files.
sizing: $(STAMP)
	$(PYTHON) sizing/sweep.py

channel: $(STAMP)
	$(PYTHON) channel/gen.py --plot

# The recorded sweep of the lane's delay code (long: one lane run for each code tried).
delay-sweep: $(STAMP)
	$(PYTHON) -m boathook.delay_sweep --corner $(CORNER)

# The link model at one corner from its block benches, then the worst-case budget at 5 mm.
model: $(STAMP) draw
	signoff sim signoff/lane.toml model --corner $(CORNER) --out build/model/$(CORNER)
	$(PYTHON) -m boathook.budget --route-mm 5 --corner $(CORNER)

# The lane's drift of the sampling instants, assembled from its parts, against the model bench's
# whole clock path run at each of its points (tt's by default), once at CORNER (long: one model
# run a point). DRIFT_LANE is a lane's run folder at CORNER; a point's settings join with +. The
# last two points put the dies at opposite ends of the supply range.
DRIFT_LANE ?= build/lane/$(CORNER)
DRIFT_POINTS ?= vdd=1.71+vdd_tx=1.71 vdd=1.89+vdd_tx=1.89 vdd=1.71+vdd_tx=1.71+temp=-40 \
                vdd=1.71+vdd_tx=1.71+temp=125 vdd=1.89+vdd_tx=1.89+temp=-40 \
                vdd=1.89+vdd_tx=1.89+temp=125 vdd=1.71+vdd_tx=1.89+temp=-40 \
                vdd=1.89+vdd_tx=1.71+temp=-40
drift-check: $(STAMP) draw
	for point in $(DRIFT_POINTS); do \
	  signoff sim signoff/lane.toml model --corner $(CORNER) -j 1 \
	    --at $$(echo $$point | sed 's/+/ --at /g') --out build/drift/$(CORNER)/$$point || exit 1; done
	$(PYTHON) -m boathook.budget --run $(DRIFT_LANE) \
	  --check-path $(addprefix build/drift/$(CORNER)/,$(DRIFT_POINTS))

# The logic bench's tt snapshot (tests/cases/model_tt.json) from the model bench on today's
# blocks. The snapshot names the commit it was made at, so the tree must be committed first.
SNAPSHOT_RUN ?= build/model-snapshot
SNAPSHOT_COMMAND := signoff sim signoff/lane.toml model --corner tt -j 1 --out $(SNAPSHOT_RUN)
model-snapshot: $(STAMP) draw
	@git diff --quiet HEAD -- || { echo "model-snapshot: uncommitted changes; commit first"; exit 1; }
	$(SNAPSHOT_COMMAND)
	$(PYTHON) -m boathook.logic_bench --keep-snapshot $(SNAPSHOT_RUN)/spec/model/tt/model.json \
	  --generator "make model-snapshot: $(SNAPSHOT_COMMAND), its model.json kept by \
	python3 -m boathook.logic_bench --keep-snapshot, at commit $$(git rev-parse --short HEAD); \
	generated; do not edit"

# The training logic: the logic bench's cases, then a training run on the committed tt snapshot
# with its trace plotted.
train: $(STAMP)
	$(PYTHON) -m boathook.logic_bench
	$(PYTHON) -m boathook.train tests/cases/model_tt.json --workdir build/logic/train \
	  --plot doc/plots/training_trace.png

# The logic through Yosys for sky130hd: no latch but the clock gates, and its cell count.
synth:
	yosys -c rtl/synth.tcl

# The logic through the stock ORFS flow, routed and timed at the slow and fast corners.
flow:
	signoff sim signoff/lane.toml flow

# ser8's and des2to8's interface timing at tt, ss and ff for the logic's flow (flow/io_delays.csv).
io-delays: $(STAMP)
	$(PYTHON) flow/io_delays.py

# The worst paths' standard cells at the slow Liberty point and the specified slow corner.
liberty-corner: $(STAMP)
	$(PYTHON) flow/liberty_corner.py

# The block benches' rows at the crossings of the locked corners, judged by signoff on a
# generated configuration, then doc/crossed_corners.md quoting its table (long: about an hour on
# 3 cores, the delay bench taking some 20 minutes at each crossing). The document is written from
# a failed run as well, and make still fails.
CROSSING_CORES ?= 3
crossings: $(STAMP) draw
	$(PYTHON) -m boathook.crossings config
	signoff run build/crossings/crossings.toml -j $(CROSSING_CORES); status=$$?; \
	  $(PYTHON) -m boathook.crossings document || status=1; exit $$status

# The slicer drawn by its Magic script into build/layout/ (GDS is never committed).
draw:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/slicer.tcl

# The slicer drawn and signed off alone, then the lane at CORNER on its extracted netlist.
layout: $(STAMP) draw
	signoff run signoff/slicer.toml
	signoff sim signoff/lane.toml lane --corner $(CORNER)
	klayout -zz -r layout/plot.py

# The datasheet, written from the committed record of one sign-off run (doc/run/).
datasheet: $(STAMP)
	$(PYTHON) -m boathook.datasheet write

# That record, taken from a finished `signoff run` of both configurations, with its plots.
LANE_RUN ?= build/signoff/lane
SLICER_RUN ?= build/signoff/slicer
.PHONY: datasheet-record
datasheet-record: $(STAMP)
	$(PYTHON) -m boathook.datasheet record $(LANE_RUN) $(SLICER_RUN)

clean:
	rm -rf build
