# ============================================================================================
# budget.py: worst-case eye budget from the last model run
# ============================================================================================

from __future__ import annotations

import argparse
import json
import math
import pathlib
import sys

import numpy as np

from boathook import cascade, model

VDD_MIN, VDD_MAX = 1.71, 1.89       # the specified supply range
SUPPLY_NOISE_MV = 30.0              # peak, on the clock path's supply (assumed)
RETRAIN_PS = 40.0                   # margin loss at which the retraining trigger acts
APERTURE_PS = 30.0                  # the slicer's aperture window, allowance (not measured)


class BudgetError(Exception):
    """A model run that cannot be read."""


def find_run(build: pathlib.Path, corner: str) -> pathlib.Path:
    """The newest model.json under build/CORNER."""
    folder = build / corner
    runs = sorted(folder.rglob("model.json"), key=lambda p: p.stat().st_mtime) \
        if folder.is_dir() else []
    if not runs:
        raise BudgetError(f"no model.json under {folder}: run `make model CORNER={corner}` first")
    return runs[-1]


def load_run(path: pathlib.Path) -> tuple[dict, model.Link]:
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise BudgetError(f"{path}: not readable as JSON: {e}") from e
    if not isinstance(data, dict) or "snapshot" not in data:
        raise BudgetError(f"{path}: no snapshot in the model.json")
    try:
        link = model.Link.from_snapshot(data["snapshot"])
    except model.ModelError as e:
        raise BudgetError(f"{path}: {e}") from e
    return data, link


def route_link(data: dict, link: model.Link, route_mm: float, path: pathlib.Path) -> model.Link:
    """The link at a route length: the transistor pulse at 5 mm, else the cascade's."""
    if route_mm == model.ROUTE_MM:
        return link
    if "cascade" not in data:
        raise BudgetError(f"{path}: no cascade data for other route lengths")
    try:
        parts = cascade.Parts.from_json(data["cascade"])
        p, x = cascade.pulses(parts, route_mm, link.ui_ps, link.dt_ps, len(link.p_mv))
    except cascade.CascadeError as e:
        raise BudgetError(f"{path}: {e}") from e
    return link.with_pulses(p, x, link.dt_ps)


def span_ps(phases: np.ndarray, h: np.ndarray) -> float:
    _, _, left, right = model.open_span(phases, h)
    return right - left


def heading(label: str, unit: str) -> str:
    return f"  {label:<62}{unit:>9}"


def row(label: str, value: float, form: str = "{:9.1f}") -> str:
    return f"    {label:<60}" + form.format(value)


def error_rate_line(link: model.Link, result: model.Pda, route_mm: float, data: dict) -> str:
    """The estimate at the trained instants, or why there is none."""
    instants = model.trained_instants(data, link)
    if instants is None:
        return ("  error rate (estimate): none, because this run trained no code (the model bench "
                "alone); the lane prints it at each slicer's trained instant")
    if route_mm != model.ROUTE_MM:
        return (f"  error rate (estimate): none at {route_mm:g} mm, because the codes were trained "
                f"on the {model.ROUTE_MM} mm lane")
    return "  " + model.error_rate_line(link, result, model.error_rates(link, result, instants))


def report(link: model.Link, route_mm: float, corner: str, path: pathlib.Path,
           data: dict) -> list[str]:
    result = model.pda(link)
    ui = link.ui_ps
    t = result.best_phase_ps
    terms = model.worst_instant(link, result, t)
    bare = model.pda(link, jitter_ps=0.0, dcd_mismatch_ps=0.0)
    jittered = model.pda(link, dcd_mismatch_ps=0.0)
    w0 = span_ps(bare.phases_ps, bare.h_e_mv)
    w1 = span_ps(jittered.phases_ps, jittered.h_e_mv)
    w2 = result.width_ui * ui
    steps = np.diff(link.delay_ps)
    quantisation = float(np.max(np.abs(steps))) / 2
    left = w2 - quantisation - APERTURE_PS
    settled = 2 * float(np.sum(link.p_mv)) * link.dt_ps / ui

    source = ("the transistor pulse bench at 5 mm" if route_mm == model.ROUTE_MM else
              f"the cascade of tx_drv's source, the {route_mm:g} mm ladder and the receive load")
    lines = [
        f"boathook-lane worst-case eye at {route_mm:g} mm, corner {corner} (model)",
        f"  from {path}",
        f"  pulses from {source}",
        "",
        heading("voltage, differential at the slicer inputs", "mV"),
        row(f"cursor at the worst instant ({terms.t_ps:.0f} ps), 2 p", terms.cursor),
        row("ISI, 2 sum |p| at the other cursors", -terms.isi),
        row(f"crosstalk, 2 sum |x| at its worst (aggressor {terms.xtalk_shift_ps:.0f} ps late)",
            -terms.xtalk),
        row(f"trimmed offset, 2 x {result.offset_mv:g} mV", -terms.offset),
        row(f"slicer sensitivity, 2 x {link.sensitivity_mv:g} mV", -terms.sensitivity),
        row("eye height left (pda_height)", result.height_mv),
        row("settled swing, for reference", settled),
        row("crosstalk with the aggressor's edges aligned, for reference", terms.xtalk_aligned),
        "",
        heading("timing", "ps"),
        row("UI", ui),
        row("ISI and crosstalk closure, offset and sensitivity taken", -(ui - w0)),
        row(f"{result.jitter_ps:g} ps peak jitter, both sides", -(w0 - w1)),
        row(f"DCD between the slicers ({result.dcd_ps:.1f} ps, +-{result.dcd_mismatch_ps:g} ps "
            f"mismatch)", -(w1 - w2)),
        row(f"eye width (pda_width, {result.width_ui:.3f} UI)", w2),
        row("dline quantisation, half the largest step", -quantisation),
        row("slicer aperture window (allowance, not measured)", -APERTURE_PS),
        row("width left", left),
        "",
    ]

    # clock path drift and supply jitter, outside pda_width
    sensitivity = abs(link.clock["supply_ps_per_v"])
    excursion = max(link.vdd - VDD_MIN, VDD_MAX - link.vdd)
    drift = sensitivity * excursion
    jitter = sensitivity * SUPPLY_NOISE_MV * 1e-3
    between = min(drift, RETRAIN_PS)
    lines += [
        heading("clock path from the trained point (outside pda_width)", "ps"),
        f"    supply sensitivity of dline and rx_clkbuf: {sensitivity:.0f} ps/V",
        row(f"drift, supply {link.vdd:.2f} V to {VDD_MIN}..{VDD_MAX} V "
            f"({excursion * 1e3:.0f} mV)", drift),
        "    drift, temperature: not measured (the snapshot has no temperature term)",
        row(f"supply-induced jitter, {SUPPLY_NOISE_MV:g} mV peak supply noise (assumed)", jitter),
        row(f"drift allowed between retrains (trigger at {RETRAIN_PS:g} ps)", between),
        row("retrains over the whole supply excursion",
            float(max(0, math.ceil(drift / RETRAIN_PS) - 1)), "{:9.0f}"),
        row("margin each side: width left / 2, less both", left / 2 - between - jitter),
        "",
        error_rate_line(link, result, route_mm, data),
    ]
    figures = data.get("figures", {})
    if route_mm != model.ROUTE_MM and "cascade_5mm_err_pct" in figures:
        lines.append(f"  the cascade differs from the transistor pulse at 5 mm by "
                     f"{figures['cascade_5mm_err_pct']:.1f} % (peak or ISI)")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m boathook.budget")
    parser.add_argument("--route-mm", type=float, default=model.ROUTE_MM)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=pathlib.Path, default=pathlib.Path("build/model"))
    args = parser.parse_args(argv)
    try:
        if not args.route_mm > 0:
            raise BudgetError(f"route length must be > 0 mm, not {args.route_mm}")
        path = find_run(args.build, args.corner)
        data, link = load_run(path)
        lines = report(route_link(data, link, args.route_mm, path), args.route_mm, link.corner,
                       path, data)
    except (BudgetError, model.ModelError, cascade.CascadeError) as e:
        print(f"budget: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
