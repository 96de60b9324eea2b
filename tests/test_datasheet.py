# ============================================================================================
# test_datasheet.py: run record readers and the datasheet writer
# ============================================================================================

import math
import pathlib
import re
import shutil

import pytest

from boathook import datasheet
from boathook.datasheet import Corner, Point, RecordError, Row

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"

CORNERS = {"tt": Corner("tt", 1.8, 25.0, "typical"), "ss": Corner("ss", 1.71, 125.0, "high"),
           "ff": Corner("ff", 1.89, -40.0, "low")}


def row(name, low=None, high=None, statistic="", bench="lane"):
    return Row(name, bench, f"{bench}.{name}", name, "mV", low, high, statistic, 0, False)


# --------------------------------------------------------------------------------------------
# values.csv and where


def test_values_pick_corner_and_netlist():
    values = datasheet.read_values((CASES / "values_known.csv").read_text())
    eye = {datasheet.column_of(v.point, CORNERS): v for v in values if v.row == "eye_height"}
    assert eye[(0, "")].value == 208.3
    assert eye[(1, "")].value == 197.5
    assert eye[(2, "")].value == 212.0
    assert eye[(3, "")].value == 201.0
    assert {v.netlist for v in eye.values()} == {"layout"}
    delay = [v for v in values if v.row == "delay_range"]
    assert [(v.point.corner, v.netlist) for v in delay] == [("tt", "schematic"),
                                                             ("ff", "schematic")]


def test_where_off_a_column_is_noted():
    point = datasheet.parse_where("tt vdd=1.71 temp=125.0")
    assert datasheet.column_of(point, CORNERS) == (0, "tt at 1.71 V, 125 °C")
    # the ss corner's own temperature, given with --at, is the ss column itself
    assert datasheet.column_of(datasheet.parse_where("ss temp=125.0"), CORNERS) == (1, "")


def test_row_at_its_own_point():
    cold = Row("eye_height_cold", "lane", "lane.eye_height_mv", "cold eye", "mV", 80, None, "", 0,
               False, (("temp", -40.0),))
    assert cold.fits(datasheet.parse_where("ss temp=-40.0"), CORNERS)
    # a run moved to the corner's own temperature is not the cold row's figure
    assert not cold.fits(datasheet.parse_where("ss temp=125.0"), CORNERS)
    assert not cold.fits(datasheet.parse_where("ss"), CORNERS)
    assert row("eye_height").fits(datasheet.parse_where("ss temp=125.0"), CORNERS)


@pytest.mark.parametrize("where", ["", "temp=-40 ss", "ss temp", "ss sample", "ss sample x",
                                   "ss temp=cold"])
def test_where_garbled_fails(where):
    with pytest.raises(RecordError):
        datasheet.parse_where(where)


def test_folder_names():
    assert datasheet.folder_point(pathlib.Path("ss_temp_-40.0")) == Point("ss", (("temp", -40.0),))
    assert datasheet.folder_point(pathlib.Path("tt_sample_3")) == Point("tt", (), 3)
    assert datasheet.folder_point(pathlib.Path("ff")) == Point("ff")
    with pytest.raises(RecordError):
        datasheet.folder_point(pathlib.Path("ss_temp"))


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_bad_header.csv",
                                  "values_bad_netlist.csv"])
def test_values_garbled_fail(name):
    with pytest.raises(RecordError):
        datasheet.read_values((CASES / name).read_text())


def test_values_missing_fails(tmp_path):
    with pytest.raises(RecordError):
        datasheet.read_text(tmp_path / "values.csv")


def test_empty_values_fail():
    with pytest.raises(RecordError):
        datasheet.read_values("row,where,value,unit,netlist\n")


# --------------------------------------------------------------------------------------------
# values quoted as they stand


def values_of(text):
    return datasheet.read_values("row,where,value,unit,netlist\n" + text)


def test_one_value_is_quoted():
    assert datasheet.quoted(values_of("eye,ss,197.066,mV,layout\n")) == "197.066"
    assert datasheet.quoted(values_of('raw,"tt, sigma of 20 samples",7.35,mV,schematic\n')) == \
        "7.35 (sigma)"
    assert datasheet.quoted([]) == ""


FIRST = "offset,tt sample 1,0.5,mV,layout\n"
SECOND = "offset,tt sample 2,0.9,mV,layout\n"


@pytest.mark.parametrize("text", [FIRST + SECOND, SECOND + FIRST])
def test_samples_are_counted_not_judged(text):
    assert datasheet.quoted(values_of(text)) == "2 samples"


def test_a_value_beside_its_samples_fails():
    with pytest.raises(RecordError, match="mixed"):
        datasheet.quoted(values_of("offset,tt,0.5,mV,layout\noffset,tt sample 1,0.9,mV,layout\n"))


# --------------------------------------------------------------------------------------------
# run folders, logs and energy


def test_printed_figures():
    text = ("power_uw = 1.2003503400e+03\nnot a figure\nratio = nan\n"
            "delay_ps = 3.8662125000e+02\npower_uw = 1.1e+03\n")
    assert datasheet.printed_figures(text) == {"power_uw": 1100.0, "delay_ps": 386.62125}


def test_energy_known_answers():
    uw = datasheet.Source("clk_amp", "clkamp_dcd", ("power_uw",), "uw", "")
    assert datasheet.energy_of(uw, [{"power_uw": 1000.0}, {"power_uw": 1400.0}], 1.8, "x") == \
        pytest.approx(0.6)
    ua = datasheet.Source("tx_drv", "tx", ("i_a_ua", "i_b_ua"), "ua", "")
    assert datasheet.energy_of(ua, [{"i_a_ua": 600.0, "i_b_ua": 400.0}], 1.8, "x") == \
        pytest.approx(0.9)
    mw = datasheet.Source("dline", "delay", ("power_c63_mw",), "mw", "")
    assert datasheet.energy_of(mw, [{"power_c63_mw": 2.0}], 1.8, "x") == pytest.approx(1.0)
    with pytest.raises(RecordError):
        datasheet.energy_of(ua, [{"i_a_ua": 600.0}], 1.8, "x")


def make_run(tmp_path, bench, folders, text):
    for name in folders:
        folder = tmp_path / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_find_folders_by_point(tmp_path):
    run = make_run(tmp_path, "clkamp", ["ss_temp_-40.0", "tt"], "power_uw = 400\n")
    assert datasheet.one_folder(run, "clkamp", "ss", 1.71, -40.0, CORNERS).name == \
        "ss_temp_-40.0"
    with pytest.raises(RecordError, match="no run folder"):
        datasheet.one_folder(run, "clkamp", "ss", 1.71, 125.0, CORNERS)
    with pytest.raises(RecordError, match="no run folder"):
        datasheet.one_folder(run, "lane", "ss", 1.71, 125.0, CORNERS)


def test_samples_are_found_together(tmp_path):
    run = make_run(tmp_path, "clkamp_dcd", ["tt_sample_1", "tt_sample_2"], "power_uw = 1200\n")
    found = datasheet.find_folders(run, "clkamp_dcd", "tt", 1.8, 25.0, CORNERS)
    assert [f.name for f in found] == ["tt_sample_1", "tt_sample_2"]
    with pytest.raises(RecordError):
        datasheet.one_folder(run, "clkamp_dcd", "tt", 1.8, 25.0, CORNERS)


def test_block_energy_needs_the_bench_of_its_rows(tmp_path):
    rows = {"delay_range": row("delay_range", low=500, bench="delay")}
    values = datasheet.read_values("row,where,value,unit,netlist\n"
                                   "delay_range,tt,1285,ps,schematic\n")
    run = make_run(tmp_path, "clkamp_dcd", ["tt_sample_1"], "power_uw = 1200\n")
    with pytest.raises(RecordError, match="delay"):
        datasheet.block_energy(run, CORNERS, values, rows)
    make_run(tmp_path, "delay", ["tt"], "power_c63_mw = 1.6\n")
    energy = {(e.block, e.column): e.pj_per_bit
              for e in datasheet.block_energy(run, CORNERS, values, rows)}
    assert energy == {("clk_amp", 0): pytest.approx(0.6),
                      ("dline and rx_clkbuf", 0): pytest.approx(0.8)}


def test_slicer_netlist_of_each_bench(tmp_path):
    run = CASES / "run"
    assert datasheet.bench_kinds(run) == {"lane": "extracted", "slicer": "schematic",
                                          "delay": "none"}
    changed = tmp_path / "run"
    shutil.copytree(run, changed)
    cells = changed / "spec" / "lane" / "ss" / "cells.spice"
    cells.write_text(cells.read_text().replace("5.8f", "6.2f"))
    with pytest.raises(RecordError, match="neither"):
        datasheet.bench_kinds(changed)


def test_one_bench_on_two_netlists_fails(tmp_path):
    changed = tmp_path / "run"
    shutil.copytree(CASES / "run", changed)
    other = changed / "spec" / "slicer" / "tt_sample_2"
    other.mkdir()
    shutil.copyfile(changed / "spec" / "lane" / "ss" / "cells.spice", other / "cells.spice")
    with pytest.raises(RecordError, match="slicers"):
        datasheet.bench_kinds(changed)


def test_source_words():
    lane = Row("eye_height", "lane", "lane.eye_height_mv", "", "mV", 80, None, "", 0, False)
    agreement = Row("margin", "lane", "lane.margin_err_ps", "", "ps", None, 30, "", 0, False)
    assert datasheet.source_words(lane, "extracted") == "extracted slicer"
    assert datasheet.source_words(lane, "schematic") == "schematic slicer"
    assert datasheet.source_words(agreement, "extracted") == "model and extracted slicer"
    assert datasheet.source_words(row("range", bench="delay"), "none") == "schematic"
    assert datasheet.source_words(row("pda_height", bench="model"), "extracted") == "model"
    assert datasheet.source_words(row("failures", bench="logic"), "") == "RTL"
    assert datasheet.source_words(row("setup_slack", bench="flow"), "none") == "OpenROAD, sky130hd"


def test_a_run_without_a_report_needs_its_command(tmp_path):
    run = make_run(tmp_path, "lane", ["ss"], "errors = 0\n")
    with pytest.raises(RecordError, match="--lane-command"):
        datasheet.name_run(run, datasheet.LANE_CONFIG, None)
    name = datasheet.name_run(run, datasheet.LANE_CONFIG, "signoff sim lane", "abc1234")
    assert (name.command, name.commit, name.verdict) == ("signoff sim lane", "abc1234",
                                                         "none (not a sign-off)")


def test_log_missing_fails(tmp_path):
    with pytest.raises(RecordError):
        datasheet.log_of(tmp_path)


def test_record_without_its_run_fails(tmp_path):
    with pytest.raises(RecordError):
        datasheet.record(tmp_path / "lane", tmp_path / "slicer", tmp_path / "out",
                         tmp_path / "plots")
    (tmp_path / "lane" / "spec").mkdir(parents=True)
    (tmp_path / "slicer").mkdir()
    with pytest.raises(RecordError, match="table.md"):
        datasheet.record(tmp_path / "lane", tmp_path / "slicer", tmp_path / "out",
                         tmp_path / "plots")
    assert not (tmp_path / "out").exists()


# --------------------------------------------------------------------------------------------
# margin scan


def test_bathtub_known_answer():
    from scipy import special
    # 20 mV of eye against 1 mV rms: Q(10) = 7.62e-24; the edges are 100 sigma away
    value = datasheet.bathtub_point(20.0, 0.0, -200.0, 200.0, 1.0, 2.0, special)
    assert value == pytest.approx(math.log10(7.6199e-24), abs=1e-3)
    # an edge 10 ps away with 2 ps rms adds Q(5) = 2.87e-7, on either side
    left = datasheet.bathtub_point(200.0, 0.0, -10.0, 200.0, 1.0, 2.0, special)
    right = datasheet.bathtub_point(200.0, 0.0, -200.0, 10.0, 1.0, 2.0, special)
    assert left == pytest.approx(right) == pytest.approx(math.log10(2.8665e-7), abs=1e-3)
    assert datasheet.bathtub_point(-1.0, 0.0, -200.0, 200.0, 1.0, 2.0, special) == \
        pytest.approx(math.log10(0.5))


# --------------------------------------------------------------------------------------------
# tables from doc/blocks.md by heading


def test_tables_by_heading():
    text = (CASES / "blocks.md").read_text()
    ports = datasheet.table_with(text, "## Ports", "block")
    assert ports.splitlines()[0] == "| block | ports (in order) | function |"
    assert "| trim_dac |" in ports and "a note table" not in ports
    registers = datasheet.table_with(text, "## Logic (rtl/)", "addr")
    assert registers.splitlines()[0] == "| addr | name | bits |"
    assert "| 1 | STATUS (ro) | 0 busy |" in registers and "elsewhere" not in registers


def test_tables_missing_heading_or_table_fail():
    text = (CASES / "blocks.md").read_text()
    with pytest.raises(RecordError):
        datasheet.table_with(text, "## Pins", "block")
    with pytest.raises(RecordError):
        datasheet.table_with(text, "## Rules from the design review", "addr")


# --------------------------------------------------------------------------------------------
# write


def plots(tmp_path):
    folder = tmp_path / "plots"
    folder.mkdir()
    for name in datasheet.COMMITTED_PNGS + (datasheet.EYE_PNG, datasheet.SCAN_PNG):
        (folder / name).write_bytes(b"\x89PNG")
    return folder


def test_write_every_section(tmp_path):
    out = tmp_path / "datasheet.md"
    text = datasheet.write(CASES / "record", CASES / "blocks.md", plots(tmp_path), out)
    assert out.read_text() == text
    assert text.splitlines()[0].startswith("<!-- datasheet.md: generated by")
    numbers = [int(m) for m in re.findall(r"^## (\d+)\. ", text, re.M)]
    assert numbers == [1, 2, 3, 4, 5, 6, 7]
    assert "| slicer | inp inn clk trp trn q qb vdd vss | StrongARM |" in text
    assert "| 0 | CTRL (rw) | 0 start |" in text
    # signoff's own table, as it stands
    assert ("| slicer offset after trim, worst of 2 seeds | at most 12 | 0.9 | mV | tt sample 2 | "
            "0.5 | 0.9 | met |") in text
    assert "| worst setup slack (OpenROAD) | at least 0 |  | ns |  |  |  | pending |" in text
    # values at their corners, from their sources
    assert ("| differential eye height at the slicer inputs (transistors) | 208.3 | 197.5 | 212 | "
            "201 | mV | extracted slicer, lane |") in text
    assert "| slicer offset after trim, worst of 2 seeds | 2 samples |  |  |  | mV |" in text
    assert "| delay line range | 1285 |  |  |  | ps | schematic, delay |" in text
    assert "| peak-distortion eye height (model) |  | 139.5 |  |  | mV | model, model |" in text
    assert "| worst setup slack (OpenROAD) |  |  |  |  | ns | flow, not in this run |" in text
    assert "| commit | 1234567 | 1234567 |" in text
    # energy: the lane's groups, their sum and the whole slice; the block benches beside them
    energy = text.split("## 4.")[1].split("## 5.")[0]
    assert "| tx_clock | tx_clkbuf, tx_div | 0.400 | 0.360 |  |  |" in energy
    assert "| des2to8 | des2to8 | 0.150 | 0.140 |  |  |" in energy
    assert "| sum of the groups | | 4.500 | 4.100 |  |  |" in energy
    assert "| whole slice, PRBS7 | every block on vdd | 4.500 | 4.100 |  |  |" in energy
    assert "with the extracted slicer" in energy and "predates" not in energy
    assert "carry only leakage" in energy and "reference currents" in energy
    assert "| dline and rx_clkbuf | 0.900 | 0.800 |  |  | delay bench at code 63" in energy
    # the open list, quoted
    assert ("| lane:spec:setup_slack | the logic's OpenROAD flow is not built yet (bench flow) |"
            in text)
    assert "| clk_amp-power | clk_amp draws 1.18 mW at tt against 1 mW |" in text


def test_write_fails_on_a_missing_plot(tmp_path):
    folder = plots(tmp_path)
    (folder / datasheet.SCAN_PNG).unlink()
    with pytest.raises(RecordError, match="missing"):
        datasheet.write(CASES / "record", CASES / "blocks.md", folder, tmp_path / "d.md")


@pytest.mark.parametrize("name", ["run.txt", "energy.csv", "lane_values.csv", "budget_ss.txt",
                                  "margin_scan_ss.csv"])
def test_write_fails_on_a_missing_record_file(tmp_path, name):
    record = tmp_path / "record"
    shutil.copytree(CASES / "record", record)
    (record / name).unlink()
    with pytest.raises(RecordError):
        datasheet.write(record, CASES / "blocks.md", plots(tmp_path), tmp_path / "d.md")


def test_write_fails_on_a_garbled_record(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(CASES / "record", record)
    text = (record / "energy.csv").read_text().replace("4.5,lane", "lots,lane")
    (record / "energy.csv").write_text(text)
    with pytest.raises(RecordError):
        datasheet.write(record, CASES / "blocks.md", plots(tmp_path), tmp_path / "d.md")


def test_write_on_the_committed_record(tmp_path):
    root = pathlib.Path(__file__).parent.parent
    text = datasheet.write(root / datasheet.RECORD, root / datasheet.BLOCKS,
                           root / datasheet.PLOTS, tmp_path / "datasheet.md")
    assert [int(m) for m in re.findall(r"^## (\d+)\. ", text, re.M)] == [1, 2, 3, 4, 5, 6, 7]


# --------------------------------------------------------------------------------------------
# the lane's energy by supply group


def case_lane_figures():
    return datasheet.read_record(CASES / "record").lane_figures


def test_group_names_match_the_lane():
    from boathook import lane
    assert tuple(datasheet.GROUP_BLOCKS) == lane.SUPPLY_GROUPS


def test_split_known_answer():
    split = datasheet.lane_split(case_lane_figures())
    assert sorted(split) == [0, 1]
    assert split[0]["tx_clock"] == 0.4 and split[0]["des2to8"] == 0.15
    assert split[1]["tx_clock"] == 0.36 and split[1]["des2to8"] == 0.14
    assert split[0]["dline"] == 0.8 and split[1]["rx_term"] == 0.04


def test_split_of_a_run_before_the_branches_is_none():
    figures = {k: {n: v for n, v in fig.items() if n == "energy_pj_per_bit"}
               for k, fig in case_lane_figures().items()}
    assert datasheet.lane_split(figures) is None


@pytest.mark.parametrize("column", [0, 1])
def test_split_with_a_group_missing_fails(column):
    figures = case_lane_figures()
    del figures[column]["energy_slicers_pj_per_bit"]
    with pytest.raises(RecordError, match="slicers"):
        datasheet.lane_split(figures)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_split_that_misses_the_whole_fails(factor):
    figures = case_lane_figures()
    figures[1]["energy_dline_pj_per_bit"] *= factor
    with pytest.raises(RecordError, match="sum to"):
        datasheet.lane_split(figures)


def test_write_before_the_branches_says_so(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(CASES / "record", record)
    lines = (record / "lane_figures.csv").read_text().splitlines(keepends=True)
    (record / "lane_figures.csv").write_text(
        "".join(ln for ln in lines if not re.match(r"\w+,energy_\w+_pj_per_bit,", ln)))
    text = datasheet.write(record, CASES / "blocks.md", plots(tmp_path), tmp_path / "d.md")
    energy = text.split("## 4.")[1].split("## 5.")[0]
    assert "predates the lane's supply branches" in energy
    assert "| whole slice, PRBS7 | every block on vdd | 4.500 | 4.100 |  |  |" in energy
    assert "sum of the groups" not in energy and "| tx_clock |" not in energy
    assert "carry only leakage" not in energy and "reference currents" in energy


def test_write_with_a_group_missing_fails(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(CASES / "record", record)
    lines = (record / "lane_figures.csv").read_text().splitlines(keepends=True)
    (record / "lane_figures.csv").write_text(
        "".join(ln for ln in lines if not ln.startswith("ss,energy_ser8_")))
    with pytest.raises(RecordError, match="ser8"):
        datasheet.write(record, CASES / "blocks.md", plots(tmp_path), tmp_path / "d.md")


def test_where_of_a_runs_own_sigma():
    point = datasheet.parse_where("ss, sigma of 20 samples")
    assert point == Point("ss", (), None, "sigma")
    values = datasheet.read_values("row,where,value,unit,netlist\n"
                                   'raw,"tt, sigma of 20 samples",7.35,mV,schematic\n'
                                   "slack,tt,0.1177,ns,configured\n")
    assert values[0].point.summary == "sigma" and values[0].value == 7.35
    assert values[1].netlist == "configured"
