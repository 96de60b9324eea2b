"""The lane bench: the whole slice in transistors, PRBS7 at 2 Gb/s over the 5 mm channel.

Run by signoff as a command bench (`python3 -m boathook.lane`) once for each corner. It builds its
deck from $SIGNOFF_HEADER (the corner's models, temperature and vdd) and $SIGNOFF_NETLIST (the
slice's cells), runs ngspice in $SIGNOFF_DIR, measures the waveforms with boathook.measure, and
prints its figures as "name = number". It exits non-zero, with the reason, when a cell of the
netlist holds a behavioural element, when the simulation or a measurement fails, or when fewer
bits than asked are compared.

The slice:  ser8 -> tx_drv -> pads -> 5 mm pair -> pads -> rx_term -> slicer_e, slicer_o -> des2to8,
with the forwarded clock ck1 -> tx_drv -> pads -> its own pair -> pads -> rx_term -> clk_amp ->
dline -> rx_clkbuf -> clk_s, clk_sb. The neighbouring pair is driven by a tx_drv of its own, on a
supply of its own, with an unrelated PRBS15.

The stimulus: words of 8 bits at 250 MHz into ser8 (d0 first), a few alternating words while the
clocks start, a preamble of 32 ones and 32 zeros (the settled swing is read at the ends of those
runs), then PRBS7. Bits are compared after the deserialiser (des2to8's words, sampled on
rx_clk250's rising edge) against those sent, over whole PRBS7 periods.
"""

from __future__ import annotations

import os
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from boathook import measure, prbs

UI = 500e-12            # one bit at 2 Gb/s
TCK = 2 * UI            # the forwarded clock's period (1 GHz, half rate)
TWORD = 8 * UI          # one ser8 word (250 MHz)

# The bench's 1 GHz clock: rising edges at T_CK0 + n*TCK.
T_CK0 = 0.5e-9
T_EDGE = 30e-12         # edges of the bench's sources
T_RST = 4.0e-9          # rst_n rises here, 0.5 ns before a bench clock edge

# The cells the slice is made of; the lane refuses to run without any of them.
CELLS = ["dffr", "tx_clkbuf", "tx_div", "ser_mux", "ser8", "tx_drv", "pad_esd", "rx_term",
         "clk_amp", "dline", "rx_clkbuf", "slicer", "trim_dac", "des2to8"]

# Element letters that are behavioural in ngspice: controlled sources (B, E, F, G, H),
# XSPICE code models (A) and switches (S, W).
BEHAVIOURAL = set("befghasw")

# Codes until the training logic exists.
TRIM_CODE = 32          # offset binary: 32 trims nothing
DELAY_CODE = 96         # see DELAY_CODE_REASON
DELAY_CODE_REASON = ("fixed code: the training logic does not exist yet; the code is the centre of "
                     "the longest error-free run of codes in a recorded sweep of this bench at tt "
                     "(make delay-sweep), the rule the training logic follows")

N_WARM = 2              # alternating words while the clocks and the bias settle
N_RUN = 32              # the preamble's runs of ones and of zeros (bits each)
N_PRBS_PERIODS = 1      # whole PRBS7 periods sent after the preamble
N_TAIL = 4              # words after the last compared bit, to flush the pipeline (~10 ns)
MIN_BITS = 127          # bits that must be compared
MAX_SHIFT = 96          # bits received from rst_n to the first bit sent: TX, channel and RX latency
MAX_EYE_LAG = 20        # bits from the capturing ck250 edge to the slicer inputs (ser8, channel)

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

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
    """When the bench changes ser8's inputs: half a word after the ck250 edges that capture.

    After rst_n rises, the first bench clock edge starts ck250 (doc/blocks.md, tx_div), so
    ck250 rises near T_FIRST + n*TWORD; the inputs change half a word later and are stable
    around each capturing edge.
    """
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


# --------------------------------------------------------------------------------------------
# The deck


def build_deck(header: str, netlist: str, stim: Stimulus, t_stop: float,
               trim_e: int = TRIM_CODE, trim_o: int = TRIM_CODE, delay_code: int = DELAY_CODE) -> str:
    """The lane's ngspice deck."""
    wt = word_change_times(len(stim.words))
    lines = [
        "* boathook-lane: the whole slice, PRBS7 at 2 Gb/s over 5 mm (deck written by boathook.lane)",
        f".include {header}",
        f".include {netlist}",
        f".include {CHANNEL_DIR / 'chan2_5mm.sp'}",
        f".include {CHANNEL_DIR / 'chan1_5mm.sp'}",
        "",
        "* supplies: the slice (measured), the aggressor, the bench's sources",
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "",
        "* the bench's 1 GHz clock, both phases, through 100 ohm with 30 ps edges",
        f"vck ck_src 0 pulse(0 {{vdd}} {T_CK0 - T_EDGE / 2:.4e} {T_EDGE:.3e} {T_EDGE:.3e} "
        f"{TCK / 2 - T_EDGE:.4e} {TCK:.4e})",
        f"vckb ckb_src 0 pulse({{vdd}} 0 {T_CK0 - T_EDGE / 2:.4e} {T_EDGE:.3e} {T_EDGE:.3e} "
        f"{TCK / 2 - T_EDGE:.4e} {TCK:.4e})",
        "rck ck_src ck 100",
        "rckb ckb_src ckb 100",
        f"vrst rst_src 0 pwl(0 0 {T_RST:.4e} 0 {T_RST + T_EDGE:.4e} {{vdd}})",
        "rrst rst_src rst_n 1k",
        "vidle idle_src 0 0",
        "ridle idle_src idle 1k",
        "",
        "* ser8's inputs: one word every 4 ns, d0 first, through 1 kohm",
    ]
    for i in range(8):
        levels = [w[i] for w in stim.words]
        lines.append(f"vd{i} d{i}_src 0 pwl({pwl_bits(wt, levels, 'vdd')})")
        lines.append(f"rd{i} d{i}_src d{i} 1k")
    lines += [
        "",
        "* transmit side",
        "xtxclk ck ckb ck1 ck1b vdd 0 tx_clkbuf",
        "xdiv ck1 ck1b rst_n ck500 ck500b ck250 ck250b vdd 0 tx_div",
        "xser d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd 0 ser8",
        "ven en_src 0 {vdd}",
        "rven en_src en 1k",
        "xdrv q qb en txp txn vdd 0 tx_drv",
        "xdrvc ck1 ck1b en tcp tcn vdd 0 tx_drv",
        "xpad_txp txp vdd 0 pad_esd",
        "xpad_txn txn vdd 0 pad_esd",
        "xpad_tcp tcp vdd 0 pad_esd",
        "xpad_tcn tcn vdd 0 pad_esd",
    ]
    # The aggressor: PRBS15 at 2 Gb/s from the bench, its edges with the victim's.
    agg = prbs.prbs15(int(t_stop / UI) + 2, seed=0x1234)
    at = [T_CK0 + 150e-12 + k * UI for k in range(len(agg))]
    lines += [
        "",
        "* the aggressor pair: its own tx_drv and supply, an unrelated PRBS15",
        f"vag ag_src 0 pwl({pwl_bits(at, agg, 'vdd')})",
        f"vagb agb_src 0 pwl({pwl_bits(at, [1 - b for b in agg], 'vdd')})",
        "rag ag_src ag 200",
        "ragb agb_src agb 200",
        "xdrva ag agb en tap tan vdda 0 tx_drv",
        "xpad_tap tap vdda 0 pad_esd",
        "xpad_tan tan vdda 0 pad_esd",
        "",
        "* the 5 mm interposer: the data pair beside the aggressor, the clock pair on its own",
        "xch txp txn tap tan rxp rxn rap ran 0 chan2_5mm",
        "xchc tcp tcn rcp rcn 0 chan1_5mm",
        "",
        "* receive side",
        "xpad_rxp rxp vdd 0 pad_esd",
        "xpad_rxn rxn vdd 0 pad_esd",
        "xpad_rcp rcp vdd 0 pad_esd",
        "xpad_rcn rcn vdd 0 pad_esd",
        "xpad_rap rap vdda 0 pad_esd",
        "xpad_ran ran vdda 0 pad_esd",
        "xterm rxp rxn vcm vdd 0 rx_term",
        "xtermc rcp rcn vcmc vdd 0 rx_term",
        "xterma rap ran vcma vdda 0 rx_term",
        "* the reference currents: 20 uA from the bench into each iref pin",
        "iref_ca vddb iref_ca 20u",
        "iref_te vddb iref_te 20u",
        "iref_to vddb iref_to 20u",
        "xca rcp rcn iref_ca cka ckab vdd 0 clk_amp",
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
        "xdl cka ckab dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd 0 dline",
        "xrcb ckd ckdb clk_s clk_sb vdd 0 rx_clkbuf",
        "xse rxp rxn clk_s tpe tne qe qeb vdd 0 slicer",
        "xso rxp rxn clk_sb tpo tno qo qob vdd 0 slicer",
        "xte iref_te te0 te1 te2 te3 te4 te5 tpe tne vdd 0 trim_dac",
        "xto iref_to to0 to1 to2 to3 to4 to5 tpo tno vdd 0 trim_dac",
        "xdes qe qo clk_s clk_sb rst_n w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd 0 des2to8",
        "* the logic's inputs: 2 fF each",
    ]
    for i in range(8):
        lines.append(f"cw{i} w{i} 0 2f")
    lines.append("crx250 rx_clk250 0 4f")
    saves = ["v(rxp)", "v(rxn)", "v(clk_s)", "v(q)", "v(ck250)",
             "v(rx_clk250)", "v(vcm)", "i(vdd)"] + [f"v(w{i})" for i in range(8)]
    lines += [
        "",
        "* gear for the stiff ladder and pads; KLU for a matrix of some 2000 devices; a 10 ps",
        "* step limit under the truncation-error control (a bit is 500 ps, an edge 30-100 ps)",
        ".options method=gear reltol=1e-3 klu",
        f".tran 10p {t_stop:.4e}",
        ".save " + " ".join(saves),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "run",
        "wrdata lane.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


SAVED = ["v(rxp)", "v(rxn)", "v(clk_s)", "v(q)", "v(ck250)", "v(rx_clk250)",
         "v(vcm)", "i(vdd)"] + [f"v(w{i})" for i in range(8)]


# --------------------------------------------------------------------------------------------
# The analysis


def received_bits(t: np.ndarray, words: list[np.ndarray], clk: np.ndarray, vdd: float,
                  t_from: float) -> tuple[list[int], np.ndarray]:
    """des2to8's words, sampled at rx_clk250's rising edges after t_from, as one bit stream.

    w changes on rx_clk250's falling edge, so the rising edge sits half a period inside it.
    """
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
    """The ends of the preamble's run of ones and run of zeros on ser8's output q (seconds).

    The warm-up alternates every bit; the run of ones is the first gap of N_RUN bits between
    crossings of q, and the run of zeros the gap that follows it. The level at the receiver is
    still that of the run when q ends it, since the channel comes after q.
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


def analyse(data: dict[str, np.ndarray], stim: Stimulus, vdd: float) -> dict[str, float]:
    t = data["time"]
    sent = stim.bits
    wt = word_change_times(len(stim.words))
    fig: dict[str, float] = {}

    # ser8's inputs must change well away from the capturing edges.
    setup = check_word_timing(t, data["v(ck250)"], vdd, wt)
    fig["word_timing_margin_ns"] = setup * 1e9
    if setup < 1.0e-9:
        raise LaneError(f"ser8's inputs change {setup*1e12:.0f} ps from a ck250 edge")

    # Bits, after the deserialiser, against those sent.
    words = [data[f"v(w{i})"] for i in range(8)]
    rx, _ = received_bits(t, words, data["v(rx_clk250)"], vdd, T_RST)
    # Compare over the PRBS7 part only: find the lag on the whole stream, then count there.
    cmp_all = measure.compare_bits(sent, rx, max_shift=MAX_SHIFT)
    shift = cmp_all.shift
    # received index j holds sent index j - shift; the PRBS bits start at stim.first_prbs_bit
    idx = [j for j in range(len(rx))
           if stim.first_prbs_bit <= j - shift < stim.first_prbs_bit + stim.n_prbs]
    errors = sum(rx[j] != sent[j - shift] for j in idx)
    fig["bits"] = len(idx)
    fig["errors"] = errors

    # Settled swing at the receiver pads, at the ends of the preamble's runs. The runs are found
    # on ser8's output: the first two gaps of about N_RUN bits between its crossings.
    t_end_ones, t_end_zeros = run_ends(t, data["v(q)"], vdd, wt[0])
    vd_pads = data["v(rxp)"] - data["v(rxn)"]
    fig["swing_mvppd"] = 1e3 * measure.settled_swing(t, vd_pads, t_end_ones, t_end_zeros, 1e-9)
    fig["swing_run_bits"] = N_RUN

    # The eye at the slicer inputs, folded on the bench clock over the compared bits.
    vd_in = data["v(rxp)"] - data["v(rxn)"]
    prbs_bits = sent[stim.first_prbs_bit:stim.first_prbs_bit + stim.n_prbs]
    t_first_word = wt[0] + TWORD / 2   # the capture edge of word 0, a bench clock edge
    t0 = t_first_word + stim.first_prbs_bit * UI
    # ser8 emits bit k some 4.3 ns (9 bits) after the edge that captured its word, and the
    # channel adds about 0.1 ns: lags up to MAX_EYE_LAG bits are searched.
    lag, eye = measure.find_eye(t, vd_in, t0, UI, prbs_bits, max_lag_bits=MAX_EYE_LAG)
    fig["eye_height_mv"] = 1e3 * max(eye.height, 0.0)
    fig["eye_width_ui"] = eye.width_ui
    fig["eye_lag_bits"] = lag

    # Each slicer's sampling instant against that eye: clk_s's rising edge samples slicer_e,
    # its falling edge slicer_o; taken over the compared bits, the worst of them. The instant is
    # the clock edge at vdd/2; the slicer decides some 38 ps later (its aperture at tt), which the
    # clock-path bench of the model is to add (review R1).
    t_lo = t0 + lag * UI
    t_hi = t_lo + stim.n_prbs * UI
    for name, edge in (("e", "rise"), ("o", "fall")):
        ce = measure.crossings(t, data["v(clk_s)"], vdd / 2, edge)
        ce = ce[(ce > t_lo) & (ce < t_hi)]
        if len(ce) < 10:
            raise LaneError(f"clk_s has too few {edge} edges in the compared window")
        phases = np.mod(ce - t_lo, UI)
        early, late = zip(*(measure.margins(p, eye) for p in phases))
        fig[f"margin_{name}_early_ps"] = 1e12 * min(early)
        fig[f"margin_{name}_late_ps"] = 1e12 * min(late)

    # Energy per bit from the slice's own supply, over whole PRBS7 periods.
    t_e0 = t0 + lag * UI
    t_e1 = t_e0 + stim.n_prbs * UI
    fig["energy_pj_per_bit"] = 1e12 * measure.energy_per_bit(t, data["i(vdd)"], vdd, t_e0, t_e1,
                                                             stim.n_prbs)
    fig["vcm_mv"] = 1e3 * float(np.mean(data["v(vcm)"]))
    return fig


# --------------------------------------------------------------------------------------------


def run(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path, vdd: float,
        delay_code: int = DELAY_CODE, trim_e: int = TRIM_CODE,
        trim_o: int = TRIM_CODE) -> dict[str, float]:
    text = netlist.read_text()
    check_netlist(text, CELLS)
    stim = stimulus()
    wt = word_change_times(len(stim.words))
    t_stop = wt[-1] + TWORD
    deck = build_deck(str(header.resolve()), str(netlist.resolve()), stim, t_stop, trim_e, trim_o,
                      delay_code)
    (workdir / "lane.sp").write_text(deck)
    # ngspice reads .spiceinit from its working folder: one thread, and the kit's compatibility
    # mode, as in the sign-off's own decks.
    (workdir / ".spiceinit").write_text(SPICEINIT)
    out = workdir / "lane.txt"
    if out.exists():
        out.unlink()
    proc = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "lane.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise LaneError(f"ngspice exited {proc.returncode}: see lane.log")
    bad = [ln for ln in (proc.stdout + proc.stderr).splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix", ln, re.I)]
    if bad:
        raise LaneError("ngspice: " + bad[0].strip())
    data = measure.read_wrdata(out, SAVED)
    if data["time"][-1] < 0.999 * t_stop:
        raise LaneError(f"the transient stopped at {data['time'][-1]:.3e} s of {t_stop:.3e} s")
    return analyse(data, stim, vdd)


def main() -> int:
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"lane: {e.args[0]} is not set (the lane runs under signoff)", file=sys.stderr)
        return 2
    print(f"delay_code = {DELAY_CODE}")
    print(f"trim_e = {TRIM_CODE}")
    print(f"trim_o = {TRIM_CODE}")
    print(f"# delay code: {DELAY_CODE_REASON}")
    try:
        fig = run(header, netlist, workdir, vdd)
    except (LaneError, measure.MeasureError, OSError) as e:
        print(f"lane: {e}", file=sys.stderr)
        return 1
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    if fig["bits"] < MIN_BITS:
        print(f"lane: only {fig['bits']} bits compared, fewer than {MIN_BITS}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
