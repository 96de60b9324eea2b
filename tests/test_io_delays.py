# ============================================================================================
# test_io_delays.py: interface timing searches and the delay table
# ============================================================================================

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from boathook import measure, sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("io_delays", ROOT / "flow" / "io_delays.py")
io = importlib.util.module_from_spec(SPEC)
sys.modules["io_delays"] = io
SPEC.loader.exec_module(io)

VDD = 1.8
PS = 1e-12
NS = 1e-9
GRID = np.arange(0, 9.8 * NS, 2 * PS)


def wave(points, grid=GRID):
    """Piecewise-linear waveform on a time grid through (time, value) points."""
    times, values = zip(*points)
    return np.interp(grid, times, values)


# --------------------------------------------------------------------------------------------
# A stand-in for the transistors: clock edges at 1, 5 and 9 ns, flops with known windows


CLOCK = [1 * NS, 5 * NS, 9 * NS]
PIN_DELAY = 90 * PS         # source start to the pin's vdd/2 crossing
CQ = 150 * PS
SLOPE = 10 * PS             # clock-to-q grows by 20 % at zero margin, 10 % at SLOPE*ln 2


def clock():
    points = [(0, 0)]
    for rise in CLOCK:
        points += [(rise - 15 * PS, 0), (rise + 15 * PS, VDD), (rise + 2 * NS - 15 * PS, VDD),
                   (rise + 2 * NS + 15 * PS, 0)]
    return wave(points + [(GRID[-1], 0)])


def clock_to_q(margin):
    return CQ * (1 + 0.2 * math.exp(-margin / SLOPE))


class FakeCorner:
    """Answers the three decks from ideal flops with the given windows, s."""

    def __init__(self, setup=80 * PS, hold=-30 * PS, recovery=60 * PS, removal=1.7 * NS,
                 setup_fall=None, delays=(0.2 * NS, 0.35 * NS)):
        self.vdd = VDD
        self.runs = 0
        self.setup = {1.0: setup, 0.0: setup if setup_fall is None else setup_fall}
        self.hold, self.recovery, self.removal = hold, recovery, removal
        self.delays = delays

    def run(self, deck, tag, params, saved):
        self.runs += 1
        t_b, t_c = CLOCK[1], CLOCK[2]
        out = {"time": GRID, "v(ck250)": clock()}
        if deck == io.DECK_D:
            pol = params["pol"]
            lo, hi = VDD * (1 - pol), VDD * pol
            first, back = params["t1"] + PIN_DELAY, params["t2"] + PIN_DELAY
            pin = wave([(0, lo), (first - 50 * PS, lo), (first + 50 * PS, hi),
                        (back - 50 * PS, hi), (back + 50 * PS, lo), (GRID[-1], lo)])
            margin = min(t_b - first - self.setup[pol], back - t_b - self.hold)
            if margin >= 0:
                cross = t_b + clock_to_q(margin)
                flop = wave([(0, lo), (cross - 20 * PS, lo), (cross + 20 * PS, hi),
                             (t_c + CQ, hi), (t_c + CQ + 40 * PS, lo), (GRID[-1], lo)])
            else:
                flop = np.full_like(GRID, lo)
            out |= {f"v(d{i})": pin for i in range(8)}
            out |= {f"v(xser.s{i})": flop for i in range(8)}
        elif deck == io.DECK_IDLE:
            release = params["t3"] + PIN_DELAY
            out["v(idle)"] = wave([(0, VDD), (release - 50 * PS, VDD), (release + 50 * PS, 0),
                                   (GRID[-1], 0)])
            if t_b - release >= self.recovery:
                fall = t_b + clock_to_q(t_b - release - self.recovery)
            elif release < t_b + self.removal:
                fall = max(release, t_b) + 400 * PS
            else:
                fall = t_c + CQ
            flop = wave([(0, VDD), (fall - 20 * PS, VDD), (fall + 20 * PS, 0), (GRID[-1], 0)])
            out |= {f"v(xser.s{i})": flop for i in range(8)}
        elif deck == io.DECK_DES:
            grid = np.arange(0, 20 * NS, 2 * PS)
            falls = [3 * NS + 4 * NS * k for k in range(4)]
            out = {"time": grid, "v(rx_clk250)": wave([(0, VDD)] + [p for f in falls for p in [
                (f - 20 * PS, VDD), (f + 20 * PS, 0), (f + 2 * NS - 20 * PS, 0),
                (f + 2 * NS + 20 * PS, VDD)]] + [(grid[-1], VDD)], grid)}
            for i in range(8):
                late = self.delays[1] if i == 5 else self.delays[0] + 10 * PS * i
                edges = [falls[2] + late, falls[3] + self.delays[0] + 10 * PS * i]
                out[f"v(w{i})"] = wave([(0, 0), (edges[0] - 20 * PS, 0), (edges[0] + 20 * PS, VDD),
                                        (edges[1] - 20 * PS, VDD), (edges[1] + 20 * PS, 0),
                                        (grid[-1], 0)], grid)
        else:
            raise AssertionError(deck)
        return out


PUSH = SLOPE * math.log(2)  # margin at which clock-to-q is 10 % late


@pytest.mark.parametrize("rising", [True, False])
def test_setup_known_answer(rising):
    found = io.d_search(FakeCorner(), "setup", rising)
    assert found == pytest.approx(80 * PS + PUSH, abs=1.2 * PS)
    assert found >= 80 * PS + PUSH - 0.1 * PS


@pytest.mark.parametrize("rising", [True, False])
def test_negative_hold_keeps_its_sign(rising):
    found = io.d_search(FakeCorner(), "hold", rising)
    assert found == pytest.approx(-30 * PS + PUSH, abs=1.2 * PS)


def test_positive_hold():
    assert io.d_search(FakeCorner(hold=45 * PS), "hold", True) == pytest.approx(45 * PS + PUSH,
                                                                                 abs=1.2 * PS)


def test_recovery_and_removal_known_answers():
    corner = FakeCorner()
    assert io.idle_search(corner, "recovery") == pytest.approx(60 * PS + PUSH, abs=1.2 * PS)
    assert io.idle_search(corner, "removal") == pytest.approx(1.7 * NS, abs=1.2 * PS)


def test_negative_removal():
    corner = FakeCorner(recovery=0.25 * NS, removal=-0.2 * NS)
    assert io.idle_search(corner, "removal") == pytest.approx(-0.2 * NS, abs=1.2 * PS)


def test_corner_takes_the_worse_polarity_and_the_delay_ends():
    fig = io.measure_corner(FakeCorner(setup=80 * PS, setup_fall=95 * PS))
    assert fig["ser8_d_setup_ns"] == pytest.approx((95 * PS + PUSH) / NS, abs=1.2e-3)
    assert fig["ser8_d_setup_rise_ns"] == pytest.approx((80 * PS + PUSH) / NS, abs=1.2e-3)
    assert fig["ser8_d_hold_ns"] == pytest.approx((-30 * PS + PUSH) / NS, abs=1.2e-3)
    assert fig["des2to8_w_delay_min_ns"] == pytest.approx(0.2, abs=1e-4)
    assert fig["des2to8_w_delay_max_ns"] == pytest.approx(0.35, abs=1e-4)
    fig = io.measure_corner(FakeCorner(setup=95 * PS, setup_fall=80 * PS))
    assert fig["ser8_d_setup_ns"] == pytest.approx((95 * PS + PUSH) / NS, abs=1.2e-3)


def test_w_that_never_changes_fails(monkeypatch):
    corner = FakeCorner()
    real = corner.run

    def stuck(deck, tag, params, saved):
        out = real(deck, tag, params, saved)
        out["v(w3)"] = np.zeros_like(out["time"])
        return out

    monkeypatch.setattr(corner, "run", stuck)
    with pytest.raises(io.IoError, match="w3"):
        io.des_delays(corner)


# --------------------------------------------------------------------------------------------
# Measurement functions


def test_clock_to_q_rising_and_falling():
    rising = wave([(0, 0), (1.19 * NS, 0), (1.21 * NS, VDD), (GRID[-1], VDD)])
    assert io.clock_to_q(GRID, rising, 1 * NS, 3 * NS, VDD, True) == pytest.approx(0.2 * NS)
    assert io.clock_to_q(GRID, rising, 1 * NS, 3 * NS, VDD, False) is None
    falling = VDD - rising
    assert io.clock_to_q(GRID, falling, 1 * NS, 3 * NS, VDD, False) == pytest.approx(0.2 * NS)
    assert io.clock_to_q(GRID, falling, 1 * NS, 3 * NS, VDD, True) is None


def test_clock_to_q_takes_the_last_crossing_of_a_glitch():
    glitch = wave([(0, 0), (1.1 * NS, 0), (1.12 * NS, VDD), (1.14 * NS, 0), (1.29 * NS, 0),
                   (1.31 * NS, VDD), (GRID[-1], VDD)])
    assert io.clock_to_q(GRID, glitch, 1 * NS, 3 * NS, VDD, True) == pytest.approx(0.3 * NS)


def test_clock_to_q_refuses_a_half_swing_or_an_early_output():
    half = wave([(0, 0), (1.19 * NS, 0), (1.21 * NS, 0.8 * VDD), (GRID[-1], 0.8 * VDD)])
    assert io.clock_to_q(GRID, half, 1 * NS, 3 * NS, VDD, True) is None
    early = wave([(0, 0), (0.89 * NS, 0), (0.91 * NS, VDD), (GRID[-1], VDD)])
    assert io.clock_to_q(GRID, early, 1 * NS, 3 * NS, VDD, True) is None
    with pytest.raises(io.IoError, match="outside"):
        io.clock_to_q(GRID, early, 1 * NS, 20 * NS, VDD, True)


def test_pushout_limit_is_ten_percent():
    assert not io.pushed_out(109 * PS, 100 * PS)
    assert io.pushed_out(111 * PS, 100 * PS)
    assert io.pushed_out(None, 100 * PS)


def test_holds_within_a_tenth_of_the_rail():
    dip = wave([(0, VDD), (2 * NS, VDD), (2.1 * NS, 0.85 * VDD), (2.2 * NS, VDD), (GRID[-1], VDD)])
    assert io.holds(GRID, dip, 0.5 * NS, 1.9 * NS, VDD, True)
    assert not io.holds(GRID, dip, 0.5 * NS, 3 * NS, VDD, True)
    assert not io.holds(GRID, dip, 0.5 * NS, 1.9 * NS, VDD, False)
    assert io.holds(GRID, VDD - dip, 0.5 * NS, 1.9 * NS, VDD, False)


def test_edge_after_tells_rise_from_fall():
    pulse = wave([(0, 0), (1 * NS, 0), (1.1 * NS, VDD), (2 * NS, VDD), (2.1 * NS, 0),
                  (GRID[-1], 0)])
    assert io.edge_after(GRID, pulse, VDD / 2, "rise", 0) == pytest.approx(1.05 * NS)
    assert io.edge_after(GRID, pulse, VDD / 2, "fall", 0) == pytest.approx(2.05 * NS)
    with pytest.raises(io.IoError, match="no rise crossing"):
        io.edge_after(GRID, pulse, VDD / 2, "rise", 1.5 * NS)


def test_clock_edges_needs_three():
    assert io.clock_edges(GRID, clock(), VDD) == pytest.approx(CLOCK)
    with pytest.raises(io.IoError, match="rising edges"):
        io.clock_edges(GRID, np.zeros_like(GRID), VDD)


def test_delay_spread_in_either_order():
    falls = np.array([1, 5, 9]) * NS
    crossings = np.array([1.2, 5.15, 8.9]) * NS
    assert io.delay_spread(falls, crossings) == pytest.approx((-0.1 * NS, 0.2 * NS))
    assert io.delay_spread(falls, crossings[::-1]) == pytest.approx((-0.1 * NS, 0.2 * NS))


def test_delay_spread_refuses_a_lone_crossing():
    with pytest.raises(measure.MeasureError):
        io.delay_spread(np.array([1, 5, 9]) * NS, np.array([3.0]) * NS)


@pytest.mark.parametrize("values", [[0.1, 0.2, -0.3], [-0.3, 0.2, 0.1]])
def test_worst_in_both_orders(values):
    assert io.worst(values) == 0.2
    assert io.worst(values, larger_is_worse=False) == -0.3


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(io.IoError):
        io.worst(values)


# --------------------------------------------------------------------------------------------
# Bisection


def test_bisection_finds_a_threshold_from_its_passing_side():
    calls = []

    def passes(x):
        calls.append(x)
        return x >= 0.3712

    found = io.bisect(passes, -1.0, 2.0, 20)
    assert 0.3712 <= found <= 0.3712 + 3.0 / 2**20
    assert len(calls) == 22


def test_bisection_either_way_round():
    found = io.bisect(lambda x: x <= -0.25, 1.0, -1.0, 16)
    assert -0.25 - 2.0 / 2**16 <= found <= -0.25


@pytest.mark.parametrize("failing, passing", [(1.0, 2.0), (-2.0, -1.0)])
def test_bisection_refuses_ends_on_one_side(failing, passing):
    with pytest.raises(io.IoError, match="end"):
        io.bisect(lambda x: x >= 0.0, failing, passing, 8)


# --------------------------------------------------------------------------------------------
# Decks, runs and the table


def test_compose_sets_each_parameter_once():
    deck = "title\n.param t1=1n\n.param t2=2n\nV1 a 0 {t1}\n.end\n"
    text = io.compose(deck, Path("/h.spice"), Path("/c.spice"), {"t1": 3.5e-9})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /c.spice"]
    assert ".param t1=3.500000e-09" in lines and ".param t2=2n" in lines
    with pytest.raises(io.IoError, match="0 times"):
        io.compose(deck, Path("/h"), Path("/c"), {"t3": 1.0})
    with pytest.raises(io.IoError, match="2 times"):
        io.compose(deck + ".param t1=4n\n", Path("/h"), Path("/c"), {"t1": 1.0})


def test_benches_hold_their_parameters():
    for deck, names in [(io.DECK_D, ["pol", "t1", "t2"]), (io.DECK_IDLE, ["t3"])]:
        io.compose((ROOT / deck).read_text(), Path("/h"), Path("/c"), {n: 1.0 for n in names})


@pytest.mark.parametrize("case, message", [
    ("io_ser8_d_garbled.txt", "5 columns, header has 18"),
    ("io_ser8_d_short.txt", "header lacks"),
    ("io_ser8_d_missing.txt", "no such file"),
])
def test_missing_or_garbled_ngspice_output_fails(monkeypatch, tmp_path, case, message):
    def fake_run(deck, workdir, name, saved, t_stop=None, timeout_s=3600):
        return measure.read_wrdata(CASES / case, saved)

    monkeypatch.setattr(sim, "run_deck", fake_run)
    corner = io.Corner(Path("/h"), Path("/c"), tmp_path, VDD)
    with pytest.raises(io.IoError, match=message):
        io.d_search(corner, "setup", True)


def test_failed_ngspice_run_fails(monkeypatch, tmp_path):
    def fake_run(deck, workdir, name, saved, t_stop=None, timeout_s=3600):
        raise sim.SimError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(sim, "run_deck", fake_run)
    corner = io.Corner(Path("/h"), Path("/c"), tmp_path, VDD)
    with pytest.raises(io.IoError, match="exited 1"):
        io.idle_search(corner, "recovery")


def test_flat_clock_fails(monkeypatch, tmp_path):
    def fake_run(deck, workdir, name, saved, t_stop=None, timeout_s=3600):
        out = FakeCorner().run(io.DECK_D, "", {"pol": 1.0, "t1": io.T1, "t2": io.T2}, saved)
        out["v(ck250)"] = np.zeros_like(GRID)
        return out

    monkeypatch.setattr(sim, "run_deck", fake_run)
    with pytest.raises(io.IoError, match="rising edges"):
        io.d_search(io.Corner(Path("/h"), Path("/c"), tmp_path, VDD), "hold", True)


NAMES = [io.figure_name(*row) for row in io.ROWS]


def test_figures_read_once_each():
    text = "\n".join(f"{n} = {k * 0.1:.6g}" for k, n in enumerate(NAMES)) + "\nNote: done\n"
    figures = io.read_figures(text, NAMES)
    assert figures[NAMES[3]] == pytest.approx(0.3)


@pytest.mark.parametrize("text, message", [
    ("ser8_d_setup_ns = 0.1\n", "printed 0 times"),
    ("ser8_d_setup_ns = 0.1\nser8_d_setup_ns = 0.2\n", "printed 2 times"),
    ("ser8_d_setup_ns = 0.1.2\n", "garbled"),
    ("ser8_d_setup_ns = nan\n", "not finite"),
])
def test_missing_or_garbled_figures_fail(text, message):
    names = ["ser8_d_setup_ns"] if "printed 0" not in message else ["ser8_d_hold_ns"]
    with pytest.raises(io.IoError, match=message):
        io.read_figures(text, names)


def test_table_format():
    figures = {c: {n: (k + 1) * 0.0123 * (-1 if "hold" in n else 1) for k, n in enumerate(NAMES)}
               for c in io.CORNERS}
    text = io.table(figures, io.CORNERS, "a test")
    lines = text.splitlines()
    assert lines[0] == lines[2] == "# " + "=" * 60
    assert lines[1] == "# io_delays.csv: measured port timing, generated by flow/io_delays.py"
    assert lines[3].startswith("# from benches/") and lines[3].endswith("; do not edit")
    assert lines[5] == "corner,block,pins,quantity,value_ns"
    assert lines[6] == "tt,ser8,d,setup,0.012"
    assert lines[7] == "tt,ser8,d,hold,-0.025"
    rows = io.read_table(text)
    assert len(rows) == 18
    assert [r[3] for r in rows[:6]] == ["setup", "hold", "recovery", "removal", "delay_min",
                                        "delay_max"]


@pytest.mark.parametrize("text", ["corner,block\n",
                                  "corner,block,pins,quantity,value_ns\ntt,ser8,d\n",
                                  "corner,block,pins,quantity,value_ns\ntt,ser8,d,setup,x\n"])
def test_garbled_table_fails(text):
    with pytest.raises(io.IoError):
        io.read_table(text)


def test_committed_table_is_whole():
    text = (ROOT / io.TABLE).read_text()
    assert text.splitlines()[1] == ("# io_delays.csv: measured port timing, generated by "
                                    "flow/io_delays.py")
    rows = io.read_table(text)
    assert [(r[0], r[1], r[2], r[3]) for r in rows] == [
        (c, *row) for c in io.CORNERS for row in io.ROWS]


def test_corner_logs_must_hold_every_figure(monkeypatch, tmp_path):
    monkeypatch.setattr(io, "RUNS", tmp_path)
    with pytest.raises(io.IoError, match="no run log"):
        io.collect("tt")
    log = tmp_path / "tt" / "spec" / "io" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    lines = [f"{n} = 0.1" for n in NAMES] + ["cpu_s = 900", "runs = 87"]
    log.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(io.IoError, match="tt: ser8_d_setup_ns printed 0 times"):
        io.collect("tt")
    log.write_text("\n".join(lines) + "\n")
    assert io.collect("tt")["runs"] == 87


def test_committed_windows_are_open():
    value = {(r[0], r[3]): r[4] for r in io.read_table((ROOT / io.TABLE).read_text())}
    for corner in io.CORNERS:
        assert value[corner, "setup"] + value[corner, "hold"] > 0
        assert value[corner, "recovery"] + value[corner, "removal"] > 0
        assert 0 < value[corner, "delay_min"] <= value[corner, "delay_max"]
