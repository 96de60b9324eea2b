"""Checks of the interposer channel: channel/gen.py and the ladders it writes."""
import importlib.util
import os
import pathlib
import shutil
import subprocess

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")                       # small matrices; the machine is shared

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
_spec = importlib.util.spec_from_file_location("channel_gen", ROOT / "channel" / "gen.py")
gen = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen)

DT = 2e-12
NPTS = 8192
T_STOP = 6e-9


def _deck(tmp):
    """One ngspice run: chan1_5mm and chan2_5mm driven by a 500 ps differential pulse (ideal
    source, 20 ps edges), 150 fF pads at both ends, far end 1 kOhm per leg to ground and 20 fF;
    a third instance drives chan2_5mm's aggressor pair with the victim's sources at zero."""
    p = gen.PULSE
    pw = p["width"] - p["rise"]
    pulse = lambda v: f"PULSE(0 {v} {p['delay']:g} {p['rise']:g} {p['rise']:g} {pw:g} 1)"
    lines = ["* channel pulse test", f".include {ROOT / 'channel' / 'chan1_5mm.sp'}",
             f".include {ROOT / 'channel' / 'chan2_5mm.sp'}"]

    def leg(tag, near, far, v):
        src = f"V{tag} {near} 0 {pulse(v)}" if v else f"V{tag} {near} 0 0"
        return [src, f"Cpn{tag} {near} 0 150f", f"Cpf{tag} {far} 0 150f", f"Rt{tag} {far} 0 1k",
                f"Cs{tag} {far} 0 20f"]

    lines += leg("1p", "a1p", "b1p", 0.5) + leg("1n", "a1n", "b1n", -0.5)
    lines.append("X1 a1p a1n b1p b1n 0 chan1_5mm")
    for inst, vic, agg in (("2", 0.5, 0), ("3", 0, 0.5)):
        lines += leg(inst + "vp", f"a{inst}vp", f"b{inst}vp", vic)
        lines += leg(inst + "vn", f"a{inst}vn", f"b{inst}vn", -vic)
        lines += leg(inst + "ap", f"a{inst}ap", f"b{inst}ap", agg)
        lines += leg(inst + "an", f"a{inst}an", f"b{inst}an", -agg)
        lines.append(f"X{inst} " + " ".join(f"a{inst}{w}" for w in ("vp", "vn", "ap", "an"))
                     + " " + " ".join(f"b{inst}{w}" for w in ("vp", "vn", "ap", "an")) + " 0 chan2_5mm")
    lines += [".options method=gear", ".control", f"tran 2p {T_STOP:g} 0 2p",
              "wrdata pulse.txt v(b1p)-v(b1n) v(b2vp)-v(b2vn) v(b3vp)-v(b3vn)", ".endc", ".end"]
    (tmp / "pulse.sp").write_text("\n".join(lines) + "\n")
    (tmp / ".spiceinit").write_text("set num_threads=1\n")


@pytest.fixture(scope="module")
def spice_pulses(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the ladder's transient check cannot run")
    tmp = tmp_path_factory.mktemp("channel_pulse")
    _deck(tmp)
    run = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp, capture_output=True, text=True,
                         timeout=60)
    out = tmp / "pulse.txt"
    assert run.returncode == 0 and out.is_file(), run.stdout[-2000:] + run.stderr[-2000:]
    d = np.loadtxt(out)
    t = d[:, 0]
    return {"chan1": (t, d[:, 1]), "chan2": (t, d[:, 3]), "xtalk": (t, d[:, 5])}


def _line_pulse(kind, which="victim"):
    def h(f):
        y = gen.line_y(kind, 5, f)
        if which == "victim":
            return gen.through(kind, y, f)
        return gen.crosstalk(y, f)
    return gen.pulse_response(h, DT, NPTS)


def _compare(spice, line, peak_tol, time_tol=10e-12, sign=1):
    ts, vs = spice
    tl, vl = line
    keep = tl <= T_STOP
    tl, vl = tl[keep], vl[keep]
    vsi = np.interp(tl, ts, vs)
    i_s, i_l = np.argmax(sign * vsi), np.argmax(sign * vl)
    assert sign * vl[i_l] > 0, "the distributed line's pulse has the wrong sign"
    assert sign * vsi[i_s] > 0, "the ladder's pulse has the wrong sign"
    assert abs(vsi[i_s] / vl[i_l] - 1) < peak_tol, (vsi[i_s], vl[i_l])
    assert abs(tl[i_s] - tl[i_l]) <= time_tol, (tl[i_s], tl[i_l])
    # the whole waveform, not only its peak
    assert np.max(abs(vsi - vl)) < 2 * peak_tol * abs(vl[i_l])
    return vsi[i_s], tl[i_s]


def test_pulse_chan1_ladder_matches_line(spice_pulses):
    peak, _ = _compare(spice_pulses["chan1"], _line_pulse("chan1"), 0.02)
    assert 0.2 < peak < 0.8


def test_pulse_chan2_victim_ladder_matches_line(spice_pulses):
    _compare(spice_pulses["chan2"], _line_pulse("chan2"), 0.02)


def test_pulse_chan2_crosstalk_ladder_matches_line(spice_pulses):
    # an is the aggressor's negative leg and sits next to vp: a positive aggressor pulse pushes
    # the victim's far end negative.
    peak, _ = _compare(spice_pulses["xtalk"], _line_pulse("chan2", "xtalk"), 0.05, sign=-1)
    assert -0.1 < peak < -0.005


def test_a_factor_of_two_is_seen():
    """The pulse comparison's tolerance is far tighter than a factor of 2 in R or C."""
    base = _line_pulse("chan1")[1].max()
    saved = gen.R_DC, gen.C_WIRE
    try:
        gen.R_DC = 2 * saved[0]
        r2 = _line_pulse("chan1")[1].max()
        gen.R_DC, gen.C_WIRE = saved[0], 2 * saved[1]
        c2 = _line_pulse("chan1")[1].max()
    finally:
        gen.R_DC, gen.C_WIRE = saved
    # each moves the peak by more than three times the 2 % that the ladder is held to
    assert r2 < 0.94 * base and c2 < 0.94 * base


def test_line_matches_scikit_rf():
    f = np.array([1e7, 1e8, 1e9, 3e9, 5e9])
    ours = gen.line_y("chan1", 5, f)[:, [0, 2]][:, :, [0, 2]]
    assert np.allclose(ours, gen.skrf_line_y(5, f), rtol=1e-9, atol=0)


def test_loss_at_1ghz():
    r = gen.figures()
    l5, l8 = r[("chan2", 5)], r[("chan2", 8)]
    assert 1.0 < l5["ladder"] < 3.0
    assert l8["ladder"] > l5["ladder"] + 1.0
    for v in r.values():
        assert abs(v["ladder"] - v["line"]) < 0.05
    assert abs(r[("chan2", 5)]["dc"] - 1e3 / (1e3 + 5 * gen.R_DC)) < 1e-6


def test_generated_files_are_current(tmp_path):
    for p in gen.write_all(tmp_path):
        committed = ROOT / "channel" / p.name
        assert committed.is_file(), f"{committed} missing"
        assert committed.read_text() == p.read_text(), f"{committed} differs from what gen.py writes"
        assert committed.stat().st_size < 200_000
        assert committed.read_text().splitlines()[0].startswith("* generated by channel/gen.py")


def test_generated_ports():
    assert gen.load("chan2", 5).ports == ["vp_in", "vn_in", "ap_in", "an_in",
                                          "vp_out", "vn_out", "ap_out", "an_out", "gnd"]
    assert gen.load("chan1", 8).ports == ["p_in", "n_in", "p_out", "n_out", "gnd"]
    nodes = {n for e in gen.load("chan2", 8).elements for n in e[2:4]}
    assert "eq" not in nodes


def test_nodal_solver_known_answer():
    lad = gen.parse_ladder(CASES / "channel_ladder_rc.sp")
    f = np.array([0.0, 1e9, 5e9])
    y = gen.ladder_y(lad, f)
    zs = 100 + 2j * np.pi * f * 1e-9
    assert np.allclose(y[:, 0, 0], 1 / zs)
    assert np.allclose(y[:, 0, 1], -1 / zs)
    assert np.allclose(y[:, 1, 1], 1 / zs + 2j * np.pi * f * 1e-12)


@pytest.mark.parametrize("case", ["channel_ladder_garbled.sp", "channel_ladder_behavioural.sp",
                                  "channel_ladder_open_port.sp", "channel_ladder_no_ends.sp"])
def test_reader_refuses_bad_ladder(case):
    with pytest.raises(ValueError):
        gen.parse_ladder(CASES / case)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        gen.parse_ladder(tmp_path / "chan2_5mm.sp")
