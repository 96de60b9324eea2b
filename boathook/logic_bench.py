# ============================================================================================
# logic_bench.py: the logic's cases and its reset test
# ============================================================================================

from __future__ import annotations

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
SNAPSHOT = ROOT / "tests" / "cases" / "model_tt.json"
WORKDIR = ROOT / "build" / "logic"
CASE_TIMEOUT_S = 600
CHECK_LINE = re.compile(r"^ERROR: (\S+:\d+): (.*)$", re.M)     # Icarus's $error


class BenchError(Exception):
    """The logic bench could not build or run."""


def sources(rtl: Path = RTL) -> list[Path]:
    """RTL sources in compile order, from rtl/files.f."""
    listing = rtl / "files.f"
    if not listing.is_file():
        raise BenchError(f"{listing}: no such file")
    files = [rtl / line.strip() for line in listing.read_text().splitlines()
             if line.strip() and not line.strip().startswith(("#", "//"))]
    missing = [str(f) for f in files if not f.is_file()]
    if not files or missing:
        raise BenchError(f"{listing}: lists no sources or missing ones {missing}")
    return files


def build(workdir: Path, rtl: Path = RTL) -> Path:
    """Compile lane_logic with Icarus into workdir/lane_logic.vvp."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "timescale.f").write_text("+timescale+1ns/1ps\n")
    image = workdir / "lane_logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "lane_logic",
               "-f", str(workdir / "timescale.f")] + [str(f) for f in sources(rtl)]
    proc = subprocess.run(command, capture_output=True, text=True)
    (workdir / "iverilog.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed ({proc.returncode}): {(proc.stdout + proc.stderr)[-2000:]}")
    return image


def cocotb_env(extra: dict) -> dict:
    """Environment that loads cocotb into vvp."""
    import cocotb_tools.config as config
    import find_libpython

    env = dict(os.environ)
    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise BenchError("libpython not found: cocotb cannot start inside vvp")
    env.update({
        "PATH": env.get("PATH", "") + os.pathsep + str(config.libs_dir),
        "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path),
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": ";".join([libpython, config.pygpi_entry_point()]),
        "COCOTB_TOPLEVEL": "lane_logic",
        "COCOTB_TEST_MODULES": "boathook.logic_tb",
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_TRUST_INERTIAL_WRITES": "1",        # clocks driven from C, not Python
        "OPENBLAS_NUM_THREADS": "1",                # idle BLAS threads spin for small products
    })
    env.update(extra)
    return env


def fired_checks(log: str) -> list[str]:
    """The RTL's simulation checks that fired in a vvp log, each as 'file:line: message'."""
    return [f"{Path(m.group(1)).name}: {m.group(2)}" for m in CHECK_LINE.finditer(log)]


def run_case(image: Path, name: str, snapshot: Path, workdir: Path, seed: int = 1) -> dict:
    """Result of one case in its own vvp run, holding 'error' if it could not run."""
    import cocotb_tools.config as config

    folder = (workdir / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "result.json"
    if out.exists():
        out.unlink()
    env = cocotb_env({"BOATHOOK_CASE": name, "BOATHOOK_RESULT": str(out),
                      "BOATHOOK_SNAPSHOT": str(snapshot), "BOATHOOK_SEED": str(seed),
                      "COCOTB_RESULTS_FILE": str(folder / "results.xml")})
    command = ["vvp", "-m", str(config.lib_entry("vpi", "icarus")), str(image.resolve()), "-none"]
    try:
        proc = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                              timeout=CASE_TIMEOUT_S)
        log = proc.stdout + proc.stderr
    except subprocess.TimeoutExpired as e:
        log = f"{e.stdout or ''}{e.stderr or ''}"
        (folder / "vvp.log").write_text(str(log))
        return {"case": name, "error": f"vvp ran past {CASE_TIMEOUT_S} s"}
    (folder / "vvp.log").write_text(log)
    if not out.is_file():
        return {"case": name, "error": f"no result (vvp exited {proc.returncode}, see {folder}/vvp.log)"}
    result = json.loads(out.read_text())
    fired = fired_checks(log)
    if fired and "error" not in result:
        result["passed"] = False
        result["reason"] += f"; {len(fired)} simulation checks fired, first {fired[0]}"
    return result


def load_snapshot(path: Path) -> dict:
    """A snapshot file as a dict, or BenchError with the reason."""
    if not path.is_file():
        raise BenchError(f"{path}: no snapshot")
    try:
        snapshot = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise BenchError(f"{path}: not JSON: {e}") from None
    if not isinstance(snapshot, dict):
        raise BenchError(f"{path}: not a snapshot dict")
    return snapshot


def keep_snapshot(source: Path, generator: str, dest: Path = SNAPSHOT) -> dict:
    """Copy a block bench snapshot (or a model bench's model.json) to dest, naming its generator."""
    from boathook.model import Link

    if not generator or not generator.strip():
        raise BenchError("a kept snapshot must name the command that made it")
    data = load_snapshot(source)
    snapshot = data.get("snapshot", data)
    Link.from_snapshot(snapshot)
    if snapshot.get("corner") != "tt":
        raise BenchError(f"{source}: corner {snapshot.get('corner')!r}, the bench wants tt")
    kept = {"generator": generator.strip()}
    kept.update((k, v) for k, v in snapshot.items() if k != "generator")
    dest.write_text(json.dumps(kept) + "\n")
    return kept


def main() -> int:
    parser = argparse.ArgumentParser(description="The logic's bench: cases and reset test.")
    parser.add_argument("--snapshot", type=Path, default=SNAPSHOT)
    parser.add_argument("--workdir", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or WORKDIR / "bench"))
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--keep-snapshot", type=Path, metavar="JSON",
                        help="write the bench's snapshot from a block or model bench run and stop")
    parser.add_argument("--generator", help="the command that made the kept snapshot")
    args = parser.parse_args()

    if args.keep_snapshot:
        try:
            keep_snapshot(args.keep_snapshot, args.generator)
        except Exception as e:                                  # nothing kept on any doubt
            print(f"logic bench: snapshot not kept: {type(e).__name__}: {e}", file=sys.stderr)
            return 2
        print(f"kept {args.keep_snapshot} as {SNAPSHOT}")
        return 0

    from boathook import logic_tb

    try:
        snapshot = load_snapshot(args.snapshot)
        names = [c.name for c in logic_tb.cases(snapshot)]
        if args.case:
            unknown = sorted(set(args.case) - set(names))
            if unknown:
                raise BenchError(f"no case named {unknown}")
            names = [n for n in names if n in args.case]
        image = build(args.workdir)
    except (BenchError, logic_tb.EmulatorError, KeyError) as e:
        print(f"logic bench: cannot run: {e}", file=sys.stderr)
        return 2

    lines, failures, broken = [], [], []
    for name in names:
        result = run_case(image, name, args.snapshot.resolve(), args.workdir)
        if "error" in result:
            failures.append(name)
            broken.append(name)
            lines.append(f"case {name}: MISS, could not run: {result['error']}")
            continue
        verdict = "pass" if result["passed"] else "MISS"
        if not result["passed"]:
            failures.append(name)
        if "unknown" in result:
            lines.append(f"case {name}: MISS: {result['reason']}")
            continue
        lines.append(f"case {name}: {verdict}: trim {result['trim_e']}/{result['trim_o']}, "
                     f"delay {result['delay']}, slip {result['slip']}, "
                     f"run {result['run_first']}+{result['run_length']}, "
                     f"{result['cycles']} cycles; {result['reason']}")

    try:
        from boathook import reset_test
        unknown_bits = reset_test.reset_unknown_bits(args.workdir / "reset")
    except Exception as e:                                      # the reset test could not run
        print("\n".join(lines))
        print(f"logic bench: reset test cannot run: {type(e).__name__}: {e}", file=sys.stderr)
        return 2

    print(f"failures = {len(failures)}")
    print(f"cases = {len(names)}")
    print(f"reset_unknown_bits = {unknown_bits}")
    print("\n".join(lines))
    if failures:
        print("missed: " + ", ".join(failures))
    if broken:
        print(f"logic bench: cases that could not run: {', '.join(broken)}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
