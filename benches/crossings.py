#!/usr/bin/env python3
"""The lane at the slow corner's crossings (make crossings): each run folder's figures, and a non-zero exit unless
every lane carried its 127 PRBS7 bits with no error.

    benches/crossings.py RUN_FOLDER TEMPS      TEMPS as given to signoff sim --at temp=... (e.g. 27,-20)

Reads RUN_FOLDER/spec/lane/slow_temp_T/command.log, the lane bench's own output (figures as `name = number`)."""
import re
import sys
from pathlib import Path

FIGURE_RE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
SHOWN = ("prbs_errors", "prbs_bits", "eye_height_mv", "energy_pj_per_bit", "model_eye_error_pct",
         "pi_lock_distance_codes")


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    run, temps = Path(argv[1]), [float(t) for t in argv[2].split(",")]
    failed = []
    for t in temps:
        log = run / "spec" / "lane" / f"slow_temp_{t:.1f}" / "command.log"
        if not log.exists():
            failed.append(f"{t:g} C: no lane log ({log})")
            continue
        text = log.read_text()
        figs = {m.group(1): float(m.group(2)) for m in map(FIGURE_RE.match, text.splitlines()) if m}
        codes = [ln for ln in text.splitlines() if ln.startswith("info: lane: codes") or "RTL training" in ln]
        print(f"lane at ss, 1.71 V, {t:g} C, R and C high:")
        for line in codes:
            print(f"  {line}")
        for name in SHOWN:
            print(f"  {name} = {figs[name]:g}" if name in figs else f"  {name}: not printed")
        if figs.get("prbs_bits", 0) < 127 or figs.get("prbs_errors", 1) != 0:
            failed.append(f"{t:g} C: {figs.get('prbs_errors', 'no')} errors in {figs.get('prbs_bits', 'no')} bits")
    for f in failed:
        print(f"crossings: {f}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
