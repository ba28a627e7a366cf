#!/usr/bin/env python3
"""Lane bench of phalanx-rx: one script, two signoff benches.

Bench `model` (no flag): the model's figures at the corner -- the channel's loss through scikit-rf.
Bench `lane` (--transistor): the same, then the whole transistor lane at the corner:
  1. a front-end pre-run (TX, link, rx_term, rx_bias, ctle, vga into the slicer loads) at the documented
     default codes, whose eye centre is mapped to a PI code through phases measured in the same run
     (pi + clkbuf into the clock loads: code 0, then the predicted code and its neighbours; DR13);
  2. the whole lane (spice/rx_lane.spice) with that code: a 16-bit preamble, 127 PRBS7 bits counted at the
     demux outputs after the one bit offset that the comparison finds, the eye height at the slicer input over
     the counted bits, and the energy from the receiver supply over the counted bits.
Each step is an ngspice run in its own folder under $SIGNOFF_DIR; nothing is cached. Figures are printed as
`name = number`; a failed simulation or measurement exits non-zero.

--reference FILE runs the lane on behavioural stand-ins (tests/cases/reference_lane.spice) without the kit.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel.tx import write_tx_subckt  # noqa: E402
from model.blocks import bench_supply_lines, code_nodes, frontend_lines  # noqa: E402
from model.prbs import prbs7  # noqa: E402
from model.spice import SimulationFailed, read_wrdata, run_ngspice  # noqa: E402

UI_S = 500e-12             # 2 GBd
T0_S = 1e-9                # the TX sits at zero differential until its first bit
PREAMBLE_BITS = 16
COUNTED_BITS = 127
SENT_BITS = 160            # preamble + counted + what fills the pipeline
TX_SEED = 0x7F             # fixed non-zero PRBS7 seed
CLK_PERIOD_S = 1e-9
T_STOP_S = 92e-9           # last counted bit at the pads about 73 ns, + channel, slicer and demux latency
RSTB_RELEASE_S = 6e-9     # the pi's first code reaches its cells within 4.2 ns (Block interfaces)

# Documented default codes of the first lane (before the model trains): CTLE 5, VGA 3, error thresholds at
# code 47 (about +150 mV, the data level the training aims at), trims at 32 (no trim), cal off.
DEFAULT_CODES = {"ctle": 5, "vga": 3, "thr": 47, "trim": 32}


# ---------------------------------------------------------------------------------------------- decks
def gray(k):
    """Gray code of the PI phase code k (the pi's code port carries it)."""
    return k ^ (k >> 1)


def cell_lines(ctx):
    """The corner and the cells: signoff's header and netlist, or the reference lane's stand-ins."""
    if ctx.reference:
        return [f".param vdd={ctx.vdd}", f".temp {ctx.temp}", f".include {ctx.reference}"]
    return [f".include {ctx.header}", f".include {ctx.netlist}"]


def deck_head(ctx, title):
    lines = [title] + cell_lines(ctx)
    lines += [f".include {ROOT / 'spice' / 'rx_lane.spice'}",
              f".include {ROOT / 'channel' / 'channel.spice'}",
              f".include {ROOT / 'channel' / 'clock_source.spice'}",
              *bench_supply_lines(),
              ".options klu"]
    return lines


def tran_lines(vecs, t_stop_s, out_name, t_step="2p"):
    """A transient to t_stop_s that keeps only vecs and writes them, with one time column, to out_name.

    The analysis is set 1 ns longer and paused at t_stop_s: ngspice can end a transient with a step of one
    rounding unit before its final time, which fails to converge ("timestep too small" at the final time;
    the lane at tt, met once in CI); read_tran checks that the run reached t_stop_s."""
    return [".save " + " ".join(vecs), f".tran {t_step} {t_stop_s + 1e-9:.4e} 0 10p",
            ".control", f"stop when time > {t_stop_s:.4e}", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {out_name} " + " ".join(vecs), ".endc", ".end"]


def read_tran(path, t_stop_s):
    """The columns that tran_lines wrote, after checking that the transient reached t_stop_s."""
    w = read_wrdata(path)
    if w["time"][-1] < t_stop_s:
        raise SimulationFailed(f"{path}: the transient ended at {w['time'][-1] * 1e9:.3f} ns, "
                               f"before {t_stop_s * 1e9:.3f} ns")
    return w


def tx_lines(ctx, folder):
    bits = prbs7(SENT_BITS, seed=TX_SEED)
    write_tx_subckt(folder / "tx.spice", bits, ui_s=UI_S, t0_s=T0_S)
    return bits, [f".include {folder / 'tx.spice'}",
                  "Vtxcm txcm 0 0",
                  "Xtx txp txn txcm tx_src",
                  "Xlink txp txn padp padn link"]


# clock pin loads of the lane, for the phase readings: 2 slicers + 2 demuxes + clkdiv on ck, 2 slicers on ckb
CK_LOAD_F = 2 * 10e-15 + 2 * 15e-15 + 5e-15
CKB_LOAD_F = 2 * 10e-15


# The pi retimes its (Gray) code in two ranks on a 2 ns clock of its own: a code change reaches the cells
# 2.1 to 4.2 ns later (pi bench, tt), a jump of several Gray bits up to one retime period later still.
# A code's phase is read at the first ck rise at least READ_S after it was applied, before the next code
# (applied HOLD_S later) can arrive: single steps READ 5.0 / HOLD 4.5 ns, jumps 7.0 / 6.5 ns.
STEP_READ_S, STEP_HOLD_S = 5.0e-9, 4.5e-9
JUMP_READ_S, JUMP_HOLD_S = 7.0e-9, 6.5e-9
POWER_UP_READ_S, POWER_UP_HOLD_S = 8.0e-9, 9.0e-9
NOMINAL_STEP_DEG = 360.0 / 64


def pi_phases(ctx, codes, name):
    """Phase of ck's rising edge against ckip's rising crossing, in degrees, for each code in turn, and the
    time of a rising crossing of the I clock (ckip - ckin) modulo its period.

    pi + clkbuf into the lane's clock-pin loads; the codes are applied one after another (Gray-coded)."""
    folder = ctx.dir / name
    lines = deck_head(ctx, "* lane bench: PI phase at the slicers' clock pins, code by code")
    lines += ["Xclk ckip ckin ckqp ckqn clock_source",
              "Xbias iref vcm_t vtrip nbias_ctle nbias_pi vdd_rx 0 rx_bias",
              "Xpi ckip ckin ckqp ckqn g5 g4 g3 g2 g1 g0 vdd_rx nbias_pi pip pin vdd_rx 0 pi",
              "Xbuf pip pin vdd_rx ck ckb vdd_rx 0 clkbuf",
              f"Cck ck 0 {CK_LOAD_F}", f"Cckb ckb 0 {CKB_LOAD_F}"]
    t_apply, t_read = [], []
    t = 0.0
    for i, k in enumerate(codes):
        if i == 0:
            read, hold = POWER_UP_READ_S, POWER_UP_HOLD_S
        elif bin(gray(k) ^ gray(codes[i - 1])).count("1") == 1:
            read, hold = STEP_READ_S, STEP_HOLD_S
        else:
            read, hold = JUMP_READ_S, JUMP_HOLD_S
        t_apply.append(t)
        t_read.append(t + read)
        t += hold
    t_stop = t_read[-1] + 1.5e-9
    for b in range(6):
        pts = []
        for i, k in enumerate(codes):
            level = ctx.vdd if (gray(k) >> b) & 1 else 0.0
            t_on = t_apply[i] + 1e-12 if i else 0.0
            t_off = t_apply[i + 1] if i + 1 < len(codes) else t_stop
            pts += [f"{t_on:.5e} {level}", f"{t_off:.5e} {level}"]
        lines.append(f"Vg{b} g{b} 0 pwl({' '.join(pts)})")
    lines += tran_lines(["v(ckip)", "v(ckin)", "v(ck)"], t_stop, f"{name}.txt", t_step="5p")
    run_ngspice(folder, name, "\n".join(lines) + "\n")
    w = read_tran(folder / f"{name}.txt", t_stop)
    t_i = rising_crossings(w["time"], w["v(ckip)"] - w["v(ckin)"], 0.0)
    t_ck = rising_crossings(w["time"], w["v(ck)"], ctx.vdd / 2)
    phase = []
    for i, k in enumerate(codes):
        after = t_ck[t_ck >= t_read[i]]
        before_i = t_i[t_i <= after[0]] if len(after) else []
        if len(after) == 0 or after[0] > t_read[i] + 1.5e-9 or len(before_i) == 0:
            raise SimulationFailed(f"{name}: no ck edge to read code {k} at {t_read[i] * 1e9:.1f} ns")
        phase.append(((after[0] - before_i[-1]) % CLK_PERIOD_S) / CLK_PERIOD_S * 360.0)
    return np.array(phase), float(t_i[-1] % CLK_PERIOD_S)


def choose_pi_code(ctx, tau_s):
    """The PI code for the eye centre, from phases measured in this run (design review DR13).

    Code 0's phase and the nominal 5.625 deg a code predict the code; that code and its three neighbours
    on each side are then measured, and the one whose ck rise lands nearest the eye centre is taken."""
    phase0, t_i0_s = pi_phases(ctx, [0], "pi_code0")
    phase0 = phase0[0]
    predicted, _ = pick_pi_code(phase0 + NOMINAL_STEP_DEG * np.arange(64), tau_s, t_i0_s)
    candidates = [(predicted + d) % 64 for d in range(-3, 4)]
    measured, _ = pi_phases(ctx, candidates, "pi_candidates")
    table = np.full(64, np.nan)
    table[candidates] = measured
    np.savetxt(ctx.dir / "pi_candidates" / "phase_table.txt", np.c_[candidates, measured], fmt="%d %.3f",
               header="code phase_deg (ck rise against ckip rise, at the slicers' clock pins)")
    code, miss = pick_pi_code(table, tau_s, t_i0_s)
    steps = (np.diff(measured) + 180.0) % 360.0 - 180.0
    return code, miss, phase0, predicted, steps


def frontend_prerun(ctx, codes):
    """The front end alone at the corner: returns (t, v_slicer_in, tx bits)."""
    folder = ctx.dir / "frontend"
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck_head(ctx, "* lane bench: front-end pre-run (TX, link, termination, CTLE, VGA)")
    bits, tx = tx_lines(ctx, folder)
    lines += tx
    lines += frontend_lines(codes["ctle"], codes["vga"])
    t_stop = T0_S + (SENT_BITS - 8) * UI_S
    lines += tran_lines(["v(sp)", "v(sn)"], t_stop, "frontend.txt")
    run_ngspice(folder, "frontend", "\n".join(lines) + "\n")
    w = read_tran(folder / "frontend.txt", t_stop)
    return w["time"], w["v(sp)"] - w["v(sn)"], bits


def whole_lane(ctx, codes, pi_code):
    """The whole lane at the corner with the given codes; returns its waveforms and the TX bits."""
    folder = ctx.dir / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck_head(ctx, "* lane bench: the whole receiver lane, PRBS7 through the channel")
    bits, tx = tx_lines(ctx, folder)
    lines += tx
    lines += ["Xclk ckip ckin ckqp ckqn clock_source",
              f"Vrstb rstb 0 pwl(0 0 {RSTB_RELEASE_S:.3e} 0 {RSTB_RELEASE_S + 50e-12:.3e} {{vdd}})"]
    ports = (["padp", "padn", "iref", "ckip", "ckin", "ckqp", "ckqn"]
             + code_nodes(codes["ctle"], 3) + code_nodes(codes["vga"], 3) + code_nodes(gray(pi_code), 6)
             + code_nodes(codes["thr"], 6) * 2 + code_nodes(codes["trim"], 6) * 4
             + ["0", "vdd_rx", "rstb"]
             + [f"d{i}" for i in range(7, -1, -1)] + [f"e{i}" for i in range(7, -1, -1)]
             + ["clk250", "clk125", "vdd_rx", "0"])
    lines.append("Xlane " + " ".join(ports) + " rx_lane")
    for n in ["clk250", "clk125"] + [f"d{i}" for i in range(8)] + [f"e{i}" for i in range(8)]:
        lines.append(f"Cl_{n} {n} 0 20f")
    vecs = ["v(xlane.sp)", "v(xlane.sn)", "v(clk250)", "i(vrx)"] + [f"v(d{i})" for i in range(8)]
    lines += tran_lines(vecs, T_STOP_S, "lane.txt")
    run_ngspice(folder, "lane", "\n".join(lines) + "\n")
    return read_tran(folder / "lane.txt", T_STOP_S), bits


# ---------------------------------------------------------------------------------------------- measures
def rising_crossings(t, v, level):
    """Times at which v rises through level (linear interpolation)."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def counted_range():
    return np.arange(PREAMBLE_BITS, PREAMBLE_BITS + COUNTED_BITS)


def eye_scan(t, v_diff, bits, tau_s):
    """Eye height at each sampling delay tau: samples at T0 + n UI + tau over the counted bits n;
    height = lowest sample of a 1 less the highest sample of a 0 (negative when closed)."""
    n = counted_range()
    ones = bits[n] == 1
    height = np.empty(len(tau_s))
    for i, tau in enumerate(tau_s):
        s = np.interp(T0_S + n * UI_S + tau, t, v_diff)
        height[i] = s[ones].min() - s[~ones].max()
    return height


def best_eye(t, v_diff, bits):
    """The best sampling delay (s) and the eye height there (V), over delays of 0 to 8 UI in 2 ps steps."""
    tau = np.arange(0.0, 8 * UI_S, 2e-12)
    tau = tau[T0_S + (PREAMBLE_BITS + COUNTED_BITS) * UI_S + tau < t[-1]]
    h = eye_scan(t, v_diff, bits, tau)
    i = int(np.argmax(h))
    return tau[i], h[i], tau, h


def pick_pi_code(phase_deg, tau_s, t_i0_s):
    """The code whose ck rise lands on the eye centre, modulo one UI (the even and odd slicers share it).
    Codes whose phase is NaN (not measured) are skipped."""
    want = (T0_S + tau_s - t_i0_s) % UI_S
    have = (phase_deg / 360.0 * CLK_PERIOD_S) % UI_S
    err = np.abs((have - want + UI_S / 2) % UI_S - UI_S / 2)
    err = np.where(np.isnan(err), np.inf, err)
    return int(np.argmin(err)), float(np.min(err))


def demux_stream(w, vdd):
    """The data bits in time order, read from d0..d7 at each rising edge of clk250 (d0 the earliest)."""
    t = w["time"]
    edges = rising_crossings(t, w["v(clk250)"], vdd / 2)
    edges = edges[edges > RSTB_RELEASE_S + 4e-9]
    stream = []
    for te in edges:
        stream += [int(np.interp(te, t, w[f"v(d{j})"]) > vdd / 2) for j in range(8)]
    return np.array(stream, dtype=int)


def count_errors(stream, bits):
    """Errors over the counted bits at the lag that the comparison finds: (errors, compared, lag)."""
    n = counted_range()
    best = None
    for lag in range(-int(n[0]), len(stream)):
        idx = n + lag
        ok = (idx >= 0) & (idx < len(stream))
        if ok.sum() < COUNTED_BITS // 2:
            continue
        err = int(np.sum(stream[idx[ok]] != bits[n[ok]]))
        key = (err / ok.sum(), -ok.sum())
        if best is None or key < best[0]:
            best = (key, err, int(ok.sum()), lag)
    if best is None:
        raise SimulationFailed("demux stream too short to compare")
    return best[1], best[2], best[3]


def energy_pj_per_bit(w, vdd, tau_s):
    """Mean receiver supply current over the counted bits, times vdd, over 2 Gb/s."""
    t = w["time"]
    t_a = T0_S + PREAMBLE_BITS * UI_S + tau_s
    t_b = T0_S + (PREAMBLE_BITS + COUNTED_BITS) * UI_S + tau_s
    sel = (t >= t_a) & (t <= t_b)
    i_mean = -np.trapezoid(w["i(vrx)"][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    return round(vdd * i_mean / (1.0 / UI_S) * 1e12, 6) + 0.0   # + 0.0: no "-0.0" from a supply with no current


def plot_eye(path, t, v_diff, bits, tau_s, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n = counted_range()
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    grid = np.linspace(-UI_S, UI_S, 201)
    for k in n:
        tc = T0_S + k * UI_S + tau_s
        ax.plot(grid * 1e12, np.interp(tc + grid, t, v_diff) * 1e3,
                color="tab:blue" if bits[k] else "tab:red", lw=0.4, alpha=0.5)
    ax.axvline(0, color="k", lw=0.6, ls=":")
    ax.set_xlabel("time from the sampling point (ps)")
    ax.set_ylabel("slicer input (mV, differential)")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ---------------------------------------------------------------------------------------------- main
class Context:
    def __init__(self, args):
        self.dir = Path(os.environ.get("SIGNOFF_DIR") or args.out).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.netlist = os.environ.get("SIGNOFF_NETLIST")
        self.reference = str(Path(args.reference).resolve()) if args.reference else None
        if not self.reference and not (self.header and self.netlist):
            raise SystemExit("lane.py: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set (run it through signoff, "
                             "or give --reference)")


def model_figures(ctx):
    """The channel through scikit-rf, and the front end at the default codes measured at this corner."""
    from model.blocks import frontend_ac, gain_db
    from model.channel import channel_loss_db, sdd21, sparams
    net = sparams(ctx.dir / "channel", f_hz=np.linspace(1e6, 20e9, 2000))
    print(f"channel_loss_db = {channel_loss_db(net, f_hz=1e9):.3f}")
    f_hz = np.array([10e6, 1e9])
    h_fe = frontend_ac(ctx.dir / "blocks", cell_lines(ctx), DEFAULT_CODES["ctle"], DEFAULT_CODES["vga"], f_hz)
    h_ch = np.interp(f_hz, net.f, np.abs(sdd21(net)))
    g_fe, g_all = gain_db(h_fe), gain_db(h_fe * h_ch)
    print(f"info: model: front end at CTLE {DEFAULT_CODES['ctle']}, VGA {DEFAULT_CODES['vga']}: "
          f"{g_fe[0]:.2f} dB at 10 MHz, {g_fe[1]:.2f} dB at 1 GHz; with the channel "
          f"{g_all[0]:.2f} and {g_all[1]:.2f} dB")


def lane_figures(ctx):
    codes = dict(DEFAULT_CODES)
    t, v, bits = frontend_prerun(ctx, codes)
    tau, h, _, _ = best_eye(t, v, bits)
    print(f"info: front-end pre-run: eye {h * 1e3:.1f} mV at {tau * 1e12:.0f} ps after launch")
    pi_code, miss, phase0, predicted, steps = choose_pi_code(ctx, tau)
    print(f"info: PI code 0 at {phase0:.1f} deg; predicted code {predicted}; measured steps around it "
          f"{', '.join(f'{x:.1f}' for x in steps)} deg")
    print(f"info: PI code {pi_code} (ck rise {miss * 1e12:.1f} ps from the eye centre)")
    w, bits = whole_lane(ctx, codes, pi_code)
    v_s = w["v(xlane.sp)"] - w["v(xlane.sn)"]
    tau_l, h_l, _, _ = best_eye(w["time"], v_s, bits)
    stream = demux_stream(w, ctx.vdd)
    errors, compared, lag = count_errors(stream, bits)
    print(f"info: lane: demux lag {lag} bits, eye centre {tau_l * 1e12:.0f} ps after launch")
    print(f"prbs_errors = {errors}")
    print(f"prbs_bits = {compared}")
    print(f"eye_height_mv = {h_l * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy_pj_per_bit(w, ctx.vdd, tau_l):.3f}")
    plot_eye(ctx.dir / f"eye_{ctx.corner}.png", w["time"], v_s, bits, tau_l,
             f"phalanx-rx slicer input, {ctx.corner}, 127 counted PRBS7 bits (bench lane)")


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--transistor", action="store_true", help="run the whole transistor lane (bench lane)")
    ap.add_argument("--reference", help="behavioural stand-ins for the leaf blocks (no kit)")
    ap.add_argument("--out", default="build/lane", help="work folder when SIGNOFF_DIR is not set")
    args = ap.parse_args()
    ctx = Context(args)
    try:
        model_figures(ctx)
        if args.transistor or args.reference:
            lane_figures(ctx)
    except SimulationFailed as exc:
        print(f"lane.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
