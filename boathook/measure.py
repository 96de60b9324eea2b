# ============================================================================================
# measure.py: measurements on ngspice transient waveforms
# ============================================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or bit stream that cannot be measured (missing, garbled or out of range)."""


@dataclass
class Compare:
    """Received bits lag sent ones by `shift`, and `errors` of `bits` compared differ."""

    shift: int
    bits: int
    errors: int


@dataclass
class Eye:
    """Eye folded on one UI of the sent bits, in s and V."""

    height: float               # tallest opening, negative when closed
    width_ui: float             # 0 when closed
    best_phase: float           # in [0, ui)
    left: float                 # open span's edges, from the bit's start
    right: float                # past 0 or ui when the span wraps
    heights: np.ndarray         # at phases k * ui / nphase
    ui: float = float("nan")    # set by eye(), needed by margins()


# --- reading ------------------------------------------------------------------------------------

def read_wrdata(path, names) -> dict[str, np.ndarray]:
    """Time and the named vectors of a wrdata file (wr_singlescale, wr_vecnames).

    Names are matched without case, as ngspice writes them in lower case.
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
    """One data row of exactly `columns` numbers."""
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
    """v interpolated at `times`, each inside [t[0], t[-1]]."""
    t, v = check_wave(t, v)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(
            f"sample times {times.min():.4g}..{times.max():.4g} s"
            f" outside {t[0]:.4g}..{t[-1]:.4g} s")
    return np.interp(times, t, v)


def integral(t, v, t_start, t_stop) -> float:
    """Trapezoidal integral of v over [t_start, t_stop], ends interpolated."""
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
    """Received bits against sent ones at the lag 0..max_shift with the fewest errors.

    Ties go to the smallest lag, and no inversion is tried, so a polarity slip shows as errors.
    To compare every sent bit at every lag, capture max_shift more bits than were sent.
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
    """bits as an int array of 0 and 1 only."""
    bits = np.asarray(bits, dtype=int)
    if bits.ndim != 1 or np.any((bits != 0) & (bits != 1)):
        raise MeasureError(f"{what} must be a 1-D sequence of 0 and 1")
    return bits


def fold_height(samples, bits) -> np.ndarray:
    """Eye height at each phase, -inf unless both bit values occur."""
    ones, zeros = samples[bits == 1], samples[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        return np.full(samples.shape[1], -np.inf)
    return ones.min(axis=0) - zeros.max(axis=0)


def eye(t, v, t_first, ui, bits, nphase=100) -> Eye:
    """Eye of v(t) folded by the sent bits, bit k starting at t_first + k*ui.

    The open span around the best phase may run over the UI edge into the next or the last bit,
    up to one UI in all.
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
    if hi - lo + 1 >= nphase:                       # open at every phase, one full UI
        left, right = lo * step, lo * step + ui
    else:
        left = zero_phase(lo * step, height_at(lo), -step, height_at(lo - 1))
        right = zero_phase(hi * step, height_at(hi), step, height_at(hi + 1))
    return Eye(height, (right - left) / ui, best_phase, left, right, heights, ui)


def zero_phase(p_open, h_open, step, h_closed) -> float:
    """Phase where height crosses zero between an open phase and its closed neighbour at +step."""
    return p_open + step * h_open / (h_open - h_closed)


def find_eye(t, v, t0, ui, bits, max_lag_bits, nphase=100) -> tuple[int, Eye]:
    """(lag, Eye) of the tallest eye over lags 0..max_lag_bits, ties to the smallest lag."""
    if max_lag_bits < 0:
        raise MeasureError(f"max_lag_bits must be >= 0, got {max_lag_bits}")
    best_lag, best_eye = 0, None
    for lag in range(max_lag_bits + 1):
        e = eye(t, v, t0 + lag * ui, ui, bits, nphase)
        if best_eye is None or e.height > best_eye.height:
            best_lag, best_eye = lag, e
    return best_lag, best_eye


def margins(sample_phase, eye) -> tuple[float, float]:
    """(early, late) distance in s of a sampling phase to the eye's edges, modulo one UI.

    The phase is placed at p, p + ui or p - ui, inside the span if it can be, else nearest to it.
    A margin is negative outside the eye on its side.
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
    """Mean of v over the window before t_end_high less its mean before t_end_low (V)."""
    return window_mean(t, v, t_end_high, window) - window_mean(t, v, t_end_low, window)


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, nbits) -> float:
    """Energy drawn from a supply per bit (J).

    ngspice's source current flows from + through the source to -, so a supply delivering power
    reads negative.
    """
    if nbits < 1:
        raise MeasureError(f"nbits must be >= 1, got {nbits}")
    return -vdd * integral(t, i_supply, t_start, t_stop) / nbits


# --- edges --------------------------------------------------------------------------------------

def crossings(t, v, level, edge='rise') -> np.ndarray:
    """Interpolated times at which v crosses level, v at the level counting as high."""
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
    """(rising edges, runts, short pulses) of a clock, whole pulses only.

    A runt is a high pulse below 0.9 vdd or a low pulse above 0.1 vdd, and a short pulse lasts
    less than a quarter period.
    """
    t, v = check_wave(t, v)
    mid = 0.5 * vdd
    cross = crossings(t, v, mid, "both")    # alternate, a rise first if v starts low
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
    # S = sum of weights[i] and Q = sum of weights[i]^2, so S^2 - Q holds each pair twice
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
