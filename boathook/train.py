# ============================================================================================
# train.py: training on the link model, and its trace
# ============================================================================================

from __future__ import annotations

import argparse
import json
import math
import os
import sys
from pathlib import Path

from boathook import logic_bench

TRACE_NAME = "training_trace.txt"
RESULT_KEYS = ("trim_e", "trim_o", "delay", "run_first", "run_length", "trim_fail", "centre_fail",
               "align_fail", "cycles")


class TrainError(Exception):
    """Training failed on the model, or could not run."""


class TraceError(Exception):
    """A training trace that is missing or garbled."""


def train(snapshot: dict, workdir: Path, seed: int = 1) -> dict:
    """Codes the RTL keeps after training on the model at this snapshot, no offset added."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    if not isinstance(snapshot, dict):
        raise TrainError(f"a snapshot is a dict, not {type(snapshot).__name__}")
    try:
        from boathook.model import Link
        Link.from_snapshot(snapshot)
        snap_path = workdir / "snapshot.json"
        snap_path.write_text(json.dumps(snapshot))
        image = logic_bench.build(workdir)
    except Exception as e:                                      # model or RTL that cannot start
        raise TrainError(f"training cannot run: {type(e).__name__}: {e}") from e

    result = logic_bench.run_case(image, "train", snap_path, workdir, seed)
    if "error" in result:
        raise TrainError(f"training cannot run: {result['error']}")
    if "unknown" in result:
        raise TrainError(f"training failed: {result['reason']}")
    write_trace(workdir / TRACE_NAME, result, snapshot.get("corner", "?"), seed)
    failed = [k for k in ("trim_fail", "centre_fail", "align_fail") if result[k]]
    if failed or not result["done"]:
        raise TrainError(f"training failed: {', '.join(failed) or 'not done'} "
                         f"(trim {result['trim_e']}/{result['trim_o']}, delay {result['delay']}, "
                         f"trace in {workdir / TRACE_NAME})")
    return {k: result[k] for k in RESULT_KEYS}


# --------------------------------------------------------------------------------------------
# Trace


def write_trace(path: Path, result: dict, corner: str, seed: int):
    """Trim steps and errors against delay code, one record a line."""
    lines = [f"# training trace on the model at {corner}, seed {seed}"]
    for key in RESULT_KEYS + ("slip", "done"):
        lines.append(f"result {key} {int(result[key])}")
    for slicer in "eo":
        for step, (code, decisions, ones) in enumerate(result["trim_log"][slicer]):
            lines.append(f"trim {slicer} {step} {code} {decisions} {ones}")
    margins = result.get("margin_mv") or []
    for code, errors in result["delay_errors"]:
        margin = margins[code] if code < len(margins) and margins[code] is not None else math.nan
        lines.append(f"delay {code} {errors} {margin:.2f}")
    path.write_text("\n".join(lines) + "\n")


def read_trace(path: Path) -> dict:
    """A trace as {'result': {...}, 'trim': {'e': [...], 'o': [...]}, 'delay': [...]}."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace")
    trace = {"result": {}, "trim": {"e": [], "o": []}, "delay": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "result" and len(fields) == 3:
                trace["result"][fields[1]] = int(fields[2])
            elif fields[0] == "trim" and len(fields) == 6 and fields[1] in "eo":
                step, code, decisions, ones = (int(f) for f in fields[2:])
                if not (0 <= code < 64 and 0 <= ones <= decisions):
                    raise ValueError("code or count out of range")
                trace["trim"][fields[1]].append((step, code, decisions, ones))
            elif fields[0] == "delay" and len(fields) == 4:
                code, errors = int(fields[1]), int(fields[2])
                if not (0 <= code < 128 and errors >= 0):
                    raise ValueError("code or count out of range")
                trace["delay"].append((code, errors, float(fields[3])))
            else:
                raise ValueError("unknown record")
        except ValueError as e:
            raise TraceError(f"{path}:{number}: {e}: {line.strip()!r}") from None
    missing = [k for k in RESULT_KEYS if k not in trace["result"]]
    if missing:
        raise TraceError(f"{path}: no result for {missing}")
    if not trace["trim"]["e"] or not trace["trim"]["o"]:
        raise TraceError(f"{path}: no trim steps for a slicer")
    return trace


def plot_trace(trace: dict, out: Path, title: str):
    """Trim search of each slicer and errors against delay code, side by side."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.0), dpi=100,
                                      gridspec_kw={"width_ratios": [1, 2]})
    for slicer, colour in (("e", "tab:blue"), ("o", "tab:orange")):
        steps = trace["trim"][slicer]
        left.plot([s[0] for s in steps], [s[1] for s in steps], "o-", color=colour, ms=3,
                  label=f"slicer_{slicer} ({trace['result']['trim_' + slicer]})")
    left.set_xlabel("trim step")
    left.set_ylabel("trim code")
    left.set_ylim(-2, 65)
    left.legend(fontsize=7)
    left.grid(alpha=0.3)

    sweep = {}
    for code, errors, margin in trace["delay"]:
        sweep.setdefault(code, (errors, margin))
    codes = sorted(sweep)
    right.semilogy(codes, [sweep[c][0] + 1 for c in codes], ".-", ms=3, color="tab:red",
                   label="checker errors + 1 (256 words)")
    open_codes = [c for c in codes if math.isfinite(sweep[c][1]) and sweep[c][1] > 0]
    if open_codes:
        right.plot(open_codes, [1] * len(open_codes), "s", ms=2, color="tab:green",
                   label="open on the model")
    right.axvline(trace["result"]["delay"], color="k", lw=1,
                  label=f"kept code {trace['result']['delay']}")
    right.set_xlabel("delay code")
    right.set_xlim(0, 127)
    right.legend(fontsize=7, loc="center right", framealpha=0.9)
    right.grid(alpha=0.3)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    plt.close(fig)


def cpu_seconds() -> float:
    """CPU time of this process and its finished children."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def main() -> int:
    parser = argparse.ArgumentParser(description="Train the logic on the model at a snapshot.")
    parser.add_argument("snapshot", type=Path)
    parser.add_argument("--workdir", type=Path, default=logic_bench.WORKDIR / "train")
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    try:
        snapshot = logic_bench.load_snapshot(args.snapshot)
        started = cpu_seconds()
        result = train(snapshot, args.workdir, args.seed)
    except (logic_bench.BenchError, TrainError) as e:
        print(f"train: {e}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {int(value)}")
    print(f"train_cpu_s = {cpu_seconds() - started:.1f}")
    if args.plot:
        plot_trace(read_trace(args.workdir / TRACE_NAME), args.plot,
                   f"boathook-lane training on the model, {args.snapshot.name} "
                   f"(python3 -m boathook.train {args.snapshot})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
