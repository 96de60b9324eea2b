# ============================================================================================
# sim.py: one ngspice transient or ac run in a work folder
# ============================================================================================

from __future__ import annotations

import pathlib
import re
import subprocess

import numpy as np

from boathook import measure

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class SimError(Exception):
    """An ngspice run that failed or stopped short."""


def run_deck(deck: str, workdir: pathlib.Path, name: str, saved: list[str],
             t_stop: float | None = None, timeout_s: float = 3600) -> dict[str, np.ndarray]:
    """Run DECK as NAME.sp in WORKDIR and read SAVED from NAME.txt.

    The deck must write NAME.txt itself, by wrdata under wr_singlescale and wr_vecnames.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(deck)

    # one thread and the kit's compatibility mode, from the run folder's .spiceinit
    (workdir / ".spiceinit").write_text(SPICEINIT)
    out = workdir / f"{name}.txt"
    if out.exists():
        out.unlink()
    try:
        proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{name}: ngspice ran past {timeout_s:.0f} s") from e
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exited {proc.returncode} (see {name}.log)")
    bad = [ln for ln in log.splitlines()
           if re.search(r"\berror\b|timestep too small|singular matrix", ln, re.I)]
    if bad:
        raise SimError(f"{name}: ngspice: {bad[0].strip()}")
    data = measure.read_wrdata(out, saved)
    if t_stop is not None and data["time"][-1] < 0.999 * t_stop:
        raise SimError(f"{name}: the transient stopped at {data['time'][-1]:.3e} s of {t_stop:.3e} s")
    return data
