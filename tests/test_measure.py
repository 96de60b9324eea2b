"""Known answers and failure cases for boathook.measure.

Eyes come from synthetic trapezoidal NRZ waveforms with linear edges, whose heights and widths
follow in closed form; the wrdata case is a real ngspice file (tests/cases/rc_wrdata.sp).
"""

from pathlib import Path

import numpy as np
import pytest

from boathook.measure import (
    Eye, MeasureError, bit_sum_table, compare_bits, crossings, edge_check, energy_per_bit,
    delays_near, exp_settling, eye, find_eye, flip_boundary, interaction_fit, interaction_table,
    launch_delays, margins,
    paired_delays,
    read_wrdata, sample, settled_swing, step_pulse,
)
from boathook.prbs import prbs7

CASES = Path(__file__).parent / "cases"
UI = 500e-12


def nrz(levels, ui, tr, delay=0.0, jitter=0.0, tail=3):
    """Trapezoidal NRZ as PWL breakpoints (t, v).

    Bit k holds levels[k] over [delay + k*ui, delay + (k+1)*ui); each change of level is a
    linear edge of duration tr centred on its boundary, moved by +jitter/2 at even boundaries and
    -jitter/2 at odd ones. The waveform holds the last level for `tail` more UIs.
    """
    t = [-ui]
    v = [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            centre = delay + k * ui + (jitter / 2 if k % 2 == 0 else -jitter / 2)
            if t[-1] < centre - tr / 2:                 # edges a UI long touch: no flat part
                t.append(centre - tr / 2)
                v.append(levels[k - 1])
            t.append(centre + tr / 2)
            v.append(levels[k])
    t.append(delay + (len(levels) + tail) * ui)
    v.append(levels[-1])
    return np.array(t), np.array(v)


def on_grid(t, v, step=1e-12):
    """The PWL waveform sampled on a uniform grid, as a simulator's output would be."""
    grid = np.arange(t[0], t[-1], step)
    return grid, np.interp(grid, t, v)


def levels_of(bits, amplitude):
    return [amplitude if b else -amplitude for b in bits]


# --- read_wrdata --------------------------------------------------------------------------------

def test_read_wrdata_real_ngspice_file():
    d = read_wrdata(CASES / "rc_wrdata.txt", ["v(out)", "i(vin)", "V(IN)"])
    assert set(d) == {"time", "v(out)", "i(vin)", "V(IN)"}
    assert len(d["time"]) == 24
    assert d["time"][-1] == pytest.approx(3e-9)
    assert d["V(IN)"][-1] == pytest.approx(1.0)
    # RC step, tau = 1 ns: v(out) = 1 - exp(-t/tau) at 3 ns (10 ps ramp, coarse steps: 5 mV)
    assert d["v(out)"][-1] == pytest.approx(1 - np.exp(-3.0), abs=5e-3)
    # ngspice's source current runs from + through the source to -: delivering power reads < 0
    expected = -(d["V(IN)"] - d["v(out)"]) / 1e3
    assert np.allclose(d["i(vin)"], expected, rtol=1e-6, atol=1e-12)


def write_variant(tmp_path, edit):
    """A copy of the real file with lines changed by edit(lines) -> lines."""
    lines = (CASES / "rc_wrdata.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_line(k, text):
    return lambda lines: lines[:k] + [text] + lines[k + 1:]


@pytest.mark.parametrize("edit", [
    lambda lines: [],                                             # empty
    lambda lines: lines[:1],                                      # header only
    lambda lines: [lines[0].replace("v(out)", "v(o)")] + lines[1:],  # name missing
    lambda lines: lines[1:],                                      # no header
    replace_line(5, " 8e-13 8e-02 abc -8e-5"),                   # not a number
    replace_line(5, " 8e-13 8e-02 3e-05"),                       # column short
    replace_line(5, " 8e-13 8e-02 3e-05 -8e-5 1.0"),             # column extra
    replace_line(5, " 8e-13 nan 3e-05 -8e-5"),                   # NaN
    replace_line(5, " 4e-13 8e-02 3e-05 -8e-5"),                 # time repeats the row before
    replace_line(5, " 1e-13 8e-02 3e-05 -8e-5"),                 # time goes back
    lambda lines: [" time v(in) time v(out)"] + [" ".join(l.split()[:2] * 2) for l in lines[1:]],
])
def test_read_wrdata_garbled_fails(tmp_path, edit):
    path = write_variant(tmp_path, edit)
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(in)", "v(out)"])


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt", ["v(out)"])


# --- sample -------------------------------------------------------------------------------------

def test_sample_interpolates_and_refuses_outside():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert np.allclose(sample(t, v, [0.25e-9, 1.5e-9, 2e-9]), [0.25, 0.0, -1.0])
    for bad in ([-1e-12], [2.001e-9]):
        with pytest.raises(MeasureError):
            sample(t, v, bad)


# --- compare_bits -------------------------------------------------------------------------------

def test_compare_finds_lag_and_counts_errors():
    sent = prbs7(127)
    received = [1, 0, 1] + sent + [0] * 10
    r = compare_bits(sent, received, 10)
    assert (r.shift, r.bits, r.errors) == (3, 127, 0)
    received[3 + 20] ^= 1
    received[3 + 100] ^= 1
    r = compare_bits(sent, received, 10)
    assert (r.shift, r.bits, r.errors) == (3, 127, 2)


def test_compare_does_not_search_inversion():
    sent = prbs7(127)
    received = [0] * 2 + [1 - b for b in sent] + [0] * 8
    r = compare_bits(sent, received, 8)
    assert r.errors >= 40


def test_compare_picks_fewest_errors_in_both_orders():
    pattern = [0, 0, 0, 1, 0, 1, 1, 1]
    sent = pattern * 8                                  # 64 bits; shifts 1 and 9 both align
    received = [1] + (pattern * 10)[:80]
    assert compare_bits(sent, received, 12).shift == 1  # tie: the smaller shift
    early = list(received)
    early[3] ^= 1                                       # seen by shift 1 only
    r = compare_bits(sent, early, 12)
    assert (r.shift, r.errors) == (9, 0)
    late = list(received)
    late[70] ^= 1                                       # seen by shift 9 only
    r = compare_bits(sent, late, 12)
    assert (r.shift, r.errors) == (1, 0)


def test_compare_overlap_shrinks_and_empty_fails():
    r = compare_bits([1, 0, 1, 1], [0, 1, 0, 1, 1], 1)
    assert (r.shift, r.bits, r.errors) == (1, 4, 0)
    with pytest.raises(MeasureError):
        compare_bits([1, 0, 1], [1, 0, 1], 3)
    with pytest.raises(MeasureError):
        compare_bits([1, 0, 2], [1, 0, 1], 0)


# --- eye ----------------------------------------------------------------------------------------

def test_eye_height_and_width_of_jittered_trapezoid():
    # Edges of 60 ps, +-20 ps jitter: open from 20 ps to 480 ps, height 2 * 0.1 V at the centre.
    bits = prbs7(127)
    t, v = on_grid(*nrz(levels_of(bits, 0.1), UI, 60e-12, jitter=40e-12))
    e = eye(t, v, 0.0, UI, bits)
    assert e.height == pytest.approx(0.2, abs=1e-4)
    assert e.width_ui == pytest.approx(0.92, rel=0.02)
    assert e.left == pytest.approx(20e-12, abs=1e-12)
    assert e.right == pytest.approx(480e-12, abs=1e-12)
    assert 50e-12 <= e.best_phase <= 450e-12
    assert e.heights.shape == (100,)
    assert e.ui == UI


def test_eye_wraps_over_the_ui_edge():
    # Delayed by 0.9 UI: bit k is open from 470 ps to 930 ps after its slot starts.
    bits = prbs7(127)
    t, v = on_grid(*nrz(levels_of(bits, 0.1), UI, 60e-12, delay=0.9 * UI, jitter=40e-12))
    e = eye(t, v, 0.0, UI, bits)
    assert e.width_ui == pytest.approx(0.92, rel=0.02)
    assert e.left == pytest.approx(470e-12, abs=1e-12)
    assert e.right == pytest.approx(930e-12, abs=1e-12)
    assert e.best_phase == pytest.approx(495e-12)      # tallest phase within [0, ui)
    assert e.height == pytest.approx(4 * 0.1 * 25e-12 / 60e-12, rel=1e-3)


def test_eye_picks_its_tallest_phase_in_both_orders():
    # Edges as long as a UI: a diamond eye peaking 0.5 UI after the delay, 2 * 0.05 V tall.
    bits = prbs7(127)
    for delay, peak in ((0.1 * UI, 0.6 * UI), (-0.3 * UI, 0.2 * UI)):
        t, v = nrz(levels_of(bits, 0.05), UI, UI, delay=delay)
        e = eye(t, v, 0.0, UI, bits)
        assert e.best_phase == pytest.approx(peak, abs=1e-15)
        assert e.height == pytest.approx(0.1, rel=1e-6)


def test_eye_takes_the_weakest_one_and_the_strongest_zero_in_both_orders():
    bits = prbs7(127)
    ones = [k for k, b in enumerate(bits) if b]
    zeros = [k for k, b in enumerate(bits) if not b]
    for weak_one, strong_zero in ((ones[3], zeros[-3]), (ones[-3], zeros[3])):
        levels = levels_of(bits, 0.1)
        levels[weak_one] = 0.07
        levels[strong_zero] = -0.06
        t, v = nrz(levels, UI, 4e-12)                  # edges done before the first 5 ps step
        e = eye(t, v, 0.0, UI, bits)
        assert e.height == pytest.approx(0.07 - (-0.06), rel=1e-6)


def test_eye_closed_and_bad_inputs():
    bits = prbs7(127)
    t, v = nrz(levels_of(bits, 0.1), UI, 40e-12)
    closed = eye(t, -v, 0.0, UI, bits)                 # polarity slip: closed, no width
    assert closed.height < 0
    assert closed.width_ui == 0.0
    with pytest.raises(MeasureError):
        eye(t, v, 0.0, UI, [1] * 127)
    with pytest.raises(MeasureError):
        eye(t, v, 0.0, UI, [0] * 127)
    with pytest.raises(MeasureError):
        eye(t, v, -2 * UI, UI, bits)                   # samples before the waveform
    with pytest.raises(MeasureError):
        eye(t, v, 5 * UI, UI, bits)                    # samples after it


def test_find_eye_picks_tallest_lag_in_both_orders():
    bits = prbs7(127)
    for delay, lag in ((0.1 * UI, 0), (1.9 * UI, 2)):
        t, v = nrz(levels_of(bits, 0.1), UI, 60e-12, delay=delay, jitter=40e-12)
        found, e = find_eye(t, v, 0.0, UI, bits, 3)
        assert found == lag
        assert e.height == pytest.approx(0.2, abs=1e-6)
        assert e.width_ui == pytest.approx(0.92, rel=0.02)


def test_find_eye_tie_goes_to_the_smallest_lag():
    bits = [0, 1] * 20                                  # lags 0 and 2 fold the same eye
    t, v = nrz(levels_of(bits + [0, 1] * 5, 0.1), UI, 40e-12)
    found, e = find_eye(t, v, 0.0, UI, bits, 3)
    assert found == 0
    assert e.height == pytest.approx(0.2, abs=1e-9)


# --- margins ------------------------------------------------------------------------------------

def test_margins_both_signs_and_wrap():
    e = Eye(0.2, 0.92, 250e-12, 20e-12, 480e-12, np.zeros(100), UI)
    assert margins(100e-12, e) == pytest.approx((80e-12, 380e-12))
    assert margins(490e-12, e) == pytest.approx((470e-12, -10e-12))
    assert margins(10e-12, e) == pytest.approx((-10e-12, 470e-12))
    assert margins(100e-12 + 3 * UI, e) == pytest.approx((80e-12, 380e-12))
    wrapped = Eye(0.2, 0.92, 495e-12, 470e-12, 930e-12, np.zeros(100), UI)
    assert margins(100e-12, wrapped) == pytest.approx((130e-12, 330e-12))
    assert margins(480e-12, wrapped) == pytest.approx((10e-12, 450e-12))
    with pytest.raises(MeasureError):
        margins(100e-12, Eye(0.2, 0.92, 250e-12, 20e-12, 480e-12, np.zeros(100)))


# --- settled_swing ------------------------------------------------------------------------------

def test_settled_swing_of_exponential_settling():
    # 32 ones then 32 zeros at 500 ps, tau 1.4 ns, settled levels +-0.1 V; an early window is
    # read too, where the level has not settled: its exact mean checks the averaging itself.
    tau, run, a = 1.4e-9, 32 * UI, 0.1
    t = np.arange(0.0, 2 * run + 1e-15, 0.5e-12)
    high = a - 2 * a * np.exp(-t / tau)
    v_end_high = a - 2 * a * np.exp(-run / tau)
    low = -a + (v_end_high + a) * np.exp(-(t - run) / tau)
    v = np.where(t < run, high, low)
    assert settled_swing(t, v, run, 2 * run, 200e-12) == pytest.approx(0.2, rel=1e-3)

    def mean_high(t_end, w):   # exact mean of a - 2a exp(-t/tau) over [t_end - w, t_end]
        return a - 2 * a * tau / w * (np.exp(-(t_end - w) / tau) - np.exp(-t_end / tau))

    early = settled_swing(t, v, 2e-9, 2 * run, 200e-12)
    assert early == pytest.approx(mean_high(2e-9, 200e-12) + a, rel=1e-4)
    assert settled_swing(t, v, 2 * run, run, 200e-12) == pytest.approx(-0.2, rel=1e-3)
    with pytest.raises(MeasureError):
        settled_swing(t, v, run, 2 * run + 1e-9, 200e-12)
    with pytest.raises(MeasureError):
        settled_swing(t, v, 100e-12, 2 * run, 200e-12)


# --- energy_per_bit -----------------------------------------------------------------------------

def test_energy_of_constant_and_linear_current():
    t = np.linspace(0.0, 20e-9, 401)
    i = np.full_like(t, -2e-3)                          # the supply delivers 2 mA
    assert energy_per_bit(t, i, 1.8, 5e-9, 15e-9, 20) == pytest.approx(1.8e-12, rel=1e-12)
    assert energy_per_bit(t, -i, 1.8, 5e-9, 15e-9, 20) == pytest.approx(-1.8e-12, rel=1e-12)
    ramp = -1e6 * t                                     # -1 mA per ns; window ends off the grid
    a, b = 3.01e-9, 17.33e-9
    assert energy_per_bit(t, ramp, 1.8, a, b, 10) == pytest.approx(
        1.8 * 1e6 * (b * b - a * a) / 2 / 10, rel=1e-9)


def test_energy_bad_window_or_bits_fails():
    t = np.linspace(0.0, 20e-9, 401)
    i = np.full_like(t, -2e-3)
    bad = ((-1e-9, 10e-9, 10), (5e-9, 21e-9, 10), (10e-9, 5e-9, 10), (5e-9, 10e-9, 0))
    for start, stop, n in bad:
        with pytest.raises(MeasureError):
            energy_per_bit(t, i, 1.8, start, stop, n)


# --- crossings and edge_check -------------------------------------------------------------------

def test_crossings_of_triangle():
    # Triangle 0 -> 1 V over 1 ns and back: 0.25 V is crossed rising at 0.25 ns, falling at 1.75 ns.
    t = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25e-9, 2.25e-9], rtol=0, atol=1e-18)
    assert np.allclose(crossings(t, v, 0.25, "fall"), [1.75e-9, 3.75e-9], rtol=0, atol=1e-18)
    assert np.allclose(crossings(t, v, 0.25, "both"), [0.25e-9, 1.75e-9, 2.25e-9, 3.75e-9],
                       rtol=0, atol=1e-18)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.25, "up")


def clock(highs, tr=30e-12):
    """PWL clock from (start, stop, peak, floor) high pulses with 30 ps edges: each pulse rises
    from the previous floor (0 V at first) to peak at start and falls to its floor at stop."""
    t, v = [0.0], [0.0]
    for start, stop, peak, floor in highs:
        t += [start, start + tr, stop, stop + tr]
        v += [v[-1], peak, peak, floor]
    t.append(highs[-1][1] + 1e-9)
    v.append(v[-1])
    return np.array(t), np.array(v)


def test_edge_check_counts_edges_runts_and_short_pulses():
    vdd, period = 1.8, 1e-9
    clean = [(k * period + 0.1e-9, k * period + 0.6e-9, vdd, 0.0) for k in range(6)]
    assert edge_check(*clock(clean), vdd, period) == (6, 0, 0)
    high_runt = list(clean)
    high_runt[2] = (2.1e-9, 2.6e-9, 1.4, 0.0)           # crosses 0.9 V, never reaches 1.62 V
    assert edge_check(*clock(high_runt), vdd, period) == (6, 1, 0)
    low_runt = list(clean)
    low_runt[2] = (2.1e-9, 2.6e-9, vdd, 0.5)            # the next low stays above 0.18 V
    assert edge_check(*clock(low_runt), vdd, period) == (6, 1, 0)
    glitch = list(clean)
    glitch.insert(3, (2.8e-9, 2.9e-9, vdd, 0.0))        # 100 ps pulse in a 500 ps low:
    assert edge_check(*clock(glitch), vdd, period) == (7, 0, 3)  # it and both 200 ps gaps short
    with pytest.raises(MeasureError):
        edge_check([0.0, 1e-9, 1e-9], [0.0, 1.8, 0.0], vdd, period)


# --- block bench measurements -------------------------------------------------------------------

def test_step_pulse_of_single_pole_step():
    tau = 300e-12
    t = np.arange(-2e-9, 10e-9, 1e-12)
    v = 0.2 + np.where(t > 0, 0.1 * (1 - np.exp(-t / tau)), 0.0)
    p = step_pulse(t, v, 0.0, UI, 2e-12, 4000)
    k = np.arange(4000) * 2e-12
    s = lambda x: np.where(x > 0, 0.1 * (1 - np.exp(-x / tau)), 0.0)
    assert np.allclose(p, (s(k) - s(k - UI)) / 2, atol=1e-6)
    assert p[250] == pytest.approx(0.05 * (1 - np.exp(-UI / tau)), rel=1e-3)
    tail = 0.05 * (np.exp(-UI / tau) - np.exp(-2 * UI / tau))
    assert p[500] == pytest.approx(tail, rel=1e-3)     # one UI later only the tail is left


def test_step_pulse_bad_inputs_fail():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        step_pulse(t, t, 0.1e-9, UI, 2e-12, 10)        # t0 - ui before the waveform
    with pytest.raises(MeasureError):
        step_pulse(t, t, 0.6e-9, UI, 2e-12, 1000)      # runs past the end
    with pytest.raises(MeasureError):
        step_pulse(t, t, 0.6e-9, UI, -2e-12, 10)


def test_exp_settling_known_tau_and_final():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.2 - 0.15 * np.exp(-t / 1.5e-9)
    tau, final = exp_settling(t, v, 2e-9, 4e-9, 6e-9)
    assert tau == pytest.approx(1.5e-9, rel=1e-3)
    assert final == pytest.approx(0.2, abs=1e-5)
    tau, final = exp_settling(t, -v, 2e-9, 4e-9, 6e-9)
    assert tau == pytest.approx(1.5e-9, rel=1e-3)
    assert final == pytest.approx(-0.2, abs=1e-5)


def test_exp_settling_not_exponential_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        exp_settling(t, t, 2e-9, 4e-9, 6e-9)                       # ramp: ratio 1
    with pytest.raises(MeasureError):
        exp_settling(t, np.cos(t / 1e-9), 1e-9, 3e-9, 5e-9)       # ringing
    with pytest.raises(MeasureError):
        exp_settling(t, np.exp(-t / 1e-9), 1e-9, 2e-9, 5e-9)      # unequal spacing
    with pytest.raises(MeasureError):
        exp_settling(t, np.ones_like(t), 1e-9, 2e-9, 3e-9)         # flat


def test_launch_delays_from_latest_reference():
    ref = np.array([1.0, 1.5, 2.0, 2.5]) * 1e-9
    out = np.array([1.2, 1.71, 2.2, 2.72]) * 1e-9
    assert np.allclose(launch_delays(ref, out), [0.2e-9, 0.21e-9, 0.2e-9, 0.22e-9])
    with pytest.raises(MeasureError):
        launch_delays(ref, [0.9e-9])
    with pytest.raises(MeasureError):
        launch_delays(ref[::-1], out)
    with pytest.raises(MeasureError):
        launch_delays([], out)


def test_delays_near_expected_latency():
    ref = np.arange(10) * 1e-9
    out = np.array([2.52, 3.5, 7.49]) * 1e-9
    assert np.allclose(delays_near(ref, out, 2.5e-9), [2.52e-9, 2.5e-9, 2.49e-9])
    assert np.allclose(delays_near(ref, out, 0.5e-9), [0.52e-9, 0.5e-9, 0.49e-9])
    with pytest.raises(MeasureError):
        delays_near(ref, out, 2.0e-9)                      # half a period from every edge
    with pytest.raises(MeasureError):
        delays_near(ref[::-1], out, 2.5e-9)
    with pytest.raises(MeasureError):
        delays_near(ref[:1], out, 2.5e-9)


def test_paired_delays_by_index():
    ref = np.arange(6) * 1e-9
    out = ref + 2.3e-9
    assert np.allclose(paired_delays(ref, out, 2, 3), 2.3e-9)
    with pytest.raises(MeasureError):
        paired_delays(ref, out[:4], 2, 3)                  # too few output edges
    with pytest.raises(MeasureError):
        paired_delays(ref, ref - 0.1e-9, 0, 3)             # outputs before inputs
    with pytest.raises(MeasureError):
        paired_delays(ref, out, 0, 0)


def test_flip_boundary_midpoint_in_any_order():
    x = [-100, 50, 40, 45, 0]
    d = [1, 0, 1, 0, 1]
    assert flip_boundary(x, d) == pytest.approx(42.5)
    assert flip_boundary(x[::-1], d[::-1]) == pytest.approx(42.5)


def test_flip_boundary_bad_trials_fail():
    with pytest.raises(MeasureError):
        flip_boundary([1, 2, 3], [1, 1, 1])            # one side only
    with pytest.raises(MeasureError):
        flip_boundary([1, 2, 3], [1, 0, 1])            # not monotonic
    with pytest.raises(MeasureError):
        flip_boundary([1, 2], [1, 0.5])
    with pytest.raises(MeasureError):
        flip_boundary([1, 2, 3], [1, 0])


def test_bit_sum_table():
    table = bit_sum_table([1.0, 10.0, 100.0])
    assert list(table) == [0, 1, 10, 11, 100, 101, 110, 111]
    assert len(bit_sum_table(np.ones(7))) == 128
    with pytest.raises(MeasureError):
        bit_sum_table([])
    with pytest.raises(MeasureError):
        bit_sum_table([1.0, np.nan])


def test_interaction_table_by_hand():
    # weights 10, 20, 40 ps: code 3 has S = 30, S^2 - Q = 900 - 500 = 400; code 7 has S = 70,
    # S^2 - Q = 4900 - 2100 = 2800
    table = interaction_table([10.0, 20.0, 40.0], 0.001, 0.0)
    assert table[3] == pytest.approx(30.4)
    assert table[7] == pytest.approx(72.8)
    assert list(table[[0, 1, 2, 4]]) == [0, 10, 20, 40]
    table = interaction_table([10.0, 20.0, 40.0], 0.001, 1e-5)
    assert table[3] == pytest.approx(30.0 + 400 * 0.0013)
    assert table[7] == pytest.approx(70.0 + 2800 * 0.0017)
    with pytest.raises(MeasureError):
        interaction_table([10.0, np.nan, 40.0], 0.001, 0.0)
    with pytest.raises(MeasureError):
        interaction_table([10.0, 20.0, 40.0], float("nan"), 0.0)


def test_interaction_fit_recovers_gammas():
    weights = [10.0, 20.0, 40.0, 80.0]
    table = interaction_table(weights, 0.002, -1e-5)
    gamma, gamma2 = interaction_fit(weights, [7, 15], table[[7, 15]])
    assert gamma == pytest.approx(0.002)
    assert gamma2 == pytest.approx(-1e-5)
    assert interaction_fit(weights, [15, 7], table[[15, 7]]) == pytest.approx((gamma, gamma2))


def test_interaction_fit_garbled_fails():
    weights = [10.0, 20.0, 40.0, 80.0]
    with pytest.raises(MeasureError):
        interaction_fit(weights, [8, 15], [80.0, 160.0])     # a single bit fixes nothing
    with pytest.raises(MeasureError):
        interaction_fit(weights, [15], [160.0])
    with pytest.raises(MeasureError):
        interaction_fit(weights, [7, 15], [70.0, float("nan")])
    with pytest.raises(MeasureError):
        interaction_fit(weights, [15, 15], [160.0, 160.0])
