# ============================================================================================
# lane.py: the whole slice in transistors, trained
# ============================================================================================

from __future__ import annotations

import argparse
import json
import math
import os
import pathlib
import re
import resource
import sys
import tomllib
from dataclasses import dataclass

import numpy as np

from boathook import measure, prbs, sim

UI = 500e-12            # one bit at 2 Gb/s
TCK = 2 * UI            # the forwarded clock's period (1 GHz, half rate)
TWORD = 8 * UI          # one ser8 word (250 MHz)

# bench clock and sources
T_CK0 = 0.5e-9          # first rising edge, then every TCK
T_EDGE = 30e-12         # edges of the bench's sources
T_RST = 4.0e-9          # rst_n rises here, 0.5 ns before a bench clock edge
T_AGG = 150e-12         # aggressor edges after the bench clock's

# supply groups, each on its own 0 V ammeter from its die's supply
TX_GROUPS = ("tx_clock", "ser8", "tx_data", "tx_forward")
RX_GROUPS = ("rx_term", "clk_amp", "dline", "rx_clkbuf", "slicers", "trim_dacs", "des2to8")
SUPPLY_GROUPS = TX_GROUPS + RX_GROUPS
SUPPLIES = (("vdd", RX_GROUPS), ("vdd_tx", TX_GROUPS))
SPLIT_TOLERANCE = 0.005  # the groups' sum against the whole slice


def supply_of(group: str) -> str:
    return next(supply for supply, groups in SUPPLIES if group in groups)


SAVED = (["v(rxp)", "v(rxn)", "v(clk_s)", "v(clk_sb)", "v(q)", "v(ag)", "v(ck1)", "v(ck250)",
          "v(rx_clk250)", "v(vcm)", "i(vdd)", "i(vdd_tx)"] + [f"v(w{i})" for i in range(8)]
         + [f"i(vm_{g})" for g in SUPPLY_GROUPS])

# cells the deck needs
CELLS = ["dffr", "tx_clkbuf", "tx_div", "ser_mux", "ser8", "tx_drv", "pad_esd", "rx_term",
         "clk_amp", "dline", "rx_clkbuf", "slicer", "trim_dac", "des2to8"]

# each slicer's clock net, both slicers deciding on its rising edge
SLICER_CLOCKS = (("e", "v(clk_s)"), ("o", "v(clk_sb)"))
MAX_CLOCK_SKEW = UI / 4  # clk_sb's rise from clk_s's fall; more is a wrong net

# the edge of ck1 that each slicer's clock answers, through the forwarded clock
TX_EDGES = {"e": "rise", "o": "fall"}

# controlled sources, XSPICE models and switches
BEHAVIOURAL = set("befghasw")

NO_TRIM = 32            # offset binary, 32 trims nothing
SNAPSHOT_NAME = "lane.json"

N_WARM = 2              # alternating words while the clocks and the bias settle
N_RUN = 32              # the preamble's runs of ones and of zeros (bits each)
N_PRBS_PERIODS = 1      # whole PRBS7 periods sent after the preamble
N_TAIL = 4              # words after the last compared bit, to flush the pipeline (~10 ns)
MIN_BITS = 127          # bits that must be compared
MAX_SHIFT = 96          # TX, channel and RX latency in bits from rst_n
MAX_EYE_LAG = 20        # bits from the capturing ck250 edge to the slicer inputs (ser8, channel)


CHANNEL_DIR = pathlib.Path(__file__).resolve().parent.parent / "channel"


class LaneError(Exception):
    """The lane could not be run or measured."""


# --------------------------------------------------------------------------------------------
# The netlist check


def subckt_bodies(text: str) -> dict[str, list[str]]:
    """Element lines of each .subckt in a SPICE text, continuation lines joined."""
    lines: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    bodies: dict[str, list[str]] = {}
    name = None
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            parts = s.split()
            if len(parts) < 2:
                raise LaneError(f"a .subckt line without a name: {s!r}")
            name = parts[1].lower()
            bodies[name] = []
        elif low.startswith(".ends"):
            name = None
        elif name is not None and s and not s.startswith("*") and not s.startswith("."):
            bodies[name].append(s)
    return bodies


def check_netlist(text: str, cells: list[str]) -> None:
    """Raise LaneError if a cell is missing or any subcircuit holds a behavioural element."""
    bodies = subckt_bodies(text)
    missing = [c for c in cells if c not in bodies]
    if missing:
        raise LaneError("cells missing from the netlist: " + ", ".join(missing))
    for name, body in bodies.items():
        for line in body:
            if line[0].lower() in BEHAVIOURAL:
                raise LaneError(f"behavioural element in {name}: {line.split()[0]}")


# --------------------------------------------------------------------------------------------
# The stimulus


@dataclass
class Stimulus:
    words: list[list[int]]       # each word's bits, d0 first
    first_prbs_bit: int          # index, in the sent bit stream, of the first PRBS7 bit
    n_prbs: int                  # PRBS7 bits sent
    run_ends: tuple[int, int]    # indices of the last bit of the run of ones and of zeros

    @property
    def bits(self) -> list[int]:
        return [b for w in self.words for b in w]


def stimulus() -> Stimulus:
    """The word sequence into ser8: warm-up, preamble, PRBS7, tail."""
    bits: list[int] = []
    for _ in range(N_WARM):
        bits += [1, 0] * 4
    bits += [1] * N_RUN
    end_ones = len(bits) - 1
    bits += [0] * N_RUN
    end_zeros = len(bits) - 1
    bits += [1, 0] * 4                       # ends the run of zeros (PRBS7 starts with zeros)
    first = len(bits)
    n_prbs = 127 * N_PRBS_PERIODS
    bits += prbs.prbs7(n_prbs)
    bits += [1, 0][:(-len(bits)) % 8]          # to a whole word
    bits += [1, 0] * (4 * N_TAIL)
    if len(bits) % 8:
        raise LaneError("the stimulus is not whole words")
    words = [bits[i:i + 8] for i in range(0, len(bits), 8)]
    return Stimulus(words, first, n_prbs, (end_ones, end_zeros))


def word_change_times(n_words: int) -> list[float]:
    """Times at which ser8's inputs change, half a word after each capturing ck250 edge."""
    # ck250 starts on the first bench clock edge after rst_n rises
    t_first = T_CK0 + np.ceil((T_RST - T_CK0) / TCK) * TCK
    return [t_first + TWORD / 2 + k * TWORD for k in range(n_words)]


def pwl_bits(times: list[float], levels: list[int], vhigh: str, t_edge: float = T_EDGE) -> str:
    """A PWL source text stepping to each level (0 or 1) at each time, with edges of t_edge."""
    pts = [(0.0, levels[0])]
    for t, lv in zip(times[1:], levels[1:]):
        prev = pts[-1][1]
        if lv != prev:
            pts.append((t, prev))
            pts.append((t + t_edge, lv))
    return " ".join(f"{t:.6e} {{{vhigh}*{lv}}}" for t, lv in pts)


def aggressor(t_stop: float) -> tuple[list[int], list[float]]:
    """The aggressor's PRBS15 bits and their source edge times."""
    bits = prbs.prbs15(int(t_stop / UI) + 2, seed=0x1234)
    return bits, [T_CK0 + T_AGG + k * UI for k in range(len(bits))]


# --------------------------------------------------------------------------------------------
# The deck


def build_deck(header: str, netlist: str, stim: Stimulus, t_stop: float,
               trim_e: int, trim_o: int, delay_code: int) -> str:
    """The lane's ngspice deck."""
    wt = word_change_times(len(stim.words))
    lines = [
        "* boathook-lane: the whole slice, PRBS7 at 2 Gb/s over 5 mm (deck written by boathook.lane)",
        f".include {header}",
        f".include {netlist}",
        f".include {CHANNEL_DIR / 'chan2_5mm.sp'}",
        f".include {CHANNEL_DIR / 'chan1_5mm.sp'}",
        "",
        "* supplies: each die's slice (measured), the aggressor's dies, the receive die's sources",
        "vdd vdd 0 {vdd}",
        "vdd_tx vdd_tx 0 {vdd_tx}",
        "vdda vdda 0 {vdd}",
        "vdda_tx vdda_tx 0 {vdd_tx}",
        "vddb vddb 0 {vdd}",
        "",
        "* the bench's 1 GHz clock into the transmit die, both phases, through 100 ohm, 30 ps edges",
        f"vck ck_src 0 pulse(0 {{vdd_tx}} {T_CK0 - T_EDGE / 2:.4e} {T_EDGE:.3e} {T_EDGE:.3e} "
        f"{TCK / 2 - T_EDGE:.4e} {TCK:.4e})",
        f"vckb ckb_src 0 pulse({{vdd_tx}} 0 {T_CK0 - T_EDGE / 2:.4e} {T_EDGE:.3e} {T_EDGE:.3e} "
        f"{TCK / 2 - T_EDGE:.4e} {TCK:.4e})",
        "rck ck_src ck 100",
        "rckb ckb_src ckb 100",
        "* rst_n at once on both dies, each at its own supply's level",
        f"vrst_tx rst_tx_src 0 pwl(0 0 {T_RST:.4e} 0 {T_RST + T_EDGE:.4e} {{vdd_tx}})",
        "rrst_tx rst_tx_src rst_n_tx 1k",
        f"vrst_rx rst_rx_src 0 pwl(0 0 {T_RST:.4e} 0 {T_RST + T_EDGE:.4e} {{vdd}})",
        "rrst_rx rst_rx_src rst_n_rx 1k",
        "vidle idle_src 0 0",
        "ridle idle_src idle 1k",
        "",
        "* ser8's inputs: one word every 4 ns, d0 first, through 1 kohm",
    ]
    for i in range(8):
        levels = [w[i] for w in stim.words]
        lines.append(f"vd{i} d{i}_src 0 pwl({pwl_bits(wt, levels, 'vdd_tx')})")
        lines.append(f"rd{i} d{i}_src d{i} 1k")
    lines += [
        "",
        "* transmit side",
        "xtxclk ck ckb ck1 ck1b vdd_tx_clock 0 tx_clkbuf",
        "xdiv ck1 ck1b rst_n_tx ck500 ck500b ck250 ck250b vdd_tx_clock 0 tx_div",
        "xser d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd_ser8 0 ser8",
        "ven en_src 0 {vdd_tx}",
        "rven en_src en 1k",
        "xdrv q qb en txp txn vdd_tx_data 0 tx_drv",
        "xdrvc ck1 ck1b en tcp tcn vdd_tx_forward 0 tx_drv",
        "xpad_txp txp vdd_tx_data 0 pad_esd",
        "xpad_txn txn vdd_tx_data 0 pad_esd",
        "xpad_tcp tcp vdd_tx_forward 0 pad_esd",
        "xpad_tcn tcn vdd_tx_forward 0 pad_esd",
    ]
    agg, at = aggressor(t_stop)
    lines += [
        "",
        "* the aggressor pair: its own tx_drv and supplies, an unrelated PRBS15",
        f"vag ag_src 0 pwl({pwl_bits(at, agg, 'vdd_tx')})",
        f"vagb agb_src 0 pwl({pwl_bits(at, [1 - b for b in agg], 'vdd_tx')})",
        "rag ag_src ag 200",
        "ragb agb_src agb 200",
        "xdrva ag agb en tap tan vdda_tx 0 tx_drv",
        "xpad_tap tap vdda_tx 0 pad_esd",
        "xpad_tan tan vdda_tx 0 pad_esd",
        "",
        "* the 5 mm interposer: the data pair beside the aggressor, the clock pair on its own",
        "xch txp txn tap tan rxp rxn rap ran 0 chan2_5mm",
        "xchc tcp tcn rcp rcn 0 chan1_5mm",
        "",
        "* receive side",
        "xpad_rxp rxp vdd_rx_term 0 pad_esd",
        "xpad_rxn rxn vdd_rx_term 0 pad_esd",
        "xpad_rcp rcp vdd_rx_term 0 pad_esd",
        "xpad_rcn rcn vdd_rx_term 0 pad_esd",
        "xpad_rap rap vdda 0 pad_esd",
        "xpad_ran ran vdda 0 pad_esd",
        "xterm rxp rxn vcm vdd_rx_term 0 rx_term",
        "xtermc rcp rcn vcmc vdd_rx_term 0 rx_term",
        "xterma rap ran vcma vdda 0 rx_term",
        "* the reference currents: 20 uA from the bench into each iref pin",
        "iref_ca vddb iref_ca 20u",
        "iref_te vddb iref_te 20u",
        "iref_to vddb iref_to 20u",
        "xca rcp rcn iref_ca cka ckab vdd_clk_amp 0 clk_amp",
    ]
    for i in range(7):
        lv = (delay_code >> i) & 1
        lines.append(f"vdl{i} dl{i}_src 0 {{vdd*{lv}}}")
        lines.append(f"rdl{i} dl{i}_src dl{i} 1k")
    for side, code in (("e", trim_e), ("o", trim_o)):
        for i in range(6):
            lv = (code >> i) & 1
            lines.append(f"vt{side}{i} t{side}{i}_src 0 {{vdd*{lv}}}")
            lines.append(f"rt{side}{i} t{side}{i}_src t{side}{i} 1k")
    lines += [
        "xdl cka ckab dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd_dline 0 dline",
        "xrcb ckd ckdb clk_s clk_sb vdd_rx_clkbuf 0 rx_clkbuf",
        "xse rxp rxn clk_s tpe tne qe qeb vdd_slicers 0 slicer",
        "xso rxp rxn clk_sb tpo tno qo qob vdd_slicers 0 slicer",
        "xte iref_te te0 te1 te2 te3 te4 te5 tpe tne vdd_trim_dacs 0 trim_dac",
        "xto iref_to to0 to1 to2 to3 to4 to5 tpo tno vdd_trim_dacs 0 trim_dac",
        "xdes qe qo clk_s clk_sb rst_n_rx w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd_des2to8 0 des2to8",
        "* the logic's inputs: 2 fF each",
    ]
    for i in range(8):
        lines.append(f"cw{i} w{i} 0 2f")
    lines.append("crx250 rx_clk250 0 4f")
    lines += [
        "",
        "* the slice's supply groups, each on a 0 V ammeter with the sign of its die's supply",
        "* current. They are listed after the blocks because, listed first, they sent KLU's",
        "* transient op astray at tt",
    ]
    lines += [f"vm_{g} vdd_{g} {supply_of(g)} 0" for g in SUPPLY_GROUPS]
    saves = SAVED
    lines += [
        "",
        "* gear for the stiff ladder and pads; KLU for a matrix of some 2000 devices; a 10 ps",
        "* step limit under the truncation-error control (a bit is 500 ps, an edge 30-100 ps).",
        "* Bypass skips the models of devices whose terminals have not moved (dline, des2to8 and",
        "* ser8 idle between edges): 17 % less CPU at tt, margins within 0.1 ps, swing 0.01 mV",
        ".options method=gear reltol=1e-3 klu bypass=1",
        f".tran 10p {t_stop:.4e}",
        ".save " + " ".join(saves),
        "* the start: 2 ns of transient from zero with the sources at their t = 0 values (optran);",
        "* Newton's method wanders round the latches' metastable solutions at ff",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "optran 0 0 0 10p 2n 0",
        "run",
        "wrdata lane.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------------------------
# The analysis


def received_bits(t: np.ndarray, words: list[np.ndarray], clk: np.ndarray, vdd: float,
                  t_from: float) -> tuple[list[int], np.ndarray]:
    """des2to8's words at rx_clk250's rising edges after t_from, as one bit stream."""
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    edges = edges[edges > t_from]
    if len(edges) < 2:
        raise LaneError("rx_clk250 has no edges: the deserialiser or its clock is dead")
    bits: list[int] = []
    for te in edges:
        for w in words:
            bits.append(int(measure.sample(t, w, np.array([te]))[0] > vdd / 2))
    return bits, edges


def check_word_timing(t: np.ndarray, ck250: np.ndarray, vdd: float, change_times: list[float]) -> float:
    """The least distance from a change of ser8's inputs to a rising edge of ck250 (seconds)."""
    edges = measure.crossings(t, ck250, vdd / 2, "rise")
    if len(edges) < 2:
        raise LaneError("ck250 has no edges: tx_div is dead")
    ct = np.array([c for c in change_times if edges[0] < c < edges[-1]])
    if len(ct) == 0:
        raise LaneError("no change of ser8's inputs falls between ck250's edges: tx_div stopped")
    return float(np.min(np.abs(ct[:, None] - edges[None, :])))


def run_ends(t: np.ndarray, q: np.ndarray, vdd: float, t_from: float) -> tuple[float, float]:
    """Ends of the preamble's runs of ones and zeros on ser8's output q (s).

    q leads the receiver pads, so the pads still hold the run's level when q ends it.
    """
    qe = measure.crossings(t, q, vdd / 2, "both")
    qe = qe[qe > t_from]
    gaps = np.diff(qe)
    long = np.nonzero(gaps > (N_RUN / 2) * UI)[0]
    if len(long) < 2 or long[1] != long[0] + 1:
        raise LaneError("ser8's output does not show the preamble's two runs")
    i = long[0]
    for g in (gaps[i], gaps[i + 1]):
        if abs(g - N_RUN * UI) > 0.25 * UI:
            raise LaneError(f"a preamble run on ser8's output lasts {g / UI:.2f} bits, not {N_RUN}")
    return float(qe[i + 1]), float(qe[i + 2])


def energy_split(t: np.ndarray, data: dict[str, np.ndarray], levels: dict[str, float],
                 t_start: float, t_stop: float, nbits: int) -> dict[str, float]:
    """Energy per bit of the whole slice, of each die's supply and of each group (pJ), each die's
    groups checked against its supply."""
    fig: dict[str, float] = {}
    worst = 0.0
    for supply, groups in SUPPLIES:
        if supply not in levels:
            raise LaneError(f"no level given for the supply {supply}")
        try:
            whole = data[f"i({supply})"]
            currents = [data[f"i(vm_{g})"] for g in groups]
        except KeyError as e:
            raise LaneError(f"supply current {e.args[0]} was not saved") from e

        def energy(current):
            return 1e12 * measure.energy_per_bit(t, current, levels[supply], t_start, t_stop, nbits)

        die = energy(whole)
        if die <= 0:
            raise LaneError(f"{supply} delivers no energy ({die:.4g} pJ/b)")
        fig[f"energy_{supply}_pj_per_bit"] = die
        for g, current in zip(groups, currents):
            fig[f"energy_{g}_pj_per_bit"] = energy(current)
        total = sum(fig[f"energy_{g}_pj_per_bit"] for g in groups)
        error = abs(total - die) / die
        if error > SPLIT_TOLERANCE:
            raise LaneError(f"the groups on {supply} sum to {total:.4g} pJ/b, the supply "
                            f"delivers {die:.4g} pJ/b ({100 * error:.2f} % apart)")
        worst = max(worst, error)
    fig["energy_pj_per_bit"] = sum(fig[f"energy_{supply}_pj_per_bit"] for supply, _ in SUPPLIES)
    fig["energy_split_err_pct"] = 100 * worst
    return fig


@dataclass
class Fold:
    """Where the compared bits sit: the eye at the slicer inputs and the launch instants."""
    bits: list[int]              # the compared PRBS7 bits
    eye: measure.Eye             # at the slicer inputs, folded from t_lo
    t_lo: float                  # fold origin at the slicer inputs (s)
    t_launch: float              # bit 0's launch at tx_drv's input, ser8's q crossing (s)
    agg_bits: list[int]          # the aggressor's bits from bit 0's launch on
    agg_shift: float             # aggressor bit k's launch after victim bit k's (s)
    decisions: dict[str, np.ndarray]  # each slicer's decision instants, clock edge and aperture (s)
    tx_edges: dict[str, np.ndarray]   # the ck1 edges that each slicer's clock answers (s)

    @property
    def data_delay(self) -> float:
        """From bit 0's launch to its eye's centre at the slicer inputs (s)."""
        return self.t_lo + (self.eye.left + self.eye.right) / 2 - self.t_launch


def launch_instant(t: np.ndarray, q: np.ndarray, vdd: float, t0: float, bits: list[int]) -> float:
    """When bit 0 of BITS leaves ser8 (q at vdd/2), its bits expected from t0 on."""
    lag, qeye = measure.find_eye(t, q, t0, UI, bits, max_lag_bits=MAX_EYE_LAG)
    if qeye.height < 0.5 * vdd:
        raise LaneError(f"ser8's output shows no clean eye ({qeye.height:.3f} V)")
    guess = t0 + lag * UI + qeye.best_phase - UI / 2
    qe = measure.crossings(t, q, vdd / 2, "both")
    qe = qe[(qe > guess) & (qe < guess + len(bits) * UI)]
    if len(qe) < 10:
        raise LaneError("ser8's output has too few crossings in the compared window")
    offset = np.median(np.mod(qe - guess + UI / 2, UI) - UI / 2)
    return float(guess + offset)


def aggressor_alignment(t: np.ndarray, ag: np.ndarray, vdd: float, t_stop: float,
                        t_launch: float, n: int) -> tuple[list[int], float]:
    """The aggressor's bits from the victim's bit 0 on, and their launch shift (s)."""
    bits, times = aggressor(t_stop)
    delay = np.median([c - times[int(round((c - times[0]) / UI))]
                       for c in measure.crossings(t, ag, vdd / 2, "both")])
    first = times[0] + delay
    j0 = int(np.ceil((t_launch - first) / UI))
    if j0 < 0 or j0 + n > len(bits):
        raise LaneError("the aggressor's bits do not cover the compared window")
    return bits[j0:j0 + n], float(first + j0 * UI - t_launch)


def decision_edges(t: np.ndarray, data: dict[str, np.ndarray], vdd: float, t_lo: float,
                   t_hi: float) -> tuple[dict[str, np.ndarray], np.ndarray]:
    """Each slicer's clock rises between t_lo and t_hi, and clk_sb's rise less clk_s's fall (s)."""
    edges = {}
    for name, net in SLICER_CLOCKS:
        if net not in data:
            raise LaneError(f"{net}, slicer_{name}'s clock, was not saved")
        ce = measure.crossings(t, data[net], vdd / 2, "rise")
        ce = ce[(ce > t_lo) & (ce < t_hi)]
        if len(ce) < 10:
            raise LaneError(f"{net} has too few rising edges in the compared window")
        gaps = np.diff(np.concatenate(([t_lo], ce, [t_hi])))
        if np.max(gaps) > 1.5 * TCK:
            raise LaneError(f"{net} stops for {1e9 * np.max(gaps):.1f} ns in the compared window")
        edges[name] = ce

    # the two chains of rx_clkbuf: clk_sb rises near each fall of clk_s
    falls = measure.crossings(t, data["v(clk_s)"], vdd / 2, "fall")
    if len(falls) == 0:
        raise LaneError("clk_s never falls")
    skew = np.array([r - falls[np.argmin(np.abs(falls - r))] for r in edges["o"]])
    if np.max(np.abs(skew)) > MAX_CLOCK_SKEW:
        raise LaneError(f"clk_sb rises {1e12 * np.max(np.abs(skew)):.0f} ps from clk_s's "
                        "nearest fall: the slicers' clocks are not a pair")
    return edges, skew


def decision_margins(edges: dict[str, np.ndarray], eye: measure.Eye, t_lo: float,
                     apertures: dict[str, float]) -> dict[str, float]:
    """Each slicer's early and late margin (ps), its worst decision against the eye."""
    fig = {}
    for name, ce in edges.items():
        phases = np.mod(ce + apertures[name] - t_lo, UI)
        early, late = zip(*(measure.margins(p, eye) for p in phases))
        fig[f"margin_{name}_early_ps"] = 1e12 * min(early)
        fig[f"margin_{name}_late_ps"] = 1e12 * min(late)
    return fig


def analyse(data: dict[str, np.ndarray], stim: Stimulus, vdd: float, vdd_tx: float,
            aperture_e: float = 0.0, aperture_o: float = 0.0) -> tuple[dict[str, float], Fold]:
    """The lane's figures, vdd the receive die's supply and vdd_tx the transmit die's."""
    t = data["time"]
    sent = stim.bits
    wt = word_change_times(len(stim.words))
    fig: dict[str, float] = {}

    # word timing
    setup = check_word_timing(t, data["v(ck250)"], vdd_tx, wt)
    fig["word_timing_margin_ns"] = setup * 1e9
    if setup < 1.0e-9:
        raise LaneError(f"ser8's inputs change {setup*1e12:.0f} ps from a ck250 edge")

    # bits after des2to8
    words = [data[f"v(w{i})"] for i in range(8)]
    rx, _ = received_bits(t, words, data["v(rx_clk250)"], vdd, T_RST)
    # lag on the whole stream, errors on PRBS7 only
    cmp_all = measure.compare_bits(sent, rx, max_shift=MAX_SHIFT)
    shift = cmp_all.shift
    idx = [j for j in range(len(rx))
           if stim.first_prbs_bit <= j - shift < stim.first_prbs_bit + stim.n_prbs]
    errors = sum(rx[j] != sent[j - shift] for j in idx)
    fig["bits"] = len(idx)
    fig["errors"] = errors
    fig["compare_lag_bits"] = shift

    # settled swing at the preamble's run ends
    t_end_ones, t_end_zeros = run_ends(t, data["v(q)"], vdd_tx, wt[0])
    vd_pads = data["v(rxp)"] - data["v(rxn)"]
    fig["swing_mvppd"] = 1e3 * measure.settled_swing(t, vd_pads, t_end_ones, t_end_zeros, 1e-9)
    fig["swing_run_bits"] = N_RUN

    # eye at the slicer inputs
    vd_in = data["v(rxp)"] - data["v(rxn)"]
    prbs_bits = sent[stim.first_prbs_bit:stim.first_prbs_bit + stim.n_prbs]
    t_first_word = wt[0] + TWORD / 2   # the capture edge of word 0, a bench clock edge
    t0 = t_first_word + stim.first_prbs_bit * UI
    lag, eye = measure.find_eye(t, vd_in, t0, UI, prbs_bits, max_lag_bits=MAX_EYE_LAG)
    fig["eye_height_mv"] = 1e3 * max(eye.height, 0.0)
    fig["eye_width_ui"] = eye.width_ui
    fig["eye_lag_bits"] = lag

    # decision instants against the eye, worst bit
    t_lo = t0 + lag * UI
    t_hi = t_lo + stim.n_prbs * UI
    edges, skew = decision_edges(t, data, vdd, t_lo, t_hi)
    fig["clock_skew_ps"] = 1e12 * float(np.mean(skew))
    apertures = {"e": aperture_e, "o": aperture_o}
    fig.update(decision_margins(edges, eye, t_lo, apertures))

    # energy per bit, each die's supply and its groups
    fig.update(energy_split(t, data, {"vdd": vdd, "vdd_tx": vdd_tx}, t_lo, t_hi, stim.n_prbs))
    fig["vcm_mv"] = 1e3 * float(np.mean(data["v(vcm)"]))

    # launch instants for the model and the latency
    t_launch = launch_instant(t, data["v(q)"], vdd_tx, t0, prbs_bits)
    agg_bits, agg_shift = aggressor_alignment(t, data["v(ag)"], vdd_tx, float(t[-1]), t_launch,
                                              stim.n_prbs)
    if "v(ck1)" not in data:
        raise LaneError("v(ck1), the transmit clock, was not saved")
    tx_edges = {name: measure.crossings(t, data["v(ck1)"], vdd_tx / 2, edge)
                for name, edge in TX_EDGES.items()}
    decisions = {name: ce + apertures[name] for name, ce in edges.items()}
    return fig, Fold(prbs_bits, eye, t_lo, t_launch, agg_bits, agg_shift, decisions, tx_edges)


# --------------------------------------------------------------------------------------------
# The sampling latency
#
# A slicer's latency is the bit that it samples, counted from the bit that the ck1 edge behind
# its clock edge launches: k = round(u / UI), where u is the decision instant less that launch
# and less the data's delay from a launch to its eye's centre at the slicer inputs. At the
# training point the model gives u = lat + d(code) - lat_q - its own data delay; in the
# transistor run u is each decision instant less the launch of its ck1 edge's bit and less the
# run's own data delay. The clock carries no pattern, so the run knows which ck1 edge stands
# behind a decision only to within a clock period: u is read within one UI either side of the
# training point's, and a movement of more than a UI reads as its alias one period away.


@dataclass
class Latency:
    """Which bit a slicer samples, at its training point and in the run."""
    trained_bits: int           # from its ck1 edge's bit, at the training point
    bits: int                   # the same, in the run
    movement: float             # decision instant against the data since training (s)

    @property
    def slip_bits(self) -> int:
        """Bits the slicer slipped: negative when it samples an earlier bit than it trained on."""
        return self.bits - self.trained_bits


def finite(values, what: str) -> np.ndarray:
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise LaneError(f"{what} must be a non-empty list of finite instants")
    return values


def launch_parity(tx_edges, t_launch: float, n_bits: int) -> float:
    """0 or UI: where the bits launched by one kind of ck1 edge sit after bit 0, modulo TCK."""
    edges = finite(tx_edges, "the transmit clock's edges")
    edges = edges[(edges > t_launch - UI) & (edges < t_launch + n_bits * UI)]
    if len(edges) < 4:
        raise LaneError(f"the transmit clock has {len(edges)} edges beside the compared bits")

    # each edge launches the first bit after it
    launches = t_launch + np.ceil((edges - t_launch) / UI) * UI
    delays = launches - edges
    if np.min(delays) < 0.05 * UI or np.max(delays) > 0.95 * UI:
        raise LaneError(f"ck1 to a launch takes {1e12 * np.min(delays):.0f} to "
                        f"{1e12 * np.max(delays):.0f} ps: the edges sit on the bit grid")
    parity = np.round(np.mod(launches - t_launch, TCK) / UI).astype(int) % 2
    if np.any(parity != parity[0]):
        raise LaneError("one kind of ck1 edge launches bits of both parities")
    return float(parity[0] * UI)


def sampling_latency(decisions, tx_edges, t_launch: float, data_delay: float, trained: float,
                     n_bits: int) -> Latency:
    """A slicer's latency in the run against TRAINED, the training point's u (s)."""
    decisions = finite(decisions, "the decision instants")
    if not all(np.isfinite(x) for x in (t_launch, data_delay, trained)):
        raise LaneError("the launch, data delay and trained instant must be finite")
    u = decisions - t_launch - launch_parity(tx_edges, t_launch, n_bits) - data_delay

    # each within a period of the first, then the mean within a UI of the training point's
    u = u[0] + np.mod(u - u[0] + UI, TCK) - UI
    if np.ptp(u) > UI / 4:
        raise LaneError(f"the decisions wander {1e12 * np.ptp(u):.0f} ps against the data")
    instant = trained + float(np.mod(np.mean(u) - trained + UI, TCK)) - UI
    return Latency(round(trained / UI), round(instant / UI), instant - trained)


# --------------------------------------------------------------------------------------------
# One run


def run(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path, vdd: float,
        vdd_tx: float, delay_code: int, trim_e: int = NO_TRIM, trim_o: int = NO_TRIM,
        aperture_e: float = 0.0, aperture_o: float = 0.0) -> tuple[dict[str, float], Fold]:
    check_netlist(netlist.read_text(), CELLS)
    stim = stimulus()
    wt = word_change_times(len(stim.words))
    t_stop = wt[-1] + TWORD
    deck = build_deck(str(header.resolve()), str(netlist.resolve()), stim, t_stop, trim_e, trim_o,
                      delay_code)
    try:
        data = sim.run_deck(deck, workdir, "lane", SAVED, t_stop)
    except sim.SimError as e:
        raise LaneError(str(e)) from e
    return analyse(data, stim, vdd, vdd_tx, aperture_e, aperture_o)


# --------------------------------------------------------------------------------------------
# Training, model and comparison

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "lane.limits.toml"


def locked_corner(corner: str, limits: pathlib.Path = LIMITS) -> dict:
    """CORNER's row of the locked corner table."""
    try:
        table = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise LaneError(f"the locked corner table can't be read: {e}") from e
    for row in table.get("corner", []):
        if row.get("name") == corner:
            return row
    raise LaneError(f"corner {corner!r} is not in the locked corner table")


def locked_point(corner: str, limits: pathlib.Path = LIMITS) -> tuple[float, float]:
    """The locked corner table's supply and temperature for CORNER."""
    row = locked_corner(corner, limits)
    return float(row["vdd"]), float(row["temp"])


def locked_vdd_tx(corner: str, limits: pathlib.Path = LIMITS) -> float:
    """The locked corner table's transmit die supply for CORNER."""
    params = locked_corner(corner, limits).get("params", {})
    if "vdd_tx" not in params:
        raise LaneError(f"corner {corner!r} of the locked corner table has no vdd_tx")
    return float(params["vdd_tx"])


PARAM_LINE = r"\s*\.param\s+{}\s*=\s*(\S+)\s*$"


def header_at(text: str, vdd: float, temp: float, vdd_tx: float | None = None) -> str:
    """A corner header moved to another supply and temperature, and the transmit die's supply
    with it when vdd_tx is given."""
    out, counts = [], {"temp": 0, "vdd": 0, "vdd_tx": 0}
    for line in text.splitlines():
        if re.match(r"\s*\.temp\s", line, re.I):
            line, counts["temp"] = f".temp {temp:g}", counts["temp"] + 1
        elif re.match(PARAM_LINE.format("vdd"), line, re.I):
            line, counts["vdd"] = f".param vdd={vdd:g}", counts["vdd"] + 1
        elif vdd_tx is not None and re.match(PARAM_LINE.format("vdd_tx"), line, re.I):
            line, counts["vdd_tx"] = f".param vdd_tx={vdd_tx:g}", counts["vdd_tx"] + 1
        out.append(line)
    if counts["temp"] != 1 or counts["vdd"] != 1:
        raise LaneError(f"the header holds {counts['temp']} .temp and {counts['vdd']} vdd lines, "
                        "not one of each")
    if vdd_tx is not None and counts["vdd_tx"] != 1:
        raise LaneError(f"the header holds {counts['vdd_tx']} vdd_tx lines, not one")
    return "\n".join(out) + "\n"


def header_param(text: str, name: str) -> float:
    """The value of a header's one .param NAME line."""
    values = [m.group(1) for line in text.splitlines()
              if (m := re.match(PARAM_LINE.format(re.escape(name)), line, re.I))]
    if len(values) != 1:
        raise LaneError(f"the header holds {len(values)} {name} lines, not one")
    try:
        return float(values[0])
    except ValueError as e:
        raise LaneError(f"the header's {name} is not a number: {values[0]!r}") from e


def cpu_seconds() -> float:
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def agreement(link, fold: Fold, fig: dict[str, float], delay_code: int) -> dict[str, float]:
    """The model's eye and margins for the lane's own bits, against the transistors', and its
    error-rate estimate at the trained code."""
    from boathook import model
    shift_ps = fold.agg_shift * 1e12
    out: dict[str, float] = {}
    eye = model.model_eye(link, fold.bits, fold.agg_bits, shift_ps)
    bare = model.model_eye(link, fold.bits, fold.agg_bits, shift_ps, crosstalk=False)
    out["model_eye_height_mv"] = 1e3 * eye.height
    out["model_eye_width_ui"] = eye.width_ui
    out["model_eye_height_noxt_mv"] = 1e3 * bare.height
    out["model_eye_width_noxt_ui"] = bare.width_ui
    height, width = fig["eye_height_mv"], fig["eye_width_ui"]
    if height <= 0 or width <= 0:
        raise LaneError("the transistor eye is closed: no agreement to measure")
    out["model_height_err_pct"] = 100 * abs(out["model_eye_height_mv"] - height) / height
    out["model_width_err_pct"] = 100 * abs(out["model_eye_width_ui"] - width) / width

    # margins at the trained code, each slicer and side
    predicted = model.predicted_margins(link, delay_code, fold.bits, fold.agg_bits, shift_ps)
    worst = 0.0
    for slicer in ("e", "o"):
        for side, value in zip(("early", "late"), predicted[slicer]):
            out[f"model_margin_{slicer}_{side}_ps"] = value
            worst = max(worst, abs(value - fig[f"margin_{slicer}_{side}_ps"]))
    out["margin_err_ps"] = worst
    out.update(error_rate(link, model.pda(link), delay_code))
    return out


def model_data_delay(link, fold: Fold) -> float:
    """From a bit's launch to its eye's centre at the slicer inputs, on the model's eye of the
    lane's own bits (s)."""
    from boathook import model
    if abs(link.ui_ps * 1e-12 - UI) > 1e-15:
        raise LaneError(f"the model's bit is {link.ui_ps} ps, the lane's {UI * 1e12:g} ps")
    max_lag = math.ceil(link.span_ps / link.ui_ps)
    t, v, _ = model.model_wave(link, fold.bits, fold.agg_bits, fold.agg_shift * 1e12,
                               tail_bits=max_lag + 2)
    keep = t >= 0
    lag, eye = measure.find_eye(t[keep] * 1e-12, v[keep] * 1e-3, 0.0, UI,
                                np.asarray(fold.bits, dtype=int), max_lag)
    if eye.height <= 0:
        raise LaneError("the model's eye is closed, so it gives no data delay")
    return lag * UI + (eye.left + eye.right) / 2


def slip_figures(link, fold: Fold, delay_code: int, lane_fig: dict[str, float]) -> dict[str, float]:
    """Each slicer's latency at the training point (the model built there) and in the run, its
    movement and slip. A slip counts every compared bit as an error: the comparison realigns
    freely, while in use the word aligner keeps the trained latency and every word is wrong."""
    delay = model_data_delay(link, fold)
    out = {"model_data_delay_ps": 1e12 * delay, "data_delay_ps": 1e12 * fold.data_delay}
    slips = []
    for slicer in ("e", "o"):
        trained = 1e-12 * link.phase_ps(slicer, delay_code) - delay
        latency = sampling_latency(fold.decisions[slicer], fold.tx_edges[slicer], fold.t_launch,
                                   fold.data_delay, trained, len(fold.bits))
        out[f"latency_trained_{slicer}_bits"] = latency.trained_bits
        out[f"latency_{slicer}_bits"] = latency.bits
        out[f"movement_{slicer}_ps"] = 1e12 * latency.movement
        out[f"slip_{slicer}_bits"] = latency.slip_bits
        slips.append(latency.slip_bits)
    out["slip_bits"] = max(slips, key=abs)
    out["errors_realigned"] = lane_fig["errors"]
    out["errors"] = lane_fig["bits"] if out["slip_bits"] else lane_fig["errors"]
    return out


def error_rate(link, pda, delay_code: int) -> dict[str, float]:
    """The model's error-rate estimate at each slicer's trained instant, its line printed."""
    from boathook import model
    rates = model.error_rates(link, pda, model.code_instants(link, delay_code))
    print(f"# {model.error_rate_line(link, pda, rates)}")
    return model.error_rate_figures(rates)


def bench(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path, vdd: float,
          vdd_tx: float, corner: str, held: bool) -> dict[str, float]:
    from boathook import blocks, model, train   # here, as blocks imports lane
    check_netlist(netlist.read_text(), CELLS)
    fig: dict[str, float] = {}
    in_header = header_param(header.read_text(), "vdd_tx")
    if abs(in_header - vdd_tx) > 1e-9:
        raise LaneError(f"the header's vdd_tx is {in_header:g} V, the bench's {vdd_tx:g} V")

    # training point, the run's own or the locked corner's
    train_header, train_vdd, train_vdd_tx = header, vdd, vdd_tx
    if held:
        train_vdd, train_temp = locked_point(corner)
        train_vdd_tx = locked_vdd_tx(corner)
        train_header = workdir / "train_header.spice"
        train_header.write_text(header_at(header.read_text(), train_vdd, train_temp,
                                          train_vdd_tx))
        fig["train_vdd"], fig["train_vdd_tx"], fig["train_temp"] = (train_vdd, train_vdd_tx,
                                                                    train_temp)

    # model from the block benches, then training on it
    c0 = cpu_seconds()
    snap = blocks.measure_all(train_header, netlist, workdir / "blocks", train_vdd, corner=corner,
                              temp=fig.get("train_temp"))
    link = model.Link.from_snapshot(snap)
    pda = model.pda(link)
    fig["model_pda_height_mv"], fig["model_pda_width_ui"] = pda.height_mv, pda.width_ui
    c1 = cpu_seconds()
    codes = train.train(snap, workdir / "train")
    c2 = cpu_seconds()
    fig["trim_e"], fig["trim_o"], fig["delay_code"] = codes["trim_e"], codes["trim_o"], codes["delay"]
    fig["run_first"], fig["run_length"] = codes["run_first"], codes["run_length"]

    # the clock path's parts at the trained code, here and at the ends of the range. A held
    # lane trains where its corner's own lane does, so it leaves this to that lane.
    drift = None
    if not held:
        code = codes["delay"]
        drift = blocks.drift(train_header, netlist, workdir / "drift", code, train_vdd,
                             snap["temp"], snap["clock"]["aperture_e_ps"],
                             1e-3 * (snap["trim"]["thr0_mv"] + snap["trim"]["bit_mv"][5]),
                             snap["delay"]["d0_ps"] + snap["delay"]["d_ps"][code])
    c_drift = cpu_seconds()

    # the slicer is slower away from the training point, so a held lane's margins take the
    # aperture measured again at the row's own supply and temperature. Its input step stays
    # centred on the training point's threshold at code 32, and a step that no longer crosses
    # the row's threshold fails the run.
    clock = snap["clock"]
    apertures = {"e": clock["aperture_e_ps"], "o": clock["aperture_o_ps"]}
    if held:
        centre = 1e-3 * (snap["trim"]["thr0_mv"] + snap["trim"]["bit_mv"][5])
        row = blocks.aperture(header, netlist, workdir / "aperture", vdd, centre)
        apertures = {"e": row, "o": row}
    c3 = cpu_seconds()

    # the transistor lane at those codes
    lane_fig, fold = run(header, netlist, workdir, vdd, vdd_tx, codes["delay"], codes["trim_e"],
                         codes["trim_o"], apertures["e"] * 1e-12, apertures["o"] * 1e-12)
    c4 = cpu_seconds()
    fig.update(lane_fig)
    fig["aperture_e_ps"], fig["aperture_o_ps"] = apertures["e"], apertures["o"]
    fig["aperture_train_e_ps"] = clock["aperture_e_ps"]
    fig["aperture_train_o_ps"] = clock["aperture_o_ps"]
    fig.update(agreement(link, fold, lane_fig, codes["delay"]))
    fig.update(slip_figures(link, fold, codes["delay"], lane_fig))
    fig["blocks_cpu_s"], fig["train_cpu_s"] = c1 - c0 + c3 - c_drift, c2 - c1
    fig["drift_cpu_s"] = c_drift - c2
    fig["deck_cpu_s"] = c4 - c3

    # the snapshot with its trained codes and instants, for the budget
    trained = {"trim_e": int(codes["trim_e"]), "trim_o": int(codes["trim_o"]),
               "delay": int(codes["delay"]), "run_first": int(codes["run_first"]),
               "run_length": int(codes["run_length"]), "vdd": float(train_vdd),
               "vdd_tx": float(train_vdd_tx), "temp": float(snap["temp"]),
               "instant_e_ps": link.phase_ps("e", codes["delay"]),
               "instant_o_ps": link.phase_ps("o", codes["delay"])}
    run_point = {"vdd": float(vdd), "vdd_tx": float(vdd_tx),
                 "temp": float(blocks.read_temp(header))}
    record = {"corner": corner, "snapshot": snap, "trained": trained, "drift": drift,
              "run": run_point, "figures": fig}
    (workdir / SNAPSHOT_NAME).write_text(json.dumps(record, indent=1, default=plain))
    return fig


def plain(value):
    """A numpy scalar as the Python number it holds, for the snapshot's JSON."""
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"{type(value).__name__} is not written into the lane's snapshot")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="the whole slice in transistors, trained")
    parser.add_argument("--held", action="store_true",
                        help="train at the corner's locked supplies and temperature, run at the row's")
    args = parser.parse_args(argv)
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd_tx = float(os.environ["SIGNOFF_VDD_TX"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as e:
        print(f"lane: {e.args[0]} is not set (the lane runs under signoff)", file=sys.stderr)
        return 2
    from boathook import blocks, model, train
    try:
        fig = bench(header, netlist, workdir, vdd, vdd_tx, corner, args.held)
    except (LaneError, measure.MeasureError, blocks.BlockError, model.ModelError,
            train.TrainError, OSError) as e:
        print(f"lane: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if fig["bits"] < MIN_BITS:
        print(f"lane: only {fig['bits']} bits compared, fewer than {MIN_BITS}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
