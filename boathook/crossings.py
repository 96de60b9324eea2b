# ============================================================================================
# crossings.py: block benches at crossed corners
# ============================================================================================

from __future__ import annotations

import argparse
import concurrent.futures as cf
import datetime
import json
import math
import os
import pathlib
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = pathlib.Path("build/crossings")
CONFIG = RUNS / "crossings.toml"
DOC = pathlib.Path("doc/crossed_corners.md")
RECORD = "crossings.json"
CONCURRENT = 2


class FigureError(Exception):
    """A figure that is missing, garbled or cannot be judged."""


# --------------------------------------------------------------------------------------------
# Crossings


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str


CROSSINGS = {c.name: c for c in [
    Crossing("ss_cold", "ss", 1.71, -40, "high", "the ss corner at -40 C"),
    Crossing("ff_hot", "ff", 1.71, 125, "low", "the ff corner at 1.71 V and 125 C"),
    Crossing("ss_rc_low", "ss", 1.71, 125, "low", "the ss corner with res and cap low"),
    Crossing("ff_rc_high", "ff", 1.89, -40, "high", "the ff corner with res and cap high"),
]}


def locked_corners(limits: pathlib.Path) -> dict[str, Crossing]:
    """The locked corners, run beside the crossings for comparison."""
    out = {}
    for corner in tomllib.loads(limits.read_text())["corner"]:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            raise FigureError(f"corner {corner['name']}: res and cap differ")
        out[corner["name"]] = Crossing(corner["name"], corner["process"], corner["vdd"],
                                       corner["temp"], passives, "locked corner")
    return out


# --------------------------------------------------------------------------------------------
# Benches


@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    minutes: float
    cost: float
    samples: int = 0
    sample_row: str = ""


# time-out and expected CPU minutes a run
BENCHES = {b.name: b for b in [
    Bench("slicer", "benches/slicer.sp", 5, 0.2, 20, "trimmed_offset"),
    Bench("delay", "benches/delay.sp", 40, 20),
    Bench("tx", "benches/tx.sp", 20, 5),
    Bench("des", "benches/des.sp", 10, 2),
    Bench("clkamp", "benches/clkamp.sp", 10, 2),
    Bench("clkamp_dcd", "benches/clkamp_dcd.sp", 10, 1, 20, "clk_amp_dcd"),
]}


# --------------------------------------------------------------------------------------------
# Checks


@dataclass(frozen=True)
class Check:
    bench: str
    figure: str
    low: float | None = None
    high: float | None = None
    source: str = ""
    seeds: str = ""
    rail: bool = False
    count: bool = False

    def bounds(self, vdd: float) -> tuple[float | None, float | None]:
        """Bounds in the figure's unit, rail bounds taken as fractions of vdd in mV."""
        scale = 1000 * vdd if self.rail else 1.0
        low = None if self.low is None else self.low * scale
        high = None if self.high is None else self.high * scale
        return low, high

    def label(self) -> str:
        stat = {"worst": ", worst of seeds", "sigma": ", sigma of seeds"}.get(self.seeds, "")
        if self.rail:
            bound = "<= {:g} vdd".format(self.high) if self.high is not None else \
                ">= {:g} vdd".format(self.low)
        elif self.low is not None and self.high is not None:
            bound = "{:g} to {:g}".format(self.low, self.high)
        elif self.low is not None:
            bound = ">= {:g}".format(self.low)
        elif self.high is not None:
            bound = "<= {:g}".format(self.high)
        else:
            bound = "reported"
        return f"{self.figure}{stat} ({bound})"


def locked_rows(path: pathlib.Path) -> dict[str, dict]:
    """Rows of a limits or configuration file by name."""
    data = tomllib.loads(path.read_text())
    return {row["name"]: row for row in data.get("spec", [])}


def row_check(rows: dict[str, dict], name: str, bench: str, figure: str, seeds: str = "",
              source: str = "", count: bool = False) -> Check:
    row = rows.get(name)
    if row is None:
        raise FigureError(f"row {name} is not in the limits")
    if row["figure"] != f"{bench}.{figure}":
        raise FigureError(f"row {name} holds {row['figure']}, not {bench}.{figure}")
    return Check(bench, figure, row.get("min"), row.get("max"), source or f"row {name}", seeds,
                 count=count)


def checks(limits: pathlib.Path, project: pathlib.Path) -> list[Check]:
    """The figures judged at each crossing, with their bounds and where those come from."""
    locked = locked_rows(limits)
    own = locked_rows(project)
    budget = "Architecture, Blocks"
    out = [
        row_check(locked, "trimmed_offset", "slicer", "trimmed_offset_mv"),
        row_check(locked, "trimmed_offset", "slicer", "trimmed_offset_mv", "worst"),
        row_check(locked, "trim_range", "slicer", "trim_range_mv"),
        row_check(locked, "trim_range", "slicer", "trim_range_mv", "worst"),
        Check("slicer", "raw_offset_mv", high=10, source=budget, seeds="sigma"),
        Check("slicer", "lsb_mv", high=2, source=budget),
        Check("slicer", "unclear_decisions", source="reported", count=True),
        Check("slicer", "unclear_decisions", source="reported", seeds="worst", count=True),
        row_check(locked, "delay_range", "delay", "range_ps"),
        Check("delay", "range_ps", low=900, source=budget + " (at ff)"),
        row_check(locked, "delay_step", "delay", "max_step_ps"),
        Check("delay", "max_step_ps", high=20, source=budget + " (at ss)"),
        Check("delay", "min_step_ps", source="reported"),
        Check("delay", "dcd_added_ps", high=5, source=budget),
        Check("delay", "phase_skew_ps", high=5, source=budget),
        Check("delay", "glitch_runts", high=0, source="Design review, R5", count=True),
        Check("delay", "glitch_extra_edges", high=0, source="Design review, R5", count=True),
        Check("tx", "swing_mvppd", low=locked["rx_swing"]["min"], source="row rx_swing"),
        Check("tx", "swing_mvppd", low=190, source=budget + " (1.71 V)"),
        Check("tx", "ser8_dcd_ps", high=10, source=budget),
        Check("tx", "ser8_edge_ps", high=120, source=budget),
        Check("tx", "ser8_order_errors", high=0, source="bench", count=True),
        Check("tx", "ser_mux_settle_frac", high=0.6, source=budget),
        Check("tx", "ck1_duty_pct", low=49.5, high=50.5, source=budget),
        Check("tx", "ck1_edge_ps", high=80, source=budget),
        Check("tx", "div_ck500_delay_ps", high=1000, source="bench"),
        Check("tx", "div_ck250_delay_ps", high=1000, source="bench"),
        Check("tx", "clk_far_duty_pct", source="reported"),
        Check("tx", "e_tx_pj_per_bit", source="reported"),
        Check("des", "errors", high=0, source="bench", count=True),
        Check("des", "bits_compared", low=128, source="bench", count=True),
        Check("des", "unclear", high=0, source="bench", count=True),
        Check("des", "clk_bad", high=0, source="bench", count=True),
        Check("des", "reset_bad", high=0, source="bench", count=True),
        Check("des", "setup_ns", low=0, source="bench"),
        Check("des", "hold_ns", low=0, source="bench"),
        Check("clkamp", "duty_pct", low=48.5, high=51.5, source=budget),
        Check("clkamp", "duty_pct_300", low=48.5, high=51.5, source=budget),
        Check("clkamp", "ck_low_mv", high=0.1, source="rail to rail", rail=True),
        Check("clkamp", "ck_high_mv", low=0.9, source="rail to rail", rail=True),
        Check("clkamp", "delay_ps", high=250, source=budget),
        Check("clkamp", "dcd_ps", source="reported"),
        Check("clkamp_dcd", "duty_pct", low=48.5, high=51.5, source=budget, seeds="worst"),
    ]
    if "delay_sum_err" in own:
        out.insert(out.index(Check("delay", "min_step_ps", source="reported")),
                   row_check(own, "delay_sum_err", "delay", "sum_err_steps",
                             source="project row delay_sum_err"))
    cold = " (ss, -40 C)"
    for name, figure_name in [("clk_amp_cold_edges", "ck_rises"), ("clk_amp_cold_swing", "ck_swing_mv"),
                              ("clk_amp_cold_delay", "delay_ps")]:
        if name in own:
            check = row_check(own, name, "clkamp", figure_name, source=f"project row {name}" + cold,
                              count=figure_name == "ck_rises")
            out.append(check)
            if figure_name != "delay_ps":
                out.append(Check("clkamp_dcd", figure_name, check.low, check.high, check.source,
                                 "worst", count=check.count))
    if "clk_amp_dcd" in own:
        out.append(row_check(own, "clk_amp_dcd", "clkamp_dcd", "dcd_ps", "worst",
                             source="project row clk_amp_dcd (tt)"))
    order = list(BENCHES)
    return sorted(out, key=lambda c: order.index(c.bench))


# --------------------------------------------------------------------------------------------
# Figures


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text: str) -> dict[str, str]:
    """Every "name = value" line of a run's log, the last value of a name winning."""
    out: dict[str, str] = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def figure(figures: dict[str, str], name: str) -> float:
    """One figure as a finite number."""
    if name not in figures:
        raise FigureError(f"{name} missing")
    try:
        value = float(figures[name])
    except ValueError:
        raise FigureError(f"{name} garbled: {figures[name]!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} not finite: {figures[name]!r}")
    return value


def whole(value: float, name: str) -> int:
    """A count that ngspice summed in floating point, as an integer."""
    if abs(value - round(value)) > 1e-6:
        raise FigureError(f"{name} not a whole count: {value!r}")
    return round(value)


def seed_statistic(check: Check, values: list[float], vdd: float) -> tuple[float, int]:
    """The seeds' worst value (and its seed, from 1) or their sigma (seed 0)."""
    if len(values) < 2:
        raise FigureError(f"{check.figure}: {len(values)} seeds, too few")
    if check.seeds == "sigma":
        return statistics.stdev(values), 0
    low, high = check.bounds(vdd)
    if low is not None and high is not None:
        centre = (low + high) / 2
        key = [abs(v - centre) for v in values]
    elif low is not None:
        key = [-v for v in values]
    else:
        key = values
    k = max(range(len(values)), key=key.__getitem__)
    return values[k], k + 1


def passes(check: Check, value: float, vdd: float) -> bool:
    low, high = check.bounds(vdd)
    return (low is None or value >= low) and (high is None or value <= high)


# --------------------------------------------------------------------------------------------
# Runs


def folder(bench: str, crossing: str, seeds: bool) -> pathlib.Path:
    return RUNS / (f"{bench}_{crossing}_seeds" if seeds else f"{bench}_{crossing}")


def command(bench: str, crossing: str, samples: int) -> list[str]:
    return ["signoff", "sim", str(CONFIG), bench, "--corner", crossing, "--samples", str(samples),
            "--out", str(folder(bench, crossing, samples > 0)), "-j", "1"]


def git(*args: str) -> str:
    proc = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    return proc.stdout.strip()


def write_config(path: pathlib.Path, corners: list[Crossing]) -> None:
    """A private configuration: the crossings as corners, the project's cells, every bench."""
    project = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    own = locked_rows(ROOT / "signoff/lane.toml")
    locked = locked_rows(ROOT / "signoff/lane.limits.toml")
    library = project["library"]
    lines = ["# " + "=" * 92, "# crossings.toml: crossed corners for the block benches",
             "# " + "=" * 92, "", 'kind = "models"', 'kit = "sky130"', "", "[models]",
             'no_liberty = "block benches at corners outside the locked table"', ""]
    for c in corners:
        lines += ["[[corner]]", f'name = "{c.name}"', f'process = "{c.process}"',
                  f"vdd = {c.vdd}", f"temp = {c.temp}"]
        if c.passives != "typical":
            lines += [f'res = "{c.passives}"', f'cap = "{c.passives}"']
        lines.append("")
    lines += ["[library]", "cells = [" + ", ".join(f'"{x}"' for x in library["cells"]) + "]",
              f'schematic = "{library["schematic"]}"', ""]
    for b in BENCHES.values():
        lines += ["[[bench]]", f'name = "{b.name}"', f'deck = "{b.deck}"',
                  f"minutes = {b.minutes:g}", ""]
        if b.samples:
            row = own.get(b.sample_row) or locked[b.sample_row]
            bound = "max" if "max" in row else "min"
            lines += ["[[spec]]", f'name = "{b.sample_row}"', f'figure = "{row["figure"]}"',
                      f"{bound} = {row[bound]}", f"samples = {b.samples}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".tmp")
    scratch.write_text("\n".join(lines))
    scratch.replace(path)


def run_one(bench: str, crossing: str, samples: int) -> dict:
    """One signoff sim run in its own folder, with a record of what made it."""
    cmd = command(bench, crossing, samples)
    out = folder(bench, crossing, samples > 0)
    commit = git("rev-parse", "--short", "HEAD")
    modified = git("status", "--short", "--", "spice", "benches", "signoff").splitlines()
    started = datetime.datetime.now(datetime.timezone.utc)
    timeout = 60 * BENCHES[bench].minutes * max(1, samples) * 1.5
    try:
        proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=timeout)
        code, text = proc.returncode, proc.stdout + proc.stderr
    except subprocess.TimeoutExpired:
        code, text = -1, f"timed out after {timeout:.0f} s"
    finished = datetime.datetime.now(datetime.timezone.utc)
    (ROOT / out).mkdir(parents=True, exist_ok=True)
    (ROOT / out / "signoff.out").write_text(text)
    record = {
        "command": shlex.join(cmd), "returncode": code, "samples": samples,
        "started": started.strftime("%Y-%m-%d %H:%M UTC"),
        "minutes": round((finished - started).total_seconds() / 60, 1),
        "commit": commit, "modified": modified,
        "last_line": text.strip().splitlines()[-1] if text.strip() else "",
    }
    (ROOT / out / RECORD).write_text(json.dumps(record, indent=1))
    return record


def inputs_changed(paths: list[str], record: dict) -> bool:
    """Whether a deck or cell differs now from the one that a recorded run read, comments aside."""
    if any(line.split()[-1] in paths for line in record["modified"]):
        return True
    proc = subprocess.run(["git", "diff", "--quiet", "-I", r"^\*", record["commit"], "--", *paths],
                          cwd=ROOT)
    if proc.returncode > 1:
        raise FigureError(f"git cannot compare {paths} with commit {record['commit']}")
    return proc.returncode == 1


def run_inputs(bench: str, crossing: str, seeds: bool) -> list[str]:
    """The deck and the cells' schematics that a run read."""
    netlists = ROOT / folder(bench, crossing, seeds) / "netlists"
    cells = sorted(p.name.split(".")[0] for p in netlists.glob("*.schematic.spice"))
    if not cells:
        raise FigureError(f"{bench} at {crossing}: no cells in {netlists}")
    return [BENCHES[bench].deck] + [f"spice/{cell}.sp" for cell in cells]


def sample_logs(out: pathlib.Path, bench: str, crossing: str, samples: int) -> list[pathlib.Path]:
    if samples == 0:
        return [out / "spec" / bench / crossing / "run.log"]
    return [out / "spec" / bench / f"{crossing}_sample_{k}" / "run.log"
            for k in range(1, samples + 1)]


# --------------------------------------------------------------------------------------------
# Judging


@dataclass
class Cell:
    text: str
    failed: bool
    note: str = ""


def judge(check: Check, crossing: Crossing, logs: list[str] | None) -> Cell:
    """One check at one crossing from the logs of its run (one log, or one a seed)."""
    if logs is None:
        return Cell("not run", False)
    try:
        values = [figure(read_figures(text), check.figure) for text in logs]
        if check.count:
            values = [whole(v, check.figure) for v in values]
        if check.seeds:
            value, seed = seed_statistic(check, values, crossing.vdd)
        else:
            if len(values) != 1:
                raise FigureError(f"{check.figure}: {len(logs)} logs for a nominal run")
            value, seed = values[0], 0
    except FigureError as e:
        return Cell("**fail**", True, str(e))
    text = f"{value:.4g}" + (f" (seed {seed})" if seed else "")
    if check.low is None and check.high is None:
        return Cell(text, False)
    if passes(check, value, crossing.vdd):
        return Cell(text, False)
    low, high = check.bounds(crossing.vdd)
    bound = " and ".join(x for x in [f">= {low:g}" if low is not None else "",
                                     f"<= {high:g}" if high is not None else ""] if x)
    return Cell(f"**{text}**", True, f"{value:.4g}, bound {bound}")


def collect(bench: str, crossing: str, seeds: bool) -> tuple[dict | None, list[str] | None]:
    """The record and the logs of a finished run, or (None, None) when there is none."""
    out = ROOT / folder(bench, crossing, seeds)
    record_path = out / RECORD
    if not record_path.exists():
        return None, None
    record = json.loads(record_path.read_text())
    logs = []
    for path in sample_logs(out, bench, crossing, record["samples"]):
        logs.append(path.read_text(errors="replace") if path.exists() else "")
    return record, logs


# --------------------------------------------------------------------------------------------
# The document


def document(generator: str, checks_list: list[Check], crossings: list[Crossing],
             results: dict[tuple[str, str, bool], tuple[dict | None, list[str] | None]]) -> str:
    """doc/crossed_corners.md from the runs' records and logs."""
    names = [c.name for c in crossings]
    lines = [f"<!-- crossed_corners.md: generated by `{generator}`; do not edit -->",
             "# Block benches at crossed corners", "",
             "The locked corners pair slow transistors with a hot die, low supply and high passives, "
             "and fast transistors with a cold die, high supply and low passives. The range that the "
             "specification allows also holds the crossings below, at which each block's own bench "
             "is run once outside CI. These runs are not a sign-off.", "",
             "## 1. Crossings", "", "Each crossing is a corner of a private configuration "
             f"({CONFIG}) with the project's cells and benches. The locked corners are run from "
             "the same configuration for comparison.", "",
             "| crossing | transistors | vdd (V) | temp (C) | res and cap | what it crosses |",
             "|---|---|---|---|---|---|"]
    for c in crossings:
        lines.append(f"| {c.name} | {c.process} | {c.vdd:g} | {c.temp:g} | {c.passives} | {c.about} |")

    lines += ["", "## 2. Figures", "",
              "The table gives each figure at each crossing, with its bound and the bound's source. "
              "A row's bound is a locked limit or a project row of the sign-off configuration, "
              "and the architecture's block budgets are design targets. Figures in bold miss "
              "their bound, and \"not run\" marks a bench not run at that crossing.",
              "", "| bench | figure (bound) | source | " + " | ".join(names) + " |",
              "|---|---|---|" + "---|" * len(names)]
    failures = []
    for check in checks_list:
        cells = []
        for c in crossings:
            record, logs = results[(check.bench, c.name, bool(check.seeds))]
            cell = judge(check, c, logs)

            # exit 1 is a missed row of the private configuration, whose figures still stand
            if record and record["returncode"] not in (0, 1):
                cell = Cell("**fail**", True, f"signoff exited {record['returncode']}: "
                                              f"{record['last_line'][:100]}")
            elif record and record.get("stale"):
                cell.text += " (older deck)"
            cells.append(cell.text)
            if cell.failed:
                failures.append((check, c, cell.note))
        lines.append(f"| {check.bench} | {check.label()} | {check.source} | " + " | ".join(cells) + " |")

    lines += ["", "## 3. Failures", ""]
    if failures:
        lines += ["Each figure below misses its bound or could not be read at the crossing named.", "",
                  "| bench | crossing | figure | what failed | source |", "|---|---|---|---|---|"]
        for check, c, note in failures:
            lines.append(f"| {check.bench} | {c.name} | {check.label()} | {note} | {check.source} |")
    else:
        lines.append("No figure misses its bound at the crossings run.")

    lines += ["", "## 4. Runs", "",
              "Each figure comes from the run of its bench and crossing below, from the project's "
              "root. The checkout's commit and the files of spice/, benches/ and signoff/ that "
              "differed from it when the run started are given, since the runs read the working "
              "tree. Each run folder keeps its deck, its netlist and its log. A run whose deck has "
              "or cells have changed since is marked, and its figures carry \"(older deck)\" above.", "",
              "| bench | crossing | command | started | minutes | commit | modified | exit | "
              "inputs changed since |",
              "|---|---|---|---|---|---|---|---|---|"]
    not_run = []
    for bench in BENCHES.values():
        for c in crossings:
            for seeds in ([False, True] if bench.samples else [False]):
                record, _ = results[(bench.name, c.name, seeds)]
                kind = f"{bench.name} ({bench.samples} seeds)" if seeds else bench.name
                if record is None:
                    not_run.append(f"{kind} at {c.name}")
                    continue
                modified = ", ".join(m.split()[-1] for m in record["modified"]) or "none"
                lines.append(f"| {kind} | {c.name} | `{record['command']}` | {record['started']} | "
                             f"{record['minutes']} | {record['commit']} | {modified} | "
                             f"{record['returncode']} | {'yes' if record.get('stale') else 'no'} |")

    lines += ["", "## 5. Not run", ""]
    if not_run:
        lines.append("These bench runs were not made: " + ", ".join(not_run) + ".")
    else:
        lines.append("Every bench was run at every crossing.")
    lines.append("The lane and the model are not run at the crossings. Only the project's row "
                 "prbs_errors_drift holds the lane away from the locked corners.")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------------------------
# Command line


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m boathook.crossings",
                                     description="Block benches at crossed corners.")
    parser.add_argument("--bench", default="all",
                        help="benches to run, with commas (all: " + ",".join(BENCHES) + ")")
    parser.add_argument("--crossing", default="all",
                        help="crossings to run, with commas (all: " + ",".join(CROSSINGS) +
                        " and the locked corners tt, ss and ff, run for comparison)")
    parser.add_argument("--no-seeds", action="store_true", help="skip the mismatch runs")
    parser.add_argument("--report-only", action="store_true",
                        help="run nothing; write the document from the recorded runs")
    args = parser.parse_args(argv)

    benches = list(BENCHES) if args.bench == "all" else args.bench.split(",")
    columns = CROSSINGS | locked_corners(ROOT / "signoff/lane.limits.toml")
    crossings = list(columns) if args.crossing == "all" else args.crossing.split(",")
    unknown = [b for b in benches if b not in BENCHES] + [c for c in crossings if c not in columns]
    if unknown:
        parser.error("unknown bench or crossing: " + ", ".join(unknown))
    os.chdir(ROOT)

    if not args.report_only:
        write_config(ROOT / CONFIG, list(columns.values()))
        jobs = []
        for b in benches:
            for c in crossings:
                jobs.append((b, c, 0))
                if BENCHES[b].samples and not args.no_seeds:
                    jobs.append((b, c, BENCHES[b].samples))
        jobs.sort(key=lambda j: -BENCHES[j[0]].cost * max(1, j[2]))
        with cf.ThreadPoolExecutor(max_workers=CONCURRENT) as pool:
            futures = {pool.submit(run_one, *job): job for job in jobs}
            for done in cf.as_completed(futures):
                b, c, n = futures[done]
                print(f"{b} {c} samples={n}: {done.result()['last_line']}", flush=True)

    generator = "python3 -m boathook.crossings " + " ".join(
        shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))
    results = {}
    for b in BENCHES.values():
        for c in columns:
            results[(b.name, c, False)] = collect(b.name, c, False)
            results[(b.name, c, True)] = collect(b.name, c, True) if b.samples else (None, None)
    for (bench, crossing, seeds), (record, _) in results.items():
        if record:
            record["stale"] = inputs_changed(run_inputs(bench, crossing, seeds), record)
    text = document(generator.strip(), checks(ROOT / "signoff/lane.limits.toml", ROOT / "signoff/lane.toml"),
                    list(columns.values()), results)
    (ROOT / DOC).write_text(text)
    print(f"wrote {DOC}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
