#!/usr/bin/env python3
"""Training trace of the logic bench: dLev, the VGA and CTLE codes and the PI code against words, from
reset through the training to the mission words (the first case of tb/logic_cases.py).

    plot_training.py TRACE.npz OUT.png

TRACE.npz is the logic bench's training_trace.npz in its run folder; `make logic` writes
doc/training_trace.png with it from the bench's run.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STATES = {1: "CAL", 2: "ACQUIRE", 3: "AGC", 4: "SCAN", 5: "MISSION", 6: "FAIL"}


def main(trace_path, png_path):
    t = np.load(trace_path)
    w = np.arange(t["state"].size)
    done_at = int(t["done_at"])
    fig, ax = plt.subplots(5, 1, figsize=(9, 8.5), sharex=True,
                           gridspec_kw=dict(height_ratios=[1.3, 1, 1, 1.3, 0.9]))
    ax[0].plot(w, t["dlev_mv"], lw=0.8)
    ax[0].axhline(150, color="grey", lw=0.6, ls="--")
    ax[0].set_ylabel("dLev (mV)")
    ax[1].step(w, t["vga"], where="post", lw=0.9)
    ax[1].set_ylabel("VGA code")
    ax[2].step(w, t["ctle"], where="post", lw=0.9, color="C2")
    ax[2].set_ylabel("CTLE code")
    ax[3].plot(w, t["pi"], ".", ms=0.6, color="C3")
    ax[3].set_ylabel("PI code")
    ax[3].set_ylim(-2, 65)
    ax[4].step(w, t["state"], where="post", lw=0.9, color="k")
    ax[4].set_yticks(sorted(STATES), [STATES[k] for k in sorted(STATES)], fontsize=7)
    ax[4].set_ylim(0.5, 6.5)
    ax[4].set_xlabel("words of 16 bits from reset (8 ns each)")
    for a in ax:
        a.axvline(done_at, color="k", lw=0.6)
        a.grid(alpha=0.3)
    corner = str(t["corner"]) if "corner" in t.files else "?"
    ax[0].set_title(f"rx_logic training on the model's lane at {corner} (logic bench, first case)", fontsize=9,
                    pad=12)
    fig.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png_path, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
