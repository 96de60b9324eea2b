# ============================================================================================
# test_makefile.py: targets with the slicer draw it first
# ============================================================================================

import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


# `make -n test` is left out: its recipe calls $(MAKE), which make runs even in a dry run
@pytest.mark.parametrize("target", ["lane", "slicer", "model", "model-snapshot", "layout",
                                    "crossings"])
def test_slicer_targets_draw_first(target, tmp_path):
    # a dry run from a tree with no build folder, as in a fresh clone
    proc = subprocess.run(["make", "-n", "-C", str(ROOT), target], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                          "PDK_ROOT": "/nokit", "HOME": str(tmp_path)})
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    draw = [i for i, line in enumerate(lines) if "layout/slicer.tcl" in line]
    sims = [i for i, line in enumerate(lines) if line.startswith("signoff ")]
    assert draw and sims
    assert draw[0] < sims[0]


def test_delay_bench_needs_no_drawing(tmp_path):
    proc = subprocess.run(["make", "-n", "-C", str(ROOT), "delay"], capture_output=True,
                          text=True, env={"PATH": "/usr/bin:/bin:/usr/local/bin",
                                          "HOME": str(tmp_path)})
    assert proc.returncode == 0, proc.stderr
    assert not any("layout/slicer.tcl" in line for line in proc.stdout.splitlines())
