# ============================================================================================
# cascade.py: pulses at other route lengths by ABCD cascade
# ============================================================================================

from __future__ import annotations

import importlib.util
import math
import os
import pathlib
import tempfile
from dataclasses import dataclass

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import numpy as np  # noqa: E402

from boathook import blocks, measure, sim  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("channel_gen", ROOT / "channel" / "gen.py")
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)

# Source and load runs
R_BIAS = 1000.0             # ohm per leg to vcm, the source runs' DC bias, taken out again
AC_START, AC_STOP, AC_PER_DECADE = 1e6, 100e9, 40
T_STEP = 1.0e-9             # input edge of the step run
T_EDGE = 30e-12
R_INPUT = 200.0             # source impedance of the bench's data edges
T_STOP = 13e-9
T_BEFORE_PS = 100.0         # step kept from this long before the input crossing
RX_DC_SPLIT = 0.025         # V each side of vdd/2 at the load's pads, so the slicers rest decided

# Cascade
F_MAX = 50e9                # transfer taken as zero above
F_STEP = 50e6               # ladder solved on this grid, transfer interpolated
F_LOG_TOP = 2e9             # and on a log grid up to here
SETTLE_PS = 20000.0


class CascadeError(Exception):
    """A source, load or cascade that cannot be built."""


# --------------------------------------------------------------------------------------------
# ABCD algebra, (nf, 2n, 2n) arrays of n-wire two-ports


def series(z: np.ndarray) -> np.ndarray:
    """Series impedance matrices (nf, n, n) as ABCD."""
    nf, n, _ = z.shape
    m = np.zeros((nf, 2 * n, 2 * n), dtype=complex)
    m[:, :n, :n] = m[:, n:, n:] = np.eye(n)
    m[:, :n, n:] = z
    return m


def shunt(y: np.ndarray) -> np.ndarray:
    """Shunt admittance matrices (nf, n, n) as ABCD."""
    nf, n, _ = y.shape
    m = np.zeros((nf, 2 * n, 2 * n), dtype=complex)
    m[:, :n, :n] = m[:, n:, n:] = np.eye(n)
    m[:, n:, :n] = y
    return m


def abcd_from_y(y: np.ndarray) -> np.ndarray:
    """Port admittances (inputs then outputs) as ABCD, output current leaving the port."""
    n = y.shape[1] // 2
    y11, y12, y21, y22 = y[:, :n, :n], y[:, :n, n:], y[:, n:, :n], y[:, n:, n:]
    b = -np.linalg.inv(y21)
    a = b @ y22
    m = np.empty_like(y, dtype=complex)
    m[:, :n, :n] = a
    m[:, :n, n:] = b
    m[:, n:, :n] = y12 + y11 @ a
    m[:, n:, n:] = y11 @ b
    return m


def chain(*parts: np.ndarray) -> np.ndarray:
    out = parts[0]
    for part in parts[1:]:
        out = out @ part
    return out


def far_end(abcd: np.ndarray, v_source: np.ndarray) -> np.ndarray:
    """Open far-end voltages of a chain ending in its load, per source voltages (nf, n)."""
    n = abcd.shape[1] // 2
    return np.linalg.solve(abcd[:, :n, :n], v_source[..., None])[..., 0]


# --------------------------------------------------------------------------------------------
# The ladder


def ladder_abcd(length_mm: float, freqs: np.ndarray) -> np.ndarray:
    """ABCD of the victim and aggressor pairs over a route length (wires vp vn ap an)."""
    name = gen.subckt_name("chan2", length_mm)
    path = gen.HERE / f"{name}.sp"
    if path.is_file():
        ladder = gen.parse_ladder(path)
    else:
        if length_mm != int(length_mm) or length_mm < 1:
            raise CascadeError(f"route length {length_mm} mm: whole millimetres only")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / f"{name}.sp"
            path.write_text(gen.write_ladder("chan2", int(length_mm)))
            ladder = gen.parse_ladder(path)
    return abcd_from_y(gen.ladder_y(ladder, freqs))


# --------------------------------------------------------------------------------------------
# Source and loads from ngspice


@dataclass
class Parts:
    freq_hz: np.ndarray
    z_source: np.ndarray        # one leg of tx_drv with its pad, ohm
    y_victim: np.ndarray        # (nf, 2, 2) pads, rx_term and both slicers, S
    y_aggressor: np.ndarray     # (nf, 2, 2) pads and rx_term, S
    step_dt_ps: float
    step_mv: np.ndarray         # differential step into R_BIAS per leg from -T_BEFORE_PS

    def to_json(self) -> dict:
        def cx(a):
            return {"re": np.real(a).tolist(), "im": np.imag(a).tolist()}
        return {"freq_hz": self.freq_hz.tolist(), "z_source": cx(self.z_source),
                "y_victim": cx(self.y_victim), "y_aggressor": cx(self.y_aggressor),
                "step_dt_ps": self.step_dt_ps, "step_t0_ps": -T_BEFORE_PS,
                "r_bias": R_BIAS, "step_mv": self.step_mv.tolist()}

    @classmethod
    def from_json(cls, data: dict) -> "Parts":
        try:
            def cx(key):
                return np.asarray(data[key]["re"], dtype=float) + 1j * np.asarray(
                    data[key]["im"], dtype=float)
            parts = cls(np.asarray(data["freq_hz"], dtype=float), cx("z_source"),
                        cx("y_victim"), cx("y_aggressor"), float(data["step_dt_ps"]),
                        np.asarray(data["step_mv"], dtype=float))
        except (KeyError, TypeError, ValueError) as e:
            raise CascadeError(f"cascade data garbled: {e}") from e
        nf = len(parts.freq_hz)
        if (parts.z_source.shape != (nf,) or parts.y_victim.shape != (nf, 2, 2)
                or parts.y_aggressor.shape != (nf, 2, 2) or len(parts.step_mv) < 100
                or float(data.get("step_t0_ps", np.nan)) != -T_BEFORE_PS
                or float(data.get("r_bias", np.nan)) != R_BIAS):
            raise CascadeError("cascade data garbled: shapes or grid do not fit")
        return parts


PROBES = ("sap", "sbn", "scp", "sdn")
LOADS = (("vvp", "vvn"), ("vwp", "vwn"), ("vap", "van"), ("vbp", "vbn"))


def inverter(name: str, out: str, inp: str, wn: float, wp: float,
             supply: str = "vdd") -> list[str]:
    """A kit inverter, one finger each."""
    def size(w):
        return (f"w={w} l=0.15 ad={0.29 * w:.4g} as={0.29 * w:.4g} pd={2 * (w + 0.29):.4g} "
                f"ps={2 * (w + 0.29):.4g}")
    return [f"X{name}n {out} {inp} 0 0 sky130_fd_pr__nfet_01v8 {size(wn)}",
            f"X{name}p {out} {inp} {supply} {supply} sky130_fd_pr__pfet_01v8 {size(wp)}"]


def deck(header: str, netlist: str) -> str:
    lines = [
        "* boathook-lane: tx_drv source and receive loads for the route cascade",
        f".include {header}",
        f".include {netlist}",
        "",
        "* tx_drv and its inputs on the transmitting die's supply, the loads on the receiving one's",
        "vdd vdd 0 {vdd}",
        "vdd_tx vdd_tx 0 {vdd_tx}",
        "vcm vcm 0 {vdd/2}",
        "vcm_tx vcm_tx 0 {vdd_tx/2}",
        "ven en_src 0 {vdd_tx}",
        "ren en_src en 1k",
        "vhi hi_src 0 {vdd_tx}",
        "rhi hi_src hi 1k",
        "vlo lo_src 0 0",
        "rlo lo_src lo 1k",
        "",
        "* source impedance: input high (a, b) and low (c, d), one leg probed each",
        "xsa hi lo en sap san vdd_tx 0 tx_drv",
        "xsb hi lo en sbp sbn vdd_tx 0 tx_drv",
        "xsc lo hi en scp scn vdd_tx 0 tx_drv",
        "xsd lo hi en sdp sdn vdd_tx 0 tx_drv",
    ]
    outs = ["sap", "san", "sbp", "sbn", "scp", "scn", "sdp", "sdn", "stp", "stn"]
    lines += ["isa 0 sap dc 0 ac 1", "isb 0 sbn dc 0 ac 1", "isc 0 scp dc 0 ac 1",
              "isd 0 sdn dc 0 ac 1"]
    lines += [
        "",
        "* step into the bias resistors: 30 ps edges from 200 ohm through a stage of ser8's size",
        f"vst st_src 0 pwl(0 {{vdd_tx}} {T_STEP - T_EDGE / 2:.4e} {{vdd_tx}} "
        f"{T_STEP + T_EDGE / 2:.4e} 0)",
        f"vstb stb_src 0 pwl(0 0 {T_STEP - T_EDGE / 2:.4e} 0 {T_STEP + T_EDGE / 2:.4e} "
        f"{{vdd_tx}})",
        f"rst st_src stz {R_INPUT:g}",
        f"rstb stb_src stzb {R_INPUT:g}",
        *inverter("st1", "st", "stz", 2, 4, "vdd_tx"),
        *inverter("st2", "stb", "stzb", 2, 4, "vdd_tx"),
        *inverter("st3", "stb", "st", 0.65, 1.3, "vdd_tx"),
        *inverter("st4", "st", "stb", 0.65, 1.3, "vdd_tx"),
        "Cw_st st 0 4.5f",
        "Cw_stb stb 0 4.5f",
        "xst st stb en stp stn vdd_tx 0 tx_drv",
        "",
        "* pads and bias of every source output",
    ]
    for node in outs:
        lines.append(f"xpad_{node} {node} vdd_tx 0 pad_esd")
        lines.append(f"rb_{node} {node} vcm_tx {R_BIAS:g}")
    lines += [
        "",
        "* receive loads: pads at vdd/2 +- 25 mV, ac on the p pad (v, a) or the n pad (w, b)",
        "vclkh clkh_src 0 {vdd}",
        "rclkh clkh_src clkh 1k",
        "vclkl clkl_src 0 0",
        "rclkl clkl_src clkl 1k",
        "vtrim_on ton_src 0 {vdd}",
        "rtrim_on ton_src ton 1k",
        "vtrim_off toff_src 0 0",
        "rtrim_off toff_src toff 1k",
    ]
    for name, (vp, vn) in zip("vwab", LOADS):
        p_ac, n_ac = ("1", "0") if name in "va" else ("0", "1")
        lines += [
            f"{vp} {name}p 0 dc {{vdd/2+{RX_DC_SPLIT}}} ac {p_ac}",
            f"{vn} {name}n 0 dc {{vdd/2-{RX_DC_SPLIT}}} ac {n_ac}",
            f"xpad_{name}p {name}p vdd 0 pad_esd",
            f"xpad_{name}n {name}n vdd 0 pad_esd",
            f"xterm_{name} {name}p {name}n vcm vdd 0 rx_term",
        ]
        if name in "vw":
            for slicer, clk in (("e", "clkh"), ("o", "clkl")):
                trim = f"{name}{slicer}"
                lines += [
                    f"xs{trim} {name}p {name}n {clk} tp{trim} tn{trim} q{trim} qb{trim} "
                    f"vdd 0 slicer",
                    f"xt{trim} iref{trim} toff toff toff toff toff ton tp{trim} tn{trim} "
                    f"vdd 0 trim_dac",
                    f"i{trim} vdd iref{trim} 20u",
                ]
    ac_vectors = [f"v({n})" for n in PROBES] + [f"i({v})" for pair in LOADS for v in pair]
    lines += [
        "",
        ".options method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
        "wrdata cascade_ac.txt " + " ".join(ac_vectors),
        f"tran 2p {T_STOP:.4e}",
        "wrdata cascade.txt v(st) v(stp) v(stn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_ac(path: pathlib.Path, count: int) -> tuple[np.ndarray, np.ndarray]:
    """(frequency, (nf, count) complex) from a wrdata file of complex vectors."""
    if not path.is_file():
        raise CascadeError(f"{path}: no such file")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 10 or lines[0].split()[0].lower() != "frequency":
        raise CascadeError(f"{path}: not an ac wrdata file")
    try:
        data = np.array([[float(v) for v in ln.split()] for ln in lines[1:]])
    except ValueError as e:
        raise CascadeError(f"{path}: not rows of numbers") from e
    if data.ndim != 2 or data.shape[1] != 1 + 2 * count or not np.all(np.isfinite(data)):
        raise CascadeError(f"{path}: expected {1 + 2 * count} finite columns")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def characterise(header: pathlib.Path, netlist: pathlib.Path, workdir: pathlib.Path) -> Parts:
    """tx_drv's Thevenin source on vdd_tx and the receive loads on vdd at the corner (ngspice)."""
    try:
        vdd_tx = blocks.read_vdd_tx(header)
    except blocks.BlockError as e:
        raise CascadeError(str(e)) from e
    text = deck(str(header.resolve()), str(netlist.resolve()))
    tran = sim.run_deck(text, workdir, "cascade", ["v(st)", "v(stp)", "v(stn)"], T_STOP)
    freq, ac = read_ac(workdir / "cascade_ac.txt", len(PROBES) + 2 * len(LOADS))

    # source, bias resistor out, four states averaged
    z = 1 / (1 / ac[:, :len(PROBES)] - 1 / R_BIAS)
    z_source = z.mean(axis=1)
    spread = np.max(np.abs(z - z_source[:, None]) / np.abs(z_source[:, None]))
    if not np.all(np.real(z_source) > 0) or spread > 0.5:
        raise CascadeError(f"tx_drv's source impedance is not passive or not alike in its "
                           f"states (spread {spread:.2f})")

    # loads, pad currents per ac volt
    current = -ac[:, len(PROBES):]
    y = []
    for k in (0, 2):
        m = np.empty((len(freq), 2, 2), dtype=complex)
        m[:, 0, 0], m[:, 1, 0] = current[:, 2 * k], current[:, 2 * k + 1]
        m[:, 0, 1], m[:, 1, 1] = current[:, 2 * k + 2], current[:, 2 * k + 3]
        y.append(m)

    # step from the input crossing
    t = tran["time"]
    crossings = measure.crossings(t, tran["v(st)"], vdd_tx / 2, "rise")
    if len(crossings) != 1:
        raise CascadeError(f"the step run's input crosses vdd_tx/2 {len(crossings)} times, "
                           "not once")
    diff = tran["v(stp)"] - tran["v(stn)"]
    dt = 1.0
    grid = crossings[0] * 1e12 + np.arange(-T_BEFORE_PS, (t[-1] - crossings[0]) * 1e12 - 1, dt)
    rest = measure.window_mean(t, diff, crossings[0] - 0.3e-9, 0.3e-9)
    step = 1e3 * (measure.sample(t, diff, grid * 1e-12) - rest)
    return Parts(freq, z_source, y[0], y[1], dt, step)


# --------------------------------------------------------------------------------------------
# Pulses


def interp_complex(f_new: np.ndarray, f: np.ndarray, values: np.ndarray) -> np.ndarray:
    """Complex values per frequency, linear in f, held outside the grid."""
    shape = values.shape[1:]
    flat = values.reshape(len(f), -1)
    out = np.empty((len(f_new), flat.shape[1]), dtype=complex)
    for i in range(flat.shape[1]):
        out[:, i] = (np.interp(f_new, f, flat[:, i].real)
                     + 1j * np.interp(f_new, f, flat[:, i].imag))
    return out.reshape((len(f_new),) + shape)


def transfers(parts: Parts, length_mm: float, freqs: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Victim differential far-end voltage per differential open-circuit volt: (through, xtalk)."""
    zs = interp_complex(freqs, parts.freq_hz, parts.z_source)
    yv = interp_complex(freqs, parts.freq_hz, parts.y_victim)
    ya = interp_complex(freqs, parts.freq_hz, parts.y_aggressor)
    nf = len(freqs)
    source = np.zeros((nf, 4, 4), dtype=complex)
    source[:, range(4), range(4)] = zs[:, None]
    load = np.zeros((nf, 4, 4), dtype=complex)
    load[:, :2, :2] = yv
    load[:, 2:, 2:] = ya
    total = chain(series(source), ladder_abcd(length_mm, freqs), shunt(load))
    out = []
    for drive in ([0.5, -0.5, 0, 0], [0, 0, 0.5, -0.5]):
        v = far_end(total, np.tile(np.asarray(drive, dtype=complex), (nf, 1)))
        out.append(v[:, 0] - v[:, 1])
    return out[0], out[1]


def pulse_of_step(step: np.ndarray, per_ui: int) -> np.ndarray:
    """p[k] = (s[k] - s[k - UI]) / 2, s zero before its first sample."""
    delayed = np.concatenate((np.zeros(per_ui), step[:-per_ui]))
    return (step - delayed) / 2


def pulses(parts: Parts, length_mm: float, ui_ps: float, dt_ps: float,
           samples: int) -> tuple[np.ndarray, np.ndarray]:
    """(p_mv, x_mv) at a route length, on the grid k dt_ps, time 0 at the input crossing."""
    per_ui = round(ui_ps / dt_ps)
    if abs(per_ui * dt_ps - ui_ps) > 1e-9 * ui_ps:
        raise CascadeError(f"dt {dt_ps} ps does not divide the UI {ui_ps} ps")
    t_step = parts.step_dt_ps * np.arange(len(parts.step_mv)) - T_BEFORE_PS
    span = samples * dt_ps + T_BEFORE_PS + SETTLE_PS
    n = 2 ** math.ceil(math.log2(span / dt_ps))
    t = np.arange(n) * dt_ps - T_BEFORE_PS
    settled = float(np.mean(parts.step_mv[-50:]))
    step = np.interp(t, t_step, parts.step_mv, right=settled)
    slope = np.diff(step, prepend=0.0)

    # the step's derivative into R_BIAS, back to the open-circuit source
    f = np.fft.rfftfreq(n, dt_ps * 1e-12)
    band = f <= F_MAX
    zs = interp_complex(f[band], parts.freq_hz, parts.z_source)
    # the source's pole near 30 MHz needs a fine grid low down
    coarse = np.unique(np.concatenate((np.logspace(6, math.log10(F_LOG_TOP), 134),
                                       np.arange(0.0, F_MAX + F_STEP, F_STEP))))
    through, xtalk = transfers(parts, length_mm, coarse)
    out = []
    for h in (through, xtalk):
        spectrum = np.zeros(len(f), dtype=complex)
        spectrum[band] = (np.fft.rfft(slope)[band] * (R_BIAS + zs) / R_BIAS
                          * interp_complex(f[band], coarse, h))
        s = np.cumsum(np.fft.irfft(spectrum, n))
        start = round(T_BEFORE_PS / dt_ps)
        out.append(pulse_of_step(s[start:start + samples], per_ui))
    return out[0], out[1]


def isi_at_peak(p: np.ndarray, per_ui: int) -> tuple[float, float]:
    """(peak, sum of |p| one or more UIs away from the peak)."""
    k = int(np.argmax(p))
    others = np.concatenate((p[k % per_ui:k:per_ui], p[k + per_ui::per_ui]))
    return float(p[k]), float(np.abs(others).sum())


def compare(p_cascade: np.ndarray, p_transistor: np.ndarray, ui_ps: float,
            dt_ps: float) -> dict[str, float]:
    """Cascade against transistor pulse: peak and sum of |ISI| in % of its peak, edge in ps."""
    per_ui = round(ui_ps / dt_ps)
    peak_c, isi_c = isi_at_peak(np.asarray(p_cascade), per_ui)
    peak_t, isi_t = isi_at_peak(np.asarray(p_transistor), per_ui)
    if peak_t <= 0:
        raise CascadeError("the transistor pulse has no positive peak")
    peak = 100 * (peak_c - peak_t) / peak_t
    isi = 100 * (isi_c - isi_t) / peak_t
    return {"peak_err_pct": peak, "isi_err_pct": isi, "err_pct": max(abs(peak), abs(isi)),
            "edge_ps": dt_ps * (half_rise(p_cascade) - half_rise(p_transistor))}


def half_rise(p: np.ndarray) -> float:
    """First crossing of half the peak, in samples."""
    p = np.asarray(p, dtype=float)
    i = int(np.argmax(p > p.max() / 2))
    if i == 0:
        raise CascadeError("the pulse starts above half its peak")
    return i - 1 + (p.max() / 2 - p[i - 1]) / (p[i] - p[i - 1])
