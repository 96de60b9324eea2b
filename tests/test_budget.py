# ============================================================================================
# test_budget.py: clock-path drift, monitor and held codes in the budget
# ============================================================================================

import copy
import json

import numpy as np
import pytest

from boathook import budget

UI = 500.0
DT = 2.0

# Flat-topped pulse with no crosstalk: main cursor 100 mV on 800..1200 ps, post-cursor 20 mV one
# UI later. With 12 mV offset and 5 mV sensitivity h0 opens at 768.5 ps (2u - 137 = 0 on the
# rise) and closes at 1239.375 ps (63 - 1.6v = 0 on the fall).
PULSE = [(700, 0), (800, 100), (1200, 100), (1300, 20), (1700, 20), (1800, 0)]
BIT_PS = [10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 640.0]
BIT_MV = [-2.0, -4.0, -8.0, -16.0, -32.0, -64.0]
CODE = 30                   # d = 20 + 40 + 80 + 160 = 300 ps, so slicer_e samples at 2000 ps

# ps/V and ps/C of each part, slicer_e and slicer_o (dline_o is the steeper with supply)
SLOPES = {"clk_amp_e_ps": (-200.0, -0.8), "clk_amp_o_ps": (-200.0, -0.8),
          "dline_e_ps": (-1000.0, 0.5), "dline_o_ps": (-1100.0, 0.5), "aperture_ps": (-100.0, 0.1)}
BASE = {"clk_amp_e_ps": 170.0, "clk_amp_o_ps": 172.0, "dline_e_ps": 2000.0, "dline_o_ps": 2000.0,
        "aperture_ps": 40.0}
# ser8's launch delay on the transmitting die: 300 ps, -200 ps/V, +0.2 ps/C
SER8 = (300.0, -200.0, 0.2)


def ramps(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values, left=0.0, right=0.0)


def snapshot(samples=7600):
    t = np.arange(samples) * DT
    delay = [sum(BIT_PS[i] for i in range(7) if c >> i & 1) for c in range(128)]
    thr = [40.0 + sum(BIT_MV[i] for i in range(6) if c >> i & 1) for c in range(64)]
    return {"corner": "tt", "vdd": 1.8, "vdd_tx": 1.8, "temp": 25.0, "ui_ps": UI,
            "pulse": {"dt_ps": DT, "p_mv": ramps(t, PULSE).tolist(), "x_mv": [0.0] * samples,
                      "t_pad_ps": 600.0},
            "clock": {"lat_q_ps": 300.0, "lat_e_ps": 2000.0, "lat_o_ps": 2010.0,
                      "aperture_e_ps": 40.0, "aperture_o_ps": 40.0, "dcd_ps": 10.0,
                      "supply_ps_per_v": -1000.0},
            "delay": {"d0_ps": 1800.0, "bit_ps": BIT_PS, "d63_ps": delay[63],
                      "d127_ps": delay[127], "gamma_per_ps": 0.0, "gamma2_per_ps2": 0.0,
                      "d_ps": delay},
            "trim": {"thr0_mv": 40.0, "bit_mv": BIT_MV, "thr_mv": thr},
            "slicer": {"sensitivity_mv": 5.0}}


TT_POINTS = [(1.8, 25.0), (1.71, 25.0), (1.89, 25.0), (1.71, -40.0), (1.71, 125.0), (1.89, -40.0),
             (1.89, 125.0)]


def point(vdd, temp, slopes=SLOPES, base=BASE, trained=(1.8, 25.0)):
    out = {"vdd": vdd, "temp": temp}
    for key, (per_v, per_c) in slopes.items():
        out[key] = base[key] + per_v * (vdd - trained[0]) + per_c * (temp - trained[1])
    return out


def launch(vdd_tx, temp, ser8=SER8, trained=(1.8, 25.0)):
    base, per_v, per_c = ser8
    return {"vdd_tx": vdd_tx, "temp": temp,
            "lat_q_ps": base + per_v * (vdd_tx - trained[0]) + per_c * (temp - trained[1])}


def lane_record(points=None, trained=(1.8, 25.0), corner="tt", ser8=SER8):
    if points is None:
        points = [point(v, t) for v, t in TT_POINTS]
    launches = [launch(p["vdd"], p["temp"], ser8, trained) for p in points]
    snap = snapshot()
    snap["corner"], snap["vdd"], snap["vdd_tx"], snap["temp"] = \
        corner, trained[0], trained[0], trained[1]
    return {"corner": corner, "snapshot": snap,
            "trained": {"trim_e": 33, "trim_o": 34, "delay": CODE, "run_first": 10,
                        "run_length": 40, "vdd": trained[0], "temp": trained[1],
                        "instant_e_ps": 2000.0, "instant_o_ps": 2010.0},
            "drift": {"code": CODE, "vdd_tx": trained[0], "points": points, "ser8": launches},
            "run": {"vdd": trained[0], "temp": trained[1]},
            "figures": {"model_margin_e_early_ps": 220.0, "model_margin_e_late_ps": 240.0,
                        "model_margin_o_early_ps": 221.0, "model_margin_o_late_ps": 239.0}}


def run_budget(tmp_path, capsys, record, name="lane.json"):
    (tmp_path / name).write_text(json.dumps(record))
    code = budget.main(["--run", str(tmp_path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def rows(text):
    out = {}
    for line in text.splitlines():
        label, _, value = line.rpartition(" ")
        out[label.strip()] = value
    return out


# --- drift by hand ----------------------------------------------------------------------------
# The receiving die at 1.71 V moves e 18 + 90 + 9 = 117 ps later and o 18 + 99 + 9 = 126 ps, at
# 1.89 V the same earlier; -40 C adds 52 - 32.5 - 6.5 = 13 ps and 125 C -80 + 50 + 10 = -20 ps.
# ser8 on the transmitting die is 18 ps slower at 1.71 V and 18 ps faster at 1.89 V, 13 ps faster
# at -40 C and 20 ps slower at 125 C; slower data move the instant earlier against them.
# At RX 1.71 V, TX 1.89 V, -40 C e moves 117 + 13 + 18 + 13 = 161 ps later, with both dies at
# 1.71 V only 117 + 13 - 18 + 13 = 125 ps: ser8's 36 ps no longer cancel. At RX 1.89 V, TX 1.71 V,
# 125 C e moves -117 - 20 - 18 - 20 = -175 ps.

def shifts_of(record):
    return {(p.vdd, p.vdd_tx, p.temp): p.shift for p in budget.drift_points(record["drift"])}


def test_drift_of_known_sensitivities():
    points = budget.drift_points(lane_record()["drift"])
    assert len(points) == 8 + 4 + 4
    shifts = {(p.vdd, p.vdd_tx, p.temp): p.shift for p in points}
    assert shifts[(1.71, 1.8, 25.0)]["e"] == pytest.approx(117.0)
    assert shifts[(1.71, 1.8, 25.0)]["o"] == pytest.approx(126.0)
    assert shifts[(1.8, 1.71, 25.0)]["e"] == pytest.approx(-18.0)
    assert shifts[(1.89, 1.89, 25.0)]["e"] == pytest.approx(-117.0 + 18.0)
    assert shifts[(1.71, 1.89, -40.0)]["e"] == pytest.approx(161.0)
    assert shifts[(1.71, 1.71, -40.0)]["e"] == pytest.approx(125.0)
    assert shifts[(1.89, 1.71, 125.0)]["o"] == pytest.approx(-126.0 - 20.0 - 18.0 - 20.0)
    terms = {(v, v_tx, t): term
             for v, v_tx, t, term in budget.temperature_terms(points, 1.8, 1.8, 25.0)}
    assert terms[(1.71, 1.71, -40.0)]["e"] == pytest.approx(13.0 + 13.0)
    assert terms[(1.89, 1.71, 125.0)]["o"] == pytest.approx(-20.0 - 20.0)
    assert budget.worst_drift(points, "e", True, 1.8, 1.8, 25.0) == \
        pytest.approx((161.0, 1.71, 1.89, -40.0))
    assert budget.worst_drift(points, "o", False, 1.8, 1.8, 25.0) == \
        pytest.approx((-184.0, 1.89, 1.71, 125.0))


def test_tx_die_at_the_other_end_adds_ser8_to_the_late_drift():
    shifts = shifts_of(lane_record())
    apart = shifts[(1.71, 1.89, -40.0)]
    together = shifts[(1.71, 1.71, -40.0)]
    for s in "eo":
        assert apart[s] - together[s] == pytest.approx(36.0)     # ser8 at 1.71 less at 1.89 V
        assert shifts[(1.89, 1.71, -40.0)][s] - shifts[(1.89, 1.89, -40.0)][s] == \
            pytest.approx(-36.0)


@pytest.mark.parametrize("per_v, late_tx, early_tx", [(-200.0, 1.89, 1.71), (200.0, 1.71, 1.89)])
def test_worst_points_follow_the_sign_of_ser8s_movement(per_v, late_tx, early_tx):
    points = budget.drift_points(lane_record(ser8=(300.0, per_v, 0.2))["drift"])
    late = budget.worst_drift(points, "e", True, 1.8, 1.8, 25.0)
    early = budget.worst_drift(points, "e", False, 1.8, 1.8, 25.0)
    assert late == pytest.approx((161.0, 1.71, late_tx, -40.0))
    assert early == pytest.approx((-175.0, 1.89, early_tx, 125.0))


@pytest.mark.parametrize("swap", [False, True])
def test_supply_slopes_take_the_steeper_slicer_in_both_orders(swap):
    slopes = dict(SLOPES)
    if swap:
        slopes["dline_e_ps"], slopes["dline_o_ps"] = slopes["dline_o_ps"], slopes["dline_e_ps"]
    record = lane_record([point(v, t, slopes) for v, t in TT_POINTS])
    points = budget.drift_points(record["drift"])
    found = {s: budget.supply_slopes(points, s, 1.8, 1.8) for s in "eo"}
    assert max(f["rx"] for f in found.values()) == pytest.approx(126.0 / 0.09)
    assert min(f["rx"] for f in found.values()) == pytest.approx(117.0 / 0.09)
    assert all(f["tx"] == pytest.approx(18.0 / 0.09) for f in found.values())


def test_budget_prints_drift_whole_and_margins(tmp_path, capsys):
    code, out, err = run_budget(tmp_path, capsys, lane_record())
    assert code == 0, err
    r = rows(out)
    assert r["drift late, slicer_e, at RX 1.71 V, TX 1.89 V, -40 C (whole)"] == "161.0"
    assert r["drift late, slicer_o, at RX 1.71 V, TX 1.89 V, -40 C (whole)"] == "170.0"
    assert r["drift early, slicer_e, at RX 1.89 V, TX 1.71 V, 125 C (whole)"] == "-175.0"
    assert r["drift early, slicer_o, at RX 1.89 V, TX 1.71 V, 125 C (whole)"] == "-184.0"
    assert r["supply-induced jitter, (RX 1400 + TX 200) ps/V x 30 mV peak (assumed)"] == "48.0"
    # pda margins at 1000 ps: e 201.5 / 209.375, o (10 ps later, +-15 +-10 ps) 186.5 / 174.375
    label = "slicer_{} {}: pda {}, less half the aperture window, drift and jitter"
    assert float(r[label.format("e", "early", "201.5")]) == pytest.approx(-36.5, abs=0.06)
    assert float(r[label.format("e", "late", "209.4")]) == pytest.approx(-14.625, abs=0.06)
    assert float(r[label.format("o", "early", "186.5")]) == pytest.approx(-60.5, abs=0.06)
    assert float(r[label.format("o", "late", "174.4")]) == pytest.approx(-58.625, abs=0.06)
    # the monitor moves 3 codes from 30: codes 27 (270 ps) and 33 (330 ps)
    assert r["margin it leaves early, 3 codes below code 30"] == "30.0"
    assert r["margin it leaves late, 3 codes above code 30"] == "30.0"
    assert "the transmitting die trained at 1.8 V" in out
    assert "temperature: not measured" not in out
    assert "trigger" not in out


def test_budget_held_codes_and_recorded_lanes(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(budget, "HELD_RECORD_CODE", CODE)
    code, out, err = run_budget(tmp_path, capsys, lane_record())
    assert code == 0, err
    held = [line for line in out.splitlines() if "held at RX 1.71 V, TX 1.71 V, 125 C" in line]
    # e moves 117 - 20 - 18 - 20 = 59 ps later, o 68 ps
    assert held == ["    held at RX 1.71 V, TX 1.71 V, 125 C: early 279/289, late 181/171; "
                    "late 60/61 measured (lane_held in CI at 3b5c012)"]
    assert any(line.startswith("    held at RX 1.89 V, TX 1.89 V, -40 C: ")
               and "early 60/60 measured" in line for line in out.splitlines())
    assert any(line.startswith("    held at RX 1.71 V, TX 1.89 V, -40 C: ")
               and line.endswith("late -11/-11 measured (lane_held at 368daf6)")
               for line in out.splitlines())
    assert not any("measured (lane_held" in line for line in out.splitlines()
                   if "RX 1.71 V, TX 1.89 V, 125 C" in line)


def test_budget_one_sided_at_the_slow_corner(tmp_path, capsys):
    trained = (1.71, 125.0)
    points = [point(v, t, trained=trained) for v, t in [(1.71, 125.0), (1.89, 125.0),
                                                         (1.71, -40.0), (1.89, -40.0)]]
    code, out, err = run_budget(tmp_path, capsys, lane_record(points, trained, "ss"))
    assert code == 0, err
    r = rows(out)
    # RX 1.89 V: -36 - 180 - 18 ps with ser8 still at 1.71 V; at -40 C RX adds 132 - 82.5 - 16.5
    # = 33 ps and ser8 is 33 ps faster, 36 ps more at TX 1.89 V
    assert float(r["drift early, slicer_e, at RX 1.89 V, TX 1.71 V, 125 C (whole)"]) == \
        pytest.approx(-234.0, abs=0.06)
    assert float(r["drift late, slicer_e, at RX 1.71 V, TX 1.89 V, -40 C (whole)"]) == \
        pytest.approx(33.0 + 33.0 + 36.0, abs=0.06)
    assert "1.66" not in out and "1.94" not in out
    assert not any("measured (lane_held" in line for line in out.splitlines())


def test_budget_after_the_model_bench_says_no_code_was_trained(tmp_path, capsys):
    record = {"snapshot": snapshot(), "figures": {}}
    code, out, err = run_budget(tmp_path, capsys, record, "model.json")
    assert code == 0, err
    assert "no delay code was trained in this run" in out
    assert "drift late" not in out and "ps/V x" not in out


@pytest.mark.parametrize("damage", ["no_cold_end", "no_clk_amp", "garbled", "extra_point",
                                    "wrong_code", "no_points", "no_vdd_tx", "garbled_vdd_tx",
                                    "no_ser8", "ser8_no_cold_end", "ser8_garbled",
                                    "ser8_elsewhere", "trained_tx_differs",
                                    "trained_tx_garbled"])
def test_budget_missing_or_garbled_drift_fails(tmp_path, capsys, damage):
    record = lane_record()
    points = record["drift"]["points"]
    launches = record["drift"]["ser8"]
    if damage == "no_vdd_tx":
        del record["drift"]["vdd_tx"]
    elif damage == "garbled_vdd_tx":
        record["drift"]["vdd_tx"] = "1.8 V"
    elif damage == "no_ser8":
        del record["drift"]["ser8"]
    elif damage == "ser8_no_cold_end":
        del launches[3]
    elif damage == "ser8_garbled":
        launches[2]["lat_q_ps"] = None
    elif damage == "ser8_elsewhere":
        record["drift"]["vdd_tx"] = 1.89
    elif damage == "trained_tx_differs":
        record["trained"]["vdd_tx"] = 1.71
    elif damage == "trained_tx_garbled":
        record["trained"]["vdd_tx"] = "1.8"
    elif damage == "no_cold_end":
        del points[3]
    elif damage == "no_clk_amp":
        del points[2]["clk_amp_o_ps"]
    elif damage == "garbled":
        points[1]["dline_e_ps"] = "slow"
    elif damage == "extra_point":
        points.append(point(1.66, 25.0))
    elif damage == "wrong_code":
        record["drift"]["code"] = CODE + 1
    elif damage == "no_points":
        record["drift"] = {"code": CODE}
    code, _, err = run_budget(tmp_path, capsys, record)
    assert code != 0
    assert err.startswith("budget: ")


def test_budget_run_folder_with_two_snapshots_fails(tmp_path, capsys):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "lane.json").write_text(json.dumps(lane_record()))
    assert budget.main(["--run", str(tmp_path)]) != 0
    assert "2 lane.json files" in capsys.readouterr().err


# --- the whole-path check ---------------------------------------------------------------------

def test_whole_path_check_against_a_known_far_run(tmp_path, capsys):
    lane = tmp_path / "lane"
    lane.mkdir()
    (lane / "lane.json").write_text(json.dumps(lane_record()))
    far = copy.deepcopy(snapshot())
    far["vdd"], far["vdd_tx"] = 1.71, 1.71
    far["clock"].update(lat_e_ps=2100.0, lat_o_ps=2120.0, lat_q_ps=314.0, dcd_ps=20.0)
    far["pulse"]["t_pad_ps"] = 605.0
    run = tmp_path / "far"
    run.mkdir()
    (run / "model.json").write_text(json.dumps({"snapshot": far, "figures": {}}))
    assert budget.main(["--run", str(lane), "--check-path", str(run)]) == 0
    out = capsys.readouterr().out.splitlines()
    here = "RX 1.71 V, TX 1.71 V, 25 C"
    e = [line.split() for line in out if line.strip().startswith(here) and " e " in line]
    o = [line.split() for line in out if line.strip().startswith(here) and " o " in line]
    # whole path: e 100 - 14 - 5 = 81 ps, o 110 - 14 - 5 = 91 ps, as the data reach the pads
    # 5 ps later; the data part -14 against ser8's run of -18
    assert e[0][9:] == ["99.0", "81.0", "18.0", "-18.0", "-14.0", "-5.0"]
    assert o[0][9:] == ["108.0", "91.0", "17.0", "-18.0", "-14.0", "-5.0"]


def test_whole_path_check_without_the_far_runs_vdd_tx_fails(tmp_path, capsys):
    lane = tmp_path / "lane"
    lane.mkdir()
    (lane / "lane.json").write_text(json.dumps(lane_record()))
    far = snapshot()
    far["vdd"] = 1.71
    del far["vdd_tx"]
    run = tmp_path / "far"
    run.mkdir()
    (run / "model.json").write_text(json.dumps({"snapshot": far, "figures": {}}))
    assert budget.main(["--run", str(lane), "--check-path", str(run)]) != 0
    assert "no vdd_tx" in capsys.readouterr().err


def test_whole_path_check_at_a_point_the_lane_lacks_fails(tmp_path, capsys):
    lane = tmp_path / "lane"
    lane.mkdir()
    (lane / "lane.json").write_text(json.dumps(lane_record()))
    far = snapshot()
    far["vdd"] = 1.75
    run = tmp_path / "far"
    run.mkdir()
    (run / "model.json").write_text(json.dumps({"snapshot": far, "figures": {}}))
    assert budget.main(["--run", str(lane), "--check-path", str(run)]) != 0
    assert "not one of the lane's drift points" in capsys.readouterr().err


def test_whole_path_check_at_a_corner_sums_both_ends(tmp_path, capsys):
    lane = tmp_path / "lane"
    lane.mkdir()
    (lane / "lane.json").write_text(json.dumps(lane_record()))
    far = snapshot()
    far["vdd"], far["vdd_tx"], far["temp"] = 1.71, 1.71, 125.0
    run = tmp_path / "far"
    run.mkdir()
    (run / "model.json").write_text(json.dumps({"snapshot": far, "figures": {}}))
    assert budget.main(["--run", str(lane), "--check-path", str(run)]) == 0
    out = capsys.readouterr().out.splitlines()
    here = "RX 1.71 V, TX 1.71 V, 125 C"
    e = [line.split() for line in out if line.strip().startswith(here) and " e " in line]
    # 117 - 20 - 18 - 20 ps assembled against an unchanged whole path; data -18 - 20
    assert e[0][9:] == ["59.0", "0.0", "59.0", "-38.0", "0.0", "0.0"]


def test_budget_recorded_lanes_only_at_their_own_code(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(budget, "HELD_RECORD_CODE", CODE + 1)
    code, out, err = run_budget(tmp_path, capsys, lane_record())
    assert code == 0, err
    assert any("held at RX 1.71 V, TX 1.71 V, 125 C" in line for line in out.splitlines())
    assert "measured (lane_held" not in out
