#!/usr/bin/env python3
"""Lane bench of phalanx-rx: one script, two signoff benches.

Bench `model` (no flag): the model's figures at the corner. The channel's loss through scikit-rf; the model's
lane built from block runs at the corner (model/build.py) and saved as model.npz in the run folder; its own
training (model/train.py) over 8 fixed seeds, with the worst over them of the PI code's locked peak-to-peak
(DR3), of the words in each training state and of the AGC's VGA steps; and at seed 1's trained codes the PRBS7
eye with no noise, the statistical eye's timing margin, the wake words, the AGC's VGA code with its codes to
spare, and the jitter tolerance at 10 MHz (model/jtol.py).
Bench `lane` (--transistor): the model built at the corner (not its own training), then the RTL's training on
it (rtl/rx_logic in Icarus through tb/train_lane.py) and the codes read from the RTL's registers, then the whole
transistor lane (spice/rx_lane.spice) with those codes: a 16-bit preamble, 127 PRBS7 bits counted at the demux
outputs after the one bit offset that the comparison finds, the eye height at the slicer input over the counted
bits, the energy from the receiver supply, and against the model: the model's eye at the same codes over the
same bits (model_eye_error_pct) and the distance in PI codes of the handed code from the Mueller-Muller lock
point of the transistor waveform (LR5).
Each step is an ngspice run in its own folder under $SIGNOFF_DIR. The model is built once a signoff run and
corner: benches model and lane (and logic at tt) ask model/build.py's build_lane_once, which builds it in the
first bench's folder and lets the others load it (the same cells, corner and model sources). Figures are
printed as `name = number`; a failed simulation or measurement exits non-zero.

--reference FILE --codes JSON runs the lane on behavioural stand-ins (tests/cases/reference_lane.spice) without
the kit, at the codes of the JSON file (no model and no training: the model's block runs need the kit's cells).
"""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel.tx import write_tx_subckt  # noqa: E402
from model.blocks import bench_supply_lines, code_nodes  # noqa: E402
from model.measure import (RSTB_RELEASE_S, T0_S, UI_S, MeasureFailed, best_eye,  # noqa: E402
                           count_errors, counted_range, demux_stream, energy_pj_per_bit, mm_lock_delay,
                           worst_over_seeds)
from model.prbs import prbs7  # noqa: E402
from model.spice import SimulationFailed, read_wrdata, run_ngspice  # noqa: E402

SENT_BITS = 160            # preamble + counted + what fills the pipeline
TX_SEED = 0x7F             # fixed non-zero PRBS7 seed
# The transient ends at the last time a figure reads: the last counted bit is read from the demux at the 18th
# clk250 rise after the reset, 79.79 / 80.04 / 79.75 ns at tt / slow / fast (demux lag -4 bits at each; bench lane
# on 5dd9ed6's tree); clkdiv counts the PI's ck from the reset, so that rise moves by up to one ck period (1 ns)
# with the PI code: 81.5 ns covers slow's at any code with its edge. The eye scan over 8 UI and the energy window
# end by 76.5 ns. A read past the end leaves the counted bits short, and row prbs_bits fails.
T_STOP_S = 81.5e-9
# The whole lane's step limit: at 15 ps against 10 ps, the same lane deck at tt (bench lane, rerun at 10 ps and
# 92 ns) gave an eye of 210.70 against 212.03 mV (-0.63 %), energy 8.176 against 8.175 pJ/bit, 0 errors both,
# the Mueller-Muller lock 2 ps earlier, for 565 against 726 s of CPU. 20 ps moved the pre-run's eye by -1.3 %.
LANE_T_MAX = "15p"
# RSTB_RELEASE_S (model/measure.py, 6 ns): the pi's first code reaches its cells within 4.2 ns (Block interfaces)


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


def tran_lines(vecs, t_stop_s, out_name, t_step="2p", t_max="10p"):
    """A transient to t_stop_s that keeps only vecs and writes them, with one time column, to out_name.

    The analysis is set 1 ns longer and paused at t_stop_s: ngspice can end a transient with a step of one
    rounding unit before its final time, which fails to converge ("timestep too small" at the final time;
    the lane at tt, met once in CI); read_tran checks that the run reached t_stop_s. The log ends with ngspice's
    counts (rusage): the operating point's iterations are its total less the transient's."""
    return [".save " + " ".join(vecs), f".tran {t_step} {t_stop_s + 1e-9:.4e} 0 {t_max}",
            ".control", f"stop when time > {t_stop_s:.4e}", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata {out_name} " + " ".join(vecs), "rusage all", ".endc", ".end"]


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


def whole_lane(ctx, codes):
    """The whole lane at the corner with the codes (dict: ctle, vga, pi, thr_e, thr_o, trim = [de, do, ee, eo]);
    returns its waveforms and the TX bits."""
    folder = ctx.dir / "lane"
    folder.mkdir(parents=True, exist_ok=True)
    lines = deck_head(ctx, "* lane bench: the whole receiver lane, PRBS7 through the channel")
    bits, tx = tx_lines(ctx, folder)
    lines += tx
    lines += ["Xclk ckip ckin ckqp ckqn clock_source",
              f"Vrstb rstb 0 pwl(0 0 {RSTB_RELEASE_S:.3e} 0 {RSTB_RELEASE_S + 50e-12:.3e} {{vdd}})"]
    trims = [code_nodes(int(t), 6) for t in codes["trim"]]
    ports = (["padp", "padn", "iref", "ckip", "ckin", "ckqp", "ckqn"]
             + code_nodes(codes["ctle"], 3) + code_nodes(codes["vga"], 3) + code_nodes(gray(codes["pi"]), 6)
             + code_nodes(codes["thr_e"], 6) + code_nodes(codes["thr_o"], 6) + sum(trims, [])
             + ["0", "vdd_rx", "rstb"]
             + [f"d{i}" for i in range(7, -1, -1)] + [f"e{i}" for i in range(7, -1, -1)]
             + ["clk250", "clk125", "vdd_rx", "0"])
    lines.append("Xlane " + " ".join(ports) + " rx_lane")
    for n in ["clk250", "clk125"] + [f"d{i}" for i in range(8)] + [f"e{i}" for i in range(8)]:
        lines.append(f"Cl_{n} {n} 0 20f")
    vecs = ["v(xlane.sp)", "v(xlane.sn)", "v(clk250)", "i(vrx)"] + [f"v(d{i})" for i in range(8)]
    lines += tran_lines(vecs, T_STOP_S, "lane.txt", t_max=LANE_T_MAX)
    log = run_ngspice(folder, "lane", "\n".join(lines) + "\n")
    print(f"info: lane: {op_iterations(log)}")
    return read_tran(folder / "lane.txt", T_STOP_S), bits


def op_iterations(log):
    """The operating point's iterations and its path, from the whole lane's log (rusage and ngspice's notes)."""
    counts = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("Total iterations", "Transient iterations", "Transient timepoints"):
            counts[name.strip()] = int(value.split()[0])
    if "Total iterations" not in counts or "Transient iterations" not in counts:
        return "ngspice printed no iteration counts"
    path = ("gmin stepping" if "gmin stepping completed" in log.lower()
            else "source stepping" if "source stepping completed" in log.lower() else "Newton")
    return (f"operating point {counts['Total iterations'] - counts['Transient iterations']} iterations ({path}); "
            f"transient {counts['Transient iterations']} iterations, {counts.get('Transient timepoints', '?')} "
            "time points")


# ---------------------------------------------------------------------------------------------- measures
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
        self.transistor = bool(args.transistor or args.reference)
        self.codes_file = args.codes
        if not self.reference and not (self.header and self.netlist):
            raise SystemExit("lane.py: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set (run it through signoff, "
                             "or give --reference)")
        if bool(self.reference) != bool(self.codes_file):
            raise SystemExit("lane.py: --reference and --codes go together (the kit's lane takes the RTL's codes)")


def model_figures(ctx):
    """The channel's loss; the model's lane built at this corner and saved; its training and figures.
    Returns the ModelLane and its saved path (None, None on the reference stand-ins)."""
    from model.channel import channel_loss_db, sparams
    net = sparams(ctx.dir / "channel", f_hz=np.linspace(1e6, 20e9, 2000))
    print(f"channel_loss_db = {channel_loss_db(net, f_hz=1e9):.3f}")
    if ctx.reference:
        print("info: model: not built on the reference stand-ins (its block runs need the kit's cells)")
        return None, None
    from model.build import build_lane_once
    lane, _ = build_lane_once(ctx.dir / "model", cell_lines(ctx), ctx.corner, vdd=ctx.vdd,
                              bench="lane" if ctx.transistor else "model")
    path = ctx.dir / "model.npz"
    lane.save(path)
    print(f"info: model: saved {path.name}; main cursor {lane.pulse_v[5, 3].max() * 1e3:.0f} mV at CTLE 5, "
          f"VGA 3; latency {lane.latency_words} words")
    if ctx.transistor:
        print("info: model: its own training and figures are bench model's; the lane takes its codes from "
              "lane_codes()")
        return lane, path
    try:
        from model import train as training  # noqa: F401
    except ImportError as exc:
        print(f"info: model: no training ({exc}): eye_height_mv, wake_words, timing_margin_ui and the AGC's "
              "figures are not printed")
        return lane, path
    model_training_figures(lane)
    return lane, path


WAKE_STEPS_UI = (0.0, 0.25, -0.25)
# Design review SR5: DR3 over 8 fixed training seeds at every corner; SR4: the AGC's steps and words printed
TRAIN_SEEDS = tuple(range(1, 9))
MISSION_WORDS = 1024           # DR3's peak-to-peak over the last 1000 of them
WORST_KEYS = ("words_cal", "words_acquire", "words_agc_scan", "words_mission_agc", "agc_steps", "train_words")


STATE_WORDS = ("CAL", "ACQUIRE", "AGC_SCAN", "MISSION_AGC")   # model/train.py's TrainResult.state_words
AGC_STEP_STATES = ("AGC", "MISSION")                            # the AGC's steps (ACQUIRE's climb is not one)


def training_run(lane, training, seed):
    """The model's own training from reset at one seed: (TrainResult, dict of its figures). The words per state
    and the VGA steps are the training's own (TrainResult.state_words, .vga_steps); the words must add up."""
    lane.configure(seed=seed)
    t_cpu = cpu_s()
    result = training.train(lane, mission_words=MISSION_WORDS)
    t_cpu = cpu_s() - t_cpu
    per_state = getattr(result, "state_words", None)
    if not isinstance(per_state, dict) or set(per_state) != set(STATE_WORDS):
        raise MeasureFailed(f"the training's state_words is {per_state!r}, not words in {', '.join(STATE_WORDS)}")
    if sum(per_state.values()) != result.words:
        raise MeasureFailed(f"the training's state_words {per_state} do not add up to its {result.words} words")
    steps = [(state, before, after) for state, _, before, after in result.vga_steps if state in AGC_STEP_STATES]
    c = result.codes
    run = dict(done=bool(result.status["done"]), train_words=int(result.words), agc_steps=len(steps),
               agc_codes_moved=sum(abs(after - before) for _, before, after in steps),
               mission_steps=sum(state == "MISSION" for state, _, _ in steps), ctle=int(c.ctle), vga=int(c.vga),
               pi_mean=result.pi_mean, dlev=result.dlev_code, pi_pp=int(result.pi_pp), cpu_s=t_cpu,
               status=result.status)
    run.update({f"words_{name.lower()}": int(n) for name, n in per_state.items()})
    return result, run


def describe_run(seed, run):
    ended = "done" if run["done"] else f"ended without done ({run['status']})"
    return (f"training seed {seed}: {ended} in {run['train_words']} words (CAL {run['words_cal']}, ACQUIRE "
            f"{run['words_acquire']}, AGC and SCAN {run['words_agc_scan']}, MISSION's final AGC "
            f"{run['words_mission_agc']}); CTLE {run['ctle']}, VGA {run['vga']}, PI mean {run['pi_mean']}, "
            f"dLev {run['dlev']}; VGA steps {run['agc_steps']} ({run['agc_codes_moved']} codes moved, "
            f"{run['mission_steps']} of the steps in MISSION); pi_pp {run['pi_pp']}"
            f"{'' if run['done'] else ' (not locked in mission)'}; {run['cpu_s']:.1f} s of CPU")


def model_training_figures(lane, training=None):
    """The model's own training at this corner over TRAIN_SEEDS: DR3's PI peak-to-peak and the training's
    words and AGC steps, each the worst over the seeds; the other figures at seed 1's trained codes.
    training: model/train.py, or a stand-in with its train() and state codes."""
    if training is None:
        from model import train as training
    runs = {}
    for seed in TRAIN_SEEDS:
        result, runs[seed] = training_run(lane, training, seed)
        print(f"info: model: {describe_run(seed, runs[seed])}")
        if seed == TRAIN_SEEDS[0]:
            # the wake and jitter runs once, on this seed's training: they are not repeated per seed
            first_seed_figures(lane, result, training)
            del result
    print(f"info: model: {len(runs)} trainings (seeds {TRAIN_SEEDS[0]} to {TRAIN_SEEDS[-1]}) "
          f"{sum(r['cpu_s'] for r in runs.values()):.1f} s of CPU, "
          f"{min(r['cpu_s'] for r in runs.values()):.1f} to {max(r['cpu_s'] for r in runs.values()):.1f} s each")
    worst = worst_over_seeds(runs, WORST_KEYS)
    for key, (value, _) in worst.items():
        print(f"{key} = {value}")
    print("info: model: the worst at seed " + ", ".join(f"{key} {seed}" for key, (_, seed) in worst.items()))
    for key in ("ctle", "vga"):
        chosen = sorted({r[key] for r in runs.values()})
        print(f"info: model: {key.upper()} code chosen over {len(runs)} seeds: "
              + ", ".join(f"{k} by {sum(r[key] == k for r in runs.values())}" for k in chosen))
    undone = [seed for seed, r in runs.items() if not r["done"]]
    if undone:
        # DR3 is the locked peak-to-peak in mission: a training that did not end done has none, so the row
        # fails as not measured
        print(f"info: model: pi_pp_codes not printed: the training at seeds {undone} ended without done")
    else:
        (pp, seed), = worst_over_seeds(runs, ("pi_pp",)).values()
        print(f"pi_pp_codes = {pp}")
        print(f"info: model: pi_pp_codes worst at seed {seed}; by seed "
              + " ".join(str(r["pi_pp"]) for r in runs.values()))
    print(f"info: model: eye_height_mv, timing_margin_ui, wake_words, jtol_10mhz_uipp, agc_vga_code and "
          f"agc_codes_to_spare are those of seed {TRAIN_SEEDS[0]}'s training; pi_pp_codes, "
          f"{', '.join(WORST_KEYS)} the worst over the {len(runs)} seeds")


def first_seed_figures(lane, result, training):
    """The figures at one training's codes: eye, margin, wake, the AGC's code, jitter tolerance."""
    import copy

    from model import eye
    c = result.codes
    tau, height = eye.prbs7_eye(lane, c.ctle, c.vga)
    print(f"eye_height_mv = {height * 1e3:.2f}")
    if not result.status["done"]:
        # A training that ends in FAIL keeps the codes it reached (Training, CDR and offset calibration): the eye
        # at those codes is still the model's figure; wake, margin and AGC figures need a trained lane, so they
        # are not printed and their rows fail as not measured.
        print(f"info: model: the training ended without done after {result.words} words at CTLE {c.ctle}, "
              f"VGA {c.vga}: {result.status}; wake_words, timing_margin_ui and the AGC's figures not printed")
        return
    taus, ber = eye.bathtub(lane, c.ctle, c.vga, noise_mv=2.0, rj_ui=0.02)
    print(f"timing_margin_ui = {eye.timing_margin_ui(taus, ber):.3f}")
    wake = []
    for step in WAKE_STEPS_UI:
        words, entered = training.wake(copy.deepcopy(lane), copy.deepcopy(result), step)
        wake.append(words)
        print(f"info: model: wake with the far end moved {step:+.2f} UI: last errored word {words}, "
              f"training states entered {entered}")
    print(f"wake_words = {max(wake)}")
    print(f"agc_vga_code = {c.vga}")
    print(f"agc_codes_to_spare = {min(c.vga, 7 - c.vga)}")
    # jitter tolerance at 10 MHz: the trained loops in mission against sinusoidal jitter on the far end's bit
    # times, the phase error held inside the statistical eye's 1e-12 span above (model/jtol.py)
    from model import jtol
    if jtol.open_span_s(taus, ber) is None:
        # closed at 1e-12 (timing_margin_ui 0 above): the tolerance has no span to hold the phase in, so it is not
        # printed and its row fails as not measured
        print("info: model: the statistical eye has no delay with BER <= 1e-12 at the trained codes: "
              "jtol_10mhz_uipp not printed")
    else:
        j = jtol.jtol_uipp(lane, result, jtol.FREQ_ROW_HZ, bathtub=(taus, ber))
        print(f"jtol_10mhz_uipp = {j.uipp:.2f}")
        print(f"info: model: jitter tolerance at {jtol.describe(j)}")
    dlev_mv = lane.thr_mv(result.dlev_code)
    tau_pi = lane.sampling_delay_s(result.pi_mean)
    print(f"info: model: trained in {result.words} words: CTLE {c.ctle}, VGA {c.vga}, PI mean {result.pi_mean} "
          f"(last {c.pi}, peak-to-peak {result.pi_pp}), thresholds {c.thr_e}/{c.thr_o}, trims "
          f"{'/'.join(str(t) for t in c.trim)}, dLev code {result.dlev_code} = {dlev_mv:.1f} mV; "
          f"best-eye delay {tau * 1e12:.0f} ps, the PI mean's {tau_pi * 1e12:.0f} ps (modulo 1 UI)")


def lane_codes(ctx, model_npz):
    """The codes of the transistor lane: dict ctle, vga, pi, thr_e, thr_o, trim = [de, do, ee, eo].

    rtl/rx_logic in Icarus (tb/train_lane.py) trains from reset on this corner's model (model_npz, built in this
    run), and the codes are read from its registers; the PI code is the RTL's circular mean of the PI code over
    its last 256-word window in mission (architecture, "Training, the logic bench and the lane's codes").
    On the reference stand-ins (no model) the codes come from --codes."""
    if ctx.codes_file:
        codes = json.loads(Path(ctx.codes_file).read_text())
        print(f"info: lane: codes from {Path(ctx.codes_file).name} (reference stand-ins, no training)")
    else:
        folder = ctx.dir / "rtl"
        folder.mkdir(parents=True, exist_ok=True)
        out = folder / "codes.json"
        log = folder / "train_lane.log"
        with open(log, "w") as f:
            proc = subprocess.run([sys.executable, str(ROOT / "tb" / "train_lane.py"), "--model", str(model_npz),
                                   "--out", str(out)], cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, text=True)
        text = log.read_text()
        for line in text.splitlines():
            if line.startswith("info:"):
                print(line)
        if proc.returncode != 0 or not out.exists():
            raise SimulationFailed(f"the RTL's training on the model failed (exit {proc.returncode}); see {log}")
        codes = json.loads(out.read_text())
    missing = [k for k in ("ctle", "vga", "pi", "thr_e", "thr_o", "trim") if k not in codes]
    if missing:
        raise MeasureFailed(f"the codes lack {missing}")
    codes = {k: codes[k] for k in ("ctle", "vga", "pi", "thr_e", "thr_o", "trim")}
    print(f"info: lane: codes CTLE {codes['ctle']}, VGA {codes['vga']}, PI {codes['pi']}, thresholds "
          f"{codes['thr_e']}/{codes['thr_o']}, trims {'/'.join(str(t) for t in codes['trim'])}")
    return codes


def pi_code_at(model_lane, tau_s):
    """The fractional PI code (modulo 32) whose even-slicer sampling instant is tau_s modulo one UI, from the
    model's PI table and slicer delay (codes k and k + 32 sample alike modulo one UI)."""
    k = np.arange(65)
    t = np.array([model_lane.ck_time_s(i) for i in k]) + model_lane.slicer_delay_s - T0_S
    kf = np.arange(0.0, 64.0, 1.0 / 64)
    err = (np.interp(kf, k, t) - tau_s + UI_S / 2) % UI_S - UI_S / 2
    return float(kf[int(np.argmin(np.abs(err)))] % 32)


def lane_figures(ctx, model_lane, model_npz):
    codes = lane_codes(ctx, model_npz)
    t_cpu = cpu_s()
    w, bits = whole_lane(ctx, codes)
    print(f"info: lane: whole-lane transient {cpu_s() - t_cpu:.0f} s of CPU")
    v_s = w["v(xlane.sp)"] - w["v(xlane.sn)"]
    tau_l, h_l, _, _ = best_eye(w["time"], v_s, bits)
    stream = demux_stream(w, ctx.vdd)
    errors, compared, lag = count_errors(stream, bits)
    print(f"info: lane: demux lag {lag} bits, eye centre {tau_l * 1e12:.0f} ps after launch")
    print(f"prbs_errors = {errors}")
    print(f"prbs_bits = {compared}")
    print(f"eye_height_mv = {h_l * 1e3:.2f}")
    print(f"energy_pj_per_bit = {energy_pj_per_bit(w, ctx.vdd, tau_l):.3f}")
    if model_lane is not None:
        from model import eye
        tau_m, h_m = eye.prbs7_eye(model_lane, codes["ctle"], codes["vga"])
        print(f"info: model at the lane's codes: eye {h_m * 1e3:.2f} mV at {tau_m * 1e12:.0f} ps after launch "
              f"(lane {tau_l * 1e12:.0f} ps)")
        print(f"model_eye_error_pct = {100 * abs(h_m - h_l) / h_l:.2f}")
        tau_mm = mm_lock_delay(w["time"], v_s, bits, tau_l)
        k_mm = pi_code_at(model_lane, tau_mm)
        dist = (codes["pi"] - k_mm + 16) % 32 - 16
        print(f"info: lane: Mueller-Muller lock {tau_mm * 1e12:.0f} ps after launch "
              f"({(tau_mm - tau_l) * 1e12:+.0f} ps from the best eye), PI code {k_mm:.2f} (modulo 32) by the "
              "model's table")
        print(f"pi_lock_distance_codes = {abs(dist):.2f}")
        t_m = np.arange(0.0, w["time"][-1], 2e-12)
        v_m = model_lane.signal_v(t_m, codes["ctle"], codes["vga"])
        tau_mm_m = mm_lock_delay(t_m, v_m, bits, tau_m)
        print(f"info: model at the lane's codes: Mueller-Muller lock {tau_mm_m * 1e12:.0f} ps after launch, "
              f"PI code {pi_code_at(model_lane, tau_mm_m):.2f} (modulo 32); {(tau_mm_m - tau_mm) * 1e12:+.1f} ps "
              "from the transistor lane's")
    plot_eye(ctx.dir / f"eye_{ctx.corner}.png", w["time"], v_s, bits, tau_l,
             f"phalanx-rx slicer input, {ctx.corner}, 127 counted PRBS7 bits (bench lane)")


def cpu_s():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--transistor", action="store_true", help="run the whole transistor lane (bench lane)")
    ap.add_argument("--reference", help="behavioural stand-ins for the leaf blocks (no kit)")
    ap.add_argument("--codes", help="with --reference: the lane's codes as JSON (ctle, vga, pi, thr_e, thr_o, trim)")
    ap.add_argument("--out", default="build/lane", help="work folder when SIGNOFF_DIR is not set")
    args = ap.parse_args()
    ctx = Context(args)
    try:
        model_lane, model_npz = model_figures(ctx)
        print(f"info: model: cpu {cpu_s():.0f} s (ngspice and python)")
        if args.transistor or args.reference:
            lane_figures(ctx, model_lane, model_npz)
    except (SimulationFailed, MeasureFailed) as exc:
        print(f"lane.py: {exc}", file=sys.stderr)
        return 1
    finally:
        print(f"info: cpu {cpu_s():.0f} s (ngspice and python)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
