#!/usr/bin/env python3
"""Slicer bench of phalanx-rx (signoff bench `slicer`, a command bench run once for each corner and sample).

Without mismatch (a corner's own run) it first runs the plain deck benches/slicer.sp: thresholds at trim 32, 0
and 63, trim step and range, resolve time for 5 mV, supply current. Then, in every run, the offset searches of
rows slicer_offset and slicer_offset_raw on benches/slicer_offset.sp: a data slicer (threshold vtrip) and an
error slicer (threshold from a thr_dac at code 31), side by side in one ngspice process in pipe mode. The
sample's mismatch is drawn once, when that process reads the deck; `alter` and `tran` read nothing again, so
every step of the searches sees the same mismatch.

    raw threshold   binary search at trim 32, cal low, DC input about the input CM (+-80 mV, widened to +-160 mV
                    if a threshold lies outside)
    trim code       model/offset_cal.sar_trim_code (the port of rx_offset_cal), one decision a step (a
                    transient has no noise: more decisions repeat the first), cal high
    residual        binary search at the code found, cal low (+-20 mV, widened likewise)
    recheck         trim 32 again, inputs 1 mV below and above the raw threshold: 0 then 1, or the run fails
                    (the same mismatch held through the run)

Each decision is one short transient from the operating point: one rising clock edge, q - qb read at its end.
Prints offset_raw_mv and offset_trimmed_mv (the larger magnitude of the data and the error slicer), each
slicer's own figures, the simulated time and the CPU time; a failed simulation exits non-zero.
"""
import os
import queue
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.offset_cal import TRIM_BITS, TRIM_NONE, cal_fail, sar_trim_code  # noqa: E402
from model.spice import SPICEINIT, SimulationFailed, run_ngspice  # noqa: E402

FIGURE_DECK = ROOT / "benches" / "slicer.sp"
OFFSET_DECK = ROOT / "benches" / "slicer_offset.sp"
FIGURES = ("thr_code32_mv", "thr_code0_mv", "thr_code63_mv", "trim_lsb_mv", "trim_range_mv", "resolve_ps",
           "idd_ua")
SLICERS = ("data", "error")          # instance suffixes d and e in benches/slicer_offset.sp
T_STEP_S = 1.2e-9                    # one transient: ck rises at the slicers 0.38 ns (tt) to 0.48 ns (slow), q read at 1.2 ns
WINDOW_V = 0.16                      # threshold searches over +-160 mV at most (3 sigma of the raw offset is about 40 mV)
SEARCH_STEPS = 11                    # 320 mV / 2^11 = 0.16 mV
# Each search starts in a narrower window at the same 0.16 mV grid, and widens only if a threshold lies outside
# it: the bracket found is the same, in fewer transients (raw offsets of the 30 samples at tt were 3 to 40 mV;
# the trimmed residual lies within a trim step or two of 0 V)
RAW_WINDOWS_V = (0.08, WINDOW_V)     # 10 steps, then 11
RESIDUAL_WINDOWS_V = (0.02, WINDOW_V)  # 8 steps, then 11
RECHECK_V = 1e-3                     # the raw threshold decided again at +-1 mV after the searches
FIGURE_RE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
PROMPT_RE = re.compile(r"^(ngspice \d+ -> )+")


PARAM_RE = re.compile(r"^\.param\s+(\w+)\s*=", re.I)


def param_names(lines):
    """The names (lower case) that .param lines among lines define."""
    return {m.group(1).lower() for m in map(PARAM_RE.match, lines) if m}


def root_include(line):
    """An .include line of a template with a relative path made absolute from the project's root: the deck runs in
    the run's folder (signoff resolves a plain deck's includes the same way)."""
    m = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
    return f".include {ROOT / m.group(1)}" if m and not Path(m.group(1)).is_absolute() else line


def deck_with_corner(template, header, netlist, params=None):
    """The template's title line, then the corner's header and cells, then params (name: value) as .param lines,
    then the rest of the template (its relative .include paths from the project's root). A .param of the template that the header or params also set (vga_cm from --at
    or from vga_output_cm) is left out: ngspice keeps the last definition, so the template's default would
    override the given value."""
    params = params or {}
    lines = Path(template).read_text().splitlines()
    given = param_names(Path(header).read_text().splitlines()) | {k.lower() for k in params}
    body = [root_include(ln) for ln in lines[1:] if not param_names([ln]) & given]
    extra = [f".param {k} = {v:.6g}" for k, v in params.items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + extra + body) + "\n"


def vga_output_cm(folder, header, netlist):
    """The VGA's output common mode at the corner (V): rx_bias and the VGA (as drawn, from the bench's cells) at
    code 0, inputs at vtrip (where the CTLE holds its output CM), operating point. The slicers' input CM in the
    lane is this node."""
    deck = "\n".join([
        "* the VGA's output CM at the corner, for the slicer bench's input CM",
        f".include {header}", f".include {netlist}",
        "Vdd vdd 0 {vdd}", "Iref 0 iref 20u", "Rref iref 0 10meg",
        "Xbias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd 0 rx_bias",
        "Xvga vtrip vtrip outp outn 0 0 0 vreg vdd 0 vga",
        # the DCOC integrators start near where they settle, as in bench vga (the block's second DC state)
        ".nodeset v(xvga.qp)=0.77 v(xvga.qn)=0.77",
        ".control", "op", "let cm = (v(outp) + v(outn)) / 2", 'echo "vga_cm_v = $&cm"', ".endc", ".end", ""])
    return parse_figures(run_ngspice(folder, "vga_cm", deck), ("vga_cm_v",))["vga_cm_v"]


def parse_figures(log, names):
    """`name = number` lines of an ngspice log, for each of names; a missing one raises SimulationFailed."""
    found = {}
    for line in log.splitlines():
        m = FIGURE_RE.match(line)
        if m and m.group(1) in names:
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise SimulationFailed(f"slicer.sp printed no {', '.join(missing)}")
    return found


def trim_levels(code, vdd):
    """Source levels of trim5..trim0 for an offset-binary code (CMOS: 1 = vdd)."""
    if not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"trim code {code} outside 0..63")
    return [vdd if code >> b & 1 else 0.0 for b in reversed(range(TRIM_BITS))]


class PipeNgspice:
    """One ngspice process in pipe mode on one deck: commands in, the lines they print out."""

    def __init__(self, folder, name, deck):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        (self.folder / f"{name}.sp").write_text(deck)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        self.log = open(self.folder / f"{name}.log", "w")
        self.proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", f"{name}.sp"], cwd=self.folder, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, bufsize=1)
        self.count = 0

    def run(self, commands):
        """Send commands, then a marker; return the lines printed before the marker. Errors raise."""
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.proc.stdin.write("\n".join(list(commands) + [f'echo "{marker}"']) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError as exc:
            raise SimulationFailed(f"ngspice ended before {commands[:1]}") from exc
        out = []
        for line in self.proc.stdout:
            self.log.write(line)
            text = PROMPT_RE.sub("", line).strip()
            if text == marker:
                break
            out.append(text)
        else:
            raise SimulationFailed(f"ngspice ended during {commands[:1]}; see {self.log.name}")
        bad = [t for t in out if t.lower().startswith(("error", "fatal")) or "timestep too small" in t.lower()
               or "aborted" in t.lower()]
        if bad:
            raise SimulationFailed(f"ngspice: {bad[:3]}; see {self.log.name}")
        return out

    def close(self):
        """Quit and wait, so that the process's CPU time is counted in RUSAGE_CHILDREN."""
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.close()
        except BrokenPipeError:
            pass
        self.proc.wait(timeout=60)
        self.log.close()
        return self.proc.returncode


class OffsetBench:
    """The two slicers of benches/slicer_offset.sp, one decision each a transient."""

    def __init__(self, spice, vdd):
        self.spice = spice
        self.vdd = vdd
        self.transients = 0
        self.metastable = 0
        out = spice.run(["op", "let vcm_op = v(vrep)", "if v(cmset) > 0", "let vcm_op = v(cmset)", "end",
                         'echo "@@vcm $&vcm_op"'])
        vals = [t.split()[1] for t in out if t.startswith("@@vcm ")]
        if len(vals) != 1:
            raise SimulationFailed("the operating point printed no input CM")
        self.vcm = float(vals[0])
        if not 0.5 < self.vcm < 1.2:
            raise SimulationFailed(f"input CM {self.vcm:.3f} V outside 0.5..1.2 V")
        spice.run([f"alter vthd dc = {self.vcm:.6f}"])

    def decide(self, codes, cal, vin_v):
        """One transient: trims at codes, cal high or low, differential inputs vin_v (V) about the CM.

        Returns a boolean array, True where q = 1 (v(inp) - v(inn) above the slicer's threshold)."""
        cmds = []
        for s, code, vin in zip("de", codes, vin_v):
            cmds += [f"alter v{s}{b} dc = {lv:g}" for b, lv in zip(range(TRIM_BITS - 1, -1, -1),
                                                                trim_levels(int(code), self.vdd))]
            cmds += [f"alter vip{s} dc = {self.vcm + vin / 2:.7f}", f"alter vin{s} dc = {self.vcm - vin / 2:.7f}"]
        cmds += [f"alter vcal dc = {self.vdd if cal else 0.0:g}", f"tran 5p {T_STEP_S:.3g}"]
        cmds += ["let qdd = v(qd)[length(v(qd))-1] - v(qbd)[length(v(qbd))-1]",
                 "let qde = v(qe)[length(v(qe))-1] - v(qbe)[length(v(qbe))-1]",
                 'echo "@@q $&qdd $&qde"']
        out = self.spice.run(cmds)
        vals = [t.split()[1:] for t in out if t.startswith("@@q ")]
        if len(vals) != 1 or len(vals[0]) != 2:
            raise SimulationFailed("a decision transient printed no q - qb")
        q = np.array([float(v) for v in vals[0]])
        self.transients += 1
        self.metastable += int(np.sum(np.abs(q) < 0.5 * self.vdd))
        return q > 0


def threshold_search(decide, codes, window_v=WINDOW_V, steps=SEARCH_STEPS):
    """Input-referred thresholds (V) of every slicer at its trim code: binary searches side by side.

    decide(codes, cal, vin_v) -> array of q = 1. A decision of 1 at vin means the threshold lies below vin.
    A threshold within one step of the window's edge raises ValueError (the search did not bracket it)."""
    n = len(codes)
    lo = np.full(n, -window_v)
    hi = np.full(n, window_v)
    for _ in range(steps):
        mid = (lo + hi) / 2
        q = np.asarray(decide(codes, False, mid), dtype=bool)
        hi = np.where(q, mid, hi)
        lo = np.where(q, lo, mid)
    thr = (lo + hi) / 2
    res = 2 * window_v / 2 ** steps
    if np.any(np.abs(thr) > window_v - res):
        raise ValueError(f"a threshold search reached the +-{window_v * 1e3:.0f} mV window edge: "
                         f"{np.round(thr * 1e3, 2)} mV")
    return thr


def widening_search(decide, codes, windows_v):
    """threshold_search in the first of windows_v (V, each 2^k grid steps of the widest's resolution) that brackets
    every threshold: on the same grid, so the bracket is the one the widest window's search finds."""
    res = 2 * WINDOW_V / 2 ** SEARCH_STEPS
    for i, w in enumerate(windows_v):
        steps = int(round(np.log2(2 * w / res)))
        if not np.isclose(2 * w / 2 ** steps, res):
            raise ValueError(f"window +-{w * 1e3:g} mV is not a power of two of the search grid")
        try:
            return threshold_search(decide, codes, window_v=w, steps=steps)
        except ValueError:
            if i == len(windows_v) - 1:
                raise


def trim_search_side_by_side(decide, n):
    """model/offset_cal.sar_trim_code for n slicers at once, cal high, inputs at their CM.

    Each search runs in its own thread; every trial of every search becomes one transient in which each slicer
    decides at its own trial code (a finished search keeps its last code). Returns the n codes."""
    requests = queue.Queue()
    replies = [queue.Queue() for _ in range(n)]
    results = [None] * n

    def worker(i):
        def ones_at(code):
            requests.put((i, code))
            answer = replies[i].get()
            if isinstance(answer, BaseException):
                raise answer
            return answer
        try:
            results[i] = sar_trim_code(ones_at, n_decisions=1, bits=TRIM_BITS)
        except BaseException as exc:     # handed back to the caller below
            results[i] = exc
        requests.put((i, None))

    threads = [threading.Thread(target=worker, args=(i,), daemon=True) for i in range(n)]
    for t in threads:
        t.start()
    active = set(range(n))
    last = [TRIM_NONE] * n
    while active:
        trials = {}
        while len(trials) < len(active):
            i, code = requests.get()
            if code is None:
                active.discard(i)
            else:
                trials[i] = code
        if not trials:
            break
        codes = [trials.get(i, last[i]) for i in range(n)]
        try:
            q = decide(codes, True, np.zeros(n))
        except BaseException as exc:
            for i in trials:
                replies[i].put(exc)
            raise
        for i, code in trials.items():
            last[i] = code
            replies[i].put(1 if q[i] else 0)
    for t in threads:
        t.join(timeout=10)
    for r in results:
        if isinstance(r, BaseException):
            raise r
    return results


def same_threshold(decide, codes, thr_v, delta_v=RECHECK_V):
    """True where the slicers still decide 0 just below and 1 just above thresholds found earlier (two
    transients): the mismatch drawn when the deck was read still holds after the searches in between."""
    below = np.asarray(decide(codes, False, thr_v - delta_v), dtype=bool)
    above = np.asarray(decide(codes, False, thr_v + delta_v), dtype=bool)
    return ~below & above


def offset_searches(decide, n=len(SLICERS)):
    """Raw threshold at trim 32, the trim search, the residual threshold at the code found (V, V, codes);
    then the raw thresholds are decided again, which must hold (ValueError otherwise)."""
    raw = widening_search(decide, [TRIM_NONE] * n, RAW_WINDOWS_V)
    codes = trim_search_side_by_side(decide, n)
    residual = widening_search(decide, codes, RESIDUAL_WINDOWS_V)
    if not np.all(same_threshold(decide, [TRIM_NONE] * n, raw)):
        raise ValueError("the raw thresholds moved during the searches (the mismatch did not hold)")
    return raw, codes, residual


def main():
    t_wall = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/slicer").resolve()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("slicer.py: SIGNOFF_HEADER and SIGNOFF_NETLIST are not set (run it through signoff)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    mismatch = re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", Path(header).read_text(), re.M) is not None
    where = f"{os.environ.get('SIGNOFF_CORNER', '?')}" + (f" seed {os.environ.get('SIGNOFF_SEED')}" if mismatch
                                                           else "")
    try:
        params = {}
        if "vga_cm" not in param_names(Path(header).read_text().splitlines()):
            params["vga_cm"] = vga_output_cm(folder, header, netlist)
            print(f"info: input CM {params['vga_cm'] * 1e3:.1f} mV: the VGA's output CM at this corner (rx_bias and "
                  "the VGA at code 0, operating point)")
        if not mismatch:
            log = run_ngspice(folder, "figures", deck_with_corner(FIGURE_DECK, header, netlist, params))
            for name, value in parse_figures(log, FIGURES).items():
                print(f"{name} = {value:.6g}")
        else:
            print("info: mismatch sample: the offset searches only (the deck's figures are the corner's own run)")
        spice = PipeNgspice(folder, "offset", deck_with_corner(OFFSET_DECK, header, netlist, params))
        try:
            bench = OffsetBench(spice, vdd)
            raw, codes, residual = offset_searches(bench.decide)
        finally:
            rc = spice.close()
        if rc not in (0, None):
            raise SimulationFailed(f"ngspice exited with {rc}")
    except (SimulationFailed, ValueError) as exc:
        print(f"slicer bench failed at {where}: {exc}", file=sys.stderr)
        sys.exit(1)
    for name, r, c, e in zip(SLICERS, raw, codes, residual):
        print(f"offset_raw_{name}_mv = {abs(r) * 1e3:.4g}")
        print(f"trim_code_{name} = {c}")
        print(f"offset_trimmed_{name}_mv = {abs(e) * 1e3:.4g}")
        if cal_fail(c):
            print(f"info: {name} slicer: the search ended at code {c}, beyond the trim range (cal_fail)")
    print(f"offset_raw_mv = {np.max(np.abs(raw)) * 1e3:.4g}")
    print(f"offset_trimmed_mv = {np.max(np.abs(residual)) * 1e3:.4g}")
    print(f"info: input CM {bench.vcm * 1e3:.1f} mV; thresholds (mV) raw {np.round(raw * 1e3, 2).tolist()}, "
          f"trimmed {np.round(residual * 1e3, 2).tolist()} at codes {codes} (data, error)")
    print(f"info: offset searches at {where}: {bench.transients} transients of {T_STEP_S * 1e9:g} ns, "
          f"{bench.transients * T_STEP_S * 1e9:g} ns simulated; {bench.metastable} decisions with |q - qb| "
          f"under vdd/2 at the read")
    cpu = time.process_time() + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime \
        + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime
    print(f"info: cpu {cpu:.0f} s (ngspice and python), wall {time.time() - t_wall:.0f} s")


if __name__ == "__main__":
    main()
