#!/usr/bin/env python3
"""The logic bench of phalanx-rx (signoff bench `logic`): rtl/rx_logic in Icarus 13 through cocotb, every
loop closed around the model's lane (the architecture, "Training, the logic bench and the lane's codes").

Runs, in the output folder ($SIGNOFF_DIR under signoff, else build/logic):
  1. the model's lane: built at the corner through $SIGNOFF_HEADER / $SIGNOFF_NETLIST by model/build.py
     (--model build, what signoff runs), or the synthetic stand-in (--model synthetic), or a saved .npz;
  2. the reset test: a plain Icarus run of tb/tb_reset.sv on the RTL and on a netlist of rx_logic from a
     generic Yosys synthesis (Yosys's simulation cells), every register address read (reset_unknown_outputs,
     the two runs' counts together);
  3. LR3: rx_offset_cal against the search port on a set of slicer transfers (tb/offset_cal_cases.py), with
     one decision a step and with 256;
  4. the cases of tb/logic_cases.py on tb_rx_logic.sv (two builds: the main one, and CAL_DECISIONS 512 for the
     CAL time-out), then the training-trace plot (tb/plot_training.py).
Prints every check as an info line, then `failures`, `wake_words`, `wake_retrains`, `reset_unknown_outputs`
and its CPU time. A simulation that does not run, or ends without its results, exits non-zero.
"""
import argparse
import json
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

RTL = [ROOT / "rtl" / f"{m}.sv" for m in ("rx_deser", "rx_prbs7", "rx_offset_cal", "rx_cdr", "rx_train",
                                          "rx_regs", "rx_logic")]
TIMESCALE = ("1ns", "1ps")
# the builds of tb_rx_logic that the cases run on (tb/logic_cases.py, LOGIC_BUILD): name, CAL_DECISIONS
BUILDS = (("main", 256), ("cal512", 512))


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def say(text):
    """An info line; a line that carries ' = ' would read as a figure, so it is written as ': '."""
    print("info: " + str(text).replace(" = ", ": "), flush=True)


def build_model(kind, out):
    """The lane model as a saved .npz in the output folder; returns its path."""
    from model.lane import ModelLane
    path = out / "lane.npz"
    if kind == "synthetic":
        ModelLane.synthetic().save(path)
        say("model: the synthetic stand-in (ModelLane.synthetic), not this corner's blocks")
    elif kind == "build":
        build_py = ROOT / "model" / "build.py"
        if not build_py.exists():
            raise SystemExit("logic bench: model/build.py is missing, so the lane model cannot be built at the "
                             "corner through the header (--model synthetic runs on the stand-in)")
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise SystemExit("logic bench: --model build needs $SIGNOFF_HEADER and $SIGNOFF_NETLIST (run it "
                             "through signoff)")
        from model.build import build_lane_once
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        lane, _ = build_lane_once(out / "model", [f".include {header}", f".include {netlist}"], corner,
                                  log=lambda s: say(s[6:] if s.startswith("info: ") else s), bench="logic")
        lane.save(path)
        say(f"model: at corner {lane.corner} through the header (build_lane_once: built here or by an earlier "
            "bench of this signoff run)")
    else:
        src = Path(kind)
        if not src.exists():
            raise SystemExit(f"logic bench: no model file {src}")
        ModelLane.load(src).save(path)
        say(f"model: {src}")
    return path


def synth_netlist(out):
    """rx_logic through Yosys (read_slang, a generic gate-level synthesis, flattened) as a Verilog netlist of
    Yosys's internal cells; returns (netlist, the cell models for Icarus)."""
    work = out / "reset" / "netlist"
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "rx_logic_gates.v"
    netlist.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(map(str, RTL))} --top rx_logic; synth -top rx_logic -flatten; "
              f"opt_clean -purge; write_verilog -noattr {netlist}")
    run = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-p", script], capture_output=True,
                         text=True)
    if run.returncode != 0 or not netlist.exists():
        raise SystemExit(f"logic bench: Yosys did not synthesise rx_logic for the reset test (see "
                         f"{work / 'yosys.log'})")
    datdir = subprocess.run(["yosys-config", "--datdir"], capture_output=True, text=True, check=True).stdout.strip()
    cells = [Path(datdir) / "simcells.v", Path(datdir) / "simlib.v"]
    for c in cells:
        if not c.exists():
            raise SystemExit(f"logic bench: Yosys's simulation cells {c} are missing")
    return netlist, cells


def reset_test(out, name, sources):
    """tb/tb_reset.sv in plain Icarus on the sources; returns the count it prints."""
    vvp = out / "reset" / name / "tb_reset.vvp"
    vvp.parent.mkdir(parents=True, exist_ok=True)
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_reset",
                           *map(str, sources), str(ROOT / "tb" / "tb_reset.sv")],
                          capture_output=True, text=True)
    (vvp.parent / "compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise SystemExit(f"logic bench: the reset test ({name}) does not compile (see {vvp.parent / 'compile.log'})")
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=vvp.parent)
    (vvp.parent / "run.log").write_text(run.stdout + run.stderr)
    found = [ln for ln in run.stdout.splitlines() if ln.startswith("reset_unknown_outputs = ")]
    if run.returncode != 0 or len(found) != 1:
        raise SystemExit(f"logic bench: the reset test ({name}) printed no count (see {vvp.parent / 'run.log'})")
    for ln in run.stdout.splitlines():
        if ln.startswith("info: "):
            say(f"reset test, {name}: {ln[6:]}")
    return int(found[0].split("=")[1])


def cocotb_run(name, sources, toplevel, module, out, parameters, env):
    """Build and run one cocotb simulation in out/name; the run's log is out/name/sim.log."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build_dir = out / name
    runner.build(sources=[str(s) for s in sources], hdl_toplevel=toplevel, build_dir=build_dir,
                 timescale=TIMESCALE, build_args=["-g2012"], parameters=parameters,
                 log_file=build_dir / "build.log", always=True)
    os.environ.update(env)
    runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=build_dir, test_dir=ROOT / "tb",
                timescale=TIMESCALE, log_file=build_dir / "sim.log", results_xml=str(build_dir / "results.xml"))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", default="build", help="build | synthetic | PATH.npz")
    ap.add_argument("--out", default=None, help="output folder (default $SIGNOFF_DIR or build/logic)")
    ap.add_argument("--cases", default=None, help="comma-separated case names (default all)")
    ap.add_argument("--w-vga", type=int, default=2048, help="rx_train's W_VGA (the RTL's default)")
    args = ap.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    os.environ.setdefault("MPLCONFIGDIR", str(out / "mpl"))
    t0 = time.time()

    model = build_model(args.model, out)
    unknown_rtl = reset_test(out, "rtl", RTL)
    netlist, cells = synth_netlist(out)
    unknown_gates = reset_test(out, "netlist", [netlist, *cells])
    unknown = unknown_rtl + unknown_gates
    say(f"reset test: {unknown_rtl} unknown output bits on the RTL, {unknown_gates} on the netlist of a generic "
        f"Yosys synthesis ({netlist}); reset_unknown_outputs is their sum")

    env = dict(LOGIC_OUT=str(out), LOGIC_MODEL=str(model), LOGIC_W_VGA=str(args.w_vga),
               LOGIC_CAL_DECISIONS="256")
    if args.cases:
        env["LOGIC_CASES"] = args.cases
    checks = []
    for n in (1, 256):
        res = out / f"lr3_n{n}.json"
        res.unlink(missing_ok=True)
        cocotb_run(f"sim_lr3_n{n}", [ROOT / "rtl" / "rx_offset_cal.sv"], "rx_offset_cal", "offset_cal_cases",
                   out, {"N_DECISIONS": n}, dict(env, LOGIC_CAL_N=str(n)))
        if not res.exists():
            raise SystemExit(f"logic bench: the LR3 run with N={n} left no results (see {out}/sim_lr3_n{n})")
        checks += json.loads(res.read_text())["checks"]

    r = dict(infos=[], figures={})
    for build, cal_n in BUILDS:
        res = out / f"results_{build}.json"
        res.unlink(missing_ok=True)
        cocotb_run(f"sim_{build}", RTL + [ROOT / "tb" / "tb_rx_logic.sv"], "tb_rx_logic", "logic_cases", out,
                   {"W_VGA": args.w_vga, "CAL_DECISIONS": cal_n},
                   dict(env, LOGIC_BUILD=build, LOGIC_RESULTS=res.name, LOGIC_CAL_DECISIONS=str(cal_n)))
        if not res.exists():
            raise SystemExit(f"logic bench: the logic run of build {build} left no results (see "
                             f"{out}/sim_{build}/sim.log)")
        rb = json.loads(res.read_text())
        checks += rb["checks"]
        r["infos"] += rb["infos"]
        r["figures"].update(rb["figures"])

    trace = out / "training_trace.npz"
    if trace.exists():
        subprocess.run([sys.executable, str(ROOT / "tb" / "plot_training.py"), str(trace),
                        str(out / "training_trace.png")], check=True)
        say(f"training trace plot: {out / 'training_trace.png'}")

    say("one training from reset serves the mission, DR3, DR2, DR10, register, wake and DR9 cases, and the "
        "second training starts from its trained state; the cases about a training's start or failure start "
        "from reset (tb/logic_cases.py)")
    for line in r["infos"]:
        say(line)
    for c in checks:
        mark = "ok  " if c["ok"] else "LISTED MISS" if c.get("listed") else "MISS"
        why = f" (listed: {c['listed']})" if c.get("listed") else ""
        say(f"{mark} [{c['case']}] {c['name']}: {c['detail']}{why}")
    listed = [c for c in checks if not c["ok"] and c.get("listed")]
    misses = [c for c in checks if not c["ok"] and not c.get("listed")]
    say(f"{len(checks)} checks, {len(misses)} missed" + ("" if not misses else ": " + "; ".join(
        f"[{c['case']}] {c['name']}" for c in misses)))
    if listed:
        say(f"{len(listed)} listed misses (known limits, not counted as failures): " + "; ".join(
            f"[{c['case']}] {c['name']}: {c['listed']}" for c in listed))
    fig = r["figures"]
    if "wake_words" not in fig or "wake_retrains" not in fig:
        misses.append("wake figures")
    print(f"failures = {len(misses)}")
    if "wake_words" in fig:
        print(f"wake_words = {fig['wake_words']}")
        print(f"wake_retrains = {fig['wake_retrains']}")
    if "final_dlev_mv" in fig:
        print(f"final_dlev_mv = {fig['final_dlev_mv']}")
    print(f"reset_unknown_outputs = {unknown}")
    say(f"cpu {cpu_s():.0f} s (Icarus, cocotb and the model), wall {time.time() - t0:.0f} s")
    if args.model == "synthetic":
        say("these figures are on the synthetic stand-in, not on this corner's model")


if __name__ == "__main__":
    main()
