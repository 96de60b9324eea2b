# ============================================================================================
# test_undecided.py: slicer benches on a slicer left mid-rail
# ============================================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from boathook import blocks
from boathook.blocks import BlockError

ROOT = pathlib.Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "slicer_undecided.sp"
VDD = 1.8


def stub_params(thr0, window, weights=(0,) * 6):
    lines = [f".param vdd={VDD}", f".param thr0={thr0}", f".param vwin={window}"]
    return lines + [f".param w{bit}={weight}" for bit, weight in enumerate(weights)]


def run_deck(tmp_path, deck, name):
    """A bench deck in ngspice, and the figures that it prints."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the bench cannot run")
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / f"{name}.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))


def on_stub(bench, includes, params):
    """A bench deck with the stub in place of its cells, and the parameters that signoff sets."""
    deck = (ROOT / "benches" / bench).read_text()
    for line in includes:
        assert line in deck
        deck = deck.replace(line, "")
    supply = "\nVdd vdd 0 {vdd}\n"
    assert supply in deck
    head = "\n".join(params) + f"\n.include {STUB}"
    return deck.replace(supply, "\n" + head + supply, 1).replace("$ROOT", str(ROOT))


# --- decision bench ---------------------------------------------------------------------------

DECISION_INCLUDES = [".include $ROOT/spice/trim_dac.sp\n", ".include $ROOT/spice/dffr.sp\n"]


def decision(tmp_path, thr0, window):
    deck = on_stub("decision.sp", DECISION_INCLUDES, stub_params(thr0, window))
    figures = run_deck(tmp_path, deck, "decision")
    return {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("thr0, window, undecided", [
    (0.0, 1e-4, 0),      # decided at every read
    (0.0, 20e-3, 10),    # 5 mV leaves q at 38 and 62 % of vdd
    (3e-3, 10e-3, 6),    # the six ones at 60 %, the zeros at 17 %
    (-3e-3, 10e-3, 4),   # the four zeros at 40 %, the ones at 83 %
])
def test_decision_counts_reads_between_the_rails(tmp_path, thr0, window, undecided):
    figures = decision(tmp_path, thr0, window)
    assert figures["undecided_reads"] == undecided
    # every read is on the right side of vdd/2, so the older figures see nothing wrong
    assert figures["wrong_decisions"] == 0
    assert 0 < figures["tcq_ps"] < 100


def test_decision_bench_clocks_the_slicer_as_the_lane():
    deck = (ROOT / "benches" / "decision.sp").read_text()
    lines = [ln.split() for ln in deck.splitlines() if ln and ln[0] not in "*.+"]
    on = {}
    for f in lines:
        for net in f[1:]:
            on.setdefault(net, []).append(f[0])
    assert ".include $ROOT/spice/rx_clkbuf.sp" in deck
    assert sorted(on["clk_s"]) == ["Xcs1n", "Xcs1p", "Xrb", "Xsl"]
    assert sorted(on["clk_sb"]) == ["Xcb1n", "Xcb1p", "Xrb", "Xso"]
    # the first decision measured follows 21 clock edges, at 0.3 to 20.3 ns
    tds = [float(m) for m in re.findall(r"td=([0-9.]+)n", deck)]
    assert min(tds) == pytest.approx(21.3)


# --- slicer bench -----------------------------------------------------------------------------

def slicer(tmp_path, window):
    weights = [0.002 * 2**bit for bit in range(6)]
    deck = on_stub("slicer.sp", [".include $ROOT/spice/dffr.sp\n"],
                   stub_params(-0.0684, window, weights))
    return run_deck(tmp_path, deck, "slicer")


def test_slicer_bench_counts_reads_between_the_rails(tmp_path):
    decided = slicer(tmp_path / "decided", 1e-5)
    undecided = slicer(tmp_path / "undecided", 20e-3)
    assert float(decided["unclear_decisions"]) == 0
    # the bisections' last steps lie within 8.5 mV of each threshold (40 runs of 45)
    assert float(undecided["unclear_decisions"]) >= 15
    # q stays on the right side of vdd/2, so the thresholds come out as on a decided slicer
    for name in ("raw_offset_mv", "trim_code", "trimmed_offset_mv", "trim_range_mv"):
        assert float(undecided[name]) == pytest.approx(float(decided[name]), abs=1e-6)


# --- aperture bench ---------------------------------------------------------------------------

def aperture(tmp_path, window):
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text("\n".join(stub_params(0.0, window)) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STUB.read_text() + (ROOT / "spice" / "rx_clkbuf.sp").read_text())
    return blocks.aperture(header, netlist, tmp_path, VDD, 0.0)


def test_aperture_of_a_decided_stub(tmp_path):
    # the stub takes its input where clk crosses vdd/2
    assert aperture(tmp_path, 1e-4) == pytest.approx(0, abs=3)


def test_aperture_fails_on_a_slicer_left_mid_rail(tmp_path):
    with pytest.raises(BlockError, match="undecided"):
        aperture(tmp_path, 20e-3)
