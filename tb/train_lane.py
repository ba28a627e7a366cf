#!/usr/bin/env python3
"""The lane bench's training: rtl/rx_logic in Icarus (cocotb) on a saved lane model, training from reset,
then mission, and the codes read from the RTL's registers, written as JSON:

    .venv/bin/python tb/train_lane.py --model MODEL.npz --out codes.json

{"ctle", "vga", "pi" (binary k: the RTL's circular mean of the PI code over its last 256-word window, in
mission), "thr_e", "thr_o", "trim": [de, do, ee, eo], "dlev_code", "done", "fail", "words" (from reset to
done or fail)} and a few more for the log. Exits non-zero when the simulation fails or the training does
not end done (the JSON is still written when the simulation ran, for the log).
"""
import argparse
import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from run import RTL, cocotb_run  # noqa: E402


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", required=True, help="a ModelLane .npz (ModelLane.save), or 'synthetic'")
    ap.add_argument("--out", required=True, help="the JSON file to write")
    ap.add_argument("--work", default=None, help="folder for the simulation (default: beside --out)")
    args = ap.parse_args()
    out = Path(args.out).resolve()
    work = Path(args.work).resolve() if args.work else out.parent / (out.stem + "_sim")
    work.mkdir(parents=True, exist_ok=True)
    model = args.model if args.model == "synthetic" else str(Path(args.model).resolve())
    if model != "synthetic" and not Path(model).exists():
        raise SystemExit(f"train_lane: no model file {model}")
    res = work / "lane_training.json"
    res.unlink(missing_ok=True)
    cocotb_run("sim_train", RTL + [ROOT / "tb" / "tb_rx_logic.sv"], "tb_rx_logic", "lane_training", work,
               {"W_VGA": 2048, "CAL_DECISIONS": 256}, dict(LOGIC_OUT=str(work), LOGIC_MODEL=model))
    if not res.exists():
        raise SystemExit(f"train_lane: the simulation left no codes (see {work}/sim_train/sim.log)")
    codes = json.loads(res.read_text())
    out.write_text(json.dumps(codes, indent=1))
    ru = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(r.ru_utime + r.ru_stime for r in ru)
    print(f"info: RTL training: done {codes['done']} fail {codes['fail']} in {codes['words']} words; CTLE "
          f"{codes['ctle']} VGA {codes['vga']} PI {codes['pi']} dLev {codes['dlev_code']} "
          f"({codes['dlev_mv']} mV) trims {codes['trim']}; cpu {cpu:.0f} s", flush=True)
    if not codes["done"] or codes["fail"]:
        raise SystemExit("train_lane: the RTL's training did not end done")


if __name__ == "__main__":
    main()
