#!/usr/bin/env python3
"""Writes phalanx-rx's datasheet (doc/datasheet.md) from one signoff run folder.

    python doc/make_datasheet.py RUN_FOLDER [--run "name of the run"] [--out doc/datasheet.md]
                                 [--config signoff/rx.toml] [--pending signoff/pending]

RUN_FOLDER is what `signoff run signoff/rx.toml` (build/signoff/rx) or `signoff sim` leaves. Read from it:
- spec/values.csv: one line a row and corner (or mismatch sample): row, where, value, unit, netlist;
- spec/BENCH/WHERE/run.log and command.log: the `name = value` lines of figures that are no row;
- spec/BENCH/WHERE/cells.spice: which blocks a bench simulated as extracted (a "* NAME, extracted by" header);
- spec/lane/CORNER/rtl/codes.json: the codes the RTL's training chose for the transistor lane;
- cells/CELL/flat.gds: the bounding box of each drawn cell.
The rows (figure, unit, about, corners, samples, stretch, limits) come from the configuration; rows of the
locked file it includes are the specification's, the others the project's own. A row with no value in the run
is "not measured in this run" with the reason from the pending list. Typ is the tt corner's value (the median
for mismatch samples), min and max are over the corners or samples that the run measured.
Exits 2 with a message when values.csv is missing or garbled, or the configuration can't be read.
"""
import argparse
import csv
import json
import math
import os
import re
import statistics
import struct
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = ["row", "where", "value", "unit", "netlist"]
WORD_S = 8e-9                     # one 16-bit word at 125 MHz
BIT_RATE_GBPS = 2.0               # 2 GBd NRZ: pJ/bit x Gb/s = mW


class DatasheetError(Exception):
    """A missing or garbled input: the script stops with its message."""


# ---------------------------------------------------------------------------------------------- inputs

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    unit: str
    about: str
    corners: list
    samples: int
    stretch: bool
    lo: float | None
    hi: float | None
    spec: bool                    # a row of the specification (the locked file), else the project's own
    at: dict                      # the row's `at` (temp, vdd: a value or a list): its crossings of each corner


@dataclass
class Config:
    name: str                     # "rx" for signoff/rx.toml: the prefix of its pending keys
    corners: dict                 # name -> [[corner]] table, in the file's order
    benches: dict                 # name -> [[bench]] table
    cells: set = field(default_factory=set)     # the leaf cells: [library] cells and [[cell]] names
    rows: dict = field(default_factory=dict)


def _load_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise DatasheetError(f"can't read the configuration {path}: {e}") from e


def read_config(path):
    """The configuration and the file it includes: corners, benches and rows (the included file's rows first)."""
    top = _load_toml(path)
    parts = []
    if "include" in top:
        inc = [path.parent / top["include"], ROOT / top["include"]]
        found = next((p for p in inc if p.is_file()), None)
        if found is None:
            raise DatasheetError(f"{path} includes {top['include']}, which is not there")
        parts.append((_load_toml(found), True))
    parts.append((top, False))
    cfg = Config(path.stem, {}, {})
    for doc, is_spec in parts:
        for c in doc.get("corner", []):
            cfg.corners[c["name"]] = c
        for b in doc.get("bench", []):
            cfg.benches[b["name"]] = b
        cfg.cells |= set(doc.get("library", {}).get("cells", [])) | {c["name"] for c in doc.get("cell", [])}
        for s in doc.get("spec", []):
            bench, _, figure = s["figure"].partition(".")
            cfg.rows[s["name"]] = Row(s["name"], bench, figure, s.get("unit", ""), s.get("about", s["name"]),
                                      list(s.get("corners", [])), int(s.get("samples", 0)),
                                      bool(s.get("stretch", False)), s.get("min"), s.get("max"), is_spec,
                                      dict(s.get("at", {})))
    if not cfg.corners:
        raise DatasheetError(f"{path} (and what it includes) names no [[corner]]")
    return cfg


def read_pending(path):
    """signoff/pending: key -> reason (comment lines skipped)."""
    out = {}
    if path is None or not path.is_file():
        return out
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            out[key] = reason.strip()
    return out


@dataclass
class Value:
    where: str                    # as values.csv writes it: "tt", "slow", "tt sample 3"
    corner: str
    sample: int | None
    value: float
    unit: str
    netlist: str


def read_values(path):
    """spec/values.csv -> row name -> [Value]; DatasheetError when the file is missing or garbled."""
    if not path.is_file():
        raise DatasheetError(f"no values file {path}: give the folder of a signoff run or sim (it holds spec/)")
    text = path.read_text(errors="replace")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        got = ",".join(lines[0]) if lines else "an empty file"
        raise DatasheetError(f"{path}: garbled: the header is {got!r}, not {','.join(COLUMNS)!r}")
    rows, seen = {}, set()
    for n, cols in enumerate(lines[1:], start=2):
        if not cols:
            continue
        if len(cols) != len(COLUMNS):
            raise DatasheetError(f"{path}:{n}: garbled: {len(cols)} fields, not {len(COLUMNS)}: {','.join(cols)!r}")
        name, where, value, unit, netlist = (c.strip() for c in cols)
        try:
            v = float(value)
        except ValueError:
            v = math.nan
        if not math.isfinite(v):
            raise DatasheetError(f"{path}:{n}: garbled: row {name!r} at {where!r} has the value {value!r}")
        if not name or not where:
            raise DatasheetError(f"{path}:{n}: garbled: no row name or no corner: {','.join(cols)!r}")
        if (name, where) in seen:
            raise DatasheetError(f"{path}:{n}: garbled: row {name!r} at {where!r} appears twice")
        seen.add((name, where))
        m = re.fullmatch(r"(\S+)(?: sample (\d+))?(?: .*)?", where)
        corner, sample = m.group(1), int(m.group(2)) if m.group(2) else None
        rows.setdefault(name, []).append(Value(where, corner, sample, v, unit, netlist))
    return rows


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def printed_figures(run, bench):
    """The `name = value` lines of a bench's logs: folder ("tt", "tt_sample_3") -> name -> last value."""
    out = {}
    base = run / "spec" / bench
    if not base.is_dir():
        return out
    for where in sorted(p for p in base.iterdir() if p.is_dir()):
        figs = {}
        for log in ("run.log", "command.log"):
            f = where / log
            if f.is_file():
                for line in f.read_text(errors="replace").splitlines():
                    m = FIGURE_LINE.match(line)
                    if m:
                        try:
                            figs[m.group(1)] = float(m.group(2))
                        except ValueError:
                            pass
        out[where.name] = figs
    return out


CELL_HEADER = re.compile(r"^\* (\w+)(, extracted by \w+)?\s*$")


def bench_netlists(run, bench, cells):
    """Which listed cells a bench simulated, and which of them extracted, from its first run's cells.spice."""
    base = run / "spec" / bench
    runs = sorted(base.glob("*/cells.spice"), key=lambda p: (p.parent.name != "tt", p.parent.name))
    if not runs:
        return None
    seen, extracted = set(), set()
    for line in runs[0].read_text(errors="replace").splitlines():
        m = CELL_HEADER.match(line)
        if m and m.group(1) in cells:
            seen.add(m.group(1))
            if m.group(2):
                extracted.add(m.group(1))
    return seen, extracted


def gds_bbox_um(path):
    """Bounding box (x0, y0, x1, y1) in um of a flat GDS's boundaries, paths and boxes; None if it has
    references (a hierarchy this reader does not place) or no shape."""
    data = path.read_bytes()
    i, element, db_m, xs, ys = 0, None, None, [], []
    while i + 4 <= len(data):
        length, rtype = struct.unpack(">HB", data[i:i + 3])
        if length < 4:
            break
        body = data[i + 4:i + length]
        if rtype == 0x03:                                   # UNITS: user unit, database unit in metres
            db_m = _gds_real(body[8:16])
        elif rtype in (0x08, 0x09, 0x2D, 0x0C):             # BOUNDARY, PATH, BOX, TEXT
            element = rtype
        elif rtype in (0x0A, 0x0B):                         # SREF, AREF
            return None
        elif rtype == 0x10 and element in (0x08, 0x09, 0x2D):
            xy = struct.unpack(f">{len(body) // 4}i", body)
            xs += xy[0::2]
            ys += xy[1::2]
        i += length
    if not xs or db_m is None:
        return None
    s = db_m * 1e6
    return min(xs) * s, min(ys) * s, max(xs) * s, max(ys) * s


def _gds_real(b):
    """GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    sign = -1.0 if b[0] & 0x80 else 1.0
    return sign * int.from_bytes(b[1:8], "big") / 2.0 ** 56 * 16.0 ** ((b[0] & 0x7F) - 64)


# ---------------------------------------------------------------------------------------------- layout

LINK, FRONT, SLICE, CLOCK, LOGIC, POWER, OTHER = (
    "Link and eye", "Front end", "Slicers and thresholds", "Clocking", "Logic and training", "Power and area",
    "Other rows")
GROUP_OF_BENCH = {"lane": LINK, "model": LINK, "term": FRONT, "frontend": FRONT, "vga": FRONT, "vga_dcoc": FRONT,
                  "slicer": SLICE, "thr": SLICE, "pi": CLOCK, "clkbuf": CLOCK, "clkdiv": CLOCK, "demux": CLOCK,
                  "dr5": CLOCK, "idle_wake": CLOCK, "logic": LOGIC, "flow": LOGIC}

LANE_CODES = "RTL-trained codes (table above)"
MODEL_CODES = "codes of the model's own training"


def R(name, label, cond=""):
    """A row of the configuration."""
    return {"kind": "row", "key": name, "label": label, "cond": cond}


def F(figure, label, unit, cond="", target=""):
    """A figure that a bench prints and no row judges (typical at tt, min and max over the run's corners)."""
    return {"kind": "fig", "key": figure, "label": label, "unit": unit, "cond": cond, "target": target}


def D(key, label, unit, cond="", target=""):
    """A figure this script works out from the run (training time, power, drawn area)."""
    return {"kind": key, "key": key, "label": label, "unit": unit, "cond": cond, "target": target}


SHEET = {
    LINK: [
        R("channel_loss", "Channel loss at 1 GHz", "30 cm stripline, 2 connectors, pads excluded, -SDD21"),
        R("prbs_errors", "PRBS7 errors", f"2 GBd, 800 mVppd; 127 bits after a 16-bit preamble; {LANE_CODES}"),
        R("prbs_errors_tt", "PRBS7 errors, typical corner", f"2 GBd, 800 mVppd; 127 bits after a 16-bit preamble; "
                                                            f"{LANE_CODES}"),
        R("prbs_bits", "PRBS7 bits counted", "after the 16-bit preamble"),
        R("eye_height", "Eye height at the slicer input", f"differential, best phase, counted bits; {LANE_CODES}"),
        R("eye_height_all", "Eye height at the slicer input, every corner",
          f"differential, best phase, counted bits; {LANE_CODES}"),
        R("model_eye_height", "Model eye height at the slicer input", f"counted bits, no noise; {MODEL_CODES}"),
        R("model_eye_error", "Model eye against the transistor eye", "same bits, same codes"),
        F("lane.pi_lock_distance_codes", "Handed PI code from the transistor lane's Mueller-Muller lock point", "codes",
          "mean PI code of the RTL's last 256 locked words", "arch.: within 2"),
        R("timing_margin", "Timing margin (eye width at BER 1e-12)", "0.02 UI rms RJ, 2 mV rms noise"),
        R("jtol_10mhz", "Sinusoidal jitter tolerance at 10 MHz", "BER 1e-12"),
    ],
    FRONT: [
        R("termination", "Termination resistance, each side", "DC, 1 mA differential"),
        R("boost", "CTLE + VGA boost, 1 GHz over 10 MHz", "best CTLE/VGA code pair, from the termination's input"),
        F("frontend.ctle_peaking_db", "CTLE peaking at 1 GHz", "dB", "largest over the 8 CTLE codes",
          "arch.: 0 to 13 by code"),
        R("dr1_ctle_cm", "CTLE output common mode against vtrip", "worst of the 8 CTLE codes"),
        F("frontend.vga_cm_mv", "VGA output common mode", "mV", "at the best boost pair"),
        F("vga.gain_max_db", "VGA pair gain, highest", "dB", "largest over the 8 VGA codes", "arch.: about +8"),
        F("vga.gain_min_db", "VGA pair gain, lowest", "dB", "smallest over the 8 VGA codes", "arch.: about -6"),
        F("vga.bw_stage_ghz", "VGA -3 dB bandwidth a stage", "GHz",
          "lowest over codes and stages; 4 slicer inputs of 20 fF a side", "arch.: at least 3"),
        F("vga.out_1db_mvppd", "VGA output 1 dB compression", "mVppd", "lower of codes 0 and 7",
          "arch.: at least 500"),
        R("dcoc_corner", "DCOC low-frequency corner", "loop closed, highest over the 8 VGA codes"),
        R("vga_offset", "VGA output offset, DCOC settled", "inputs shorted at vtrip, largest over the 8 codes"),
        R("vga_offset_open", "VGA output offset, DCOC open", "inputs shorted at vtrip, largest over the 8 codes"),
        R("vga_step_settle", "VGA offset settling after a code step",
          "words of 8 ns to within 2.38 mV; single steps over codes 0 to 5"),
    ],
    SLICE: [
        R("slicer_offset", "Slicer offset after trim", "input-referred; the logic's trim search"),
        R("slicer_offset_raw", "Slicer offset before trim", "trim at code 32"),
        R("slicer_trim_lsb", "Slicer trim step", "average"),
        R("slicer_trim_range", "Slicer trim range", "the smaller end, as a magnitude"),
        R("slicer_resolve", "Slicer resolve time, 5 mV input", "ck rise to q at vdd/2"),
        R("thr_high", "Error-slicer threshold, top code", "code 63, input-referred"),
        R("thr_low", "Error-slicer threshold, bottom code", "code 0, magnitude below zero"),
        R("thr_monotonic", "Threshold DAC smallest step", "6 bits, input-referred"),
    ],
    CLOCK: [
        D("pi_resolution", "PI resolution", "deg", "64 codes per 1 GHz period (15.6 ps a code)"),
        R("pi_monotonic", "PI smallest phase step", "64 codes, 63 to 0 wrapping"),
        F("pi.max_step_deg", "PI largest phase step", "deg", "64 codes, 63 to 0 wrapping"),
        R("pi_inl", "PI INL", "64 codes, mean offset removed"),
        R("clkbuf_duty", "Clock duty-cycle error", "ck into 2 slicers, 2 demuxes and clkdiv"),
        F("clkbuf.ck_skew_ps", "ck to ckb skew", "ps"),
        R("clkbuf_runts", "Runt ck pulses, gate enable toggled asynchronously"),
        R("clkdiv_errors", "Divider edge errors", "/2 /4 /8 after reset"),
        R("clkdiv_state", "Dividers keep state with the clock stopped", "20 ns stops, low and high (1 = kept)"),
        R("dr5_clk125_edges", "clk125 edge errors, PI code over quadrant boundaries and wrap", "running clock"),
        R("dr5_ck_runts", "ck pulses under 350 ps, same run"),
        R("r2_3_idle_clk125_edges", "clk125 edge errors through idle entries and asynchronous wakes"),
        R("r2_3_idle_ck_runts", "ck pulses under 350 ps, same run"),
        F("idle_wake.wake_ck_delay_ps", "Wake: enable rise to the first ck rise", "ps", "worst of 5 wakes"),
        R("demux_errors", "Demultiplexed bit errors", "after word alignment"),
        F("demux.q_setup_ps", "Demux q setup to clk250's rising edge", "ps"),
        F("demux.q_hold_ps", "Demux q hold to clk250's rising edge", "ps"),
    ],
    LOGIC: [
        D("training_time", "Training time, reset to done", "us",
          "RTL on the corner's model (bench lane); words of 8 ns in the codes table"),
        F("model.agc_vga_code", "VGA code the AGC ends at", "code", MODEL_CODES),
        R("agc_spare", "VGA codes to spare both ways", MODEL_CODES),
        F("logic.final_dlev_mv", "Final data level dLev", "mV", "logic bench, model built at tt",
          "DR2: 100 to 200"),
        R("wake_model", "Words from wake to error-free", "idle 10 us, far end moved 0 and +-0.25 UI"),
        R("wake_logic", "Words from wake to error-free", "idle 10 us, far end moved 0 and +-0.25 UI"),
        R("wake_no_retrain", "Training states entered after wake"),
        R("logic_failures", "Failed checks of the logic bench"),
        R("reset_unknown", "Outputs not 0 or 1 after reset", "clocks running"),
        R("flow_setup", "Setup slack of the routed logic", "slow and fast Liberty, 5 % derate"),
        R("flow_hold", "Hold slack of the routed logic", "slow and fast Liberty, 5 % derate"),
        R("flow_drc", "DRC and routing violations of the routed logic"),
    ],
    POWER: [
        R("energy", "Receiver energy", "2 GBd, clock buffers included"),
        R("energy_all", "Receiver energy, every corner", "2 GBd, clock buffers included"),
        D("power", "Receiver power", "mW", "energy x 2 Gb/s", "arch.: 27 budget"),
        F("vga.idd_ma", "VGA with DCOC, supply current", "mA", "inputs at vtrip", "arch.: 5.0 budget"),
        F("pi.i_pi_ma", "PI supply current", "mA", "running over the 64 codes", "arch.: 3.0 budget"),
        F("clkbuf.i_clkbuf_ma", "Clock buffer supply current", "mA", "1 GHz", "arch.: 2.0 budget"),
        F("slicer.idd_ua", "Slicer supply current, one of 4", "uA", "1 GHz clock, clock driver excluded",
          "arch.: 1.5 mA with the DACs"),
        F("thr.dac_idd_ua", "Threshold DAC supply current, one of 2", "uA"),
        F("clkdiv.idd_ua", "Divider supply current", "uA", "1 GHz ck", "arch.: 1.2 mA with the demuxes"),
        F("demux.idd_ua", "Demux supply current, one of 2", "uA", "2 GBd PRBS7"),
        D("area", "Area of the drawn cells", "um2", "bounding box of the run's GDS"),
    ],
}

PLOTS = [  # (file or pattern in doc/, what it shows, what made it)
    ("channel_loss.png", "Channel loss: SDD21 of the 30 cm stripline with its connectors, 1 GHz loss marked, and "
     "the TX's 1-UI pulse through it", "model/plot_channel.py"),
    ("eye_slow.png", "Eye at the slicer input, slow corner, RTL-trained codes", "bench lane at slow"),
    ("eye_tt.png", "Eye at the slicer input, typical corner, RTL-trained codes",
     "bench lane at tt; `make lane` copies it"),
    ("eye_fast.png", "Eye at the slicer input, fast corner, RTL-trained codes", "bench lane at fast"),
    ("training_trace.png", "Training trace: dLev, VGA, CTLE and PI codes against words, reset to mission (logic "
     "bench, first case, tt)", "tb/plot_training.py from the logic bench's trace; `make logic`"),
    ("vga_layout.png", "Layout of the drawn VGA", "layout/plot_layout.py from layout/vga.tcl's GDS"),
    ("jtol*.png", "Jitter tolerance (model)", ""),
    ("*bathtub*.png", "Bathtub of the statistical eye (model)", "model/plot_model.py"),
]

OPERATING = [  # from the specification; supply and temperature come from the configuration's corners
    ("Data rate", "2 GBd NRZ; half-rate clocking from quadrature 1 GHz clocks"),
    ("Output", "16-bit word at 125 MHz (8 ns a word)"),
    ("Input", "PRBS7 at 800 mVppd, 50 ohm a side, 40 ps edges (bench transmitter)"),
    ("Channel", "30 cm stripline pair with two connectors, 14 dB at 1 GHz; 200 fF of pad and ESD at each end"),
    ("Reference", "20 uA from the bench"),
]


# ---------------------------------------------------------------------------------------------- text

def fmt(v):
    """A figure as the table prints it: 4 significant digits, whole numbers at or above 1000."""
    if v == 0:
        return "0"
    if abs(v) >= 1000:
        return f"{v:.0f}"
    return f"{v:.4g}" if abs(v) >= 1e-3 else f"{v:.3g}"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def corner_words(c):
    rc = f", R/C {c['res']}" if c.get("res") else ""
    return f"{c.get('process', c['name'])}, {fmt(c['vdd'])} V, {fmt(c['temp'])} C{rc}"


def corners_text(cfg, names):
    if len(names) == 1 and names[0] in cfg.corners:
        return f"{names[0]} ({corner_words(cfg.corners[names[0]])})"
    known = [cfg.corners[n] for n in names if n in cfg.corners]
    if not known:
        return ", ".join(names)
    # each corner's own process, supply and temperature: the figure holds at these points, not over the box they span
    each = "; ".join(f"{c.get('process', c['name'])}, {fmt(c['vdd'])} V, {fmt(c['temp'])} C" for c in known)
    return f"{', '.join(names)} ({each})"


def crossings(cfg, names, at):
    """[(where, words)] of a row with `at`: each corner with each combination of its values, as signoff names the
    run ("slow temp=-20", "fast temp=100 vdd=1.71") and in words ("ss, 1.71 V, -20 C, R/C high")."""
    combos = [{}]
    for k, v in at.items():
        combos = [dict(c, **{k: x}) for c in combos for x in (v if isinstance(v, list) else [v])]
    out = []
    for n in names:
        c = cfg.corners.get(n, {"name": n, "vdd": 0, "temp": 0})
        for combo in combos:
            where = " ".join([n] + [f"{k}={x}" for k, x in combo.items()])
            out.append((where, corner_words(dict(c, **{k: x for k, x in combo.items() if k in ("vdd", "temp")}))))
    return out


def limit_text(row):
    if row.lo is not None and row.hi is not None:
        s = f"{fmt(row.lo)} to {fmt(row.hi)}"
    elif row.lo is not None:
        s = f"at least {fmt(row.lo)}"
    elif row.hi is not None:
        s = f"at most {fmt(row.hi)}"
    else:
        s = "no limit"
    tags = ["spec" if row.spec else "own row"] + (["stretch"] if row.stretch else [])
    return f"{s} ({', '.join(tags)})"


class Sheet:
    """Everything one datasheet needs from the run folder, and its lines."""

    def __init__(self, run, cfg, pending):
        self.run, self.cfg, self.pending = run, cfg, pending
        self.values = read_values(run / "spec" / "values.csv")
        # the bench folders (spec/models holds the lane models that benches lane, model and logic share)
        self.benches_run = sorted(p.name for p in (run / "spec").iterdir() if p.is_dir() and p.name in cfg.benches)
        self.notes = []
        self._figs = {}
        self.extraction = "C only" if any("extract no resistance" in p.read_text(errors="replace")
                                          for p in run.glob("cells/*/extract.tcl")) else ""

    def figs(self, bench):
        if bench not in self._figs:
            self._figs[bench] = printed_figures(self.run, bench)
        return self._figs[bench]

    def note(self, text):
        self.notes.append(text)
        return f"note {len(self.notes)}"

    # -- where a figure comes from
    def source(self, bench, about="", netlist=""):
        text = about.lower()
        if bench == "flow":
            return "OpenROAD flow of the logic"
        if bench == "logic" or "(logic)" in text or "icarus" in text:
            return "logic simulation (rtl/ in Icarus, around the model built at tt)"
        if "scikit-rf" in text:
            return "channel SPICE model through scikit-rf"
        nets = self.netlist_words(bench, netlist)
        if bench == "model" or "(model)" in text:
            return f"model (NumPy) from block simulations at the corner{'; ' + nets if nets else ''}"
        if bench == "lane" and "model eye" in text:
            return f"transistor lane against the model; {nets}"
        where = "whole lane" if bench == "lane" else "block bench"
        if not nets:
            return f"transistors, {where}"
        extra = "; the row asks for extraction" if "extracted" in text and nets == "schematic" else ""
        return f"transistors, {where}; {nets}{extra}"

    def netlist_words(self, bench, netlist=""):
        found = bench_netlists(self.run, bench, self.cfg.cells)
        if found is None:
            return f"netlist: signoff's '{netlist}'" if netlist else ""
        seen, ext = found
        how = f"extracted ({self.extraction})" if self.extraction else "extracted"
        if not ext:
            return "schematic"
        if ext == seen:
            return f"{', '.join(sorted(ext))} {how}"
        return f"{', '.join(sorted(ext))} {how}, other blocks schematic"

    # -- one table line a parameter
    def row_line(self, row, label, cond):
        vals = self.values.get(row.name, [])
        name = f"{label} (`{row.name}`)"
        if row.samples:
            sample_corners = row.corners or (["tt"] if "tt" in self.cfg.corners else [next(iter(self.cfg.corners))])
            want = [f"{c} sample {k}" for c in sample_corners for k in range(1, row.samples + 1)]
            conds = [f"{corners_text(self.cfg, sample_corners)}, {row.samples} mismatch samples, typ = median"]
        elif row.at:
            cross = crossings(self.cfg, row.corners or list(self.cfg.corners), row.at)
            want = [w for w, _ in cross]
            conds = ["; ".join(words for _, words in cross)]
        else:
            want = row.corners or list(self.cfg.corners)
            conds = [corners_text(self.cfg, want)]
        if cond:
            conds.append(cond)
        unit = vals[0].unit if vals else row.unit
        if not vals:
            why = self.missing_reason(row)
            return [name, "; ".join(conds), "", f"not measured in this run ({self.note(f'`{row.name}`: {why}')})",
                    "", unit, limit_text(row), self.source(row.bench, row.about)]
        got = {v.where for v in vals}
        lost = [w for w in want if w not in got]
        if lost:
            which = (f"{len(lost)} of {len(want)} samples" if row.samples else ", ".join(lost))
            conds.append(f"not measured in this run at {which} "
                         f"({self.note(f'`{row.name}`: ' + self.missing_reason(row, lost))})")
        xs = [v.value for v in vals]
        if row.samples:
            typ = fmt(statistics.median(xs))
        else:
            tt = [v.value for v in vals if v.corner == "tt" and v.sample is None]
            typ = fmt(tt[0]) if tt else "-"
        return [name, "; ".join(conds), fmt(min(xs)), typ, fmt(max(xs)), unit, limit_text(row),
                self.source(row.bench, row.about, vals[0].netlist)]

    def missing_reason(self, row, lost=None):
        parts = []
        if row.bench not in self.benches_run:
            parts.append(f"bench {row.bench} is not in this run folder")
        elif lost:
            parts.append(f"bench {row.bench} left no value at {', '.join(lost[:3])}{' ...' if len(lost) > 3 else ''}")
        else:
            parts.append(f"bench {row.bench} ran and left no value of {row.figure}")
        reason = self.pending.get(f"{self.cfg.name}:spec:{row.name}") or self.pending.get(row.name)
        if reason:
            parts.append(f"signoff/pending: {reason}")
        return "; ".join(parts)

    def corner_values(self, bench, name):
        """{corner: value} of a printed figure at the run's corner folders (mismatch samples left out)."""
        figs = self.figs(bench)
        return {c: figs[c][name] for c in self.cfg.corners if c in figs and name in figs[c]}

    def value_line(self, label, unit, cond, target, found, source, why):
        """A figure that is no row: found = {corner: value}."""
        conds = [corners_text(self.cfg, list(found) or list(self.cfg.corners))] + ([cond] if cond else [])
        lim = target or "-"
        if not found:
            return [label, "; ".join(conds), "", f"not measured in this run ({self.note(why)})", "", unit, lim,
                    source]
        xs = list(found.values())
        typ = fmt(found["tt"]) if "tt" in found else "-"
        return [label, "; ".join(conds), fmt(min(xs)), typ, fmt(max(xs)), unit, lim, source]

    def fig_line(self, e):
        bench, _, name = e["key"].partition(".")
        found = self.corner_values(bench, name)
        if bench in self.benches_run:
            why = f"`{e['key']}`: bench {bench} ran and printed no {name} at a corner"
        else:
            why = f"`{e['key']}`: bench {bench} is not in this run folder"
        return self.value_line(f"{e['label']} (`{e['key']}`)", e["unit"], e["cond"], e["target"], found,
                               self.source(bench), why)

    def codes(self):
        """{corner: codes.json} of the lane's RTL training."""
        out = {}
        for c in self.cfg.corners:
            f = self.run / "spec" / "lane" / c / "rtl" / "codes.json"
            if f.is_file():
                try:
                    out[c] = json.loads(f.read_text())
                except json.JSONDecodeError as e:
                    raise DatasheetError(f"{f}: garbled: {e}") from e
        return out

    def derived_lines(self, e):
        key = e["key"]
        if key == "pi_resolution":
            return [[e["label"], e["cond"], "", fmt(360 / 64), "", e["unit"], "-",
                     "architecture (design value, 64 codes)"]]
        if key == "training_time":
            found = {c: j["words"] * WORD_S * 1e6 for c, j in self.codes().items() if "words" in j}
            return [self.value_line(e["label"], e["unit"], e["cond"], e["target"], found,
                                    "logic simulation (rx_train in Icarus) on the model built at the corner",
                                    "training time: no spec/lane/CORNER/rtl/codes.json in this run folder")]
        if key == "power":
            vals = self.values.get("energy_all") or self.values.get("energy") or []
            found = {v.corner: v.value * BIT_RATE_GBPS for v in vals if v.sample is None}
            return [self.value_line(e["label"], e["unit"], e["cond"], e["target"], found,
                                    "worked out from the energy rows (transistors, whole lane)",
                                    "receiver power: no energy row in this run")]
        if key == "area":
            lines = []
            for gds in sorted(self.run.glob("cells/*/flat.gds")):
                box = gds_bbox_um(gds)
                c = gds.parent.name
                if box is None:
                    why = self.note(f"area of {c}: {gds.relative_to(self.run)} has references or no shapes")
                    lines.append([f"Area of the drawn {c}", "-", "", f"not read ({why})", "", "um2", "-", "layout"])
                    continue
                w, h = box[2] - box[0], box[3] - box[1]
                lines.append([f"Area of the drawn {c}", f"bounding box {fmt(w)} x {fmt(h)} um", "", fmt(w * h), "",
                              "um2", "-", f"layout ({gds.relative_to(self.run)} of this run, Magic Tcl from the "
                              "kit's generators)"])
            if not lines:
                why = self.note("area: no drawn cell (cells/CELL/flat.gds) in this run folder")
                lines.append([e["label"], "-", "", f"not measured in this run ({why})", "", "um2", "-", "layout"])
            return lines
        raise ValueError(key)


def build(run, cfg, pending, run_name, out, cfg_path):
    sh = Sheet(run, cfg, pending)
    def rel(p):
        """A path as the clone that made it names it: from the project's root, or from build/ for a run folder of
        another clone (no machine path in the datasheet)."""
        p = Path(p).resolve()
        if p.is_relative_to(ROOT):
            return str(p.relative_to(ROOT))
        return str(Path(*p.parts[p.parts.index("build"):])) if "build" in p.parts else p.name
    L = ["<!-- Generated by doc/make_datasheet.py; do not edit: regenerate with `make datasheet`. -->", "",
         "# phalanx-rx datasheet", "",
         f"Generated by `doc/make_datasheet.py` from the run folder `{rel(run)}` "
         f"(its `spec/values.csv`, the bench logs' printed figures, the RTL's codes and the drawn cells' GDS) "
         f"and the rows of `{rel(cfg_path)}`.", "",
         f"**Run:** {run_name}. Benches in this run folder: {', '.join(sh.benches_run) or 'none'}.", "",
         "Typ is the value at the tt corner; for a row over mismatch samples it is the samples' median. Min and "
         "max are over the corners (or samples) at which this run measured the figure. Limits: *spec* is the "
         "specification's row, *own row* the project's own row in the configuration, *arch.* a design target "
         "of the architecture that no row judges. Whether a row is met is signoff's verdict, in the run's "
         "`spec/table.md`; this page does not judge it.", ""]
    L += ["## Operating conditions", "", "| Parameter | Value | From |", "|---|---|---|"]
    vdd = sorted(c["vdd"] for c in cfg.corners.values())
    temp = sorted(c["temp"] for c in cfg.corners.values())
    typ = cfg.corners.get("tt", next(iter(cfg.corners.values())))
    L.append(f"| Supply | {fmt(vdd[0])} to {fmt(vdd[-1])} V at the corners below, {fmt(typ['vdd'])} V typical | "
             f"corners of `{rel(cfg_path)}` |")
    L.append(f"| Temperature | {fmt(temp[0])} to {fmt(temp[-1])} C at the corners below, {fmt(typ['temp'])} C "
             f"typical | corners of `{rel(cfg_path)}` |")
    L.append("| Range | each figure holds at the corners (and crossings) that its row names, not over every "
             "combination of supply and temperature between them | this page |")
    L += [f"| {k} | {v} | specification |" for k, v in OPERATING]
    L += ["", "| Corner | Process | Supply | Temperature | Resistors | Capacitors |", "|---|---|---|---|---|---|"]
    L += [f"| {n} | {c.get('process', n)} | {fmt(c['vdd'])} V | {fmt(c['temp'])} C | {c.get('res', 'typical')} | "
          f"{c.get('cap', 'typical')} |" for n, c in cfg.corners.items()]
    L += ["", "## Codes", ""]
    codes = sh.codes()
    if codes:
        L += ["The codes that the RTL's training (rx_logic in Icarus, on the model built at the corner) chose in "
              "bench lane, read from `spec/lane/CORNER/rtl/codes.json`; the transistor lane ran with them.", "",
              "| Corner | CTLE | VGA | PI | dLev code (mV) | Thresholds e/o | Trims de/do/ee/eo | Words to done |",
              "|---|---|---|---|---|---|---|---|"]
        for c, j in codes.items():
            g = lambda k: j.get(k, "-")   # noqa: E731
            trims = "/".join(str(t) for t in j.get("trim", [])) or "-"
            L.append(f"| {c} | {g('ctle')} | {g('vga')} | {g('pi')} | {g('dlev_code')} ({g('dlev_mv')}) | "
                     f"{g('thr_e')}/{g('thr_o')} | {trims} | {g('words')} |")
    else:
        L.append("No bench lane in this run folder: no trained codes.")
    L.append("")
    groups = {g: list(es) for g, es in SHEET.items()}
    placed = {e["key"] for es in SHEET.values() for e in es if e["kind"] == "row"}
    for r in cfg.rows.values():                  # rows this page has no place for go to their bench's group
        if r.name not in placed:
            groups.setdefault(GROUP_OF_BENCH.get(r.bench, OTHER), []).append(R(r.name, r.about))
    for name in sh.values:
        if name not in cfg.rows:
            print(f"make_datasheet: warning: row {name} of values.csv is not in {rel(cfg_path)}; left out",
                  file=sys.stderr)
    for g, es in groups.items():
        lines = []
        first_note = len(sh.notes)
        for e in es:
            if e["kind"] == "row":
                if e["key"] in cfg.rows:
                    lines.append(sh.row_line(cfg.rows[e["key"]], e["label"], e["cond"]))
            elif e["kind"] == "fig":
                if e["key"].partition(".")[0] in cfg.benches:
                    lines.append(sh.fig_line(e))
            else:
                lines += sh.derived_lines(e)
        if not lines:
            continue
        L += [f"## {g}", "", "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |",
              "|---|---|---|---|---|---|---|---|"]
        L += ["| " + " | ".join(cell(x) for x in line) + " |" for line in lines]
        if len(sh.notes) > first_note:
            L.append("")
            L += [f"{k + 1}. {cell(sh.notes[k])}" for k in range(first_note, len(sh.notes))]
        L.append("")
    L += ["## Plots", "",
          "The plots committed in `doc/`, each with the script or bench that makes it. They are not read from this "
          "run folder: where each was committed (README, commit message) names the run that made it.", ""]
    docdir = ROOT / "doc"
    listed = 0
    for pattern, what, maker in PLOTS:
        for p in sorted(docdir.glob(pattern)):
            link = Path(os.path.relpath(p, out.parent)).as_posix()
            made = f" (made by {maker})" if maker else ""
            L.append(f"- [{what}]({link}){made}")
            listed += 1
    if not listed:
        L.append("- none in doc/")
    L.append("")
    return "\n".join(L)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_folder", type=Path, help="a signoff run folder (it holds spec/values.csv)")
    ap.add_argument("--run", default=None, help="the run's name, for the header (default: the folder)")
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    ap.add_argument("--config", type=Path, default=ROOT / "signoff" / "rx.toml")
    ap.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    args = ap.parse_args(argv)
    run = args.run_folder.resolve()
    try:
        cfg = read_config(args.config.resolve())
        text = build(run, cfg, read_pending(args.pending), args.run or f"the run in {args.run_folder}",
                     args.out.resolve(), args.config.resolve())
    except DatasheetError as e:
        print(f"make_datasheet: error: {e}", file=sys.stderr)
        return 2
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"make_datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
