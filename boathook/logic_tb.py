# ============================================================================================
# logic_tb.py: link emulator and cocotb cases around lane_logic
# ============================================================================================

from __future__ import annotations

import json
import math
import os
from collections import deque
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

import numpy as np

from boathook import prbs

UI_BITS = 8                 # bits in one rx_w or tx_d word
CODES = 128                 # delay codes
TRIM_CODES = 64
NOISE_MV = 1.0              # slicer input noise, sigma
AGGRESSOR_SHIFT_PS = 137.0  # the neighbouring pair's bit edges against the victim's
START_SKIP = 2              # decisions dropped before the first rx word, so that words are unaligned
FILL_WORDS = 6              # decisions queued before rx_w starts to move (latency in words)
BATCH_PAIRS = 16            # decision pairs worked out together (four words)
FILL_WORD = 0xFFFF          # sent while the transmitter stops, never a user word here
LOOPBACK_WORDS = 5          # rx_w is tx_d this many words later on the ideal loopback
WINDOW_DECISIONS = 1024     # each slicer's decisions in one long window (256 words of 8 bits)
CLEAN_ODDS = 1e-3           # odds of an error in one window below which a code reads open
SS_STRETCH = 1.2            # dline at ss spans 1544 ps against 1288 ps at tt

# clocks, ps
CLK_TX_PS = 4000
CLK_CFG_PS = 3998           # the bench's own oscillator, a little off clk_tx
RX_START_PS = 2700
TX_START_PS = 1300
RX_LATE_PS = 44_000         # receive clock's first edge after rst_n rises, a cycle later

# registers
CTRL, STATUS, TRIM, DELAY, SLIP, ERRORS, TIMEOUT, RUN, MARGIN = range(9)
ADDRESSES = 16
CTRL_START, CTRL_IDLE, CTRL_PRBS15, CTRL_TX_PRBS, CTRL_OVERRIDE, CTRL_RETRAIN = (1 << i for i in range(6))
ST_BUSY, ST_DONE, ST_TRIM_FAIL, ST_CENTRE_FAIL, ST_ALIGN_FAIL, ST_IDLE_ACK, ST_RETRAIN, ST_CAL = (
    1 << i for i in range(8))


class EmulatorError(Exception):
    """The link emulator cannot run on this model or snapshot."""


def decide(values_mv, threshold_mv, noise_mv) -> np.ndarray:
    """Slicer decisions: 1 where the input exceeds threshold plus noise."""
    values = np.asarray(values_mv, dtype=float)
    return (values > threshold_mv + np.asarray(noise_mv, dtype=float)).astype(np.uint8)


def word_bits(word: int) -> list[int]:
    """The 8 bits of a word, bit 0 first."""
    return list(WORD_BITS[word & 0xFF])


WORD_BITS = [tuple((w >> i) & 1 for i in range(UI_BITS)) for w in range(256)]


def bits_word(bits) -> int:
    """A word from 8 bits, the first in bit 0."""
    return sum(int(b) << i for i, b in enumerate(bits))


def pulse_span(snapshot: dict, ui_ps: float) -> int:
    """The longer of the two pulse tables, in whole UI."""
    try:
        pulse = snapshot["pulse"]
        samples = max(len(pulse["p_mv"]), len(pulse["x_mv"]))
        return math.ceil(samples * float(pulse["dt_ps"]) / ui_ps)
    except (KeyError, TypeError, ValueError) as e:
        raise EmulatorError(f"the snapshot's pulse tables are unreadable: {e!r}") from None


# --------------------------------------------------------------------------------------------
# Emulator


@dataclass
class Cursor:
    """A slicer's linear response at one delay code: v = base + h . tx + hx . aggressor."""

    base: float
    h: np.ndarray
    hx: np.ndarray
    main: int           # offset of the bit the slicer decides, relative to its cursor bit


class Emulator:
    """The analog path from tx_d to rx_w, built on the link model's pulses."""

    def __init__(self, snapshot: dict, link=None, offset_e=0.0, offset_o=0.0, noise_mv=NOISE_MV,
                 seed=1, far_tx="live", dead_codes=(), start_skip=START_SKIP, crosstalk=True):
        if far_tx not in ("live", "low", "parked"):
            raise EmulatorError(f"far_tx must be live, low or parked, got {far_tx!r}")
        if link is None:
            from boathook.model import Link
            link = Link.from_snapshot(snapshot)
        self.link = link
        self.ui = float(link.ui_ps)
        if not self.ui > 0:
            raise EmulatorError(f"the model's UI is {self.ui} ps")
        self.offset = {"e": float(offset_e), "o": float(offset_o)}
        self.noise_mv = float(noise_mv)
        self.rng = np.random.default_rng(seed)
        self.far_tx = far_tx
        self.dead = frozenset(dead_codes)
        self.blind = frozenset()                # codes whose decisions are coin tosses
        self.far_bits = None                    # the far transmitter's own pattern, once it switches
        self.far_at = 0
        self.crosstalk = crosstalk

        # response span, ISI before the cursor and latency after
        phases = [link.phase_ps(s, c) for s in "eo" for c in range(CODES)]
        self.ahead = max(0, math.ceil(max(phases) / self.ui)) + 2
        self.behind = pulse_span(snapshot, self.ui) + max(0, math.ceil(-min(phases) / self.ui)) + 2
        self.span = np.arange(self.behind + self.ahead + 1)
        self.cursors = {s: [self.cursor(s, c) for c in range(CODES)] for s in "eo"}
        self.check_linear()

        self.thresholds = np.array([link.threshold_mv(c) for c in range(TRIM_CODES)], dtype=float)
        aggressor = prbs.prbs15(32767, seed=0x1ACE)
        self.aggressor = np.array(aggressor, dtype=np.int8)
        self.aggressor_ring = np.concatenate((self.aggressor, self.aggressor[:self.behind + self.ahead + 1]))

        self.tx = np.zeros(1 << 16, dtype=np.int8)
        self.driven = np.zeros(1 << 16, dtype=np.int8)
        self.sent = 0
        self.next_pair = 0
        self.queue = deque()
        self.skip = start_skip
        self.started = False
        self.underflows = 0
        self.trim = {"e": 32, "o": 32}
        self.delay = 0
        self.drift = 0                          # clock-path drift since training, in codes
        self.trim_log = {"e": [], "o": []}      # [code, decisions, ones] dwell records during cal
        self.noise_block = np.zeros(0)
        self.noise_at = 0

    # --- model response --------------------------------------------------------------------

    def cursor(self, slicer: str, code: int) -> Cursor:
        """Linear response of one slicer at one code, taken from the model by single-bit probes."""
        tau = self.link.phase_ps(slicer, code)
        n = self.ahead + self.behind + 16
        j = self.ahead + 8
        zeros = np.zeros(n, dtype=int)
        one = zeros.copy()
        one[j] = 1
        out0 = np.asarray(self.link.sample(zeros, tau, agg_bits=zeros, crosstalk=self.crosstalk,
                                           agg_shift_ps=AGGRESSOR_SHIFT_PS), dtype=float)
        out1 = np.asarray(self.link.sample(one, tau, agg_bits=zeros, crosstalk=self.crosstalk,
                                           agg_shift_ps=AGGRESSOR_SHIFT_PS), dtype=float)
        outx = np.asarray(self.link.sample(zeros, tau, agg_bits=one, crosstalk=self.crosstalk,
                                           agg_shift_ps=AGGRESSOR_SHIFT_PS), dtype=float)
        if out0.shape != (n,) or out1.shape != (n,) or outx.shape != (n,):
            raise EmulatorError(f"the model's sample() returned {out0.shape}, expected ({n},)")
        if not (np.all(np.isfinite(out0)) and np.all(np.isfinite(out1)) and np.all(np.isfinite(outx))):
            raise EmulatorError(f"the model gives a non-finite sample at {slicer} code {code}")

        # bit j weighs on cursor k = j - d, for d from -behind to +ahead
        offsets = np.arange(-self.behind, self.ahead + 1)
        h = (out1 - out0)[j - offsets]
        hx = (outx - out0)[j - offsets]
        return Cursor(base=float(out0[j]), h=h, hx=hx, main=int(offsets[np.argmax(np.abs(h))]))

    def check_linear(self):
        """Raise unless the probed responses rebuild the model's own samples of a random pattern."""
        rng = np.random.default_rng(7)
        n = self.ahead + self.behind + 40
        bits = rng.integers(0, 2, n)
        agg = rng.integers(0, 2, n)
        for slicer, code in (("e", 0), ("o", CODES // 2), ("e", CODES - 1)):
            tau = self.link.phase_ps(slicer, code)
            direct = np.asarray(self.link.sample(bits, tau, agg_bits=agg, crosstalk=self.crosstalk,
                                                 agg_shift_ps=AGGRESSOR_SHIFT_PS), dtype=float)
            c = self.cursors[slicer][code]
            offsets = np.arange(-self.behind, self.ahead + 1)
            rebuilt = np.array([c.base + c.h @ bits[(k + offsets) % n] + c.hx @ agg[(k + offsets) % n]
                                for k in range(n)])
            worst = float(np.max(np.abs(direct - rebuilt)))
            if worst > 0.05:
                raise EmulatorError(
                    f"the model is not linear in its bits: {worst:.3f} mV off at {slicer} code {code}")

    # --- streams ---------------------------------------------------------------------------

    def set_codes(self, trim_e: int, trim_o: int, delay: int):
        """Codes the logic drives now."""
        for slicer, code in (("e", trim_e), ("o", trim_o)):
            if code != self.trim[slicer]:
                self.trim[slicer] = code
        self.delay = delay

    def is_dead(self) -> bool:
        """True while the delay code gives no receive clock."""
        return self.delay in self.dead

    def far_pattern(self, bits):
        """From now on the far transmitter sends these bits over and over, whatever tx_d holds."""
        bits = np.asarray(bits, dtype=np.int8)
        if len(bits) == 0 or len(bits) % UI_BITS or np.any((bits != 0) & (bits != 1)):
            raise EmulatorError(f"a far pattern is whole words of 0 and 1, not {len(bits)} bits")
        self.far_bits = bits
        self.far_at = 0

    def push(self, word: int, tx_en: int, tx_idle: int):
        """One clk_tx cycle of the far transmitter: tx_d, tx_en and tx_idle as ser8 takes them."""
        if self.far_tx == "low":
            bits = [0] * UI_BITS
        elif self.far_tx == "parked" or tx_idle:
            bits = [1] * UI_BITS
        elif self.far_bits is not None:
            bits = self.far_bits[self.far_at:self.far_at + UI_BITS]
            self.far_at = (self.far_at + UI_BITS) % len(self.far_bits)
        else:
            bits = word_bits(word)
        at = self.behind + self.sent
        if at + UI_BITS > len(self.tx):
            self.tx = np.concatenate((self.tx, np.zeros_like(self.tx)))
            self.driven = np.concatenate((self.driven, np.zeros_like(self.driven)))
        self.tx[at:at + UI_BITS] = bits
        self.driven[at:at + UI_BITS] = 1 if tx_en else 0
        self.sent += UI_BITS
        self.produce()

    def produce(self):
        """Decisions for every bit pair whose response is complete."""
        end = max(self.next_pair, (self.sent - self.ahead) // 2)
        if end - self.next_pair < BATCH_PAIRS:
            return
        first = self.next_pair
        self.next_pair = end
        if end == first or self.is_dead():
            return
        decisions = np.empty(2 * (end - first), dtype=np.uint8)
        code = min(max(self.delay + self.drift, 0), CODES - 1)

        # every bit's window of the pattern and of the aggressor, both slicers at once
        bits = np.arange(2 * first, 2 * end)
        tx_rows = self.tx[bits[:, None] + self.span]
        if self.crosstalk:
            agg_rows = self.aggressor_ring[((bits - self.behind) % len(self.aggressor))[:, None]
                                           + self.span]
        for slicer, parity in (("e", 0), ("o", 1)):
            c = self.cursors[slicer][code]
            k = bits[parity::2]
            v = c.base + tx_rows[parity::2] @ c.h
            if self.crosstalk:
                v += agg_rows[parity::2] @ c.hx
            floating = self.driven[self.behind + k + c.main] == 0
            v[floating] = 0.0
            threshold = self.thresholds[self.trim[slicer]] + self.offset[slicer]
            d = decide(v, threshold, self.noise(len(k)))
            if code in self.blind:
                driven = ~floating
                d[driven] = self.rng.integers(0, 2, int(driven.sum()))
            if floating.any():
                self.log_trim(slicer, int(floating.sum()), int(d[floating].sum()))
            decisions[parity::2] = d
        out = decisions.tolist()
        if self.skip > 0:
            dropped = min(self.skip, len(out))
            self.skip -= dropped
            out = out[dropped:]
        self.queue.extend(out)

    def noise(self, n: int) -> np.ndarray:
        """The next n noise samples, mV, drawn in blocks."""
        if self.noise_at + n > len(self.noise_block):
            self.noise_block = self.rng.normal(0.0, self.noise_mv, 1 << 16)
            self.noise_at = 0
        self.noise_at += n
        return self.noise_block[self.noise_at - n:self.noise_at]

    def log_trim(self, slicer, decisions, ones):
        """Count decisions and ones at each trim code the floating input sees."""
        log = self.trim_log[slicer]
        code = self.trim[slicer]
        if not log or log[-1][0] != code:
            log.append([code, 0, 0])
        log[-1][1] += decisions
        log[-1][2] += ones

    def pop_word(self) -> int:
        """The next rx_w, bit 0 the earliest decision, zero until the queue first fills."""
        if not self.started:
            if len(self.queue) < FILL_WORDS * UI_BITS:
                return 0
            self.started = True
        if len(self.queue) < UI_BITS:
            self.underflows += 1
            return 0
        pop = self.queue.popleft
        word = 0
        for i in range(UI_BITS):
            word |= pop() << i
        return word

    def slip(self, n: int):
        """Lose n decisions, as des2to8's divider does on an extra clock edge."""
        for _ in range(min(n, len(self.queue))):
            self.queue.popleft()

    # --- the model's own verdict -----------------------------------------------------------

    def margins(self, trim_e: int, trim_o: int, periods: int = 16) -> np.ndarray:
        """Noiseless worst margin (mV) of the interleaved PRBS7 stream at every delay code."""
        n = 127 * periods
        bits = np.array(prbs.prbs7(127) * periods, dtype=int)
        agg = self.aggressor[np.arange(n) % len(self.aggressor)]
        offsets = np.arange(-self.behind, self.ahead + 1)
        k_all = np.arange(n)
        index = (k_all[:, None] + offsets[None, :]) % n
        tx_rows, agg_rows = bits[index], agg[index]
        threshold = {"e": self.thresholds[trim_e] + self.offset["e"],
                     "o": self.thresholds[trim_o] + self.offset["o"]}
        shifts = np.arange(-self.behind, self.ahead + 1)

        # the bit each decision should give under every shift, one row a shift
        wanted = {}
        for parity in (0, 1):
            k = k_all[parity::2]
            wanted[parity] = bits[(k[None, :] + shifts[:, None]) % n] == 1

        worst = np.full(CODES, -np.inf)
        for code in range(CODES):
            if code in self.dead or code in self.blind or self.far_tx != "live":
                continue
            per_shift = np.full(len(shifts), np.inf)
            for slicer, parity in (("e", 0), ("o", 1)):
                c = self.cursors[slicer][code]
                rows = slice(parity, None, 2)
                v = c.base + tx_rows[rows] @ c.h
                if self.crosstalk:
                    v = v + agg_rows[rows] @ c.hx
                signed = np.where(wanted[parity], v - threshold[slicer], threshold[slicer] - v)
                per_shift = np.minimum(per_shift, signed.min(axis=1))
            worst[code] = float(per_shift.max())
        return worst


def open_runs(margins, floor_mv=0.0) -> list[tuple[int, int]]:
    """Runs (first, last) of codes whose margin exceeds floor_mv."""
    runs, start = [], None
    for code, m in enumerate(list(margins) + [-np.inf]):
        if m > floor_mv and start is None:
            start = code
        elif m <= floor_mv and start is not None:
            runs.append((start, code - 1))
            start = None
    return runs


def edge_uncertainty(margins, run, noise_mv: float) -> tuple[int, int]:
    """Codes at the low and the high end of an open run that a window's noise may close."""
    m = np.asarray(margins, dtype=float)
    first, last = run
    if m.ndim != 1 or np.any(np.isnan(m)) or not 0 <= first <= last < len(m):
        raise ValueError(f"run {run} on {m.shape} margins, or margins that are not numbers")
    if not (math.isfinite(noise_mv) and noise_mv >= 0):
        raise ValueError(f"noise must be a finite sigma of 0 or more, not {noise_mv}")
    inside = m[first:last + 1]
    if not np.all(inside > 0):
        raise ValueError(f"codes {first}-{last} are not an open run")

    # a code whose worst margin is below this limit shows an error in one window with odds
    # of CLEAN_ODDS or more
    limit = noise_mv * NormalDist().inv_cdf(1.0 - CLEAN_ODDS / WINDOW_DECISIONS)
    weak = inside <= limit
    if weak.all():
        return len(inside), len(inside)
    return int(np.argmax(~weak)), int(np.argmax(~weak[::-1]))


def centring_verdict(delay: int, margins, noise_mv: float = NOISE_MV,
                     codes: int = CODES) -> tuple[bool, str]:
    """Whether delay lies within 2 codes, and the noise's edge uncertainty, of a whole run's centre."""
    runs = open_runs(margins)
    inside = [r for r in runs if r[0] <= delay <= r[1]]
    if not inside:
        return False, f"delay {delay} outside every error-free run {runs}"
    first, last = inside[0]
    if first == 0 or last == codes - 1:
        return False, f"delay {delay} in run {first}-{last}, cut by the range's end"
    low, high = edge_uncertainty(margins, (first, last), noise_mv)
    centre = 0.5 * (first + last)
    allowed = 2.0 + 0.5 * max(low, high)
    note = (f"delay {delay} is {delay - centre:+.1f} codes from run {first}-{last}'s centre "
            f"(allowed {allowed:.1f}, {low} and {high} codes at its ends within the noise)")
    if abs(delay - centre) > allowed:
        return False, note
    return True, f"{note}, margin {margins[delay]:.1f} mV"


def logged_runs(delay_errors, codes: int = CODES) -> list[tuple[int, int]]:
    """Error-free runs of codes in a sweep's log of (code, errors), the last entry of a code kept."""
    seen = {}
    for code, errors in delay_errors:
        if not 0 <= code < codes:
            raise ValueError(f"code {code} in the sweep's log")
        seen[code] = errors
    missing = sorted(set(range(codes)) - seen.keys())
    if missing:
        raise ValueError(f"the sweep's log lacks {len(missing)} codes, the first {missing[0]}")
    return open_runs([1.0 if seen[c] == 0 else -1.0 for c in range(codes)])


def kept_run(runs, codes: int = CODES, longer_by: int = 2):
    """The run centring keeps: the earliest complete one unless a later one is longer by more
    than longer_by codes, else the first of the longest, else None."""
    kept = None
    for first, last in runs:
        if not 0 <= first <= last < codes:
            raise ValueError(f"run {first}-{last} outside codes 0-{codes - 1}")
        if first > 0 and last < codes - 1:
            if kept is None or last - first > kept[1] - kept[0] + longer_by:
                kept = (first, last)
    if kept is None:
        for first, last in runs:
            if kept is None or last - first > kept[1] - kept[0]:
                kept = (first, last)
    return kept


def run_choice_verdict(delay_errors, result: dict) -> tuple[bool, str]:
    """RUN and DELAY against the run that the rule keeps among the sweep's own readings."""
    try:
        kept = kept_run(logged_runs(delay_errors))
    except ValueError as e:
        return False, f"the sweep's log cannot be judged: {e}"
    if kept is None:
        return False, "no error-free code in the sweep's log"
    length = kept[1] - kept[0] + 1
    delay = kept[0] + (length - 1) // 2
    ok = (result["run_first"], result["run_length"], result["delay"]) == (kept[0], length, delay)
    return ok, (f"RUN {result['run_first']}+{result['run_length']}, the sweep's readings keep "
                f"{kept[0]}+{length} with delay {delay}")


# --------------------------------------------------------------------------------------------
# Synthetic snapshot


def synthetic_snapshot() -> dict:
    """A made-up tt snapshot of the documented form, for work before the block benches' own."""
    ui, dt = 500.0, 2.0
    t = np.arange(0.0, 32 * ui, dt)

    def step(t0, settled, tau, peak, tau_peak):
        x = np.clip(t - t0, 0.0, None)
        rise = 1.0 - np.exp(-x / tau)
        return rise * (settled + peak * np.exp(-x / tau_peak))

    s = step(180.0, 190.0, 350.0, 20.0, 400.0)              # victim's step, pre-emphasis overshoot
    xs = step(180.0, 0.0, 40.0, 120.0, 120.0)               # aggressor's coupled blip
    ui_samples = int(ui / dt)

    def pulse(step_mv):
        delayed = np.concatenate((np.zeros(ui_samples), step_mv[:-ui_samples]))
        return (step_mv - delayed) / 2.0

    bit_ps = [8.5 * 2 ** i for i in range(7)]
    bit_mv = [1.9 * 2 ** i for i in range(6)]
    thr0 = -60.8
    return {
        "generator": "synthetic: boathook.logic_tb.synthetic_snapshot() (not a block bench run)",
        "corner": "tt", "vdd": 1.8, "temp": 25.0, "ui_ps": ui,
        "pulse": {"dt_ps": dt, "p_mv": [round(v, 4) for v in pulse(s)],
                  "x_mv": [round(v, 4) for v in pulse(xs)], "t_pad_ps": 120.0},
        "clock": {"lat_q_ps": 150.0, "lat_e_ps": 2390.0, "lat_o_ps": 2396.0, "aperture_e_ps": 40.0,
                  "aperture_o_ps": 40.0, "dcd_ps": 6.0, "supply_ps_per_v": -900.0},
        "delay": {"d0_ps": 1650.0, "bit_ps": bit_ps, "d63_ps": sum(bit_ps[:6]),
                  "d127_ps": sum(bit_ps), "gamma_per_ps": 0.0, "gamma2_per_ps2": 0.0,
                  "d_ps": [sum(b for i, b in enumerate(bit_ps) if c >> i & 1) for c in range(CODES)]},
        "trim": {"thr0_mv": thr0, "bit_mv": bit_mv,
                 "thr_mv": [round(thr0 + sum(b for i, b in enumerate(bit_mv) if c >> i & 1), 3)
                            for c in range(TRIM_CODES)]},
        "slicer": {"sensitivity_mv": 5.0},
    }


# --------------------------------------------------------------------------------------------
# Cases


@dataclass
class Case:
    """One bench case: what it does to the link and what the logic must end with."""

    name: str
    about: str
    offset_e: float = 0.0
    offset_o: float = 0.0
    far_tx: str = "live"
    expect: str = "trained"         # trained, trim_fail or centre_fail
    dead: bool = False
    glitch: bool = False
    wrap: bool = False
    words: bool = False
    idle: bool = False
    drift: bool = False
    window: str = ""                # prbs7 or prbs15: errors placed at a window's edges
    registers: bool = False
    timeouts: bool = False
    rx_late: bool = False           # receive clock starts after the reset's release
    stop_phase: int = 0             # gb8to16's phase at each receive stop
    loopback: bool = False          # rx_w is tx_d LOOPBACK_WORDS later, no model
    changes: str = ""               # mode changes under the monitor: prbs15, user, idle, far_early
    later_longer: int = -1          # two complete runs, the later this many codes longer


def reach(snapshot: dict) -> dict:
    """Offsets the trim can just cancel: up (code 0 end) and down (code 63 end), and end steps."""
    thr = np.asarray(snapshot["trim"]["thr_mv"], dtype=float)
    return {"up": -thr[0], "down": thr[-1], "lsb_low": thr[1] - thr[0], "lsb_high": thr[-1] - thr[-2]}


def cases(snapshot: dict) -> list[Case]:
    """The bench's cases on a snapshot."""
    r = reach(snapshot)
    edge_up = r["up"] - 0.5 * r["lsb_low"]
    edge_down = r["down"] - 0.5 * r["lsb_high"]
    return [
        Case("nominal", "no added offset, user words after training", words=True),
        Case("offset_plus20", "slicer_e +20 mV, slicer_o -20 mV", 20.0, -20.0),
        Case("offset_minus20", "slicer_e -20 mV, slicer_o +20 mV", -20.0, 20.0),
        Case("offset_half", "slicer_e +0.5 mV, slicer_o -0.5 mV", 0.5, -0.5),
        Case("reach_edge", f"slicer_e +{edge_up:.1f} mV, slicer_o -{edge_down:.1f} mV "
             "(reach less half a step)", edge_up, -edge_down),
        Case("reach_edge_swapped", f"slicer_e -{edge_down:.1f} mV, slicer_o +{edge_up:.1f} mV",
             -edge_down, edge_up),
        Case("beyond_reach_plus", f"slicer_e +{r['up'] + 5:.1f} mV (reach + 5 mV)",
             r["up"] + 5.0, 0.0, expect="trim_fail"),
        Case("beyond_reach_minus", f"slicer_o -{r['down'] + 5:.1f} mV (reach + 5 mV)",
             0.0, -(r["down"] + 5.0), expect="trim_fail"),
        Case("silent_tx_low", "far TX dead, driving zeros", far_tx="low", expect="centre_fail"),
        Case("silent_tx_parked", "far TX parked, driving ones", far_tx="parked",
             expect="centre_fail"),
        Case("dead_clock_range", "trained, then retrained with no receive clock over 40 codes "
             "after the first eye; DELAY must return to the first training's code", dead=True),
        Case("rx_clock_glitch", "rx_clk250 glitch and 2-bit slip at code changes in the eye",
             glitch=True, words=True),
        Case("eye_wraps_code0", "latency shifted so an eye straddles code 0", wrap=True),
        Case("idle_wake", "train, words, idle and wake four times, words and codes kept",
             words=True, idle=True),
        Case("idle_wake_rx_late", "as idle_wake with the receive clock a cycle later against "
             "its reset, so that the receiver stops in the other word phase",
             words=True, idle=True, rx_late=True, stop_phase=1),
        Case("drift_monitor", "clock path drifts late a code at a time after training; "
             "retrain_req must rise while the kept code is still error-free", drift=True),
        Case("monitor_prbs15", "five-word loopback, monitor on: PRBS7 to PRBS15 while a centre "
             "window counts, back to PRBS7 and to PRBS15 again while side windows count; no "
             "retrain_req, ERRORS 0, delay back at the centre, windows going on",
             loopback=True, changes="prbs15"),
        Case("monitor_user_words", "five-word loopback, monitor on: PRBS to user words while a "
             "centre window counts, back to PRBS, to user words while a side window counts; no "
             "retrain_req, ERRORS 0, delay back at the centre, user words equal",
             loopback=True, changes="user"),
        Case("monitor_idle", "five-word loopback, monitor on: idle while a centre window counts "
             "and while a side window counts, each followed by a wake; no retrain_req, ERRORS 0, "
             "delay at the centre while idle", loopback=True, changes="idle"),
        Case("monitor_far_tx_early", "monitor on: the far transmitter switches to PRBS15 as a late "
             "side window counts, the receiver's register one window later; no retrain_req",
             changes="far_early"),
        Case("drift_after_prbs15", "monitor on: PRBS7 to PRBS15 while a side window counts, then "
             "the clock path drifts late; retrain_req must rise, and only while the kept code is "
             "still error-free", changes="prbs15", drift=True),
        Case("two_runs_earliest", "dline stretched to ss's range, two complete runs cut to n and "
             "n + 2 codes by blinded codes; the earlier must be kept", later_longer=2),
        Case("two_runs_later_longer", "as two_runs_earliest with the later run n + 3 codes; the "
             "later must be kept", later_longer=3),
        Case("window_edges_prbs7", "PRBS7 errors in a window's first and last words and "
             "just outside, each window's count against the checker's equations", window="prbs7"),
        Case("window_edges_prbs15", "as window_edges_prbs7 in PRBS15", window="prbs15"),
        Case("register_reads", "after training: back-to-back reads of every address, reads "
             "right after writes, addresses 9 to 15", registers=True),
        Case("timeout_loads", "TIMEOUT 0 and then 1: training ends in trim_fail by time-out",
             expect="trim_fail", timeouts=True),
    ]


def shifted_for_wrap(snapshot: dict) -> dict:
    """The snapshot with its clock latency moved so that the first whole eye's centre is code 0."""
    emu = Emulator(snapshot, noise_mv=0.0)
    runs = [r for r in open_runs(emu.margins(32, 32)) if r[0] > 0 and r[1] < CODES - 1]
    if not runs:
        raise EmulatorError("no whole error-free run of codes to move onto code 0")
    centre = (runs[0][0] + runs[0][1]) // 2
    shift = float(snapshot["delay"]["d_ps"][centre])
    moved = json.loads(json.dumps(snapshot))
    moved["clock"]["lat_e_ps"] += shift
    moved["clock"]["lat_o_ps"] += shift
    runs = open_runs(Emulator(moved, noise_mv=0.0).margins(32, 32))
    if not runs or runs[0][0] != 0:
        raise EmulatorError(f"the moved eye does not straddle code 0: runs {runs}")
    return moved


def stretched(snapshot: dict, factor: float) -> dict:
    """The snapshot with every delay code's delay `factor` times as long."""
    from boathook import measure

    if not (math.isfinite(factor) and factor > 0):
        raise EmulatorError(f"a delay stretch must be a positive factor, not {factor}")
    moved = json.loads(json.dumps(snapshot))
    try:
        delay = moved["delay"]
        bit_ps = [float(b) * factor for b in delay["bit_ps"]]
        gamma = float(delay["gamma_per_ps"]) / factor
        gamma2 = float(delay["gamma2_per_ps2"]) / factor ** 2
    except (KeyError, TypeError, ValueError) as e:
        raise EmulatorError(f"the snapshot's delay table is unreadable: {e!r}") from None

    # the interaction table scales with its weights when gamma goes as 1/f and gamma2 as 1/f^2
    table = [float(v) for v in measure.interaction_table(bit_ps, gamma, gamma2)]
    delay.update(bit_ps=bit_ps, gamma_per_ps=gamma, gamma2_per_ps2=gamma2, d_ps=table,
                 d63_ps=table[63], d127_ps=table[127])
    return moved


def two_runs(emu: Emulator, later_longer: int) -> tuple[frozenset, tuple, tuple]:
    """Blinded codes that leave only the first two complete runs, cut to n and n + later_longer."""
    margins = emu.margins(32, 32)
    complete = [r for r in open_runs(margins) if r[0] > 0 and r[1] < CODES - 1]
    if len(complete) < 2:
        raise EmulatorError(f"two complete runs wanted, the model gives {complete}")

    # each cut lies inside its run, clear of the codes that the noise may close, and a code
    # more for the trim's residual offset
    solid = []
    for run in complete[:2]:
        low, high = edge_uncertainty(margins, run, emu.noise_mv)
        solid.append((run[0] + low + 1, run[1] - high - 1))
    n = min(solid[0][1] - solid[0][0] + 1, solid[1][1] - solid[1][0] + 1 - later_longer)
    if n < 8:
        raise EmulatorError(f"runs {complete[:2]} are too short to cut to n and n + {later_longer}")
    cuts = []
    for (first, last), length in zip(solid, (n, n + later_longer)):
        start = first + (last - first + 1 - length) // 2
        cuts.append((start, start + length - 1))
    kept = {c for first, last in cuts for c in range(first, last + 1)}
    return frozenset(set(range(CODES)) - kept), cuts[0], cuts[1]


def dead_codes(snapshot: dict) -> range:
    """The 40 codes after the end of the first whole eye."""
    emu = Emulator(snapshot, noise_mv=0.0)
    runs = [r for r in open_runs(emu.margins(32, 32)) if r[0] > 0 and r[1] < CODES - 1]
    if not runs:
        raise EmulatorError("no whole error-free run of codes to put a dead range beside")
    return range(runs[0][1] + 1, min(CODES, runs[0][1] + 41))


def compare_words(sent: list[int], received: list[int], least: int) -> tuple[bool, str]:
    """Received words from the first sent one on must be the sent ones in order, at least `least`."""
    ok, note = word_order(sent, received, least)
    if ok or FILL_WORD in sent:
        return ok, note
    fill = sum(1 for w in received[received.index(sent[0]):] if w == FILL_WORD) if sent[0] in received else 0
    if fill:
        bare_ok, bare = word_order(sent, [w for w in received if w != FILL_WORD], least)
        note += (f"; {fill} idle-fill words {FILL_WORD:#06x} flagged valid among them, without "
                 f"which {'the words are equal' if bare_ok else bare}")
    return ok, note


def word_order(sent: list[int], received: list[int], least: int) -> tuple[bool, str]:
    """The plain comparison behind compare_words."""
    if not sent:
        return False, "no user word was taken"
    if sent[0] not in received:
        return False, f"the first user word {sent[0]:#06x} never arrived ({len(received)} words seen)"
    tail = received[received.index(sent[0]):]
    for i, word in enumerate(tail):
        if i >= len(sent):
            return False, f"word {i} ({word:#06x}) arrived but only {len(sent)} were sent"
        if word != sent[i]:
            return False, f"word {i}: {word:#06x} arrived, {sent[i]:#06x} sent"
    if len(tail) < least:
        return False, f"only {len(tail)} words arrived, {least} expected"
    return True, f"{len(tail)} words equal"


def case_by_name(snapshot: dict, name: str) -> Case:
    """A bench case, or the training run that train() asks for."""
    if name == "train":
        return Case("train", "the whole training at zero added offset")
    for case in cases(snapshot):
        if case.name == name:
            return case
    raise EmulatorError(f"no case named {name!r}")


# --------------------------------------------------------------------------------------------
# Loopback


class Loopback:
    """An ideal link: rx_w is tx_d LOOPBACK_WORDS words later, coin tosses while tx_en is low."""

    def __init__(self, seed: int):
        self.queue = deque()
        self.rng = np.random.default_rng(seed)
        self.started = False
        self.underflows = 0

    def set_codes(self, trim_e: int, trim_o: int, delay: int):
        pass

    def is_dead(self) -> bool:
        return False

    def slip(self, n: int):
        pass

    def push(self, word: int, tx_en: int, tx_idle: int):
        if not tx_en:
            word = int(self.rng.integers(0, 256))
        elif tx_idle:
            word = 0xFF
        self.queue.append(word & 0xFF)

    def pop_word(self) -> int:
        if not self.started:
            if len(self.queue) < LOOPBACK_WORDS:
                return 0
            self.started = True
        if not self.queue:
            self.underflows += 1
            return 0
        return self.queue.popleft()


# --------------------------------------------------------------------------------------------
# Checker reference

CHECKER_TAPS = {"prbs7": (6, 7), "prbs15": (14, 15)}


def checker_flags(bits, pattern: str) -> list[int]:
    """prbs_chk's flag for each bit: a tap mismatch, or a zero run longer than the pattern holds."""
    if pattern not in CHECKER_TAPS:
        raise ValueError(f"pattern must be prbs7 or prbs15, got {pattern!r}")
    near, far = CHECKER_TAPS[pattern]
    b = [int(x) for x in bits]
    if any(x not in (0, 1) for x in b):
        raise ValueError("bits must be 0 or 1")
    flags = []
    for n in range(len(b)):
        if n < far:
            flags.append(0)
            continue
        mismatch = b[n] ^ b[n - near] ^ b[n - far]
        zeros = not any(b[n - far:n + 1])
        flags.append(int(mismatch or zeros))
    return flags


def window_count(words: list[int], counted: list[int], pattern: str) -> int:
    """The unpipelined checker's count: flags over the bits of the words counted."""
    bits = [b for w in words for b in word_bits(w)]
    flags = checker_flags(bits, pattern)
    return sum(sum(flags[UI_BITS * i:UI_BITS * (i + 1)]) for i in counted)


# bits flipped in each window, by the word's place: before, first, last, after
WINDOW_FLIPS = (
    {},
    {"first": 0x01},
    {"last": 0x01},
    {"before": 0x80, "after": 0x01},
    {"before": 0x80, "first": 0x01, "last": 0x01, "after": 0x01},
)


class WindowLink:
    """An error-free PRBS receive stream with bits flipped at the meter's window edges."""

    def __init__(self, dut, pattern: str):
        length = 127 if pattern == "prbs7" else 32767
        source = prbs.prbs7(length) if pattern == "prbs7" else prbs.prbs15(length)
        self.bits = source * UI_BITS        # a whole number of periods and of words
        self.dut = dut
        self.pattern = pattern
        self.at = 0
        self.words: list[int] = []
        self.counted: list[int] = []
        self.windows: list[dict] = []
        self.acknowledge = 0
        self.underflows = 0

    def set_codes(self, trim_e: int, trim_o: int, delay: int):
        pass

    def push(self, word: int, tx_en: int, tx_idle: int):
        pass

    def is_dead(self) -> bool:
        return False

    def slip(self, n: int):
        pass

    def place(self, state: int, count: int, count_zero: int) -> str:
        """The place of the next word, from the meter's state now: the next edge moves it on."""
        if state == 1 and count_zero:
            return "first"
        if state == 1 and count == 1:
            return "before"
        if state == 2 and not count_zero and count == 1:
            return "last"
        if state == 2 and count_zero:
            return "after"
        return ""

    def pop_word(self) -> int:
        meter = self.dut.meter
        index = len(self.words)
        if index and value(self.dut.checker_count):
            self.counted.append(index - 1)
        acknowledge = value(meter.acknowledge)
        if acknowledge != self.acknowledge and self.windows:
            self.acknowledge = acknowledge
            self.windows[-1]["errors"] = value(self.dut.errors)

        place = self.place(value(meter.state), value(meter.count), value(meter.count_zero))
        if place == "before":
            self.windows.append({"before": index})
        elif self.windows and place:
            self.windows[-1][place] = index
        number = min(len(self.windows) - 1, len(WINDOW_FLIPS) - 1)
        flips = WINDOW_FLIPS[number].get(place, 0) if self.windows and place else 0

        start = self.at % len(self.bits)
        word = bits_word(self.bits[start:start + UI_BITS]) ^ flips
        self.at += UI_BITS
        self.words.append(word)
        return word

    def verdicts(self) -> list[tuple[bool, str]]:
        """Each finished window: its counted words and the checker's count against the reference."""
        checks = []
        for n, w in enumerate(self.windows):
            if not {"first", "last", "after", "errors"} <= w.keys():
                continue
            span = [i for i in self.counted if w["before"] < i < w["after"]]
            whole = span == list(range(w["first"], w["last"] + 1))
            expected = window_count(self.words, span, self.pattern)
            checks.append((whole and w["errors"] == expected,
                           f"window {n}: words {w['first']}-{w['last']}"
                           f"{'' if whole else ' (counted ' + str(span[:1]) + '...)'}, "
                           f"errors {w['errors']}, expected {expected}"))
        return checks


# --------------------------------------------------------------------------------------------
# cocotb side

TRAIN_LIMIT_PS = 2_500_000_000                  # 2.5 ms of simulated time for one training
POLL_PS = 128 * CLK_CFG_PS
DEAD_TIMEOUT = 0x00C0                           # 49152 clk_cfg cycles a step, a sweep takes 38000


class UnknownValue(Exception):
    """A signal read X or Z."""


def value(handle) -> int:
    """A signal's value; UnknownValue when any of its bits holds X or Z."""
    raw = getattr(handle, "_handle", None)
    bits = raw.get_signal_val_binstr() if raw is not None else str(handle.value)   # past LogicArray
    try:
        return int(bits, 2)
    except ValueError:
        name = getattr(handle, "_path", None) or getattr(handle, "_name", repr(handle))
        raise UnknownValue(f"{name} reads {bits}") from None


class Bench:
    """The logic's surroundings: clocks, far transmitter, receiver and register port."""

    def __init__(self, dut, emu: Emulator, case: Case, seed: int):
        from cocotb.triggers import Lock
        self.dut = dut
        self.emu = emu
        self.case = case
        self.lock = Lock()
        self.words = np.random.default_rng(seed + 100)
        self.sent: list[int] = []
        self.received: list[int] = []
        self.delay_errors: list[tuple[int, int]] = []
        self.glitch_codes: set[int] = set()
        self.glitch_pending = False
        self.glitches = 0
        self.tx_stopped_cycles = 0
        self.rx_stopped_cycles = 0
        self.logging_errors = False
        self.unknown: UnknownValue | None = None
        self.stop_phases: list[int] = []
        self.double_valid = 0
        self.rx_valid = 0
        self.rx_running = 1

    def next_word(self) -> int:
        """A random user word, never the idle fill."""
        return int(self.words.integers(0, FILL_WORD))

    def start(self, coroutine):
        """Run a coroutine beside the case; an unknown value it reads ends the case."""
        import cocotb

        async def guarded():
            try:
                await coroutine
            except UnknownValue as e:
                if self.unknown is None:
                    self.unknown = e

        cocotb.start_soon(guarded())

    def check(self):
        """Raise the first unknown value that a coroutine beside the case has read."""
        if self.unknown is not None:
            raise self.unknown

    async def follow(self, handle, held: dict, name: str):
        """Keep held[name] at a signal's value, woken only when it changes."""
        change = handle.value_change
        while True:
            await change
            held[name] = value(handle)

    def held(self, signals: dict) -> dict:
        """The values of signals {name: handle}, followed from now on.

        A followed value equals a read at the sampling edge only while the signal never
        changes in the same time step as that edge, so only registered outputs on other
        edges are followed: clk_cfg rises at odd ps and clk_tx falls at even ps, clk_tx
        rises half a cycle from its fall, and rx_clk250 rises 2 ns before its fall."""
        held = {}
        for name, handle in signals.items():
            if handle is not None:
                held[name] = value(handle)
                self.start(self.follow(handle, held, name))
        return held

    async def tx_loop(self):
        from cocotb.triggers import FallingEdge
        dut, emu = self.dut, self.emu
        clk, tx_d, din = dut.clk_tx, dut.tx_d, dut.din
        tx_run = getattr(dut, "tx_run", None)
        held = self.held({"trim_e": dut.trim_e, "trim_o": dut.trim_o, "delay": dut.delay,
                          "tx_en": dut.tx_en, "tx_idle": dut.tx_idle, "din_take": dut.din_take,
                          "tx_run": tx_run})
        falling = FallingEdge(clk)
        taken = False
        last_delay = held["delay"]
        while True:
            await falling
            if taken:
                din.value = self.next_word()
                taken = False
            word = value(tx_d)
            delay = held["delay"]
            emu.set_codes(held["trim_e"], held["trim_o"], delay)
            emu.push(word, held["tx_en"], held["tx_idle"])
            if delay != last_delay:
                if self.logging_errors:
                    self.start(self.log_errors(last_delay))
                if delay in self.glitch_codes:
                    self.glitch_pending = True
                last_delay = delay
            if held["din_take"]:
                self.sent.append(value(din))
                taken = True
            if tx_run is not None and not held["tx_run"]:
                self.tx_stopped_cycles += 1

    async def rx_loop(self):
        from cocotb.clock import Clock
        from cocotb.triggers import FallingEdge, Timer
        dut, emu = self.dut, self.emu
        clk, rx_w = dut.rx_clk250, dut.rx_w
        half = CLK_TX_PS // 2
        half_cycle, whole_cycle = Timer(half, unit="ps"), Timer(CLK_TX_PS, unit="ps")
        falling = FallingEdge(clk)
        clock = Clock(clk, CLK_TX_PS, unit="ps")
        rx_run = getattr(dut, "rx_run", None)
        held = self.held({"rx_run": rx_run})
        clk.value = 0
        await Timer(RX_START_PS + (RX_LATE_PS if self.case.rx_late else 0), unit="ps")

        # each pass starts at a rising edge's time
        while True:
            if emu.is_dead():
                await whole_cycle
                continue

            # plain cycles on the C clock; the codes and a glitch for the next rising edge
            # are settled by clk_tx's falling edge before this falling edge
            if not self.glitch_pending:
                clock.start(start_high=True)
                while True:
                    await falling
                    self.rx_sample(held)
                    rx_w.value = emu.pop_word()
                    if emu.is_dead() or self.glitch_pending:
                        break
                clock.stop()
                await half_cycle
                continue

            # runt low pulse in the high phase, one extra edge each way
            clk.value = 1
            self.glitch_pending = False
            self.glitches += 1
            await Timer(600, unit="ps")
            clk.value = 0
            rx_w.value = emu.pop_word()
            emu.slip(2)
            await Timer(300, unit="ps")
            clk.value = 1
            await Timer(half - 900, unit="ps")
            self.rx_valid = 0                   # two rising edges since the last sample
            self.rx_sample(held)
            clk.value = 0
            rx_w.value = emu.pop_word()
            await half_cycle

    def rx_sample(self, held: dict):
        """dout and the receiver's stops, sampled at rx_clk250's falling edge."""
        dut = self.dut
        if value(dut.dout_valid):
            self.received.append(value(dut.dout))
            self.double_valid += self.rx_valid
            self.rx_valid = 1
        else:
            self.rx_valid = 0
        if "rx_run" in held and not held["rx_run"]:
            self.rx_stopped_cycles += 1
            if self.rx_running:
                self.stop_phases.append(value(dut.rx_gearbox.phase))
            self.rx_running = 0
        else:
            self.rx_running = 1

    async def cfg_cycles(self, n: int):
        from cocotb.triggers import Timer
        self.check()
        await Timer(n * CLK_CFG_PS, unit="ps")
        self.check()

    async def write(self, addr: int, data: int):
        from cocotb.triggers import FallingEdge
        dut = self.dut
        async with self.lock:
            await FallingEdge(dut.clk_cfg)
            dut.reg_addr.value = addr
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            await FallingEdge(dut.clk_cfg)
            dut.reg_we.value = 0

    async def read(self, addr: int) -> int:
        from cocotb.triggers import FallingEdge
        dut = self.dut
        async with self.lock:
            await FallingEdge(dut.clk_cfg)
            dut.reg_addr.value = addr
            await FallingEdge(dut.clk_cfg)
            self.check()
            return value(dut.reg_rdata)

    async def read_burst(self, addrs: list[int]) -> list[int]:
        """Reads on consecutive clk_cfg cycles, one address a cycle."""
        from cocotb.triggers import FallingEdge
        dut, out = self.dut, []
        async with self.lock:
            await FallingEdge(dut.clk_cfg)
            dut.reg_addr.value = addrs[0]
            for addr in addrs[1:] + addrs[-1:]:
                await FallingEdge(dut.clk_cfg)
                out.append(value(dut.reg_rdata))
                dut.reg_addr.value = addr
        return out

    async def write_then_read(self, addr: int, data: int, cycles: int) -> list[int]:
        """A write, then reads of the same address on the cycles that follow it."""
        from cocotb.triggers import FallingEdge
        dut, out = self.dut, []
        async with self.lock:
            await FallingEdge(dut.clk_cfg)
            dut.reg_addr.value = addr
            dut.reg_wdata.value = data
            dut.reg_we.value = 1
            for _ in range(cycles):
                await FallingEdge(dut.clk_cfg)
                dut.reg_we.value = 0
                out.append(value(dut.reg_rdata))
        return out

    async def log_errors(self, code: int):
        self.delay_errors.append((code, await self.read(ERRORS)))

    async def reset(self):
        from cocotb.clock import Clock
        from cocotb.triggers import Timer
        dut = self.dut
        dut.rst_n.value = 0
        dut.din.value = self.next_word()
        dut.rx_w.value = 0
        dut.reg_addr.value = 0
        dut.reg_we.value = 0
        dut.reg_wdata.value = 0
        dut.clk_tx.value = 0
        Clock(dut.clk_cfg, CLK_CFG_PS, unit="ps").start(start_high=False)
        await Timer(TX_START_PS, unit="ps")
        Clock(dut.clk_tx, CLK_TX_PS, unit="ps").start(start_high=False)
        self.start(self.rx_loop())
        await Timer(40_000, unit="ps")
        dut.rst_n.value = 1
        self.start(self.tx_loop())
        await self.cfg_cycles(16)

    async def train(self) -> dict:
        from cocotb.utils import get_sim_time
        self.logging_errors = True
        await self.write(CTRL, CTRL_START | CTRL_TX_PRBS)
        start = get_sim_time("ps")
        status, busy_seen = 0, False
        while get_sim_time("ps") - start < TRAIN_LIMIT_PS:
            await self.cfg_cycles(POLL_PS // CLK_CFG_PS)
            status = await self.read(STATUS)
            if status & ST_BUSY:
                busy_seen = True
            elif busy_seen or status & ST_DONE:
                break
        else:
            raise EmulatorError(f"training still busy after {TRAIN_LIMIT_PS / 1e6:.0f} us")
        cycles = round((get_sim_time("ps") - start) / CLK_CFG_PS)
        self.logging_errors = False
        trim = await self.read(TRIM)
        run = await self.read(RUN)
        return {
            "status": status, "done": bool(status & ST_DONE),
            "trim_fail": bool(status & ST_TRIM_FAIL), "centre_fail": bool(status & ST_CENTRE_FAIL),
            "align_fail": bool(status & ST_ALIGN_FAIL),
            "trim_e": trim & 0x3F, "trim_o": (trim >> 8) & 0x3F,
            "delay": await self.read(DELAY), "slip": await self.read(SLIP),
            "run_first": run & 0x7F, "run_length": (run >> 8) & 0xFF, "cycles": cycles,
        }

    async def user_words(self, count: int):
        """Let `count` more user words go out and arrive."""
        target = len(self.sent) + count
        for _ in range(40 * count):
            if len(self.sent) >= target:
                break
            await self.cfg_cycles(8)
        await self.cfg_cycles(64)


def trim_verdict(result: dict, emu: Emulator) -> tuple[bool, str]:
    """Each slicer's residual threshold after trim must be within one step of zero."""
    notes, ok = [], True
    for slicer in "eo":
        code = result[f"trim_{slicer}"]
        residual = emu.thresholds[code] + emu.offset[slicer]
        steps = np.diff(emu.thresholds)
        step = float(max(abs(steps[max(code - 1, 0)]), abs(steps[min(code, len(steps) - 1)])))
        good = abs(residual) <= step
        ok &= good
        notes.append(f"trim_{slicer} {code} leaves {residual:+.1f} mV")
    return ok, ", ".join(notes)


async def run_case(dut, case: Case, snapshot: dict, seed: int) -> dict:
    """Train the logic on one case and judge the outcome."""
    if case.window:
        return await window_edges(dut, case, seed)
    if case.loopback:
        return await loopback_monitor(dut, case, seed)
    if case.wrap:
        snapshot = shifted_for_wrap(snapshot)
    if case.later_longer >= 0:
        snapshot = stretched(snapshot, SS_STRETCH)
    dead = dead_codes(snapshot) if case.dead else ()
    emu = Emulator(snapshot, offset_e=case.offset_e, offset_o=case.offset_o, seed=seed,
                   far_tx=case.far_tx)
    bench = Bench(dut, emu, case, seed)
    wanted_run = None
    if case.later_longer >= 0:
        emu.blind, earlier, later = two_runs(emu, case.later_longer)
        wanted_run = earlier if case.later_longer <= 2 else later
    if case.glitch:
        runs = [r for r in open_runs(emu.margins(32, 32)) if r[0] > 0 and r[1] < CODES - 1]
        if not runs:
            raise EmulatorError("no whole error-free run of codes to glitch in")
        middle = (runs[0][0] + runs[0][1]) // 2
        bench.glitch_codes = set(range(middle - 3, middle + 4))

    await bench.reset()
    if case.dead:
        # a sweep stalled on a dead code ends only by time-out, so the time-out is short
        await bench.write(TIMEOUT, DEAD_TIMEOUT)
    if case.timeouts:
        await bench.write(TIMEOUT, 0)
    result = await bench.train()
    margins = emu.margins(result["trim_e"], result["trim_o"])
    result.update(case=case.name, about=case.about, glitches=bench.glitches,
                  open_runs=open_runs(margins), dead=[min(dead), max(dead)] if dead else [],
                  delay_errors=list(bench.delay_errors), trim_log=emu.trim_log,
                  margin_mv=[None if not np.isfinite(m) else round(float(m), 2) for m in margins],
                  underflows=emu.underflows)
    checks = []

    # step outcomes against the case
    flags = {k: result[k] for k in ("trim_fail", "centre_fail", "align_fail")}
    if case.expect == "trim_fail":
        checks.append((flags["trim_fail"], f"trim_fail {int(flags['trim_fail'])} (expected 1)"))
        if case.timeouts:
            checks.extend(await short_timeouts(bench, result))
    elif case.expect == "centre_fail":
        checks.append((not flags["trim_fail"], f"trim_fail {int(flags['trim_fail'])}"))
        checks.append((flags["centre_fail"], f"centre_fail {int(flags['centre_fail'])} (expected 1)"))
    else:
        checks.append((result["done"] and not flags["trim_fail"],
                       f"done {int(result['done'])}, trim_fail {int(flags['trim_fail'])}"))
        checks.append(trim_verdict(result, emu))
        checks.append((not flags["centre_fail"], f"centre_fail {int(flags['centre_fail'])}"))
        checks.append(centring_verdict(result["delay"], margins, emu.noise_mv))
        checks.append(run_choice_verdict(result["delay_errors"], result))
        checks.append((not flags["align_fail"], f"align_fail {int(flags['align_fail'])}"))
    if wanted_run:
        checks.append((wanted_run[0] <= result["delay"] <= wanted_run[1],
                       f"delay {result['delay']} in run {wanted_run[0]}-{wanted_run[1]} of the "
                       f"runs left open {open_runs(margins)}"))
    if dead and result["done"] and not any(flags.values()):
        checks.extend(await dead_retrain(bench, result, dead))
    if case.glitch:
        checks.append((bench.glitches > 0, f"{bench.glitches} glitches"))

    # user words, idle and wake
    if case.words and result["done"] and not any(flags.values()):
        first = len(bench.sent)
        await bench.write(CTRL, 0)
        await bench.user_words(48)
        if case.idle:
            checks.extend(await idle_wake(bench, first))
        checks.append(compare_words(bench.sent[first:], bench.received, 48))

    if case.drift and result["done"] and not any(flags.values()):
        if case.changes == "prbs15":
            changes, _ = await mode_changes(bench, result["delay"], [("side", MONITOR | CTRL_PRBS15)])
            checks.extend(changes)
            checks.extend(await drift_monitor(bench, MONITOR | CTRL_PRBS15))
        else:
            checks.extend(await drift_monitor(bench))
    if case.changes == "far_early" and result["done"] and not any(flags.values()):
        checks.extend(await far_transmitter_early(bench, result["delay"]))

    if case.registers and result["done"]:
        checks.extend(await register_reads(bench))
    checks.append((bench.double_valid == 0, f"dout_valid high on {bench.double_valid} "
                                            "cycles right after another"))
    bench.check()

    result["passed"] = all(ok for ok, _ in checks)
    result["reason"] = "; ".join(note for _, note in checks)
    return result


async def dead_retrain(bench: Bench, first: dict, dead) -> list[tuple[bool, str]]:
    """Retrain with no receive clock over the dead codes: the first training's code must return."""
    bench.emu.dead = frozenset(dead)
    again = await bench.train()
    span = f"{min(dead)}-{max(dead)}"
    return [(again["centre_fail"] and not again["trim_fail"],
             f"retrained with codes {span} dead: trim_fail {int(again['trim_fail'])}, "
             f"centre_fail {int(again['centre_fail'])} (expected 0 and 1)"),
            (again["delay"] == first["delay"],
             f"DELAY {again['delay']} after that centring failure, {first['delay']} trained before it")]


DRIFT_WAIT = 1500                 # clk_cfg cycles per drift step, over three windows
MONITOR = CTRL_TX_PRBS | CTRL_RETRAIN


async def drift_monitor(bench: Bench, control: int = MONITOR) -> list[tuple[bool, str]]:
    """Move the clock path later a code at a time until the margin monitor asks for retraining."""
    await bench.write(CTRL, control)
    await bench.cfg_cycles(DRIFT_WAIT)
    if await bench.read(STATUS) & ST_RETRAIN:
        return [(False, "retrain_req already set before any drift")]
    steps = []
    for drift in range(0, 40):
        bench.emu.drift = drift
        await bench.cfg_cycles(DRIFT_WAIT)
        status, errors = await bench.read(STATUS), await bench.read(ERRORS)
        steps.append((drift, errors))
        if status & ST_RETRAIN:
            break
    else:
        return [(False, f"no retrain_req after {len(steps)} codes of drift; centre errors {steps}")]
    dirty = [s for s in steps[:-1] if s[1] != 0]
    return [(not dirty, f"retrain_req after {steps[-1][0]} codes of drift, centre errors "
                        f"before it {[s[1] for s in steps[:-1]]}")]


# --------------------------------------------------------------------------------------------
# Mode changes under the margin monitor

COUNTING = 2                      # rx_meter's state while a window counts
LONG_WORDS = 256                  # words in a long window
SETTLE_CYCLES = 3000              # clk_cfg cycles after the monitor starts, some three triples
WATCH_CYCLES = 3200               # clk_cfg cycles watched after each change, some ten windows
WATCH_STEP = 64                   # clk_cfg cycles between reads while watching
WINDOW_LIMIT = 6000               # clk_cfg cycles to wait for a window of the kind wanted
MIN_WINDOWS = 3                   # windows that must finish after a change back to PRBS

MODE_STEPS = {
    "prbs15": [("centre", MONITOR | CTRL_PRBS15), ("side", MONITOR), ("side", MONITOR | CTRL_PRBS15)],
    "user": [("centre", CTRL_RETRAIN), ("now", MONITOR), ("side", CTRL_RETRAIN)],
    "idle": [("centre", MONITOR | CTRL_IDLE), ("now", MONITOR), ("side", MONITOR | CTRL_IDLE),
             ("now", MONITOR)],
}


async def counting(bench: Bench, wanted) -> bool:
    """Wait until a long window is a quarter counted at a delay code that wanted() accepts."""
    dut = bench.dut
    for _ in range(WINDOW_LIMIT // 4):
        await bench.cfg_cycles(4)
        if (value(dut.meter.state) == COUNTING and value(dut.meter.long_held)
                and value(dut.meter.count) < 3 * LONG_WORDS // 4
                and wanted(value(dut.delay))):
            return True
    return False


async def watch(bench: Bench, cycles: int) -> dict:
    """STATUS and ERRORS read every WATCH_STEP cycles, and the windows the meter finished."""
    seen = {"retrain": False, "idle_ack": False, "errors": [], "windows": 0}
    acknowledge = value(bench.dut.acknowledge)
    for _ in range(cycles // WATCH_STEP):
        await bench.cfg_cycles(WATCH_STEP)
        status = await bench.read(STATUS)
        seen["retrain"] |= bool(status & ST_RETRAIN)
        seen["idle_ack"] |= bool(status & ST_IDLE_ACK)
        seen["errors"].append(await bench.read(ERRORS))
        now = value(bench.dut.acknowledge)
        seen["windows"] += now != acknowledge
        acknowledge = now
    return seen


async def mode_changes(bench: Bench, centre: int, steps) -> tuple[list, int]:
    """Each CTRL write of steps while its kind of window counts, watched; and where the last
    write's user words start in bench.sent."""
    checks = []
    await bench.write(CTRL, MONITOR)
    await bench.cfg_cycles(SETTLE_CYCLES)
    seen = await watch(bench, WATCH_CYCLES)
    checks.append((not seen["retrain"] and not any(seen["errors"]),
                   f"before any change: retrain_req {int(seen['retrain'])}, "
                   f"ERRORS up to {max(seen['errors'])}"))

    first = len(bench.sent)
    for when, control in steps:
        tests = {"centre": lambda d: d == centre, "side": lambda d: d >= 0 and d != centre}
        if when in tests and not await counting(bench, tests[when]):
            checks.append((False, f"no {when} window counted within {WINDOW_LIMIT} cycles"))
            break
        first = len(bench.sent)
        await bench.write(CTRL, control)
        await bench.cfg_cycles(16)
        delay = await bench.read(DELAY)
        seen = await watch(bench, WATCH_CYCLES)
        name = f"CTRL {control:#04x} while a {when} window counted" if when != "now" else \
            f"CTRL {control:#04x}"
        checks.append((not seen["retrain"] and not any(seen["errors"]),
                       f"{name}: retrain_req {int(seen['retrain'])}, ERRORS up to "
                       f"{max(seen['errors'])}, {seen['windows']} windows"))
        if when != "now":
            checks.append((delay == centre, f"{name}: DELAY {delay} 16 cycles later, centre {centre}"))
        if control & CTRL_IDLE:
            delay = await bench.read(DELAY)
            checks.append((seen["idle_ack"] and delay == centre,
                           f"{name}: idle_ack {int(seen['idle_ack'])}, DELAY {delay} while idle"))
        elif control & CTRL_TX_PRBS:
            checks.append((seen["windows"] >= MIN_WINDOWS,
                           f"{name}: {seen['windows']} windows finished, {MIN_WINDOWS} wanted"))
    return checks, first


async def far_transmitter_early(bench: Bench, centre: int) -> list[tuple[bool, str]]:
    """The far transmitter moves to PRBS15 as a late side window counts, this die's register
    one window later, as two dies agreeing over a sideband may do."""
    checks = []
    margin = await bench.read(MARGIN)
    await bench.write(CTRL, MONITOR)
    await bench.cfg_cycles(SETTLE_CYCLES)
    seen = await watch(bench, WATCH_CYCLES)
    checks.append((not seen["retrain"] and not any(seen["errors"]),
                   f"before any change: retrain_req {int(seen['retrain'])}, "
                   f"ERRORS up to {max(seen['errors'])}"))
    if not await counting(bench, lambda d: d == min(centre + margin, CODES - 1)):
        return checks + [(False, f"no late window counted within {WINDOW_LIMIT} cycles")]
    bench.emu.far_pattern(prbs.prbs15(32767) * UI_BITS)
    if not await counting(bench, lambda d: d == max(centre - margin, 0)):
        return checks + [(False, f"no early window counted within {WINDOW_LIMIT} cycles")]
    await bench.write(CTRL, MONITOR | CTRL_PRBS15)
    seen = await watch(bench, WATCH_CYCLES)
    checks.append((not seen["retrain"] and seen["errors"][-1] == 0
                   and seen["windows"] >= MIN_WINDOWS,
                   f"far transmitter on PRBS15 a window before the register: retrain_req "
                   f"{int(seen['retrain'])}, ERRORS read {sorted(set(seen['errors']))}, "
                   f"last {seen['errors'][-1]}, {seen['windows']} windows"))
    return checks


async def loopback_monitor(dut, case: Case, seed: int) -> dict:
    """Train on the five-word loopback, then change modes under the margin monitor."""
    bench = Bench(dut, Loopback(seed), case, seed)
    await bench.reset()
    result = await bench.train()
    flags = [k for k in ("trim_fail", "centre_fail", "align_fail") if result[k]]
    checks = [(result["done"] and not flags, f"done {int(result['done'])}, failed {flags}"),
              (result["delay"] == CODES // 2 - 1,
               f"delay {result['delay']}: the loopback reads every code clean, so 63")]
    if result["done"] and not flags:
        changes, first = await mode_changes(bench, result["delay"], MODE_STEPS[case.changes])
        checks.extend(changes)
        if case.changes == "user":
            await bench.user_words(48)
            checks.append(compare_words(bench.sent[first:], bench.received, 48))
    checks.append((bench.double_valid == 0, f"dout_valid high on {bench.double_valid} "
                                            "cycles right after another"))
    bench.check()
    result.update(case=case.name, about=case.about, delay_errors=list(bench.delay_errors),
                  passed=all(ok for ok, _ in checks), reason="; ".join(note for _, note in checks))
    return result


IDLE_HOLDS = (40, 41, 42, 43)     # clk_cfg cycles held idle, one wake after each


async def idle_wake(bench: Bench, first: int) -> list[tuple[bool, str]]:
    """Idle and wake the logic a few times, codes and slip held across each."""
    checks = []
    before = [await bench.read(a) for a in (TRIM, DELAY, SLIP)]
    parities, short = [], []
    for hold in IDLE_HOLDS:
        tx0, rx0 = bench.tx_stopped_cycles, bench.rx_stopped_cycles
        await bench.write(CTRL, CTRL_IDLE)
        for _ in range(100):
            if await bench.read(STATUS) & ST_IDLE_ACK:
                break
        else:
            checks.append((False, f"no idle_ack after CTRL idle (hold {hold})"))
            break

        # stopped: every word sent has arrived, once
        sent = bench.sent[first:]
        ok, note = word_order(sent, bench.received, len(sent))
        if not ok:
            short.append(f"hold {hold}: {note}")
        await bench.cfg_cycles(hold)
        await bench.write(CTRL, 0)
        await bench.user_words(8)
        parities.append((bench.tx_stopped_cycles - tx0, bench.rx_stopped_cycles - rx0))
    after = [await bench.read(a) for a in (TRIM, DELAY, SLIP)]
    checks.append((before == after, f"codes and slip {before} before idle, {after} after"))
    differ = [p for p in parities if (p[0] - p[1]) % 2]
    checks.append((bool(differ), f"stopped cycles (tx, rx) {parities}, "
                                 f"{len(differ)} of unequal parity"))
    checks.append((not short, "; ".join(short) or "at each idle_ack every word sent had arrived once"))
    stops = sorted({(phase, rx % 2) for phase, (_, rx) in zip(bench.stop_phases, parities)})
    wanted = [(bench.case.stop_phase, 0), (bench.case.stop_phase, 1)]
    checks.append((stops == wanted, f"receive stops (phase, stopped cycles odd) {stops}"))
    return checks


async def register_reads(bench: Bench) -> list[tuple[bool, str]]:
    """Back-to-back reads of every address, writes to the unused ones, reads right after writes."""
    checks = []
    for addr, data in REGISTER_VALUES.items():
        await bench.write(addr, data)
    await bench.cfg_cycles(4)
    held = dict(REGISTER_VALUES)
    held[CTRL] &= ~CTRL_START
    for addr in (STATUS, ERRORS, RUN):
        held[addr] = await bench.read(addr)
    table = [held[a] for a in range(MARGIN + 1)]
    want = table + [0] * (ADDRESSES - len(table))
    checks.append((len(set(table)) == len(table), f"addresses 0-8 hold {[hex(v) for v in table]}"))

    burst = await bench.read_burst(list(range(ADDRESSES)))
    checks.append((burst == want, f"back-to-back reads of 0-15 gave {[hex(v) for v in burst]}"))
    for addr in range(MARGIN + 1, ADDRESSES):
        await bench.write(addr, 0xFFFF)
    burst = await bench.read_burst(list(reversed(range(ADDRESSES))))
    checks.append((burst == want[::-1], f"after 0xffff written to 9-15, reads of 15-0 gave "
                                        f"{[hex(v) for v in burst]}"))

    # the write's own edge returns the old value; codes in force follow a cycle later
    for addr, data, lag in ((CTRL, CTRL_OVERRIDE, 1), (TIMEOUT, 0x2468, 1), (MARGIN, 0x5, 1),
                            (TRIM, 0x1B26, 2), (DELAY, 0x31, 2), (SLIP, 0x3, 2)):
        seen = await bench.write_then_read(addr, data, 3)
        expected = [table[addr]] * lag + [data] * (3 - lag)
        checks.append((seen == expected, f"address {addr} read on the 3 cycles after writing "
                                         f"{data:#x}: {[hex(v) for v in seen]}"))
    return checks


REGISTER_VALUES = {CTRL: CTRL_PRBS15 | CTRL_OVERRIDE | CTRL_RETRAIN, TRIM: 0x2A15, DELAY: 0x4B,
                   SLIP: 0xC, TIMEOUT: 0x1357, MARGIN: 0x9}


async def short_timeouts(bench: Bench, result: dict) -> list[tuple[bool, str]]:
    """After a training with TIMEOUT 0, one with TIMEOUT 1 (256 clk_cfg cycles a step)."""
    await bench.write(TIMEOUT, 1)
    again = await bench.train()
    return [(result["cycles"] < 2 * POLL_PS // CLK_CFG_PS,
             f"TIMEOUT 0: trim_fail {int(result['trim_fail'])} after {result['cycles']} cycles"),
            (again["trim_fail"] and not again["centre_fail"],
             f"TIMEOUT 1: trim_fail {int(again['trim_fail'])} after {again['cycles']} cycles")]


WINDOWS = len(WINDOW_FLIPS) + 2       # windows judged in a window_edges case


async def window_edges(dut, case: Case, seed: int) -> dict:
    """The meter's windows on an ideal PRBS stream, with bits flipped at their edges."""
    from cocotb.utils import get_sim_time
    link = WindowLink(dut, case.window)
    bench = Bench(dut, link, case, seed)
    await bench.reset()
    start = get_sim_time("ps")
    await bench.write(CTRL, CTRL_TX_PRBS | (CTRL_PRBS15 if case.window == "prbs15" else 0))
    for _ in range(400):
        await bench.cfg_cycles(32)
        if sum("errors" in w for w in link.windows) >= WINDOWS:
            break
    register = await bench.read(ERRORS)
    finished = [w["errors"] for w in link.windows if "errors" in w]
    checks = link.verdicts()
    checks.append((len(checks) >= WINDOWS, f"{len(checks)} windows judged, {WINDOWS} wanted"))
    checks.append((register in finished[-2:], f"ERRORS reads {register}"))
    trim, run = await bench.read(TRIM), await bench.read(RUN)
    result = {"case": case.name, "about": case.about, "trim_e": trim & 0x3F,
              "trim_o": (trim >> 8) & 0x3F, "delay": await bench.read(DELAY),
              "slip": await bench.read(SLIP), "run_first": run & 0x7F, "run_length": run >> 8,
              "cycles": round((get_sim_time("ps") - start) / CLK_CFG_PS), "windows": link.windows}
    bench.check()
    result["passed"] = all(ok for ok, _ in checks)
    result["reason"] = "; ".join(note for _, note in checks)
    return result


try:
    import cocotb

    @cocotb.test()
    async def logic_case(dut):
        """One case named by BOATHOOK_CASE, its result written to BOATHOOK_RESULT as JSON."""
        name = os.environ["BOATHOOK_CASE"]
        out = Path(os.environ["BOATHOOK_RESULT"])
        seed = int(os.environ.get("BOATHOOK_SEED", "1"))
        snapshot = json.loads(Path(os.environ["BOATHOOK_SNAPSHOT"]).read_text())
        try:
            result = await run_case(dut, case_by_name(snapshot, name), snapshot, seed)
        except UnknownValue as e:
            result = {"case": name, "passed": False, "unknown": str(e),
                      "reason": f"an unknown logic value: {e}"}
        except Exception as e:                                  # a case that cannot run
            result = {"case": name, "error": f"{type(e).__name__}: {e}"}
        out.write_text(json.dumps(result, indent=1))
except ImportError:                                             # cocotb not installed
    pass
