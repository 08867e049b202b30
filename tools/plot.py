#!/usr/bin/env python3
"""Small PNG plots of a bench's raw file, for the README and the datasheet.

    tools/plot.py vout RAW OUT.png [TITLE]     VOUT (and EN) against time
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from javboost.measure import read_raw, vec  # noqa: E402


def plot_vout(raw_path, out, title):
    raw = read_raw(raw_path)
    t = [x * 1e6 for x in raw["time"]]
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    ax.plot(t, vec(raw, "vout"), lw=0.8, label="VOUT")
    if "en" in raw:
        ax.plot(t, vec(raw, "en"), lw=0.8, label="EN")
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
    if len(sys.argv) < 4 or sys.argv[1] != "vout":
        sys.exit(__doc__)
    plot_vout(sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) > 4 else os.path.basename(sys.argv[2]))
