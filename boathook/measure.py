"""Measurements on ngspice transient waveforms: bits, eye, margins, swing, energy and edges.

Units: times in seconds, voltages in volts, currents in amperes, energy in joules. Waveforms are
numpy arrays of equal length, time strictly increasing. Every function raises MeasureError on an
input it cannot measure; none returns a figure from a partial or guessed input.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or bit stream that cannot be measured (missing, garbled or out of range)."""


@dataclass
class Compare:
    """Bit comparison: received lags sent by `shift` bits; `errors` of `bits` compared differ."""

    shift: int
    bits: int
    errors: int


@dataclass
class Eye:
    """Eye folded on one UI of the sent bits.

    height: max over phase of min(v | bit 1) - max(v | bit 0), V (negative when closed).
    width_ui: (right - left) / ui, 0 when closed.
    best_phase: phase of the tallest opening, s, in [0, ui).
    left, right: edges of the open span around best_phase, s, as phases from the bit's start
        (left may be negative and right may exceed ui when the span wraps the UI edge).
    heights: height at each of the nphase phases k * ui / nphase, V.
    ui: the unit interval the eye was folded on, s (set by eye(); margins() needs it).
    """

    height: float
    width_ui: float
    best_phase: float
    left: float
    right: float
    heights: np.ndarray
    ui: float = float("nan")


# --- reading ------------------------------------------------------------------------------------

def read_wrdata(path, names) -> dict[str, np.ndarray]:
    """Read an ngspice wrdata file written with `set wr_singlescale` and `set wr_vecnames`.

    Layout: one header line of vector names (the first is 'time'), then one row per time point:
    time and each vector. ngspice writes names in lower case; `names` is matched without case.
    Returns {'time': t, name: values, ...} for 'time' and every name asked for.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header = lines[0].lower().split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: header does not start with 'time' (set wr_vecnames?)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name in header (set wr_singlescale?)")
    wanted = ["time"] + [n for n in names if n.lower() != "time"]
    missing = [n for n in wanted if n.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: header lacks {missing}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: header but no data rows")
    rows = [parse_row(path, number, line, len(header)) for number, line in enumerate(lines[1:], 2)]
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time not strictly increasing")
    return {n: data[:, header.index(n.lower())].copy() for n in wanted}


def parse_row(path, number, line, columns) -> list[float]:
    """One data row of a wrdata file as floats; exactly `columns` numbers."""
    fields = line.split()
    if len(fields) != columns:
        raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {columns}")
    try:
        return [float(f) for f in fields]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None


# --- sampling and integration -------------------------------------------------------------------

def check_wave(t, v):
    """Raise unless t and v are equal-length 1-D arrays with t strictly increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError(
            f"waveform needs equal 1-D time and value arrays, got {t.shape}, {v.shape}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time not strictly increasing")
    return t, v


def sample(t, v, times) -> np.ndarray:
    """v linearly interpolated at each of `times`; every time must lie in [t[0], t[-1]]."""
    t, v = check_wave(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(
            f"sample times {times.min():.4g}..{times.max():.4g} s"
            f" outside {t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, v)


def integral(t, v, t_start, t_stop) -> float:
    """Trapezoidal integral of v over [t_start, t_stop], ends interpolated; units of v times s."""
    t, v = check_wave(t, v)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(
            f"window {t_start:.4g}..{t_stop:.4g} s outside {t[0]:.4g}..{t[-1]:.4g} s")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    vw = np.concatenate((sample(t, v, [t_start]), v[inside], sample(t, v, [t_stop])))
    return float(np.sum(0.5 * (vw[1:] + vw[:-1]) * np.diff(tw)))


def window_mean(t, v, t_end, window) -> float:
    """Time average of v over [t_end - window, t_end]."""
    if window <= 0:
        raise MeasureError(f"window must be > 0 s, got {window}")
    return integral(t, v, t_end - window, t_end) / window


# --- bits -------------------------------------------------------------------------------------

def compare_bits(sent, received, max_shift) -> Compare:
    """Align received on sent and count bit errors.

    At shift s the received stream lags the sent one by s bits: received[k] is compared with
    sent[k - s] for every k where both exist. The shift in 0..max_shift with the fewest errors is
    kept (ties: the smallest shift). No inversion is tried: a polarity slip shows as errors.
    The overlap is min(len(received) - s, len(sent)); to compare every sent bit at every shift,
    capture at least max_shift more bits than were sent. Every shift must overlap by >= 1 bit.
    """
    sent = check_bits(sent, "sent")
    received = check_bits(received, "received")
    if max_shift < 0:
        raise MeasureError(f"max_shift must be >= 0, got {max_shift}")
    best = None
    for s in range(max_shift + 1):
        n = min(len(received) - s, len(sent))
        if n < 1:
            raise MeasureError(
                f"shift {s}: no overlap of {len(sent)} sent, {len(received)} received")
        errors = int(np.count_nonzero(received[s:s + n] != sent[:n]))
        if best is None or errors < best.errors:
            best = Compare(shift=s, bits=n, errors=errors)
    return best


# --- eye --------------------------------------------------------------------------------------

def check_bits(bits, what) -> np.ndarray:
    """bits as an int array; raise unless every element is 0 or 1."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or np.any((bits != 0) & (bits != 1)):
        raise MeasureError(f"{what} must be a 1-D sequence of 0 and 1")
    return bits


def fold_height(samples, bits) -> np.ndarray:
    """Eye height at each phase: min over bit-1 rows - max over bit-0 rows of samples[k, phase].

    A class with no row gives -inf (no opening can be shown without both levels)."""
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        return np.full(samples.shape[1], -np.inf)
    return ones.min(axis=0) - zeros.max(axis=0)


def eye(t, v, t_first, ui, bits, nphase=100) -> Eye:
    """Eye of the differential waveform v(t) folded by the sent bits.

    Bit k occupies [t_first + k*ui, t_first + (k+1)*ui). At each phase p = j*ui/nphase, j < nphase,
    v is sampled at t_first + k*ui + p for every k, and
        height(p) = min(v | bits == 1) - max(v | bits == 0).
    The eye height is max height(p), at best_phase. The open span is the contiguous run of
    phases with height > 0 that holds best_phase; it may run over the UI edge, where a phase
    p + ui of bit k is the phase p of bit k + 1 (and p - ui that of bit k - 1), and it spans at most
    one UI. Its edges are the zero crossings of height(p), linearly interpolated between phases.
    """
    bits = check_bits(bits, "bits")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("eye needs at least one 1 and one 0 among the bits")
    if ui <= 0 or nphase < 2:
        raise MeasureError(f"eye needs ui > 0 and nphase >= 2, got {ui}, {nphase}")
    step = ui / nphase
    phases = np.arange(nphase) * step
    times = t_first + np.arange(len(bits))[:, None] * ui + phases[None, :]
    samples = sample(t, v, times.ravel()).reshape(times.shape)
    heights = fold_height(samples, bits)
    after = fold_height(samples[1:], bits[:-1])    # phase p + ui of bit k: slot k + 1
    before = fold_height(samples[:-1], bits[1:])   # phase p - ui of bit k: slot k - 1

    def height_at(j):
        """Height at phase j*step for j in -nphase..2*nphase-1."""
        if j < 0:
            return before[j + nphase]
        if j >= nphase:
            return after[j - nphase]
        return heights[j]

    best = int(np.argmax(heights))
    height = float(heights[best])
    best_phase = float(phases[best])
    if height <= 0:
        return Eye(height, 0.0, best_phase, best_phase, best_phase, heights, ui)
    lo = hi = best
    while hi - lo + 1 < nphase and height_at(hi + 1) > 0:
        hi += 1
    while hi - lo + 1 < nphase and height_at(lo - 1) > 0:
        lo -= 1
    if hi - lo + 1 >= nphase:                       # open at every phase: one full UI
        left, right = lo * step, lo * step + ui
    else:
        left = zero_phase(lo * step, height_at(lo), -step, height_at(lo - 1))
        right = zero_phase(hi * step, height_at(hi), step, height_at(hi + 1))
    return Eye(height, (right - left) / ui, best_phase, left, right, heights, ui)


def zero_phase(p_open, h_open, step, h_closed) -> float:
    """Phase where height crosses zero between an open phase and its closed neighbour at +step."""
    return p_open + step * h_open / (h_open - h_closed)


def find_eye(t, v, t0, ui, bits, max_lag_bits, nphase=100) -> tuple[int, Eye]:
    """Tallest eye over integer lags 0..max_lag_bits, bit k at t0 + (k + lag)*ui; (lag, Eye).

    Ties go to the smallest lag."""
    if max_lag_bits < 0:
        raise MeasureError(f"max_lag_bits must be >= 0, got {max_lag_bits}")
    best_lag, best_eye = 0, None
    for lag in range(max_lag_bits + 1):
        e = eye(t, v, t0 + lag * ui, ui, bits, nphase)
        if best_eye is None or e.height > best_eye.height:
            best_lag, best_eye = lag, e
    return best_lag, best_eye


def margins(sample_phase, eye) -> tuple[float, float]:
    """Sampling instant's distance to the eye's edges on a circle of one UI: (early_s, late_s).

    sample_phase is the sampling instant measured from any bit start of the fold
    (t_first + k*ui for any integer k), s. It is taken modulo ui and placed at p, p + ui or
    p - ui: the place within [left, right] if there is one, else the one nearest the eye.
    early = p - left and late = right - p, in s; a margin is negative when the instant lies
    outside the eye on that side.
    """
    ui = eye.ui
    if not (np.isfinite(ui) and ui > 0):
        raise MeasureError(f"eye carries no valid ui ({ui}): fold it with eye() or find_eye()")
    p = float(np.mod(sample_phase, ui))
    places = [p, p + ui, p - ui]
    best = max(places, key=lambda q: min(q - eye.left, eye.right - q))
    return best - eye.left, eye.right - best


# --- levels and energy --------------------------------------------------------------------------

def settled_swing(t, v, t_end_high, t_end_low, window) -> float:
    """Settled swing, V: mean of v over [t_end_high - window, t_end_high] minus its mean over
    [t_end_low - window, t_end_low] (the ends of a long run of ones and of zeros)."""
    return window_mean(t, v, t_end_high, window) - window_mean(t, v, t_end_low, window)


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, nbits) -> float:
    """Energy drawn from a supply per bit, J/bit:
    -vdd * integral(i_supply, t_start..t_stop) / nbits.

    i_supply is ngspice's current of the supply's voltage source, positive from its + node
    through the source to its - node, so a source delivering power reads negative."""
    if nbits < 1:
        raise MeasureError(f"nbits must be >= 1, got {nbits}")
    return -vdd * integral(t, i_supply, t_start, t_stop) / nbits


# --- edges --------------------------------------------------------------------------------------

def crossings(t, v, level, edge='rise') -> np.ndarray:
    """Times where v crosses level, linearly interpolated, s.

    A rising crossing is a step from v < level to v >= level, a falling one from v >= level to
    v < level; edge is 'rise', 'fall' or 'both'."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    t, v = check_wave(t, v)
    high = v >= level
    rise = ~high[:-1] & high[1:]
    fall = high[:-1] & ~high[1:]
    pick = {"rise": rise, "fall": fall, "both": rise | fall}[edge]
    i = np.flatnonzero(pick)
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def edge_check(t, v, vdd, period) -> tuple[int, int, int]:
    """Clock edge check: (edges, runts, short_pulses).

    edges: rising crossings of vdd/2. A pulse is the span between two successive crossings of
    vdd/2 (high pulse: rise then fall; low pulse: fall then rise); only whole pulses are judged.
    runts: high pulses whose peak stays below 0.9*vdd plus low pulses whose trough stays above
    0.1*vdd. short_pulses: pulses shorter than period/4.
    """
    t, v = check_wave(t, v)
    mid = 0.5 * vdd
    cross = crossings(t, v, mid, "both")    # rise and fall alternate; a rise first if v starts low
    first_is_rise = v[0] < mid
    runts = short = 0
    for n in range(len(cross) - 1):
        a, b = cross[n], cross[n + 1]
        inside = v[(t >= a) & (t <= b)]
        if (n % 2 == 0) == first_is_rise:       # high pulse
            peak = inside.max() if inside.size else mid
            runts += int(peak < 0.9 * vdd)
        else:                                   # low pulse
            trough = inside.min() if inside.size else mid
            runts += int(trough > 0.1 * vdd)
        short += int(b - a < 0.25 * period)
    return len(crossings(t, v, mid, "rise")), runts, short


# --- block benches ------------------------------------------------------------------------------

def step_pulse(t, v, t0, ui, dt, n) -> np.ndarray:
    """Symbol pulse of a step response: p[k] = (v(t0 + k*dt) - v(t0 + k*dt - ui)) / 2."""
    if ui <= 0 or dt <= 0 or n < 1:
        raise MeasureError(f"step_pulse needs ui > 0, dt > 0 and n >= 1, got {ui}, {dt}, {n}")
    times = t0 + np.arange(n) * dt
    return 0.5 * (sample(t, v, times) - sample(t, v, times - ui))


def exp_settling(t, v, t1, t2, t3):
    """(tau, final) of v = final + a*exp(-t/tau) through three equally spaced samples."""
    if not (t1 < t2 < t3) or not np.isclose(t3 - t2, t2 - t1, rtol=1e-6, atol=0):
        raise MeasureError(f"exp_settling needs equally spaced t1 < t2 < t3, got {t1}, {t2}, {t3}")
    v1, v2, v3 = sample(t, v, [t1, t2, t3])
    if v2 == v1:
        raise MeasureError("exp_settling: no change between the first two samples")
    ratio = (v3 - v2) / (v2 - v1)
    if not 0 < ratio < 0.99:
        raise MeasureError(f"exp_settling: the tail is not a decaying exponential "
                           f"(ratio {ratio:.4g})")
    tau = (t2 - t1) / -np.log(ratio)
    final = v3 + (v3 - v2) * ratio / (1 - ratio)
    return float(tau), float(final)


def launch_delays(ref_edges, out_edges) -> np.ndarray:
    """Each output edge's delay from the latest reference edge before it."""
    ref = np.asarray(ref_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    if ref.ndim != 1 or out.ndim != 1 or len(ref) == 0 or len(out) == 0:
        raise MeasureError("launch_delays needs non-empty 1-D edge lists")
    if np.any(np.diff(ref) <= 0):
        raise MeasureError("reference edges not strictly increasing")
    i = np.searchsorted(ref, out, side="right") - 1
    if np.any(i < 0):
        raise MeasureError("an output edge comes before every reference edge")
    return out - ref[i]


def delays_near(ref_edges, out_edges, expected) -> np.ndarray:
    """Each output edge's delay from the reference edge nearest to out - expected."""
    ref = np.asarray(ref_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    if ref.ndim != 1 or out.ndim != 1 or len(ref) < 2 or len(out) == 0:
        raise MeasureError("delays_near needs 1-D edge lists, two reference edges at least")
    if np.any(np.diff(ref) <= 0):
        raise MeasureError("reference edges not strictly increasing")
    target = out - expected
    i = np.clip(np.searchsorted(ref, target), 1, len(ref) - 1)
    i = np.where(np.abs(ref[i - 1] - target) < np.abs(ref[i] - target), i - 1, i)
    gap = np.abs(ref[i] - target)
    if np.any(gap > 0.25 * np.min(np.diff(ref))):
        raise MeasureError("an output edge lies far from every expected reference edge")
    return out - ref[i]


def paired_delays(ref_edges, out_edges, first, count) -> np.ndarray:
    """out[k] - ref[k] for k in first .. first + count - 1."""
    ref = np.asarray(ref_edges, dtype=float)
    out = np.asarray(out_edges, dtype=float)
    if first < 0 or count < 1:
        raise MeasureError(f"paired_delays needs first >= 0 and count >= 1, got {first}, {count}")
    if len(ref) < first + count or len(out) < first + count:
        raise MeasureError(f"paired_delays: {len(ref)} input and {len(out)} output edges, "
                           f"{first + count} needed")
    d = out[first:first + count] - ref[first:first + count]
    if np.any(d <= 0):
        raise MeasureError("an output edge precedes its input edge: the edges are not paired")
    return d


def flip_boundary(offsets, decisions) -> float:
    """Midpoint between the latest offset that flipped (1) and the earliest that did not (0)."""
    x = np.asarray(offsets, dtype=float)
    d = np.asarray(decisions, dtype=float)
    if x.ndim != 1 or x.shape != d.shape or np.any((d != 0) & (d != 1)):
        raise MeasureError("flip_boundary needs equal 1-D offsets and 0/1 decisions")
    if not (np.any(d == 1) and np.any(d == 0)):
        raise MeasureError("flip_boundary needs trials on both sides of the boundary")
    last_flip = x[d == 1].max()
    first_hold = x[d == 0].min()
    if last_flip >= first_hold:
        raise MeasureError(f"decisions are not monotonic in the offset ({last_flip:.4g} flipped, "
                           f"{first_hold:.4g} did not)")
    return float(0.5 * (last_flip + first_hold))


def bit_sum_table(weights) -> np.ndarray:
    """table[c] = sum of weights[i] over the set bits i of c."""
    w = np.asarray(weights, dtype=float)
    if w.ndim != 1 or len(w) < 1 or not np.all(np.isfinite(w)):
        raise MeasureError("bit_sum_table needs a 1-D list of finite weights")
    codes = np.arange(2 ** len(w))
    bits = (codes[:, None] >> np.arange(len(w))[None, :]) & 1
    return bits @ w


def interaction_table(weights, gamma: float, gamma2: float) -> np.ndarray:
    """table[c] = S + (S^2 - Q)(gamma + gamma2 S) over the set bits i of c."""
    # S = sum of weights[i], Q = sum of weights[i]^2: S^2 - Q holds each pair of bits twice
    w = np.asarray(weights, dtype=float)
    if not (np.isfinite(gamma) and np.isfinite(gamma2)):
        raise MeasureError(f"interaction_table needs finite gammas, not {gamma}, {gamma2}")
    s = bit_sum_table(w)
    q = bit_sum_table(w * w)
    return s + (s * s - q) * (gamma + gamma2 * s)


def interaction_fit(weights, codes, rises) -> tuple[float, float]:
    """gamma, gamma2 that put interaction_table through rises at two codes."""
    w = np.asarray(weights, dtype=float)
    s = bit_sum_table(w)
    q = bit_sum_table(w * w)
    if len(codes) != 2 or len(rises) != 2 or not np.all(np.isfinite(rises)):
        raise MeasureError(f"interaction_fit needs two codes and two finite rises: {codes}, {rises}")
    if any(int(c) != c or not 0 <= c < len(s) or bin(int(c)).count("1") < 2 for c in codes):
        raise MeasureError(f"interaction_fit needs codes of two or more set bits: {codes}")
    c = [int(x) for x in codes]
    pair = s[c] ** 2 - q[c]
    a = np.array([pair, pair * s[c]]).T
    if abs(np.linalg.det(a)) <= 1e-9 * np.max(np.abs(a)) ** 2:
        raise MeasureError(f"interaction_fit: codes {codes} do not fix two gammas")
    gamma, gamma2 = np.linalg.solve(a, np.asarray(rises, dtype=float) - s[c])
    return float(gamma), float(gamma2)
