#!/usr/bin/env python3
"""Draws doc/lock_transient.png and doc/tuning.png from the run folders of bench loop."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402

SUPPLIES = {"tt": 0.70, "ss": 0.665, "ff": 0.735}
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}


def skews(folder, vdd):
    data = measure.read_table(folder / "loop.dat")
    moments = data["time"]
    found = {}
    for edge in ("fall", "rise"):
        pairs = measure.pair_skews(measure.crossings(moments, data["v(leaf_a)"], vdd / 2, edge),
                                   measure.crossings(moments, data["v(leaf_b)"], vdd / 2, edge), loop.PERIOD)
        found[edge] = ([t * 1e9 for t, _ in pairs], [s * 1e12 for _, s in pairs])
    return found


def tuning(folder, vdd):
    data = measure.read_table(folder / "fit.dat")
    moments = data["time"]
    clock = measure.crossings(moments, data["v(clk)"], vdd / 2, "fall")
    delays = []
    for index in range(len(loop.OFFSETS)):
        leaf = measure.crossings(moments, data[f"v(leafa{index})"], vdd / 2, "fall")
        delays.append(measure.index_delays(clock, leaf, count=3)[2] * 1e12)
    return [offset * 1e3 for offset in loop.OFFSETS], delays


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot.py RUN_FOLDER (holding tt, ss and ff folders of bench loop)")
    runs = Path(sys.argv[1])
    corners = [corner for corner in SUPPLIES if (runs / corner / "loop.dat").is_file()]
    if not corners:
        sys.exit(f"no loop.dat under {runs}")

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner in corners:
        found = skews(runs / corner, SUPPLIES[corner])
        axes.plot(*found["fall"], marker=".", markersize=3, linewidth=0.8, color=COLOURS[corner], label=f"{corner} falling")
        axes.plot(*found["rise"], linewidth=0.6, linestyle=":", color=COLOURS[corner], label=f"{corner} rising")
    axes.axvline(loop.STEP_AT * 1e9, color="grey", linewidth=0.6)
    axes.axhspan(-8, 8, color="green", alpha=0.08)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("skew t(leaf_b) - t(leaf_a) (ps)")
    axes.set_title("closed loop on transistors, 35 mV step on tile B at 12 ns", fontsize=9)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(HERE / "lock_transient.png")

    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=100)
    for corner in corners:
        axes.plot(*tuning(runs / corner, SUPPLIES[corner]), marker="o", color=COLOURS[corner], label=corner)
    axes.set_xlabel("VC - vmid (mV)")
    axes.set_ylabel("clock to leaf A, band 4 (ps)")
    axes.set_title("line A with tree A, falling edge", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


if __name__ == "__main__":
    main()
