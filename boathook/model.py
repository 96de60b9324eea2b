# ============================================================================================
# model.py: link model, peak-distortion eye and the model bench
# ============================================================================================

from __future__ import annotations

import json
import math
import os
import pathlib
import resource
import sys
import time
from dataclasses import dataclass

import numpy as np
from scipy import special

from boathook import measure

# Allowances of the peak-distortion eye
OFFSET_MV = 12.0            # trimmed offset, the slicer row's bound
JITTER_PS = 30.0            # peak jitter, each side
DCD_MISMATCH_PS = 15.0      # clock path's duty error with mismatch, row clk_amp_dcd
SKEW_MISMATCH_PS = 10.0     # delay chains' spacing with mismatch, row ckb_skew

# Assumptions of the error-rate estimate
NOISE_MV_RMS = 1.0
RJ_PS_RMS = 2.0

MIN_PULSE_UI = 30
XTALK_PHASES = 25           # fewest aggressor phases swept across one UI
DELAY_CODES = 128
TRIM_CODES = 64
TABLE_TOLERANCE = 0.01      # ps or mV between a table and its per-bit sum
ROUTE_MM = 5
STRETCH_MM = 8


class ModelError(Exception):
    """A snapshot or a request that the model cannot use."""


# --------------------------------------------------------------------------------------------
# Snapshot reading


def field(snap, path: str):
    """The snapshot entry at a dotted path."""
    value = snap
    for key in path.split("."):
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"snapshot lacks {path}")
        value = value[key]
    return value


def number(snap, path: str) -> float:
    """A finite number of the snapshot."""
    value = field(snap, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"snapshot {path} is not a finite number: {value!r}")
    return float(value)


def numbers(snap, path: str, length: int | None = None) -> np.ndarray:
    """A list of finite numbers of the snapshot."""
    value = field(snap, path)
    if not isinstance(value, list) or not value:
        raise ModelError(f"snapshot {path} is not a list of numbers")
    if any(isinstance(v, bool) or not isinstance(v, (int, float)) for v in value):
        raise ModelError(f"snapshot {path} holds a value that is not a number")
    array = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"snapshot {path} holds NaN or an infinite value")
    if length is not None and len(array) != length:
        raise ModelError(f"snapshot {path} has {len(array)} entries, not {length}")
    return array


def bit_sum(base: float, weights: np.ndarray, codes: int) -> np.ndarray:
    """base plus the weights of each code's set bits."""
    c = np.arange(codes)
    bits = (c[:, None] >> np.arange(len(weights))[None, :]) & 1
    return base + bits @ weights


def pulse_grid(values: np.ndarray, dt_ps: float, ui_ps: float) -> tuple[float, np.ndarray]:
    """A pulse resampled, if need be, onto a step that divides the UI exactly."""
    steps = max(1, round(ui_ps / dt_ps))
    step = ui_ps / steps
    if abs(step - dt_ps) <= 1e-9 * dt_ps:
        return dt_ps, values.copy()
    t_old = np.arange(len(values)) * dt_ps
    t_new = np.arange(int(t_old[-1] / step) + 1) * step
    return step, np.interp(t_new, t_old, values)


# --------------------------------------------------------------------------------------------
# The link


@dataclass
class Link:
    corner: str
    vdd: float
    temp: float
    ui_ps: float
    dt_ps: float
    p_mv: np.ndarray
    x_mv: np.ndarray
    t_pad_ps: float
    clock: dict
    delay_ps: np.ndarray
    thr_mv: np.ndarray
    sensitivity_mv: float
    snapshot: dict

    @classmethod
    def from_snapshot(cls, snap: dict) -> "Link":
        if not isinstance(snap, dict):
            raise ModelError(f"a snapshot is a dict, not {type(snap).__name__}")
        corner = field(snap, "corner")
        if not isinstance(corner, str) or not corner:
            raise ModelError(f"snapshot corner is not a name: {corner!r}")
        ui = number(snap, "ui_ps")
        dt = number(snap, "pulse.dt_ps")
        if ui <= 0 or dt <= 0 or dt > ui / 4:
            raise ModelError(f"snapshot ui_ps {ui} and pulse.dt_ps {dt}: need 0 < 4 dt <= ui")

        # pulses
        p = numbers(snap, "pulse.p_mv")
        x = numbers(snap, "pulse.x_mv")
        for name, wave in (("p_mv", p), ("x_mv", x)):
            if len(wave) * dt < MIN_PULSE_UI * ui:
                raise ModelError(f"snapshot pulse.{name} spans {len(wave) * dt / ui:.1f} UI, "
                                 f"fewer than {MIN_PULSE_UI}")
        if p.max() <= 0:
            raise ModelError("snapshot pulse.p_mv has no positive peak")
        step, p = pulse_grid(p, dt, ui)
        _, x = pulse_grid(x, dt, ui)

        # clock path
        clock = {key: number(snap, f"clock.{key}")
                 for key in ("lat_q_ps", "lat_e_ps", "lat_o_ps", "aperture_e_ps",
                             "aperture_o_ps", "dcd_ps", "supply_ps_per_v")}
        if abs(clock["dcd_ps"] - (clock["lat_o_ps"] - clock["lat_e_ps"])) > TABLE_TOLERANCE:
            raise ModelError(f"snapshot clock.dcd_ps {clock['dcd_ps']} is not "
                             f"lat_o_ps - lat_e_ps ({clock['lat_o_ps'] - clock['lat_e_ps']})")

        # delay and trim tables, each its per-bit sum
        number(snap, "delay.d0_ps")
        bit_ps = numbers(snap, "delay.bit_ps", 7)
        d = numbers(snap, "delay.d_ps", DELAY_CODES)
        gamma = number(snap, "delay.gamma_per_ps")
        gamma2 = number(snap, "delay.gamma2_per_ps2")
        if np.max(np.abs(d - measure.interaction_table(bit_ps, gamma, gamma2))) > TABLE_TOLERANCE:
            raise ModelError("snapshot delay.d_ps is not the interaction table of delay.bit_ps "
                             "and delay.gamma_per_ps, gamma2_per_ps2 over each code")
        for code in (63, 127):
            if abs(d[code] - number(snap, f"delay.d{code}_ps")) > TABLE_TOLERANCE:
                raise ModelError(f"snapshot delay.d_ps[{code}] is not delay.d{code}_ps")
        thr0 = number(snap, "trim.thr0_mv")
        bit_mv = numbers(snap, "trim.bit_mv", 6)
        thr = numbers(snap, "trim.thr_mv", TRIM_CODES)
        if np.max(np.abs(thr - bit_sum(thr0, bit_mv, TRIM_CODES))) > TABLE_TOLERANCE:
            raise ModelError("snapshot trim.thr_mv is not thr0_mv plus trim.bit_mv over each code")
        sensitivity = number(snap, "slicer.sensitivity_mv")
        if sensitivity < 0:
            raise ModelError(f"snapshot slicer.sensitivity_mv is negative: {sensitivity}")

        return cls(corner=corner, vdd=number(snap, "vdd"), temp=number(snap, "temp"), ui_ps=ui,
                   dt_ps=step, p_mv=p, x_mv=x, t_pad_ps=number(snap, "pulse.t_pad_ps"),
                   clock=clock, delay_ps=d, thr_mv=thr, sensitivity_mv=sensitivity,
                   snapshot=snap)

    def with_pulses(self, p_mv: np.ndarray, x_mv: np.ndarray, dt_ps: float) -> "Link":
        """The same link with other pulses (another route length)."""
        step, p = pulse_grid(np.asarray(p_mv, dtype=float), dt_ps, self.ui_ps)
        _, x = pulse_grid(np.asarray(x_mv, dtype=float), dt_ps, self.ui_ps)
        fields = dict(self.__dict__)
        fields.update(dt_ps=step, p_mv=p, x_mv=x)
        return Link(**fields)

    @property
    def span_ps(self) -> float:
        return (len(self.p_mv) - 1) * self.dt_ps

    def wave(self, values: np.ndarray, t_ps) -> np.ndarray:
        """A pulse at times t_ps: linear between samples, zero outside them."""
        t = np.arange(-1, len(values) + 1) * self.dt_ps
        v = np.concatenate(([0.0], values, [0.0]))
        return np.interp(np.asarray(t_ps, dtype=float), t, v, left=0.0, right=0.0)

    def pulse(self, t_ps) -> np.ndarray:
        return self.wave(self.p_mv, t_ps)

    def xtalk(self, t_ps) -> np.ndarray:
        return self.wave(self.x_mv, t_ps)

    def cursors(self, t_lo: float, t_hi: float | None = None) -> np.ndarray:
        """Offsets m (in UI), 0 among them, at which t + m UI may fall on the pulses."""
        t_hi = t_lo if t_hi is None else t_hi
        lo = min(0, math.floor((-self.dt_ps - t_hi) / self.ui_ps))
        hi = max(0, math.ceil((self.span_ps + self.dt_ps - t_lo) / self.ui_ps))
        return np.arange(lo, hi + 1)

    def phase_ps(self, slicer: str, code: int) -> float:
        """Sampling phase in pulse coordinates of a slicer at a delay code."""
        if slicer not in ("e", "o"):
            raise ModelError(f"slicer must be 'e' or 'o', not {slicer!r}")
        code = check_code(code, DELAY_CODES, "delay")
        lat = self.clock["lat_e_ps"] if slicer == "e" else self.clock["lat_o_ps"]
        return lat + float(self.delay_ps[code]) - self.clock["lat_q_ps"]

    def threshold_mv(self, code: int) -> float:
        """Nominal slicer threshold at a trim code."""
        return float(self.thr_mv[check_code(code, TRIM_CODES, "trim")])

    def sample(self, bits, t_ps: float, agg_bits=None, agg_shift_ps: float = 0.0,
               crosstalk: bool = True) -> np.ndarray:
        """mV at the slicer inputs at t_ps + k UI for each cursor bit k, bits periodic."""
        a = symbols(bits, "bits")
        m = self.cursors(t_ps)
        v = superpose(a, self.pulse(t_ps + m * self.ui_ps), m)
        if crosstalk and agg_bits is not None:
            b = symbols(agg_bits, "agg_bits")
            t = t_ps - agg_shift_ps
            m = self.cursors(t)
            taps = self.xtalk(t + m * self.ui_ps)
            v = v + superpose(b, taps, m, len(a))
        return v


def check_code(code, codes: int, what: str) -> int:
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < codes:
        raise ModelError(f"{what} code must be an integer 0..{codes - 1}, not {code!r}")
    return int(code)


def symbols(bits, what: str) -> np.ndarray:
    """0/1 bits as -1/+1 symbols."""
    try:
        b = measure.check_bits(bits, what)
    except (measure.MeasureError, ValueError, TypeError) as e:
        raise ModelError(f"{what} must be a 1-D sequence of 0 and 1") from e
    if len(b) == 0:
        raise ModelError(f"{what} is empty")
    return 2.0 * b - 1.0


def superpose(a: np.ndarray, taps: np.ndarray, m: np.ndarray, n: int | None = None) -> np.ndarray:
    """sum over m of a[(k - m) mod len(a)] taps[m] for k < n."""
    k = np.arange(len(a) if n is None else n)
    return (a[(k[:, None] - m[None, :]) % len(a)] * taps[None, :]).sum(axis=1)


# --------------------------------------------------------------------------------------------
# Peak-distortion eye


@dataclass
class Terms:
    """The height's terms at one instant, mV (each over both halves of the eye)."""
    t_ps: float
    cursor: float
    isi: float
    xtalk: float                # the aggressor at its worst phase
    offset: float
    sensitivity: float
    xtalk_shift_ps: float       # that phase: aggressor launched this long after the victim
    xtalk_aligned: float        # the aggressor's edges on the victim's, for reference

    @property
    def height(self) -> float:
        return self.cursor - self.isi - self.xtalk - self.offset - self.sensitivity


@dataclass
class Pda:
    height_mv: float            # worse slicer, one delay code for both
    width_ui: float
    best_phase_ps: float        # the even slicer's phase
    left_ps: float
    right_ps: float
    phases_ps: np.ndarray
    h_mv: np.ndarray            # min(h_e, h_o) at each phase
    h_e_mv: np.ndarray
    h_o_mv: np.ndarray
    height_e_mv: float
    width_e_ui: float
    height_o_mv: float
    width_o_ui: float
    offset_mv: float
    jitter_ps: float
    dcd_mismatch_ps: float
    skew_mismatch_ps: float
    dcd_ps: float

    @property
    def odd_spread_ps(self) -> float:
        """Mismatch spread of the odd slicer's instant, each side of its DCD."""
        return self.dcd_mismatch_ps + self.skew_mismatch_ps


def worst_xtalk(link: Link) -> tuple[float, float]:
    """(sum over m of |x(tau + m UI)| at its largest, that tau in [0, UI)), mV and ps."""
    # The aggressor runs an unrelated pattern at any phase, and training does not follow it, so
    # every instant takes the worst phase. The sum is convex between the pulse's samples (the UI
    # is a whole number of them), so a sweep that holds every sample finds its largest value.
    per_ui = round(link.ui_ps / link.dt_ps)
    steps = per_ui * math.ceil(XTALK_PHASES / per_ui)
    tau = np.arange(steps) * (link.ui_ps / steps)
    m = link.cursors(0.0, link.ui_ps)
    total = np.abs(link.xtalk(tau[:, None] + m[None, :] * link.ui_ps)).sum(axis=1)
    k = int(np.argmax(total))
    return float(total[k]), float(tau[k])


def terms(link: Link, t_ps: float, offset_mv: float = OFFSET_MV) -> Terms:
    """Peak-distortion terms at one sampling instant."""
    m = link.cursors(t_ps)
    p = link.pulse(t_ps + m * link.ui_ps)
    aligned = link.xtalk(t_ps + m * link.ui_ps)
    worst, tau = worst_xtalk(link)
    main = float(p[m == 0][0])
    return Terms(t_ps, 2 * main, 2 * float(np.abs(p[m != 0]).sum()), 2 * worst, 2 * offset_mv,
                 2 * link.sensitivity_mv, xtalk_shift_ps=float((t_ps - tau) % link.ui_ps),
                 xtalk_aligned=2 * float(np.abs(aligned).sum()))


def h0(link: Link, t_ps: np.ndarray, offset_mv: float) -> np.ndarray:
    """h(t) = 2 (p - sum|ISI| - worst sum|x| - offset - sensitivity), no timing allowance."""
    t = np.asarray(t_ps, dtype=float)
    m = link.cursors(float(t.min()), float(t.max()))
    p = link.pulse(t[:, None] + m[None, :] * link.ui_ps)
    main = p[:, m == 0][:, 0]
    isi = np.abs(p).sum(axis=1) - np.abs(main)
    xtalk, _ = worst_xtalk(link)
    return 2 * (main - isi - xtalk - offset_mv - link.sensitivity_mv)


def window_min(link: Link, t_ps: np.ndarray, lo_ps: float, hi_ps: float,
               offset_mv: float) -> np.ndarray:
    """min of h0 over [t + lo, t + hi] for each t, exactly."""
    # h0 is concave between the pulse's samples (the UI is a whole number of them), so its
    # least value on an interval lies at an end or at a sample inside
    dt = link.dt_ps
    t = np.asarray(t_ps, dtype=float)
    first = math.floor((t.min() + lo_ps) / dt) - 1
    last = math.ceil((t.max() + hi_ps) / dt) + 1
    knots = np.arange(first, last + 1)
    hk = h0(link, knots * dt, offset_mv)
    ends = np.minimum(h0(link, t + lo_ps, offset_mv), h0(link, t + hi_ps, offset_mv))
    out = np.empty(len(t))
    for i, ti in enumerate(t):
        i0 = math.ceil((ti + lo_ps) / dt - 1e-9) - first
        i1 = math.floor((ti + hi_ps) / dt + 1e-9) - first
        inner = hk[i0:i1 + 1].min() if i1 >= i0 else np.inf
        out[i] = min(ends[i], inner)
    return out


def open_span(phases: np.ndarray, h: np.ndarray) -> tuple[float, float, float, float]:
    """(height, best phase, left, right) of the open run around the tallest phase."""
    best = int(np.argmax(h))
    height = float(h[best])
    if height <= 0:
        return height, float(phases[best]), float(phases[best]), float(phases[best])
    left, right = open_run(phases, h, best)
    return height, float(phases[best]), left, right


def open_run(phases: np.ndarray, h: np.ndarray, k: int) -> tuple[float, float]:
    """(left, right) edges of the open run of h that holds index k, h[k] > 0."""
    lo = hi = k
    while hi + 1 < len(h) and h[hi + 1] > 0:
        hi += 1
    while lo > 0 and h[lo - 1] > 0:
        lo -= 1
    if lo == 0 or hi == len(h) - 1:
        raise ModelError("the peak-distortion eye runs off the phases searched")
    left = phases[lo] - (phases[lo] - phases[lo - 1]) * h[lo] / (h[lo] - h[lo - 1])
    right = phases[hi] + (phases[hi + 1] - phases[hi]) * h[hi] / (h[hi] - h[hi + 1])
    return float(left), float(right)


def pda(link: Link, offset_mv: float = OFFSET_MV, jitter_ps: float = JITTER_PS,
        dcd_mismatch_ps: float = DCD_MISMATCH_PS,
        skew_mismatch_ps: float = SKEW_MISMATCH_PS) -> Pda:
    """Peak-distortion eye of both slicers on one delay code."""
    if offset_mv < 0 or jitter_ps < 0 or dcd_mismatch_ps < 0 or skew_mismatch_ps < 0:
        raise ModelError("offset, jitter and mismatch allowances must be >= 0")
    ui = link.ui_ps
    dcd = link.clock["dcd_ps"]
    t_peak = float(np.argmax(link.p_mv)) * link.dt_ps
    step = link.dt_ps / 4
    phases = t_peak + np.arange(-round(1.5 * ui / step), round(1.5 * ui / step) + 1) * step
    h_e = window_min(link, phases, -jitter_ps, jitter_ps, offset_mv)
    spread = dcd_mismatch_ps + skew_mismatch_ps
    h_o = window_min(link, phases, dcd - spread - jitter_ps, dcd + spread + jitter_ps, offset_mv)
    h = np.minimum(h_e, h_o)
    height, best, left, right = open_span(phases, h)
    he, _, le, re_ = open_span(phases, h_e)
    ho, _, lo, ro = open_span(phases, h_o)
    return Pda(height_mv=height, width_ui=(right - left) / ui, best_phase_ps=best, left_ps=left,
               right_ps=right, phases_ps=phases, h_mv=h, h_e_mv=h_e, h_o_mv=h_o,
               height_e_mv=he, width_e_ui=(re_ - le) / ui, height_o_mv=ho,
               width_o_ui=(ro - lo) / ui, offset_mv=offset_mv, jitter_ps=jitter_ps,
               dcd_mismatch_ps=dcd_mismatch_ps, skew_mismatch_ps=skew_mismatch_ps, dcd_ps=dcd)


def worst_instant(link: Link, result: Pda, t_ps: float) -> Terms:
    """Terms at the instant that sets h at phase t_ps (worse slicer, worst point of its window)."""
    windows = [(-result.jitter_ps, result.jitter_ps),
               (result.dcd_ps - result.odd_spread_ps - result.jitter_ps,
                result.dcd_ps + result.odd_spread_ps + result.jitter_ps)]
    candidates = []
    for lo, hi in windows:
        grid = np.concatenate(([t_ps + lo, t_ps + hi],
                               np.arange(math.ceil((t_ps + lo) / link.dt_ps),
                                         math.floor((t_ps + hi) / link.dt_ps) + 1) * link.dt_ps))
        values = h0(link, grid, result.offset_mv)
        candidates.append((float(values.min()), float(grid[int(np.argmin(values))])))
    return terms(link, min(candidates)[1], result.offset_mv)


# --------------------------------------------------------------------------------------------
# Error-rate estimate


@dataclass
class Estimate:
    """The error-rate estimate at one slicer's decision instant."""
    slicer: str
    t_ps: float                 # the instant, moved by whole UIs into the eye
    height_mv: float            # h there, over the slicer's own timing window
    early_ps: float             # to the eye's left edge
    late_ps: float              # to its right edge
    log10: float


def tail_log10(height_mv: float, early_ps: float, late_ps: float,
               noise_mv: float = NOISE_MV_RMS, rj_ps: float = RJ_PS_RMS) -> float:
    """log10 of Gaussian noise against half the height plus random jitter against each edge."""
    # on top of the worst-case allowances, every bit taken as the worst pattern and the
    # aggressor at its worst phase, so the estimate is pessimistic
    if noise_mv <= 0 or rj_ps <= 0:
        raise ModelError("noise and jitter sigmas must be > 0")
    if height_mv <= 0 or early_ps <= 0 or late_ps <= 0:
        return math.log10(0.5)
    tail = [special.log_ndtr(-(height_mv / 2) / noise_mv), special.log_ndtr(-early_ps / rj_ps),
            special.log_ndtr(-late_ps / rj_ps)]
    return float(special.logsumexp(tail) / math.log(10))


def ber_log10(result: Pda, noise_mv: float = NOISE_MV_RMS, rj_ps: float = RJ_PS_RMS) -> float:
    """log10 of the estimate at the best phase, the reference of a scan over phase."""
    if result.width_ui <= 0:
        return tail_log10(result.height_mv, 0.0, 0.0, noise_mv, rj_ps)
    return tail_log10(result.height_mv, result.best_phase_ps - result.left_ps,
                      result.right_ps - result.best_phase_ps, noise_mv, rj_ps)


def error_rate(link: Link, result: Pda, slicer: str, t_ps: float,
               noise_mv: float = NOISE_MV_RMS, rj_ps: float = RJ_PS_RMS) -> Estimate:
    """The estimate at one slicer's decision instant t_ps (pulse coordinates, as phase_ps)."""
    if slicer not in ("e", "o"):
        raise ModelError(f"slicer must be 'e' or 'o', not {slicer!r}")
    if isinstance(t_ps, bool) or not isinstance(t_ps, (int, float)) or not math.isfinite(t_ps):
        raise ModelError(f"slicer_{slicer}'s instant is not a finite number: {t_ps!r}")

    # the slicer's own eye: the odd one sits DCD later with both mismatch terms on its window
    odd = slicer == "o"
    phases = result.phases_ps + (result.dcd_ps if odd else 0.0)
    h = result.h_o_mv if odd else result.h_e_mv
    half = result.jitter_ps + (result.odd_spread_ps if odd else 0.0)
    best = int(np.argmax(h))
    if h[best] <= 0:
        return Estimate(slicer, float(t_ps), float(h[best]), 0.0, 0.0,
                        tail_log10(0.0, 0.0, 0.0, noise_mv, rj_ps))
    left, right = open_run(phases, h, best)

    # whole UIs move the instant onto another bit of the same eye
    centre = (left + right) / 2
    ui = link.ui_ps
    t = centre + (float(t_ps) - centre + ui / 2) % ui - ui / 2
    height = float(window_min(link, np.array([t]), -half, half, result.offset_mv)[0])
    early, late = max(t - left, 0.0), max(right - t, 0.0)
    return Estimate(slicer, t, height, early, late,
                    tail_log10(height, early, late, noise_mv, rj_ps))


def code_instants(link: Link, code: int) -> dict[str, float]:
    """Each slicer's decision instant at a delay code."""
    return {slicer: link.phase_ps(slicer, code) for slicer in ("e", "o")}


def trained_instants(run: dict, link: Link) -> dict[str, float] | None:
    """Each slicer's trained instant from a run's 'trained' entry, None where none was trained."""
    # the entry holds the instants (instant_e_ps, instant_o_ps, as phase_ps gives them) or the
    # trained delay code (delay); it may stand beside the snapshot or inside it
    if not isinstance(run, dict):
        raise ModelError(f"a run is a dict, not {type(run).__name__}")
    snap = run.get("snapshot")
    places = [run] + ([snap] if isinstance(snap, dict) else [])
    found = [place["trained"] for place in places if "trained" in place]
    if not found:
        return None
    if len(found) > 1 and found[0] != found[1]:
        raise ModelError("the run holds two different 'trained' entries")
    trained = found[0]
    if not isinstance(trained, dict):
        raise ModelError(f"the run's 'trained' entry is not a dict: {trained!r}")
    keys = [f"instant_{slicer}_ps" for slicer in ("e", "o")]
    given = [key for key in keys if key in trained]
    if given:
        if len(given) != 2:
            raise ModelError(f"the run's 'trained' entry has {given[0]} but not the other slicer's")
        instants = {slicer: number(trained, key) for slicer, key in zip(("e", "o"), keys)}
        if "delay" in trained:
            at_code = code_instants(link, trained["delay"])
            if any(abs(instants[s] - at_code[s]) > TABLE_TOLERANCE for s in instants):
                raise ModelError(f"the run's trained instants are not those of its delay code "
                                 f"{trained['delay']}")
        return instants
    if "delay" in trained:
        return code_instants(link, trained["delay"])
    raise ModelError("the run's 'trained' entry holds neither instants nor a delay code")


def error_rates(link: Link, result: Pda, instants: dict[str, float],
                noise_mv: float = NOISE_MV_RMS, rj_ps: float = RJ_PS_RMS) -> dict[str, Estimate]:
    """The estimate at each slicer's instant."""
    if not isinstance(instants, dict) or set(instants) != {"e", "o"}:
        raise ModelError(f"instants must name slicers 'e' and 'o': {instants!r}")
    return {slicer: error_rate(link, result, slicer, instants[slicer], noise_mv, rj_ps)
            for slicer in ("e", "o")}


def worse(rates: dict[str, Estimate]) -> Estimate:
    """The slicer with the higher estimate."""
    return max(rates.values(), key=lambda rate: rate.log10)


def allowances(link: Link, result: Pda, noise_mv: float = NOISE_MV_RMS,
               rj_ps: float = RJ_PS_RMS) -> str:
    """Every allowance that the estimate rests on, in words."""
    return (f"{noise_mv:g} mV rms Gaussian noise and {rj_ps:g} ps rms random jitter on top of "
            f"{result.offset_mv:g} mV trimmed offset, {result.jitter_ps:g} ps peak jitter, "
            f"{result.dcd_ps:.1f} ps duty error with {result.dcd_mismatch_ps:g} ps clock amplifier "
            f"mismatch and {result.skew_mismatch_ps:g} ps delay chain mismatch at the odd slicer "
            f"and {link.sensitivity_mv:.2f} mV slicer sensitivity, every bit the worst pattern and "
            f"the aggressor at its worst phase")


def error_rate_line(link: Link, result: Pda, rates: dict[str, Estimate],
                    noise_mv: float = NOISE_MV_RMS, rj_ps: float = RJ_PS_RMS) -> str:
    each = ", ".join(f"slicer_{slicer} 10^{rate.log10:.1f} with {rate.height_mv:.1f} mV and "
                     f"{rate.early_ps:.0f}/{rate.late_ps:.0f} ps to the edges"
                     for slicer, rate in rates.items())
    return (f"error rate (estimate): 10^{worse(rates).log10:.1f} at the trained instants "
            f"({each}), from {allowances(link, result, noise_mv, rj_ps)}")


def error_rate_figures(rates: dict[str, Estimate], noise_mv: float = NOISE_MV_RMS,
                       rj_ps: float = RJ_PS_RMS) -> dict[str, float]:
    out = {"ber_log10_estimate": worse(rates).log10}
    for slicer, rate in rates.items():
        out[f"ber_log10_{slicer}_estimate"] = rate.log10
    out["ber_noise_mv_rms"], out["ber_rj_ps_rms"] = noise_mv, rj_ps
    return out


# --------------------------------------------------------------------------------------------
# The eye the transistors should show


def model_wave(link: Link, bits, agg_bits=None, agg_shift_ps: float = 0.0,
               crosstalk: bool = True, tail_bits: int = 0) -> tuple[np.ndarray, np.ndarray, int]:
    """(t_ps, v_mv, bits) of the superposed waveform, bit k launched at k UI, bits periodic."""
    a = symbols(bits, "bits")
    n = len(a)
    per_ui = round(link.ui_ps / link.dt_ps)
    pre = math.ceil(link.span_ps / link.ui_ps) + 1
    total = pre + n + tail_bits + 1
    impulses = np.zeros(total * per_ui)
    impulses[::per_ui] = a[np.arange(-pre, total - pre) % n]
    v = np.convolve(impulses, link.p_mv)[:len(impulses)]
    t = (np.arange(len(impulses)) - pre * per_ui) * link.dt_ps
    if crosstalk and agg_bits is not None:
        b = symbols(agg_bits, "agg_bits")
        impulses[::per_ui] = b[np.arange(-pre, total - pre) % len(b)]
        w = np.convolve(impulses, link.x_mv)[:len(impulses)]
        v = v + np.interp(t - agg_shift_ps, t, w)
    return t, v, n


def model_eye(link: Link, bits, agg_bits=None, agg_shift_ps: float = 0.0,
              crosstalk: bool = True) -> measure.Eye:
    """The superposed eye, folded and measured like the transistor eye (s, V)."""
    max_lag = math.ceil(link.span_ps / link.ui_ps)
    t, v, _ = model_wave(link, bits, agg_bits, agg_shift_ps, crosstalk, tail_bits=max_lag + 2)
    keep = t >= 0
    _, eye = measure.find_eye(t[keep] * 1e-12, v[keep] * 1e-3, 0.0, link.ui_ps * 1e-12,
                              np.asarray(bits, dtype=int), max_lag)
    return eye


def predicted_margins(link: Link, code: int, bits, agg_bits=None, agg_shift_ps: float = 0.0,
                      crosstalk: bool = True) -> dict[str, tuple[float, float]]:
    """Each slicer's (early, late) margin in ps at a delay code, on the model eye."""
    eye = model_eye(link, bits, agg_bits, agg_shift_ps, crosstalk)
    out = {}
    for slicer in ("e", "o"):
        early, late = measure.margins(link.phase_ps(slicer, code) * 1e-12, eye)
        out[slicer] = (float(early) * 1e12, float(late) * 1e12)
    return out


# --------------------------------------------------------------------------------------------
# The model bench


def pda_figures(result: Pda, suffix: str = "") -> dict[str, float]:
    return {f"pda_height{suffix}_mv": result.height_mv, f"pda_width{suffix}_ui": result.width_ui}


def run_bench(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path,
              vdd: float) -> dict:
    from boathook import blocks, cascade

    figures: dict[str, float] = {}
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall0 = time.time()
    snap = blocks.measure_all(header, netlist, workdir, vdd)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["blocks_cpu_s"] = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    figures["blocks_wall_s"] = time.time() - wall0
    link = Link.from_snapshot(snap)

    # the eye at 5 mm from the transistor pulse
    result = pda(link)
    figures.update(pda_figures(result))
    figures.update(pda_height_e_mv=result.height_e_mv, pda_width_e_ui=result.width_e_ui,
                   pda_height_o_mv=result.height_o_mv, pda_width_o_ui=result.width_o_ui,
                   pda_best_phase_ps=result.best_phase_ps, dcd_ps=result.dcd_ps)
    figures.update({key: link.clock[key] for key in ("lat_q_ps", "lat_e_ps", "lat_o_ps",
                                                     "aperture_e_ps", "aperture_o_ps")})
    worst = worst_instant(link, result, result.best_phase_ps)
    figures.update(pda_xtalk_mv=worst.xtalk, pda_xtalk_shift_ps=worst.xtalk_shift_ps,
                   pda_xtalk_aligned_mv=worst.xtalk_aligned)

    # other lengths by the cascade
    cpu2 = resource.getrusage(resource.RUSAGE_CHILDREN)
    parts = cascade.characterise(header, netlist, workdir / "cascade")
    cpu3 = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cascade_cpu_s"] = (cpu3.ru_utime + cpu3.ru_stime) - (cpu2.ru_utime + cpu2.ru_stime)
    p5, x5 = cascade.pulses(parts, ROUTE_MM, link.ui_ps, link.dt_ps, len(link.p_mv))
    error = cascade.compare(p5, link.p_mv, link.ui_ps, link.dt_ps)
    figures.update({f"cascade_5mm_{k}": v for k, v in error.items()})
    figures["pda_height_cascade_5mm_mv"] = pda(link.with_pulses(p5, x5, link.dt_ps)).height_mv
    p8, x8 = cascade.pulses(parts, STRETCH_MM, link.ui_ps, link.dt_ps, len(link.p_mv))
    result8 = pda(link.with_pulses(p8, x8, link.dt_ps))
    figures.update(pda_figures(result8, "_8mm"))
    return {"snapshot": snap, "figures": figures, "cascade": parts.to_json(),
            "assumptions": {"offset_mv": OFFSET_MV, "jitter_ps": JITTER_PS,
                            "dcd_mismatch_ps": DCD_MISMATCH_PS,
                            "skew_mismatch_ps": SKEW_MISMATCH_PS, "noise_mv_rms": NOISE_MV_RMS,
                            "rj_ps_rms": RJ_PS_RMS}}


def main() -> int:
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        print(f"model: {e.args[0]} is not set (the model bench runs under signoff)",
              file=sys.stderr)
        return 2
    try:
        out = run_bench(header, netlist, workdir, vdd)
    except ImportError as e:
        print(f"model: a part of the model bench is missing: {e}", file=sys.stderr)
        return 1
    except Exception as e:  # every failure ends the bench with its reason
        print(f"model: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    out["corner"] = corner
    (workdir / "model.json").write_text(json.dumps(out, indent=1))
    for name, value in out["figures"].items():
        print(f"{name} = {value:.6g}")
    print("# error rate (estimate): none here, because the model bench trains no code; the lane "
          "prints it at each slicer's trained instant")
    return 0


if __name__ == "__main__":
    sys.exit(main())
