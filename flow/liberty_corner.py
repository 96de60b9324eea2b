# ============================================================================================
# liberty_corner.py: sky130hd path delay, Liberty against specified corner
# ============================================================================================

from __future__ import annotations

import argparse
import concurrent.futures as cf
import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from boathook import measure, sim  # noqa: E402

DECK = ROOT / "benches" / "stdcell_corner.sp"
RUNS = pathlib.Path("build/liberty_corner")
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@dataclass(frozen=True)
class Point:
    name: str
    vdd: float
    temp: float


LIBERTY = Point("liberty", 1.60, 100.0)
SPECIFIED = Point("specified", 1.71, 125.0)

# stages: (cell, input node, output node, inverting)
CLOCK_STAGE = ("clkbuf_16", "clk", "ck", False)
STAGES = [
    ("dfrtp_1", "ck", "n0", False),
    ("or4_4", "n0", "n1", False),
    ("nor2_2", "n1", "n2", True),
    ("a2111o_1", "n2", "n3", False),
    ("buf_12", "n3", "n4", False),
    ("mux2_2", "n4", "n5", True),
    ("or4_1", "n5", "n6", False),
    ("or3_1", "n6", "n7", False),
    ("o31ai_1", "n7", "n8", True),
]

# clock edges at the leaf (source edges at 1, 11 and 21 ns); Q rises after the second
EDGES = {"rise": 11e-9, "fall": 21e-9}
WINDOW = 9e-9

# setup banks: data crosses vdd/2 at BANK_START + k * BANK_STEP, clocked at 21 ns
BANK_START = 20.6e-9
BANK_STEP = 25e-12
BANK_SIZE = 28
BANK_EDGE = 21e-9
PUSHOUT = 0.10


class CornerError(Exception):
    """A run or a measurement that gives no figure."""


# --------------------------------------------------------------------------------------------
# Measurements


def stage_delay(t, v_in, v_out, vdd: float, edge_in: str, edge_out: str,
                t_from: float, t_to: float) -> float:
    """Input's first edge_in crossing of vdd/2 after t_from to the output's edge_out crossing.

    The output must cross exactly once before the input's next edge or t_to, so a wrong
    polarity or a glitch fails.
    """
    mid = vdd / 2
    ins = measure.crossings(t, v_in, mid, edge_in)
    ins = ins[(ins > t_from) & (ins < t_to)]
    if ins.size == 0:
        raise CornerError(f"no {edge_in} input edge between {t_from:.4g} and {t_to:.4g} s")
    later = measure.crossings(t, v_in, mid, "both")
    t_stop = min([t_to] + [x for x in later if x > ins[0]])
    outs = measure.crossings(t, v_out, mid, "both")
    outs = outs[(outs > ins[0]) & (outs < t_stop)]
    if outs.size != 1:
        raise CornerError(f"{outs.size} output crossings after the input edge, one expected")
    wanted = measure.crossings(t, v_out, mid, edge_out)
    if not np.any(np.isclose(wanted, outs[0], rtol=0, atol=1e-15)):
        raise CornerError(f"the output's edge is not a {edge_out}")
    return float(outs[0] - ins[0])


def path_delays(data: dict[str, np.ndarray], vdd: float) -> dict[str, dict[str, float]]:
    """Each stage's delay for a rising and a falling launch, in s."""
    t = data["time"]
    delays: dict[str, dict[str, float]] = {}
    for launch, t_edge in EDGES.items():
        t_from, t_to = t_edge - 1e-9, t_edge + WINDOW
        edge_in = "rise"
        rows = {}
        for cell, node_in, node_out, inverting in [CLOCK_STAGE] + STAGES:
            if cell == "dfrtp_1":
                edge_in, edge_out = "rise", launch
            else:
                edge_out = flip(edge_in) if inverting else edge_in
            try:
                rows[cell] = stage_delay(t, data[f"v({node_in})"], data[f"v({node_out})"], vdd,
                                         edge_in, edge_out, t_from, t_to)
            except CornerError as e:
                raise CornerError(f"{cell}, {launch} launch: {e}") from e
            edge_in = edge_out
        delays[launch] = rows
    return delays


def flip(edge: str) -> str:
    return "fall" if edge == "rise" else "rise"


def setup_time(t, clock, outputs: list[np.ndarray], data_times: list[float], rising: bool,
               vdd: float) -> float:
    """Smallest data-to-clock time at which this and every earlier data edge is taken in time.

    A flop passes when its output ends on the new rail within 10 % of vdd and its clock-to-q
    is within PUSHOUT of the flop with the earliest data.
    """
    if len(outputs) != len(data_times) or len(outputs) < 2:
        raise CornerError("setup bank needs one output per data time, two or more")
    edges = measure.crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges > BANK_EDGE - 1e-9) & (edges < BANK_EDGE + 1e-9)]
    if edges.size != 1:
        raise CornerError(f"{edges.size} clock edges at the setup bank, one expected")
    t_clock = float(edges[0])
    t_end = t_clock + 4e-9
    if t[-1] < t_end:
        raise CornerError("the run ends before the setup bank settles")
    order = np.argsort(data_times)
    c2q = []
    for i in order:
        v = outputs[i]
        end = float(np.interp(t_end, t, v))
        settled = end > 0.9 * vdd if rising else end < 0.1 * vdd
        times = measure.crossings(t, v, vdd / 2, "rise" if rising else "fall")
        times = times[(times > t_clock) & (times < t_end)]
        c2q.append(float(times[-1]) - t_clock if settled and times.size else None)
    if c2q[0] is None:
        raise CornerError("the flop with the earliest data missed it")
    limit = (1 + PUSHOUT) * c2q[0]
    setup = None
    for i, delay in zip(order, c2q):
        if delay is None or delay > limit:
            break
        setup = t_clock - data_times[i]
    if setup is None or c2q[-1] is not None and c2q[-1] <= limit:
        raise CornerError("the bank does not span the setup edge")
    return setup


def bank_setups(data: dict[str, np.ndarray], vdd: float) -> dict[str, float]:
    times = [BANK_START + k * BANK_STEP for k in range(BANK_SIZE)]
    out = {}
    for edge, tag in (("rise", "r"), ("fall", "f")):
        waves = [data[f"v(q{tag}{k})"] for k in range(BANK_SIZE)]
        try:
            out[edge] = setup_time(data["time"], data["v(ckb)"], waves, times, edge == "rise", vdd)
        except CornerError as e:
            raise CornerError(f"setup, {edge} data: {e}") from e
    return out


# --------------------------------------------------------------------------------------------
# Runs


def saved_vectors() -> list[str]:
    nodes = ["clk", "ck", "ckb"] + [f"n{i}" for i in range(9)]
    nodes += [f"q{tag}{k}" for tag in "rf" for k in range(BANK_SIZE)]
    return [f"v({n})" for n in nodes]


def compose(text: str, point: Point, pdk: pathlib.Path) -> str:
    lines = text.splitlines()
    if not lines:
        raise CornerError("empty deck")
    header = [f".lib {pdk / MODELS} ss", f".include {pdk / CELLS}",
              f".temp {point.temp:g}", f".param vdd={point.vdd:g}"]
    return "\n".join([lines[0]] + header + lines[1:]) + "\n"


def run_point(point: Point, pdk: pathlib.Path) -> tuple[dict, dict]:
    deck = compose(DECK.read_text(), point, pdk)
    try:
        data = sim.run_deck(deck, RUNS / point.name, DECK.stem, saved_vectors(), t_stop=30e-9)
    except (sim.SimError, measure.MeasureError) as e:
        raise CornerError(f"{point.name}: {e}") from e
    return path_delays(data, point.vdd), bank_setups(data, point.vdd)


def report(results: dict[str, tuple[dict, dict]]) -> str:
    slow, spec = results[LIBERTY.name], results[SPECIFIED.name]
    head = (f"| stage | launch | {LIBERTY.vdd:.2f} V, {LIBERTY.temp:g} °C (ps) | "
            f"{SPECIFIED.vdd:.2f} V, {SPECIFIED.temp:g} °C (ps) | r |")
    lines = [head, "|---|---|---|---|---|"]
    worst = 0.0
    for launch in EDGES:
        for cell in slow[0][launch]:
            a, b = slow[0][launch][cell], spec[0][launch][cell]
            lines.append(f"| {cell} | {launch} | {a / 1e-12:.1f} | {b / 1e-12:.1f} | {b / a:.3f} |")
            worst = max(worst, b / a)
    for launch in EDGES:
        a = sum(d for c, d in slow[0][launch].items() if c != CLOCK_STAGE[0])
        b = sum(d for c, d in spec[0][launch].items() if c != CLOCK_STAGE[0])
        lines.append(f"| path, clock pin to D | {launch} | {a / 1e-12:.1f} | {b / 1e-12:.1f} "
                     f"| {b / a:.3f} |")
    for edge in ("rise", "fall"):
        a, b = slow[1][edge], spec[1][edge]
        lines.append(f"| dfrtp_1 setup, data {edge} | | {a / 1e-12:.0f} | {b / 1e-12:.0f} "
                     f"| {b / a:.3f} |")
    lines.append("")
    lines.append(f"largest stage ratio r = {worst:.3f}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    argparse.ArgumentParser(prog="liberty_corner").parse_args(argv)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("liberty_corner: PDK_ROOT is not set", file=sys.stderr)
        return 2
    results = {}
    try:
        with cf.ThreadPoolExecutor(max_workers=2) as pool:
            runs = {point.name: pool.submit(run_point, point, pathlib.Path(pdk))
                    for point in (LIBERTY, SPECIFIED)}
            results = {name: run.result() for name, run in runs.items()}
    except CornerError as e:
        print(f"liberty_corner: {e}", file=sys.stderr)
        return 1
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
