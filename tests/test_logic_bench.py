# ============================================================================================
# test_logic_bench.py: link emulator, trace and snapshot checks of the logic bench
# ============================================================================================

import json
import re
import shutil
import subprocess

import numpy as np
import pytest

from boathook import logic_bench, logic_tb, prbs, train
from boathook.model import Link


def snapshot_one_ui_at_64():
    """The synthetic snapshot with delay bit 6 worth exactly one UI."""
    snap = logic_tb.synthetic_snapshot()
    bit_ps = [7.0, 14.0, 28.0, 56.0, 112.0, 224.0, 500.0]
    snap["delay"]["bit_ps"] = bit_ps
    snap["delay"]["d_ps"] = [sum(b for i, b in enumerate(bit_ps) if c >> i & 1) for c in range(128)]
    snap["delay"].update(d63_ps=sum(bit_ps[:6]), d127_ps=sum(bit_ps))
    return snap


def floating_word(offset_e, offset_o, trim=32):
    """rx_w with the far transmitter off: only each slicer's threshold decides."""
    emu = logic_tb.Emulator(logic_tb.synthetic_snapshot(), offset_e=offset_e, offset_o=offset_o,
                            noise_mv=0.0, start_skip=0)
    emu.set_codes(trim, trim, 40)
    for _ in range(logic_tb.FILL_WORDS + 8):
        emu.push(0x5A, tx_en=0, tx_idle=0)
    return emu.pop_word(), emu


# --- decision rule -------------------------------------------------------------------------

def test_decide_is_above_threshold_plus_noise():
    d = logic_tb.decide([10.0, 10.0, -3.0, -3.0], 5.0, [4.0, 6.0, -9.0, -7.0])
    assert d.tolist() == [1, 0, 1, 0]


def test_a_positive_offset_reads_zeros_on_its_own_slicer():
    # even bits of rx_w come from slicer_e: +5 mV there gives 0s, -5 mV on slicer_o gives 1s
    word, _ = floating_word(+5.0, -5.0)
    assert word == 0b10101010
    word, _ = floating_word(-5.0, +5.0)
    assert word == 0b01010101


def test_trim_code_moves_the_threshold_the_documented_way():
    # a code above 32 raises the threshold: with +5 mV of offset, code 28 (-7.6 mV) reads ones
    word, emu = floating_word(+5.0, +5.0, trim=28)
    assert emu.thresholds[28] == pytest.approx(-7.6, abs=0.01)
    assert word == 0xFF
    word, _ = floating_word(-5.0, -5.0, trim=36)
    assert word == 0x00


def test_trim_log_counts_decisions_at_each_code():
    _, emu = floating_word(+5.0, -5.0)
    code, decisions, ones = emu.trim_log["e"][0]
    assert code == 32 and decisions > 0 and ones == 0
    code, decisions, ones = emu.trim_log["o"][0]
    assert code == 32 and ones == decisions


def test_idle_parks_the_line_high():
    emu = logic_tb.Emulator(logic_tb.synthetic_snapshot(), noise_mv=0.0, start_skip=0)
    emu.set_codes(32, 32, 49)
    for _ in range(logic_tb.FILL_WORDS + 12):
        emu.push(0x00, tx_en=1, tx_idle=1)
    assert emu.pop_word() == 0xFF


def decided_stream(snap, delay, words=64):
    emu = logic_tb.Emulator(snap, noise_mv=0.0, start_skip=0, crosstalk=False)
    emu.set_codes(32, 32, delay)
    bits = prbs.prbs7(127) * 8
    for w in range(words):
        emu.push(logic_tb.bits_word(bits[8 * w:8 * w + 8]), tx_en=1, tx_idle=0)
    out = []
    while len(emu.queue) >= 8:
        out += logic_tb.word_bits(emu.pop_word())
    return np.array(out[64:])


def test_one_ui_of_delay_swaps_even_and_odd():
    snap = snapshot_one_ui_at_64()
    early, late = decided_stream(snap, 10), decided_stream(snap, 74)
    # the later clock decides the next bit: the stream moves by one bit, even becomes odd
    assert np.array_equal(late[:-1], early[1:len(late)])
    assert not np.array_equal(late, early[:len(late)])


def test_centre_code_decides_prbs_without_error():
    d = decided_stream(logic_tb.synthetic_snapshot(), 49)
    errors = d[7:] ^ d[1:-6] ^ d[:-7]
    assert errors.sum() == 0


def test_model_margins_find_the_eyes_of_the_synthetic_link():
    emu = logic_tb.Emulator(logic_tb.synthetic_snapshot(), noise_mv=0.0)
    runs = logic_tb.open_runs(emu.margins(32, 32))
    whole = [r for r in runs if r[0] > 0 and r[1] < 127]
    assert whole and 25 <= whole[0][1] - whole[0][0] + 1 <= 45



def slow_margins(emu, trim_e, trim_o, code, periods=16):
    """One code's worst margin, a shift and a decision at a time."""
    n = 127 * periods
    bits = np.array(prbs.prbs7(127) * periods, dtype=int)
    agg = emu.aggressor[np.arange(n) % len(emu.aggressor)]
    offsets = np.arange(-emu.behind, emu.ahead + 1)
    threshold = {"e": emu.thresholds[trim_e] + emu.offset["e"],
                 "o": emu.thresholds[trim_o] + emu.offset["o"]}
    best = -np.inf
    for shift in range(-emu.behind, emu.ahead + 1):
        worst = np.inf
        for k in range(n):
            c = emu.cursors["eo"[k % 2]][code]
            index = (k + offsets) % n
            v = c.base + bits[index] @ c.h + agg[index] @ c.hx
            t = threshold["eo"[k % 2]]
            worst = min(worst, v - t if bits[(k + shift) % n] == 1 else t - v)
        best = max(best, worst)
    return best


def test_margins_equal_a_shift_by_shift_reference():
    # offsets of opposite signs, so that swapping the slicers' thresholds shows
    emu = logic_tb.Emulator(logic_tb.synthetic_snapshot(), offset_e=4.0, offset_o=-9.0,
                            noise_mv=0.0)
    margins = emu.margins(30, 35, periods=2)
    for code in (15, 45, 70):
        assert margins[code] == pytest.approx(slow_margins(emu, 30, 35, code, periods=2),
                                              abs=1e-9)
    assert margins[15] < 0 < margins[45]


def test_cursors_follow_the_snapshot_and_write_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    snap = logic_tb.synthetic_snapshot()
    first = logic_tb.Emulator(snap)
    again = logic_tb.Emulator(snap)
    for slicer in "eo":
        for code in (0, 64, 127):
            a, b = first.cursors[slicer][code], again.cursors[slicer][code]
            assert (a.base, a.main) == (b.base, b.main)
            assert np.array_equal(a.h, b.h) and np.array_equal(a.hx, b.hx)

    # a changed snapshot or no crosstalk gets cursors of its own
    longer = logic_tb.Emulator(logic_tb.stretched(snap, 1.2))
    assert not np.array_equal(longer.cursors["e"][64].h, first.cursors["e"][64].h)
    quiet = logic_tb.Emulator(snap, crosstalk=False)
    assert not np.any(quiet.cursors["o"][64].hx) and np.any(first.cursors["o"][64].hx)
    assert list(tmp_path.iterdir()) == []


# --- verdicts ------------------------------------------------------------------------------

def test_centring_verdict_takes_the_centre_of_a_whole_run():
    margins = np.full(128, -1.0)
    margins[0:10] = 5.0
    margins[40:70] = 5.0
    assert logic_tb.centring_verdict(55, margins)[0]
    assert not logic_tb.centring_verdict(5, margins)[0]         # run cut by code 0
    assert not logic_tb.centring_verdict(42, margins)[0]        # far from the centre
    assert not logic_tb.centring_verdict(80, margins)[0]        # outside every run


def tent(first, last, low_slope=1.0, high_slope=1.0, codes=128):
    """Margins rising from each end of a run by their own mV a code, closed elsewhere."""
    margins = np.full(codes, -1.0)
    for code in range(first, last + 1):
        margins[code] = min(low_slope * (code - first + 1), high_slope * (last - code + 1))
    return margins


def test_edge_uncertainty_counts_the_codes_within_the_noise():
    # Q(k) = 1e-3 / 1024 gives k = 4.76: margins up to 4.76 sigma may read either way
    assert logic_tb.edge_uncertainty(tent(41, 85), (41, 85), 1.0) == (4, 4)
    assert logic_tb.edge_uncertainty(tent(41, 85), (41, 85), 2.0) == (9, 9)
    assert logic_tb.edge_uncertainty(tent(41, 85), (41, 85), 0.0) == (0, 0)


def test_edge_uncertainty_keeps_each_end_apart():
    assert logic_tb.edge_uncertainty(tent(41, 85, 1.0, 2.0), (41, 85), 1.0) == (4, 2)
    assert logic_tb.edge_uncertainty(tent(41, 85, 2.0, 1.0), (41, 85), 1.0) == (2, 4)


@pytest.mark.parametrize("margins, run, noise", [
    (tent(41, 85), (41, 85), -1.0), (tent(41, 85), (41, 85), float("nan")),
    (tent(41, 85), (40, 85), 1.0), (tent(41, 85), (41, 128), 1.0),
    (np.full(128, np.nan), (41, 85), 1.0), (tent(41, 85)[:, None], (41, 85), 1.0)])
def test_edge_uncertainty_refuses_garbled_input(margins, run, noise):
    with pytest.raises(ValueError):
        logic_tb.edge_uncertainty(margins, run, noise)


def test_centring_verdict_allows_two_codes_and_the_noise():
    margins = tent(41, 85)                  # a tt-like run of 45 codes, 1 mV a code at its ends
    assert logic_tb.centring_verdict(63, margins, 0.0)[0]
    assert logic_tb.centring_verdict(61, margins, 0.0)[0]
    assert logic_tb.centring_verdict(65, margins, 0.0)[0]
    assert not logic_tb.centring_verdict(60, margins, 0.0)[0]
    assert not logic_tb.centring_verdict(66, margins, 0.0)[0]
    assert logic_tb.centring_verdict(59, margins, 1.0)[0]       # 2 + 4 / 2 codes
    assert not logic_tb.centring_verdict(58, margins, 1.0)[0]
    assert not logic_tb.centring_verdict(68, margins, 1.0)[0]
    # half the run taken >> 2 in place of >> 1 keeps 41 + 44 / 4 = 52
    assert not logic_tb.centring_verdict(52, margins, 1.0)[0]


def test_kept_run_is_the_earliest_complete_unless_a_later_is_3_longer():
    assert logic_tb.kept_run([(10, 29), (50, 71)]) == (10, 29)      # 20 and 22 codes
    assert logic_tb.kept_run([(10, 29), (50, 72)]) == (50, 72)      # 20 and 23
    assert logic_tb.kept_run([(10, 32), (50, 71)]) == (10, 32)      # 23 and 22
    assert logic_tb.kept_run([(10, 29), (50, 69)]) == (10, 29)      # equal
    assert logic_tb.kept_run([(0, 40), (50, 60), (100, 127)]) == (50, 60)
    # each later run is held against the one kept so far
    assert logic_tb.kept_run([(10, 19), (30, 41), (60, 71)]) == (10, 19)
    assert logic_tb.kept_run([(10, 19), (30, 42), (60, 75)]) == (60, 75)


def test_kept_run_without_a_complete_one_is_the_first_of_the_longest():
    assert logic_tb.kept_run([(0, 40), (100, 127)]) == (0, 40)
    assert logic_tb.kept_run([(0, 27), (100, 127)]) == (0, 27)
    assert logic_tb.kept_run([(0, 26), (100, 127)]) == (100, 127)
    assert logic_tb.kept_run([]) is None


@pytest.mark.parametrize("runs", [[(50, 40)], [(0, 128)], [(-1, 20)]])
def test_kept_run_refuses_garbled_runs(runs):
    with pytest.raises(ValueError):
        logic_tb.kept_run(runs)


def sweep_log(*runs):
    return [(c, 0 if any(a <= c <= b for a, b in runs) else 7) for c in range(128)]


def test_logged_runs_take_the_last_reading_of_each_code():
    log = sweep_log((41, 85))
    assert logic_tb.logged_runs(log) == [(41, 85)]
    assert logic_tb.logged_runs([(60, 5)] + log) == [(41, 85)]
    assert logic_tb.logged_runs(log + [(60, 5)]) == [(41, 59), (61, 85)]


@pytest.mark.parametrize("log", [sweep_log((41, 85))[:-1], sweep_log((41, 85)) + [(128, 0)]])
def test_logged_runs_refuse_a_log_missing_a_code_or_beyond_the_range(log):
    with pytest.raises(ValueError):
        logic_tb.logged_runs(log)


def test_run_choice_verdict_holds_run_and_delay_to_the_sweep():
    log = sweep_log((0, 8), (41, 85), (92, 127))
    good = {"run_first": 41, "run_length": 45, "delay": 63}
    assert logic_tb.run_choice_verdict(log, good)[0]
    assert not logic_tb.run_choice_verdict(log, dict(good, delay=52))[0]
    assert not logic_tb.run_choice_verdict(log, dict(good, run_first=40))[0]
    assert not logic_tb.run_choice_verdict(log[1:], good)[0]
    two = sweep_log((10, 29), (50, 71))
    assert logic_tb.run_choice_verdict(two, {"run_first": 10, "run_length": 20, "delay": 19})[0]
    assert not logic_tb.run_choice_verdict(two, {"run_first": 50, "run_length": 22, "delay": 60})[0]
    assert not logic_tb.run_choice_verdict(sweep_log(), good)[0]


# --- cases' links --------------------------------------------------------------------------

def test_loopback_returns_each_word_five_words_later():
    link = logic_tb.Loopback(seed=1)
    out = []
    for word in range(1, 21):                   # the bench pops half a cycle before it pushes
        out.append(link.pop_word())
        link.push(word, tx_en=1, tx_idle=0)
    assert out == [0] * 5 + list(range(1, 16))
    link.push(0x1234, tx_en=1, tx_idle=1)
    link.push(0x00, tx_en=0, tx_idle=0)
    assert [link.pop_word() for _ in range(7)][-2] == 0xFF


def test_loopback_tosses_coins_while_tx_en_is_low():
    link = logic_tb.Loopback(seed=1)
    for _ in range(64):
        link.push(0x00, tx_en=0, tx_idle=0)
    words = [link.pop_word() for _ in range(64)]
    assert 0.4 < sum(bin(w).count("1") for w in words) / 512 < 0.6


def test_far_pattern_replaces_tx_d():
    emu = logic_tb.Emulator(logic_tb.synthetic_snapshot(), noise_mv=0.0, start_skip=0,
                            crosstalk=False)
    emu.set_codes(32, 32, 49)
    emu.far_pattern(prbs.prbs15(32767) * 8)
    for _ in range(64):
        emu.push(0x00, tx_en=1, tx_idle=0)
    bits = []
    while len(emu.queue) >= 8:
        bits += logic_tb.word_bits(emu.pop_word())
    assert sum(bits[64:]) > 100 and sum(logic_tb.checker_flags(bits[64:], "prbs15")) == 0
    assert sum(logic_tb.checker_flags(bits[64:], "prbs7")) > 50
    with pytest.raises(logic_tb.EmulatorError):
        emu.far_pattern([0, 1, 2, 1, 0, 1, 0, 1])
    with pytest.raises(logic_tb.EmulatorError):
        emu.far_pattern([0, 1, 1])


def test_blind_codes_toss_coins_on_data_only():
    emu = logic_tb.Emulator(logic_tb.synthetic_snapshot(), noise_mv=0.0, start_skip=0,
                            crosstalk=False)
    emu.blind = frozenset({49})
    margins = emu.margins(32, 32)
    assert margins[49] == -np.inf and margins[48] > 0 and margins[50] > 0
    emu.set_codes(32, 32, 49)
    bits = prbs.prbs7(127) * 8
    for w in range(64):
        emu.push(logic_tb.bits_word(bits[8 * w:8 * w + 8]), tx_en=1, tx_idle=0)
    out = []
    while len(emu.queue) >= 8:
        out += logic_tb.word_bits(emu.pop_word())
    assert sum(logic_tb.checker_flags(out[64:], "prbs7")) > len(out[64:]) // 4

    # the floating input during cal still follows the threshold
    floating = logic_tb.Emulator(logic_tb.synthetic_snapshot(), offset_e=5.0, offset_o=-5.0,
                                 noise_mv=0.0, start_skip=0)
    floating.blind = frozenset({40})
    floating.set_codes(32, 32, 40)
    for _ in range(logic_tb.FILL_WORDS + 8):
        floating.push(0x5A, tx_en=0, tx_idle=0)
    assert floating.pop_word() == 0b10101010


def test_stretched_delay_table_scales_every_code():
    snap = logic_bench.load_snapshot(logic_bench.SNAPSHOT)
    longer = logic_tb.stretched(snap, 1.2)
    Link.from_snapshot(longer)
    assert np.allclose(longer["delay"]["d_ps"], 1.2 * np.array(snap["delay"]["d_ps"]), atol=0.05)
    assert longer["delay"]["d127_ps"] == pytest.approx(1.2 * 1287.73, abs=0.05)
    assert snap["delay"]["d127_ps"] == pytest.approx(1287.73, abs=0.01)
    for factor in (0.0, -1.2, float("nan")):
        with pytest.raises(logic_tb.EmulatorError):
            logic_tb.stretched(snap, factor)
    broken = json.loads(json.dumps(snap))
    del broken["delay"]["bit_ps"]
    with pytest.raises(logic_tb.EmulatorError):
        logic_tb.stretched(broken, 1.2)


@pytest.mark.parametrize("later_longer", [2, 3])
def test_two_runs_leave_the_lengths_asked_for(later_longer):
    snap = logic_tb.stretched(logic_bench.load_snapshot(logic_bench.SNAPSHOT), logic_tb.SS_STRETCH)
    emu = logic_tb.Emulator(snap)
    blind, earlier, later = logic_tb.two_runs(emu, later_longer)
    emu.blind = blind
    runs = logic_tb.open_runs(emu.margins(32, 32))
    assert runs == [earlier, later] and 0 < earlier[0] and later[1] < 127
    assert (later[1] - later[0]) - (earlier[1] - earlier[0]) == later_longer
    assert logic_tb.kept_run(runs) == (earlier if later_longer <= 2 else later)


def test_two_runs_refuse_a_link_with_one_complete_run():
    emu = logic_tb.Emulator(logic_bench.load_snapshot(logic_bench.SNAPSHOT))
    emu.blind = frozenset(set(range(128)) - set(range(50, 70)))
    with pytest.raises(logic_tb.EmulatorError):
        logic_tb.two_runs(emu, 2)


def test_compare_words_catches_a_lost_and_an_extra_word():
    sent = [1, 2, 3, 4, 5]
    assert logic_tb.compare_words(sent, [9, 9, 1, 2, 3, 4, 5], 5)[0]
    assert not logic_tb.compare_words(sent, [1, 2, 4, 5], 3)[0]
    assert not logic_tb.compare_words(sent, [1, 2, 2, 3, 4, 5], 3)[0]
    ok, note = logic_tb.compare_words(sent, [1, 2, 0xFFFF, 3, 4, 5], 5)
    assert not ok and "idle-fill" in note and "words are equal" in note


# --- trace ---------------------------------------------------------------------------------

TRACE = """# training trace
result trim_e 30
result trim_o 35
result delay 49
result run_first 32
result run_length 35
result trim_fail 0
result centre_fail 0
result align_fail 0
result cycles 38481
trim e 0 32 64 40
trim e 1 48 64 0
trim o 0 32 64 20
delay 0 812 -12.50
delay 1 0 30.00
"""


def test_trace_reads_back(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE)
    trace = train.read_trace(path)
    assert trace["result"]["trim_o"] == 35 and trace["result"]["delay"] == 49
    assert trace["trim"]["e"] == [(0, 32, 64, 40), (1, 48, 64, 0)]
    assert trace["delay"][0] == (0, 812, -12.5)


@pytest.mark.parametrize("bad", ["trim e 0 32 64 65\n", "trim x 0 32 64 1\n", "delay 0 many 1.0\n",
                                 "delay 128 0 1.0\n", "words 3\n"])
def test_trace_garbled_fails(tmp_path, bad):
    path = tmp_path / "trace.txt"
    path.write_text(TRACE + bad)
    with pytest.raises(train.TraceError):
        train.read_trace(path)


def test_trace_without_a_result_fails(tmp_path):
    path = tmp_path / "trace.txt"
    path.write_text("\n".join(ln for ln in TRACE.splitlines() if "cycles" not in ln))
    with pytest.raises(train.TraceError):
        train.read_trace(path)


def test_trace_missing_fails(tmp_path):
    with pytest.raises(train.TraceError):
        train.read_trace(tmp_path / "none.txt")


# --- snapshots -----------------------------------------------------------------------------

def test_missing_snapshot_fails(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_snapshot(tmp_path / "model_tt.json")


def test_garbled_snapshot_fails(tmp_path):
    path = tmp_path / "model_tt.json"
    path.write_text('{"corner": "tt", "ui_ps": ')
    with pytest.raises(logic_bench.BenchError):
        logic_bench.load_snapshot(path)


def test_train_on_a_snapshot_without_pulses_fails(tmp_path):
    snap = logic_tb.synthetic_snapshot()
    del snap["pulse"]
    with pytest.raises(train.TrainError):
        train.train(snap, tmp_path)


def test_emulator_refuses_a_snapshot_without_pulses():
    snap = logic_tb.synthetic_snapshot()
    del snap["pulse"]["x_mv"]
    with pytest.raises(Exception):
        logic_tb.Emulator(snap)


def test_keep_snapshot_names_its_generator(tmp_path):
    source = tmp_path / "model.json"
    source.write_text(json.dumps({"snapshot": logic_tb.synthetic_snapshot(), "figures": {}}))
    kept = logic_bench.keep_snapshot(source, "signoff sim X blocks", tmp_path / "model_tt.json")
    again = json.loads((tmp_path / "model_tt.json").read_text())
    assert again == kept and again["generator"] == "signoff sim X blocks" and again["corner"] == "tt"
    with pytest.raises(logic_bench.BenchError):
        logic_bench.keep_snapshot(source, " ", tmp_path / "other.json")


def test_keep_snapshot_refuses_another_corner_or_a_broken_model(tmp_path):
    snap = logic_tb.synthetic_snapshot()
    snap["corner"] = "ss"
    source = tmp_path / "model.json"
    source.write_text(json.dumps({"snapshot": snap}))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.keep_snapshot(source, "g", tmp_path / "model_tt.json")
    snap["corner"] = "tt"
    snap["delay"]["d_ps"] = snap["delay"]["d_ps"][:100]
    source.write_text(json.dumps({"snapshot": snap}))
    with pytest.raises(Exception):
        logic_bench.keep_snapshot(source, "g", tmp_path / "model_tt.json")
    assert not (tmp_path / "model_tt.json").exists()


def test_committed_snapshot_names_its_generator():
    snap = logic_bench.load_snapshot(logic_bench.SNAPSHOT)
    generator = snap["generator"]
    assert generator.startswith("make model-snapshot: signoff sim signoff/lane.toml model ")
    assert re.search(r"at commit [0-9a-f]{7,}; generated; do not edit$", generator)
    assert snap["corner"] == "tt" and list(snap)[0] == "generator"


# --- checker reference and window edges ----------------------------------------------------

@pytest.mark.parametrize("pattern, source, taps", [("prbs7", prbs.prbs7, (6, 7)),
                                                   ("prbs15", prbs.prbs15, (14, 15))])
def test_one_flipped_bit_flags_itself_and_its_taps(pattern, source, taps):
    bits = source(200)
    assert sum(logic_tb.checker_flags(bits, pattern)) == 0
    bits[100] ^= 1
    flags = logic_tb.checker_flags(bits, pattern)
    assert [n for n, f in enumerate(flags) if f] == [100, 100 + taps[0], 100 + taps[1]]


def test_the_patterns_taps_are_not_swapped():
    assert sum(logic_tb.checker_flags(prbs.prbs15(200), "prbs7")) > 50
    assert sum(logic_tb.checker_flags(prbs.prbs7(200), "prbs15")) > 50


def test_a_zero_run_longer_than_the_pattern_is_flagged():
    assert logic_tb.checker_flags([0] * 10, "prbs7") == [0] * 7 + [1] * 3
    assert sum(logic_tb.checker_flags([0] * 15, "prbs15")) == 0
    assert logic_tb.checker_flags([0] * 16, "prbs15")[15] == 1


def test_a_window_counts_its_own_words_only():
    bits = prbs.prbs7(8 * 40)
    bits[8 * 20 + 7] ^= 1                       # flags at word 20 bit 7, word 21 bits 5 and 6
    words = [logic_tb.bits_word(bits[8 * i:8 * i + 8]) for i in range(40)]
    assert logic_tb.window_count(words, [20], "prbs7") == 1
    assert logic_tb.window_count(words, [21, 22], "prbs7") == 2
    assert logic_tb.window_count(words, [19, 20, 21], "prbs7") == 3


def test_garbled_checker_input_fails():
    with pytest.raises(ValueError):
        logic_tb.checker_flags([0, 1, 2], "prbs7")
    with pytest.raises(ValueError):
        logic_tb.checker_flags([0, 1], "prbs9")


def test_window_places_follow_the_meters_state():
    link = logic_tb.WindowLink(None, "prbs7")
    settling, counting = 1, 2
    assert link.place(settling, 1, 0) == "before"
    assert link.place(settling, 0, 1) == "first"
    assert link.place(counting, 1, 0) == "last"
    assert link.place(counting, 0, 1) == "after"
    assert link.place(counting, 2, 0) == ""
    assert link.place(3, 0, 1) == ""


# --- simulation checks ---------------------------------------------------------------------

def test_fired_checks_are_read_from_icarus_errors_only():
    log = ("     0.00ns INFO     cocotb running logic_case\n"
           "ERROR: /x/rtl/idle.sv:105: idle: count_zero 0 with count 0\n"
           "       Time: 78000  Scope: lane_logic.idle_control\n"
           "  10.00ns ERROR    cocotb Test failed\n"
           "ERROR: rtl/seq.sv:700: seq: state 0000 is not one-hot\n")
    assert logic_bench.fired_checks(log) == ["idle.sv:105: idle: count_zero 0 with count 0",
                                             "seq.sv:700: seq: state 0000 is not one-hot"]
    assert logic_bench.fired_checks("") == []
    assert logic_bench.fired_checks("ERROR: no file or line here\n") == []


@pytest.mark.parametrize("count", [0, 1, 2])
def test_idle_stops_and_wakes_at_short_counts(tmp_path, count):
    rtl = logic_bench.RTL
    sources = [rtl / "sync2.sv", rtl / "clock_gate.sv", rtl / "idle.sv",
               logic_bench.ROOT / "tests" / "cases" / "idle_counts_tb.sv"]
    image = tmp_path / "idle.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Pidle_counts_tb.DRAIN={count}",
                    f"-Pidle_counts_tb.WAKE={count}", "-o", str(image)] + [str(s) for s in sources],
                   check=True, capture_output=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    assert f"DRAIN {count} WAKE {count}: 3 stops, 3 wakes" in log
    assert logic_bench.fired_checks(log) == []


def test_an_unknown_dout_valid_fails_the_case(tmp_path):
    patch = logic_bench.ROOT / "tests" / "faults" / "dout_valid_unknown.patch"
    shutil.copytree(logic_bench.RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    image = logic_bench.build(tmp_path / "work", tmp_path / "rtl")
    result = logic_bench.run_case(image, "nominal", logic_bench.SNAPSHOT, tmp_path / "work")
    assert "error" not in result and result["passed"] is False
    assert result["unknown"] == "lane_logic.dout_valid reads X"


def test_value_refuses_x_and_z():
    class Handle:
        _path = "lane_logic.errors"

        def __init__(self, bits):
            self.value = bits

    assert logic_tb.value(Handle("0101")) == 5
    for bits in ("01x1", "zzzz", "X"):
        with pytest.raises(logic_tb.UnknownValue, match="lane_logic.errors reads"):
            logic_tb.value(Handle(bits))
