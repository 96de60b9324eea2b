# ============================================================================================
# budget.py: worst-case eye and clock-path drift budget
# ============================================================================================

from __future__ import annotations

import argparse
import json
import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from boathook import blocks, cascade, model

SUPPLY_NOISE_MV = 30.0              # peak, on each die's supply (assumed)
APERTURE_PS = 30.0                  # the slicer's aperture window, allowance (not measured)
MONITOR_CODES = 3                   # the margin monitor's step after reset (register MARGIN)
SNAPSHOT_NAMES = ("lane.json", "model.json")

# the held lanes' margins on the transistors (lane_held, extracted slicer): the side that each
# point closes, slicer_e and slicer_o, in ps, at the tt codes held at (vdd, vdd_tx, temp), with
# the run that gave them. They stand beside a prediction only for the delay code they were
# measured at.
HELD_RECORDED = {(1.71, 1.71, 125.0): ("late", (60.0, 61.0), "lane_held in CI at 3b5c012"),
                 (1.89, 1.89, -40.0): ("early", (60.0, 60.0), "lane_held in CI at 3b5c012"),
                 (1.71, 1.89, -40.0): ("late", (-10.9, -10.7), "lane_held at 368daf6"),
                 (1.89, 1.71, -40.0): ("early", (26.3, 26.2), "lane_held at 85c9933")}
HELD_RECORD_CODE = 61


class BudgetError(Exception):
    """A model or lane run that cannot be read."""


def find_run(build: pathlib.Path, corner: str) -> pathlib.Path:
    """The newest model.json under build/CORNER."""
    folder = build / corner
    runs = sorted(folder.rglob("model.json"), key=lambda p: p.stat().st_mtime) \
        if folder.is_dir() else []
    if not runs:
        raise BudgetError(f"no model.json under {folder}: run `make model CORNER={corner}` first")
    return runs[-1]


def named_run(path: pathlib.Path) -> pathlib.Path:
    """A snapshot file, or the one lane.json (else model.json) under a run folder."""
    if path.is_file():
        return path
    if not path.is_dir():
        raise BudgetError(f"{path}: no such file or folder")
    for name in SNAPSHOT_NAMES:
        found = sorted(path.rglob(name))
        if len(found) > 1:
            raise BudgetError(f"{len(found)} {name} files under {path}: name one of them "
                              f"({', '.join(str(f) for f in found)})")
        if found:
            return found[0]
    raise BudgetError(f"no lane.json or model.json under {path}")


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
    bare = model.pda(link, jitter_ps=0.0, dcd_mismatch_ps=0.0, skew_mismatch_ps=0.0)
    jittered = model.pda(link, dcd_mismatch_ps=0.0, skew_mismatch_ps=0.0)
    duty = model.pda(link, skew_mismatch_ps=0.0)
    w0 = span_ps(bare.phases_ps, bare.h_e_mv)
    w1 = span_ps(jittered.phases_ps, jittered.h_e_mv)
    wd = duty.width_ui * ui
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
            f"clk_amp mismatch)", -(w1 - wd)),
        row(f"delay chains' spacing (+-{result.skew_mismatch_ps:g} ps mismatch)", -(wd - w2)),
        row(f"eye width (pda_width, {result.width_ui:.3f} UI)", w2),
        row("dline quantisation, half the largest step", -quantisation),
        row("slicer aperture window (allowance, not measured)", -APERTURE_PS),
        row("width left", left),
        "",
    ]

    # clock path drift and supply jitter, outside pda_width
    lines += clock_path_lines(link, data, result)
    lines += [
        error_rate_line(link, result, route_mm, data),
    ]
    figures = data.get("figures", {})
    if route_mm != model.ROUTE_MM and "cascade_5mm_err_pct" in figures:
        lines.append(f"  the cascade differs from the transistor pulse at 5 mm by "
                     f"{figures['cascade_5mm_err_pct']:.1f} % (peak or ISI)")
    return lines


# --------------------------------------------------------------------------------------------
# Drift of the sampling instants


DRIFT_KEYS = ("vdd", "temp", "clk_amp_e_ps", "clk_amp_o_ps", "dline_e_ps", "dline_o_ps",
              "aperture_ps")
SER8_KEYS = ("vdd_tx", "temp", "lat_q_ps")
SLICERS = ("e", "o")


@dataclass
class PointDrift:
    """One far point's move of each slicer's sampling instant against the data (ps, later > 0)."""
    vdd: float                              # the receiving die's supply
    vdd_tx: float                           # the transmitting die's
    temp: float
    axis: str                               # "supply" (the trained temperature) or "corner"
    shift: dict[str, float]
    parts: dict[str, dict[str, float]]      # slicer: clk_amp, dline, aperture, data


def point_label(vdd: float, vdd_tx: float, temp: float) -> str:
    return f"RX {vdd:g} V, TX {vdd_tx:g} V, {temp:g} C"


def same(a: float, b: float) -> bool:
    return abs(a - b) < blocks.POINT_TOLERANCE


def record_rows(rows, keys: tuple[str, ...], what: str) -> list[dict[str, float]]:
    """A list of records, each with a finite number under every key."""
    if not isinstance(rows, list):
        raise BudgetError(f"the drift record has no list of {what}")
    out = []
    for n, point in enumerate(rows):
        if not isinstance(point, dict):
            raise BudgetError(f"{what} {n} is not a record")
        row = {}
        for key in keys:
            value = point.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise BudgetError(f"{what} {n} has no finite {key}: {value!r}")
            row[key] = float(value)
        out.append(row)
    if len(out) < 2:
        raise BudgetError(f"the drift record holds no far {what}")
    return out


def check_points(found: list[tuple[float, float]], supply: float, temp: float, what: str) -> None:
    """The far points of one die's runs against the range's, from its trained point."""
    try:
        expected = blocks.far_points(supply, temp)
    except blocks.BlockError as e:
        raise BudgetError(f"the drift record's trained point: {e}") from e
    for v, t in expected:
        if not any(same(v, fv) and same(t, ft) for fv, ft in found):
            raise BudgetError(f"the drift record's {what} lack the range's end at {v:g} V, "
                              f"{t:g} C")
    if len(found) != len(expected):
        raise BudgetError(f"the drift record holds {len(found)} far {what}, the range "
                          f"has {len(expected)}")


def drift_points(drift) -> list[PointDrift]:
    """Each pair of the dies' points at one temperature, each slicer's shift split into parts."""
    # The receiving die's runs give clk_amp, dline and the aperture at (vdd, temp), the
    # transmitting die's ser8's launch delay at (vdd_tx, temp). The clock pair's and the data
    # pair's tx_drv, pads and channel are alike and cancel.
    if not isinstance(drift, dict):
        raise BudgetError("the drift record is not a record")
    rows = record_rows(drift.get("points"), DRIFT_KEYS, "drift point")
    for n, row in enumerate(rows):
        for key in DRIFT_KEYS[2:6]:
            if row[key] <= 0:
                raise BudgetError(f"drift point {n}: {key} is {row[key]:g} ps")
    vdd_tx = drift.get("vdd_tx")
    if isinstance(vdd_tx, bool) or not isinstance(vdd_tx, (int, float)) \
            or not math.isfinite(vdd_tx):
        raise BudgetError(f"the drift record has no vdd_tx, the transmitting die's supply: "
                          f"{vdd_tx!r}")
    launches = record_rows(drift.get("ser8"), SER8_KEYS, "ser8 point")
    for n, row in enumerate(launches):
        if row["lat_q_ps"] <= 0:
            raise BudgetError(f"ser8 point {n}: lat_q_ps is {row['lat_q_ps']:g} ps")

    base, base_tx = rows[0], launches[0]
    if not same(base_tx["vdd_tx"], vdd_tx) or not same(base_tx["temp"], base["temp"]):
        raise BudgetError(f"ser8's runs start at {base_tx['vdd_tx']:g} V, {base_tx['temp']:g} C, "
                          f"not at the trained {vdd_tx:g} V, {base['temp']:g} C")
    check_points([(r["vdd"], r["temp"]) for r in rows[1:]], base["vdd"], base["temp"],
                 "drift points")
    check_points([(r["vdd_tx"], r["temp"]) for r in launches[1:]], vdd_tx, base["temp"],
                 "ser8 points")

    out = []
    for n, row in enumerate(rows):
        for k, launch in enumerate(launches):
            if (n == 0 and k == 0) or not same(row["temp"], launch["temp"]):
                continue
            axis = "supply" if same(row["temp"], base["temp"]) else "corner"
            shift, parts = {}, {}
            for s in SLICERS:
                part = {"clk_amp": row[f"clk_amp_{s}_ps"] - base[f"clk_amp_{s}_ps"],
                        "dline": row[f"dline_{s}_ps"] - base[f"dline_{s}_ps"],
                        "aperture": row["aperture_ps"] - base["aperture_ps"],
                        "data": -(launch["lat_q_ps"] - base_tx["lat_q_ps"])}
                parts[s] = part
                shift[s] = sum(part.values())
            out.append(PointDrift(row["vdd"], launch["vdd_tx"], row["temp"], axis, shift, parts))
    return out


def worst_drift(points: list[PointDrift], slicer: str, later: bool, vdd: float, vdd_tx: float,
                temp: float) -> tuple[float, float, float, float]:
    """The largest move one way (ps, signed) over the range and the point (vdd, vdd_tx, temp)
    that gives it."""
    pick = max if later else min
    return pick([(0.0, vdd, vdd_tx, temp)] +
                [(p.shift[slicer], p.vdd, p.vdd_tx, p.temp) for p in points], key=lambda x: x[0])


def supply_slopes(points: list[PointDrift], slicer: str, vdd: float,
                  vdd_tx: float) -> dict[str, float]:
    """The steeper slope of a slicer's instant against the data on each die's supply alone, at
    the trained temperature (ps/V, magnitudes)."""
    slopes = {"rx": [abs(p.shift[slicer] / (p.vdd - vdd)) for p in points
                     if p.axis == "supply" and same(p.vdd_tx, vdd_tx) and not same(p.vdd, vdd)],
              "tx": [abs(p.shift[slicer] / (p.vdd_tx - vdd_tx)) for p in points
                     if p.axis == "supply" and same(p.vdd, vdd) and not same(p.vdd_tx, vdd_tx)]}
    for die, found in slopes.items():
        if not found:
            raise BudgetError(f"the drift record holds no supply end of the {die.upper()} die "
                              "alone")
    return {die: max(found) for die, found in slopes.items()}


def temperature_terms(points: list[PointDrift], vdd: float, vdd_tx: float,
                      temp: float) -> list[tuple]:
    """Each point off the trained temperature, less the same supplies at that temperature (ps)."""
    at_trained = {(round(p.vdd, 3), round(p.vdd_tx, 3)): p.shift for p in points
                  if p.axis == "supply"}
    at_trained[(round(vdd, 3), round(vdd_tx, 3))] = {s: 0.0 for s in SLICERS}
    out = []
    for p in points:
        key = (round(p.vdd, 3), round(p.vdd_tx, 3))
        if p.axis != "supply" and key in at_trained:
            out.append((p.vdd, p.vdd_tx, p.temp,
                        {s: p.shift[s] - at_trained[key][s] for s in SLICERS}))
    return out


def pda_margins(link: model.Link, result: model.Pda, instant_ps: float) -> dict[str, tuple]:
    """Each slicer's early and late margin (ps) on the peak-distortion eye at the even instant."""
    out = {}
    for s, h in (("e", result.h_e_mv), ("o", result.h_o_mv)):
        height, _, left, right = model.open_span(result.phases_ps, h)
        if height <= 0:
            raise BudgetError(f"the peak-distortion eye of slicer_{s} is closed")
        centre = 0.5 * (left + right)
        t = centre + (instant_ps - centre + link.ui_ps / 2) % link.ui_ps - link.ui_ps / 2
        out[s] = (t - left, right - t)
    return out


def monitor_spans(link: model.Link, code: int) -> tuple[float, float]:
    """The delay the margin monitor moves each way from a code (ps), early side first."""
    d = link.delay_ps
    lo, hi = max(0, code - MONITOR_CODES), min(len(d) - 1, code + MONITOR_CODES)
    return float(d[code] - d[lo]), float(d[hi] - d[code])


def trained_code(data: dict) -> dict | None:
    trained = data.get("trained")
    if trained is None:
        return None
    if not isinstance(trained, dict):
        raise BudgetError("the run's trained codes are not a record")
    for key in ("delay", "trim_e", "trim_o", "vdd", "temp"):
        value = trained.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BudgetError(f"the run's trained codes lack {key}")
    if not isinstance(trained["delay"], int) or not 0 <= trained["delay"] < model.DELAY_CODES:
        raise BudgetError(f"the trained delay code {trained['delay']!r} is not a code")
    return trained


def pair(values: dict | tuple, form: str = "{:.0f}") -> str:
    a, b = (values["e"], values["o"]) if isinstance(values, dict) else values
    return f"{form.format(a)}/{form.format(b)}"


def clock_path_lines(link: model.Link, data: dict, result: model.Pda) -> list[str]:
    """Drift, supply-induced jitter and the monitor, at the run's trained code."""
    title = heading("clock path from the trained point (outside pda_width)", "ps")
    trained = trained_code(data)
    if trained is None:
        return [title,
                "    no delay code was trained in this run (the model bench does not train), so",
                "    drift, supply-induced jitter and the monitor's margin are not computed here;",
                "    they come from a lane's snapshot: python3 -m boathook.budget --run LANE_RUN",
                ""]
    code = trained["delay"]
    vdd, temp = trained["vdd"], trained["temp"]
    instant = link.phase_ps("e", code)
    lines = [title,
             f"    trained at {vdd:g} V, {temp:g} C: delay code {code}, trim {trained['trim_e']}"
             f"/{trained['trim_o']}; instants {instant:.1f}/{link.phase_ps('o', code):.1f} ps "
             "after the bit's launch (slicer_e/slicer_o)"]
    if data.get("drift") is None:
        run = data.get("run", {})
        fig = data.get("figures", {})
        held_tx = f", TX {run['vdd_tx']:g} V" if "vdd_tx" in run else ""
        lines += [f"    a held lane: codes trained at {vdd:g} V, {temp:g} C and held at "
                  f"{run.get('vdd', float('nan')):g} V{held_tx}, "
                  f"{run.get('temp', float('nan')):g} C; the drift is the lane's at the training "
                  "point"]
        if all(f"margin_{s}_{side}_ps" in fig for s in SLICERS for side in ("early", "late")):
            lines.append("    measured there (transistors), early e/o "
                         + pair({s: fig[f"margin_{s}_early_ps"] for s in SLICERS})
                         + " ps, late e/o "
                         + pair({s: fig[f"margin_{s}_late_ps"] for s in SLICERS}) + " ps")
        return lines + [""]

    points = drift_points(data["drift"])
    base = data["drift"]["points"][0]
    vdd_tx = float(data["drift"]["vdd_tx"])
    if not same(base["vdd"], vdd) or not same(base["temp"], temp):
        raise BudgetError(f"the drift record starts at {base['vdd']:g} V, {base['temp']:g} C, "
                          f"not at the trained point")
    trained_tx = trained.get("vdd_tx", vdd_tx)
    if isinstance(trained_tx, bool) or not isinstance(trained_tx, (int, float)) \
            or not same(trained_tx, vdd_tx):
        raise BudgetError(f"the drift record's transmitting die starts at {vdd_tx:g} V, the "
                          f"training's at {trained_tx!r} V")
    if data["drift"].get("code") != code:
        raise BudgetError(f"the drift record is at code {data['drift'].get('code')!r}, the "
                          f"trained code is {code}")
    lines += [f"    the transmitting die trained at {vdd_tx:g} V",
              "    each slicer's instant against the data at each point, e/o in ps, later positive",
              "    (data: ser8's launch delay from ck1, run at the transmitting die's supply)"]
    for p in points:
        parts = "  ".join(f"{name} {pair({s: p.parts[s][name] for s in SLICERS}, '{:+.1f}')}"
                          for name in ("clk_amp", "dline", "aperture", "data"))
        lines.append(f"      {point_label(p.vdd, p.vdd_tx, p.temp):<28}{parts}  "
                     f"total {pair(p.shift, '{:+.1f}')}")
    for v, v_tx, t, term in temperature_terms(points, vdd, vdd_tx, temp):
        if same(v, v_tx):
            lines.append(f"    temperature, {temp:g} to {t:g} C with both dies at {v:g} V: "
                         f"{pair(term, '{:+.1f}')} ps, "
                         f"{pair({s: term[s] / (t - temp) for s in SLICERS}, '{:+.2f}')} ps/C")

    late = {s: worst_drift(points, s, True, vdd, vdd_tx, temp) for s in SLICERS}
    early = {s: worst_drift(points, s, False, vdd, vdd_tx, temp) for s in SLICERS}
    slopes = {s: supply_slopes(points, s, vdd, vdd_tx) for s in SLICERS}
    steep = max(SLICERS, key=lambda s: slopes[s]["rx"] + slopes[s]["tx"])
    jitter = (slopes[steep]["rx"] + slopes[steep]["tx"]) * SUPPLY_NOISE_MV * 1e-3
    for s in SLICERS:
        lines.append(row(f"drift late, slicer_{s}, at {point_label(*late[s][1:])} (whole)",
                         late[s][0]))
        lines.append(row(f"drift early, slicer_{s}, at {point_label(*early[s][1:])} (whole)",
                         early[s][0]))
    lines.append(row(f"supply-induced jitter, (RX {slopes[steep]['rx']:.0f} + TX "
                     f"{slopes[steep]['tx']:.0f}) ps/V x {SUPPLY_NOISE_MV:g} mV peak (assumed)",
                     jitter))

    # worst-case margins at the trained instant, user mode: the monitor runs only in PRBS mode
    margins = pda_margins(link, result, instant)
    lines += ["", heading("margins at the trained instant, user mode (no monitor credit)", "ps")]
    for s in SLICERS:
        for side, index, moved in (("early", 0, -early[s][0]), ("late", 1, late[s][0])):
            start = margins[s][index]
            left = start - APERTURE_PS / 2 - moved - jitter
            lines.append(row(f"slicer_{s} {side}: pda {start:.1f}, less half the aperture window, "
                             "drift and jitter", left))
    span_early, span_late = monitor_spans(link, code)
    lines += ["", heading("margin monitor, PRBS mode only", "ps"),
              row(f"margin it leaves early, {MONITOR_CODES} codes below code {code}", span_early),
              row(f"margin it leaves late, {MONITOR_CODES} codes above code {code}", span_late)]

    # the codes held over the range, on the lane's own eye at the trained code
    fig = data.get("figures", {})
    keys = [f"model_margin_{s}_{side}_ps" for s in SLICERS for side in ("early", "late")]
    lines += ["", heading("codes held over the range: margins e/o on the lane's eye (model)", "")]
    if not all(k in fig for k in keys):
        lines.append("    the run holds no model margins at the trained code")
        return lines + [""]
    at_tt = (link.corner == "tt" and abs(vdd - 1.8) < 1e-6 and abs(vdd_tx - 1.8) < 1e-6
             and abs(temp - 25.0) < 1e-6 and code == HELD_RECORD_CODE)
    trained_early = {s: fig[f"model_margin_{s}_early_ps"] for s in SLICERS}
    trained_late = {s: fig[f"model_margin_{s}_late_ps"] for s in SLICERS}
    lines.append(f"    trained: early {pair(trained_early)}, late {pair(trained_late)}")
    for p in points:
        early_m = {s: trained_early[s] + p.shift[s] for s in SLICERS}
        late_m = {s: trained_late[s] - p.shift[s] for s in SLICERS}
        text = (f"    held at {point_label(p.vdd, p.vdd_tx, p.temp)}: early {pair(early_m)}, "
                f"late {pair(late_m)}")
        key = (round(p.vdd, 3), round(p.vdd_tx, 3), round(p.temp, 1))
        recorded = HELD_RECORDED.get(key) if at_tt else None
        if recorded:
            side, (e, o), run = recorded
            text += f"; {side} {pair({'e': e, 'o': o})} measured ({run})"
        lines.append(text)
    return lines + [""]


# --------------------------------------------------------------------------------------------
# The drift against a whole clock-path run


def whole_path_lines(data: dict, link: model.Link, runs: list[pathlib.Path]) -> list[str]:
    """The lane's assembled drift against the model bench's clock path run at each far point."""
    trained = trained_code(data)
    if trained is None or data.get("drift") is None:
        raise BudgetError("the whole-path check needs a lane's snapshot with its drift record")
    code = trained["delay"]
    points = drift_points(data["drift"])
    # the whole path's instant moves with lat_e, the delay table and lat_q, and its data with
    # the pulse's arrival at the pads (t_pad), which the assembly takes to cancel the clock pair's
    lines = [f"clock path drift at code {code}, corner {link.corner}: assembled by the lane "
             "against the model bench's clock path run at each point (ps, later positive)",
             f"  {'point':<28}{'slicer':>7}{'assembled':>11}{'whole path':>12}{'difference':>12}"
             f"{'data, ser8':>12}{'data, run':>11}{'pads, run':>11}"]
    estimates = {(p.vdd, p.vdd_tx, p.temp): (p.shift, {s: p.parts[s]["data"] for s in SLICERS})
                 for p in points}
    for path in runs:
        far_data, far = load_run(named_run(path))
        far_tx = far_data["snapshot"].get("vdd_tx")
        if isinstance(far_tx, bool) or not isinstance(far_tx, (int, float)):
            raise BudgetError(f"{path}: its snapshot has no vdd_tx, the transmitting die's supply")
        match = [key for key in estimates
                 if same(key[0], far.vdd) and same(key[1], far_tx) and same(key[2], far.temp)]
        if len(match) != 1:
            raise BudgetError(f"{path}: its point {point_label(far.vdd, far_tx, far.temp)} is not "
                              "one of the lane's drift points")
        shift, data_est = estimates[match[0]]
        pads = far.t_pad_ps - link.t_pad_ps
        data_run = link.clock["lat_q_ps"] - far.clock["lat_q_ps"]
        for s in SLICERS:
            whole = far.phase_ps(s, code) - link.phase_ps(s, code) - pads
            lines.append(f"  {point_label(far.vdd, far_tx, far.temp):<28}{s:>7}{shift[s]:11.1f}"
                         f"{whole:12.1f}{shift[s] - whole:12.1f}{data_est[s]:12.1f}"
                         f"{data_run:11.1f}{0.0 - pads:11.1f}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m boathook.budget")
    parser.add_argument("--route-mm", type=float, default=model.ROUTE_MM)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--build", type=pathlib.Path, default=pathlib.Path("build/model"))
    parser.add_argument("--run", type=pathlib.Path,
                        help="a lane's or model's run folder or snapshot, in place of --build")
    parser.add_argument("--check-path", type=pathlib.Path, nargs="+", metavar="MODEL_RUN",
                        help="model runs at the far points, against the lane's drift (--run)")
    args = parser.parse_args(argv)
    try:
        if not args.route_mm > 0:
            raise BudgetError(f"route length must be > 0 mm, not {args.route_mm}")
        path = named_run(args.run) if args.run else find_run(args.build, args.corner)
        data, link = load_run(path)
        if args.check_path:
            lines = whole_path_lines(data, link, args.check_path)
        else:
            lines = report(route_link(data, link, args.route_mm, path), args.route_mm,
                           link.corner, path, data)
    except (BudgetError, model.ModelError, cascade.CascadeError) as e:
        print(f"budget: {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
