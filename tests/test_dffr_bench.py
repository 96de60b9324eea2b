# ============================================================================================
# test_dffr_bench.py: the flip-flop bench on a behavioural flip-flop
# ============================================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
STUB = ROOT / "tests" / "cases" / "dffr_stub.sp"
VDD = 1.8
FIGURES = ["tcq_rise_ps", "tcq_fall_ps", "tcq_ps", "setup_rise_ps", "setup_fall_ps", "setup_ps",
           "hold_rise_ps", "hold_fall_ps", "hold_ps"]


def run_bench(tmp_path, qscale=1.0, **times_ps):
    """The dffr bench on tests/cases/dffr_stub.sp, times in ps: its printed figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the flip-flop bench cannot run")
    deck = (ROOT / "benches" / "dffr.sp").read_text()
    supply = "\nVdd vdd 0 {vdd}\n"
    assert supply in deck
    params = [f".param vdd={VDD}", f".param qscale={qscale}"]
    params += [f".param {name}={value * 1e-12:.6g}" for name, value in times_ps.items()]
    deck = deck.replace(supply, "\n" + "\n".join(params) + f"\n.include {STUB}" + supply, 1)
    (tmp_path / "dffr.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset numdgt=10\n")
    run = subprocess.run(["ngspice", "-b", "dffr.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", run.stdout))
    assert set(FIGURES) <= set(figures)
    return figures


def check(figures, setup_rise, setup_fall, hold_rise, hold_fall, delay_rise, delay_fall, late):
    number = {name: float(figures[name]) for name in FIGURES}
    # A bisection reports its last passing offset, up to one 1.8 ps step late, and the stub's
    # own time constants move each figure by about 1 ps.
    for name, value in (("setup_rise_ps", setup_rise), ("setup_fall_ps", setup_fall),
                        ("hold_rise_ps", hold_rise), ("hold_fall_ps", hold_fall)):
        assert number[name] == pytest.approx(value + 0.5, abs=3), name
    assert number["setup_ps"] == max(number["setup_rise_ps"], number["setup_fall_ps"])
    assert number["hold_ps"] == max(number["hold_rise_ps"], number["hold_fall_ps"])
    assert number["tcq_rise_ps"] == pytest.approx(late + delay_rise, abs=2)
    assert number["tcq_fall_ps"] == pytest.approx(late + delay_fall, abs=2)
    assert number["tcq_ps"] == max(number["tcq_rise_ps"], number["tcq_fall_ps"])


@pytest.mark.parametrize("times", [
    dict(setup_rise=30, setup_fall=20, hold_rise=5, hold_fall=15, delay_rise=100, delay_fall=140,
         late=60),
    dict(setup_rise=20, setup_fall=30, hold_rise=15, hold_fall=5, delay_rise=140, delay_fall=100,
         late=60),
    # as the cell: rising d taken after the edge, rising d held off longest
    dict(setup_rise=-10, setup_fall=6, hold_rise=40, hold_fall=10, delay_rise=100, delay_fall=120,
         late=80),
])
def test_known_timing_in_both_orders(tmp_path, times):
    check(run_bench(tmp_path, **times), **times)


@pytest.mark.parametrize("qscale", [0.0, 0.5])
def test_dead_or_undecided_flip_flop_fails(tmp_path, qscale):
    figures = run_bench(tmp_path, qscale=qscale, setup_rise=30, setup_fall=20, hold_rise=5,
                        hold_fall=15, delay_rise=100, delay_fall=140, late=60)
    assert all(figures[name] == "failed" for name in FIGURES)


def test_capture_past_the_bisection_range_fails(tmp_path):
    # d taken 250 ps after the edge: no offset in the setup range fails, so nothing bounds it
    figures = run_bench(tmp_path, setup_rise=-250, setup_fall=-250, hold_rise=260, hold_fall=260,
                        delay_rise=100, delay_fall=140, late=300)
    assert all(figures[name] == "failed" for name in FIGURES)
