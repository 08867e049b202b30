#!/usr/bin/env python3
"""VOUT of bench raw files against time, as a PNG.

    tools/plot.py vout OUT.png TITLE RAW[:LABEL] [RAW[:LABEL] ...]

EN is drawn too when only one raw file is given. The title must name the
bench, the corners and the netlist.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from javboost.measure import read_raw, vec  # noqa: E402


def plot_vout(out, title, sources):
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for src in sources:
        path, _, label = src.partition(":")
        raw = read_raw(path)
        t = raw["time"] * 1e6
        ax.plot(t, vec(raw, "vout"), lw=0.8, label=f"VOUT {label}".strip())
        if len(sources) == 1 and "en" in raw:
            ax.plot(t, vec(raw, "en"), lw=0.8, label="EN")
    # regulation window
    ax.axhline(6.3, color="grey", lw=0.5, ls="--")
    ax.axhline(6.7, color="grey", lw=0.5, ls="--")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.set_title(title, fontsize=9)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) < 5 or sys.argv[1] != "vout":
        sys.exit(__doc__)
    plot_vout(sys.argv[2], sys.argv[3], sys.argv[4:])
