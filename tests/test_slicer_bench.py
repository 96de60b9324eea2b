# ============================================================================================
# test_slicer_bench.py: the slicer bench's search on an ideal slicer
# ============================================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
CELL = 0.4 / 2048


def grid(thr):
    """The centre of the bisection cell that holds a threshold (V)."""
    return -0.2 + (math.floor((thr + 0.2) / CELL) + 0.5) * CELL


def run_bench(tmp_path, thr0, weights, qlevel=1.0):
    """The slicer bench on tests/cases/slicer_stub.sp: its printed figures and its runs."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the slicer bench's search cannot run")
    deck = (ROOT / "benches" / "slicer.sp").read_text()
    include = ".include $ROOT/spice/dffr.sp\n"
    assert include in deck
    params = [f".param vdd={VDD}", f".param thr0={thr0}", f".param qlevel={qlevel}"]
    params += [f".param w{bit}={weight}" for bit, weight in enumerate(weights)]
    body = deck.replace(include, "\n".join(params) + f"\n.include {CASES / 'slicer_stub.sp'}\n")
    (tmp_path / "slicer.sp").write_text(body)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", "slicer.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    return figures, run.stdout.count("No. of Data Rows")


def thresholds(thr0, weights):
    return [thr0 + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(64)]


def search(thr):
    """The trim code that a binary search by the sign at zero input ends on."""
    code = 0
    for width in (32, 16, 8, 4, 2, 1):
        if thr[code + width] < 0:
            code += width
    return code


def check(figures, thr, found, best):
    assert search(thr) == found
    assert best == min(sorted({max(found - 1, 0), found, min(found + 1, 63)}), key=lambda c: abs(grid(thr[c])))
    number = {name: float(value) for name, value in figures.items()}
    assert number["raw_offset_mv"] == pytest.approx(1e3 * grid(thr[32]), abs=1e-6)
    assert number["thr_code0_mv"] == pytest.approx(1e3 * grid(thr[0]), abs=1e-6)
    assert number["thr_code63_mv"] == pytest.approx(1e3 * grid(thr[63]), abs=1e-6)
    assert number["trim_code"] == best
    assert number["trimmed_offset_mv"] == pytest.approx(1e3 * abs(grid(thr[best])), abs=1e-6)
    up, down = grid(thr[63]) - grid(thr[32]), grid(thr[32]) - grid(thr[0])
    assert number["trim_range_mv"] == pytest.approx(1e3 * min(up, down), abs=1e-6)
    assert number["lsb_mv"] == pytest.approx(1e3 * (grid(thr[63]) - grid(thr[0])) / 63, abs=1e-6)
    assert number["thr_res_mv"] == pytest.approx(1e3 * CELL)
    assert number["unclear_decisions"] == 0


def test_thresholds_and_trim_found(tmp_path):
    weights = [0.002 * 2**bit for bit in range(6)]
    thr = thresholds(-0.0684, weights)
    figures, runs = run_bench(tmp_path, -0.0684, weights)
    check(figures, thr, found=34, best=34)
    assert float(figures["trim_range_mv"]) == pytest.approx(62, abs=0.2)   # the upper side
    # six search runs and eleven steps for each of six codes took 72 runs
    assert runs <= 45


def test_best_code_above_and_lower_side_shorter(tmp_path):
    weights = [0.002 * 2**bit for bit in range(5)] + [0.060]
    thr = thresholds(-0.0556, weights)
    figures, _ = run_bench(tmp_path, -0.0556, weights)
    check(figures, thr, found=27, best=28)
    assert float(figures["trim_range_mv"]) == pytest.approx(60, abs=0.2)   # the lower side


def test_thresholds_outside_their_first_cells(tmp_path):
    # raw offset 40 mV, past code 32's first cell; code 0 at -56 mV, past its expected range
    weights = [0.003 * 2**bit for bit in range(6)]
    thr = thresholds(-0.056, weights)
    figures, _ = run_bench(tmp_path, -0.056, weights)
    check(figures, thr, found=18, best=19)
    assert float(figures["raw_offset_mv"]) == pytest.approx(40, abs=0.1)


def test_trim_bus_in_reverse_order(tmp_path):
    # code 32 reaches the DAC as code 1, one step above code 0; the full bisection took 61 runs
    weights = [0.002 * 2**bit for bit in range(6)][::-1]
    thr = thresholds(-0.0684, weights)
    figures, runs = run_bench(tmp_path, -0.0684, weights)
    check(figures, thr, found=62, best=62)
    assert float(figures["trim_range_mv"]) == pytest.approx(2, abs=0.2)
    assert runs <= 61


@pytest.mark.parametrize("thr0, step, qlevel", [
    (-0.3, 0.01, 1.0),      # code 0 below -200 mV, code 63 above +200 mV
    (-0.0684, 0.002, 0.0),  # q stuck low
    (-0.0684, 0.002, 0.5),  # q never past vdd/2
])
def test_unbounded_threshold_fails(tmp_path, thr0, step, qlevel):
    figures, _ = run_bench(tmp_path, thr0, [step * 2**bit for bit in range(6)], qlevel)
    for name in ("raw_offset_mv", "trim_code", "trimmed_offset_mv", "trim_range_mv", "lsb_mv",
                 "thr_code0_mv", "thr_code63_mv"):
        assert figures[name] == "failed"
    assert (float(figures["unclear_decisions"]) > 0) == (qlevel == 0.5)
