"""Makes doc/channel_loss.png: SDD21 of `channel` to 5 GHz with the 1 GHz loss marked, and the TX's 1-UI
pulse through `channel` (SDD21, 50 ohm ends) and through the whole `link` (pads, AC caps, 100 ohm load).

    .venv/bin/python model/plot_channel.py [--out doc/channel_loss.png] [--work DIR]
(about 16 s: one 4-port AC run and one link AC run of ngspice, in DIR or a temporary folder)
"""
import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import channel as ch  # noqa: E402

UI_S = 500e-12


def plot(out_png, workdir):
    net = ch.sparams(workdir)
    f_hz = net.frequency.f
    sdd21_db = 20 * np.log10(np.abs(ch.sdd21(net)))
    loss_db = ch.channel_loss_db(net, 1e9)
    t_s, pulse_v = ch.pulse_response(net, UI_S, t_stop_s=8e-9)
    t_link_s, pulse_link_v = ch.link_pulse_response(workdir, UI_S, t_stop_s=8e-9)

    fig, (ax_f, ax_t) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    band = f_hz <= 5e9
    ax_f.plot(f_hz[band] / 1e9, sdd21_db[band], color="C0")
    ax_f.plot([1.0], [-loss_db], "o", color="C3")
    ax_f.annotate(f"{-loss_db:.2f} dB at 1 GHz", (1.0, -loss_db), xytext=(1.4, -loss_db + 3), fontsize=8)
    ax_f.set_xlabel("frequency (GHz)")
    ax_f.set_ylabel("SDD21 (dB)")
    ax_f.set_title("channel: 30 cm stripline + 2 connectors", fontsize=9)
    ax_f.set_xlim(0, 5)
    ax_f.grid(True, alpha=0.3)

    ax_t.plot(t_s * 1e9, pulse_v * 1e3, color="C0", label="channel (SDD21), 50 ohm ends")
    ax_t.plot(t_link_s * 1e9, pulse_link_v * 1e3, "--", color="C1", label="link: pads + AC caps")
    ax_t.set_xlabel("time (ns)")
    ax_t.set_ylabel("pulse response (mV)")
    ax_t.set_title("1 UI (500 ps) pulse, 400 mV into 100 ohm", fontsize=9)
    ax_t.set_xlim(1, 6)
    ax_t.grid(True, alpha=0.3)
    ax_t.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out_png, dpi=100)
    plt.close(fig)
    return loss_db


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(Path(__file__).resolve().parents[1] / "doc" / "channel_loss.png"))
    ap.add_argument("--work", default=None, help="work folder for the ngspice runs (default: temporary)")
    a = ap.parse_args(argv)
    if a.work:
        loss_db = plot(a.out, Path(a.work))
    else:
        with tempfile.TemporaryDirectory() as work:
            loss_db = plot(a.out, Path(work))
    print(f"channel_loss_db = {loss_db:.3f}")


if __name__ == "__main__":
    main()
