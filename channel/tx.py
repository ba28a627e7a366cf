"""Bench PRBS7 transmitter: a seeded PWL writer for the lane's TX source.

v_diff(t) is what the TX puts across a matched 100 ohm load (50 ohm a side): zero until t0_s, then
+vppd/2 for a 1 and -vppd/2 for a 0, each bit starting on t0_s + n ui_s, with linear edges of
edge_s / 0.6 (so 20-80 % takes edge_s: 40 ps -> 66.7 ps ramps) starting on the bit boundary.
write_tx_subckt puts one PWL source a side behind 50 ohm around node vcm, each with the open-circuit
swing +-v_diff (twice what reaches its 50 ohm half of the load), so a matched load sees v_diff.

    python channel/tx.py --bits 160 --seed 127 --out FILE      (PRBS7 seed 0x7F; see model/prbs.py)
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.prbs import prbs7  # noqa: E402

EDGE_20_80_FRACTION = 0.6   # a linear ramp crosses 20 % to 80 % in 0.6 of its length


def tx_pwl(bits, ui_s=500e-12, t0_s=1e-9, vppd=0.8, edge_s=40e-12):
    """(t_s, v_diff) corner points of the matched-load differential waveform for bits (0/1)."""
    ramp_s = edge_s / EDGE_20_80_FRACTION
    if ramp_s >= ui_s:
        raise ValueError("edge longer than a UI")
    level_v = np.where(np.asarray(bits) > 0, vppd / 2, -vppd / 2)
    t_s, v = [0.0, t0_s], [0.0, 0.0]
    previous_v = 0.0
    for n, lv in enumerate(level_v):
        if lv != previous_v:
            t_edge = t0_s + n * ui_s
            if t_edge > t_s[-1]:
                t_s.append(t_edge)
                v.append(previous_v)
            t_s.append(t_edge + ramp_s)
            v.append(lv)
            previous_v = lv
    t_s.append(t0_s + len(level_v) * ui_s)
    v.append(previous_v)
    return np.array(t_s), np.array(v)


def _pwl_text(t_s, v):
    pairs = [f"{t:.9e} {x + 0.0:.6g}" for t, x in zip(t_s, v)]
    lines = ["+ " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]
    return "PWL(\n" + "\n".join(lines) + " )"


def write_tx_subckt(path, bits, ui_s=500e-12, t0_s=1e-9, vppd=0.8, edge_s=40e-12, r_side_ohm=50.0,
                    note=""):
    """Write `.subckt tx_src outp outn vcm`: per side a PWL of +-v_diff (open circuit) behind r_side_ohm."""
    t_s, v = tx_pwl(bits, ui_s, t0_s, vppd, edge_s)
    text = [
        f"* tx_src: bench PRBS7 transmitter, {len(bits)} bits{note}, {ui_s * 1e12:g} ps UI from "
        f"{t0_s * 1e9:g} ns, zero differential before.",
        f"* Ports: outp outn (behind {r_side_ohm:g} ohm a side), vcm (common mode, set by the bench). "
        f"Into a matched 100 ohm: {vppd * 1e3:g} mVppd,",
        f"* {edge_s * 1e12:g} ps 20-80 % edges (linear ramps of {edge_s / EDGE_20_80_FRACTION * 1e12:.1f} ps). "
        "Written by channel/tx.py; do not edit.",
        ".subckt tx_src outp outn vcm",
        f"Vtx_p sp vcm {_pwl_text(t_s, v)}",
        f"Vtx_n sn vcm {_pwl_text(t_s, 0.0 - v)}",
        f"Rtx_p sp outp {r_side_ohm:g}",
        f"Rtx_n sn outn {r_side_ohm:g}",
        ".ends tx_src",
        "",
    ]
    Path(path).write_text("\n".join(text))
    return t_s, v


def main(argv=None):
    ap = argparse.ArgumentParser(description="Write the bench PRBS7 TX as a SPICE subcircuit (tx_src).")
    ap.add_argument("--bits", type=int, default=160, help="number of bits")
    ap.add_argument("--seed", type=int, default=0x7F, help="PRBS7 seed, 1..127")
    ap.add_argument("--out", required=True, help="output SPICE file")
    ap.add_argument("--ui", type=float, default=500e-12, help="unit interval, s")
    ap.add_argument("--t0", type=float, default=1e-9, help="start of the first bit, s")
    ap.add_argument("--vppd", type=float, default=0.8, help="differential swing into 100 ohm, V")
    ap.add_argument("--edge", type=float, default=40e-12, help="20-80 % edge, s")
    a = ap.parse_args(argv)
    bits = prbs7(a.bits, a.seed)
    write_tx_subckt(a.out, bits, a.ui, a.t0, a.vppd, a.edge, note=f" of PRBS7 seed {a.seed}")


if __name__ == "__main__":
    main()
