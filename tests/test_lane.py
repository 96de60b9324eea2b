"""Tests of the lane bench's own code: the netlist check, the stimulus and its measurements."""

import pathlib

import numpy as np
import pytest

from boathook import lane, prbs
from boathook.measure import MeasureError

CLEAN = """* two cells
.subckt inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN y a vss vss
+ sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Cw_y y vss 1f
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends buf
"""


def test_clean_netlist_passes():
    lane.check_netlist(CLEAN, ["inv", "buf"])


@pytest.mark.parametrize("line", ["Bx y 0 v=v(a)", "E1 y 0 a 0 10", "G1 y 0 a 0 1m",
                                  "F1 y 0 vx 1", "H1 y 0 vx 1k", "a1 [a] [y] gate",
                                  "S1 y 0 a 0 sw", "W1 y 0 vx sw"])
def test_behavioural_element_fails(line):
    bad = CLEAN.replace("Cw_y y vss 1f", line)
    with pytest.raises(lane.LaneError, match="behavioural element in inv"):
        lane.check_netlist(bad, ["inv", "buf"])


def test_behavioural_element_in_second_cell_fails():
    bad = CLEAN.replace("x2 m y vdd vss inv", "x2 m y vdd vss inv\nE2 y 0 m 0 1")
    with pytest.raises(lane.LaneError, match="in buf"):
        lane.check_netlist(bad, ["inv", "buf"])


def test_missing_cell_fails():
    with pytest.raises(lane.LaneError, match="missing.*slicer"):
        lane.check_netlist(CLEAN, ["inv", "buf", "slicer"])


def test_stimulus_holds_preamble_and_whole_prbs_periods():
    s = lane.stimulus()
    bits = s.bits
    e1, e0 = s.run_ends
    assert bits[e1 - lane.N_RUN + 1:e1 + 1] == [1] * lane.N_RUN
    assert bits[e1 + 1] == 0 and bits[e1 - lane.N_RUN] == 0
    assert bits[e0 - lane.N_RUN + 1:e0 + 1] == [0] * lane.N_RUN
    assert e0 == e1 + lane.N_RUN and bits[e0 + 1] == 1
    assert s.n_prbs % 127 == 0 and s.n_prbs >= 127
    assert bits[s.first_prbs_bit:s.first_prbs_bit + s.n_prbs] == prbs.prbs7(s.n_prbs)
    assert all(len(w) == 8 for w in s.words)


def test_word_changes_sit_half_a_word_from_ck250():
    t = lane.word_change_times(3)
    assert np.allclose(np.diff(t), lane.TWORD)
    # ck250 starts at the first bench clock edge after rst_n: 4.5 ns; changes at 6.5 ns, 10.5 ns
    assert t[0] == pytest.approx(6.5e-9)


def _nrz(bits, ui, t0, tr, dt=5e-12, lo=0.0, hi=1.8):
    t = np.arange(0, t0 + (len(bits) + 2) * ui, dt)
    v = np.full_like(t, lo if bits[0] == 0 else hi)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            te = t0 + k * ui
            ramp = np.clip((t - te) / tr, 0, 1)
            a, b = (lo, hi) if bits[k] else (hi, lo)
            v = np.where(t >= te, a + (b - a) * ramp, v)
    return t, v


def test_run_ends_found_on_ser8_output():
    s = lane.stimulus()
    t0 = 20e-9
    t, q = _nrz(s.bits, lane.UI, t0, 40e-12)
    e1, e0 = lane.run_ends(t, q, 1.8, 0.0)
    # the run of ones ends where bit e1 + 1 (the first zero) starts, and so on
    assert e1 == pytest.approx(t0 + (s.run_ends[0] + 1) * lane.UI + 20e-12, abs=3e-12)
    assert e0 == pytest.approx(t0 + (s.run_ends[1] + 1) * lane.UI + 20e-12, abs=3e-12)


def test_run_ends_refuses_a_short_run():
    bits = [1, 0] * 8 + [1] * 20 + [0] * 32 + [1, 0] * 8
    t, q = _nrz(bits, lane.UI, 5e-9, 40e-12)
    with pytest.raises(lane.LaneError, match="lasts"):
        lane.run_ends(t, q, 1.8, 0.0)


def test_received_bits_read_words_in_order_at_rising_edges():
    # two words, w0..w7 = 1,0,0,0,0,0,0,1 then 0,1,1,1,1,1,1,0; w changes on the falling edge
    tw = 4e-9
    t = np.arange(0, 12e-9, 5e-12)
    clk = np.where(np.mod(t, tw) < tw / 2, 0.0, 1.8)       # rises at 2 ns, 6 ns, 10 ns
    word_a = [1, 0, 0, 0, 0, 0, 0, 1]
    word_b = [1 - b for b in word_a]
    cur = np.where(t < 4e-9, 0, np.where(t < 8e-9, 1, 2))  # falling edges at 4 ns and 8 ns
    table = [word_a, word_b, word_a]
    words = [np.array([1.8 * table[c][i] for c in cur]) for i in range(8)]
    bits, edges = lane.received_bits(t, words, clk, 1.8, 1e-9)
    assert len(edges) == 3
    assert bits == word_a + word_b + word_a


def test_received_bits_dead_clock_fails():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(lane.LaneError, match="no edges"):
        lane.received_bits(t, [np.zeros(100)] * 8, np.zeros(100), 1.8, 0.0)


def test_word_timing_margin_known():
    t = np.arange(0, 20e-9, 5e-12)
    ck250 = np.where(np.mod(t - 0.5e-9, 4e-9) < 2e-9, 1.8, 0.0)   # rises at 0.5, 4.5, 8.5 ns
    m = lane.check_word_timing(t, ck250, 1.8, [6.0e-9, 10.5e-9])
    assert m == pytest.approx(1.5e-9, abs=10e-12)
    m2 = lane.check_word_timing(t, ck250, 1.8, [10.5e-9, 6.0e-9])
    assert m2 == pytest.approx(m)


def test_word_timing_with_a_stopped_ck250_fails():
    t = np.arange(0, 20e-9, 5e-12)
    ck250 = np.where((t > 0.5e-9) & (t < 2.5e-9) | (t > 4.5e-9) & (t < 5e-9), 1.8, 0.0)
    with pytest.raises(lane.LaneError, match="tx_div stopped"):
        lane.check_word_timing(t, ck250, 1.8, [6.0e-9, 10.5e-9])


def test_lane_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    assert lane.main([]) == 2


def test_lane_fails_on_behavioural_netlist(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    text = "".join(f".subckt {c} a y vdd vss\nE1 y 0 a 0 1\n.ends {c}\n" for c in lane.CELLS)
    net.write_text(text)
    hdr = tmp_path / "header.spice"
    hdr.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(hdr))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(net))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert lane.main([]) == 1
    assert not (tmp_path / "lane.sp").exists()


def test_lane_fails_on_missing_waveform(tmp_path):
    with pytest.raises(MeasureError):
        from boathook import measure
        measure.read_wrdata(tmp_path / "lane.txt", lane.SAVED)


# training point

HEADER = "* tt\n.lib x tt\n.option seed=1\n.temp 125\n.param vdd=1.71\n.param other=3\n"


def test_header_moves_to_the_corner_point():
    text = lane.header_at(HEADER, 1.8, 25)
    assert ".temp 25\n" in text and ".param vdd=1.8\n" in text
    assert ".temp 125" not in text and "vdd=1.71" not in text
    assert ".param other=3" in text


@pytest.mark.parametrize("bad", [HEADER.replace(".temp 125\n", ""),
                                 HEADER.replace(".param vdd=1.71\n", ""),
                                 HEADER + ".temp 27\n"])
def test_header_without_one_point_fails(bad):
    with pytest.raises(lane.LaneError, match="not one of each"):
        lane.header_at(bad, 1.8, 25)


def test_locked_point_reads_the_corner_table(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\ntemp = 25\n'
                      '[[corner]]\nname = "ss"\nvdd = 1.71\ntemp = 125\n')
    assert lane.locked_point("ss", limits) == (1.71, 125.0)
    assert lane.locked_point("tt", limits) == (1.8, 25.0)
    with pytest.raises(lane.LaneError, match="nokit"):
        lane.locked_point("nokit", limits)
    limits.write_text("[[corner]\nname = ")
    with pytest.raises(lane.LaneError, match="can't be read"):
        lane.locked_point("tt", limits)


def test_the_project_corner_table_holds_the_three_corners():
    assert lane.locked_point("tt") == (1.8, 25.0)
    assert lane.locked_point("ss") == (1.71, 125.0)
    assert lane.locked_point("ff") == (1.89, -40.0)


# launch instants for the model's superposition

def digital(bits, t_first, t, edge=30e-12, vdd=1.8):
    v = np.zeros_like(t)
    for k, b in enumerate(bits):
        v = np.where(t >= t_first + k * lane.UI, vdd * b, v)
    # finite edges: a moving average over the edge time
    n = max(1, int(round(edge / (t[1] - t[0]))))
    return np.convolve(v, np.ones(n) / n, mode="same")


def test_launch_instant_finds_the_first_bit():
    t = np.arange(0, 120e-9, 2e-12)
    bits = prbs.prbs7(127)
    t0 = 10e-9
    q = digital([0] * 5 + bits + bits, t0 - 5 * lane.UI + 3 * lane.UI + 137e-12, t)
    got = lane.launch_instant(t, q, 1.8, t0, bits)
    assert got == pytest.approx(t0 + 3 * lane.UI + 137e-12, abs=4e-12)


def test_launch_instant_on_a_flat_output_fails():
    t = np.arange(0, 120e-9, 2e-12)
    with pytest.raises(lane.LaneError, match="no clean eye"):
        lane.launch_instant(t, np.zeros_like(t), 1.8, 10e-9, prbs.prbs7(127))


def test_aggressor_alignment_picks_the_bits_after_the_launch():
    t_stop = 100e-9
    bits, times = lane.aggressor(t_stop)
    t = np.arange(0, t_stop, 2e-12)
    ag = digital(bits, times[0] + 20e-12, t)             # 20 ps after the sources' edges
    launch = times[40] + 333e-12
    got, shift = lane.aggressor_alignment(t, ag, 1.8, t_stop, launch, 127)
    assert got == bits[41:41 + 127]
    assert shift == pytest.approx(lane.UI - 333e-12 + 20e-12, abs=4e-12)
    with pytest.raises(lane.LaneError, match="do not cover"):
        lane.aggressor_alignment(t, ag, 1.8, t_stop, times[-20], 127)


# supply branches and the energy split

SPICE = pathlib.Path(__file__).resolve().parent.parent / "spice"
AGGRESSOR = {"xdrva", "xpad_tap", "xpad_tan", "xpad_rap", "xpad_ran", "xterma"}
CHANNELS = {"chan2_5mm", "chan1_5mm"}


def supply_pins() -> dict[str, int]:
    """Each cell's position of its vdd pin, from the subcircuits in spice/."""
    pins = {}
    for path in SPICE.glob("*.sp"):
        for line in path.read_text().splitlines():
            if line.lower().startswith(".subckt"):
                name, *ports = line.split()[1:]
                ports = [p for p in ports if "=" not in p]
                if "vdd" in ports:
                    pins[name.lower()] = ports.index("vdd")
    return pins


def built_deck():
    return lane.build_deck("header.spice", "cells.spice", lane.stimulus(), 100e-9, 32, 32, 61)


def test_every_block_is_on_exactly_one_measured_branch():
    lines = [ln.split() for ln in built_deck().splitlines() if ln and not ln.startswith("*")]
    ammeters = {}
    for f in lines:
        if f[0].lower().startswith("vm_"):
            assert f[2:] == ["vdd", "0"], f
            assert f[1] not in ammeters.values(), f
            ammeters[f[0].lower()] = f[1]
    assert sorted(ammeters) == sorted(f"vm_{g}" for g in lane.SUPPLY_GROUPS)

    # nothing else touches vdd or a group's node but an instance's vdd pin
    pins = supply_pins()
    on_branch: dict[str, list[str]] = {}
    for f in lines:
        if f[0].startswith("."):
            continue
        name, cell, nets = f[0].lower(), f[-1].lower(), f[1:-1]
        if name.startswith("x") and cell in CHANNELS:
            assert not set(nets) & ({"vdd"} | set(ammeters.values())), f
        elif name.startswith("x"):
            supply = nets[pins[cell]]
            if name in AGGRESSOR:
                assert supply == "vdda", f
            else:
                assert supply in ammeters.values(), f
                on_branch.setdefault(supply, []).append(name)
            others = nets[:pins[cell]] + nets[pins[cell] + 1:]
            assert not set(others) & ({"vdd"} | set(ammeters.values())), f
        elif name not in ammeters and name != "vdd":
            assert not set(f[1:3]) & ({"vdd"} | set(ammeters.values())), f
    assert sorted(on_branch) == sorted(ammeters.values())
    assert on_branch["vdd_tx_clock"] == ["xtxclk", "xdiv"]
    assert on_branch["vdd_tx_data"] == ["xdrv", "xpad_txp", "xpad_txn"]
    assert on_branch["vdd_tx_forward"] == ["xdrvc", "xpad_tcp", "xpad_tcn"]
    assert on_branch["vdd_slicers"] == ["xse", "xso"]
    assert len(on_branch["vdd_rx_term"]) == 6
    instances = [f for f in lines if f[0].lower().startswith("x") and f[-1] not in CHANNELS]
    assert sum(len(v) for v in on_branch.values()) == len(instances) - len(AGGRESSOR) == 23


def test_ammeters_follow_the_blocks():
    names = [ln.split()[0].lower() for ln in built_deck().splitlines() if ln and ln[0] != "*"]
    last_block = max(k for k, n in enumerate(names) if n.startswith("x"))
    first_ammeter = min(k for k, n in enumerate(names) if n.startswith("vm_"))
    assert first_ammeter > last_block


def test_every_branch_current_is_saved():
    deck = built_deck()
    for g in lane.SUPPLY_GROUPS:
        assert f"i(vm_{g})" in lane.SAVED
        assert f"i(vm_{g})" in deck.split(".save", 1)[1].splitlines()[0]


def split_data(scale=None):
    """Constant supply currents: group k draws (k + 1) mA, the whole their sum (ngspice's sign)."""
    t = np.linspace(0, 100e-9, 1001)
    data = {"time": t}
    for k, g in enumerate(lane.SUPPLY_GROUPS):
        data[f"i(vm_{g})"] = np.full_like(t, -(k + 1) * 1e-3)
    data["i(vdd)"] = sum(data[f"i(vm_{g})"] for g in lane.SUPPLY_GROUPS)
    return data


def test_energy_split_known_answer():
    data = split_data()
    # 1 mA at 1.8 V over 50 ns for 100 bits: 0.9 pJ/b
    fig = lane.energy_split(data["time"], data, 1.8, 20e-9, 70e-9, 100)
    for k, g in enumerate(lane.SUPPLY_GROUPS):
        assert fig[f"energy_{g}_pj_per_bit"] == pytest.approx(0.9 * (k + 1), rel=1e-6)
    n = len(lane.SUPPLY_GROUPS)
    assert fig["energy_pj_per_bit"] == pytest.approx(0.9 * n * (n + 1) / 2, rel=1e-6)
    assert fig["energy_split_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_energy_split_keeps_each_group_its_own():
    data = split_data()
    first, last = lane.SUPPLY_GROUPS[0], lane.SUPPLY_GROUPS[-1]
    data[f"i(vm_{first})"], data[f"i(vm_{last})"] = data[f"i(vm_{last})"], data[f"i(vm_{first})"]
    fig = lane.energy_split(data["time"], data, 1.8, 20e-9, 70e-9, 100)
    assert fig[f"energy_{first}_pj_per_bit"] == pytest.approx(0.9 * len(lane.SUPPLY_GROUPS))
    assert fig[f"energy_{last}_pj_per_bit"] == pytest.approx(0.9)


@pytest.mark.parametrize("change", ["double", "drop", "sign"])
def test_energy_split_that_misses_the_whole_fails(change):
    data = split_data()
    g = lane.SUPPLY_GROUPS[3]
    if change == "double":
        data[f"i(vm_{g})"] = 2 * data[f"i(vm_{g})"]
    elif change == "drop":
        data[f"i(vm_{g})"] = np.zeros_like(data["time"])
    else:
        data[f"i(vm_{g})"] = -data[f"i(vm_{g})"]
    with pytest.raises(lane.LaneError, match="sum to"):
        lane.energy_split(data["time"], data, 1.8, 20e-9, 70e-9, 100)


def test_energy_split_just_inside_the_tolerance_passes():
    data = split_data()
    data["i(vdd)"] = data["i(vdd)"] * 1.004
    lane.energy_split(data["time"], data, 1.8, 20e-9, 70e-9, 100)
    data["i(vdd)"] = data["i(vdd)"] / 1.004 * 1.006
    with pytest.raises(lane.LaneError, match="sum to"):
        lane.energy_split(data["time"], data, 1.8, 20e-9, 70e-9, 100)


def test_energy_split_without_a_branch_fails():
    data = split_data()
    del data[f"i(vm_{lane.SUPPLY_GROUPS[5]})"]
    with pytest.raises(lane.LaneError, match="not saved"):
        lane.energy_split(data["time"], data, 1.8, 20e-9, 70e-9, 100)
