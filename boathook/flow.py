# ============================================================================================
# flow.py: lane_logic through the stock ORFS flow, judged per corner
# ============================================================================================

from __future__ import annotations

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
JUDGE = FLOW_DIR / "judge.tcl"
CORNERS = ("slow", "fast")
JUDGE_TIMEOUT_S = 900

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """The flow, its judge or one of their reports failed."""


# --------------------------------------------------------------------------------------------
# Parsers
# --------------------------------------------------------------------------------------------
def section(text: str, name: str) -> list[str]:
    """Lines between '--- NAME' and '--- end NAME' in a judge log."""
    match = re.search(rf"^--- {name}\n(.*?)^--- end {name}$", text, re.S | re.M)
    if match is None:
        raise FlowError(f"judge log: no '{name}' section")
    return [line for line in match.group(1).splitlines() if line.strip()]


def parse_slack(text: str) -> tuple[float, float]:
    """Worst setup and hold slack (ns) from a judge log."""
    found = {}
    for line in section(text, "slack"):
        match = re.fullmatch(rf"\s*worst slack (max|min) ({NUMBER})\s*", line)
        if match is None:
            raise FlowError(f"judge log: unparsed slack line '{line}'")
        found[match.group(1)] = float(match.group(2))
    if set(found) != {"max", "min"}:
        raise FlowError(f"judge log: slack for {sorted(found)} only")
    return found["max"], found["min"]


def parse_check_setup(text: str) -> list[str]:
    """What check_setup found wrong with the constraints; empty when they are whole."""
    return section(text, "check_setup")


def worst(results: dict[str, tuple[float, float]]) -> tuple[float, float]:
    """Worst setup and worst hold slack over the corners' (setup, hold) pairs."""
    if not results:
        raise FlowError("no corner was judged")
    return (min(setup for setup, _ in results.values()),
            min(hold for _, hold in results.values()))


def parse_route_violations(text: str) -> int:
    """Violations left by detailed routing, from its log."""
    if "Complete detail routing" not in text:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("route log: no violation count")
    return int(counts[-1])


def parse_derate(text: str) -> float:
    """The design-wide derate (%) on cell and net delays, early and late, from an SDC."""
    factors: dict[tuple[str, str], float] = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        unknown = flags - {"-early", "-late", "-cell_delay", "-net_delay", "-cell_check",
                           "-data", "-clock", "-rise", "-fall"}
        if unknown or len(values) != 1 or len(words) != 1 + len(flags) + 1:
            raise FlowError(f"SDC: unparsed derate '{line.strip()}'")
        if flags & {"-cell_check", "-data", "-clock", "-rise", "-fall"}:
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in flags] or ["early", "late"]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        for side in sides:
            for kind in kinds:
                factors[(side, kind)] = float(values[0])
    missing = [f"{side} {kind}" for side in ("early", "late") for kind in ("cell", "net")
               if (side, kind) not in factors]
    if missing:
        raise FlowError(f"SDC: no derate on {', '.join(missing)} delays")
    margins = [(1.0 - factors[("early", kind)]) * 100.0 for kind in ("cell", "net")]
    margins += [(factors[("late", kind)] - 1.0) * 100.0 for kind in ("cell", "net")]
    return round(min(margins), 6)


# --------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------
def orfs_make(work: Path, targets: list[str], log: Path | None = None) -> str:
    """Make in the stock flow with this design, run from the work folder."""
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"] + targets
    proc = subprocess.run(command, cwd=work, capture_output=True, text=True)
    output = proc.stdout + proc.stderr
    if log is not None:
        log.write_text(output)
    if proc.returncode != 0:
        raise FlowError(f"ORFS make {' '.join(targets)} failed ({proc.returncode}):\n{output[-3000:]}")
    return output


def setting(work: Path, name: str) -> str:
    """One variable as the flow sees it."""
    output = orfs_make(work, [f"print-{name}"])
    match = re.search(rf"^{name}: (.*)$", output, re.M)
    if match is None or not match.group(1).strip():
        raise FlowError(f"ORFS: {name} is not set")
    return match.group(1).strip()


def judge(work: Path, results: Path, corner: str, library: str) -> tuple[float, float]:
    """Setup and hold slack of the routed design with one corner's Liberty."""
    env = dict(os.environ, LANE_RESULTS=str(results), LANE_LIB=library, LANE_FLOW=str(FLOW_DIR))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(JUDGE)]
    try:
        proc = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True,
                              timeout=JUDGE_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"judge at {corner}: timed out after {JUDGE_TIMEOUT_S} s") from error
    text = proc.stdout + proc.stderr
    (work / f"judge_{corner}.log").write_text(text)
    if proc.returncode != 0:
        raise FlowError(f"judge at {corner} failed ({proc.returncode}):\n{text[-3000:]}")
    issues = parse_check_setup(text)
    if issues:
        raise FlowError(f"judge at {corner}: check_setup found\n" + "\n".join(issues))
    return parse_slack(text)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=None)
    args = parser.parse_args(argv)

    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = work.resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "sky130hd" / "lane_logic" / "base"
    logs = work / "logs" / "sky130hd" / "lane_logic" / "base"

    try:
        if "FLOW_HOME" not in os.environ:
            raise FlowError("FLOW_HOME is not set")
        libraries = {corner: setting(work, f"{corner.upper()}_LIB_FILES") for corner in CORNERS}
        cores = setting(work, "NUM_CORES")

        # Flow
        start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
        orfs_make(work, [str(logs / "6_report.log"), str(results / "6_final.sdc")],
                  log=work / "make.log")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print(f"flow: wall {(time.monotonic() - start) / 60:.1f} min, CPU {cpu / 60:.1f} min "
              f"on NUM_CORES {cores}")

        # Routed layout, one corner at a time
        slack = {}
        for corner in CORNERS:
            slack[corner] = judge(work, results, corner, libraries[corner])
            print(f"{corner}: setup {slack[corner][0]:.4f} ns, hold {slack[corner][1]:.4f} ns "
                  f"({Path(libraries[corner]).name})")
        setup, hold = worst(slack)

        route_log = logs / "5_2_route.log"
        final_sdc = results / "6_final.sdc"
        for path in (route_log, final_sdc):
            if not path.is_file():
                raise FlowError(f"{path}: no such file")
        violations = parse_route_violations(route_log.read_text())
        derate = parse_derate(final_sdc.read_text())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    print(f"derate_pct = {derate:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
