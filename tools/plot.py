#!/usr/bin/env python3
"""VOUT of bench raw files against time, as a PNG.

    tools/plot.py vout OUT.png TITLE RAW[:LABEL] [RAW[:LABEL] ...]
    tools/plot.py cycle OUT.png TITLE RAW MODEL.txt

cycle draws the transistors' VOUT (the regulate bench's raw file) and the
model's (model_vout.txt of the model bench at the same corner), both from
EN, in full and over the last 1.5 us, where the skip-mode limit cycle is.

EN is drawn too when only one raw file is given. The title must name the
bench, the corners and the netlist.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from javboost.measure import enable_edges, read_raw, vec  # noqa: E402
import numpy as np  # noqa: E402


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


def plot_cycle(out, title, raw_path, model_path):
    raw = read_raw(raw_path)
    t = raw["time"]
    rises, _ = enable_edges(t, vec(raw, "en"), max(vec(raw, "en")))
    if not rises:
        sys.exit(f"{raw_path}: EN never rises")
    t_tr = (t - rises[0]) * 1e6
    v_tr = vec(raw, "vout")
    model = np.loadtxt(model_path)
    t_m, v_m = model[:, 0] * 1e6, model[:, 1]
    t_end = t_tr[-1]
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.2), dpi=100)
    for ax, lo in zip(axes, (0.0, t_end - 1.5)):
        sel_tr, sel_m = t_tr >= lo, (t_m >= lo) & (t_m <= t_end)
        ax.plot(t_tr[sel_tr], v_tr[sel_tr], lw=0.8, label="transistors")
        ax.plot(t_m[sel_m], v_m[sel_m], lw=0.8, label="model")
        ax.set_xlabel("time from EN (us)")
        ax.set_ylabel("VOUT (V)")
        ax.grid(True, lw=0.3)
    axes[0].axhline(6.3, color="grey", lw=0.5, ls="--")
    axes[0].legend(fontsize=8, loc="lower right")
    axes[1].set_title("last 1.5 us", fontsize=9)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) >= 5 and sys.argv[1] == "vout":
        plot_vout(sys.argv[2], sys.argv[3], sys.argv[4:])
    elif len(sys.argv) == 6 and sys.argv[1] == "cycle":
        plot_cycle(*sys.argv[2:])
    else:
        sys.exit(__doc__)
