# ============================================================================================
# test_blocks.py: block bench analysis on synthetic waveforms
# ============================================================================================

import pathlib

import numpy as np
import pytest

from boathook import blocks, measure
from boathook.blocks import BlockError
from boathook.measure import MeasureError

VDD = 1.8
UI = 500e-12


def square(t, period, delay, high, vdd=VDD):
    """A clock low at t = 0 whose high pulses start at delay + k*period and last high (s)."""
    phase = np.mod(t - delay, period)
    return np.where((t >= delay) & (phase < high), vdd, 0.0)


# --- trim -------------------------------------------------------------------------------------

def test_trim_table_from_thresholds():
    thr = np.array([-60, -58, -56, -52, -44, -28, 4]) * 1e-3
    trim = blocks.trim_from_runs(blocks.TRIM_CODES, thr, np.zeros(7))
    assert trim["thr0_mv"] == pytest.approx(-60)
    assert trim["bit_mv"] == pytest.approx([2, 4, 8, 16, 32, 64])
    assert len(trim["thr_mv"]) == 64
    assert trim["thr_mv"][32] == pytest.approx(4)
    assert trim["thr_mv"][63] == pytest.approx(-60 + 126)
    assert trim["thr_mv"][5] == pytest.approx(-60 + 2 + 8)


def test_trim_bad_runs_fail():
    thr = np.linspace(-0.06, 0.0, 7)
    with pytest.raises(BlockError):
        blocks.trim_from_runs([0, 1, 2, 4, 8, 32, 16], thr, np.zeros(7))      # codes swapped
    with pytest.raises(BlockError):
        blocks.trim_from_runs(blocks.TRIM_CODES, thr, [0, 0, 1, 0, 0, 0, 0])  # undecided
    with pytest.raises(BlockError):
        blocks.trim_from_runs(blocks.TRIM_CODES, thr + 0.199, np.zeros(7))    # end of range
    with pytest.raises(BlockError):
        blocks.trim_from_runs(blocks.TRIM_CODES, thr[:6], np.zeros(7))


def test_trim_undecided_only_at_the_threshold_passes():
    thr = np.linspace(-0.06, 0.0, 7)
    unclear = [0, 0, 1, 0, 0, 0, 2]
    near_lo, near_hi = thr - 0.5e-3, thr + 1.5e-3
    trim = blocks.trim_from_runs(blocks.TRIM_CODES, thr, unclear, near_lo, near_hi)
    assert trim["thr0_mv"] == pytest.approx(-60)
    far_hi = near_hi.copy()
    far_hi[6] = thr[6] + 5e-3                       # 5 mV away: a real failure to decide
    with pytest.raises(BlockError, match=r"codes \[32\]"):
        blocks.trim_from_runs(blocks.TRIM_CODES, thr, unclear, near_lo, far_hi)
    far_lo = near_lo.copy()
    far_lo[2] = thr[2] - 5e-3                       # the other side, the other code
    with pytest.raises(BlockError, match=r"codes \[2\]"):
        blocks.trim_from_runs(blocks.TRIM_CODES, thr, unclear, far_lo, near_hi)


# --- delay ------------------------------------------------------------------------------------

def test_delay_table_in_any_run_order():
    weights = [10, 20, 40, 80, 160, 320, 650]
    d0 = 1650e-12
    full = measure.interaction_table(weights, 2e-4, 1e-7)
    codes = [127, 0, 1, 2, 4, 8, 16, 32, 64, 63]
    delays = [d0 + full[c] * 1e-12 for c in codes]
    table = blocks.delay_from_runs(codes, delays)
    assert table["d0_ps"] == pytest.approx(1650)
    assert table["bit_ps"] == pytest.approx(weights)
    assert table["gamma_per_ps"] == pytest.approx(2e-4)
    assert table["gamma2_per_ps2"] == pytest.approx(1e-7)
    assert table["d127_ps"] == pytest.approx(full[127])
    assert table["d63_ps"] == pytest.approx(full[63])
    assert table["d_ps"][0] == 0
    # code 65: S = 660, S^2 - Q = 2 * 10 * 650 = 13000, so 660 + 13000 (2e-4 + 660e-7)
    assert table["d_ps"][65] == pytest.approx(660 + 13000 * (2e-4 + 660e-7))
    again = blocks.delay_from_runs(codes[::-1], delays[::-1])
    assert again.keys() == table.keys()
    for key, value in table.items():
        assert again[key] == pytest.approx(value)


def test_delay_table_missing_code_fails():
    with pytest.raises(BlockError):
        blocks.delay_from_runs([0, 1, 2, 4, 8, 16, 32, 64, 63], [1e-9] * 9)
    with pytest.raises(BlockError):
        blocks.delay_from_runs([0, 1, 2, 4, 8, 16, 32, 64, 63, 63], [1e-9] * 10)


def test_delay_deck_reads_clk_sb_and_sets_each_temperature(tmp_path):
    runs = [(60, 0.0, 25.0), (60, -0.09, 25.0), (60, 0.0, -40.0)]
    deck = blocks.delay_deck(tmp_path / "h.spice", tmp_path / "n.spice", runs, "t", "drift",
                             5e-9)
    assert "meas tran w_br when v(clk_sb)=half rise=2" in deck
    assert "let const.dbr[n] = w_br - w_if" in deck
    assert "set temp = $&tc" in deck
    assert "let temps[2] = -40.0" in deck
    assert "let tstp = 5.000000e-09" in deck and "w_sf + 0.35e-9" not in deck
    plain = blocks.delay_deck(tmp_path / "h.spice", tmp_path / "n.spice", [(127, 0.0), (0, 0.0)],
                              "t", "delay")
    assert "set temp" not in plain and "w_sf + 0.35e-9" in plain
    with pytest.raises(BlockError):
        blocks.delay_deck(tmp_path / "h.spice", tmp_path / "n.spice", [(0, 0.0, 25.0), (1, 0.0)],
                          "t", "drift")


# --- drift ------------------------------------------------------------------------------------

def test_far_points_one_sided_at_the_range_ends():
    assert blocks.far_points(1.8, 25.0) == [(1.71, 25.0), (1.89, 25.0), (1.71, -40.0),
                                            (1.71, 125.0), (1.89, -40.0), (1.89, 125.0)]
    assert blocks.far_points(1.71, 125.0) == [(1.89, 125.0), (1.71, -40.0), (1.89, -40.0)]
    assert blocks.far_points(1.89, -40.0) == [(1.71, -40.0), (1.71, 125.0), (1.89, 125.0)]
    assert blocks.far_points(1.8, -40.0) == [(1.71, -40.0), (1.89, -40.0), (1.71, 125.0),
                                             (1.89, 125.0)]
    assert blocks.supply_ends(1.71) == (1.71, 1.89)
    for vdd, temp in ((1.66, 125.0), (1.94, -40.0), (1.8, 130.0)):
        with pytest.raises(BlockError, match="outside the specified"):
            blocks.far_points(vdd, temp)


def test_read_vdd_and_temp_of_a_header(tmp_path):
    header = tmp_path / "h.spice"
    header.write_text("* tt\n.temp 125\n.param vdd=1.71\n.param vdd_tx=1.89\n")
    assert blocks.read_vdd(header) == 1.71
    assert blocks.read_vdd_tx(header) == 1.89
    assert blocks.read_temp(header) == 125.0
    header.write_text("* tt\n.temp 125\n")
    with pytest.raises(BlockError):
        blocks.read_vdd(header)


@pytest.mark.parametrize("text", ["* tt\n.temp 25\n.param vdd=1.8\n",
                                  "* tt\n.temp 25\n.param vdd=1.8\n.param vdd_tx=high\n"])
def test_missing_or_garbled_vdd_tx_fails_before_any_run(tmp_path, monkeypatch, text):
    header = tmp_path / "h.spice"
    header.write_text(text)
    netlist = tmp_path / "n.spice"
    netlist.write_text("")

    def no_run(*args, **kwargs):
        raise AssertionError("a deck was run")
    monkeypatch.setattr(blocks.sim, "run_deck", no_run)
    with pytest.raises(BlockError, match="vdd_tx"):
        blocks.read_vdd_tx(header)
    with pytest.raises(BlockError, match="vdd_tx"):
        blocks.drift(header, netlist, tmp_path / "drift", 60, 1.8, 25.0, 40.0, 0.0, 2000.0)
    with pytest.raises(BlockError, match="vdd_tx"):
        blocks.measure_blocks(header, netlist, tmp_path / "blocks", 1.8, "tt", 25.0, {})


def instance_supplies(deck: str) -> dict[str, str]:
    """Each subcircuit instance's supply pin, the second last node."""
    out = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and not words[-1].startswith("sky130"):
            out[words[0].lower()] = words[-3]
    return out


def test_clock_path_decks_feed_each_die_from_its_own_supply(tmp_path):
    lines = blocks.clock_tx_lines() + blocks.receive_lines()
    supplies = instance_supplies("\n".join(lines))
    for name in ("xtxclk", "xdiv", "xser", "xdrv", "xdrvc", "xpad_txp", "xpad_tcn"):
        assert supplies[name] == "vdd_tx", name
    for name in ("xpad_rcp", "xtermc", "xca", "xdl", "xrcb", "xse", "xso", "xdes"):
        assert supplies[name] == "vdd", name
    text = "\n".join(lines)
    assert "pulse(0 {vdd_tx}" in text and "vcd0 d0_src 0 {vdd_tx*1}" in text
    assert "vrrx_rst_n rx_rst_n_src 0 {vdd*1}" in text
    assert "rx_rst_n w0" in text


def test_pulse_deck_feeds_each_die_from_its_own_supply(tmp_path):
    deck = blocks.pulse_deck(tmp_path / "h.spice", tmp_path / "n.spice", ["v(vin)"])
    supplies = instance_supplies(deck)
    for name in ("xdrv", "xpad_txp", "xpad_txn"):
        assert supplies[name] == "vdd_tx", name
    for name in ("xpad_rxp", "xterm", "xse", "xso", "xpad_rap", "xterma"):
        assert supplies[name] in ("vdd", "vdda_rx"), name
    assert supplies["xdrva"] == "vdda" and "Vdda vdda 0 {vdd_tx}" in deck
    assert "Xvo1p vin vz vdd_tx vdd_tx" in deck
    assert "vv v_src 0 pwl(0 {vdd_tx}" in deck


def test_ser8_deck_sets_each_transmitting_point(tmp_path):
    points = [(1.8, 25.0), (1.89, -40.0), (1.71, 125.0)]
    deck = blocks.ser8_deck(tmp_path / "h.spice", tmp_path / "n.spice", points)
    assert deck.count("tran 5p") == 3
    assert "set temp = -40" in deck and "alter vdd_tx dc = 1.89" in deck
    assert "alter vcd0 dc = 1.89" in deck and "alter vcd1 dc = 0" in deck
    assert "alter vcidle dc = 0" in deck and "alter vcen dc = 1.71" in deck
    assert "alter vck pulse = [ 0 1.71 " in deck
    assert "wrdata ser8_2.txt v(ck1) v(q)" in deck
    assert f"tran 5p {blocks.T_SER8_STOP:.4e}" in deck
    assert deck.count(".ic ") == 2 and "v(xser.fq0)=0" in deck
    assert instance_supplies(deck)["xser"] == "vdd_tx"
    assert "{vdd}" not in deck


def write_launches(path: pathlib.Path, level: float, delay: float) -> None:
    """ck1 with 100 ps edges and q with 50 ps edges, both swinging to level, q following each
    ck1 edge by delay as alternating bits do."""
    t = np.arange(0, blocks.T_SER8_STOP, 1e-12)
    ck1 = ramped(t, 1e-9, 0.2e-9, 0.5e-9, 100e-12, level)
    q = ramped(t, 1e-9, 0.2e-9 + delay, 0.5e-9, 50e-12, level)
    rows = ["time v(ck1) v(q)"] + [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, ck1, q)]
    path.write_text("\n".join(rows) + "\n")


def test_ser8_delays_of_known_launches_at_each_point(tmp_path, monkeypatch):
    points = [(1.8, 25.0), (1.71, 25.0), (1.89, 25.0)]
    delays = [180e-12, 198e-12, 164e-12]

    def run(deck, workdir, name, saves, *args):
        workdir.mkdir(parents=True, exist_ok=True)
        for n, ((v, _), d) in enumerate(zip(points, delays)):
            write_launches(workdir / f"ser8_{n}.txt", v, d)
        return {}
    monkeypatch.setattr(blocks.sim, "run_deck", run)
    found = blocks.ser8_delays(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "ser8",
                               points)
    assert found == pytest.approx(delays, abs=0.2e-12)


def first_rise_after(t_from: float, delay: float) -> float:
    """write_launches' first rising q edge after t_from."""
    k = np.ceil((t_from - 0.2e-9 - delay) / 1e-9)
    return 0.2e-9 + delay + k * 1e-9


def test_ser8_delays_before_q_settles_fail(tmp_path, monkeypatch):
    rise = first_rise_after(blocks.T_SER8_FROM, 180e-12)

    def run(deck, workdir, name, saves, *args):
        workdir.mkdir(parents=True, exist_ok=True)
        path = workdir / "ser8_0.txt"
        write_launches(path, 1.8, 180e-12)
        rows = path.read_text().splitlines()
        # the first rising q edge in the window comes 10 ps late
        late = [rows[0]]
        for row in rows[1:]:
            t, ck1, q = (float(x) for x in row.split())
            if abs(t - rise) < 0.1e-9:
                q = np.interp(t - 10e-12, [rise - 25e-12, rise + 25e-12], [0.0, 1.8])
            late.append(f"{t:.6e} {ck1:.6e} {q:.6e}")
        path.write_text("\n".join(late) + "\n")
        return {}
    monkeypatch.setattr(blocks.sim, "run_deck", run)
    with pytest.raises(BlockError, match="rise launches move 10"):
        blocks.ser8_delays(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "ser8",
                           [(1.8, 25.0)])


@pytest.mark.parametrize("end, shift", [("T_SER8_FROM", -0.5e-9), ("T_SER8_STOP", 0.5e-9)])
def test_ser8_window_with_unequal_edge_kinds_fails(tmp_path, monkeypatch, end, shift):
    # one end moved by a UI takes in one more rise (start) or fall (stop)
    def run(deck, workdir, name, saves, *args):
        workdir.mkdir(parents=True, exist_ok=True)
        write_launches(workdir / "ser8_0.txt", 1.8, 180e-12)
        return {}
    monkeypatch.setattr(blocks.sim, "run_deck", run)
    monkeypatch.setattr(blocks, end, getattr(blocks, end) + shift)
    with pytest.raises(BlockError, match="rising and .* falling edges"):
        blocks.ser8_delays(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "ser8",
                           [(1.8, 25.0)])


def test_ser8_state_holds_each_flop_on_its_bit():
    held = " ".join(blocks.ser8_state([1, 0] * 4))
    assert "v(xser.fq0)=0" in held and "v(xser.xf1.s1)=0" in held
    assert "v(xser.fq6)=0" in held and "v(xser.xf7.s1)=0" in held
    assert "v(xser.xra.s1)=0" in held and "v(xser.rb)=0" in held
    swapped = " ".join(blocks.ser8_state([0, 1] * 4))
    assert "v(xser.xf0.s1)=0" in swapped and "v(xser.fq1)=0" in swapped
    assert "v(xser.ra)=0" in swapped and "v(xser.xrb.s1)=0" in swapped
    assert held.count("=0") == swapped.count("=0") == 10


@pytest.mark.parametrize("word", [[1, 1, 0, 0] * 2, [1, 0] * 3, [1, 0, 1, 0, 1, 0, 0, 0]])
def test_ser8_state_of_a_changing_word_fails(word):
    with pytest.raises(BlockError, match="even and odd bits"):
        blocks.ser8_state(word)


def clkamp_waves(rise_ps, fall_ps, stop=24e-9, step=0.5e-12):
    """Pads' 1 GHz sine, ck rising rise_ps after its rising crossing, ckb fall_ps after falling."""
    t = np.arange(0.0, stop, step)
    pad = 0.9 + 0.05 * np.sin(2 * np.pi * 1e9 * t)
    padn = 0.9 - 0.05 * np.sin(2 * np.pi * 1e9 * t)
    ck = square(t, 1e-9, rise_ps * 1e-12, 0.5e-9)
    ckb = square(t, 1e-9, 0.5e-9 + fall_ps * 1e-12, 0.5e-9)
    return t, pad, padn, ck, ckb


def test_clkamp_edges_of_known_delays():
    t, pad, padn, ck, ckb = clkamp_waves(150.0, 170.0)
    d = blocks.clkamp_edges(t, pad, padn, ck, ckb, VDD, 20e-9)
    assert d["e"] * 1e12 == pytest.approx(150.0, abs=0.5)
    assert d["o"] * 1e12 == pytest.approx(170.0, abs=0.5)
    swapped = blocks.clkamp_edges(t, padn, pad, ck, ckb, VDD, 20e-9)
    assert swapped["e"] * 1e12 == pytest.approx(650.0, abs=0.5)


def test_clkamp_edges_dead_or_wandering_fail():
    t, pad, padn, ck, ckb = clkamp_waves(150.0, 170.0)
    with pytest.raises(BlockError):
        blocks.clkamp_edges(t, pad, padn, np.zeros_like(t), ckb, VDD, 20e-9)
    late = np.where(t > 22e-9, np.roll(ck, 20), ck)            # 10 ps later after 22 ns
    with pytest.raises(BlockError, match="not one settled edge"):
        blocks.clkamp_edges(t, pad, padn, late, ckb, VDD, 20e-9)


def test_drift_deck_for_clk_amp_sets_each_point(tmp_path):
    deck = blocks.clkamp_deck(tmp_path / "h.spice", tmp_path / "n.spice",
                              [(1.8, 25.0), (1.71, 25.0), (1.8, -40.0)])
    assert deck.count("tran 5p") == 3
    # the clock pair's swing is the transmitting die's: the same at every point
    swings = {line.split()[6] for line in deck.splitlines() if line.startswith("alter vp sin")}
    assert len(swings) == 1
    assert "set temp = -40" in deck and "alter vdd dc = 1.71" in deck
    assert "wrdata clkamp_2.txt" in deck
    assert "xca pad padn iref ck ckb vdd 0 clk_amp" in deck


# --- aperture ---------------------------------------------------------------------------------

def test_aperture_from_trials():
    offset = np.array([50, -100, 0, 40, 45, 42]) * 1e-12
    second = np.array([0, 1, 1, 1, 0, 1]) * VDD
    first = np.zeros(6)
    assert blocks.aperture_from_runs(offset, first, second, VDD) == pytest.approx(43.5)
    assert blocks.aperture_from_runs(offset[::-1], first, second[::-1], VDD) == pytest.approx(43.5)


def test_aperture_bad_trials_fail():
    offset = np.array([-100, 0, 100]) * 1e-12
    with pytest.raises(BlockError):
        blocks.aperture_from_runs(offset, np.zeros(3), [VDD, 0.9, 0], VDD)      # undecided
    with pytest.raises(BlockError):
        blocks.aperture_from_runs(offset, [0, VDD, 0], [VDD, VDD, 0], VDD)     # first not low
    with pytest.raises(MeasureError):
        blocks.aperture_from_runs(offset, np.zeros(3), [VDD, 0, VDD], VDD)     # not monotonic


START = {"clock_delay": 300e-12, "nodes": {"iref": 0.811, "xtd.sn0": 0.17, "clk_s": 1.8}}


def aperture_nets(deck):
    lines = [ln.split() for ln in deck.splitlines() if ln and ln[0] not in "*.+"]
    on = {}
    for f in lines:
        for net in f[1:]:
            on.setdefault(net, []).append(f[0])
    return lines, on


def bisection_deck():
    return blocks.aperture_deck(pathlib.Path("h.spice"), pathlib.Path("n.spice"), 1e-3, START)


def test_aperture_deck_loads_q_with_des2to8_first_flip_flop():
    lines, on = aperture_nets(bisection_deck())
    assert sorted(on["q"]) == ["Cw_q", "Xfe0", "Xsl"]
    assert on["qb"] == ["Xsl"]
    fe0 = next(f for f in lines if f[0] == "Xfe0")
    assert fe0[1:] == ["q", "cksb", "vdd", "e0", "e0b", "vdd", "0", "dffr"]
    assert next(f for f in lines if f[0] == "Cw_q")[3] == "4.5f"
    assert next(f for f in lines if f[0] == "Cw_e0")[3] == "1.5f"
    # the flop's clock is clk_sb through des2to8's two inverters
    assert {f[0] for f in lines if f[1:3] == ["cksbn", "clk_sb"]} == {"Xcb1n", "Xcb1p"}
    assert {f[0] for f in lines if f[1:3] == ["cksb", "cksbn"]} == {"Xcb2n", "Xcb2p"}


def test_aperture_deck_clocks_the_slicer_as_the_lane():
    lines, on = aperture_nets(bisection_deck())
    rb = next(f for f in lines if f[0] == "Xrb")
    assert rb[1:] == ["ckd", "ckdb", "clk_s", "clk_sb", "vdd", "0", "rx_clkbuf"]
    sl = next(f for f in lines if f[0] == "Xsl")
    so = next(f for f in lines if f[0] == "Xso")
    assert sl[1:4] == ["inp", "inn", "clk_s"] and so[1:4] == ["inp", "inn", "clk_sb"]
    # both phases carry a slicer and des2to8's first clock inverter, and nothing drives them
    # but rx_clkbuf
    assert sorted(on["clk_s"]) == ["Xcs1n", "Xcs1p", "Xrb", "Xsl"]
    assert sorted(on["clk_sb"]) == ["Xcb1n", "Xcb1p", "Xrb", "Xso"]
    # rx_clkbuf's inputs from inverters sized as dline's output drivers, on complementary pulses
    widths = {f[0]: f[6] for f in lines if f[0] in ("Xa3n", "Xa3p", "Xb3n", "Xb3p")}
    assert widths == {"Xa3n": "w=0.84", "Xa3p": "w=1.68", "Xb3n": "w=0.84", "Xb3p": "w=1.68"}
    ca = next(f for f in lines if f[0] == "Vca")
    cb = next(f for f in lines if f[0] == "Vcb")
    assert ca[3:5] == ["pulse(0", "{vdd}"] and cb[3:5] == ["pulse({vdd}", "0"]
    assert ca[5:] == cb[5:]


def test_aperture_settling_run_of_twenty_cycles():
    deck = blocks.aperture_settle_deck(pathlib.Path("h.spice"), pathlib.Path("n.spice"), 1e-3,
                                       ["iref", "xtd.sn0"])
    run = next(ln.split() for ln in deck.splitlines() if ln.startswith("tran "))
    # twenty cycles, ending at the bisection runs' starting phase: 0.28 ns before an edge
    assert run[2] == "2.0000e-08"
    assert "meas tran s_ck when v(clk_s)=$&half rise=1 td=1.9280e-08" in deck
    assert "let const.state[0] = s_ck - 1.9280e-08" in deck
    assert "let const.state[2] = v(xtd.sn0)[$&last]" in deck
    assert "let state = vector(3)*0" in deck
    # the input alternates about the centre, so both decisions occur
    pwl = next(ln for ln in deck.splitlines() if ln.startswith("Vdp"))
    values = [float(v) for v in pwl[pwl.index("(") + 1:-1].split()[1::2]]
    assert sorted(set(values)) == pytest.approx([(1e-3 - 5e-3) / 2, (1e-3 + 5e-3) / 2])
    assert len(values) == 2 * 20 + 1


def test_aperture_deck_continues_the_settling_run():
    deck = bisection_deck()
    assert ".ic v(iref)=0.811 v(xtd.sn0)=0.17 v(clk_s)=1.8" in deck
    # the step sits around the second rise of clk_s (0.28 ns at the source, 300 ps of delay);
    # iref is compared 50 ps before each of the two rises
    assert "let t1 = 1.580000e-09 + mid - 10e-12" in deck
    assert "meas tran a_iref0 find v(iref) at=5.300000e-10" in deck
    assert "meas tran a_iref1 find v(iref) at=1.530000e-09" in deck
    assert "let const.iref_moved[ib] = a_iref1 - a_iref0" in deck


def test_aperture_nodes_from_the_operating_point():
    log = "\n".join(["iref = 7.497e-01", "vdd = 1.8", "ca = 0", "sp = 8.98e-01", "ncm = 0.9",
                     "t5_src = 1.8", "inp = 0.898", "vdd#branch = -1e-04", "clk_s = 1e-07", "clk_sb = 1.8",
                     "q = 1.8", "trp = 1.7", "trn = 1.7", "xtd.sn0 = 0.514"])
    assert blocks.aperture_nodes(log) == ["iref", "clk_s", "clk_sb", "q", "trp", "trn", "xtd.sn0"]
    with pytest.raises(BlockError, match="lists no trn"):
        blocks.aperture_nodes(log.replace("trn = 1.7", ""))
    with pytest.raises(BlockError, match="no node voltage"):
        blocks.aperture_nodes(log.replace("xtd.sn0 = 0.514", "xtd.sn0 = nan?"))


def test_iref_held_near_its_settled_value():
    blocks.iref_held([1.9e-3, -1.9e-3, 0.0])
    for moved in ([0.0, 2.5e-3], [2.5e-3, 0.0], [0.0, -2.5e-3], [-13e-3] * 12):
        with pytest.raises(BlockError, match="started unsettled"):
            blocks.iref_held(moved)
    with pytest.raises(BlockError):
        blocks.iref_held([])
    with pytest.raises(BlockError):
        blocks.iref_held([0.0, float("nan")])


def fake_runs(monkeypatch, moved, state=(300e-12, 0.811, 1.8, 1.8, 1.8, 1.7, 1.7)):
    offset = np.array([50, -100, 0, 40, 45, 42]) * 1e-12
    runs = {"offset": offset, "first": np.zeros(6), "flipped": np.array([0, 1, 1, 1, 0, 1]) * VDD,
            "iref_moved": np.full(6, moved)}
    decks = {}

    def names(deck, workdir, name, saved):
        (workdir / "aperture_names.log").write_text("\n".join(
            f"{n} = 1" for n in ("iref", "clk_s", "clk_sb", "q", "trp", "trn")))

    def table(deck, workdir, name, vectors):
        decks[name] = deck
        if name == "aperture_settle":
            assert vectors == ["state"]
            return {"state": np.array(state)}
        assert set(vectors) == set(runs)
        return runs

    monkeypatch.setattr(blocks.sim, "run_deck", names)
    monkeypatch.setattr(blocks, "run_table", table)
    return decks


def cells_netlist(tmp_path, cells):
    net = tmp_path / "cells.spice"
    net.write_text("".join(f".subckt {c} a b\nR1 a b 1\n.ends {c}\n" for c in cells))
    return net


def test_aperture_from_the_settled_state(tmp_path, monkeypatch):
    decks = fake_runs(monkeypatch, 1e-3)
    net = cells_netlist(tmp_path, blocks.APERTURE_CELLS)
    assert blocks.aperture(tmp_path / "h.spice", net, tmp_path, VDD, 0.0) == pytest.approx(43.5)
    assert ".ic v(iref)=0.811 v(clk_s)=1.8" in decks["aperture"]


def test_aperture_fails_when_iref_left_its_settled_value(tmp_path, monkeypatch):
    fake_runs(monkeypatch, -13e-3)
    net = cells_netlist(tmp_path, blocks.APERTURE_CELLS)
    with pytest.raises(BlockError, match="iref moved 13.00 mV"):
        blocks.aperture(tmp_path / "h.spice", net, tmp_path, VDD, 0.0)


def test_aperture_fails_on_a_short_settled_state(tmp_path, monkeypatch):
    fake_runs(monkeypatch, 0.0, state=(300e-12,))
    net = cells_netlist(tmp_path, blocks.APERTURE_CELLS)
    with pytest.raises(BlockError, match="settling run wrote 1 values for 7"):
        blocks.aperture(tmp_path / "h.spice", net, tmp_path, VDD, 0.0)


def test_aperture_without_dffr_fails(tmp_path):
    net = tmp_path / "cells.spice"
    cells = ("slicer", "trim_dac", "rx_clkbuf")
    net.write_text("".join(f".subckt {c} a b\nR1 a b 1\n.ends {c}\n" for c in cells))
    with pytest.raises(BlockError, match="lacks dffr"):
        blocks.aperture(tmp_path / "h.spice", net, tmp_path, VDD, 0.0)
    assert not (tmp_path / "aperture.sp").exists()


def test_aperture_without_rx_clkbuf_fails(tmp_path):
    net = tmp_path / "cells.spice"
    cells = ("slicer", "trim_dac", "dffr")
    net.write_text("".join(f".subckt {c} a b\nR1 a b 1\n.ends {c}\n" for c in cells))
    with pytest.raises(BlockError, match="lacks rx_clkbuf"):
        blocks.aperture(tmp_path / "h.spice", net, tmp_path, VDD, 0.0)
    assert not (tmp_path / "aperture.sp").exists()


# --- clock path -------------------------------------------------------------------------------

def test_ser8_latency_mean_of_both_launches():
    t = np.arange(0, 20e-9, 1e-12)
    ck1 = square(t, 1e-9, 0.2e-9, 0.5e-9)
    # q launched 170 ps after each rising ck1 edge and 210 ps after each falling one
    q = square(t, 1e-9, 0.37e-9, 0.54e-9)
    assert blocks.ser8_latency(t, ck1, q, VDD, 5e-9) == pytest.approx(190e-12, abs=1e-12)
    q = square(t, 1e-9, 0.41e-9, 0.46e-9)
    assert blocks.ser8_latency(t, ck1, q, VDD, 5e-9) == pytest.approx(190e-12, abs=1e-12)


def test_ser8_latency_without_alternating_bits_fails():
    t = np.arange(0, 20e-9, 1e-12)
    ck1 = square(t, 1e-9, 0.2e-9, 0.5e-9)
    with pytest.raises(BlockError):
        blocks.ser8_latency(t, ck1, np.zeros_like(t), VDD, 5e-9)
    late = square(t, 1e-9, 0.2e-9 + 0.49e-9, 0.5e-9)    # launch or a whole UI late: unclear
    with pytest.raises(BlockError):
        blocks.ser8_latency(t, ck1, late, VDD, 5e-9)


def test_high_time():
    t = np.arange(0, 10e-9, 1e-12)
    assert blocks.high_time(t, square(t, 1e-9, 0.1e-9, 0.52e-9), VDD, 2e-9, 8e-9) == \
        pytest.approx(520e-12, abs=1e-12)
    with pytest.raises(BlockError):
        blocks.high_time(t, np.zeros_like(t), VDD, 2e-9, 8e-9)


def test_path_latency_pairs_edges_by_count():
    t = np.arange(0, 12e-9, 1e-12)
    a = square(t, 1e-9, 0.2e-9, 0.5e-9)
    b = square(t, 1e-9, 0.2e-9 + 2.3e-9, 0.49e-9)       # 2.3 ns, more than two periods
    d, first = blocks.path_latency(t, a, b, VDD, "rise", 4e-9)
    assert np.allclose(d, 2.3e-9, atol=1e-12)
    assert first == 2
    d, _ = blocks.path_latency(t, a, b, VDD, "fall", 4e-9)
    assert np.allclose(d, 2.29e-9, atol=1e-12)


def test_path_latency_bad_clocks_fail():
    t = np.arange(0, 12e-9, 1e-12)
    a = square(t, 1e-9, 0.2e-9, 0.5e-9)
    b = square(t, 1e-9, 2.5e-9, 0.5e-9)
    with pytest.raises(BlockError):
        blocks.path_latency(t, a, VDD - b, VDD, "rise", 4e-9)       # starts high
    lost = np.where((t > 6e-9) & (t < 7e-9), 0.0, b)                 # a pulse swallowed
    with pytest.raises(BlockError):
        blocks.path_latency(t, a, lost, VDD, "rise", 4e-9)
    with pytest.raises(BlockError):
        blocks.path_latency(t, a, b, VDD, "rise", 10.5e-9)           # too few edges


def test_path_latency_through_an_inverting_path():
    t = np.arange(0, 12e-9, 1e-12)
    a = square(t, 1e-9, 0.2e-9, 0.5e-9)
    b = VDD - square(t, 1e-9, 2.5e-9, 0.52e-9)          # falls 2.3 ns after a rises
    d, _ = blocks.path_latency(t, a, b, VDD, "fall", 4e-9, inverting=True)
    assert np.allclose(d, 2.32e-9, atol=1e-12)          # rises 2.32 ns after a falls
    d, _ = blocks.path_latency(t, a, b, VDD, "rise", 4e-9, inverting=True)
    assert np.allclose(d, 2.3e-9, atol=1e-12)
    with pytest.raises(BlockError, match="wrong levels"):
        blocks.path_latency(t, a, VDD - b, VDD, "fall", 4e-9, inverting=True)
    with pytest.raises(BlockError, match="wrong levels"):
        blocks.path_latency(t, a, b, VDD, "fall", 4e-9)


def clock_path_waves(skew):
    """ck1, cka 300 ps later, clk_s 1.8 ns after cka but falling 30 ps late, and clk_sb
    falling as clk_s rises and rising SKEW after 1.8 ns from cka's fall."""
    t = np.arange(0, 8e-9, 1e-12)
    return t, {"v(ck1)": square(t, 1e-9, 0.2e-9, 0.5e-9),
               "v(cka)": square(t, 1e-9, 0.5e-9, 0.5e-9),
               "v(clk_s)": square(t, 1e-9, 2.3e-9, 0.53e-9),
               "v(clk_sb)": VDD - square(t, 1e-9, 2.3e-9, 0.5e-9 + skew)}


FRONT = {"rise": 300e-12, "fall": 300e-12}


@pytest.mark.parametrize("skew", [15e-12, -15e-12])
def test_odd_latency_from_clk_sb_rising_edge(skew):
    t, waves = clock_path_waves(skew)
    lat = blocks.slicer_latencies(t, waves, VDD, VDD, FRONT)
    assert lat["e"] == pytest.approx(2.1e-9, abs=1e-12)
    # ck1 falls at 0.7 ns, cka at 1.0 ns, clk_sb rises at 2.8 ns + skew (clk_s falls at 2.83 ns)
    assert lat["o"] == pytest.approx(2.1e-9 + skew, abs=1e-12)


def test_odd_latency_moves_by_the_skew_in_both_orders():
    late = blocks.slicer_latencies(*clock_path_waves(15e-12), VDD, VDD, FRONT)
    early = blocks.slicer_latencies(*clock_path_waves(-15e-12), VDD, VDD, FRONT)
    assert late["o"] - early["o"] == pytest.approx(30e-12, abs=1e-12)
    assert late["e"] == pytest.approx(early["e"], abs=1e-15)


def ramped(t, period, delay, high, edge, level):
    """A clock whose edges, edge long, cross level/2 at delay + k*period (rise) and high later."""
    times, values = [0.0], [0.0]
    for k in range(int(t[-1] / period) + 1):
        rise = delay + k * period
        times += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        values += [0.0, level, level, 0.0]
    return np.interp(t, times, values)


@pytest.mark.parametrize("vdd, vdd_tx", [(1.71, 1.89), (1.89, 1.71)])
def test_ck1_is_read_at_half_the_transmitting_dies_supply(vdd, vdd_tx):
    # ck1 swings to vdd_tx with 100 ps edges; read at vdd/2 it would cross 4.8 ps away
    t = np.arange(0, 8e-9, 1e-12)
    waves = {"v(ck1)": ramped(t, 1e-9, 0.2e-9, 0.5e-9, 100e-12, vdd_tx),
             "v(cka)": square(t, 1e-9, 0.5e-9, 0.5e-9, vdd),
             "v(clk_s)": square(t, 1e-9, 2.3e-9, 0.53e-9, vdd),
             "v(clk_sb)": vdd - square(t, 1e-9, 2.3e-9, 0.5e-9, vdd)}
    lat = blocks.slicer_latencies(t, waves, vdd, vdd_tx, FRONT)
    assert lat["e"] == pytest.approx(2.1e-9, abs=0.5e-12)
    assert lat["o"] == pytest.approx(2.1e-9, abs=0.5e-12)


def test_clock_path_without_clk_sb_fails():
    t, waves = clock_path_waves(0.0)
    del waves["v(clk_sb)"]
    with pytest.raises(BlockError, match="clk_sb.*not saved"):
        blocks.slicer_latencies(t, waves, VDD, VDD, FRONT)


def test_clock_path_with_clk_sb_in_phase_fails():
    t, waves = clock_path_waves(0.0)
    waves["v(clk_sb)"] = waves["v(clk_s)"]
    with pytest.raises(BlockError, match="wrong levels"):
        blocks.slicer_latencies(t, waves, VDD, VDD, FRONT)


def test_settled_state_extrapolates_decaying_nodes_only():
    tau = 19e-9
    t = np.array([16e-9, 20e-9, 24e-9])
    slow = 0.9 - 0.05 * np.exp(-t / tau)              # the loop filter, still moving
    rising = 0.3 + 0.02 * np.exp(-t / tau)
    steady = np.full(3, 1.8)
    noisy = np.array([0.5, 0.50001, 0.49999])         # below the change threshold
    ramp = np.array([0.1, 0.2, 0.3])                  # not settling: kept as it ends
    nodes = np.array([slow, rising, steady, noisy, ramp]).T
    final, moved = blocks.settled_state(nodes[0], nodes[1], nodes[2])
    assert moved == 2
    assert final[0] == pytest.approx(0.9, abs=1e-9)
    assert final[1] == pytest.approx(0.3, abs=1e-9)
    assert list(final[2:]) == pytest.approx([1.8, 0.49999, 0.3])


def test_settled_state_garbled_fails():
    with pytest.raises(BlockError):
        blocks.settled_state([1.0, 2.0], [1.0], [1.0, 2.0])
    with pytest.raises(BlockError):
        blocks.settled_state([1.0], [np.nan], [1.0])


def test_node_names_and_channel_nodes():
    log = "\n".join([
        "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
        "ck1 = 1.5e-07", "vdd = 1.8", "ck_src = 0", "la0 = 1.8",
        "xca.ckf = 8.8e-01", "vdd#branch = -1e-3", "xchc.p_1 = 0.8", "xchc.p_0r = 0.81",
        "@m.x1[id] = 1e-6",
    ])
    text = ".subckt chan1_5mm p_in n_in p_out n_out gnd\nRp_0 p_in p_0r 20\nLp_0 p_0r p_1 1n\n" \
           "Cp_1 p_1 gnd 10f\n.ends chan1_5mm\n"
    caps = blocks.channel_nodes(text, "chan1_5mm")
    assert caps == {"p_1", "gnd"}
    assert blocks.node_names(log, "xchc", caps) == ["ck1", "xca.ckf", "xchc.p_1"]
    with pytest.raises(BlockError):
        blocks.channel_nodes(text, "chan2_5mm")
    with pytest.raises(BlockError):
        blocks.channel_nodes(text.replace("Cp_1", "Rp_1"), "chan1_5mm")


def test_receive_state_leaves_out_the_front_end():
    log = "\n".join([
        "Note: Transient op finished successfully", "cka = 1.86", "clk_s = 1.8", "clk_sb = 1e-05",
        "qe = 1.8", "xse.sn = 2.8e-04", "xso.rn = 1.8", "w0 = 0.0", "vdd = 1.8", "dl0_src = 0",
        "vcka#branch = 0", "@m.x1[id] = 1e-6",
    ])
    state = blocks.receive_state(log, {"cka": 1.864, "ckab": 0.006})
    assert state == {"clk_s": 1.8, "clk_sb": 1e-05, "qe": 1.8, "xse.sn": 2.8e-04,
                     "xso.rn": 1.8, "w0": 0.0}


def test_receive_state_missing_or_garbled_fails():
    good = ["clk_s = 1.8", "clk_sb = 0", "qe = 1.8", "xse.sn = 0", "xso.rn = 1.8", "w0 = 0"]
    with pytest.raises(BlockError):
        blocks.receive_state("\n".join(good[1:]), {})
    with pytest.raises(BlockError):
        blocks.receive_state("\n".join(good + ["xse.rn = nine"]), {})
    with pytest.raises(BlockError):
        blocks.receive_state("", {})


# --- pulse ------------------------------------------------------------------------------------

def pulse_waves(tau=1.2e-9, amp=0.2, xtalk=0.004):
    """Driver inputs stepping at 1 ns and 18 ns; the victim settles as one pole, the aggressor
    adds a decaying bump."""
    t = np.arange(0, 35e-9, 1e-12)
    vin = np.clip((t - 1e-9) / 30e-12, 0, 1) * VDD
    ain = np.clip((t - 18e-9) / 30e-12, 0, 1) * VDD
    tv, ta = 1e-9 + 15e-12, 18e-9 + 15e-12
    s = -0.1 + np.where(t > tv, amp * (1 - np.exp(-(t - tv) / tau)), 0.0)
    s = s + np.where(t > ta, xtalk * (t - ta) / 100e-12 * np.exp(-(t - ta) / 100e-12), 0.0)
    return t, vin, ain, s


def test_pulse_of_one_pole_victim_and_aggressor_bump():
    t, vin, ain, s = pulse_waves()
    snap, info = blocks.pulse_from_waves(t, vin, ain, s, VDD, 1e-9, 18e-9)
    assert info["swing_mvppd"] == pytest.approx(200, rel=1e-3)
    assert info["tau_ps"] == pytest.approx(1200, rel=1e-3) and not info["tau_bound"]
    assert snap["t_pad_ps"] == pytest.approx(1200 * np.log(2), abs=1)
    p = np.array(snap["p_mv"])
    assert len(p) == blocks.N_PULSE and snap["dt_ps"] == 2.0
    assert p[250] == pytest.approx(100 * (1 - np.exp(-500 / 1200)), rel=1e-3)
    x = np.array(snap["x_mv"])
    assert x.max() == pytest.approx(0.5 * 4 / np.e, rel=2e-2)
    assert np.argmax(x) * 2 == pytest.approx(100, abs=4)


def test_pulse_settled_before_the_fit_window():
    t, vin, ain, s = pulse_waves(tau=0.25e-9, amp=0.12)
    s = s + 20e-6 * np.sin(t / 370e-12)
    snap, info = blocks.pulse_from_waves(t, vin, ain, s, VDD, 1e-9, 18e-9)
    assert info["swing_mvppd"] == pytest.approx(120, rel=1e-3)
    assert info["tau_ps"] == pytest.approx(5000 / np.log(1 / blocks.SETTLED), rel=1e-6)
    assert info["tau_bound"]
    assert snap["t_pad_ps"] == pytest.approx(250 * np.log(2), abs=1)
    p = np.array(snap["p_mv"])
    assert p[250] == pytest.approx(60 * (1 - np.exp(-500 / 250)), rel=1e-3)


def test_pulse_unsettled_or_garbled_fails():
    t, vin, ain, s = pulse_waves(tau=2.5e-9)
    with pytest.raises(BlockError):
        blocks.pulse_from_waves(t, vin, ain, s, VDD, 1e-9, 18e-9)   # aggressor too early
    t, vin, ain, s = pulse_waves(tau=0.25e-9)
    with pytest.raises((BlockError, MeasureError)):                  # ringing, not settled
        blocks.pulse_from_waves(t, vin, ain, s + 2e-3 * np.cos(t / 0.5e-9), VDD, 1e-9, 18e-9)
    t, vin, ain, s = pulse_waves()
    with pytest.raises(BlockError):
        blocks.pulse_from_waves(t, np.zeros_like(t), ain, s, VDD, 1e-9, 18e-9)
    with pytest.raises(BlockError):
        blocks.pulse_from_waves(t, vin, ain, -s, VDD, 1e-9, 18e-9)


# --- entry points -----------------------------------------------------------------------------

def test_measure_all_needs_a_corner(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(BlockError):
        blocks.measure_all(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, 1.8)


def test_main_outside_signoff_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main(["--out", str(tmp_path / "s.json")]) == 2
    assert not (tmp_path / "s.json").exists()
