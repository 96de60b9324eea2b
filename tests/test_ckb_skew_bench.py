# ============================================================================================
# test_ckb_skew_bench.py: the slicer clocks' spacing bench on stub chains
# ============================================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "dline_stub.sp"
VDD = 1.8
FIGURES = ["spacing_ps", "cross_ps", "source_spacing_ps"]


def run_bench(tmp_path, live=1, code_line=None, **delays_ps):
    """The ckb_skew bench on tests/cases/dline_stub.sp, delays in ps: its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the ckb_skew bench cannot run")
    deck = (ROOT / "benches" / "ckb_skew.sp").read_text()
    supply = "\nVdd vdd 0 {vdd}\n"
    assert supply in deck
    if code_line is not None:
        old, new = code_line
        assert old in deck
        deck = deck.replace(old, new, 1)
    params = [f".param vdd={VDD}", f".param live={live}"]
    params += [f".param {name}={value * 1e-12:.6g}" for name, value in delays_ps.items()]
    deck = deck.replace(supply, "\n" + "\n".join(params) + f"\n.include {STUB}" + supply, 1)
    (tmp_path / "ckb_skew.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", "ckb_skew.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    assert set(FIGURES) <= set(figures)
    return figures


# Chain b's rising edge later than chain a's, then earlier, with each chain's two edges apart, so
# that a swapped edge or sign moves a figure by tens of ps.
@pytest.mark.parametrize("delays", [
    dict(a_rise=1000, a_fall=1060, b_rise=1030, b_fall=980),
    dict(a_rise=1060, a_fall=990, b_rise=1030, b_fall=1100),
])
def test_known_spacing_and_crossing_in_both_orders(tmp_path, delays):
    figures = {name: float(value) for name, value in run_bench(tmp_path, **delays).items()}
    assert figures["source_spacing_ps"] == pytest.approx(500.0, abs=0.5)
    assert figures["spacing_ps"] == pytest.approx(
        500.0 + delays["b_rise"] - delays["a_rise"], abs=1.0)
    assert figures["cross_ps"] == pytest.approx(delays["b_rise"] - delays["a_fall"], abs=1.0)


def test_dead_chains_fail(tmp_path):
    figures = run_bench(tmp_path, live=0, a_rise=1000, a_fall=1000, b_rise=1000, b_fall=1000)
    assert all(figures[name] == "failed" for name in FIGURES)


def test_another_code_fails(tmp_path):
    # code 32 instead of 64: the stub holds both outputs low
    figures = run_bench(tmp_path, code_line=("Vb5 s5 0 0\n", "Vb5 s5 0 pwl(0 0 50p 0 100p {vdd})\n"),
                        a_rise=1000, a_fall=1000, b_rise=1000, b_fall=1000)
    assert all(figures[name] == "failed" for name in FIGURES)


def test_second_period_past_the_stop_fails(tmp_path):
    figures = run_bench(tmp_path, a_rise=4500, a_fall=4500, b_rise=4500, b_fall=4500)
    assert all(figures[name] == "failed" for name in FIGURES)
