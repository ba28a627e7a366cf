#!/usr/bin/env python3
"""CPU minutes by bench of a signoff run folder, for the README's cost paragraph.

    doc/bench_cpu.py RUN_FOLDER        (build/signoff/rx after `signoff run signoff/rx.toml`)

Each run folder of spec/BENCH/* and faults/NAME/* counts its command's or deck's own last CPU line ("info: cpu N s";
bench flow's "CPU N min"); a plain deck that prints none (vga, frontend, term) counts the time from its deck's
writing to its log's last change, one ngspice thread. Prints a line a bench and fault, largest first, then the sum."""
import re
import sys
from pathlib import Path

CPU_S = re.compile(r"info: cpu (\d+(?:\.\d+)?) s")
CPU_MIN = re.compile(r"CPU (\d+(?:\.\d+)?) min")


def run_cpu_s(folder):
    """(seconds, how) of one run folder, or None when it holds no log."""
    log = next((folder / n for n in ("command.log", "run.log") if (folder / n).is_file()), None)
    if log is None:
        return None
    text = log.read_text(errors="replace")
    if CPU_S.findall(text):
        return float(CPU_S.findall(text)[-1]), "line"
    if CPU_MIN.findall(text):
        return 60 * float(CPU_MIN.findall(text)[-1]), "line"
    starts = [f.stat().st_mtime for f in folder.iterdir() if f.suffix in (".sp", ".cmd", ".spice")]
    return (log.stat().st_mtime - min(starts), "log time") if starts else None


def bench_cpu_s(run):
    """{bench or 'fault:NAME': (seconds, hows)} over the run's spec/ and faults/ folders."""
    out = {}
    for top in ("spec", "faults"):
        for log in sorted((run / top).glob("**/*.log")):
            if log.name not in ("command.log", "run.log") or (log.name == "run.log" and
                                                             (log.parent / "command.log").is_file()):
                continue
            got = run_cpu_s(log.parent)
            if got is None:
                continue
            part = log.parent.relative_to(run / top).parts[0]
            key = part if top == "spec" else f"fault:{part}"
            s, hows = out.get(key, (0.0, set()))
            out[key] = (s + got[0], hows | {got[1]})
    return out


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    cpu = bench_cpu_s(Path(argv[1]))
    if not cpu:
        print(f"bench_cpu: no run folders with logs under {argv[1]}", file=sys.stderr)
        return 1
    for name, (s, hows) in sorted(cpu.items(), key=lambda kv: -kv[1][0]):
        print(f"{name:28s} {s / 60:6.1f} min  ({', '.join(sorted(hows))})")
    print(f"{'sum':28s} {sum(s for s, _ in cpu.values()) / 60:6.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
