# ============================================================================================
# test_liberty_corner.py: stage delays, setup scan and the run's output
# ============================================================================================

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from boathook import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("liberty_corner", ROOT / "flow" / "liberty_corner.py")
lc = importlib.util.module_from_spec(SPEC)
sys.modules["liberty_corner"] = lc
SPEC.loader.exec_module(lc)

VDD = 1.6
PS = 1e-12
NS = 1e-9
GRID = np.arange(0, 30 * NS, 1 * PS)


def ramp(t50, rising, grid=GRID, edge=100 * PS):
    """A 0 to vdd ramp (or back) crossing vdd/2 at t50."""
    start, end = (0.0, VDD) if rising else (VDD, 0.0)
    return np.interp(grid, [0, t50 - edge / 2, t50 + edge / 2, grid[-1]], [start, start, end, end])


# --------------------------------------------------------------------------------------------
# Stage delay


def test_stage_delay_known_answer():
    v_in = ramp(2 * NS, True)
    v_out = ramp(2.137 * NS, False)
    d = lc.stage_delay(GRID, v_in, v_out, VDD, "rise", "fall", 1 * NS, 5 * NS)
    assert d == pytest.approx(137 * PS, abs=0.5 * PS)


def test_stage_delay_swapped_edge_fails():
    v_in = ramp(2 * NS, True)
    v_out = ramp(2.137 * NS, False)
    with pytest.raises(lc.CornerError, match="not a rise"):
        lc.stage_delay(GRID, v_in, v_out, VDD, "rise", "rise", 1 * NS, 5 * NS)


def test_stage_delay_wrong_input_edge_fails():
    v_in = ramp(2 * NS, True)
    v_out = ramp(2.137 * NS, True)
    with pytest.raises(lc.CornerError, match="no fall input edge"):
        lc.stage_delay(GRID, v_in, v_out, VDD, "fall", "rise", 1 * NS, 5 * NS)


def test_stage_delay_glitch_fails():
    v_in = ramp(2 * NS, True)
    v_out = ramp(2.1 * NS, True) - ramp(2.3 * NS, True) + ramp(2.5 * NS, True)
    with pytest.raises(lc.CornerError, match="3 output crossings"):
        lc.stage_delay(GRID, v_in, v_out, VDD, "rise", "rise", 1 * NS, 5 * NS)


def test_stage_delay_stops_at_the_next_input_edge():
    v_in = ramp(2 * NS, True) - ramp(4 * NS, True)
    v_out = ramp(2.2 * NS, True) - ramp(4.3 * NS, True)
    d = lc.stage_delay(GRID, v_in, v_out, VDD, "rise", "rise", 1 * NS, 9 * NS)
    assert d == pytest.approx(200 * PS, abs=0.5 * PS)


def test_stage_delay_no_output_fails():
    v_in = ramp(2 * NS, True)
    with pytest.raises(lc.CornerError, match="0 output crossings"):
        lc.stage_delay(GRID, v_in, np.zeros_like(GRID), VDD, "rise", "rise", 1 * NS, 5 * NS)


# --------------------------------------------------------------------------------------------
# Setup scan: a stand-in flop with a known setup and a clock-to-q that grows near it


CLOCK_AT = 21.2 * NS
SETUP = 230 * PS
CQ = 400 * PS


def bank(rising, setup=SETUP):
    times = [lc.BANK_START + k * lc.BANK_STEP for k in range(lc.BANK_SIZE)]
    outputs = []
    for t_d in times:
        margin = CLOCK_AT - t_d
        if margin >= setup:
            cq = CQ * (1 + 0.5 * np.exp(-(margin - setup) / (10 * PS)) * 0.1)
            outputs.append(ramp(CLOCK_AT + cq, rising))
        else:
            outputs.append(np.full_like(GRID, 0.0 if rising else VDD))
    return times, outputs


@pytest.mark.parametrize("rising", [True, False])
def test_setup_known_answer(rising):
    times, outputs = bank(rising)
    clock = ramp(CLOCK_AT, True)
    setup = lc.setup_time(GRID, clock, outputs, times, rising, VDD)
    assert SETUP <= setup < SETUP + lc.BANK_STEP


@pytest.mark.parametrize("rising", [True, False])
def test_setup_in_either_order(rising):
    times, outputs = bank(rising)
    clock = ramp(CLOCK_AT, True)
    forward = lc.setup_time(GRID, clock, outputs, times, rising, VDD)
    backward = lc.setup_time(GRID, clock, outputs[::-1], times[::-1], rising, VDD)
    assert forward == backward


def test_setup_wrong_edge_fails():
    times, outputs = bank(True)
    clock = ramp(CLOCK_AT, True)
    with pytest.raises(lc.CornerError, match="earliest data missed"):
        lc.setup_time(GRID, clock, outputs, times, False, VDD)


def test_setup_bank_not_spanning_fails():
    times, outputs = bank(True, setup=-1 * NS)
    clock = ramp(CLOCK_AT, True)
    with pytest.raises(lc.CornerError, match="does not span"):
        lc.setup_time(GRID, clock, outputs, times, True, VDD)


# --------------------------------------------------------------------------------------------
# The run's output


def results(first_ratio, last_ratio):
    cells = [lc.CLOCK_STAGE[0]] + [stage[0] for stage in lc.STAGES]
    slow = {launch: {c: 100 * PS for c in cells} for launch in lc.EDGES}
    spec = {launch: {c: 100 * PS for c in cells} for launch in lc.EDGES}
    spec["rise"][cells[1]] = 100 * PS * first_ratio
    spec["fall"][cells[-1]] = 100 * PS * last_ratio
    setups = {"rise": 80 * PS, "fall": 160 * PS}
    return {lc.LIBERTY.name: (slow, setups), lc.SPECIFIED.name: (spec, setups)}


@pytest.mark.parametrize("first, last", [(1.2, 0.9), (0.9, 1.2)])
def test_report_takes_the_largest_ratio(first, last):
    text = lc.report(results(first, last))
    assert text.splitlines()[-1] == "largest stage ratio r = 1.200"
    assert "| dfrtp_1 setup, data fall | | 160 | 160 | 1.000 |" in text


def test_missing_output_fails():
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(CASES / "stdcell_corner_absent.txt", lc.saved_vectors())


def test_garbled_output_fails():
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.read_wrdata(CASES / "stdcell_corner_garbled.txt", ["v(clk)", "v(ck)", "v(n0)"])


def test_output_without_the_path_fails():
    with pytest.raises(measure.MeasureError, match="header lacks"):
        measure.read_wrdata(CASES / "stdcell_corner_short.txt", lc.saved_vectors())


def test_short_output_fails():
    data = measure.read_wrdata(CASES / "stdcell_corner_short.txt", ["v(clk)", "v(ck)", "v(n0)"])
    data.update({f"v(n{i})": data["v(n0)"] for i in range(1, 9)})
    with pytest.raises(lc.CornerError, match="clkbuf_16, rise launch"):
        lc.path_delays(data, VDD)


def test_run_failure_is_reported(tmp_path, monkeypatch):
    monkeypatch.setattr(lc, "RUNS", tmp_path)
    with pytest.raises(lc.CornerError, match="liberty"):
        lc.run_point(lc.LIBERTY, Path("/nonexistent"))


def test_compose_puts_header_after_title():
    text = lc.compose("* title\nV1 a 0 {vdd}\n", lc.SPECIFIED, Path("/kit"))
    lines = text.splitlines()
    assert lines[0] == "* title"
    assert lines[1] == ".lib /kit/sky130A/libs.tech/combined/sky130.lib.spice ss"
    assert ".temp 125" in lines and ".param vdd=1.71" in lines
