# ============================================================================================
# plot_eye.py: the lane's eye as a small PNG
# ============================================================================================

from __future__ import annotations

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from boathook import lane, measure  # noqa: E402


def main() -> int:
    ap = argparse.ArgumentParser(description="The lane's eye at the slicer inputs as a small "
                                             "PNG (make eye, after make lane).")
    ap.add_argument("run_dir", help="the lane's run folder (holds lane.txt)")
    ap.add_argument("out", help="the PNG to write")
    ap.add_argument("--vdd", type=float, default=None,
                    help="the supply (default: read from the run folder's header.spice)")
    ap.add_argument("--title", default="boathook-lane eye at the slicer inputs, tt (schematic)")
    a = ap.parse_args()
    if a.vdd is None:
        hdr = pathlib.Path(a.run_dir) / "header.spice"
        vals = [ln.split("=", 1)[1] for ln in hdr.read_text().splitlines()
                if ln.startswith(".param vdd=")] if hdr.exists() else []
        if not vals:
            print(f"plot_eye: no --vdd and no vdd in {hdr}", file=sys.stderr)
            return 1
        a.vdd = float(vals[-1])
    try:
        vdd_tx = lane.header_param((pathlib.Path(a.run_dir) / "header.spice").read_text(),
                                   "vdd_tx")
        data = measure.read_wrdata(pathlib.Path(a.run_dir) / "lane.txt", lane.SAVED)
        stim = lane.stimulus()
        fig, _ = lane.analyse(data, stim, a.vdd, vdd_tx)
    except (lane.LaneError, measure.MeasureError, OSError) as e:
        print(f"plot_eye: {e}", file=sys.stderr)
        return 1
    t = data["time"]
    vd = data["v(rxp)"] - data["v(rxn)"]
    wt = lane.word_change_times(len(stim.words))
    t0 = wt[0] + lane.TWORD / 2 + stim.first_prbs_bit * lane.UI + int(fig["eye_lag_bits"]) * lane.UI
    ui = lane.UI
    f, ax = plt.subplots(figsize=(6.4, 4.0), dpi=80)
    ph = np.linspace(-0.5 * ui, 1.5 * ui, 161)
    for k in range(stim.n_prbs - 1):
        ts = t0 + k * ui + ph
        ax.plot(ph * 1e12, 1e3 * measure.sample(t, vd, ts), color="tab:blue", lw=0.4, alpha=0.35)
    colours = {"e": "tab:red", "o": "tab:green"}
    for name, net in lane.SLICER_CLOCKS:
        ce = measure.crossings(t, data[net], a.vdd / 2, "rise")
        ce = ce[(ce > t0) & (ce < t0 + stim.n_prbs * ui)]
        p = np.mod(ce - t0, ui).mean() * 1e12
        ax.axvline(p, color=colours[name], lw=1.2,
                   label=f"slicer_{name} clock edge ({net[2:-1]} rising)")
    ax.set_xlabel("phase within the bit (ps), folded on the bench clock")
    ax.set_ylabel("inp - inn (mV)")
    ax.set_title(a.title, fontsize=9)
    ax.text(0.01, 0.02, f"{fig['bits']:.0f} bits, {fig['errors']:.0f} errors; eye {fig['eye_height_mv']:.0f} mV, "
            f"{fig['eye_width_ui']:.2f} UI", transform=ax.transAxes, fontsize=8)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(alpha=0.3)
    f.tight_layout()
    f.savefig(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
