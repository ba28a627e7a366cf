#!/usr/bin/env python3
"""Plot of the jitter tolerance curve that model/jtol.py wrote (make jtol): tolerance against frequency, the
frozen-loop bound (twice the room from the CDR's lock to the nearer edge of the 1e-12 span) and the row's limit.

    plot_jtol.py CURVE.npz OUT.png
"""
import sys

import numpy as np


def plot_jtol(curve_npz, out_png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker  # noqa: F401
    with np.load(curve_npz, allow_pickle=False) as z:
        f_mhz, uipp = z["freq_hz"] / 1e6, z["uipp"]
        lo, hi = z["span_ui"]
        lock = float(z["lock_ui"])
        corner, commit = str(z["corner"]), str(z["commit"])
    frozen = 2 * min(hi - lock, lock - lo)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.semilogx(f_mhz, uipp, "o-", color="tab:blue", lw=1.2, ms=4, label="tolerance (loops running)")
    ax.axhline(frozen, color="tab:gray", lw=0.8, ls="--",
               label=f"2 x room from lock to the span's edge (frozen loop): {frozen:.2f} UIpp")
    ax.plot([10], [0.2], "v", color="tab:red", ms=7, label="jtol_10mhz row: >= 0.2 UIpp")
    ax.set_xticks(f_mhz)
    ax.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerance (UIpp)")
    ax.set_ylim(0, max(1.0, 1.1 * float(np.max(uipp))))
    ax.grid(True, which="both", lw=0.3, alpha=0.5)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"phalanx-rx model, {corner}: jitter tolerance (1e-12 span, no bit error)", fontsize=8)
    fig.text(0.01, 0.01, f"model/plot_jtol.py from model/jtol.py (make jtol), {commit}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out_png)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    plot_jtol(sys.argv[1], sys.argv[2])
