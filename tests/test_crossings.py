# ============================================================================================
# test_crossings.py: figure reading and judging of the crossed-corner runs
# ============================================================================================

from pathlib import Path

import pytest

from boathook.crossings import (
    CROSSINGS, Check, FigureError, checks, document, figure, judge, read_figures, seed_statistic,
)

ROOT = Path(__file__).resolve().parent.parent
COLD = CROSSINGS["ss_cold"]

# log excerpt as ngspice writes it
LOG = """
No. of Data Rows : 145
raw_offset_mv = 9.7656250000e-02
trim_code = 3.2000000000e+01
trimmed_offset_mv = 9.7656250000e-02
trim_range_mv = 4.3945312500e+01
a_r1                =  2.030123e-08
q_tr = 5.0e-11 targ= 1.3e-08 trig= 1.25e-08
idle_far_mv = 1.2e-01
idle_far_mv = 1.2e+02
Note: Simulation executed from .control section
"""


def test_reads_printed_and_measured_figures():
    figures = read_figures(LOG)
    assert figure(figures, "trim_range_mv") == pytest.approx(43.9453125)
    assert figure(figures, "trim_code") == 32
    assert figure(figures, "a_r1") == pytest.approx(2.030123e-8)
    assert "q_tr" not in figures


def test_last_printed_value_wins():
    assert figure(read_figures(LOG), "idle_far_mv") == pytest.approx(120)


@pytest.mark.parametrize("text", ["", "trim_range_mv = \n", "other = 1\n"])
def test_missing_figure_fails(text):
    with pytest.raises(FigureError, match="missing"):
        figure(read_figures(text), "trim_range_mv")


@pytest.mark.parametrize("value", ["4.39.4e+01", "failed", "nan", "inf"])
def test_garbled_figure_fails(value):
    with pytest.raises(FigureError):
        figure(read_figures(f"trim_range_mv = {value}\n"), "trim_range_mv")


def test_judge_min_row():
    check = Check("slicer", "trim_range_mv", low=40, source="row trim_range")
    assert not judge(check, COLD, ["trim_range_mv = 43.9\n"]).failed
    cell = judge(check, COLD, ["trim_range_mv = 39.9\n"])
    assert cell.failed and cell.text == "**39.9**" and ">= 40" in cell.note


def test_judge_max_row_and_sign():
    check = Check("slicer", "trimmed_offset_mv", high=12)
    assert not judge(check, COLD, ["trimmed_offset_mv = 11.9\n"]).failed
    assert judge(check, COLD, ["trimmed_offset_mv = 24\n"]).failed
    assert not judge(check, COLD, ["trimmed_offset_mv = -24\n"]).failed


def test_judge_missing_or_not_run():
    check = Check("des", "errors", high=0)
    cell = judge(check, COLD, ["bits_compared = 128\n"])
    assert cell.failed and "missing" in cell.note
    assert judge(check, COLD, None).text == "not run"
    assert judge(check, COLD, [""]).failed


def test_rail_bounds_scale_with_vdd():
    low = Check("clkamp", "ck_low_mv", high=0.1, rail=True)
    high = Check("clkamp", "ck_high_mv", low=0.9, rail=True)
    assert not judge(low, COLD, ["ck_low_mv = 170\n"]).failed
    assert judge(low, COLD, ["ck_low_mv = 172\n"]).failed
    assert not judge(high, COLD, ["ck_high_mv = 1540\n"]).failed
    assert judge(high, COLD, ["ck_high_mv = 1538\n"]).failed


@pytest.mark.parametrize("values, worst, seed", [([43.0, 40.6, 47.0], 40.6, 2),
                                                 ([40.6, 43.0, 47.0], 40.6, 1)])
def test_worst_seed_of_a_min_bound(values, worst, seed):
    check = Check("slicer", "trim_range_mv", low=40, seeds="worst")
    assert seed_statistic(check, values, 1.71) == (worst, seed)


@pytest.mark.parametrize("values, worst, seed", [([0.3, 0.7, 0.1], 0.7, 2),
                                                 ([0.7, 0.3, 0.1], 0.7, 1)])
def test_worst_seed_of_a_max_bound(values, worst, seed):
    check = Check("slicer", "trimmed_offset_mv", high=12, seeds="worst")
    assert seed_statistic(check, values, 1.71) == (worst, seed)


@pytest.mark.parametrize("values, worst", [([50.2, 48.0, 51.0], 48.0), ([51.0, 50.2, 52.4], 52.4)])
def test_worst_seed_of_a_window(values, worst):
    check = Check("clkamp_dcd", "duty_pct", low=48.5, high=51.5, seeds="worst")
    assert seed_statistic(check, values, 1.71)[0] == worst


def test_sigma_of_seeds():
    check = Check("slicer", "raw_offset_mv", high=10, seeds="sigma")
    assert seed_statistic(check, [-10.0, 10.0, -10.0, 10.0], 1.71)[0] == pytest.approx(11.547, rel=1e-4)
    with pytest.raises(FigureError):
        seed_statistic(check, [3.0], 1.71)


def test_one_garbled_seed_fails_the_cell():
    check = Check("slicer", "trimmed_offset_mv", high=12, seeds="worst")
    logs = ["trimmed_offset_mv = 0.3\n", "trimmed_offset_mv = 0.x\n", "trimmed_offset_mv = 0.2\n"]
    assert judge(check, COLD, logs).failed


def test_checks_take_the_locked_bounds():
    table = checks(ROOT / "signoff/lane.limits.toml", ROOT / "signoff/lane.toml")
    found = {(c.bench, c.figure, c.seeds): c for c in table}
    assert found[("slicer", "trimmed_offset_mv", "worst")].high == 12
    assert found[("slicer", "trim_range_mv", "worst")].low == 40
    assert found[("delay", "range_ps", "")].low in (500, 900)
    assert found[("tx", "swing_mvppd", "")].low in (150, 190)


def test_document_lists_failures_and_runs_not_made():
    check = Check("des", "errors", high=0, source="bench")
    record = {"command": "signoff sim x des", "returncode": 0, "samples": 0, "started": "t",
              "minutes": 2.0, "commit": "abc", "modified": [], "last_line": "done"}
    results = {}
    for bench in ["slicer", "des", "tx", "delay", "clkamp", "clkamp_dcd"]:
        for name in CROSSINGS:
            for seeds in (False, True):
                results[(bench, name, seeds)] = (None, None)
    results[("des", "ss_cold", False)] = (record, ["errors = 3\n"])
    text = document("python3 -m boathook.crossings --bench des", [check],
                    list(CROSSINGS.values()), results)
    assert text.splitlines()[0].startswith("<!-- crossed_corners.md: generated by `python3 -m")
    assert "| des | ss_cold | errors (<= 0) | 3, bound <= 0 | bench |" in text
    assert "des at ff_hot" in text and "des at ss_cold," not in text
    assert "`signoff sim x des`" in text


def test_counts_are_whole():
    check = Check("delay", "glitch_extra_edges", high=0, count=True)
    assert not judge(check, COLD, ["glitch_extra_edges = 3.5527136788e-15\n"]).failed
    assert judge(check, COLD, ["glitch_extra_edges = 1.0000000000e+00\n"]).failed
    cell = judge(check, COLD, ["glitch_extra_edges = 0.5\n"])
    assert cell.failed and "whole" in cell.note


def test_a_run_that_signoff_could_not_finish_fails():
    check = Check("des", "errors", high=0, source="bench")
    results = {(b, n, s): (None, None) for b in ["slicer", "delay", "tx", "des", "clkamp", "clkamp_dcd"]
               for n in CROSSINGS for s in (False, True)}
    record = {"command": "signoff sim x des", "returncode": 2, "samples": 0, "started": "t",
              "minutes": 0.1, "commit": "abc", "modified": [], "last_line": "SIGNOFF ERROR: x"}
    results[("des", "ff_hot", False)] = (record, ["errors = 0\n"])
    text = document("python3 -m boathook.crossings", [check], list(CROSSINGS.values()), results)
    assert "| des | ff_hot | errors (<= 0) | signoff exited 2: SIGNOFF ERROR: x | bench |" in text
