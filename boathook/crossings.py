# ============================================================================================
# crossings.py: block bench rows at crossed corners
# ============================================================================================

from __future__ import annotations

import argparse
import datetime
import hashlib
import json
import math
import pathlib
import subprocess
import sys
import tomllib
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = pathlib.Path("signoff/lane.limits.toml")
PROJECT = pathlib.Path("signoff/lane.toml")
CONFIG = pathlib.Path("build/crossings/crossings.toml")
STARTED = pathlib.Path("build/crossings/started.txt")
RUN = pathlib.Path("build/signoff/crossings")
DOC = pathlib.Path("doc/crossed_corners.md")
COMMAND = "make crossings"
CORES = 3


class CrossingError(Exception):
    """A configuration, run or table that cannot be read."""


# --------------------------------------------------------------------------------------------
# Crossings


@dataclass(frozen=True)
class Crossing:
    name: str
    corner: str
    at: tuple = ()
    passives: str = ""
    about: str = ""


# Res and cap can't be moved by a row's at, so a process crossing becomes a corner of its own.
# vdd_tx stays at the corner's own value: no block deck reads it, and signoff refuses a row that
# moves a parameter its deck never uses.
CROSSINGS = [
    Crossing("ss_cold", "ss", (("temp", -40),), "", "ss at 1.71 V and −40 °C"),
    Crossing("ff_hot", "ff", (("vdd", 1.71), ("temp", 125)), "", "ff at 1.71 V and 125 °C"),
    Crossing("ss_rc_low", "ss", (), "low", "ss with res and cap low"),
    Crossing("ff_rc_high", "ff", (), "high", "ff with res and cap high"),
]

BENCHES = ("slicer", "delay", "tx", "des", "clkamp", "clkamp_dcd")

# benches that the sign-off configuration does not define
OWN_BENCHES = [
    {"name": "des", "deck": "benches/des.sp", "minutes": 10},
]


@dataclass(frozen=True)
class Reported:
    figure: str
    unit: str
    about: str
    samples: int = 0


# Figures without a row, printed by signoff with no bound
REPORTED = [
    Reported("slicer.lsb_mv", "mV", "trim DAC step", 20),
    Reported("slicer.unclear_decisions", "", "undecided slicer outputs", 20),
    Reported("delay.dcd_added_ps", "ps", "duty error added by dline"),
    Reported("delay.phase_skew_ps", "ps", "skew between clk_s and clk_sb"),
    Reported("delay.min_step_ps", "ps", "smallest step between adjacent codes"),
    Reported("tx.swing_mvppd", "mVppd", "settled swing at the far pads"),
    Reported("tx.ser8_dcd_ps", "ps", "ser8 output duty error"),
    Reported("tx.ser8_edge_ps", "ps", "ser8 output edges"),
    Reported("tx.ser_mux_settle_frac", "", "ser_mux settling, share of its half period"),
    Reported("tx.ck1_duty_pct", "%", "tx_clkbuf duty cycle"),
    Reported("tx.ck1_edge_ps", "ps", "tx_clkbuf edges"),
    Reported("des.errors", "", "deserialiser errors on PRBS7"),
    Reported("des.bits_compared", "", "deserialiser bits compared"),
    Reported("clkamp.duty_pct", "%", "clk_amp duty cycle"),
    Reported("clkamp.delay_ps", "ps", "clk_amp delay"),
    Reported("clkamp_dcd.duty_pct", "%", "clk_amp duty cycle under mismatch", 20),
]

# The architecture's block budgets, design targets quoted beside the table
BUDGETS = [
    ("slicer.raw_offset_mv", "slicer raw offset, sigma of 20 mismatch seeds", "σ ≤ 10 mV"),
    ("slicer.lsb_mv", "trim DAC step", "≤ 2 mV"),
    ("delay.range_ps", "delay line range", "≥ 900 ps at ff"),
    ("delay.max_step_ps", "delay line largest step", "≤ 20 ps at ss"),
    ("delay.dcd_added_ps", "duty error added by dline", "≤ 5 ps"),
    ("delay.phase_skew_ps", "skew between clk_s and clk_sb", "≤ 5 ps"),
    ("tx.swing_mvppd", "settled swing at the far pads", "190 mVppd at 1.71 V"),
    ("tx.ser8_dcd_ps", "ser8 output duty error", "≤ 10 ps"),
    ("tx.ser8_edge_ps", "ser8 output edges", "≤ 120 ps"),
    ("tx.ser_mux_settle_frac", "ser_mux settling", "< 0.6 at ss"),
    ("tx.ck1_duty_pct", "tx_clkbuf duty cycle", "50 ± 0.5 %"),
    ("tx.ck1_edge_ps", "tx_clkbuf edges", "≤ 80 ps"),
    ("clkamp.duty_pct", "clk_amp duty cycle", "50 ± 1.5 %"),
    ("clkamp.delay_ps", "clk_amp delay", "≤ 250 ps"),
    ("clkamp_dcd.duty_pct", "clk_amp duty cycle under mismatch", "50 ± 1.5 %"),
]


# --------------------------------------------------------------------------------------------
# Reading the configurations


def load(path: pathlib.Path) -> dict:
    try:
        return tomllib.loads((ROOT / path).read_text())
    except OSError as e:
        raise CrossingError(f"{path}: cannot be read ({e.strerror or e})") from e
    except tomllib.TOMLDecodeError as e:
        raise CrossingError(f"{path}: not TOML: {e}") from e


def bench_of(row: dict) -> str:
    figure = row.get("figure")
    if not isinstance(figure, str) or "." not in figure or "name" not in row:
        raise CrossingError(f"row {row.get('name')!r}: figure {figure!r} is not BENCH.NAME")
    return figure.split(".")[0]


def block_rows(limits: dict, project: dict) -> list[dict]:
    """The locked and project rows that the block benches print, in file order."""
    return [row for row in limits.get("spec", []) + project.get("spec", [])
            if bench_of(row) in BENCHES]


def reported_rows() -> list[dict]:
    out = []
    for item in REPORTED:
        row = {"name": item.figure.replace(".", "_"), "figure": item.figure, "stretch": True,
               "about": f"{item.about}, reported (block bench)"}
        if item.unit:
            row["unit"] = item.unit
        if item.samples:
            row["samples"] = item.samples
        out.append(row)
    return out


# --------------------------------------------------------------------------------------------
# The generated configuration


def at_words(at: tuple) -> str:
    return ", ".join(f"{key} = {value:g}" for key, value in at)


def crossing_corners(limits: dict) -> list[dict]:
    """The locked corners as they stand, then one corner for each process crossing."""
    locked = {c["name"]: c for c in limits.get("corner", [])}
    out = list(locked.values())
    for crossing in CROSSINGS:
        if crossing.corner not in locked:
            raise CrossingError(f"crossing {crossing.name}: no locked corner {crossing.corner}")
        if crossing.passives:
            corner = dict(locked[crossing.corner])
            corner.update(name=crossing.name, res=crossing.passives, cap=crossing.passives)
            out.append(corner)
    return out


def held(crossing: Crossing, config: dict) -> tuple[str, dict]:
    """The corner and at of a crossing's rows in a generated configuration."""
    found = {(tuple(r.get("corners", [])), tuple(sorted(r.get("at", {}).items())))
             for r in config.get("spec", []) if r.get("name", "").endswith("_" + crossing.name)}
    if len(found) != 1:
        raise CrossingError(f"crossing {crossing.name}: {len(found)} kinds of row, not one")
    corners, at = found.pop()
    if len(corners) != 1:
        raise CrossingError(f"crossing {crossing.name}: rows at {list(corners)}, not one corner")
    return corners[0], dict(at)


def point(crossing: Crossing, config: dict) -> tuple[float, float, str]:
    """Supply, temperature and passives at which a crossing's rows run."""
    name, at = held(crossing, config)
    found = [c for c in config.get("corner", []) if c.get("name") == name]
    if not found:
        raise CrossingError(f"crossing {crossing.name}: no corner {name}")
    corner = found[0]
    passives = corner.get("res", "typical")
    return at.get("vdd", corner["vdd"]), at.get("temp", corner["temp"]), passives


def crossed_row(row: dict, crossing: Crossing) -> dict:
    """A row copied with its bounds untouched, held at one crossing."""
    out = dict(row)
    out.pop("at", None)
    out["name"] = f"{row['name']}_{crossing.name}"
    out["corners"] = [crossing.name if crossing.passives else crossing.corner]
    if crossing.at:
        out["at"] = dict(crossing.at)
    out["reason"] = f"the row {row['name']} at the crossing {crossing.name}, {crossing.about}"
    out["about"] = f"{row.get('about', row['name'])}; at {crossing.about}"
    return out


def configuration(limits: dict, project: dict) -> dict:
    """The crossings' configuration: every block bench row at every crossing."""
    benches = [b for b in project.get("bench", []) if b.get("name") in BENCHES]
    benches += [b for b in OWN_BENCHES if b["name"] not in {x["name"] for x in benches}]
    missing = sorted(set(BENCHES) - {b["name"] for b in benches})
    if missing:
        raise CrossingError(f"{PROJECT}: no bench {', '.join(missing)}")
    if "library" not in project:
        raise CrossingError(f"{PROJECT}: no [library]")
    rows = block_rows(limits, project) + reported_rows()
    return {
        "kind": limits["kind"],
        "kit": limits["kit"],
        "models": limits.get("models", {}),
        "corner": crossing_corners(limits),
        "library": project["library"],
        "cell": project.get("cell", []),
        "bench": benches,
        "spec": [crossed_row(row, c) for c in CROSSINGS for row in rows],
    }


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CrossingError(f"{value!r} has no TOML form here")
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{k} = {toml_value(v)}" for k, v in value.items()) + "}"
    raise CrossingError(f"{value!r} has no TOML form here")


def toml_text(config: dict) -> str:
    """Tables and arrays of tables, each value written back as it was read."""
    lines = ["# " + "=" * 92, "# crossings.toml: block bench rows at crossed corners",
             "# " + "=" * 92]
    tables = []
    for key, value in config.items():
        if isinstance(value, dict):
            tables.append(("[" + key + "]", value))
        elif isinstance(value, list) and value and all(isinstance(v, dict) for v in value):
            tables += [("[[" + key + "]]", v) for v in value]
        elif not (isinstance(value, list) and not value):
            lines.append(f"{key} = {toml_value(value)}")
    for header, table in tables:
        lines += ["", header] + [f"{k} = {toml_value(v)}" for k, v in table.items()]
    return "\n".join(lines) + "\n"


def write_config(path: pathlib.Path = CONFIG) -> pathlib.Path:
    text = toml_text(configuration(load(LIMITS), load(PROJECT)))
    target = ROOT / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no").splitlines()
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    (ROOT / STARTED).write_text(f"commit = {commit}\nchanged = {len(changed)}\n"
                                f"started = {started}\nconfig = {digest(text)}\n")
    return target


def digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()


def git(*args: str) -> str:
    proc = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if proc.returncode:
        raise CrossingError(f"git {' '.join(args)}: {proc.stderr.strip()}")
    return proc.stdout.strip()


# --------------------------------------------------------------------------------------------
# The document


TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def table_lines(text: str, what: str) -> list[str]:
    """Signoff's spec/table.md as it stands, once its header and rule are found."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise CrossingError(f"{what}: no table")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if header != TABLE_HEADER:
        raise CrossingError(f"{what}: header {header!r}, not {TABLE_HEADER!r}")
    if set(lines[1].replace("|", "").replace(" ", "")) - set("-:"):
        raise CrossingError(f"{what}: no rule under the header")
    for n, line in enumerate(lines[2:], start=3):
        if not line.startswith("|") or line.count("|") != len(TABLE_HEADER) + 1:
            raise CrossingError(f"{what} line {n}: not a row of {len(TABLE_HEADER)} cells")
    return lines


def read_fields(text: str, what: str) -> dict[str, str]:
    out = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        key, sep, value = line.partition(" = ")
        if not sep:
            raise CrossingError(f"{what}: not `key = value`: {line!r}")
        out[key.strip()] = value.strip()
    for key in ("commit", "changed", "started", "config"):
        if key not in out:
            raise CrossingError(f"{what}: no {key}")
    return out


def read_report(text: str, what: str) -> dict:
    try:
        data = json.loads(text)
    except json.JSONDecodeError as e:
        raise CrossingError(f"{what}: not JSON: {e}") from e
    if not isinstance(data, dict) or not isinstance(data.get("verdict"), str):
        raise CrossingError(f"{what}: no verdict")
    return data


def read(path: pathlib.Path) -> str:
    try:
        return path.read_text()
    except OSError as e:
        raise CrossingError(f"{path}: cannot be read ({e.strerror or e})") from e


def not_passed(report: dict) -> list[str]:
    """The items of the run that signoff did not pass, in its own words."""
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise CrossingError("report.json: no checks")
    lines = []
    for check, body in checks.items():
        if not isinstance(body, dict) or not isinstance(body.get("items", []), list):
            raise CrossingError(f"report.json: check {check} is not read")
        for item in body.get("items", []):
            if not isinstance(item, dict) or "status" not in item:
                raise CrossingError(f"report.json: an item of {check} has no status")
            if item["status"] != "pass":
                text = str(item.get("text", "")).replace("|", "/")
                lines.append(f"| {check} | {item.get('name', '')} | {item['status']} | {text} |")
    return lines


@dataclass
class Other:
    command: str
    commit: str
    about: str
    finished: str
    table: list[str]


def document(table: list[str], report: dict, started: dict[str, str], finished: str,
             config: dict, others: list[Other] = (),
             generator: str = "python3 -m boathook.crossings document") -> str:
    point_lines = ["| Crossing | Transistors | vdd (V) | Temperature (°C) | res and cap | "
                   "Held as |", "|---|---|---|---|---|---|"]
    for c in CROSSINGS:
        vdd, temp, passives = point(c, config)
        corner, at = held(c, config)
        where = f"corner {corner}" + (f", at {at_words(tuple(at.items()))}" if at else "")
        point_lines.append(f"| {c.name} | {c.corner} | {vdd:g} | {temp:g} | {passives} | "
                           f"{where} |")
    tree = "" if started["changed"] == "0" else \
        f", with {started['changed']} tracked files changed"
    run_lines = ["| Run | Command | Commit | Started | Finished | Verdict |",
                 "|---|---|---|---|---|---|",
                 f"| crossings | `{COMMAND}`, which runs `signoff run {CONFIG} -j {CORES}` | "
                 f"{started['commit']}{tree} | {started['started']} | {finished} | "
                 f"{report['verdict']} |"]
    for k, other in enumerate(others, start=1):
        run_lines.append(f"| other {k} | `{other.command}` | {other.commit} | | {other.finished} "
                         "| none (`signoff sim`) |")
    failed = not_passed(report)
    failed_lines = ["| Check | Item | Status | Signoff's text |", "|---|---|---|---|", *failed] \
        if failed else ["Every item of the run passed."]
    budget_lines = ["| Figure | Row | Budget |", "|---|---|---|"]
    budget_lines += [f"| {figure} | {row} | {budget} |" for figure, row, budget in BUDGETS]

    sections = [
        ("Crossings", [
            "The crossings are listed below. A crossing of supply and temperature holds each row "
            "at a locked corner with the row's own `at`. Res and cap cannot be moved that way, so "
            "a crossing of them is a corner of the generated configuration.", "",
            *point_lines]),
        ("Runs", [
            "The figures come from the runs below, made in the project's root.", "",
            *run_lines]),
        ("Rows", [
            "Every row of the sign-off configuration that a block bench prints is copied with its "
            "bounds as they stand and held at each crossing. Figures with no row are added with "
            "no bound, so they are only reported. Signoff's own table of the crossings run is "
            "quoted below as it stands.", "",
            *table]),
        ("Items not passed", [
            "The items of the crossings run that signoff did not pass are listed below in its "
            "own words.", "",
            *failed_lines]),
    ]
    for k, other in enumerate(others, start=1):
        sections.append((f"Other run {k}", [
            f"{other.about} The table below is signoff's own, left by `{other.command}` at "
            f"{other.commit}. It holds the rows of the sign-off configuration for the benches "
            "named, at the point given, and is quoted as it stands.", "",
            *other.table]))
    sections.append(("Block budgets", [
        "The block budgets of the architecture (Architecture, Blocks) are design targets, not "
        "rows. They are listed below for the figures of the tables above that they concern, "
        "and nothing compares the two.", "",
        *budget_lines]))

    lines = [
        f"<!-- crossed_corners.md: generated by `{generator}`; do not edit -->",
        "# Block benches at crossed corners", "",
        "The locked corners pair slow transistors with a hot die, a low supply and high res and "
        "cap, and fast transistors with a cold die, a high supply and low res and cap. The "
        "crossings below also lie inside the specified range. There the rows of the block "
        "benches are judged by signoff on a configuration that `make crossings` generates, "
        "outside CI.", ""]
    for number, (title, body) in enumerate(sections, start=1):
        lines += [f"## {number}. {title}", "", *body, ""]
    return "\n".join(lines)


def stamp(path: pathlib.Path) -> str:
    """When a file of a run was written."""
    return datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime(
        "%Y-%m-%d %H:%M UTC")


def write_document(others: list[tuple[str, str, str, str]] = (), run: pathlib.Path = RUN,
                   out: pathlib.Path = DOC) -> str:
    """The document from the crossings run and any other runs (folder, command, commit, about)."""
    table = table_lines(read(ROOT / run / "spec" / "table.md"), f"{run}/spec/table.md")
    report_path = ROOT / run / "report.json"
    report = read_report(read(report_path), str(report_path))
    started = read_fields(read(ROOT / STARTED), str(STARTED))
    finished = stamp(report_path)
    extra = []
    for folder, command, commit, about in others:
        path = ROOT / folder / "spec" / "table.md"
        extra.append(Other(command, commit, about, stamp(path), table_lines(read(path), str(path))))
    config_text = read(ROOT / CONFIG)
    if digest(config_text) != started["config"]:
        raise CrossingError(f"{CONFIG} has been written again since the run")
    try:
        config = tomllib.loads(config_text)
    except tomllib.TOMLDecodeError as e:
        raise CrossingError(f"{CONFIG}: not TOML: {e}") from e
    generator = "python3 -m boathook.crossings document" + "".join(
        f" --other {folder} ..." for folder, *_ in others)
    text = document(table, report, started, finished, config, extra, generator)
    (ROOT / out).write_text(text)
    return text


# --------------------------------------------------------------------------------------------
# Command line


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m boathook.crossings")
    sub = parser.add_subparsers(dest="step", required=True)
    sub.add_parser("config", help=f"write {CONFIG}")
    doc = sub.add_parser("document", help=f"write {DOC} from the run in {RUN}")
    doc.add_argument("--other", nargs=4, action="append", default=[],
                     metavar=("FOLDER", "COMMAND", "COMMIT", "ABOUT"),
                     help="another run's folder, the command and commit that made it, and a "
                          "sentence on what it covers")
    args = parser.parse_args(argv)
    try:
        if args.step == "config":
            print(f"crossings: wrote {write_config().relative_to(ROOT)}")
        else:
            write_document(args.other)
            print(f"crossings: wrote {DOC}")
    except CrossingError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
