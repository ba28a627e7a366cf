"""Running ngspice for the lane bench and the model: one batch process, one thread, in its own folder.

The start-up lines are signoff's for SKY130 (HSPICE-compatible parsing, one thread), written as .spiceinit in
the run folder, so a run reads the kit's models as signoff's own runs do.
"""
import os
import subprocess
from pathlib import Path

import numpy as np

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


class SimulationFailed(RuntimeError):
    pass


# CPU seconds (user + system) of each finished ngspice run, by run name, from the child's own resource usage
# (exact when runs go side by side in threads, where the process's children totals would mix them).
RUN_CPU_S = {}


def run_ngspice(folder, name, deck):
    """Write deck to folder/name.sp, run ngspice in batch in that folder, return the log text.

    The log is written as the run goes (folder/name.log); an error line, a non-zero exit or a time step too
    small raises SimulationFailed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env,
                                stdout=log_file, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU_S[name] = usage.ru_utime + usage.ru_stime
    log = log_path.read_text()
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "timestep too small" in ln.lower()
           or "simulation(s) aborted" in ln.lower()]
    if proc.returncode != 0 or bad:
        raise SimulationFailed(f"{name}: ngspice failed ({proc.returncode}): {bad[:3]}; see {log_path}")
    return log


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames: dict of arrays."""
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationFailed(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {n: data[:, i] for i, n in enumerate(names)}
