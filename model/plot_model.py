"""Plots of a saved model lane (model.npz from bench `model`): pulse responses at the slicer input, the PI
table, and the bathtub at given codes.

    .venv/bin/python model/plot_model.py build/signoff/.../model.npz OUTDIR --ctle 5 --vga 4
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import eye  # noqa: E402
from model.lane import CLK_S, UI_S, ModelLane  # noqa: E402


def plot_pulses(lane, vga, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for c in range(8):
        t, p = lane.pulse(c, vga)
        ax.plot(t * 1e9, p * 1e3, lw=0.8, label=f"CTLE {c}")
    ax.set_xlabel("time after the pulse's launch (ns)")
    ax.set_ylabel("slicer input (mV)")
    ax.set_title(f"pulse responses at VGA {vga}, {lane.corner} (bench model)", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_pi_table(lane, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    k = np.arange(64)
    theta = np.array([lane.ck_time_s(i) for i in k]) - lane.t_i_s
    inl = theta - theta[0] - k * CLK_S / 64
    inl -= inl.mean()
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(k, inl * 1e12, ".-", lw=0.8)
    ax.set_xlabel("PI code")
    ax.set_ylabel("ck rise less the ideal step (ps)")
    ax.set_title(f"PI table at the slicers' clock pin, {lane.corner} (bench model)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_bathtub(lane, ctle, vga, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, ber = eye.bathtub(lane, ctle, vga)
    margin = eye.timing_margin_ui(t, ber)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.semilogy((t - t[t.size // 2]) / UI_S, np.maximum(ber, 1e-30), lw=0.9)      # centred on the best eye
    ax.axhline(1e-12, color="k", lw=0.6, ls=":")
    ax.set_ylim(1e-30, 1)
    ax.set_xlabel("sampling phase from the best PRBS7 eye (UI)")
    ax.set_ylabel("BER")
    ax.set_title(f"bathtub, CTLE {ctle} VGA {vga}, 2 mV rms, 0.02 UI rms RJ, {lane.corner}: "
                 f"{margin:.3f} UI at 1e-12", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("model")
    ap.add_argument("out")
    ap.add_argument("--ctle", type=int, default=5)
    ap.add_argument("--vga", type=int, default=4)
    args = ap.parse_args()
    lane = ModelLane.load(args.model)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_pulses(lane, args.vga, out / f"model_pulses_{lane.corner}.png")
    plot_pi_table(lane, out / f"model_pi_table_{lane.corner}.png")
    plot_bathtub(lane, args.ctle, args.vga, out / f"model_bathtub_{lane.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
