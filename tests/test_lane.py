"""Tests of the lane bench's own code: the netlist check, the stimulus and its measurements."""

import json
import pathlib
import re

import numpy as np
import pytest

from boathook import lane, measure, prbs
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


SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_VDD_TX", "SIGNOFF_CORNER")


def test_lane_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for k in SIGNOFF_NAMES:
        monkeypatch.delenv(k, raising=False)
    assert lane.main([]) == 2


def test_lane_without_the_transmit_supply_fails(monkeypatch, tmp_path, capsys):
    for k in SIGNOFF_NAMES:
        monkeypatch.setenv(k, "1.8" if k.startswith("SIGNOFF_VDD") else str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD_TX")
    assert lane.main([]) == 2
    assert "SIGNOFF_VDD_TX" in capsys.readouterr().err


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
    monkeypatch.setenv("SIGNOFF_VDD_TX", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert lane.main([]) == 1
    assert not (tmp_path / "lane.sp").exists()


def test_lane_fails_on_missing_waveform(tmp_path):
    with pytest.raises(MeasureError):
        from boathook import measure
        measure.read_wrdata(tmp_path / "lane.txt", lane.SAVED)


# training point

HEADER = ("* tt\n.lib x tt\n.option seed=1\n.temp 125\n.param vdd=1.71\n.param vdd_tx=1.89\n"
          ".param other=3\n")


def test_header_moves_to_the_corner_point():
    text = lane.header_at(HEADER, 1.8, 25)
    assert ".temp 25\n" in text and ".param vdd=1.8\n" in text
    assert ".temp 125" not in text and "vdd=1.71" not in text
    assert ".param other=3" in text and ".param vdd_tx=1.89\n" in text


def test_header_moves_both_supplies_apart():
    text = lane.header_at(HEADER, 1.89, -40, 1.71)
    assert ".param vdd=1.89\n" in text and ".param vdd_tx=1.71\n" in text
    assert ".temp -40\n" in text and "1.89\n.param vdd_tx=1.89" not in text
    assert lane.header_param(text, "vdd") == 1.89 and lane.header_param(text, "vdd_tx") == 1.71


@pytest.mark.parametrize("bad", [HEADER.replace(".param vdd_tx=1.89\n", ""),
                                 HEADER + ".param vdd_tx=1.8\n"])
def test_header_without_one_transmit_supply_fails(bad):
    with pytest.raises(lane.LaneError, match="vdd_tx lines, not one"):
        lane.header_at(bad, 1.8, 25, 1.8)
    with pytest.raises(lane.LaneError, match="vdd_tx lines, not one"):
        lane.header_param(bad, "vdd_tx")


def test_header_param_refuses_a_garbled_value():
    with pytest.raises(lane.LaneError, match="not a number"):
        lane.header_param(HEADER.replace("vdd_tx=1.89", "vdd_tx=high"), "vdd_tx")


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
    assert [lane.locked_vdd_tx(c) for c in ("tt", "ss", "ff")] == [1.8, 1.71, 1.89]


def test_locked_vdd_tx_reads_the_corner_params(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\ntemp = 25\nparams = {vdd_tx = 1.75}\n'
                      '[[corner]]\nname = "ss"\nvdd = 1.71\ntemp = 125\n')
    assert lane.locked_vdd_tx("tt", limits) == 1.75
    with pytest.raises(lane.LaneError, match="has no vdd_tx"):
        lane.locked_vdd_tx("ss", limits)
    with pytest.raises(lane.LaneError, match="nokit"):
        lane.locked_vdd_tx("nokit", limits)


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
AGGRESSOR = {"xdrva": "vdda_tx", "xpad_tap": "vdda_tx", "xpad_tan": "vdda_tx",
             "xpad_rap": "vdda", "xpad_ran": "vdda", "xterma": "vdda"}
SUPPLY_NETS = {"vdd", "vdd_tx"}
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
            group = f[0].lower()[3:]
            assert f[2:] == ["vdd_tx" if group in lane.TX_GROUPS else "vdd", "0"], f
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
            assert not set(nets) & (SUPPLY_NETS | set(ammeters.values())), f
        elif name.startswith("x"):
            supply = nets[pins[cell]]
            if name in AGGRESSOR:
                assert supply == AGGRESSOR[name], f
            else:
                assert supply in ammeters.values(), f
                on_branch.setdefault(supply, []).append(name)
            others = nets[:pins[cell]] + nets[pins[cell] + 1:]
            assert not set(others) & (SUPPLY_NETS | set(ammeters.values())), f
        elif name not in ammeters and name not in SUPPLY_NETS:
            assert not set(f[1:3]) & (SUPPLY_NETS | set(ammeters.values())), f
    assert sorted(on_branch) == sorted(ammeters.values())
    assert on_branch["vdd_tx_clock"] == ["xtxclk", "xdiv"]
    assert on_branch["vdd_tx_data"] == ["xdrv", "xpad_txp", "xpad_txn"]
    assert on_branch["vdd_tx_forward"] == ["xdrvc", "xpad_tcp", "xpad_tcn"]
    assert on_branch["vdd_slicers"] == ["xse", "xso"]
    assert len(on_branch["vdd_rx_term"]) == 6
    instances = [f for f in lines if f[0].lower().startswith("x") and f[-1] not in CHANNELS]
    assert sum(len(v) for v in on_branch.values()) == len(instances) - len(AGGRESSOR) == 23


def source_levels(deck: str) -> dict[str, set[str]]:
    """The parameters in braces that each source of the deck steps to."""
    levels = {}
    for line in deck.splitlines():
        f = line.split()
        if f and f[0][0] == "v":
            levels[f[0]] = set(re.findall(r"\{(\w+)", " ".join(f[3:])))
    return levels


def test_each_die_is_driven_at_its_own_supply():
    levels = source_levels(built_deck())
    transmit = (["vdd_tx", "vdda_tx", "vck", "vckb", "vrst_tx", "ven", "vag", "vagb"]
                + [f"vd{i}" for i in range(8)])
    receive = (["vdd", "vdda", "vddb", "vrst_rx"] + [f"vdl{i}" for i in range(7)]
               + [f"vt{side}{i}" for side in "eo" for i in range(6)])
    for name in transmit:
        assert levels[name] == {"vdd_tx"}, name
    for name in receive:
        assert levels[name] == {"vdd"}, name
    assert levels["vidle"] == set()
    assert sorted(transmit + receive + ["vidle"]) == sorted(
        n for n in levels if not n.startswith("vm_"))


def test_reset_reaches_each_die_from_its_own_source():
    lines = [ln.split() for ln in built_deck().splitlines()]
    div = next(f for f in lines if f and f[0] == "xdiv")
    des = next(f for f in lines if f and f[0] == "xdes")
    assert div[3] == "rst_n_tx" and des[5] == "rst_n_rx"
    assert ["rrst_tx", "rst_tx_src", "rst_n_tx", "1k"] in lines
    assert ["rrst_rx", "rst_rx_src", "rst_n_rx", "1k"] in lines


def test_ammeters_follow_the_blocks():
    names = [ln.split()[0].lower() for ln in built_deck().splitlines() if ln and ln[0] != "*"]
    last_block = max(k for k, n in enumerate(names) if n.startswith("x"))
    first_ammeter = min(k for k, n in enumerate(names) if n.startswith("vm_"))
    assert first_ammeter > last_block


def test_every_branch_current_is_saved():
    deck = built_deck()
    saves = deck.split(".save", 1)[1].splitlines()[0].split()
    for name in [f"i(vm_{g})" for g in lane.SUPPLY_GROUPS] + ["i(vdd)", "i(vdd_tx)"]:
        assert name in lane.SAVED and name in saves


LEVELS = {"vdd": 1.8, "vdd_tx": 1.8}


def split_data():
    """Constant supply currents: group k draws (k + 1) mA, each supply its groups' sum (ngspice's
    sign)."""
    t = np.linspace(0, 100e-9, 1001)
    data = {"time": t}
    for k, g in enumerate(lane.SUPPLY_GROUPS):
        data[f"i(vm_{g})"] = np.full_like(t, -(k + 1) * 1e-3)
    for supply, groups in lane.SUPPLIES:
        data[f"i({supply})"] = sum(data[f"i(vm_{g})"] for g in groups)
    return data


def test_energy_split_known_answer():
    data = split_data()
    # 1 mA at 1.8 V over 50 ns for 100 bits: 0.9 pJ/b
    fig = lane.energy_split(data["time"], data, LEVELS, 20e-9, 70e-9, 100)
    for k, g in enumerate(lane.SUPPLY_GROUPS):
        assert fig[f"energy_{g}_pj_per_bit"] == pytest.approx(0.9 * (k + 1), rel=1e-6)
    n = len(lane.SUPPLY_GROUPS)
    assert fig["energy_pj_per_bit"] == pytest.approx(0.9 * n * (n + 1) / 2, rel=1e-6)
    assert fig["energy_vdd_tx_pj_per_bit"] == pytest.approx(0.9 * (1 + 2 + 3 + 4), rel=1e-6)
    assert fig["energy_split_err_pct"] == pytest.approx(0.0, abs=1e-9)


def test_energy_split_takes_each_die_at_its_own_supply():
    data = split_data()
    fig = lane.energy_split(data["time"], data, {"vdd": 1.71, "vdd_tx": 1.89}, 20e-9, 70e-9, 100)
    tx = 0.5 * 1.89 * sum(range(1, 5))
    rx = 0.5 * 1.71 * sum(range(5, 12))
    assert fig["energy_tx_clock_pj_per_bit"] == pytest.approx(0.5 * 1.89, rel=1e-6)
    assert fig["energy_rx_term_pj_per_bit"] == pytest.approx(0.5 * 1.71 * 5, rel=1e-6)
    assert fig["energy_vdd_tx_pj_per_bit"] == pytest.approx(tx, rel=1e-6)
    assert fig["energy_vdd_pj_per_bit"] == pytest.approx(rx, rel=1e-6)
    assert fig["energy_pj_per_bit"] == pytest.approx(tx + rx, rel=1e-6)

    # the supplies swapped: each die's energy follows its own level
    swapped = lane.energy_split(data["time"], data, {"vdd": 1.89, "vdd_tx": 1.71}, 20e-9, 70e-9,
                                100)
    assert swapped["energy_vdd_tx_pj_per_bit"] == pytest.approx(tx * 1.71 / 1.89, rel=1e-6)
    assert swapped["energy_vdd_pj_per_bit"] == pytest.approx(rx * 1.89 / 1.71, rel=1e-6)


def test_energy_split_keeps_each_group_its_own():
    data = split_data()
    first, last = lane.RX_GROUPS[0], lane.RX_GROUPS[-1]
    data[f"i(vm_{first})"], data[f"i(vm_{last})"] = data[f"i(vm_{last})"], data[f"i(vm_{first})"]
    fig = lane.energy_split(data["time"], data, LEVELS, 20e-9, 70e-9, 100)
    assert fig[f"energy_{first}_pj_per_bit"] == pytest.approx(0.9 * len(lane.SUPPLY_GROUPS))
    assert fig[f"energy_{last}_pj_per_bit"] == pytest.approx(0.9 * (len(lane.TX_GROUPS) + 1))


def test_energy_split_with_a_group_on_the_other_die_fails():
    data = split_data()
    moved = lane.TX_GROUPS[1]
    data["i(vdd_tx)"] = data["i(vdd_tx)"] - data[f"i(vm_{moved})"]
    data["i(vdd)"] = data["i(vdd)"] + data[f"i(vm_{moved})"]
    with pytest.raises(lane.LaneError, match="groups on vdd.* sum to"):
        lane.energy_split(data["time"], data, LEVELS, 20e-9, 70e-9, 100)


@pytest.mark.parametrize("change", ["double", "drop", "sign"])
@pytest.mark.parametrize("group", [lane.TX_GROUPS[3], lane.RX_GROUPS[3]])
def test_energy_split_that_misses_the_whole_fails(change, group):
    data = split_data()
    if change == "double":
        data[f"i(vm_{group})"] = 2 * data[f"i(vm_{group})"]
    elif change == "drop":
        data[f"i(vm_{group})"] = np.zeros_like(data["time"])
    else:
        data[f"i(vm_{group})"] = -data[f"i(vm_{group})"]
    with pytest.raises(lane.LaneError, match=f"groups on {lane.supply_of(group)} sum to"):
        lane.energy_split(data["time"], data, LEVELS, 20e-9, 70e-9, 100)


@pytest.mark.parametrize("supply", ["vdd", "vdd_tx"])
def test_energy_split_just_inside_the_tolerance_passes(supply):
    data = split_data()
    data[f"i({supply})"] = data[f"i({supply})"] * 1.004
    lane.energy_split(data["time"], data, LEVELS, 20e-9, 70e-9, 100)
    data[f"i({supply})"] = data[f"i({supply})"] / 1.004 * 1.006
    with pytest.raises(lane.LaneError, match="sum to"):
        lane.energy_split(data["time"], data, LEVELS, 20e-9, 70e-9, 100)


@pytest.mark.parametrize("missing", [f"i(vm_{lane.SUPPLY_GROUPS[5]})", "i(vdd_tx)", "i(vdd)"])
def test_energy_split_without_a_branch_fails(missing):
    data = split_data()
    del data[missing]
    with pytest.raises(lane.LaneError, match="not saved"):
        lane.energy_split(data["time"], data, LEVELS, 20e-9, 70e-9, 100)


def test_energy_split_without_a_supply_level_fails():
    data = split_data()
    with pytest.raises(lane.LaneError, match="no level given for the supply vdd_tx"):
        lane.energy_split(data["time"], data, {"vdd": 1.8}, 20e-9, 70e-9, 100)


# each slicer's decision instant on its own clock's rising edge

def clock_pair(skew, fall_phase=200e-12, high=530e-12, t_stop=80e-9, dt=1e-12, vdd=1.8):
    """clk_s rising at 200 ps + k TCK, high for HIGH; clk_sb rising SKEW after clk_s falls."""
    t = np.arange(0, t_stop, dt)
    phase_s = np.mod(t - fall_phase, lane.TCK)
    clk_s = np.where(phase_s < high, vdd, 0.0)
    phase_sb = np.mod(t - fall_phase - high - skew, lane.TCK)
    clk_sb = np.where(phase_sb < lane.TCK - high, vdd, 0.0)
    return {"time": t, "v(clk_s)": clk_s, "v(clk_sb)": clk_sb}


def open_eye(left=50e-12, right=450e-12):
    return measure.Eye(height=0.1, width_ui=(right - left) / lane.UI, best_phase=250e-12,
                       left=left, right=right, heights=np.zeros(100), ui=lane.UI)


def pair_margins(skew, apertures=None):
    data = clock_pair(skew)
    edges, measured = lane.decision_edges(data["time"], data, 1.8, 10e-9, 70e-9)
    fig = lane.decision_margins(edges, open_eye(), 10e-9, apertures or {"e": 40e-12, "o": 40e-12})
    return fig, measured


@pytest.mark.parametrize("skew", [12e-12, -12e-12])
def test_odd_margins_follow_clk_sb_rising_edge(skew):
    fig, measured = pair_margins(skew)
    # clk_s rises at phase 200 ps, falls at 230 ps; clk_sb rises at 230 ps + skew; aperture 40 ps
    assert fig["margin_e_early_ps"] == pytest.approx(190, abs=1.5)
    assert fig["margin_e_late_ps"] == pytest.approx(210, abs=1.5)
    assert fig["margin_o_early_ps"] == pytest.approx(220 + 1e12 * skew, abs=1.5)
    assert fig["margin_o_late_ps"] == pytest.approx(180 - 1e12 * skew, abs=1.5)
    assert np.allclose(measured, skew, atol=1.5e-12)


def test_odd_margins_move_by_the_skew_in_both_orders():
    late, _ = pair_margins(12e-12)
    early, _ = pair_margins(-12e-12)
    assert late["margin_o_early_ps"] - early["margin_o_early_ps"] == pytest.approx(24, abs=1.5)
    assert late["margin_o_late_ps"] - early["margin_o_late_ps"] == pytest.approx(-24, abs=1.5)
    assert late["margin_e_early_ps"] == pytest.approx(early["margin_e_early_ps"], abs=1e-3)


def test_each_slicer_takes_its_own_aperture():
    fig, _ = pair_margins(0.0, {"e": 40e-12, "o": 70e-12})
    assert fig["margin_e_early_ps"] == pytest.approx(190, abs=1.5)
    assert fig["margin_o_early_ps"] == pytest.approx(250, abs=1.5)


def test_missing_clk_sb_fails():
    data = clock_pair(0.0)
    del data["v(clk_sb)"]
    with pytest.raises(lane.LaneError, match="clk_sb.*not saved"):
        lane.decision_edges(data["time"], data, 1.8, 10e-9, 70e-9)


def test_clk_sb_in_phase_with_clk_s_fails():
    data = clock_pair(0.0)
    data["v(clk_sb)"] = data["v(clk_s)"]
    with pytest.raises(lane.LaneError, match="not a pair"):
        lane.decision_edges(data["time"], data, 1.8, 10e-9, 70e-9)


def test_stopped_clk_sb_fails():
    data = clock_pair(0.0)
    data["v(clk_sb)"] = np.where(data["time"] < 20e-9, data["v(clk_sb)"], 0.0)
    with pytest.raises(lane.LaneError, match=r"clk_sb\) stops"):
        lane.decision_edges(data["time"], data, 1.8, 10e-9, 70e-9)


def test_clk_sb_with_too_few_edges_fails():
    data = clock_pair(0.0)
    with pytest.raises(lane.LaneError, match="too few rising edges"):
        lane.decision_edges(data["time"], data, 1.8, 10e-9, 18e-9)


def test_lane_saves_both_slicer_clocks(tmp_path):
    saves = built_deck().split(".save", 1)[1].splitlines()[0].split()
    assert "v(clk_s)" in saves and "v(clk_sb)" in saves
    assert [net for _, net in lane.SLICER_CLOCKS] == ["v(clk_s)", "v(clk_sb)"]
    # a run written before clk_sb was saved is refused
    old = [n for n in lane.SAVED if n != "v(clk_sb)"]
    (tmp_path / "lane.txt").write_text(" ".join(["time"] + old) + "\n"
                                       + " ".join(["0"] * (len(old) + 1)) + "\n"
                                       + " ".join(["1e-12"] * (len(old) + 1)) + "\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "lane.txt", lane.SAVED)


# the held lane's aperture, measured again at the row's own point

def fake_bench(monkeypatch, tmp_path, held, header_vdd_tx=1.89):
    from boathook import blocks, model, train
    calls = {}
    snap = {"clock": {"aperture_e_ps": 42.0, "aperture_o_ps": 43.0},
            "trim": {"thr0_mv": -60.0, "bit_mv": [2, 4, 8, 16, 32, 61.0]},
            "delay": {"d0_ps": 1600.0, "d_ps": [10.0 * c for c in range(128)]}}

    def measure_all(header, netlist, workdir, vdd, corner=None, temp=None):
        calls["train"] = (pathlib.Path(header).read_text(), vdd)
        return dict(snap, temp=125.0 if temp is None else temp)

    def drift(header, netlist, workdir, code, vdd, temp, aperture_ps, centre_v, delay_ps):
        calls["drift"] = (code, vdd, temp, aperture_ps, centre_v, delay_ps)
        return {"code": code, "points": []}

    class Link:
        def phase_ps(self, slicer, code):
            return 2000.0 + 10 * code + (12.0 if slicer == "o" else 0.0)

    def aperture(header, netlist, workdir, vdd, centre_v):
        calls["aperture"] = (pathlib.Path(header).read_text(), vdd, centre_v)
        return 71.0

    def run(header, netlist, workdir, vdd, vdd_tx, delay_code, trim_e, trim_o, aperture_e,
            aperture_o):
        calls["run"] = (aperture_e, aperture_o)
        calls["run_point"] = (pathlib.Path(header).read_text(), vdd, vdd_tx)
        return {"margin_o_late_ps": 200.0}, None

    class Pda:
        height_mv, width_ui = 100.0, 0.6

    monkeypatch.setattr(blocks, "measure_all", measure_all)
    monkeypatch.setattr(blocks, "aperture", aperture)
    monkeypatch.setattr(blocks, "drift", drift)
    monkeypatch.setattr(model.Link, "from_snapshot", classmethod(lambda cls, s: Link()))
    monkeypatch.setattr(model, "pda", lambda link: Pda())
    monkeypatch.setattr(train, "train", lambda s, w: {"trim_e": 30, "trim_o": 33, "delay": 61,
                                                      "run_first": 40, "run_length": 42})
    monkeypatch.setattr(lane, "run", run)
    monkeypatch.setattr(lane, "agreement", lambda link, fold, fig, code: {})
    monkeypatch.setattr(lane, "slip_figures", lambda link, fold, code, fig: {"slip_bits": 0})
    monkeypatch.setattr(lane, "check_netlist", lambda text, cells: None)
    header = tmp_path / "header.spice"
    header.write_text(f".lib x tt\n.temp 125\n.param vdd=1.71\n.param vdd_tx={header_vdd_tx}\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    fig = lane.bench(header, netlist, tmp_path, 1.71, 1.89, "tt", held)
    return fig, calls


@pytest.mark.parametrize("held", [False, True])
def test_lane_whose_header_holds_another_transmit_supply_fails(monkeypatch, tmp_path, held):
    with pytest.raises(lane.LaneError, match="header's vdd_tx is 1.71 V, the bench's 1.89 V"):
        fake_bench(monkeypatch, tmp_path, held, header_vdd_tx=1.71)


def test_held_lane_takes_the_aperture_at_the_row(monkeypatch, tmp_path):
    fig, calls = fake_bench(monkeypatch, tmp_path, held=True)
    assert ".temp 25" in calls["train"][0] and calls["train"][1] == 1.8
    assert ".param vdd_tx=1.8\n" in calls["train"][0]
    assert (fig["train_vdd"], fig["train_vdd_tx"], fig["train_temp"]) == (1.8, 1.8, 25.0)
    text, vdd, vdd_tx = calls["run_point"]
    assert "vdd=1.71\n" in text and "vdd_tx=1.89\n" in text and (vdd, vdd_tx) == (1.71, 1.89)
    text, vdd, centre = calls["aperture"]
    assert ".temp 125" in text and "vdd=1.71" in text and vdd == 1.71
    assert centre == pytest.approx(1e-3 * (-60 + 61))
    assert calls["run"] == pytest.approx((71e-12, 71e-12))
    assert (fig["aperture_e_ps"], fig["aperture_o_ps"]) == (71.0, 71.0)
    assert (fig["aperture_train_e_ps"], fig["aperture_train_o_ps"]) == (42.0, 43.0)


def test_lane_at_its_own_point_keeps_the_training_aperture(monkeypatch, tmp_path):
    fig, calls = fake_bench(monkeypatch, tmp_path, held=False)
    assert "aperture" not in calls
    assert calls["run"] == pytest.approx((42e-12, 43e-12))
    assert (fig["aperture_e_ps"], fig["aperture_o_ps"]) == (42.0, 43.0)
    assert (fig["aperture_train_e_ps"], fig["aperture_train_o_ps"]) == (42.0, 43.0)


def test_lane_writes_its_trained_codes_instants_and_drift(monkeypatch, tmp_path):
    fig, calls = fake_bench(monkeypatch, tmp_path, held=False)
    record = json.loads((tmp_path / lane.SNAPSHOT_NAME).read_text())
    trained = record["trained"]
    assert (trained["trim_e"], trained["trim_o"], trained["delay"]) == (30, 33, 61)
    assert (trained["vdd"], trained["temp"]) == (1.71, 125.0)
    assert (trained["instant_e_ps"], trained["instant_o_ps"]) == (2610.0, 2622.0)
    assert calls["drift"] == pytest.approx((61, 1.71, 125.0, 42.0, 1e-3 * (-60 + 61), 2210.0))
    assert record["drift"] == {"code": 61, "points": []}
    assert record["run"] == {"vdd": 1.71, "vdd_tx": 1.89, "temp": 125.0}
    assert trained["vdd_tx"] == 1.89 and "train_vdd_tx" not in fig
    assert record["figures"]["delay_code"] == 61 and "drift_cpu_s" in record["figures"]


def test_held_lane_writes_its_codes_and_leaves_the_drift(monkeypatch, tmp_path):
    fig, calls = fake_bench(monkeypatch, tmp_path, held=True)
    record = json.loads((tmp_path / lane.SNAPSHOT_NAME).read_text())
    assert "drift" not in calls and record["drift"] is None
    assert (record["trained"]["vdd"], record["trained"]["temp"]) == (1.8, 25.0)
    assert record["trained"]["vdd_tx"] == 1.8
    assert record["run"] == {"vdd": 1.71, "vdd_tx": 1.89, "temp": 125.0}


# the sampling latency: which bit each slicer samples against its training point

UI, TCK = lane.UI, lane.TCK
RISES = 0.3e-9 + np.arange(60) * TCK          # ck1's rising edges
LAUNCH = RISES[5] + 180e-12                    # bit 0, launched by a rise after 180 ps
DATA_DELAY = 380e-12                           # launch to the eye's centre
TRAINED = 4 * UI + 20e-12                      # the fifth bit after its own, 20 ps late


def decisions(u, edges=RISES, launch_delay=180e-12):
    """Decision instants at u after each edge's own launch and the data delay."""
    return edges + launch_delay + DATA_DELAY + u


def latency_of(decided, edges=RISES, launch=LAUNCH, trained=TRAINED):
    return lane.sampling_latency(decided, edges, launch, DATA_DELAY, trained, 127)


def test_launch_parity_of_each_edge():
    assert lane.launch_parity(RISES, LAUNCH, 127) == 0.0
    assert lane.launch_parity(RISES + UI, LAUNCH, 127) == UI
    assert lane.launch_parity(RISES, LAUNCH - UI, 127) == UI


@pytest.mark.parametrize("edges, match", [
    (RISES[5:8], "has 3 edges"),
    (np.array([]), "non-empty"),
    (np.append(RISES, np.nan), "finite"),
    (RISES + 180e-12 - 10e-12, "sit on the bit grid"),
    (np.sort(np.concatenate((RISES, RISES + UI + 20e-12))), "both parities"),
])
def test_launch_parity_refuses_garbled_edges(edges, match):
    with pytest.raises(lane.LaneError, match=match):
        lane.launch_parity(edges, LAUNCH, 127)


def test_unmoved_decisions_read_the_trained_latency():
    got = latency_of(decisions(TRAINED))
    assert (got.trained_bits, got.bits, got.slip_bits) == (4, 4, 0)
    assert got.movement == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("movement", [-180e-12, 170e-12])
def test_movement_inside_the_bit_is_no_slip(movement):
    got = latency_of(decisions(TRAINED + movement))
    assert got.slip_bits == 0 and got.movement == pytest.approx(movement, abs=1e-15)


@pytest.mark.parametrize("movement, slip", [(-449e-12, -1), (-300e-12, -1), (260e-12, 1),
                                            (460e-12, 1)])
def test_a_slip_either_way_is_caught_with_its_sign(movement, slip):
    got = latency_of(decisions(TRAINED + movement))
    assert got.slip_bits == slip and got.bits == 4 + slip
    assert got.movement == pytest.approx(movement, abs=1e-15)


@pytest.mark.parametrize("shift", [-1, 1])
def test_data_one_bit_later_or_earlier_is_caught(shift):
    # the data reaches the slicers one bit later (or earlier) than at the training point
    got = lane.sampling_latency(decisions(TRAINED), RISES, LAUNCH, DATA_DELAY + shift * UI,
                                TRAINED, 127)
    assert abs(got.slip_bits) == 1 and abs(got.movement) == pytest.approx(UI)


def test_a_relabelled_stream_is_no_slip():
    # bit 0 one UI later on the same waveform: the timing is unchanged
    got = latency_of(decisions(TRAINED), launch=LAUNCH + UI)
    assert got.slip_bits == 0 and got.movement == pytest.approx(0.0, abs=1e-15)


def test_odd_slicer_on_the_falls():
    falls = RISES + UI + 10e-12
    got = latency_of(decisions(TRAINED - 40e-12, falls, 170e-12), edges=falls)
    assert got.slip_bits == 0 and got.movement == pytest.approx(-40e-12, abs=1e-15)
    late = latency_of(decisions(TRAINED + 300e-12, falls, 170e-12), edges=falls)
    assert late.slip_bits == 1


def test_jitter_averages_and_wandering_decisions_fail():
    jitter = np.tile([-5e-12, 5e-12], len(RISES) // 2)
    assert latency_of(decisions(TRAINED) + jitter).movement == pytest.approx(0.0, abs=1e-15)
    wander = np.linspace(0, 200e-12, len(RISES))
    with pytest.raises(lane.LaneError, match="wander"):
        latency_of(decisions(TRAINED) + wander)


@pytest.mark.parametrize("decided", [np.array([]), np.array([np.nan, 1e-9]),
                                     np.zeros((2, 3))])
def test_missing_or_garbled_decisions_fail(decided):
    with pytest.raises(lane.LaneError, match="decision instants"):
        latency_of(decided)


def test_a_missing_trained_instant_fails():
    with pytest.raises(lane.LaneError, match="finite"):
        latency_of(decisions(TRAINED), trained=float("nan"))


# the slip against the model built at the training point

class PhaseLink:
    """A link whose slicers decide at fixed phases after their own launch."""
    ui_ps = 500.0

    def __init__(self, phases_ps):
        self.phases_ps = phases_ps

    def phase_ps(self, slicer, code):
        return self.phases_ps[slicer]


def slip_fold(moved_e=0.0, moved_o=0.0):
    falls = RISES + UI
    eye = open_eye(0.0, 500e-12)                 # centre at 250 ps from t_lo
    t_lo = LAUNCH + DATA_DELAY - 250e-12
    return lane.Fold(prbs.prbs7(127), eye, t_lo, LAUNCH, [], 0.0,
                     {"e": decisions(TRAINED + moved_e), "o": decisions(TRAINED + moved_o, falls)},
                     {"e": RISES, "o": falls})


@pytest.mark.parametrize("moved_e, moved_o, slip", [(0.0, 30e-12, 0), (-420e-12, -400e-12, -1),
                                                    (0.0, 280e-12, 1), (300e-12, 0.0, 1)])
def test_slip_counts_every_compared_bit_as_an_error(monkeypatch, moved_e, moved_o, slip):
    monkeypatch.setattr(lane, "model_data_delay", lambda link, fold: 400e-12)
    link = PhaseLink({"e": 1e12 * (TRAINED + 400e-12), "o": 1e12 * (TRAINED + 400e-12)})
    fold = slip_fold(moved_e, moved_o)
    assert fold.data_delay == pytest.approx(DATA_DELAY)
    fig = lane.slip_figures(link, fold, 61, {"errors": 2, "bits": 127})
    assert fig["latency_trained_e_bits"] == fig["latency_trained_o_bits"] == 4
    assert fig["movement_e_ps"] == pytest.approx(1e12 * moved_e, abs=1e-3)
    assert fig["movement_o_ps"] == pytest.approx(1e12 * moved_o, abs=1e-3)
    assert fig["slip_bits"] == slip and fig["errors_realigned"] == 2
    assert fig["errors"] == (127 if slip else 2)


def test_model_data_delay_known_answer():
    from types import SimpleNamespace
    dt = 5.0
    p = np.where((np.arange(400) * dt >= 650) & (np.arange(400) * dt < 1150), 100.0, 0.0)
    link = SimpleNamespace(ui_ps=500.0, dt_ps=dt, span_ps=(len(p) - 1) * dt, p_mv=p,
                           x_mv=np.zeros_like(p))
    fold = lane.Fold(prbs.prbs7(127), None, 0.0, 0.0, prbs.prbs15(127), 0.0, {}, {})
    assert lane.model_data_delay(link, fold) == pytest.approx(900e-12, abs=10e-12)
    link.p_mv = np.zeros_like(p)
    with pytest.raises(lane.LaneError, match="closed"):
        lane.model_data_delay(link, fold)
