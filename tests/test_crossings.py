# ============================================================================================
# test_crossings.py: crossed-corner configuration and its quoted table
# ============================================================================================

import tomllib

import pytest

from boathook.crossings import (
    CROSSINGS, LIMITS, PROJECT, REPORTED, CrossingError, Other, configuration, crossed_row,
    document, held, load, not_passed, point, read_fields, read_report, table_lines, toml_text,
)

BY_NAME = {c.name: c for c in CROSSINGS}

TABLE = """<!-- a comment line that signoff does not write -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trim DAC reach | at least 40 | 39.1 | mV | ss temp=-40 sample 14 | 39.1 | 60.2 | FAILED |
| delay line range | at least 500 | 1483 | ps | ss temp=-40 | 1483 | 1483 | met |
"""


@pytest.fixture(scope="module")
def sources():
    return load(LIMITS), load(PROJECT)


# ---- the generated configuration -------------------------------------------------------------

def test_configuration_reads_back_unchanged(sources):
    config = configuration(*sources)
    assert tomllib.loads(toml_text(config)) == config


def test_rows_keep_their_bounds(sources):
    limits, _ = sources
    locked = {r["name"]: r for r in limits["spec"]}
    rows = {r["name"]: r for r in configuration(*sources)["spec"]}
    for crossing in CROSSINGS:
        offset = rows[f"trimmed_offset_{crossing.name}"]
        assert offset["max"] == locked["trimmed_offset"]["max"] == 12
        assert offset["samples"] == 20 and "min" not in offset
        reach = rows[f"trim_range_{crossing.name}"]
        assert reach["min"] == locked["trim_range"]["min"] and "max" not in reach
        assert rows[f"delay_step_{crossing.name}"]["max"] == locked["delay_step"]["max"]


def test_every_block_row_at_every_crossing(sources):
    config = configuration(*sources)
    names = [r["name"] for r in config["spec"]]
    assert len(names) == len(set(names))
    for base in ["trimmed_offset", "trim_range", "raw_offset_sigma", "delay_range", "delay_step",
                 "delay_sum_err", "clk_amp_dcd", "clk_amp_cold_edges", "clk_amp_cold_delay"]:
        for crossing in CROSSINGS:
            assert f"{base}_{crossing.name}" in names
    benches = {r["figure"].split(".")[0] for r in config["spec"]}
    assert benches == {"slicer", "delay", "tx", "des", "clkamp", "clkamp_dcd"}
    assert len(names) % len(CROSSINGS) == 0


def test_reported_figures_have_no_bound(sources):
    rows = {r["name"]: r for r in configuration(*sources)["spec"]}
    for item in REPORTED:
        row = rows[item.figure.replace(".", "_") + "_ss_cold"]
        assert row["stretch"] is True and "min" not in row and "max" not in row


def test_supply_and_temperature_crossings_are_at_points(sources):
    row = {"name": "clk_amp_cold_swing", "figure": "clkamp.ck_swing_mv", "min": 1500,
           "corners": ["ss"], "at": {"temp": -40}}
    hot = crossed_row(row, BY_NAME["ff_hot"])
    assert hot["corners"] == ["ff"]
    assert hot["at"] == {"vdd": 1.71, "temp": 125}
    assert hot["min"] == 1500
    cold = crossed_row(row, BY_NAME["ss_cold"])
    assert cold["corners"] == ["ss"] and cold["at"] == {"temp": -40}


def test_process_crossings_are_corners(sources):
    config = configuration(*sources)
    corners = {c["name"]: c for c in config["corner"]}
    low, high = corners["ss_rc_low"], corners["ff_rc_high"]
    assert (low["process"], low["vdd"], low["temp"], low["res"], low["cap"]) == \
        ("ss", 1.71, 125, "low", "low")
    assert (high["process"], high["vdd"], high["temp"], high["res"], high["cap"]) == \
        ("ff", 1.89, -40, "high", "high")
    row = crossed_row({"name": "x", "figure": "clkamp.delay_ps", "max": 450, "at": {"temp": -40}},
                      BY_NAME["ss_rc_low"])
    assert row["corners"] == ["ss_rc_low"] and "at" not in row


def test_points(sources):
    config = configuration(*sources)
    assert point(BY_NAME["ss_cold"], config) == (1.71, -40, "high")
    assert point(BY_NAME["ff_hot"], config) == (1.71, 125, "low")
    assert point(BY_NAME["ss_rc_low"], config) == (1.71, 125, "low")
    assert point(BY_NAME["ff_rc_high"], config) == (1.89, -40, "high")
    assert held(BY_NAME["ff_hot"], config) == ("ff", {"temp": 125, "vdd": 1.71})


def test_a_crossing_held_two_ways_fails(sources):
    config = configuration(*sources)
    config["spec"][0] = dict(config["spec"][0], corners=["tt"])
    with pytest.raises(CrossingError, match="2 kinds of row"):
        point(CROSSINGS[0], config)


def test_garbled_row_fails(sources):
    limits, project = sources
    broken = dict(limits, spec=limits["spec"] + [{"name": "bad", "figure": "nobench"}])
    with pytest.raises(CrossingError, match="BENCH.NAME"):
        configuration(broken, project)


def test_missing_bench_fails(sources):
    limits, project = sources
    without = dict(project, bench=[b for b in project["bench"] if b["name"] != "delay"])
    with pytest.raises(CrossingError, match="no bench delay"):
        configuration(limits, without)


def test_missing_corner_fails(sources):
    limits, project = sources
    with pytest.raises(CrossingError, match="no locked corner ff"):
        configuration(dict(limits, corner=limits["corner"][:2]), project)


# ---- the quoted table ------------------------------------------------------------------------

REPORT = {"verdict": "FAIL", "checks": {
    "lock": {"status": "pass", "items": [{"name": "lock", "status": "pass", "text": ""}]},
    "spec": {"status": "fail", "items": [
        {"name": "trim_range_ss_cold", "status": "fail", "text": "39.1 mV (at least 40)"},
        {"name": "delay_range_ss_cold", "status": "pass", "text": "1483 ps (at least 500)"}]},
    "goals": {"status": "n/a"}}}
STARTED = {"commit": "abc1234", "changed": "0", "started": "now", "config": "0"}


def test_table_is_quoted_as_it_stands(sources):
    lines = table_lines(TABLE.split("\n", 1)[1], "table.md")
    assert lines == TABLE.splitlines()[1:]
    other = Other("signoff sim signoff/lane.toml delay --corner ff", "def5678",
                  "The delay bench alone.", "then", lines[:3])
    text = document(lines, REPORT, STARTED, "later", configuration(*sources), [other])
    assert "| trim DAC reach | at least 40 | 39.1 | mV | ss temp=-40 sample 14 |" in text
    assert "| FAIL |" in text and "| abc1234 |" in text
    assert "| spec | trim_range_ss_cold | fail | 39.1 mV (at least 40) |" in text
    assert "delay_range_ss_cold" not in text
    assert "The delay bench alone. The table below is signoff's own, left by " \
        "`signoff sim signoff/lane.toml delay --corner ff` at def5678" in text
    assert [line[:6] for line in text.splitlines() if line.startswith("## ")] == \
        ["## 1. ", "## 2. ", "## 3. ", "## 4. ", "## 5. ", "## 6. "]


def test_items_not_passed_as_signoff_gives_them():
    assert not_passed(REPORT) == ["| spec | trim_range_ss_cold | fail | 39.1 mV (at least 40) |"]
    assert not_passed({"verdict": "PASS", "checks": {"spec": {"items": []}}}) == []
    with pytest.raises(CrossingError):
        not_passed({"verdict": "FAIL"})
    with pytest.raises(CrossingError, match="no status"):
        not_passed({"verdict": "FAIL", "checks": {"spec": {"items": [{"name": "x"}]}}})


@pytest.mark.parametrize("text", [
    "",
    "| Row | Limit | Worst |\n|---|---|---|\n| a | b | c |\n",
    "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n| a | b |\n",
    TABLE.split("\n", 1)[1] + "| cut short | at most 1 |\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(CrossingError):
        table_lines(text, "table.md")


@pytest.mark.parametrize("text", ["", "{", "[]", '{"checks": []}'])
def test_report_without_verdict_fails(text):
    with pytest.raises(CrossingError):
        read_report(text, "report.json")


def test_start_record_needs_its_fields():
    text = "commit = abc\nchanged = 0\nstarted = now\nconfig = 12ab\n"
    assert read_fields(text, "s")["config"] == "12ab"
    with pytest.raises(CrossingError, match="no commit"):
        read_fields(text.replace("commit = abc\n", ""), "s")
    with pytest.raises(CrossingError, match="no config"):
        read_fields(text.replace("config = 12ab\n", ""), "s")
    with pytest.raises(CrossingError, match="key = value"):
        read_fields("commit abc\n", "s")


def run_tree(root, sources):
    import json

    from boathook import crossings
    config = crossings.toml_text(configuration(*sources))
    (root / "build/crossings").mkdir(parents=True)
    (root / "build/signoff/crossings/spec").mkdir(parents=True)
    (root / "doc").mkdir()
    (root / crossings.CONFIG).write_text(config)
    (root / crossings.STARTED).write_text(
        f"commit = abc1234\nchanged = 0\nstarted = now\nconfig = {crossings.digest(config)}\n")
    (root / crossings.RUN / "spec/table.md").write_text(TABLE.split("\n", 1)[1])
    (root / crossings.RUN / "report.json").write_text(json.dumps(REPORT))


def test_document_from_a_run(tmp_path, monkeypatch, sources):
    from boathook import crossings
    run_tree(tmp_path, sources)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    text = crossings.write_document()
    assert (tmp_path / crossings.DOC).read_text() == text
    assert "| ff_hot | ff | 1.71 | 125 | low | corner ff, at temp = 125, vdd = 1.71 |" in text


def test_document_after_the_configuration_changed_fails(tmp_path, monkeypatch, sources):
    from boathook import crossings
    run_tree(tmp_path, sources)
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with open(tmp_path / crossings.CONFIG, "a") as config:
        config.write("\n")
    with pytest.raises(CrossingError, match="written again"):
        crossings.write_document()
    (tmp_path / crossings.RUN / "report.json").unlink()
    with pytest.raises(CrossingError, match="cannot be read"):
        crossings.write_document()
