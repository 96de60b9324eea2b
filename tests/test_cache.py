# ============================================================================================
# test_cache.py: block bench snapshots kept by their inputs
# ============================================================================================

import json
import threading
import time

import pytest

from boathook import cache


def tree(tmp_path):
    root = tmp_path / "root"
    (root / "boathook").mkdir(parents=True)
    (root / "boathook" / "blocks.py").write_text("UI = 500e-12\n")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench lane\n.subckt inv a y vdd vss\n.ends\n")
    return root, header, netlist


def test_key_ignores_comments_and_spaces(tmp_path):
    root, header, netlist = tree(tmp_path)
    k0 = cache.key(header, netlist, 1.8, "tt", 25, root)
    header.write_text("* tt temp=125 vdd=1.71\n.temp 25  \n\n.param vdd=1.8\n")
    netlist.write_text("* The cells of bench model\n.subckt inv a y vdd vss\n.ends\n")
    assert cache.key(header, netlist, 1.8, "tt", 25, root) == k0


@pytest.mark.parametrize("change", ["vdd", "temp", "corner", "netlist", "header", "source"])
def test_key_follows_every_input(tmp_path, change):
    root, header, netlist = tree(tmp_path)
    point = {"vdd": 1.8, "corner": "tt", "temp": 25.0}
    k0 = cache.key(header, netlist, point["vdd"], point["corner"], point["temp"], root)
    if change == "vdd":
        point["vdd"] = 1.71
    elif change == "temp":
        point["temp"] = -40.0
    elif change == "corner":
        point["corner"] = "ss"
    elif change == "netlist":
        netlist.write_text(".subckt inv a y vdd vss\nr1 a y 10\n.ends\n")
    elif change == "header":
        header.write_text("* tt\n.temp 125\n.param vdd=1.8\n")
    else:
        (root / "boathook" / "blocks.py").write_text("UI = 250e-12\n")
    assert cache.key(header, netlist, point["vdd"], point["corner"], point["temp"], root) != k0


def test_key_needs_its_files(tmp_path):
    root, header, netlist = tree(tmp_path)
    with pytest.raises(OSError):
        cache.key(tmp_path / "missing.spice", netlist, 1.8, "tt", 25, root)
    with pytest.raises(cache.CacheError):
        cache.key(header, netlist, 1.8, "tt", 25, tmp_path / "empty")


def test_made_once_then_kept(tmp_path):
    calls = []

    def make():
        calls.append(1)
        return {"snapshot": {"d0_ps": 123.25, "codes": [1, 2]}, "cpu": {"trim": 20.0}}

    first, reused0 = cache.kept("abc", make, tmp_path)
    second, reused1 = cache.kept("abc", make, tmp_path)
    assert (reused0, reused1) == (False, True)
    assert len(calls) == 1
    assert first == second
    assert second["snapshot"] == {"d0_ps": 123.25, "codes": [1, 2]}


def test_a_failed_make_keeps_nothing(tmp_path):
    def broken():
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError):
        cache.kept("abc", broken, tmp_path)
    data, reused = cache.kept("abc", lambda: {"snapshot": {"x": 1}}, tmp_path)
    assert not reused and data["snapshot"] == {"x": 1}


@pytest.mark.parametrize("text", ["{not json", json.dumps({"key": "other", "snapshot": {}}),
                                  json.dumps({"key": "abc"}), "[]"])
def test_a_garbled_kept_file_fails(tmp_path, text):
    (tmp_path / "abc.json").write_text(text)
    with pytest.raises(cache.CacheError):
        cache.kept("abc", lambda: {"snapshot": {}}, tmp_path)


def test_a_second_run_waits_for_the_first(tmp_path):
    started, release = threading.Event(), threading.Event()
    results = {}

    def slow():
        started.set()
        release.wait(5)
        return {"snapshot": {"x": 2}}

    def first():
        results["first"] = cache.kept("abc", slow, tmp_path)

    def second():
        results["second"] = cache.kept("abc", lambda: {"snapshot": {"x": 3}}, tmp_path)

    a = threading.Thread(target=first)
    a.start()
    assert started.wait(5)
    b = threading.Thread(target=second)
    b.start()
    time.sleep(0.2)
    assert "second" not in results
    release.set()
    a.join(5)
    b.join(5)
    assert results["first"][1] is False and results["second"][1] is True
    assert results["second"][0]["snapshot"] == {"x": 2}
