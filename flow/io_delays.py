# ============================================================================================
# io_delays.py: ser8 and des2to8 interface timing at each corner
# ============================================================================================

from __future__ import annotations

import argparse
import concurrent.futures as cf
import datetime
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from typing import Callable

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from boathook import measure, sim  # noqa: E402

TABLE = pathlib.Path("flow/io_delays.csv")
RUNS = pathlib.Path("build/io_delays")
CONFIG = RUNS / "io_delays.toml"
LIMITS = pathlib.Path("signoff/lane.limits.toml")
DECK_D = pathlib.Path("benches/io_ser8_d.sp")
DECK_IDLE = pathlib.Path("benches/io_ser8_idle.sp")
DECK_DES = pathlib.Path("benches/io_des_w.sp")
CELLS = ["dffr", "tx_clkbuf", "tx_div", "ser_mux", "ser8", "des2to8"]
CORNERS = ["tt", "ss", "ff"]
CONCURRENT = 3

PUSHOUT = 0.10              # clock-to-q may grow by this fraction
RAIL = 0.10                 # a held output stays within this fraction of vdd of its rail
T_REF = 1.5e-9              # data or release this far from the edge in a search's far half
T1, T2 = 3.9e-9, 6.1e-9     # reference edges, about 1 ns either side of the measured edge
T_HALF = 2e-9               # ck250's half period
T_MID = 0.5e-9              # reference edges at least this far inside a half period
PINS = 8
WINDOW_DES = 9e-9           # w crossings counted from here (words 1 on)

# searches: (failing end, passing end) in s, halvings
SEARCHES = {
    "setup": ((-0.5e-9, 1.5e-9), 11),
    "hold": ((-1.0e-9, 1.5e-9), 12),
    "recovery": ((-1.0e-9, 1.5e-9), 12),
    "removal": ((-1.0e-9, 3.5e-9), 13),
}

# figures printed by a corner run, in the table's order
ROWS = [
    ("ser8", "d", "setup"),
    ("ser8", "d", "hold"),
    ("ser8", "idle", "recovery"),
    ("ser8", "idle", "removal"),
    ("des2to8", "w", "delay_min"),
    ("des2to8", "w", "delay_max"),
]
HEADER = "corner,block,pins,quantity,value_ns"


class IoError(Exception):
    """A run or a measurement that gives no figure."""


def figure_name(block: str, pins: str, quantity: str) -> str:
    return f"{block}_{pins}_{quantity}_ns"


# --------------------------------------------------------------------------------------------
# Waveform measurements


def edge_after(t, v, level: float, edge: str, t_from: float, t_to: float = math.inf) -> float:
    """First crossing of level in the given direction inside (t_from, t_to]."""
    times = measure.crossings(t, v, level, edge)
    times = times[(times > t_from) & (times <= t_to)]
    if times.size == 0:
        raise IoError(f"no {edge} crossing of {level:.3f} V between {t_from:.4g} and {t_to:.4g} s")
    return float(times[0])


def clock_edges(t, v, vdd: float) -> tuple[float, float, float]:
    """The first three rising crossings of vdd/2: the priming, measured and closing edges."""
    rises = measure.crossings(t, v, vdd / 2, "rise")
    if rises.size < 3:
        raise IoError(f"the clock has {rises.size} rising edges, 3 needed")
    return float(rises[0]), float(rises[1]), float(rises[2])


def clock_to_q(t, v, t_edge: float, t_end: float, vdd: float, rising: bool) -> float | None:
    """Delay from t_edge to the output's last vdd/2 crossing before t_end, or None.

    None when the output was already on its new side at the edge, or does not end within RAIL
    of the new rail at t_end: the capture did not happen or was wrong.
    """
    t, v = measure.check_wave(t, v)
    if not t[0] <= t_edge < t_end <= t[-1]:
        raise IoError(f"window {t_edge:.4g} to {t_end:.4g} s lies outside the run")
    mid = vdd / 2
    at_edge, at_end = np.interp([t_edge, t_end], t, v)
    if (at_edge >= mid) == rising:
        return None
    if rising and at_end < (1 - RAIL) * vdd or not rising and at_end > RAIL * vdd:
        return None
    times = measure.crossings(t, v, mid, "both")
    times = times[(times > t_edge) & (times < t_end)]
    if times.size == 0:
        return None
    return float(times[-1]) - t_edge


def pushed_out(delay: float | None, reference: float) -> bool:
    """Whether a capture is missing or slower than the reference by more than PUSHOUT."""
    return delay is None or delay > (1 + PUSHOUT) * reference


def holds(t, v, t_from: float, t_to: float, vdd: float, high: bool) -> bool:
    """Whether the output stays within RAIL of its rail over [t_from, t_to]."""
    t, v = measure.check_wave(t, v)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise IoError(f"window {t_from:.4g} to {t_to:.4g} s lies outside the run")
    inside = np.concatenate([np.interp([t_from, t_to], t, v), v[(t > t_from) & (t < t_to)]])
    return bool(np.all(inside >= (1 - RAIL) * vdd)) if high else bool(np.all(inside <= RAIL * vdd))


def delay_spread(ref_falls, crossings) -> tuple[float, float]:
    """Smallest and largest delay of output crossings from their nearest reference edge."""
    delays = measure.delays_near(ref_falls, crossings, 0.0)
    return float(delays.min()), float(delays.max())


def worst(values, larger_is_worse: bool = True) -> float:
    """The worst of several figures of one quantity."""
    values = [float(x) for x in values]
    if not values or not all(math.isfinite(x) for x in values):
        raise IoError(f"no worst of {values}")
    return max(values) if larger_is_worse else min(values)


def bisect(passes: Callable[[float], bool], failing: float, passing: float, steps: int) -> float:
    """The passing end after a fixed number of halvings between a failing and a passing point."""
    if steps < 1:
        raise IoError("a search needs one halving at least")
    if not passes(passing):
        raise IoError(f"the search's passing end {passing:.4g} fails")
    if passes(failing):
        raise IoError(f"the search's failing end {failing:.4g} passes")
    for _ in range(steps):
        mid = 0.5 * (failing + passing)
        if passes(mid):
            passing = mid
        else:
            failing = mid
    return passing


# --------------------------------------------------------------------------------------------
# Decks


def compose(text: str, header: pathlib.Path, netlist: pathlib.Path,
            params: dict[str, float]) -> str:
    """A bench deck behind the corner's header and cells, with its edge parameters set."""
    lines = text.splitlines()
    if not lines:
        raise IoError("empty deck")
    for name, value in params.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=", re.I)
        found = [i for i, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise IoError(f"the deck sets {name} {len(found)} times, not once")
        lines[found[0]] = f".param {name}={value:.6e}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


@dataclass
class Corner:
    header: pathlib.Path
    netlist: pathlib.Path
    workdir: pathlib.Path
    vdd: float
    runs: int = 0

    def run(self, deck: pathlib.Path, tag: str, params: dict[str, float],
            saved: list[str]) -> dict[str, np.ndarray]:
        self.runs += 1
        folder = self.workdir / f"{self.runs:03d}_{tag}"
        text = compose((ROOT / deck).read_text(), self.header, self.netlist, params)
        try:
            return sim.run_deck(text, folder, deck.stem, saved)
        except (sim.SimError, measure.MeasureError, OSError) as e:
            raise IoError(f"{deck} ({tag}): {e}") from e


FLOPS = [f"v(xser.s{i})" for i in range(PINS)]
D_PINS = [f"v(d{i})" for i in range(PINS)]


def d_search(corner: Corner, quantity: str, rising: bool) -> float:
    """Setup or hold of the d pins for one data polarity, s at the pins."""
    vdd, pol = corner.vdd, "rise" if rising else "fall"
    saved = ["v(ck250)"] + D_PINS + FLOPS

    def edges(data):
        t = data["time"]
        _, t_b, t_c = clock_edges(t, data["v(ck250)"], vdd)
        return t, t_b, t_c

    # reference: the deck's own edges, mid-phase on either side of the measured clock edge
    ref_params = {"pol": float(rising), "t1": T1, "t2": T2}
    data = corner.run(DECK_D, f"d_{pol}_ref", ref_params, saved)
    t, t_b, t_c = edges(data)
    if not T_MID < t_b - T1 < T_HALF - T_MID or not T_MID < T2 - t_b < T_HALF - T_MID:
        raise IoError(f"the reference data edges are not mid-phase about the clock edge "
                      f"at {t_b:.4g} s")
    first, back = ("rise", "fall") if rising else ("fall", "rise")
    shift_1 = edge_after(t, data["v(d0)"], vdd / 2, first, ref_params["t1"]) - ref_params["t1"]
    shift_2 = edge_after(t, data["v(d0)"], vdd / 2, back, ref_params["t2"]) - ref_params["t2"]
    reference = []
    for name in FLOPS:
        delay = clock_to_q(t, data[name], t_b, t_c, vdd, rising)
        if delay is None:
            raise IoError(f"{name} misses the reference capture ({pol})")
        reference.append(delay)

    measured: dict[float, float] = {}

    def passes(x: float) -> bool:
        if quantity == "setup":
            params = {"pol": float(rising), "t1": t_b - x - shift_1, "t2": t_b + T_REF}
        else:
            params = {"pol": float(rising), "t1": t_b - T_REF, "t2": t_b + x - shift_2}
        run = corner.run(DECK_D, f"d_{pol}_{quantity}", params, saved)
        tr, tb, tc = edges(run)
        if quantity == "setup":
            offsets = [tb - edge_after(tr, run[p], vdd / 2, first, params["t1"]) for p in D_PINS]
        else:
            offsets = [edge_after(tr, run[p], vdd / 2, back, params["t2"]) - tb for p in D_PINS]
        measured[x] = worst(offsets)
        return not any(pushed_out(clock_to_q(tr, run[name], tb, tc, vdd, rising), ref)
                       for name, ref in zip(FLOPS, reference))

    (failing, passing), steps = SEARCHES[quantity]
    return measured[bisect(passes, failing, passing, steps)]


def idle_search(corner: Corner, quantity: str) -> float:
    """Recovery or removal of the idle pin's release, s at the pin."""
    vdd = corner.vdd
    saved = ["v(ck250)", "v(idle)"] + FLOPS

    def edges(data):
        t = data["time"]
        _, t_b, t_c = clock_edges(t, data["v(ck250)"], vdd)
        return t, t_b, t_c

    t3 = T1
    data = corner.run(DECK_IDLE, "idle_ref", {"t3": t3}, saved)
    t, t_b, t_c = edges(data)
    if not T_MID < t_b - t3 < T_HALF - T_MID:
        raise IoError(f"the reference release is not mid-phase before the clock edge "
                      f"at {t_b:.4g} s")
    shift = edge_after(t, data["v(idle)"], vdd / 2, "fall", t3) - t3
    reference = []
    for name in FLOPS:
        delay = clock_to_q(t, data[name], t_b, t_c, vdd, rising=False)
        if delay is None:
            raise IoError(f"{name} misses the reference capture after idle")
        reference.append(delay)

    measured: dict[float, float] = {}

    def passes(x: float) -> bool:
        release = t_b - x - shift if quantity == "recovery" else t_b + x - shift
        run = corner.run(DECK_IDLE, f"idle_{quantity}", {"t3": release}, saved)
        tr, tb, tc = edges(run)
        pin = edge_after(tr, run["v(idle)"], vdd / 2, "fall", release)
        measured[x] = tb - pin if quantity == "recovery" else pin - tb
        if quantity == "recovery":
            return not any(pushed_out(clock_to_q(tr, run[name], tb, tc, vdd, rising=False), ref)
                           for name, ref in zip(FLOPS, reference))
        return all(holds(tr, run[name], tb, tc, vdd, high=True) for name in FLOPS)

    (failing, passing), steps = SEARCHES[quantity]
    return measured[bisect(passes, failing, passing, steps)]


def des_delays(corner: Corner) -> tuple[float, float]:
    """des2to8's w crossings against rx_clk250's falling edges over the PRBS7 stretch."""
    vdd = corner.vdd
    words = [f"v(w{i})" for i in range(PINS)]
    data = corner.run(DECK_DES, "des", {}, ["v(rx_clk250)"] + words)
    t = data["time"]
    falls = measure.crossings(t, data["v(rx_clk250)"], vdd / 2, "fall")
    falls = falls[falls > WINDOW_DES - 2e-9]
    found = []
    for name in words:
        rises = measure.crossings(t, data[name], vdd / 2, "rise")
        drops = measure.crossings(t, data[name], vdd / 2, "fall")
        rises, drops = rises[rises > WINDOW_DES], drops[drops > WINDOW_DES]
        if rises.size == 0 or drops.size == 0:
            raise IoError(f"{name} does not change both ways in the PRBS7 stretch")
        found += [rises, drops]
    if falls.size < 2:
        raise IoError(f"rx_clk250 falls {falls.size} times in the stretch")
    try:
        return delay_spread(falls, np.sort(np.concatenate(found)))
    except measure.MeasureError as e:
        raise IoError(f"w against rx_clk250: {e}") from e


def measure_corner(corner: Corner) -> dict[str, float]:
    """Every figure of the table at one corner, in ns."""
    fig: dict[str, float] = {}
    for quantity in ("setup", "hold"):
        each = {}
        for rising in (True, False):
            each[rising] = d_search(corner, quantity, rising)
            fig[f"ser8_d_{quantity}_{'rise' if rising else 'fall'}_ns"] = 1e9 * each[rising]
        fig[figure_name("ser8", "d", quantity)] = 1e9 * worst(each.values())
    for quantity in ("recovery", "removal"):
        fig[figure_name("ser8", "idle", quantity)] = 1e9 * idle_search(corner, quantity)
    low, high = des_delays(corner)
    fig[figure_name("des2to8", "w", "delay_min")] = 1e9 * low
    fig[figure_name("des2to8", "w", "delay_max")] = 1e9 * high
    fig["runs"] = corner.runs
    return fig


def corner_main() -> int:
    """One corner under signoff sim: every search, printed as name = number."""
    try:
        corner = Corner(pathlib.Path(os.environ["SIGNOFF_HEADER"]),
                        pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                        pathlib.Path(os.environ["SIGNOFF_DIR"]),
                        float(os.environ["SIGNOFF_VDD"]))
    except KeyError as e:
        print(f"io_delays: {e.args[0]} is not set (the corner run goes under signoff sim)",
              file=sys.stderr)
        return 2
    try:
        fig = measure_corner(corner)
    except (IoError, measure.MeasureError) as e:
        print(f"io_delays: {e}", file=sys.stderr)
        return 1
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    fig["cpu_s"] = use.ru_utime + use.ru_stime
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


# --------------------------------------------------------------------------------------------
# Corner runs and the table


def write_config(path: pathlib.Path) -> None:
    """A private configuration: the locked corners, the project's cells, one command bench."""
    corners = tomllib.loads((ROOT / LIMITS).read_text())["corner"]
    library = tomllib.loads((ROOT / "signoff/lane.toml").read_text())["library"]
    lines = ["# " + "=" * 92, "# io_delays.toml: corner runs of flow/io_delays.py",
             "# " + "=" * 92, "", 'kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "interface timing of ser8 and des2to8 for the logic\'s flow"', ""]
    for c in corners:
        lines += ["[[corner]]", f'name = "{c["name"]}"', f'process = "{c["process"]}"',
                  f'vdd = {c["vdd"]}', f'temp = {c["temp"]}']
        lines += [f'{key} = "{c[key]}"' for key in ("res", "cap") if key in c]
        lines.append("")
    lines += ["[library]", "cells = [" + ", ".join(f'"{x}"' for x in library["cells"]) + "]",
              f'schematic = "{library["schematic"]}"', "",
              "[[bench]]", 'name = "io"', "cell = [" + ", ".join(f'"{x}"' for x in CELLS) + "]",
              'command = "python3 flow/io_delays.py --corner-run"', "minutes = 90", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text: str, names: list[str]) -> dict[str, float]:
    """The named figures of a corner run's log, each printed exactly once as a finite number."""
    seen: dict[str, list[str]] = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            seen.setdefault(m.group(1), []).append(m.group(2))
    out = {}
    for name in names:
        values = seen.get(name, [])
        if len(values) != 1:
            raise IoError(f"{name} printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise IoError(f"{name} garbled: {values[0]!r}") from None
        if not math.isfinite(value):
            raise IoError(f"{name} not finite: {values[0]!r}")
        out[name] = value
    return out


def corner_log(name: str) -> pathlib.Path:
    return ROOT / RUNS / name / "spec" / "io" / name / "command.log"


def run_corner(name: str) -> tuple[str, str]:
    """One corner under signoff sim; the reason when it fails."""
    cmd = ["signoff", "sim", str(CONFIG), "io", "--corner", name, "--out", str(RUNS / name),
           "-j", "1"]
    proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    if proc.returncode == 0:
        return name, ""
    log = corner_log(name)
    reason = log.read_text(errors="replace").strip().splitlines()[-1:] if log.exists() else []
    tail = (proc.stdout + proc.stderr).strip().splitlines()[-2:]
    return name, " / ".join(reason + tail) or f"signoff sim exited {proc.returncode}"


def collect(name: str) -> dict[str, float]:
    """A finished corner's figures, from its log."""
    log = corner_log(name)
    if not log.exists():
        raise IoError(f"{name}: no run log at {log}")
    names = [figure_name(*row) for row in ROWS] + ["cpu_s", "runs"]
    try:
        return read_figures(log.read_text(errors="replace"), names)
    except IoError as e:
        raise IoError(f"{name}: {e}") from e


def table(figures: dict[str, dict[str, float]], corners: list[str], note: str) -> str:
    """flow/io_delays.csv."""
    decks = ", ".join(str(d) for d in (DECK_D, DECK_IDLE, DECK_DES))
    ruler = "# " + "=" * 60
    lines = [ruler, "# io_delays.csv: measured port timing, generated by flow/io_delays.py", ruler,
             f"# from {decks}; do not edit", f"# {note}", HEADER]
    for corner in corners:
        for row in ROWS:
            value = figures[corner][figure_name(*row)]
            lines.append(f"{corner},{','.join(row)},{value:.3f}")
    return "\n".join(lines) + "\n"


def read_table(text: str) -> list[tuple[str, str, str, str, float]]:
    """The rows of an io_delays table; comment lines start with #."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != HEADER:
        raise IoError(f"the table's header is not {HEADER!r}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        if len(fields) != 5:
            raise IoError(f"row {number}: {len(fields)} fields, 5 needed")
        try:
            value = float(fields[4])
        except ValueError:
            raise IoError(f"row {number}: value {fields[4]!r} is not a number") from None
        rows.append((fields[0], fields[1], fields[2], fields[3], value))
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 flow/io_delays.py",
                                     description="ser8 and des2to8 interface timing at each corner")
    parser.add_argument("--corner-run", action="store_true",
                        help="measure one corner (run by signoff sim)")
    parser.add_argument("--report-only", action="store_true",
                        help="run nothing; write the table from the last corner runs")
    args = parser.parse_args(argv)
    if args.corner_run:
        return corner_main()

    os.chdir(ROOT)
    if not args.report_only:
        write_config(ROOT / CONFIG)
        with cf.ThreadPoolExecutor(max_workers=CONCURRENT) as pool:
            for name, reason in pool.map(run_corner, CORNERS):
                print(f"io_delays: {name} " + (f"failed: {reason}" if reason else "done"),
                      flush=True)

    # the table, only from every corner's figures
    try:
        figures = {name: collect(name) for name in CORNERS}
    except IoError as e:
        print(f"io_delays: {e}; {TABLE} not written", file=sys.stderr)
        return 1
    cpu = sum(f["cpu_s"] for f in figures.values())
    runs = sum(f["runs"] for f in figures.values())
    day = datetime.date.fromtimestamp(corner_log(CORNERS[0]).stat().st_mtime)
    note = (f"make io-delays on {day.isoformat()}: the cells' schematics with estimated wire "
            f"loads, {runs:.0f} ngspice runs, {cpu / 60:.0f} CPU minutes")
    text = table(figures, CORNERS, note)
    read_table(text)
    (ROOT / TABLE).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
