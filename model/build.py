"""Build the model's lane (model/lane.py) from block runs at the corner (model/blocks.py) and the channel
through scikit-rf (model/channel.py), placed in absolute time as the transistor lane is.

Pulse at the slicer input, per CTLE code c and VGA code v, for the TX's 1-UI pulse launched at t = 0:

    H_cv(f) = H_link(f; Z_in,cv) H_fe,cv(f),     H_link = SDD21 (1 + G_L) / (1 - SDD22 G_L)

with the link's S-parameters (pads, AC caps, connectors and stripline; its delay kept), the front end's
input impedance Z_in at the pads as the link's load, and the front end's transfer from the pads to the
slicer inputs; p_cv(t) is the inverse FFT of H_cv P (channel.py's pulse spectrum P). The bench TX starts bit
n at T0 + n UI (benches/lane.py), so a bit's pulse is p_cv(t - T0 - n UI) in the lane's time.

Sampling: the even slicers decide at t_I + theta(k) + t_slicer (+ whole periods): the I clock's rising
crossing measured in the PI run, the PI table at the slicers' clock pin (16 codes measured, the rest
interpolated), the slicer's sampling delay after ck's rise at its pin. The odd ones half a period later.

Latency: a code written on a clk125 edge reaches the PI's cells 2.1 to 4.2 ns later (pi bench, tt) and the
codes of the front end at once; the samples it changes leave the demux on clk250 after their 4-bit group and
enter the logic's word register one 8 ns word after that, so the first word that shows a change is the
second one after it was written: latency_words = 2.
"""
import fcntl
import hashlib
import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import blocks
from model.channel import (LIGHT_LINK, frequency_grid_hz, loaded_transfer, pulse_from_transfer, sparams)
from model.lane import UI_S, ModelLane
from model.spice import RUN_CPU_S

F_STEP_HZ = 10e6             # 100 ns IFFT window, 2000 points to 20 GHz
PULSE_UI = 32                # pulse kept over 32 UI (16 ns) from PRE_UI before its first 1 % point
PRE_UI = 2
LATENCY_WORDS = 2
BLOCK_RUNS = ("sparams_link", "sparams_link_light", "frontend_pad_ac", "vga_compression", "pi_table",
              "slicer_search", "thr_dac_op")


def build_lane(folder, cell_lines, corner, vdd=None, log=print):
    """A ModelLane from block runs in folder at the corner; cell_lines make the cells and corner known to
    ngspice ($SIGNOFF_HEADER and $SIGNOFF_NETLIST). log gets one info line per measured item."""
    folder = Path(folder)
    f_hz = frequency_grid_hz(F_STEP_HZ)
    vdd = _vdd() if vdd is None else float(vdd)
    # The PI table is the longest block run (about half the build's CPU): it runs in a second thread beside
    # the others, so a bench waits for it once; each run is still one ngspice process with one thread.
    with ThreadPoolExecutor(max_workers=1) as pool:
        pi_job = pool.submit(blocks.pi_table, folder / "pi", cell_lines, vdd)
        link = sparams(folder / "channel", f_hz=f_hz, subckt="link")
        light = sparams(folder / "channel", f_hz=f_hz, subckt="link_light", definitions=LIGHT_LINK)
        h_fe, z_in, check_db = blocks.frontend_all_pairs(folder / "frontend", cell_lines, f_hz, vdd)
        clip_v, gain, _, _ = blocks.vga_compression(folder / "vga", cell_lines)
        sl = blocks.slicer_search(folder / "slicer", cell_lines, vdd)
        codes, phase_s, t_i_s = pi_job.result()
    log(f"info: model: front end at 64 code pairs from 15 measured (CTLE row at VGA {blocks.REF_VGA}, VGA row "
        f"at CTLE {blocks.REF_CTLE}); against the 4 corner pairs measured, at most {check_db:.3f} dB up to 2 GHz")
    pulses = {}
    for name, net in (("main", link), ("light", light)):
        p = []
        for c in range(8):
            for v in range(8):
                t_s, y = pulse_from_transfer(f_hz, loaded_transfer(net, z_in[c, v]) * h_fe[c, v])
                p.append(y)
        pulses[name] = np.array(p).reshape(8, 8, -1)
    dt = t_s[1] - t_s[0]
    first = np.nonzero(np.abs(pulses["light"]).max(axis=(0, 1)) > 0.01 * np.abs(pulses["light"]).max())[0][0]
    i0 = max(0, first - int(round(PRE_UI * UI_S / dt)))
    n_keep = int(round(PULSE_UI * UI_S / dt))
    if i0 + n_keep > t_s.size:
        raise ValueError("build_lane: the pulse window runs past the IFFT's kept span")
    log("info: model: VGA clip levels " + " ".join(f"{c * 1e3:.0f}" for c in clip_v)
        + " mV, small-signal gains " + " ".join(f"{20 * np.log10(g):.1f}" for g in gain) + " dB (codes 0..7)")
    table_s = blocks.pi_full_table(codes, phase_s)
    steps = np.diff(np.unwrap(phase_s * 2 * np.pi / 1e-9)) * 1e-9 / (2 * np.pi) / np.diff(codes)
    log(f"info: model: PI table at {len(codes)} codes; code {codes[0]} at {phase_s[0] * 1e12:.1f} ps after the "
        f"I clock's rise; steps {steps.min() * 1e12:.1f} to {steps.max() * 1e12:.1f} ps a code")
    t16, t48 = sl["trim_mv"]
    trim_step_mv = (t48 - t16) / (blocks.TRIM_CODES[1] - blocks.TRIM_CODES[0])
    offset_mv = 0.5 * (t16 + t48)                           # the threshold at trim 32, by the line
    c_a, c_b = blocks.THR_CODES
    d = sl["dac_mv"]
    g = (sl["thr_mv"][1] - sl["thr_mv"][0]) / (d[c_b] - d[c_a])
    thr_table_mv = sl["thr_mv"][0] + g * (d - d[c_a]) - offset_mv
    log(f"info: model: slicer sampling delay {sl['delay_s'] * 1e12:.1f} ps after ck's rise; trim "
        f"{trim_step_mv:.2f} mV a code; threshold {thr_table_mv[0]:.0f} to {thr_table_mv[63]:.0f} mV "
        f"(DAC x {g:.3f} from codes {c_a} and {c_b}); offset at trim 32 {offset_mv:.2f} mV")
    log("info: model: block runs' CPU " + ", ".join(f"{k} {RUN_CPU_S[k]:.0f} s" for k in BLOCK_RUNS
                                                    if k in RUN_CPU_S))
    return ModelLane(pulse_v=pulses["main"][:, :, i0:i0 + n_keep],
                     pulse_light_v=pulses["light"][:, :, i0:i0 + n_keep],
                     pulse_t0_s=t_s[i0], pulse_dt_s=dt, clip_v=clip_v, pi_phase_s=table_s, t_i_s=t_i_s,
                     slicer_delay_s=sl["delay_s"], thr_table_mv=thr_table_mv, trim_step_mv=trim_step_mv,
                     offset_mv=np.full(4, offset_mv), latency_words=LATENCY_WORDS, corner=corner)


def _vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def run_models_folder():
    """The folder where one signoff run keeps the lane models its benches share, or None outside signoff.

    Benches model and lane (each corner) and logic (tt) build the same model from the same cells; signoff runs a
    bench in $SIGNOFF_DIR = .../spec/BENCH/CORNER and empties the run's folder first, so .../spec/models holds
    this run's models only."""
    here = os.environ.get("SIGNOFF_DIR")
    if not here:
        return None
    here = Path(here).resolve()
    return here.parents[1] / "models" if here.parents[1].name == "spec" else None


def main_run_models_folder():
    """In a fault's rerun (signoff's .../faults/NAME/run/spec/BENCH/CORNER), the models folder of the signoff run
    it belongs to, read only: a fault that leaves the cells as they are (a patch of the logic) loads the model
    that run built from the same cells; a patched cell changes the key, and the rerun builds its own."""
    here = os.environ.get("SIGNOFF_DIR")
    if not here:
        return None
    here = Path(here).resolve()
    if len(here.parents) > 5 and here.parents[4].name == "faults" and here.parents[2].name == "run":
        return here.parents[5] / "spec" / "models"
    return None


def _included_text(cell_lines):
    """The cells' text: each line, and each file it includes (signoff's header and netlist), comment lines out."""
    parts = []
    for line in cell_lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).is_file():
            parts += [x for x in Path(words[1]).read_text().splitlines() if not x.lstrip().startswith("*")]
        else:
            parts.append(line)
    return "\n".join(parts)


def lane_key(cell_lines, corner, vdd):
    """A model's identity: the cells' text, the corner, the supply and the model's own sources."""
    h = hashlib.sha256()
    h.update(f"{corner} {float(vdd)!r}\n{_included_text(cell_lines)}".encode())
    for src in sorted(Path(__file__).parent.glob("*.py")):
        h.update(src.name.encode() + src.read_bytes())
    return h.hexdigest()[:16]


def build_lane_once(folder, cell_lines, corner, vdd=None, log=print, bench="?"):
    """The ModelLane at the corner, built once a signoff run and loaded by every bench that asks for it again.

    Returns (lane, True if this call built it). The first bench to ask builds it in folder (its own run folder)
    under the run's lock and saves it in the run's models folder; the others wait for the lock and load that
    file. Outside signoff (no run folder) it is built in folder."""
    vdd = _vdd() if vdd is None else float(vdd)
    shared = run_models_folder()
    if shared is None:
        return build_lane(folder, cell_lines, corner, vdd=vdd, log=log), True
    shared.mkdir(parents=True, exist_ok=True)
    key = lane_key(cell_lines, corner, vdd)
    path = shared / f"{corner}-{key}.npz"
    main = main_run_models_folder()
    if main is not None and (main / path.name).exists():
        return _load_built(main / path.name, "the signoff run this fault belongs to (the same cells)", log), False
    with open(shared / f"{corner}-{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.exists():
            return _load_built(path, "this run", log), False
        lane = build_lane(folder, cell_lines, corner, vdd=vdd, log=log)
        tmp = path.with_name(path.stem + ".part.npz")
        lane.save(tmp)
        path.with_suffix(".json").write_text(json.dumps({"bench": bench, "folder": str(folder)}))
        tmp.rename(path)
    return ModelLane.load(path), True


def _load_built(path, where, log):
    """A model another bench saved (path, with its .json beside it), loaded, and an info line naming its builder."""
    origin = json.loads(path.with_suffix(".json").read_text())
    log(f"info: model: built in {where} by bench {origin['bench']} ({origin['folder']}), loaded from {path}")
    return ModelLane.load(path)
