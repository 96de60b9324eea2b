# ============================================================================================
# blocks.py: transistor block benches that feed the link model
# ============================================================================================

from __future__ import annotations

import argparse
import json
import os
import pathlib
import re
import resource
import sys

import numpy as np

from boathook import measure, sim
from boathook.lane import LaneError, header_at, subckt_bodies

UI = 500e-12
TCK = 2 * UI
DT = 2e-12
T_EDGE = 30e-12
CHANNEL_DIR = pathlib.Path(__file__).resolve().parent.parent / "channel"

N_PULSE = 32 * 250          # 32 UI of pulse at 2 ps
SENSITIVITY_MV = 5.0        # the slicer's budgeted sensitivity, not measured here
TRIM_CODES = [0, 1, 2, 4, 8, 16, 32]
DELAY_CODES = [0, 1, 2, 4, 8, 16, 32, 64, 63, 127]
DELAY_FIT_CODES = [63, 127] # codes that fix the interaction term
TRIM_NEUTRAL = 32
SETTLED = 0.002              # DC path within this fraction of its swing

T_CK0 = 0.2e-9              # first rising edge of the bench clock (centre)
T_SETTLE = 24e-9            # clock front end run, ending in the full run's starting state
T_WINDOW = 4e-9             # clk_amp's high time compared over windows this far apart
T_MAIN_SPARE = 0.4e-9       # full clock path run, past two answered edges of each kind
T_RST = 1.7e-9


class BlockError(Exception):
    """A block bench that could not be run or measured."""


# --------------------------------------------------------------------------------------------
# Deck pieces


def deck_head(title: str, header: pathlib.Path, netlist: pathlib.Path, *channels: str) -> list[str]:
    lines = [f"* {title}", f".include {header.resolve()}", f".include {netlist.resolve()}"]
    lines += [f".include {CHANNEL_DIR / (c + '.sp')}" for c in channels]
    return lines


def static_lines(name: str, bits: list[int], nets: list[str], supply: str = "vdd") -> list[str]:
    """Static control pins, each from its own source through 1 kohm."""
    out = []
    for b, net in zip(bits, nets):
        out.append(f"v{name}{net} {net}_src 0 {{{supply}*{b}}}")
        out.append(f"r{name}{net} {net}_src {net} 1k")
    return out


def code_bits(code: int, width: int) -> list[int]:
    return [(code >> i) & 1 for i in range(width)]


def inverter(name: str, out: str, inp: str, wn: float, wp: float, supply: str = "vdd") -> list[str]:
    """A kit inverter, single finger."""
    def geometry(w):
        a, p = f"{0.29 * w:.4g}", f"{2 * (w + 0.29):.4g}"
        return f"w={w} l=0.15 ad={a} as={a} pd={p} ps={p}"
    return [f"X{name}n {out} {inp} 0 0 sky130_fd_pr__nfet_01v8 {geometry(wn)}",
            f"X{name}p {out} {inp} {supply} {supply} sky130_fd_pr__pfet_01v8 {geometry(wp)}"]


def control_tail(name: str, vectors: list[str]) -> list[str]:
    """Write const vectors as r_* against an index scale named time."""
    n = f"length(const.{vectors[0]})"
    lines = ["setplot new", f"let time = vector({n})", "settype time time", "setscale time"]
    lines += [f"let r_{v} = const.{v}" for v in vectors]
    lines += [f"wrdata {name}.txt " + " ".join(f"r_{v}" for v in vectors)]
    return lines


def transient_tail(name: str, tran: str, saves: list[str], options: str = "") -> list[str]:
    """A deck's end: one transient, its vectors written to name.txt."""
    return [f".options method=gear {options}".rstrip(), ".save " + " ".join(saves), ".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=12", tran,
            f"wrdata {name}.txt " + " ".join(saves), ".endc", ".end"]


def run_table(deck: str, workdir: pathlib.Path, name: str, vectors: list[str]) -> dict:
    """Vectors of a deck that ends in control_tail, by their own names."""
    data = sim.run_deck(deck, workdir, name, [f"r_{v}" for v in vectors])
    return {v: data[f"r_{v}"] for v in vectors}


def cpu_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# --------------------------------------------------------------------------------------------
# Trim table


def trim_deck(header, netlist, nbis: int = 14, span: float = 0.2) -> str:
    lines = deck_head("blocks: slicer threshold at trim code 0 and each single bit",
                      header, netlist)
    lines += [
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref dc 20u",
        "",
        "* differential input around vdd/2",
        "Vcm ncm 0 {vdd/2}",
        "Vdp sp ncm dc 0",
        "Vdn ncm sm dc 0",
        "Rsp sp inp 200",
        "Rsm sm inn 200",
        "Cw_inp inp 0 4.5f",
        "Cw_inn inn 0 4.5f",
        "",
        "* clock: one decision at 0.3 ns, q read 0.4 ns after clk falls",
        "Vck cks 0 pulse(0 {vdd} 0.3n 40p 40p 0.46n 1n)",
        "Rck cks clk 100",
        "Cw_clk clk 0 7.5f",
        "",
    ]
    lines += static_lines("t", [0] * 6, [f"t{i}" for i in range(6)])
    lines += [
        "Xsl inp inn clk trp trn q qb vdd 0 slicer",
        "Xtd iref t0 t1 t2 t3 t4 t5 trp trn vdd 0 trim_dac",
        "",
        "* next stage on each output",
        *inverter("lq", "ql", "q", 0.65, 1.3),
        *inverter("lb", "qbl", "qb", 0.65, 1.3),
        "Cw_q q 0 3f",
        "Cw_qb qb 0 3f",
        "",
        ".control",
        "let vddv = @vdd[dc]",
        f"let codes = vector({len(TRIM_CODES)})",
    ]
    lines += [f"let codes[{i}] = {c}" for i, c in enumerate(TRIM_CODES)]
    lines += [
        f"let thr = vector({len(TRIM_CODES)})*0",
        f"let unclear = vector({len(TRIM_CODES)})*0",
        f"let umin = vector({len(TRIM_CODES)})*0 + 1",
        f"let umax = vector({len(TRIM_CODES)})*0 - 1",
        "let ic = 0",
        f"while ic < {len(TRIM_CODES)}",
        "  let cc = codes[ic]",
    ]
    for k in range(6):
        lines += [f"  let vb = vddv*(floor(cc/{2 ** k}) - 2*floor(cc/{2 ** (k + 1)}))",
                  f"  alter vtt{k} dc = $&vb"]
    lines += [
        f"  let lo = -{span}",
        f"  let hi = {span}",
        "  let ib = 0",
        f"  while ib < {nbis}",
        "    let hm = (lo + hi)/4",
        "    alter vdp dc = $&hm",
        "    alter vdn dc = $&hm",
        "    tran 10p 1.25n",
        "    let qv = v(q)[length(v(q))-1]",
        "    if abs(qv - vddv/2) < 0.3*vddv",
        "      let const.unclear[ic] = const.unclear[ic] + 1",
        "      let const.umin[ic] = min(umin[ic], 2*hm)",
        "      let const.umax[ic] = max(umax[ic], 2*hm)",
        "    end",
        "    if qv > vddv/2",
        "      let hi = (lo + hi)/2",
        "    else",
        "      let lo = (lo + hi)/2",
        "    end",
        "    destroy all",
        "    let ib = ib + 1",
        "  end",
        "  let const.thr[ic] = (lo + hi)/2",
        "  let ic = ic + 1",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *control_tail("trim", ["codes", "thr", "unclear", "umin", "umax"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def trim_table(header, netlist, workdir) -> dict:
    data = run_table(trim_deck(header, netlist), workdir, "trim",
                     ["codes", "thr", "unclear", "umin", "umax"])
    return trim_from_runs(data["codes"], data["thr"], data["unclear"], data["umin"],
                          data["umax"])


# an input this close to the threshold may leave the slicer undecided when it is read
METASTABLE_V = 2e-3


def trim_from_runs(codes, thr, unclear, umin=None, umax=None, span: float = 0.2) -> dict:
    """Trim table from thresholds (V) at code 0 and each single bit."""
    codes = [int(round(c)) for c in codes]
    if codes != TRIM_CODES or len(thr) != len(codes) or len(unclear) != len(codes):
        raise BlockError(f"trim: codes {codes} came back, {TRIM_CODES} asked")

    # undecided outputs only inside the metastable window
    umin = np.full(len(codes), 1.0) if umin is None else np.asarray(umin, dtype=float)
    umax = np.full(len(codes), -1.0) if umax is None else np.asarray(umax, dtype=float)
    far = [c for c, u, t, lo, hi in zip(codes, unclear, thr, umin, umax)
           if u > 0 and max(abs(lo - t), abs(hi - t)) > METASTABLE_V]
    if far:
        raise BlockError(f"trim: undecided slicer outputs away from the threshold at codes {far}")
    thr = 1e3 * np.asarray(thr, dtype=float)
    if not np.all(np.isfinite(thr)) or np.any(np.abs(thr) > 0.99e3 * span):
        raise BlockError(f"trim: a threshold at the end of the search range: {thr}")
    bits = thr[1:] - thr[0]
    return {"thr0_mv": float(thr[0]), "bit_mv": [float(b) for b in bits],
            "thr_mv": [float(thr[0] + x) for x in measure.bit_sum_table(bits)]}


# --------------------------------------------------------------------------------------------
# Delay table and supply sensitivity


DELAY_SOURCE = """\
* clock source: clk_amp's output stage, 1 GHz, two periods
Vp sp 0 pulse(0 {vdd} 0.3n 30p 30p 470p 1n 2)
Vn sn 0 pulse({vdd} 0 0.3n 30p 30p 470p 1n 2)
XS1n ckb sp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1p ckb sp vdd vdd sky130_fd_pr__pfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
XS2n ck sn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2p ck sn vdd vdd sky130_fd_pr__pfet_01v8 w=2.55 l=0.15 ad=0.7395 as=0.7395 pd=5.68 ps=5.68
XS3n ckb ck 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
XS4n ck ckb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS4p ck ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.07 l=0.15 ad=0.3103 as=0.3103 pd=2.72 ps=2.72
Cw_ck ck 0 7.5f
Cw_ckb ckb 0 7.5f

* code lines: a source and 1 kohm per bit, stepping to the code before the clock starts
"""

DELAY_LOAD = """\
* slicer and des2to8 clock inputs on each phase
XLs1n ls1 clk_s 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLs1p ls1 clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XLs2n ls2 clk_s 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XLs2p ls2 clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCs1 ls1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCs2 ls2 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XLb1n lb1 clk_sb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLb1p lb1 clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XLb2n lb2 clk_sb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XLb2p lb2 clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCb1 lb1 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCb2 lb2 0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
"""


def delay_deck(header, netlist, runs: list[tuple], title: str, name: str,
               t_stop: float | None = None) -> str:
    """Delay of dline and rx_clkbuf at each (code, supply offset[, temperature]), second period."""
    # Without t_stop the first run must be the slowest, as the others stop 0.35 ns after its
    # last output edge. A run whose edge falls past its stop fails its meas, and the deck with it.
    temps = [r[2] for r in runs if len(r) > 2]
    if temps and len(temps) != len(runs):
        raise BlockError(f"{name}: a temperature for some runs but not all")
    if len(runs) < 2:
        raise BlockError(f"{name}: the deck's vectors need two runs at least")
    lines = deck_head(title, header, netlist)
    lines += ["Vdd vdd 0 {vdd}", "Vdut vdut 0 {vdd}", "", DELAY_SOURCE]
    for i in range(7):
        lines += [f"Vb{i} s{i} 0 pwl(0 0 50p 0 100p 0)", f"Rb{i} s{i} dl{i} 1k"]
    lines += [
        "",
        "Xdl ck ckb dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdut 0 dline",
        "Xrb ckd ckdb clk_s clk_sb vdut 0 rx_clkbuf",
        "",
        DELAY_LOAD,
        ".option trtol=1",
        ".control",
        "let vnom = @vdd[dc]",
        f"let tstp = {t_stop if t_stop else 12e-9:.6e}",
        f"let dr = vector({len(runs)})*0",
        f"let df = vector({len(runs)})*0",
        f"let dbr = vector({len(runs)})*0",
        f"let codes = vector({len(runs)})*0",
        f"let supply = vector({len(runs)})*0",
        f"let temps = vector({len(runs)})*0",
    ]
    for n, run in enumerate(runs):
        code, dv = run[0], run[1]
        lines += [f"let codes[{n}] = {code}", f"let supply[{n}] = vnom + {dv}"]
        if temps:
            lines.append(f"let temps[{n}] = {run[2]}")
    lines += [
        "let n = 0",
        f"while n < {len(runs)}",
        "  let vv = const.supply[n]",
        "  let half = vv/2",
        "  alter vdd dc = $&vv",
        "  alter vdut dc = $&vv",
        "  alter vp pulse = [ 0 $&vv 0.3n 30p 30p 470p 1n 2 ]",
        "  alter vn pulse = [ $&vv 0 0.3n 30p 30p 470p 1n 2 ]",
        "  let c = const.codes[n]",
    ]
    if temps:
        lines += ["  let tc = const.temps[n]", "  set temp = $&tc"]
    for k in range(7):
        lines += [f"  let b{k} = vv*(floor(c/{2 ** k}) - 2*floor(c/{2 ** (k + 1)}))",
                  f"  alter vb{k} pwl = [ 0 0 50p 0 100p $&b{k} ]"]
    lines += [
        "  let ts = const.tstp",
        "  tran 10p $&ts",
        "  let vdi = v(ck) - v(ckb)",
        "  meas tran w_ir when vdi=0 rise=2",
        "  meas tran w_if when vdi=0 fall=2",
        "  meas tran w_sr when v(clk_s)=half rise=2",
        "  meas tran w_sf when v(clk_s)=half fall=2",
        "  meas tran w_br when v(clk_sb)=half rise=2",
        "  let const.dr[n] = w_sr - w_ir",
        "  let const.df[n] = w_sf - w_if",
        "  let const.dbr[n] = w_br - w_if",
    ]
    if not t_stop:
        lines += ["  if n = 0", "    let const.tstp[0] = w_sf + 0.35e-9", "  end"]
    lines += [
        "  destroy all",
        "  let n = n + 1",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *control_tail(name, ["codes", "supply", "temps", "dr", "df", "dbr"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def delay_edges(header, netlist, workdir, runs, title, name,
                t_stop: float | None = None) -> dict[str, np.ndarray]:
    """Each run's clk_s rise after ck's (e), clk_sb rise after ck's fall (o) and their mean (s)."""
    data = run_table(delay_deck(header, netlist, runs, title, name, t_stop), workdir, name,
                     ["codes", "supply", "temps", "dr", "df", "dbr"])
    codes = [int(round(c)) for c in data["codes"]]
    if codes != [r[0] for r in runs]:
        raise BlockError(f"{name}: codes {codes} came back, {[r[0] for r in runs]} asked")
    out = {"mean": 0.5 * (data["dr"] + data["df"]), "e": data["dr"], "o": data["dbr"]}
    for key, d in out.items():
        if len(d) != len(runs) or np.any(d <= 0) or np.any(d > 10e-9):
            raise BlockError(f"{name}: delays out of range ({key}): {d}")
    return out


def delay_runs(header, netlist, workdir, runs, title, name) -> np.ndarray:
    return delay_edges(header, netlist, workdir, runs, title, name)["mean"]


def delay_from_runs(codes, delays) -> dict:
    """Delay table from delays (s) at code 0, each single bit, 63 and 127, in any order."""
    # dline's delay grows faster than its switched load, so pairs of bits add an interaction term
    by_code = dict(zip([int(c) for c in codes], [float(d) * 1e12 for d in delays]))
    if sorted(by_code) != sorted(DELAY_CODES) or len(codes) != len(DELAY_CODES):
        raise BlockError(f"delay: codes {list(codes)} given, {DELAY_CODES} needed")
    d0 = by_code[0]
    bits = [by_code[2 ** i] - d0 for i in range(7)]
    rises = [by_code[c] - d0 for c in DELAY_FIT_CODES]
    gamma, gamma2 = measure.interaction_fit(bits, DELAY_FIT_CODES, rises)
    return {"d0_ps": d0, "bit_ps": bits, "d63_ps": rises[0], "d127_ps": rises[1],
            "gamma_per_ps": gamma, "gamma2_per_ps2": gamma2,
            "d_ps": [float(x) for x in measure.interaction_table(bits, gamma, gamma2)]}


def delay_table(header, netlist, workdir) -> dict:
    runs = [(127, 0.0)] + [(c, 0.0) for c in DELAY_CODES if c != 127]
    d = delay_runs(header, netlist, workdir, runs,
                   "blocks: dline with rx_clkbuf at code 0, each single bit, 63 and 127", "delay")
    if d[0] < max(d):
        raise BlockError("delay: code 127 is not the slowest code run, so the runs stopped short")
    return delay_from_runs([c for c, _ in runs], d)


def supply_ends(vdd: float) -> tuple[float, float]:
    """The supplies a run at vdd can move to, its own where it sits at an end of the range."""
    low, high = VDD_RANGE
    if not low - POINT_TOLERANCE <= vdd <= high + POINT_TOLERANCE:
        raise BlockError(f"a supply of {vdd:g} V lies outside the specified {low}..{high} V")
    return (vdd if vdd < low + POINT_TOLERANCE else low,
            vdd if vdd > high - POINT_TOLERANCE else high)


def supply_sensitivity(header, netlist, workdir) -> float:
    """dline and rx_clkbuf at code 0 across the supply range, one-sided at an end (ps/V)."""
    vdd = read_vdd(pathlib.Path(header))
    low, high = supply_ends(vdd)
    runs = [(0, low - vdd), (0, high - vdd)]          # the low supply is the slower
    d = delay_runs(header, netlist, workdir, runs,
                   f"blocks: dline with rx_clkbuf at code 0, {low:g} V and {high:g} V", "supply")
    return float((d[1] - d[0]) * 1e12 / (high - low))


# --------------------------------------------------------------------------------------------
# Drift of the sampling instants over the specified range


VDD_RANGE = (1.71, 1.89)
TEMP_RANGE = (-40.0, 125.0)
POINT_TOLERANCE = 1e-3          # V or degrees C: a point this close to an end sits on it
DRIFT_STOP_SCALE = 1.3          # far runs stop past 1.3 times the trained point's delay
CLKAMP_SOURCE_MV = 180.0        # clk_amp's input at the pads, the clkamp bench's copy A
CLKAMP_K_SRC = 2.61             # source amplitude over the pads', as in the clkamp bench
T_CLKAMP_SETTLE = 20e-9         # clk_amp's bias and duty loop, as in the clkamp bench
T_CLKAMP_WINDOW = 4e-9
APERTURE_SPAN = 100e-12         # far points' aperture search, each side of the trained point's
APERTURE_STEPS = 9
T_SER8_RST = 20e-12             # tx_div's reset ends before ck1's first rise
T_SER8_FROM = 0.75e-9           # q's first fall, launched from rest, left out
T_SER8_STOP = 3.75e-9           # three launches of each edge kind
SER8_EDGES = 6
SER8_SPREAD = 2e-12             # launches of one edge kind within this of each other


def far_points(vdd: float, temp: float) -> list[tuple[float, float]]:
    """The supply's ends at (vdd, temp)'s temperature, then each corner of the range but it."""
    # supply and temperature do not add (at tt, 125 C slows the path at 1.8 V and speeds it at
    # 1.71 V), so the corners are run themselves
    low, high = supply_ends(vdd)
    cold, hot = TEMP_RANGE
    if not cold - POINT_TOLERANCE <= temp <= hot + POINT_TOLERANCE:
        raise BlockError(f"a temperature of {temp:g} C lies outside the specified "
                         f"{cold:g}..{hot:g} C")
    points = [(v, temp) for v in (low, high) if abs(v - vdd) > POINT_TOLERANCE]
    for v in VDD_RANGE:
        for t in TEMP_RANGE:
            here = abs(v - vdd) < POINT_TOLERANCE and abs(t - temp) < POINT_TOLERANCE
            known = any(abs(v - pv) < POINT_TOLERANCE and abs(t - pt) < POINT_TOLERANCE
                        for pv, pt in points)
            if not here and not known:
                points.append((v, t))
    return points


def clkamp_deck(header, netlist, points: list[tuple[float, float]]) -> str:
    """clk_amp from the pads, as in the clkamp bench, once at each (supply, temperature)."""
    amp = CLKAMP_SOURCE_MV * 1e-3 * CLKAMP_K_SRC / 4
    lines = deck_head("blocks: clk_amp's edge delays at the trained point and at the range's ends",
                      header, netlist)
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "",
        "* 1 GHz from 1 kohm a leg into the pads; the swing is the transmitting die's, so it",
        "* stays at the trained point's while the receiving die's supply moves",
        f"Vp sp 0 dc {{vdd/2}} sin({{vdd/2}} {amp:.6e} 1e9 0 0 0)",
        f"Vn sn 0 dc {{vdd/2}} sin({{vdd/2}} {-amp:.6e} 1e9 0 0 0)",
        "Rsp sp pad 1k",
        "Rsn sn padn 1k",
        "xpad_p pad vdd 0 pad_esd",
        "xpad_n padn vdd 0 pad_esd",
        "xterm pad padn vcm vdd 0 rx_term",
        "iref vddb iref 20u",
        "xca pad padn iref ck ckb vdd 0 clk_amp",
        "",
        "* dline's input inverters stand in for its load",
        *inverter("la", "la0", "ck", 0.42, 0.84),
        *inverter("lb", "lb0", "ckb", 0.42, 0.84),
        "Cla la0 0 2f",
        "Clb lb0 0 2f",
        "",
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    saves = "v(pad) v(padn) v(ck) v(ckb)"
    for n, (v, t) in enumerate(points):
        lines += [
            f"set temp = {t:g}",
            f"alter vdd dc = {v:.6g}",
            f"alter vddb dc = {v:.6g}",
            f"alter vp dc = {v / 2:.6g}",
            f"alter vn dc = {v / 2:.6g}",
            f"alter vp sin = [ {v / 2:.6g} {amp:.6e} 1e9 0 0 0 ]",
            f"alter vn sin = [ {v / 2:.6g} {-amp:.6e} 1e9 0 0 0 ]",
            f"tran 5p {T_CLKAMP_SETTLE + T_CLKAMP_WINDOW:.4e} {T_CLKAMP_SETTLE - 1e-9:.4e}",
            f"wrdata clkamp_{n}.txt {saves}",
            "destroy all",
        ]
    lines += ["let done = vector(2)", *control_tail("clkamp", ["done"]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clkamp_edges(t, pad, padn, ck, ckb, vdd, t_from) -> dict[str, float]:
    """clk_amp's delay from the pads' rising crossing to ck's rise (e), falling to ckb's (o), s."""
    vdi = pad - padn
    out = {}
    for name, edge, wave in (("e", "rise", ck), ("o", "fall", ckb)):
        inputs = measure.crossings(t, vdi, 0.0, edge)
        outputs = measure.crossings(t, wave, vdd / 2, "rise")
        outputs = outputs[outputs > max(t_from, inputs[0] if len(inputs) else np.inf)]
        if len(outputs) < 3:
            raise BlockError(f"clkamp: {len(outputs)} rising edges of "
                             f"{'ck' if name == 'e' else 'ckb'} in the window")
        d = measure.launch_delays(inputs, outputs)
        if np.ptp(d) > 3e-12 or np.max(d) > 0.9 * TCK:
            raise BlockError(f"clkamp: delays {np.round(d * 1e12, 1)} ps are not one settled edge")
        out[name] = float(np.mean(d))
    return out


def clkamp_delays(header, netlist, workdir, points) -> list[dict[str, float]]:
    sim.run_deck(clkamp_deck(header, netlist, points), workdir, "clkamp", ["r_done"])
    out = []
    for n, (v, _) in enumerate(points):
        w = measure.read_wrdata(workdir / f"clkamp_{n}.txt",
                                ["v(pad)", "v(padn)", "v(ck)", "v(ckb)"])
        out.append(clkamp_edges(w["time"], w["v(pad)"], w["v(padn)"], w["v(ck)"], w["v(ckb)"], v,
                                T_CLKAMP_SETTLE))
    return out


SER8_CONTROLS = (["idle", "en"] + [f"d{i}" for i in range(8)], [0, 1] + [1, 0] * 4)


def ser8_state(word: list[int]) -> list[str]:
    """.ic lines holding each ser8 flip-flop's closed slave at the word's bit, low nodes only."""
    # input flop i stores d_i inverted at q (fq_i); the retiming flops take the even bits (ra)
    # and the odd bits (rb), which the word keeps constant
    if len(word) != 8 or len(set(word[0::2])) != 1 or len(set(word[1::2])) != 1:
        raise BlockError(f"ser8's word {word} does not hold its even and odd bits constant")
    held = []
    for i, bit in enumerate(word):
        held.append(f"v(xser.fq{i})=0" if bit else f"v(xser.xf{i}.s1)=0")
    held.append("v(xser.xra.s1)=0" if word[0] else "v(xser.ra)=0")
    held.append("v(xser.xrb.s1)=0" if word[1] else "v(xser.rb)=0")
    return [".ic " + " ".join(held[i:i + 5]) for i in range(0, len(held), 5)]


# the transmitting die: ser8 and its clocks, both pairs' tx_drv and pads
TRANSMIT_DIE = [
    "xtxclk ck ckb ck1 ck1b vdd_tx 0 tx_clkbuf",
    "xdiv ck1 ck1b rst_n ck500 ck500b ck250 ck250b vdd_tx 0 tx_div",
    "xser d0 d1 d2 d3 d4 d5 d6 d7 idle ck1 ck1b ck500 ck500b ck250 ck250b q qb vdd_tx 0 ser8",
    "xdrv q qb en txp txn vdd_tx 0 tx_drv",
    "xpad_txp txp vdd_tx 0 pad_esd",
    "xpad_txn txn vdd_tx 0 pad_esd",
    "xdrvc ck1 ck1b en tcp tcn vdd_tx 0 tx_drv",
    "xpad_tcp tcp vdd_tx 0 pad_esd",
    "xpad_tcn tcn vdd_tx 0 pad_esd",
]


def ser8_deck(header, netlist, points: list[tuple[float, float]]) -> str:
    """tx_clkbuf, tx_div and ser8 on 1010 words, once at each (vdd_tx, temperature)."""
    t0 = T_CK0 - T_EDGE / 2
    timing = f"{t0:.4e} {T_EDGE:.3e} {T_EDGE:.3e} {TCK / 2 - T_EDGE:.4e} {TCK:.4e}"
    nets, bits = SER8_CONTROLS
    lines = deck_head("blocks: ser8's launch delay at the transmitting die's points",
                      header, netlist)
    lines += [
        "Vdd_tx vdd_tx 0 {vdd_tx}",
        "",
        "* bench clock, 1 GHz, both phases through 100 ohm",
        f"vck ck_src 0 pulse(0 {{vdd_tx}} {timing})",
        f"vckb ckb_src 0 pulse({{vdd_tx}} 0 {timing})",
        "rck ck_src ck 100",
        "rckb ckb_src ckb 100",
        f"vrst rst_src 0 pwl(0 0 {T_SER8_RST:.4e} 0 {T_SER8_RST + T_EDGE:.4e} {{vdd_tx}})",
        "rrst rst_src rst_n 1k",
    ]
    lines += static_lines("c", bits, nets, "vdd_tx")
    lines += [
        "",
        "* ser8 and its clocks, both pairs' tx_drv and pads as their loads",
    ] + TRANSMIT_DIE + [
        "",
        "* ser8's flip-flops start on the word",
        "* Each closed slave is held at its bit for the operating point, which lets q alternate",
        "* from ck1's first edge rather than a ck250 cycle after the reset. Only low nodes are",
        "* held, and the same lines serve every supply.",
        *ser8_state(bits[2:]),
        "",
        ".options method=gear bypass=1",
        ".save v(ck1) v(q)",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for n, (v, t) in enumerate(points):
        lines += [
            f"set temp = {t:g}",
            f"alter vdd_tx dc = {v:.6g}",
            f"alter vck pulse = [ 0 {v:.6g} {timing} ]",
            f"alter vckb pulse = [ {v:.6g} 0 {timing} ]",
            f"alter vrst pwl = [ 0 0 {T_SER8_RST:.4e} 0 {T_SER8_RST + T_EDGE:.4e} {v:.6g} ]",
            *[f"alter vc{net} dc = {v * b:.6g}" for net, b in zip(nets, bits)],
            f"tran 5p {T_SER8_STOP:.4e}",
            f"wrdata ser8_{n}.txt v(ck1) v(q)",
            "destroy all",
        ]
    lines += ["let done = vector(2)", *control_tail("ser8", ["done"]), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ser8_delays(header, netlist, workdir, points) -> list[float]:
    """ck1 to q through ser8's last mux at each (vdd_tx, temperature) (s)."""
    sim.run_deck(ser8_deck(header, netlist, points), workdir, "ser8", ["r_done"])
    out = []
    for n, (v, t) in enumerate(points):
        w = measure.read_wrdata(workdir / f"ser8_{n}.txt", ["v(ck1)", "v(q)"])
        out.append(ser8_latency(w["time"], w["v(ck1)"], w["v(q)"], v, T_SER8_FROM, SER8_EDGES))

        # a window that starts before q settles into alternating bits shows in one edge kind
        ck1 = measure.crossings(w["time"], w["v(ck1)"], v / 2, "both")
        count = {}
        for edge in ("rise", "fall"):
            q = measure.crossings(w["time"], w["v(q)"], v / 2, edge)
            d = measure.launch_delays(ck1, q[q > T_SER8_FROM])
            count[edge] = len(d)
            if np.ptp(d) > SER8_SPREAD:
                raise BlockError(f"ser8 at {v:g} V, {t:g} C: q's {edge} launches move "
                                 f"{np.ptp(d) * 1e12:.1f} ps in the window")

        # the mean weighs both edge kinds alike only if the window holds as many of each
        if count["rise"] != count["fall"]:
            raise BlockError(f"ser8 at {v:g} V, {t:g} C: the window holds {count['rise']} rising "
                             f"and {count['fall']} falling edges of q")
    return out


def far_aperture(header, netlist, workdir, vdd, temp, centre_v, aperture_ps) -> float:
    """The aperture at another point, searched near the trained point's (ps)."""
    text = pathlib.Path(header).read_text()
    moved = workdir / "header.spice"
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        moved.write_text(header_at(text, vdd, temp))
    except LaneError as e:
        raise BlockError(f"aperture at {vdd:g} V, {temp:g} C: {e}") from e
    centre = aperture_ps * 1e-12
    data = aperture_runs(moved, netlist, workdir, centre_v, nbis=APERTURE_STEPS,
                         early=centre - APERTURE_SPAN, late=centre + APERTURE_SPAN)
    return aperture_from_runs(data["offset"], data["first"], data["flipped"], vdd)


def drift(header, netlist, workdir, code: int, vdd: float, temp: float, aperture_ps: float,
          centre_v: float, delay_ps: float) -> dict:
    """The clock path's parts at a delay code, at the trained point and the range's far ends,
    and ser8's launch delay at the transmitting die's."""
    # Each part is taken alone: dline and rx_clkbuf at the code, clk_amp from the pads and the
    # slicer's aperture on the receiving die's supply (vdd), ser8 on the transmitting die's
    # (the header's vdd_tx). The budget pairs the two dies' points.
    workdir = pathlib.Path(workdir)
    vdd_tx = read_vdd_tx(header)
    far = far_points(vdd, temp)
    points = [(vdd, temp)] + far
    tx_points = [(vdd_tx, temp)] + far_points(vdd_tx, temp)
    runs = [(code, v - vdd, t) for v, t in points]
    stop = 1.8e-9 + DRIFT_STOP_SCALE * delay_ps * 1e-12 + 0.35e-9
    line = delay_edges(header, netlist, workdir / "dline", runs,
                       f"blocks: dline with rx_clkbuf at code {code}, trained point and range ends",
                       "drift", stop)
    amp = clkamp_delays(header, netlist, workdir / "clkamp", points)
    launch = ser8_delays(header, netlist, workdir / "ser8", tx_points)
    apertures = [aperture_ps] + [far_aperture(header, netlist, workdir / f"aperture_{n}", v, t,
                                              centre_v, aperture_ps)
                                 for n, (v, t) in enumerate(far, 1)]
    rows = []
    for n, (v, t) in enumerate(points):
        rows.append({"vdd": v, "temp": t,
                     "clk_amp_e_ps": amp[n]["e"] * 1e12, "clk_amp_o_ps": amp[n]["o"] * 1e12,
                     "dline_e_ps": float(line["e"][n]) * 1e12,
                     "dline_o_ps": float(line["o"][n]) * 1e12, "aperture_ps": apertures[n]})
    ser8 = [{"vdd_tx": v, "temp": t, "lat_q_ps": d * 1e12} for (v, t), d in zip(tx_points, launch)]
    return {"code": int(code), "vdd_tx": vdd_tx, "points": rows, "ser8": ser8}


# --------------------------------------------------------------------------------------------
# Aperture


SLICER_CLOCK = """\
* clock source: dline's output drivers, 1 GHz
Vca ca 0 pulse(0 {vdd} 0.28n 30p 30p 470p 1n)
Vcb cb 0 pulse({vdd} 0 0.28n 30p 30p 470p 1n)
Xa2n aq ca 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa2p aq ca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb2n bq cb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xb2p bq cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3n ckd aq 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3p ckd aq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xb3n ckdb bq 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xb3p ckdb bq vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xxcn ckdb ckd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xxcp ckdb ckd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xxdn ckd ckdb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xxdp ckd ckdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Cw_ckd ckd 0 7.5f
Cw_ckdb ckdb 0 7.5f
Xrb ckd ckdb clk_s clk_sb vdd 0 rx_clkbuf

* odd slicer on clk_sb and the same pair, with its own trim DAC
Iref_o vdd iref_o dc 20u
Xso inp inn clk_sb tpo tno qo qob vdd 0 slicer
Xto iref_o t0 t1 t2 t3 t4 t5 tpo tno vdd 0 trim_dac
Cw_qo qo 0 4.5f

* des2to8's clock buffers on clk_s
Xcs1n cksn clk_s 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcs1p cksn clk_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcs2n cks cksn 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xcs2p cks cksn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
Cw_cks cks 0 12f
* eight flip-flops' clock inverters on cks, as one
Xfsn fsk cks 0 0 sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=2 ad=0.754 as=1.508 pd=5.78 ps=11.56
Xfsp fsk cks vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.15 nf=2 ad=1.508 as=3.016 pd=10.98 ps=21.96

* des2to8's clock buffers on clk_sb, and the next stage: fe0 takes q, qb unloaded as in the lane
Xcb1n cksbn clk_sb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xcb1p cksbn clk_sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xcb2n cksb cksbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcb2p cksb cksbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_cksb cksb 0 6f
Xfe0 q cksb vdd e0 e0b vdd 0 dffr
Cw_q q 0 4.5f
Cw_e0 e0 0 1.5f
* fa and fb's clock inverters on cksb, as one
Xfbn fbk cksb 0 0 sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xfbp fbk cksb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
"""

T_APERTURE_CK = 0.28e-9      # the aperture deck's first clock edge at the source
APERTURE_SETTLE = 20         # clock cycles of the settling run
APERTURE_FREE = {"ncm", "sp", "sm", "inp", "inn", "ca", "cb"}   # set by the sources, not the state
IREF_SETTLED = 2e-3          # V: iref's move over the first cycle of a bisection run, at most
APERTURE_VECTORS = ["offset", "flipped", "first", "iref_moved"]


def aperture_levels(centre_v: float, half_step_v: float) -> tuple[float, float]:
    """Each input's offset from vdd/2 below and above the threshold (V)."""
    return (centre_v - half_step_v) / 2, (centre_v + half_step_v) / 2


def aperture_circuit(header, netlist, title: str, input_pwl: str) -> list[str]:
    lines = deck_head(title, header, netlist)
    lines += [
        "Vdd vdd 0 {vdd}",
        "Iref vdd iref dc 20u",
        "",
        "Vcm ncm 0 {vdd/2}",
        f"Vdp sp ncm pwl({input_pwl})",
        "Edn sm ncm sp ncm -1",
        "Rsp sp inp 200",
        "Rsm sm inn 200",
        "Cw_inp inp 0 4.5f",
        "Cw_inn inn 0 4.5f",
        "",
    ]
    lines += static_lines("t", code_bits(TRIM_NEUTRAL, 6), [f"t{i}" for i in range(6)])
    lines += [
        "",
        "* device under test: the even slicer on clk_s",
        "Xsl inp inn clk_s trp trn q qb vdd 0 slicer",
        "Xtd iref t0 t1 t2 t3 t4 t5 trp trn vdd 0 trim_dac",
        "",
        SLICER_CLOCK,
    ]
    return lines


def aperture_names_deck(header, netlist) -> str:
    lines = aperture_circuit(header, netlist, "blocks: slicer aperture, node names", "0 0")
    return "\n".join(lines + operating_point_tail("aperture_names", [])) + "\n"


def aperture_nodes(log: str) -> list[str]:
    """The nodes of the aperture circuit that a bisection run starts on, from `print all`."""
    nodes = []
    for name, value in printed_nodes(log):
        if name in APERTURE_FREE:
            continue
        try:
            float(value)
        except ValueError as e:
            raise BlockError(f"aperture: {name} = {value} is no node voltage") from e
        nodes.append(name)
    for must in ("iref", "clk_s", "clk_sb", "q", "trp", "trn"):
        if must not in nodes:
            raise BlockError(f"aperture: the operating point lists no {must}")
    return nodes


def aperture_settle_deck(header, netlist, centre_v: float, nodes: list[str],
                         half_step_v: float = 5e-3) -> str:
    """Twenty cycles of alternating decisions, ending where a bisection run starts."""
    lo_v, hi_v = aperture_levels(centre_v, half_step_v)
    edges = [T_APERTURE_CK + k * TCK for k in range(APERTURE_SETTLE + 1)]
    levels = [hi_v if k % 2 else lo_v for k in range(APERTURE_SETTLE + 1)]
    pwl = [f"0 {lo_v:.6e}"]
    for k in range(1, APERTURE_SETTLE + 1):
        pwl += [f"{edges[k - 1] + 0.8e-9:.4e} {levels[k - 1]:.6e}",
                f"{edges[k - 1] + 0.84e-9:.4e} {levels[k]:.6e}"]
    lines = aperture_circuit(header, netlist, "blocks: slicer aperture, settling run",
                             " ".join(pwl))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "let half = @vdd[dc]/2",
        f"let state = vector({len(nodes) + 1})*0",
        f"tran 5p {edges[-1] - T_APERTURE_CK:.4e}",
        f"meas tran s_ck when v(clk_s)=$&half rise=1 td={edges[-2]:.4e}",
        f"let const.state[0] = s_ck - {edges[-2]:.4e}",
        "let last = length(time) - 1",
        *[f"let const.state[{i + 1}] = v({n})[$&last]" for i, n in enumerate(nodes)],
        *control_tail("aperture_settle", ["state"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def aperture_deck(header, netlist, centre_v: float, start: dict, half_step_v: float = 5e-3,
                  nbis: int = 12, early: float = -250e-12, late: float = 350e-12) -> str:
    """Bisection runs, each continuing the settling run: start holds clock_delay (s) and the
    node voltages (V)."""
    lo_v, hi_v = aperture_levels(centre_v, half_step_v)
    t_edge = TCK + T_APERTURE_CK + start["clock_delay"]
    lines = aperture_circuit(header, netlist,
                             "blocks: slicer aperture from an input step around the clock edge",
                             f"0 {lo_v:.6e} 1n {lo_v:.6e}")
    lines += [
        "* Every node starts where the settling run ended, at the same clock phase, so that both",
        "* decisions see the trim DAC settled without twenty cycles a run.",
    ]
    items = [f"v({n})={v:.9g}" for n, v in start["nodes"].items()]
    lines += [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    lines += [
        ".control",
        "let vddv = @vdd[dc]",
        "let half = vddv/2",
        f"let offset = vector({nbis})*0",
        f"let flipped = vector({nbis})*0",
        f"let first = vector({nbis})*0",
        f"let iref_moved = vector({nbis})*0",
        f"let lo = {early}",
        f"let hi = {late}",
        "let ib = 0",
        f"while ib < {nbis}",
        "  let mid = (lo + hi)/2",
        f"  let t1 = {t_edge:.6e} + mid - 10e-12",
        "  let t2 = t1 + 20e-12",
        f"  alter vdp pwl = [ 0 {lo_v:.6e} $&t1 {lo_v:.6e} $&t2 {hi_v:.6e} ]",
        f"  tran 2p {t_edge + TCK:.6e}",
        "  let vdi = v(inp) - v(inn)",
        f"  meas tran a_in when vdi={centre_v:.6e} cross=1",
        "  meas tran a_ck when v(clk_s)=half rise=2",
        f"  meas tran a_q1 find v(q) at={t_edge - 50e-12:.6e}",
        f"  meas tran a_q2 find v(q) at={t_edge + TCK - 50e-12:.6e}",
        f"  meas tran a_iref0 find v(iref) at={t_edge - TCK - 50e-12:.6e}",
        f"  meas tran a_iref1 find v(iref) at={t_edge - 50e-12:.6e}",
        "  let const.offset[ib] = a_in - a_ck",
        "  let const.first[ib] = a_q1",
        "  let const.flipped[ib] = a_q2",
        "  let const.iref_moved[ib] = a_iref1 - a_iref0",
        "  if a_q2 > half",
        "    let lo = mid",
        "  else",
        "    let hi = mid",
        "  end",
        "  destroy all",
        "  let ib = ib + 1",
        "end",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *control_tail("aperture", APERTURE_VECTORS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


APERTURE_CELLS = ["slicer", "trim_dac", "dffr", "rx_clkbuf"]


def aperture_runs(header, netlist, workdir, centre_v, **search) -> dict:
    """The settling run, then the bisection runs from its end state."""
    sim.run_deck(aperture_names_deck(header, netlist), workdir, "aperture_names", ["r_done"])
    nodes = aperture_nodes((workdir / "aperture_names.log").read_text())
    state = run_table(aperture_settle_deck(header, netlist, centre_v, nodes), workdir,
                      "aperture_settle", ["state"])["state"]
    if len(state) != len(nodes) + 1 or not np.all(np.isfinite(state)):
        raise BlockError(f"aperture: the settling run wrote {len(state)} values for "
                         f"{len(nodes) + 1}")
    start = {"clock_delay": float(state[0]), "nodes": dict(zip(nodes, map(float, state[1:])))}
    data = run_table(aperture_deck(header, netlist, centre_v, start, **search), workdir,
                     "aperture", APERTURE_VECTORS)
    iref_held(data["iref_moved"])
    return data


def aperture(header, netlist, workdir, vdd, centre_v) -> float:
    missing = sorted(set(APERTURE_CELLS) - set(subckt_bodies(pathlib.Path(netlist).read_text())))
    if missing:
        raise BlockError(f"aperture: the netlist lacks {', '.join(missing)}")
    data = aperture_runs(header, netlist, workdir, centre_v)
    return aperture_from_runs(data["offset"], data["first"], data["flipped"], vdd)


def iref_held(moved) -> None:
    """iref's move over the first cycle of each bisection run (V), which is settled if small."""
    moved = np.asarray(moved, dtype=float)
    if moved.size == 0:
        raise BlockError("aperture: no run read iref")
    if not np.all(np.abs(moved) <= IREF_SETTLED):
        raise BlockError(f"aperture: iref moved {1e3 * np.max(np.abs(moved)):.2f} mV over a "
                         f"bisection run's first cycle, so it started unsettled")


def aperture_from_runs(offset, first, flipped, vdd) -> float:
    """Decision instant after the clock edge (ps) from step offsets (s) and q (V)."""
    first = np.asarray(first, dtype=float)
    flipped = np.asarray(flipped, dtype=float)
    for name, v in (("first", first / vdd), ("second", flipped / vdd)):
        if np.any((v > 0.3) & (v < 0.7)) or np.any(v < -0.1) or np.any(v > 1.1):
            raise BlockError(f"aperture: undecided slicer output in the {name} decision")
    if np.any(first > vdd / 2):
        raise BlockError("aperture: the first decision did not set q low")
    decisions = (flipped > vdd / 2).astype(int)
    return 1e12 * measure.flip_boundary(offset, decisions)


# --------------------------------------------------------------------------------------------
# Clock path


def clock_tx_lines(running: bool = False) -> list[str]:
    """Bench clock, tx_clkbuf, tx_div, ser8 and both pairs' tx_drv on vdd_tx, then the clock
    pair's channel, rx_term and clk_amp on vdd."""
    # a running deck continues a run that released rst_n, so rst_n is high from the start
    t0 = T_CK0 - T_EDGE / 2
    timing = f"{t0:.4e} {T_EDGE:.3e} {T_EDGE:.3e} {TCK / 2 - T_EDGE:.4e} {TCK:.4e}"
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vdd_tx vdd_tx 0 {vdd_tx}",
        "Vddb vddb 0 {vdd}",
        "",
        "* bench clock, 1 GHz, both phases through 100 ohm",
        f"vck ck_src 0 pulse(0 {{vdd_tx}} {timing})",
        f"vckb ckb_src 0 pulse({{vdd_tx}} 0 {timing})",
        "rck ck_src ck 100",
        "rckb ckb_src ckb 100",
        "vrst rst_src 0 {vdd_tx}" if running else
        f"vrst rst_src 0 pwl(0 0 {T_RST:.4e} 0 {T_RST + T_EDGE:.4e} {{vdd_tx}})",
        "rrst rst_src rst_n 1k",
    ]
    lines += static_lines("c", [0, 1] + [1, 0, 1, 0, 1, 0, 1, 0],
                          ["idle", "en"] + [f"d{i}" for i in range(8)], "vdd_tx")
    lines += [
        "",
        "* transmitting die",
    ] + TRANSMIT_DIE + [
        "",
        "* receiving die",
        "xchc tcp tcn rcp rcn 0 chan1_5mm",
        "xpad_rcp rcp vdd 0 pad_esd",
        "xpad_rcn rcn vdd 0 pad_esd",
        "xtermc rcp rcn vcmc vdd 0 rx_term",
        "iref_ca vddb iref_ca 20u",
        "xca rcp rcn iref_ca cka ckab vdd 0 clk_amp",
    ]
    return lines


STAND_IN = ["la0", "lb0"]


def settle_circuit(header, netlist) -> list[str]:
    lines = deck_head("blocks: clock front end and ser8, clk_amp's duty loop settling",
                      header, netlist, "chan1_5mm")
    lines += clock_tx_lines()
    lines += [
        "* dline's input inverters stand in for its load",
        *inverter("la", "la0", "cka", 0.42, 0.84),
        *inverter("lb", "lb0", "ckab", 0.42, 0.84),
        "Cla la0 0 2f",
        "Clb lb0 0 2f",
        "",
        ".options method=gear",
    ]
    return lines


def operating_point_tail(name: str, first: list[str]) -> list[str]:
    """A deck's end: its operating point printed whole."""
    return [".control", "set wr_singlescale", "set wr_vecnames", *first, "let done = vector(2)",
            "op", "print all", *control_tail(name, ["done"]), ".endc", ".end"]


def names_deck(header, netlist) -> str:
    lines = settle_circuit(header, netlist) + operating_point_tail("names", [])
    return "\n".join(lines) + "\n"


def channel_nodes(text: str, cell: str) -> set[str]:
    """Nodes of a channel subcircuit that sit on a capacitor."""
    bodies = subckt_bodies(text)
    if cell not in bodies:
        raise BlockError(f"{cell} is not in its channel file")
    nodes = {tok.lower() for line in bodies[cell] if line[0].lower() == "c"
             for tok in line.split()[1:3]}
    if not nodes:
        raise BlockError(f"{cell} holds no capacitor")
    return nodes


def printed_nodes(log: str) -> list[tuple[str, str]]:
    """Node voltages in a `print all` listing, less the supplies and the sources' own nets."""
    out = []
    for line in log.splitlines():
        m = re.match(r"^\s*(\S+)\s+=\s+(\S+)\s*$", line)
        if not m or any(c in m.group(1) for c in "#(@["):
            continue
        name = m.group(1).lower()
        if name not in ("vdd", "vdd_tx", "vddb") and not name.endswith("_src"):
            out.append((name, m.group(2)))
    return out


def node_names(log: str, channel: str, cap_nodes: set[str]) -> list[str]:
    """Nodes listed by an operating point's `print all`, to start a run settled."""
    # The channel's nodes between its resistors and inductors are left out, because an inductor
    # whose ends start held apart carries a huge current.
    names = []
    for name, value in printed_nodes(log):
        if name in STAND_IN:
            continue
        if name.startswith(channel + ".") and name[len(channel) + 1:] not in cap_nodes:
            continue
        try:
            float(value)
        except ValueError:
            continue
        names.append(name)
    return names


def receive_state(log: str, front: dict[str, float]) -> dict[str, float]:
    """The receive deck's node voltages, less the nets that the front end run sets."""
    state = {}
    for name, value in printed_nodes(log):
        if name in front:
            continue
        try:
            state[name] = float(value)
        except ValueError as e:
            raise BlockError(f"receive: {name} = {value} is no node voltage") from e
    for must in ("clk_s", "clk_sb", "qe", "xse.sn", "xso.rn", "w0"):
        if must not in state:
            raise BlockError(f"receive: the operating point lists no {must}")
    return state


def settle_deck(header, netlist, saves: list[str], state: list[str]) -> str:
    lines = settle_circuit(header, netlist) + [
        ".save " + " ".join(saves + [f"v({n})" for n in state]),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"let state = vector({len(state)})*0",
        f"tran 5p {T_SETTLE:.4e}",
        "wrdata settle.txt " + " ".join(saves),
        "let last = length(time) - 1",
        *[f"let const.state[{i}] = v({n})[$&last]" for i, n in enumerate(state)],
        *control_tail("state", ["state"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def receive_lines() -> list[str]:
    """dline to des2to8 at delay code 0, both slicers on a static input."""
    lines = static_lines("r", [1], ["rx_rst_n"])
    lines += static_lines("d", [0] * 7, [f"dl{i}" for i in range(7)])
    lines += static_lines("e", code_bits(TRIM_NEUTRAL, 6), [f"te{i}" for i in range(6)])
    lines += static_lines("o", code_bits(TRIM_NEUTRAL, 6), [f"to{i}" for i in range(6)])
    lines += [
        "xdl cka ckab dl0 dl1 dl2 dl3 dl4 dl5 dl6 ckd ckdb vdd 0 dline",
        "xrcb ckd ckdb clk_s clk_sb vdd 0 rx_clkbuf",
        "",
        "* slicers on a static input, their trim DACs, des2to8",
        "vsp sin_p 0 {vdd/2 + 0.05}",
        "vsn sin_n 0 {vdd/2 - 0.05}",
        "rsp sin_p inp 200",
        "rsn sin_n inn 200",
        "iref_te vddb iref_te 20u",
        "iref_to vddb iref_to 20u",
        "xse inp inn clk_s tpe tne qe qeb vdd 0 slicer",
        "xso inp inn clk_sb tpo tno qo qob vdd 0 slicer",
        "xte iref_te te0 te1 te2 te3 te4 te5 tpe tne vdd 0 trim_dac",
        "xto iref_to to0 to1 to2 to3 to4 to5 tpo tno vdd 0 trim_dac",
        "xdes qe qo clk_s clk_sb rx_rst_n w0 w1 w2 w3 w4 w5 w6 w7 rx_clk250 vdd 0 des2to8",
    ]
    lines += [f"cw{i} w{i} 0 2f" for i in range(8)] + ["crx250 rx_clk250 0 4f", ""]
    return lines


def receive_deck(header, netlist, state: dict[str, float]) -> str:
    """The receive side alone, its clocks held where the front end run left them."""
    lines = deck_head("blocks: receive side at the full run's start, clocks held",
                      header, netlist)
    lines += ["Vdd vdd 0 {vdd}", "Vddb vddb 0 {vdd}"]
    lines += [f"v{n} {n} 0 {state[n]:.9g}" for n in ("cka", "ckab")]
    lines += receive_lines()
    lines += [
        "* a latch held in evaluation has a metastable DC solution that Newton's method",
        "* wanders around at ff; a transient from zero settles it as the circuit would",
        ".options method=gear klu",
    ]
    lines += operating_point_tail("receive", ["optran 0 0 0 10p 2n 0"])
    return "\n".join(lines) + "\n"


def main_deck(header, netlist, ic: dict[str, float], saves: list[str], t_stop: float) -> str:
    lines = deck_head("blocks: clock path from ck1 to the slicers' clocks, delay code 0",
                      header, netlist, "chan1_5mm")
    lines += clock_tx_lines(running=True)
    lines += receive_lines()
    lines += ["* the front end's settled state, from its own run at the same clock phase, and the",
              "* receive side's state on those clocks"]
    items = [f"v({n})={v:.9g}" for n, v in ic.items()]
    lines += [".ic " + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    lines += transient_tail("main", f"tran 5p {t_stop:.4e}", saves, "klu")
    return "\n".join(lines) + "\n"


def ser8_latency(t, ck1, q, vdd, t_from, min_edges: int = 8) -> float:
    """Mean delay from a ck1 crossing to the q crossing it launches (s)."""
    ck1_edges = measure.crossings(t, ck1, vdd / 2, "both")
    q_edges = measure.crossings(t, q, vdd / 2, "both")
    q_edges = q_edges[q_edges > t_from]
    if len(q_edges) < min_edges:
        raise BlockError(f"ser8's q has {len(q_edges)} edges after {t_from * 1e9:.1f} ns, "
                         "alternating bits expected")
    lat = measure.launch_delays(ck1_edges, q_edges)
    if np.ptp(lat) > 0.2 * UI or np.min(lat) < 0.05 * UI or np.max(lat) > 0.95 * UI:
        raise BlockError(f"ser8's launch delays {np.round(lat * 1e12)} ps are not one per ck1 edge")
    return float(np.mean(lat))


def high_time(t, v, vdd, t_from, t_to) -> float:
    """Mean high time of the pulses that start in [t_from, t_to) (s)."""
    r = measure.crossings(t, v, vdd / 2, "rise")
    f = measure.crossings(t, v, vdd / 2, "fall")
    highs = [f[f > x][0] - x for x in r[(r >= t_from) & (r < t_to)] if np.any(f > x)]
    if len(highs) < 2:
        raise BlockError("a clock does not toggle in its window")
    return float(np.mean(highs))


def path_latency(t, a, b, vdd, edge, t_from, max_spread=3e-12,
                 min_count=3, inverting=False) -> tuple[np.ndarray, int]:
    """Delays from the k-th edge of a to the k-th of b after t_from (s), and the first k.

    With inverting, b is a's inverted copy, and each edge of a answers the opposite one of b.
    """
    # pairing by count holds only if both start on the levels the path gives and no edge is lost
    if ((a[0] > vdd / 2) != (b[0] > vdd / 2)) != inverting:
        raise BlockError("a clock and its delayed copy start on the wrong levels "
                         f"for {'an inverting' if inverting else 'a'} path")
    b_edge = {"rise": "fall", "fall": "rise"}[edge] if inverting else edge
    ca = measure.crossings(t, a, vdd / 2, edge)
    cb = measure.crossings(t, b, vdd / 2, b_edge)
    if len(cb) == 0 or len(ca) == 0 or cb[0] < ca[0]:
        raise BlockError(f"a delayed clock has a {b_edge} edge before its input's first {edge}")
    count = int(np.sum(cb > t_from))
    if count < min_count:
        raise BlockError(f"only {count} {b_edge} edges after {t_from * 1e9:.1f} ns")
    d = measure.paired_delays(ca, cb, len(cb) - count, count)
    if np.ptp(d) > max_spread:
        raise BlockError(f"a clock path delay moves {np.ptp(d) * 1e12:.1f} ps over the "
                         f"measured {edge} edges ({np.round(d * 1e12, 1)} ps)")
    return d, len(cb) - count


# each slicer's clock: ck1's and cka's edge, the slicer's clock net and whether it inverts cka
SLICER_PATHS = (("e", "rise", "v(clk_s)", False), ("o", "fall", "v(clk_sb)", True))


def slicer_latencies(t, waves, vdd, vdd_tx, front) -> dict[str, float]:
    """ck1's edge (on vdd_tx) to each slicer's clock rising (s), ck1 to cka taken from the front
    end run."""
    lat = {}
    for name, edge, net, inverting in SLICER_PATHS:
        for must in ("v(ck1)", "v(cka)", net):
            if must not in waves:
                raise BlockError(f"main: {must} was not saved")
        ck1 = measure.crossings(t, waves["v(ck1)"], vdd_tx / 2, edge)
        cka = measure.crossings(t, waves["v(cka)"], vdd / 2, edge)
        # first cka edges may answer ck1 edges before the run
        back, first = path_latency(t, waves["v(cka)"], waves[net], vdd, edge, 0.0, min_count=2,
                                   inverting=inverting)
        cka = cka[first:first + len(back)]
        keep = cka > ck1[0] + front[edge] - TCK / 4
        if np.sum(keep) < 2:
            raise BlockError(f"main: {np.sum(keep)} rising edges of {net[2:-1]} answer a ck1 "
                             "edge of the run")
        total = measure.delays_near(ck1, cka[keep], front[edge]) + back[keep]
        if np.ptp(total) > 3e-12:
            raise BlockError(f"main: the clock path delay to {net[2:-1]} moves "
                             f"{np.ptp(total) * 1e12:.1f} ps")
        lat[name] = float(np.mean(total))
    return lat


def clock_path(header, netlist, workdir, vdd, vdd_tx, centre_v,
               d0) -> tuple[dict, dict[str, float]]:
    cpu = {}
    c0 = cpu_children()
    sim.run_deck(names_deck(header, netlist), workdir, "names", ["r_done"])
    nodes = node_names((workdir / "names.log").read_text(), "xchc",
                       channel_nodes((CHANNEL_DIR / "chan1_5mm.sp").read_text(), "chan1_5mm"))
    for must in ("cka", "ckab", "tcp", "rcp", "ck1"):
        if must not in nodes:
            raise BlockError(f"names: the operating point lists no {must}")

    saves_a = ["v(ck1)", "v(q)", "v(cka)"]
    a = sim.run_deck(settle_deck(header, netlist, saves_a, nodes), workdir, "settle", saves_a,
                     T_SETTLE)
    ta = a["time"]
    state = measure.read_wrdata(workdir / "state.txt", ["r_state"])["r_state"]
    if len(state) != len(nodes):
        raise BlockError(f"settle: {len(state)} node voltages written, {len(nodes)} asked")
    lat_q = ser8_latency(ta, a["v(ck1)"], a["v(q)"], vdd_tx, T_SETTLE / 2)

    # clk_amp's high time still creeps at the end, as its duty loop follows the channel's slow
    # dielectric branches. The creep is bounded here and its tail printed as an exponential's.
    highs = [high_time(ta, a["v(cka)"], vdd, T_SETTLE - k * T_WINDOW - 3 * TCK,
                       T_SETTLE - k * T_WINDOW - TCK) for k in (2, 1, 0)]
    if abs(highs[2] - highs[1]) > 3e-12:
        raise BlockError(f"settle: clk_amp's high time still moves "
                         f"{(highs[2] - highs[1]) * 1e12:.2f} ps in {T_WINDOW * 1e9:.0f} ns")
    high_end = float(settled_state([highs[0]], [highs[1]], [highs[2]], change=1e-14)[0][0])

    # ck1 to cka is far below a period, so each cka edge answers the latest ck1 edge of its kind.
    # clk_amp's AC coupling may swallow the first edges after the start.
    front = {}
    for edge in ("rise", "fall"):
        ca = measure.crossings(ta, a["v(cka)"], vdd / 2, edge)
        d = measure.launch_delays(measure.crossings(ta, a["v(ck1)"], vdd_tx / 2, edge),
                                  ca[ca > T_SETTLE - T_WINDOW])
        if np.ptp(d) > 5e-12 or np.max(d) > 0.9 * TCK:
            raise BlockError(f"settle: ck1 to clk_amp's output takes {np.round(d * 1e12)} ps")
        front[edge] = float(np.mean(d))
    cpu["settle"] = cpu_children() - c0

    c0 = cpu_children()
    # stop after the second rising clk_sb edge that answers this run's ck1, from dline's d0
    t_main = T_CK0 + TCK / 2 + max(front.values()) + d0 + TCK + T_MAIN_SPARE
    front_state = dict(zip(nodes, state))
    sim.run_deck(receive_deck(header, netlist, front_state), workdir, "receive", ["r_done"])
    rx_state = receive_state((workdir / "receive.log").read_text(), front_state)
    saves_b = ["v(ck1)", "v(cka)", "v(clk_s)", "v(clk_sb)"]
    b = sim.run_deck(main_deck(header, netlist, front_state | rx_state, saves_b, t_main), workdir,
                     "main", saves_b, t_main)
    tb = b["time"]
    high_b = high_time(tb, b["v(cka)"], vdd, 0.5e-9, t_main)
    if abs(high_b - highs[2]) > 3e-12:
        raise BlockError(f"main: clk_amp's high time {high_b * 1e12:.1f} ps against "
                         f"{highs[2] * 1e12:.1f} ps at the end of the front end run")
    info = {"high_time_ps": high_b * 1e12, "high_end_ps": high_end * 1e12,
            "high_run_end_ps": highs[2] * 1e12}
    lat = slicer_latencies(tb, b, vdd, vdd_tx, front)
    cpu["main"] = cpu_children() - c0

    c0 = cpu_children()
    ap = aperture(header, netlist, workdir, vdd, centre_v)
    cpu["aperture"] = cpu_children() - c0
    c0 = cpu_children()
    supply = supply_sensitivity(header, netlist, workdir)
    cpu["supply"] = cpu_children() - c0

    ap_s = ap * 1e-12
    clock = {"lat_q_ps": lat_q * 1e12,
             "lat_e_ps": (lat["e"] + ap_s) * 1e12, "lat_o_ps": (lat["o"] + ap_s) * 1e12,
             "aperture_e_ps": ap, "aperture_o_ps": ap,
             "dcd_ps": (lat["o"] - lat["e"]) * 1e12, "supply_ps_per_v": supply}
    return clock, cpu, info


def settled_state(s0, s1, s2, change=1e-4, max_ratio=0.9):
    """Final values of settling quantities from three equally spaced samples, and how many moved."""
    # a value is carried to its final value only where its two changes decay as an exponential
    s0, s1, s2 = (np.asarray(x, dtype=float) for x in (s0, s1, s2))
    if (not (s0.shape == s1.shape == s2.shape) or s0.ndim != 1
            or not np.all(np.isfinite(s0 + s1 + s2))):
        raise BlockError("settled_state needs three equal lists of finite values")
    d1, d2 = s1 - s0, s2 - s1
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(d1 != 0, d2 / d1, 0.0)
    move = (np.abs(d2) > change) & (ratio > 0) & (ratio < max_ratio)
    final = np.where(move, s2 + d2 * ratio / (1 - np.where(move, ratio, 0.0)), s2)
    return final, int(np.sum(move))


# --------------------------------------------------------------------------------------------
# Victim and aggressor pulses


T_VICTIM = 1.0e-9
T_AGGRESSOR = T_VICTIM + 17e-9
T_PULSE_STOP = T_AGGRESSOR + 33 * UI


def pulse_deck(header, netlist, saves) -> str:
    tv, ta = T_VICTIM, T_AGGRESSOR
    lines = deck_head("blocks: victim and aggressor steps over the 5 mm coupled pairs",
                      header, netlist, "chan2_5mm")
    lines += [
        "Vdd vdd 0 {vdd}",
        "Vdd_tx vdd_tx 0 {vdd_tx}",
        "Vdda vdda 0 {vdd_tx}",
        "Vdda_rx vdda_rx 0 {vdd}",
        "Vddb vddb 0 {vdd}",
        "",
        "* each pair's input: a step after a long run of zeros into a stage of ser8's output size",
        f"vv v_src 0 pwl(0 {{vdd_tx}} {tv:.4e} {{vdd_tx}} {tv + T_EDGE:.4e} 0)",
        f"vvb vb_src 0 pwl(0 0 {tv:.4e} 0 {tv + T_EDGE:.4e} {{vdd_tx}})",
        f"va a_src 0 pwl(0 {{vdd_tx}} {ta:.4e} {{vdd_tx}} {ta + T_EDGE:.4e} 0)",
        f"vab ab_src 0 pwl(0 0 {ta:.4e} 0 {ta + T_EDGE:.4e} {{vdd_tx}})",
        "rv v_src vz 200",
        "rvb vb_src vzb 200",
        "ra a_src az 200",
        "rab ab_src azb 200",
        *inverter("vo1", "vin", "vz", 2, 4, "vdd_tx"),
        *inverter("vo2", "vinb", "vzb", 2, 4, "vdd_tx"),
        *inverter("vo3", "vinb", "vin", 0.65, 1.3, "vdd_tx"),
        *inverter("vo4", "vin", "vinb", 0.65, 1.3, "vdd_tx"),
        *inverter("ao1", "ain", "az", 2, 4, "vdda"),
        *inverter("ao2", "ainb", "azb", 2, 4, "vdda"),
        *inverter("ao3", "ainb", "ain", 0.65, 1.3, "vdda"),
        *inverter("ao4", "ain", "ainb", 0.65, 1.3, "vdda"),
        "Cw_vin vin 0 4.5f",
        "Cw_vinb vinb 0 4.5f",
        "Cw_ain ain 0 4.5f",
        "Cw_ainb ainb 0 4.5f",
    ]
    lines += static_lines("p", [1, 1], ["en", "ena"], "vdd_tx")
    lines += [
        "",
        "* transmitting die",
        "xdrv vin vinb en txp txn vdd_tx 0 tx_drv",
        "xdrva ain ainb ena tap tan vdda 0 tx_drv",
        "xpad_txp txp vdd_tx 0 pad_esd",
        "xpad_txn txn vdd_tx 0 pad_esd",
        "xpad_tap tap vdda 0 pad_esd",
        "xpad_tan tan vdda 0 pad_esd",
        "xch txp txn tap tan rxp rxn rap ran 0 chan2_5mm",
        "",
        "* receiving die",
        "xpad_rxp rxp vdd 0 pad_esd",
        "xpad_rxn rxn vdd 0 pad_esd",
        "xpad_rap rap vdda_rx 0 pad_esd",
        "xpad_ran ran vdda_rx 0 pad_esd",
        "xterm rxp rxn vcm vdd 0 rx_term",
        "xterma rap ran vcma vdda_rx 0 rx_term",
        "",
        "* both slicers on the victim's pads, clocks held: clk_s low (precharge), clk_sb high",
        "vcks cks_src 0 0",
        "vcksb cksb_src 0 {vdd}",
        "rcks cks_src clk_s 100",
        "rcksb cksb_src clk_sb 100",
        "iref_te vddb iref_te 20u",
        "iref_to vddb iref_to 20u",
    ]
    lines += static_lines("e", code_bits(TRIM_NEUTRAL, 6), [f"te{i}" for i in range(6)])
    lines += static_lines("o", code_bits(TRIM_NEUTRAL, 6), [f"to{i}" for i in range(6)])
    lines += [
        "xse rxp rxn clk_s tpe tne qe qeb vdd 0 slicer",
        "xso rxp rxn clk_sb tpo tno qo qob vdd 0 slicer",
        "xte iref_te te0 te1 te2 te3 te4 te5 tpe tne vdd 0 trim_dac",
        "xto iref_to to0 to1 to2 to3 to4 to5 tpo tno vdd 0 trim_dac",
        *inverter("lqe", "lqe", "qe", 0.65, 1.3),
        *inverter("lqo", "lqo", "qo", 0.65, 1.3),
        "",
        *transient_tail("pulse", f"tran 2p {T_PULSE_STOP:.4e} 0 5p", saves),
    ]
    return "\n".join(lines) + "\n"


def pulse(header, netlist, workdir, vdd_tx) -> tuple[dict, dict]:
    saves = ["v(vin)", "v(ain)", "v(rxp)", "v(rxn)"]
    d = sim.run_deck(pulse_deck(header, netlist, saves), workdir, "pulse", saves, T_PULSE_STOP)
    return pulse_from_waves(d["time"], d["v(vin)"], d["v(ain)"], d["v(rxp)"] - d["v(rxn)"],
                            vdd_tx, T_VICTIM, T_AGGRESSOR)


def pulse_from_waves(t, vin, ain, s_raw, vdd_tx, t_victim, t_aggressor, n=N_PULSE):
    """Pulse and crosstalk, with the settled swing and time constant; vin, ain on vdd_tx."""
    def origin(v, t_step):
        c = measure.crossings(t, v, vdd_tx / 2, "rise")
        c = c[(c > t_step - 0.1e-9) & (c < t_step + 1e-9)]
        if len(c) != 1:
            raise BlockError(f"pulse: a driver input crosses vdd_tx/2 {len(c)} times near its step")
        return float(c[0])

    tv = origin(vin, t_victim)
    ta = origin(ain, t_aggressor)
    base = measure.window_mean(t, s_raw, tv - 0.1e-9, 0.5e-9)

    # the victim's DC path must have settled before the aggressor steps
    fit = (tv + 3e-9, tv + 5e-9, tv + 7e-9)
    try:
        (tau, final), bound = measure.exp_settling(t, s_raw, *fit), False
    except measure.MeasureError:
        # no exponential left, so settled if flat over the window's second half
        v2, v3 = measure.sample(t, s_raw, fit[1:])
        if abs(v3 - v2) > SETTLED * abs(v3 - base):
            raise
        tau, final, bound = float((fit[1] - tv) / np.log(1 / SETTLED)), float(v3), True
    swing = final - base
    if swing <= 0:
        raise BlockError(f"pulse: the victim's settled step is {swing * 1e3:.1f} mV")
    if ta - tv < 8 * tau:
        raise BlockError(f"pulse: the aggressor steps {(ta - tv) / tau:.1f} time constants "
                         f"after the victim; 8 are needed")
    residual = abs(final - measure.sample(t, s_raw, [ta])[0])
    if residual > SETTLED * swing:
        raise BlockError(f"pulse: the victim is {residual * 1e3:.2f} mV from settled at the "
                         f"aggressor's step")

    half = measure.crossings(t, s_raw - base, 0.5 * swing, "rise")
    half = half[half > tv]
    if len(half) == 0:
        raise BlockError("pulse: the victim's step never reaches half its settled value")
    p = measure.step_pulse(t, s_raw, tv, UI, DT, n)
    x = measure.step_pulse(t, s_raw, ta, UI, DT, n)
    snap = {"dt_ps": DT * 1e12, "p_mv": [float(v) for v in 1e3 * p],
            "x_mv": [float(v) for v in 1e3 * x], "t_pad_ps": float(half[0] - tv) * 1e12}
    info = {"swing_mvppd": swing * 1e3, "tau_ps": tau * 1e12, "tau_bound": bound}
    return snap, info


# --------------------------------------------------------------------------------------------
# Snapshot


def read_temp(header: pathlib.Path) -> float:
    m = re.search(r"^\s*\.temp\s+(\S+)", header.read_text(), re.I | re.M)
    if not m:
        raise BlockError(f"{header}: no .temp line")
    return float(m.group(1))


def read_vdd(header: pathlib.Path) -> float:
    m = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)\s*$", header.read_text(), re.I | re.M)
    if not m:
        raise BlockError(f"{header}: no .param vdd line")
    return float(m.group(1))


def read_vdd_tx(header: pathlib.Path) -> float:
    """The transmitting die's supply, the header's parameter vdd_tx."""
    m = re.search(r"^\s*\.param\s+vdd_tx\s*=\s*(\S+)\s*$", pathlib.Path(header).read_text(),
                  re.I | re.M)
    if not m:
        raise BlockError(f"{header}: no .param vdd_tx line (the transmitting die's supply)")
    try:
        return float(m.group(1))
    except ValueError as e:
        raise BlockError(f"{header}: vdd_tx = {m.group(1)} is no supply") from e


def measure_all(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path, vdd: float,
                corner: str | None = None, temp: float | None = None,
                cpu: dict | None = None) -> dict:
    """The model snapshot at the corner of header and netlist, measured in workdir."""
    header, netlist, workdir = pathlib.Path(header), pathlib.Path(netlist), pathlib.Path(workdir)
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BlockError("no corner given and SIGNOFF_CORNER is not set")
    if temp is None:
        env = os.environ.get("SIGNOFF_TEMP")
        temp = float(env) if env else read_temp(header)
    cpu = {} if cpu is None else cpu
    snap, notes = measure_blocks(header, netlist, workdir, vdd, corner, temp, cpu)
    for line in notes:
        print(line, file=sys.stderr)
    return snap


BENCHES = ("trim", "delay", "pulse", "clock")


def measure_blocks(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path, vdd: float,
                   corner: str, temp: float, cpu: dict) -> tuple[dict, list[str]]:
    """The block benches run, and the lines that describe them."""
    vdd_tx = read_vdd_tx(header)

    c0 = cpu_children()
    trim = trim_table(header, netlist, workdir / "trim")
    cpu["trim"] = cpu_children() - c0

    c0 = cpu_children()
    delay = delay_table(header, netlist, workdir / "delay")
    cpu["delay"] = cpu_children() - c0

    c0 = cpu_children()
    pulse_snap, info = pulse(header, netlist, workdir / "pulse", vdd_tx)
    cpu["pulse"] = cpu_children() - c0

    centre = 1e-3 * (trim["thr0_mv"] + trim["bit_mv"][5])
    clock, clock_cpu, clock_info = clock_path(header, netlist, workdir / "clock", vdd, vdd_tx,
                                              centre, delay["d0_ps"] * 1e-12)
    cpu["clock"] = sum(clock_cpu.values())
    for k, v in clock_cpu.items():
        cpu[f"clock_{k}"] = v

    for k in BENCHES:
        print(f"blocks: {k} bench {cpu[k]:.1f} CPU s", file=sys.stderr)
    notes = [
        f"blocks: settled swing {info['swing_mvppd']:.1f} mVppd, DC path time constant "
        f"{'at most ' if info['tau_bound'] else ''}{info['tau_ps']:.0f} ps",
        f"blocks: clk_amp high time {clock_info['high_time_ps']:.2f} ps in the clock path run, "
        f"{clock_info['high_run_end_ps']:.2f} ps at the front end run's end, "
        f"{clock_info['high_end_ps']:.2f} ps extrapolated to settled",
    ]
    snap = {"corner": corner, "vdd": float(vdd), "vdd_tx": vdd_tx, "temp": float(temp),
            "ui_ps": UI * 1e12,
            "pulse": pulse_snap, "clock": clock, "delay": delay, "trim": trim,
            "slicer": {"sensitivity_mv": SENSITIVITY_MV}}
    return snap, notes


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m boathook.blocks")
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args(argv)
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as e:
        print(f"blocks: {e.args[0]} is not set (run under signoff)", file=sys.stderr)
        return 2
    cpu: dict[str, float] = {}
    try:
        snap = measure_all(header, netlist, workdir / "blocks", vdd, cpu=cpu)
    except (BlockError, measure.MeasureError, sim.SimError, OSError) as e:
        print(f"blocks: {e}", file=sys.stderr)
        return 1
    args.out.write_text(json.dumps(snap) + "\n")
    for k, v in cpu.items():
        print(f"cpu_{k}_s = {v:.4g}")
    c = snap["clock"]
    for k in ("lat_q_ps", "lat_e_ps", "lat_o_ps", "aperture_e_ps", "dcd_ps", "supply_ps_per_v"):
        print(f"{k} = {c[k]:.6g}")
    print(f"d0_ps = {snap['delay']['d0_ps']:.6g}")
    print(f"thr0_mv = {snap['trim']['thr0_mv']:.6g}")
    print(f"t_pad_ps = {snap['pulse']['t_pad_ps']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
