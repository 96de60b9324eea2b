# ============================================================================================
# test_model.py: link model, peak-distortion eye, cascade and budget
# ============================================================================================

import copy
import json
import math

import numpy as np
import pytest

from boathook import budget, cascade, measure, model, prbs
from boathook.model import ModelError

UI = 500.0
DT = 2.0


def ramps(t, points):
    """Piecewise-linear wave through (time, value) points, zero outside them."""
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=0.0)


# Flat-topped pulse: main cursor 100 mV on 800..1200 ps, post-cursor 20 mV one UI later,
# crosstalk -8 mV on 750..1250 ps. The crosstalk spans more than a UI, so at the aggressor's
# worst phase two of its samples add (750 and 1250 ps): 16 mV, and over 800..1200
# h0 = 2 (100 - 20 - 16 - 12 - 5) = 94 mV. With the edges aligned it is 8 mV there.
PULSE = [(700, 0), (800, 100), (1200, 100), (1300, 20), (1700, 20), (1800, 0)]
XTALK = [(700, 0), (750, -8), (1250, -8), (1300, 0)]
BIT_PS = [10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 640.0]
BIT_MV = [-2.0, -4.0, -8.0, -16.0, -32.0, -64.0]

# Zero crossings of h0 for that pulse (worked by hand in the module's terms): on the left
# 2 u - 153 = 0 with u = t - 700, on the right 47 - 1.6 v = 0 with v = t - 1200.
H0_LEFT = 700 + 153 / 2
H0_RIGHT = 1200 + 47 / 1.6


def snapshot(pulse=PULSE, xtalk=XTALK, dcd=10.0, sensitivity=5.0, samples=7600):
    t = np.arange(samples) * DT
    delay = [sum(BIT_PS[i] for i in range(7) if c >> i & 1) for c in range(128)]
    thr = [40.0 + sum(BIT_MV[i] for i in range(6) if c >> i & 1) for c in range(64)]
    return {"corner": "tt", "vdd": 1.8, "temp": 25.0, "ui_ps": UI,
            "pulse": {"dt_ps": DT, "p_mv": ramps(t, pulse).tolist(),
                      "x_mv": ramps(t, xtalk).tolist(), "t_pad_ps": 600.0},
            "clock": {"lat_q_ps": 300.0, "lat_e_ps": 2000.0, "lat_o_ps": 2000.0 + dcd,
                      "aperture_e_ps": 40.0, "aperture_o_ps": 42.0, "dcd_ps": dcd,
                      "supply_ps_per_v": -800.0},
            "delay": {"d0_ps": 1800.0, "bit_ps": BIT_PS, "d63_ps": delay[63],
                      "d127_ps": delay[127], "gamma_per_ps": 0.0, "gamma2_per_ps2": 0.0,
                      "d_ps": delay},
            "trim": {"thr0_mv": 40.0, "bit_mv": BIT_MV, "thr_mv": thr},
            "slicer": {"sensitivity_mv": sensitivity}}


@pytest.fixture
def link():
    return model.Link.from_snapshot(snapshot())


# --- peak-distortion eye ----------------------------------------------------------------------

def test_height_with_offset_and_sensitivity(link):
    result = model.pda(link)
    assert result.height_mv == pytest.approx(94.0, abs=1e-6)
    assert result.height_e_mv == pytest.approx(94.0, abs=1e-6)
    assert result.height_o_mv == pytest.approx(94.0, abs=1e-6)
    assert model.pda(link, offset_mv=0.0).height_mv == pytest.approx(118.0, abs=1e-6)


def test_terms_add_up(link):
    terms = model.terms(link, 1000.0)
    assert (terms.cursor, terms.isi, terms.xtalk) == pytest.approx((200.0, 40.0, 32.0))
    assert (terms.offset, terms.sensitivity) == pytest.approx((24.0, 10.0))
    assert terms.height == pytest.approx(94.0)
    # worst where x's samples at 750 and 1250 ps fall on the victim's instant: 1000 - 750 + 500
    assert terms.xtalk_shift_ps == pytest.approx(250.0)
    assert terms.xtalk_aligned == pytest.approx(16.0)


def test_width_shrinks_by_jitter_on_both_sides(link):
    result = model.pda(link)
    assert result.width_e_ui * UI == pytest.approx((H0_RIGHT - 30) - (H0_LEFT + 30), abs=0.01)
    bare = model.pda(link, jitter_ps=0.0, dcd_mismatch_ps=0.0, skew_mismatch_ps=0.0)
    assert bare.width_e_ui * UI == pytest.approx(H0_RIGHT - H0_LEFT, abs=0.01)


@pytest.mark.parametrize("dcd", [10.0, -10.0])
def test_odd_slicer_window_both_signs(dcd):
    link = model.Link.from_snapshot(snapshot(dcd=dcd))
    result = model.pda(link)
    assert result.left_ps == pytest.approx(H0_LEFT + 30 + 15 + 10 - dcd, abs=0.01)
    assert result.right_ps == pytest.approx(H0_RIGHT - 30 - 15 - 10 - dcd, abs=0.01)
    assert result.width_o_ui * UI == pytest.approx(H0_RIGHT - H0_LEFT - 110, abs=0.01)


@pytest.mark.parametrize("dcd_mismatch, skew_mismatch", [(15.0, 4.0), (4.0, 15.0)])
def test_odd_slicer_carries_both_mismatch_terms(link, dcd_mismatch, skew_mismatch):
    result = model.pda(link, dcd_mismatch_ps=dcd_mismatch, skew_mismatch_ps=skew_mismatch)
    assert result.odd_spread_ps == pytest.approx(19.0)
    assert result.width_o_ui * UI == pytest.approx(H0_RIGHT - H0_LEFT - 2 * (30 + 19), abs=0.01)
    assert result.width_e_ui * UI == pytest.approx(H0_RIGHT - H0_LEFT - 60, abs=0.01)


def test_negative_skew_allowance_fails(link):
    with pytest.raises(ModelError, match="allowances"):
        model.pda(link, skew_mismatch_ps=-1.0)


def test_odd_slicer_shift():
    link = model.Link.from_snapshot(snapshot(dcd=40.0))
    result = model.pda(link, jitter_ps=0.0, dcd_mismatch_ps=0.0, skew_mismatch_ps=0.0)
    t = result.phases_ps
    assert np.allclose(result.h_o_mv, model.h0(link, t + 40.0, model.OFFSET_MV), atol=1e-9)
    assert np.allclose(result.h_e_mv, model.h0(link, t, model.OFFSET_MV), atol=1e-9)


@pytest.mark.parametrize("side", [-1, 1])
def test_jitter_worst_side_either_order(side):
    # a dip on one side of the flat top only: the window's worst must be found on that side
    base = [(700, 0), (800, 100), (1200, 100), (1300, 0)]
    dip = [(1000 + side * 20 - 5, 100), (1000 + side * 20, 60), (1000 + side * 20 + 5, 100)]
    points = sorted(base + dip)
    link = model.Link.from_snapshot(snapshot(pulse=points, xtalk=[(0, 0), (1, 0)]))
    h = model.window_min(link, np.array([1000.0]), -30.0, 30.0, 0.0)
    assert h[0] == pytest.approx(2 * (60 - 5), abs=1e-9)
    h_far = model.window_min(link, np.array([1000.0 - side * 40]), -30.0, 30.0, 0.0)
    assert h_far[0] == pytest.approx(2 * (100 - 5), abs=1e-9)
    h_odd = model.window_min(link, np.array([1000.0 - side * 40]), side * 60 - 5, side * 60 + 5, 0.0)
    assert h_odd[0] == pytest.approx(2 * (60 - 5), abs=1e-9)


def test_window_min_matches_dense_search(link):
    t = np.array([760.0, 803.3, 1000.0, 1187.9, 1225.0])
    got = model.window_min(link, t, -30.0, 30.0, 12.0)
    for ti, gi in zip(t, got):
        dense = model.h0(link, np.linspace(ti - 30, ti + 30, 6001), 12.0).min()
        assert gi == pytest.approx(dense, abs=1e-6)


def test_error_rate_estimate_known_answer(link):
    result = model.pda(link)
    # each tail by hand: half height 47 mV against 100 mV rms, each edge against its own sigma
    edge = min(result.best_phase_ps - result.left_ps, result.right_ps - result.best_phase_ps)
    got = model.ber_log10(result, noise_mv=100.0, rj_ps=edge)
    q = 0.5 * math.erfc(0.47 / math.sqrt(2)) + 0.5 * math.erfc(1 / math.sqrt(2))
    far = max(result.best_phase_ps - result.left_ps, result.right_ps - result.best_phase_ps)
    q += 0.5 * math.erfc(far / edge / math.sqrt(2))
    assert got == pytest.approx(math.log10(q), abs=1e-9)


# --- crosstalk at the aggressor's worst phase ---------------------------------------------------

def spike(t_ps, mv, half_ps=8):
    return [(t_ps - half_ps, 0), (t_ps, mv), (t_ps + half_ps, 0)]


# -3 mV on 900..1100 ps, which the victim's instant at 1000 ps meets with the edges aligned, and
# a 9 mV spike at 1362 ps, 8 ps wide each side, which only a shifted aggressor meets: the worst
# is the spike, the aggressor 138 ps late against 1000 ps. A sweep in 20 ps steps misses it.
BROAD = [(890, 0), (900, -3), (1100, -3), (1110, 0)]


def test_crosstalk_worst_phase_known_spike():
    link = model.Link.from_snapshot(snapshot(xtalk=BROAD + spike(1362, 9.0)))
    assert model.worst_xtalk(link) == pytest.approx((9.0, 362.0))
    terms = model.terms(link, 1000.0)
    assert terms.xtalk == pytest.approx(18.0)
    assert terms.xtalk_aligned == pytest.approx(6.0)
    assert terms.xtalk_shift_ps == pytest.approx(138.0)
    # 2 (100 - 20 - 9 - 12 - 5); with the edges aligned it would read 2 (100 - 20 - 3 - 17) = 120
    assert model.pda(link).height_mv == pytest.approx(108.0, abs=1e-6)
    assert model.h0(link, np.array([1000.0]), 12.0)[0] == pytest.approx(108.0)


@pytest.mark.parametrize("first, second", [(7.0, -5.0), (-5.0, 7.0)])
def test_crosstalk_worse_of_two_phases_either_order(first, second):
    link = model.Link.from_snapshot(snapshot(xtalk=spike(1100, first) + spike(1362, second)))
    value, tau = model.worst_xtalk(link)
    assert value == pytest.approx(7.0)
    assert tau == pytest.approx(100.0 if abs(first) > abs(second) else 362.0)


# --- error-rate estimate at the trained instants ------------------------------------------------

def q_tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def test_error_rate_at_trained_instants_known_answer(link):
    # code 30 puts slicer_e at 2000 ps, two UIs after 1000 ps on the flat top, and slicer_o
    # 10 ps later; slicer_e's window is 30 ps each side, slicer_o's 30 + 15 + 10 ps
    result = model.pda(link)
    instants = model.code_instants(link, 30)
    assert (instants["e"], instants["o"]) == pytest.approx((2000.0, 2010.0))

    # noise alone: half of 94 mV against 47 mV rms is one sigma
    rates = model.error_rates(link, result, instants, noise_mv=47.0, rj_ps=1.0)
    for rate in rates.values():
        assert rate.height_mv == pytest.approx(94.0, abs=1e-6)
        assert rate.log10 == pytest.approx(math.log10(q_tail(1.0)), abs=1e-9)

    # random jitter alone: slicer_e 193.5 and 199.375 ps to its edges, slicer_o 178.5 and
    # 164.375 ps, each against 50 ps rms
    rates = model.error_rates(link, result, instants, noise_mv=1.0, rj_ps=50.0)
    e, o = rates["e"], rates["o"]
    assert (e.t_ps, o.t_ps) == pytest.approx((1000.0, 1010.0))
    assert (e.early_ps, e.late_ps) == pytest.approx((193.5, 199.375), abs=1e-6)
    assert (o.early_ps, o.late_ps) == pytest.approx((178.5, 164.375), abs=1e-6)
    assert e.log10 == pytest.approx(math.log10(q_tail(3.87) + q_tail(3.9875)), abs=1e-6)
    assert o.log10 == pytest.approx(math.log10(q_tail(3.57) + q_tail(3.2875)), abs=1e-6)
    assert model.worse(rates) is o


@pytest.mark.parametrize("dcd, worse_slicer", [(40.0, "o"), (-40.0, "e")])
def test_error_rate_worse_slicer_either_order(dcd, worse_slicer):
    # code 42 puts slicer_e at 1120 ps, 79.375 ps before its right edge; slicer_o 40 ps later
    # has 14.375 ps left, 40 ps earlier 94.375 ps
    link = model.Link.from_snapshot(snapshot(dcd=dcd))
    result = model.pda(link)
    rates = model.error_rates(link, result, model.code_instants(link, 42), noise_mv=1.0,
                              rj_ps=10.0)
    other = "e" if worse_slicer == "o" else "o"
    assert rates["e"].late_ps == pytest.approx(79.375, abs=1e-6)
    assert rates["o"].late_ps == pytest.approx(79.375 - 15 - 10 - dcd, abs=1e-6)
    assert rates[worse_slicer].log10 > rates[other].log10 + 1
    assert model.worse(rates).slicer == worse_slicer
    figures = model.error_rate_figures(rates)
    assert figures["ber_log10_estimate"] == rates[worse_slicer].log10
    assert figures[f"ber_log10_{other}_estimate"] == rates[other].log10


def test_lane_prints_the_estimate_at_its_trained_code(link, capsys):
    from boathook import lane
    result = model.pda(link)
    figures = lane.error_rate(link, result, 42)
    rates = model.error_rates(link, result, model.code_instants(link, 42))
    assert figures["ber_log10_estimate"] == rates["o"].log10
    assert figures["ber_log10_e_estimate"] == rates["e"].log10
    assert (figures["ber_noise_mv_rms"], figures["ber_rj_ps_rms"]) == (1.0, 2.0)
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"# {model.error_rate_line(link, result, rates)}"]


def test_error_rate_outside_the_eye_is_one_half(link):
    # code 55 puts slicer_e at 1250 ps, past its right edge at 1199.375 ps
    result = model.pda(link)
    rates = model.error_rates(link, result, model.code_instants(link, 55))
    assert rates["e"].t_ps == pytest.approx(1250.0)
    assert rates["e"].log10 == pytest.approx(math.log10(0.5))
    assert model.error_rate_figures(rates)["ber_log10_estimate"] == pytest.approx(math.log10(0.5))


def test_error_rate_bad_instant_fails(link):
    result = model.pda(link)
    with pytest.raises(ModelError, match="finite"):
        model.error_rate(link, result, "e", float("nan"))
    with pytest.raises(ModelError, match="finite"):
        model.error_rate(link, result, "o", "1000")
    with pytest.raises(ModelError, match="slicer"):
        model.error_rate(link, result, "x", 1000.0)
    with pytest.raises(ModelError, match="'e' and 'o'"):
        model.error_rates(link, result, {"e": 1000.0})


def test_trained_instants_from_a_run(link):
    assert model.trained_instants({"snapshot": snapshot()}, link) is None
    got = model.trained_instants({"snapshot": snapshot(), "trained": {"delay": 30}}, link)
    assert (got["e"], got["o"]) == pytest.approx((2000.0, 2010.0))
    inside = snapshot()
    inside["trained"] = {"instant_e_ps": 1110.0, "instant_o_ps": 1120.0}
    got = model.trained_instants({"snapshot": inside}, link)
    assert (got["e"], got["o"]) == pytest.approx((1110.0, 1120.0))
    lane_run = {"snapshot": snapshot(), "trained": {"trim_e": 33, "trim_o": 31, "delay": 42,
                                                    "instant_e_ps": 2120.0,
                                                    "instant_o_ps": 2130.0}}
    got = model.trained_instants(lane_run, link)
    assert (got["e"], got["o"]) == pytest.approx((2120.0, 2130.0))


@pytest.mark.parametrize("trained, reason", [
    ([30], "not a dict"),
    ({}, "neither instants nor a delay code"),
    ({"delay": 128}, "delay code"),
    ({"delay": "30"}, "delay code"),
    ({"instant_e_ps": 1000.0}, "not the other"),
    ({"instant_o_ps": 1000.0}, "not the other"),
    ({"instant_e_ps": 1000.0, "instant_o_ps": float("nan")}, "finite"),
    ({"instant_e_ps": "1000", "instant_o_ps": 1010.0}, "finite"),
    ({"delay": 30, "instant_e_ps": 2000.0, "instant_o_ps": 2000.0}, "not those of its delay code"),
    ({"delay": 31, "instant_e_ps": 2000.0, "instant_o_ps": 2010.0}, "not those of its delay code"),
])
def test_garbled_trained_instants_fail(link, trained, reason):
    with pytest.raises(ModelError, match=reason):
        model.trained_instants({"snapshot": snapshot(), "trained": trained}, link)


def test_two_different_trained_entries_fail(link):
    inside = snapshot()
    inside["trained"] = {"delay": 31}
    with pytest.raises(ModelError, match="two different"):
        model.trained_instants({"snapshot": inside, "trained": {"delay": 30}}, link)


# --- snapshot reading ---------------------------------------------------------------------------

def broken(edit):
    snap = copy.deepcopy(snapshot())
    edit(snap)
    return snap


@pytest.mark.parametrize("edit, reason", [
    (lambda s: s.pop("clock"), "lacks clock"),
    (lambda s: s["clock"].pop("dcd_ps"), "lacks clock.dcd_ps"),
    (lambda s: s["pulse"]["p_mv"].__setitem__(10, float("nan")), "NaN"),
    (lambda s: s["pulse"].__setitem__("p_mv", s["pulse"]["p_mv"][:7000]), "fewer than 30"),
    (lambda s: s["pulse"].__setitem__("dt_ps", "2"), "not a finite number"),
    (lambda s: s["delay"]["d_ps"].__setitem__(5, 51.0), "interaction table of delay.bit_ps"),
    (lambda s: s["delay"].__setitem__("gamma_per_ps", 1e-4), "interaction table of delay.bit_ps"),
    (lambda s: s["delay"].pop("gamma2_per_ps2"), "lacks delay.gamma2_per_ps2"),
    (lambda s: s["delay"].__setitem__("d127_ps", 1200.0), "delay.d127_ps"),
    (lambda s: s["delay"].__setitem__("d_ps", s["delay"]["d_ps"][:127]), "not 128"),
    (lambda s: s["trim"]["thr_mv"].__setitem__(63, 0.0), "trim.bit_mv"),
    (lambda s: s["clock"].__setitem__("dcd_ps", 25.0), "lat_o_ps - lat_e_ps"),
    (lambda s: s["slicer"].__setitem__("sensitivity_mv", -1.0), "negative"),
    (lambda s: s["pulse"].__setitem__("p_mv", [0.0] * 7600), "no positive peak"),
])
def test_garbled_snapshot_fails(edit, reason):
    with pytest.raises(ModelError, match=reason):
        model.Link.from_snapshot(broken(edit))


def test_delay_table_with_interaction_loads():
    snap = snapshot()
    table = measure.interaction_table(BIT_PS, 2e-5, 1e-8)
    snap["delay"].update(gamma_per_ps=2e-5, gamma2_per_ps2=1e-8, d63_ps=float(table[63]),
                         d127_ps=float(table[127]), d_ps=table.tolist())
    link = model.Link.from_snapshot(snap)
    # code 3: S = 30, S^2 - Q = 400, so 30 + 400 (2e-5 + 30e-8) = 30.0092
    assert link.phase_ps("e", 3) == pytest.approx(2000.0 + 30.0092 - 300.0)


def test_not_a_snapshot_fails():
    with pytest.raises(ModelError):
        model.Link.from_snapshot(["corner", "tt"])
    with pytest.raises(ModelError, match="lacks"):
        model.Link.from_snapshot({})


# --- codes and sampling ---------------------------------------------------------------------------

def test_phase_arithmetic(link):
    assert link.phase_ps("e", 0) == pytest.approx(1700.0)
    assert link.phase_ps("e", 5) == pytest.approx(2000.0 + 50.0 - 300.0)
    assert link.phase_ps("o", 5) == pytest.approx(2010.0 + 50.0 - 300.0)
    assert link.phase_ps("o", 127) == pytest.approx(2010.0 + 1270.0 - 300.0)
    with pytest.raises(ModelError):
        link.phase_ps("x", 5)
    with pytest.raises(ModelError):
        link.phase_ps("e", 128)
    with pytest.raises(ModelError):
        link.phase_ps("e", 2.0)


def test_threshold_table(link):
    assert link.threshold_mv(0) == pytest.approx(40.0)
    assert link.threshold_mv(33) == pytest.approx(40.0 - 2.0 - 64.0)
    with pytest.raises(ModelError):
        link.threshold_mv(64)


def hand_wave(bits, agg, shift, t):
    """sum_j a_j p(t - j UI) + sum_j b_j x(t - j UI - shift), bits repeated 20 times before."""
    a = 2 * np.array(bits) - 1
    b = 2 * np.array(agg) - 1
    v = np.zeros_like(t)
    for j in range(-20 * len(bits), len(bits) + 4):
        v += a[j % len(a)] * ramps(t - j * UI, PULSE)
        v += b[j % len(b)] * ramps(t - j * UI - shift, XTALK)
    return v


def test_sample_against_hand_sum(link):
    bits = [1, 0, 0, 1, 1, 0, 1]
    agg = [0, 1, 1]
    t = 1030.0
    got = link.sample(bits, t, agg_bits=agg, agg_shift_ps=70.0)
    want = hand_wave(bits, agg, 70.0, t + np.arange(len(bits)) * UI)
    assert np.allclose(got, want, atol=1e-9)
    quiet = link.sample(bits, t, agg_bits=agg, agg_shift_ps=70.0, crosstalk=False)
    assert np.allclose(quiet, hand_wave(bits, [0], 1e9, t + np.arange(len(bits)) * UI))


def test_model_eye_against_hand_built(link):
    bits = prbs.prbs7(127)
    agg = prbs.prbs15(300)
    t = np.arange(0, (127 + 12) * UI, DT)
    v = hand_wave(bits, agg, 130.0, t)
    lag, want = measure.find_eye(t * 1e-12, v * 1e-3, 0.0, UI * 1e-12, bits, 8)
    got = model.model_eye(link, bits, agg, 130.0)
    assert got.height == pytest.approx(want.height, abs=1e-9)
    assert (got.left, got.right) == pytest.approx((want.left, want.right), abs=1e-14)
    margins = model.predicted_margins(link, 5, bits, agg, 130.0)
    for slicer in ("e", "o"):
        early, late = measure.margins(link.phase_ps(slicer, 5) * 1e-12, want)
        assert margins[slicer] == pytest.approx((early * 1e12, late * 1e12), abs=1e-3)


def test_bad_bits_fail(link):
    with pytest.raises(ModelError):
        link.sample([0, 2, 1], 1000.0)
    with pytest.raises(ModelError):
        link.sample([], 1000.0)


# --- cascade ----------------------------------------------------------------------------------

def test_abcd_cascade_rc_known_answer():
    # source R into a shunt C, then a series R into a shunt C: two-section RC ladder by hand
    f = np.array([0.0, 1e8, 1e9, 5e9])
    w = 2j * np.pi * f
    r1, c1, r2, c2 = 100.0, 1e-12, 300.0, 0.5e-12
    one = np.ones((len(f), 1, 1))
    chain = cascade.chain(cascade.series(r1 * one), cascade.shunt(w[:, None, None] * c1),
                          cascade.series(r2 * one), cascade.shunt(w[:, None, None] * c2))
    got = cascade.far_end(chain, np.ones((len(f), 1)))[:, 0]
    want = 1 / ((1 + r1 * w * c1) * (1 + r2 * w * c2) + r1 * w * c2)
    assert np.allclose(got, want, rtol=1e-12)
    # at 1 GHz: (1 + 0.6283j)(1 + 0.9425j) + 0.3142j = 0.4078 + 1.8850j, |H| = 1 / 1.9286
    assert abs(got[2]) == pytest.approx(0.5185, abs=1e-4)
    assert got[0] == pytest.approx(1.0)


def test_abcd_from_admittance_of_series_element():
    f = np.array([1e6, 1e9])
    z = 50 + 2j * np.pi * f * 1e-9
    y = np.empty((len(f), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / z
    y[:, 0, 1] = y[:, 1, 0] = -1 / z
    abcd = cascade.abcd_from_y(y)
    assert np.allclose(abcd[:, 0, 0], 1) and np.allclose(abcd[:, 1, 1], 1)
    assert np.allclose(abcd[:, 0, 1], z) and np.allclose(abcd[:, 1, 0], 0, atol=1e-15)


def test_pulse_from_step():
    step = np.concatenate((np.zeros(50), np.ones(2000)))
    p = cascade.pulse_of_step(step, 250)
    assert p.max() == pytest.approx(0.5)
    assert np.count_nonzero(p) == 250


# --- budget -----------------------------------------------------------------------------------

def test_budget_without_model_json_fails(tmp_path, capsys):
    assert budget.main(["--route-mm", "5", "--corner", "ss", "--build", str(tmp_path)]) != 0
    assert "no model.json" in capsys.readouterr().err


def test_budget_garbled_model_json_fails(tmp_path, capsys):
    folder = tmp_path / "ss" / "spec"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"snapshot": {"corner": "ss"}}))
    assert budget.main(["--route-mm", "5", "--corner", "ss", "--build", str(tmp_path)]) != 0
    assert "model.json" in capsys.readouterr().err


def test_budget_terms_of_a_known_pulse(tmp_path, capsys):
    folder = tmp_path / "tt" / "spec"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps({"snapshot": snapshot(), "figures": {}}))
    assert budget.main(["--route-mm", "5", "--corner", "tt", "--build", str(tmp_path)]) == 0
    rows = {}
    for line in capsys.readouterr().out.splitlines():
        label, _, value = line.rpartition(" ")
        rows[label.strip().split(" (")[0]] = value
    assert rows["cursor at the worst instant"] == "200.0"
    assert rows["ISI, 2 sum |p| at the other cursors"] == "-40.0"
    assert rows["crosstalk, 2 sum |x| at its worst"] == "-32.0"
    assert rows["trimmed offset, 2 x 12 mV"] == "-24.0"
    assert rows["eye height left"] == "94.0"
    assert rows["30 ps peak jitter, both sides"] == "-60.0"
    assert rows["DCD between the slicers"] == "-30.0"
    assert rows["delay chains' spacing"] == "-20.0"
    assert rows["ISI and crosstalk closure, offset and sensitivity taken"] == "-47.1"
    assert rows["eye width"] == "342.9"


def budget_run(tmp_path, capsys, run):
    folder = tmp_path / "tt" / "spec"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(run))
    code = budget.main(["--route-mm", "5", "--corner", "tt", "--build", str(tmp_path)])
    out, err = capsys.readouterr()
    return code, [line for line in out.splitlines() if "error rate" in line], err


def test_budget_without_a_trained_code_says_so(tmp_path, capsys):
    code, lines, _ = budget_run(tmp_path, capsys, {"snapshot": snapshot(), "figures": {}})
    assert code == 0 and len(lines) == 1
    assert "trained no code" in lines[0]
    assert "10^" not in lines[0]


def test_budget_error_rate_at_the_trained_instants(tmp_path, capsys):
    # code 42: slicer_o 54.375 ps from its right edge, slicer_e 79.375 ps
    # the trained entry as the lane writes it
    trained = {"trim_e": 33, "trim_o": 33, "delay": 42, "vdd": 1.8, "temp": 25.0,
               "instant_e_ps": 2120.0, "instant_o_ps": 2130.0}
    run = {"snapshot": snapshot(), "figures": {}, "trained": trained}
    code, lines, _ = budget_run(tmp_path, capsys, run)
    assert code == 0 and len(lines) == 1
    link = model.Link.from_snapshot(snapshot())
    rates = model.error_rates(link, model.pda(link), model.code_instants(link, 42))
    assert rates["o"].log10 > rates["e"].log10
    assert f"10^{rates['o'].log10:.1f} at the trained instants" in lines[0]
    assert f"slicer_e 10^{rates['e'].log10:.1f}" in lines[0]
    for allowance in ("1 mV rms Gaussian noise", "2 ps rms random jitter", "12 mV trimmed offset",
                      "30 ps peak jitter",
                      "10.0 ps duty error with 15 ps clock amplifier mismatch and 10 ps delay chain "
                      "mismatch at the odd slicer",
                      "5.00 mV slicer sensitivity"):
        assert allowance in lines[0]


def test_budget_garbled_trained_entry_fails(tmp_path, capsys):
    run = {"snapshot": snapshot(), "figures": {}, "trained": {"instant_e_ps": 1000.0}}
    code, _, err = budget_run(tmp_path, capsys, run)
    assert code != 0
    assert "trained" in err


def test_cascade_compare_known_answer():
    per_ui = 250
    transistor = np.zeros(5000)
    transistor[400], transistor[650], transistor[150] = 100.0, -10.0, 5.0
    cascade_pulse = transistor.copy()
    cascade_pulse[400], cascade_pulse[900] = 98.0, 4.0
    error = cascade.compare(cascade_pulse, transistor, UI, DT)
    assert error["peak_err_pct"] == pytest.approx(-2.0)
    assert error["isi_err_pct"] == pytest.approx(4.0)
    assert error["err_pct"] == pytest.approx(4.0)
    assert error["edge_ps"] == pytest.approx(0.0)
    assert cascade.isi_at_peak(transistor, per_ui) == pytest.approx((100.0, 15.0))


def test_cascade_data_garbled_fails():
    with pytest.raises(cascade.CascadeError):
        cascade.Parts.from_json({"freq_hz": [1e6, 1e7]})


def test_cascade_deck_feeds_the_source_from_vdd_tx():
    supply = {}
    for line in cascade.deck("h.spice", "n.spice").splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and not words[-1].startswith("sky130"):
            supply[words[0].lower()] = words[-3]
    for name in ("xsa", "xsd", "xst", "xpad_sap", "xpad_stn"):
        assert supply[name] == "vdd_tx", name
    for name in ("xpad_vp", "xterm_v", "xsve", "xtwo", "xpad_bn"):
        assert supply[name] == "vdd", name
    deck = cascade.deck("h.spice", "n.spice")
    assert "Xst1p st stz vdd_tx vdd_tx" in deck and "rb_sap sap vcm_tx" in deck
    assert "vcm_tx vcm_tx 0 {vdd_tx/2}" in deck and "vcm vcm 0 {vdd/2}" in deck


@pytest.mark.parametrize("line", ["", ".param vdd_tx = high\n"])
def test_cascade_without_vdd_tx_fails(tmp_path, line):
    header = tmp_path / "header.spice"
    header.write_text(f".temp 25\n.param vdd = 1.8\n{line}")
    with pytest.raises(cascade.CascadeError, match="vdd_tx"):
        cascade.characterise(header, tmp_path / "netlist.spice", tmp_path / "cascade")
    assert not (tmp_path / "cascade").exists()


def test_cascade_settles_where_the_divider_says():
    # an ideal 1 V step behind Rs || Cs, seen through 1 kohm per leg as the bench sees it;
    # at 5 mm the far end must settle at Rt / (Rs + 400 + Rt) with no slow error from the
    # source's pole near 100 MHz
    rs, cs, rt, dt = 16e3, 105e-15, 1e3, 1.0
    n = 2 ** 16
    f = np.fft.rfftfreq(n, dt * 1e-12)
    z = rs / (1 + 2j * np.pi * f * rs * cs)
    t = np.arange(n) * dt - cascade.T_BEFORE_PS
    source = 1e3 * np.clip((t - 50) / 20, 0, 1)
    loaded = np.cumsum(np.fft.irfft(np.fft.rfft(np.diff(source, prepend=0.0))
                                    * cascade.R_BIAS / (cascade.R_BIAS + z), n))
    grid = np.logspace(6, 11, 201)
    y = (1 / rt + 2j * np.pi * grid * 170e-15)[:, None, None] * np.eye(2)[None]
    parts = cascade.Parts(grid, rs / (1 + 2j * np.pi * grid * rs * cs), y, y, dt, loaded[:13000])
    p, _ = cascade.pulses(parts, 5, UI, DT, 8000)
    settled = 2 * p.sum() * DT / UI
    assert settled == pytest.approx(1e3 * rt / (rs + 400 + rt), rel=2e-3)
