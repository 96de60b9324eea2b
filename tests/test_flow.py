# ============================================================================================
# test_flow.py: the flow bench's parsers and the SDC's delay table
# ============================================================================================

import tkinter
from pathlib import Path

import pytest

from boathook import flow

CASES = Path(__file__).parent / "cases" / "flow"
IO_TABLE = Path(__file__).parent.parent / "flow" / "io_table.tcl"


def read(name):
    return (CASES / name).read_text()


# --- judge logs ----------------------------------------------------------------------------

def test_slack_keeps_each_sign():
    assert flow.parse_slack(read("judge_slow.txt")) == (-0.124, 0.057)


def test_clean_constraints_report_nothing():
    assert flow.parse_check_setup(read("judge_slow.txt")) == []


def test_unconstrained_endpoints_are_reported():
    issues = flow.parse_check_setup(read("judge_unconstrained.txt"))
    assert issues[0].startswith("Warning: There are 2 unconstrained endpoints")
    assert len(issues) == 3


@pytest.mark.parametrize("name", ["judge_garbled.txt", "judge_cut.txt"])
def test_garbled_or_cut_slack_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_slack(read(name))


def test_missing_log_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_slack("")
    with pytest.raises(flow.FlowError):
        flow.parse_check_setup("")


# --- worst of the corners ------------------------------------------------------------------

def test_worst_takes_setup_and_hold_from_either_corner():
    assert flow.worst({"slow": (0.20, 0.05), "fast": (0.30, -0.01)}) == (0.20, -0.01)
    assert flow.worst({"fast": (0.30, -0.01), "slow": (0.20, 0.05)}) == (0.20, -0.01)
    assert flow.worst({"slow": (0.30, -0.01), "fast": (0.20, 0.05)}) == (0.20, -0.01)


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# --- routing -------------------------------------------------------------------------------

def test_route_violations_are_the_last_count():
    assert flow.parse_route_violations(read("route.txt")) == 3


def test_unfinished_route_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(read("route_unfinished.txt"))
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n")


# --- derate --------------------------------------------------------------------------------

def test_derate_from_the_written_sdc():
    assert flow.parse_derate(read("final.sdc")) == pytest.approx(5.0)


def test_derate_is_the_smallest_of_cells_and_nets():
    assert flow.parse_derate(read("final_typed.sdc")) == pytest.approx(3.0)


def test_derate_on_cells_alone_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_derate(read("final_cells_only.sdc"))


def test_garbled_or_missing_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_derate(read("final_garbled.sdc"))
    with pytest.raises(flow.FlowError):
        flow.parse_derate("create_clock -name clk_cfg -period 4.0000 [get_ports {clk_cfg}]\n")


# --- the SDC's delay table -----------------------------------------------------------------

def io_delay(table, pick, block, pins, quantity):
    tcl = tkinter.Tcl()
    tcl.eval(f"source {{{IO_TABLE}}}")
    tcl.eval(f"set rows [io_delay_rows {{{CASES / table}}}]")
    return float(tcl.eval(f"io_delay $rows {pick} {block} {pins} {quantity}"))


def test_table_takes_the_worst_corner_of_each_quantity():
    assert io_delay("io_delays.csv", "max", "ser8", "d", "setup") == pytest.approx(0.210)
    assert io_delay("io_delays.csv", "max", "ser8", "d", "hold") == pytest.approx(0.070)
    assert io_delay("io_delays.csv", "max", "des2to8", "w", "delay_max") == pytest.approx(0.420)
    assert io_delay("io_delays.csv", "min", "des2to8", "w", "delay_min") == pytest.approx(0.120)


@pytest.mark.parametrize("table", ["io_delays_missing.csv", "io_delays_garbled.csv",
                                   "io_delays_header.csv", "no_such_table.csv"])
def test_bad_table_fails(table):
    with pytest.raises(tkinter.TclError):
        io_delay(table, "min", "des2to8", "w", "delay_min")
