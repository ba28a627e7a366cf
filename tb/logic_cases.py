"""The logic bench's cases: rtl/rx_logic in Icarus (cocotb), every loop closed around the model's lane.

The cases of the architecture ("Training, the logic bench and the lane's codes") and of the issues on the
training's repairs, in the order they run. One training from reset serves the mission, DR3, DR2, DR10,
register and wake cases, which start from its trained state; the second training (R2-2, the lighter channel of
DR2) starts from that state too, through the register port. The cases about the start or the failure of a
training start from reset: no signal (ACQUIRE's time-out), the far end placed for lock at PI codes 0 and 32, a
slicer beyond the trim range, a weak front end, a dead lane, the time-outs of AGC and SCAN and of MISSION's
final AGC, and rst_n released at several offsets against the clocks. The CAL time-out case runs on its own
build of rx_logic (CAL_DECISIONS 512, so that the search outlasts the time-out sized for 256): LOGIC_BUILD
selects the cases of a build.

Every check is counted; a case that cannot run (an exception, a word budget run out) is a failed check and
the bench goes on to the next case. A check listed in LISTED_MISSES (a known limit, with its reason) that
misses is printed as a listed miss and not counted as a failure. Results go to $LOGIC_OUT/$LOGIC_RESULTS for
tb/run.py to print.
"""
import json
import os
import sys
import time
import traceback
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cocotb  # noqa: E402
import numpy as np  # noqa: E402
from cocotb.triggers import First, Timer  # noqa: E402

from logic_bench import (A_CTLE, A_CTRL, A_DLEV, A_ID, A_PI, A_PI_WIN, A_PRBS, A_STATUS,  # noqa: E402
                         A_THR_E, A_THR_O, A_TRAIN, A_TRIM, A_UNMAPPED, A_VGA, BENCH_PIPE_WORDS, CODES_MASK,
                         CTRL_DLEV_EN, CTRL_PRBS_CLEAR, CTRL_PRBS_EN, CTRL_RUN, CTRL_THR_OVR, CTRL_TRAIN, F_CAL,
                         F_CTLE, F_DLEV, F_PI_GRAY, F_STATE, F_STATUS, F_THR_E, F_THR_O, F_TRIM, F_VGA, F_WORD,
                         S_ACQUIRE, S_AGC, S_CAL, S_FAIL, S_MISSION, S_SCAN, ST_BAD_WRITE, ST_BUSY, ST_DONE,
                         ST_FAIL, ST_FROZEN, ST_LOCK, ST_NOPAIR, ST_PRBS_ERR, ST_WR_REFUSED, STATE_NAMES,
                         TRAINING_STATES, LaneLoop, StuckAfterCal, bench_lane, circular_mean, field_of,
                         gray_to_bin, unpack, vga_step_lane, weak_lane, wrap, wrapped_spread)
from model.lane import UI_S, Codes, ModelLane  # noqa: E402
from model.offset_cal import sar_trim_code  # noqa: E402
from model.train import TrainParams, settled_lock_s  # noqa: E402

OUT = Path(os.environ.get("LOGIC_OUT", ROOT / "build" / "logic"))
MODEL = os.environ.get("LOGIC_MODEL", "synthetic")
W_VGA = int(os.environ.get("LOGIC_W_VGA", "2048"))
CAL_DECISIONS = int(os.environ.get("LOGIC_CAL_DECISIONS", "256"))
BUILD = os.environ.get("LOGIC_BUILD", "main")
RESULTS = os.environ.get("LOGIC_RESULTS", "results.json")
TIMEOUTS = TrainParams(w_vga=W_VGA)             # rx_train's time-outs (the training contract page, "Time-outs")

ID_VALUE = 0x5278
THR_ZERO_CODE = 32                 # the training contract page, "Conventions"
DLEV_RAIL_CODE = 61
CAL_TIMEOUT_WORDS, ACQ_TIMEOUT_WORDS = TIMEOUTS.cal_timeout_words, TIMEOUTS.acq_timeout_words
SCAN_TIMEOUT_WORDS, MISSION_TIMEOUT_WORDS = TIMEOUTS.scan_timeout_words, TIMEOUTS.mission_agc_timeout_words
TRAIN_MAX_WORDS = (CAL_TIMEOUT_WORDS + ACQ_TIMEOUT_WORDS + SCAN_TIMEOUT_WORDS + MISSION_TIMEOUT_WORDS
                   + 1024)           # more than every time-out of a training together
MISSION_WORDS = 4096               # error-free words after training
DR3_WORDS = 1000                   # locked PI code's peak-to-peak over these
WAKE_IDLE_NS = 10000               # 10 us: 1250 words
WAKE_CHECK_WORDS = 2048
WAKE_STEPS_UI = (0.0, 0.25, -0.25)
SEED_MAIN, SEED_LIGHT, SEED_NOSIGNAL, SEED_CALFAIL, SEED_LOCK = 1, 2, 3, 4, 5
SEED_WEAK, SEED_DEAD, SEED_AGC_TOUT, SEED_MIS_TOUT, SEED_CAL_TOUT, SEED_RESET = 6, 7, 8, 9, 10, 11
WEAK_DB = 8.0                      # the weak front end: the model's VGA gains 8 dB lower
VGA_STEP_LESS_DB, VGA_STEP_ABOUT = 1.4, 4   # a VGA with 0.45 dB a code (the AGC's table assumes 1.85)
RESET_OFFSETS_NS = (0.0, 1.0, 2.0, 3.0, 5.0, 6.0, 7.0)   # after a clk125 rise (clk250 rises at 0 and 4 ns,
                                                          # falls at 2 and 6); the main training releases at 4
DEAD_PRBS_AT = (256, 512)          # words after calibration at which the dead lane's PRBS7 count is read

# A check that misses for a known limit, with its reason: printed as a listed miss, not counted as a failure.
LISTED_MISSES = {}
CALFAIL_OFFSETS_MV = (12.0, -7.0, None, -15.0)   # ee: CALFAIL_BEYOND x the trim's half range at the lane's trim step
CALFAIL_BEYOND = 1.4   # 120 mV was beyond +-86 mV at 2.7 mV a code, within +-178 mV at the PMOS-input slicer's 5.55
LOCK_TARGETS = (0, 32)


def load_lane():
    if MODEL == "synthetic":
        return ModelLane.synthetic()
    return ModelLane.load(MODEL)


def rtl_lane():
    """The lane for the RTL's loop (logic_bench.bench_lane: the bench's own two words taken off)."""
    return bench_lane(load_lane())


def bits_of_words(words):
    """16-bit words (bit 0 the earliest) as one bit stream."""
    w = np.asarray(words, dtype=np.uint16)
    return np.unpackbits(w.view(np.uint8), bitorder="little")


def prbs7_error_positions(bits):
    """Indices n >= 7 where b[n] != b[n-6] ^ b[n-7] (model/prbs.py's self-synchronising check)."""
    b = np.asarray(bits, dtype=np.uint8)
    if b.size <= 7:
        return np.zeros(0, dtype=int)
    return 7 + np.flatnonzero((b[1:-6] ^ b[:-7]) != b[7:])


class Book:
    """Checks, info lines and figures of the run."""

    def __init__(self):
        self.checks, self.infos, self.figures, self.data = [], [], {}, {}
        self.case = "-"

    def check(self, name, ok, detail=""):
        ok = bool(ok)
        listed = None if ok else LISTED_MISSES.get((self.case, name))
        self.checks.append(dict(case=self.case, name=name, ok=ok, detail=str(detail), listed=listed))
        cocotb.log.info(f"[{self.case}] {'ok  ' if ok else 'LISTED MISS' if listed else 'MISS'} {name}: {detail}")
        return ok

    def info(self, text):
        self.infos.append(f"{self.case}: {text}")
        cocotb.log.info(f"[{self.case}] {text}")

    def dump(self):
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / RESULTS).write_text(json.dumps(dict(
            checks=self.checks, infos=self.infos, figures=self.figures, data=self.data), indent=1))


class Bench:
    def __init__(self, dut, book):
        self.dut, self.book = dut, book
        self.lane = rtl_lane()
        self.lane.configure(seed=SEED_MAIN)
        self.far_phase = 0.0
        self.loop = LaneLoop(dut, self.lane)
        self.trained = None          # codes of the first training (dict)
        self.p0_acquire = None       # circular mean PI code of ACQUIRE's last window in the first training
        self.lock_ref_s = None       # the settled lock instant at ACQUIRE's codes, far phase 0 (lock_at places by it)

    # ------------------------------------------------------------------------------------ helpers
    async def until_trained(self, limit=TRAIN_MAX_WORDS):
        """Run until the status shows done or fail; returns (words, raw probe)."""
        def done(p):
            return field_of(p, F_STATUS) & (ST_DONE | ST_FAIL)
        n = await self.loop.run(limit, until=done)
        if not done(self.loop.p):
            raise RuntimeError(f"training neither done nor failed within {limit} words")
        return n, self.loop.p

    def codes_text(self, c):
        return (f"CTLE {c['ctle']} VGA {c['vga']} PI {c['pi']} dLev {c['dlev_code']} "
                f"({self.lane.thr_mv(c['dlev_code']):.0f} mV) thr {c['thr_e']}/{c['thr_o']} trims {c['trim']}")

    async def clear_sticky(self):
        await self.loop.write(A_STATUS, ST_BAD_WRITE | ST_WR_REFUSED)

    # ------------------------------------------------------------------------------------ cases
    async def traced_training(self, lane, seed, configure=None, limit=TRAIN_MAX_WORDS):
        """A training from reset on `lane` (the RTL's lane object, now the loop's), configured with `seed` (and
        `configure`'s other arguments) in the word that reaches rx_train's first edge out of reset, as the
        model's training starts; returns (words, raw probe, trace, the trace's word for the model's word 0)."""
        trace = {k: [] for k in ("state", "ctle", "vga", "pi", "dlev")}
        held = {"limit": limit}

        def rec(p):
            if len(trace["state"]) >= held["limit"]:
                return
            trace["state"].append(field_of(p, F_STATE))
            trace["ctle"].append(field_of(p, F_CTLE))
            trace["vga"].append(field_of(p, F_VGA))
            trace["pi"].append(gray_to_bin(field_of(p, F_PI_GRAY)))
            trace["dlev"].append(field_of(p, F_DLEV))
        self.loop.lane = lane
        self.loop.recorders.append(rec)
        align = {}

        def start_lane():
            lane.configure(seed=seed, **(configure or {}))
            align["k0"] = len(trace["state"])            # this call is the model training's word 0
        try:
            await self.loop.reset(start_lane=start_lane)
            words, p = await self.until_trained(limit)
        finally:
            self.loop.recorders.remove(rec)
        self._last_rec, self._last_held = rec, held      # to go on recording after the training
        return words, p, trace, align["k0"]

    def compare_with_model(self, model_lane, seed, trace, k0, done_at, configure=None, what="training"):
        """DR10, word by word: model/train.py's training on the same lane words against the RTL's state and
        codes from reset to done (or fail). Returns the model's result."""
        from model.train import TrainParams, train
        b = self.book
        model_lane.configure(seed=seed, **(configure or {}))
        t0 = time.process_time()
        res = train(model_lane, TrainParams(w_vga=W_VGA, cal_decisions=CAL_DECISIONS))
        b.info(f"model {what}: {res.words} words ({res.state_words}), status {res.status}, codes {res.codes}, "
               f"dLev {res.dlev_code}, PI mean {res.pi_mean}; VGA steps {res.vga_steps}; cpu "
               f"{time.process_time() - t0:.1f} s")
        # the RTL's codes run BENCH_PIPE_WORDS calls behind the lane's word count (its lane object has that
        # much less latency), so the model's word k is the RTL's call k0 + BENCH_PIPE_WORDS + k
        fields = ("state", "ctle", "vga", "pi", "dlev")
        rtl_tr = np.array([trace[f] for f in fields])
        mod_tr = np.array([res.trace[f] for f in fields])
        start = k0 + BENCH_PIPE_WORDS
        n = min(rtl_tr.shape[1] - start, mod_tr.shape[1], done_at - start)
        diff = np.flatnonzero((rtl_tr[:, start:start + n] != mod_tr[:, :n]).any(axis=0))
        where = ""
        if diff.size:
            k = int(diff[0])
            where = (f"; first at word {k}: RTL "
                     + ", ".join(f"{f} {rtl_tr[i, start + k]}" for i, f in enumerate(fields))
                     + "; model " + ", ".join(f"{f} {mod_tr[i, k]}" for i, f in enumerate(fields)))
        b.check(f"DR10: word by word the RTL takes the model's state and codes (same lane words, {what} to its end)",
                diff.size == 0 and n > 0, f"{diff.size} of {n} words differ{where}")
        return res

    async def training_from_reset(self):
        """Training from reset on the main lane; the training trace for the plot."""
        t0 = time.process_time()
        words, p, trace, k0 = await self.traced_training(self.lane, SEED_MAIN)
        self.trace, self.trace_align = trace, k0
        self._trace_rec = self._last_rec
        st = field_of(p, F_STATUS)
        b = self.book
        b.check("training ends done, not fail", (st & ST_DONE) and not (st & ST_FAIL), f"status 0x{st:04x}")
        train_reg = await self.loop.read(A_TRAIN)
        b.check("no time-out", (train_reg >> 3) & 0xF == 0, f"TRAIN 0x{train_reg:04x}")
        b.check("no slicer flagged by calibration", (st >> 8) & 0xF == 0, f"cal_fail 0x{(st >> 8) & 0xF:x}")
        states = np.asarray(trace["state"])
        counts = {STATE_NAMES[s]: int(np.sum(states == s)) for s in np.unique(states)}
        b.info(f"training {words} words from reset ({counts}); cpu {time.process_time() - t0:.1f} s")
        self.trace_done_at = len(trace["state"])
        # the trace goes on through the mission words (for the plot)
        self._last_held["limit"] = self.trace_done_at + MISSION_WORDS + 64
        self.loop.recorders.append(self._trace_rec)
        acq = np.flatnonzero(states == S_ACQUIRE)
        if acq.size >= 256:
            self.p0_acquire = circular_mean(np.asarray(trace["pi"])[acq[-256:]])
            # LR2's cases place the far end by the lock point at ACQUIRE's codes. ACQUIRE's last window ends its
            # pull-in (from code 0) with the integral still on the pull-in's slope, the dither early against it:
            # the settled point is the model's CDR (rx_cdr's loops, DR10) at ACQUIRE's last codes, from its lock
            last = int(acq[-1])
            codes = Codes(ctle=trace["ctle"][last], vga=trace["vga"][last], pi=round(self.p0_acquire) % 64,
                          trim=tuple(field_of(p, f) for f in F_TRIM))
            self.lock_ref_s, k_ref = settled_lock_s(load_lane(), codes, trace["dlev"][last], seed=SEED_MAIN,
                                                    far_phase_ui=0.0)
            b.info(f"ACQUIRE's last window: PI mean {self.p0_acquire:.2f}; settled at its codes (CTLE "
                   f"{codes.ctle}, VGA {codes.vga}, dLev {trace['dlev'][last]} from), model's CDR: PI mean "
                   f"{k_ref:.2f}, ck at {self.lock_ref_s * 1e12:.1f} ps")
        self.train_words = words

    async def mission(self):
        """4096 error-free words (the RTL's checker and the bench's), DR3 peak-to-peak, DR2 dLev window."""
        b = self.book
        await self.loop.write(A_CTRL, CTRL_RUN | CTRL_PRBS_CLEAR)
        words, pis = [], []

        def rec(p):
            words.append(field_of(p, F_WORD))
            pis.append(gray_to_bin(field_of(p, F_PI_GRAY)))
        self.loop.recorders.append(rec)
        try:
            await self.loop.run(MISSION_WORDS)
        finally:
            self.loop.recorders.remove(rec)
            if self._trace_rec in self.loop.recorders:
                self.loop.recorders.remove(self._trace_rec)
        count = await self.loop.read(A_PRBS)
        b.check("PRBS7 checker counts no error over 4096 mission words", count == 0, f"PRBS count {count}")
        errs = prbs7_error_positions(bits_of_words(words[2:]))
        b.check("the word port carries error-free PRBS7 over 4096 words (bench check)", errs.size == 0,
                f"{errs.size} errored bits")
        pp = wrapped_spread(pis[-DR3_WORDS:])
        b.check("DR3: locked PI code peak-to-peak over 1000 words <= 2", pp <= 2, f"{pp} codes")
        b.info(f"pi_pp_1000 = {pp} codes")
        self.mission_pi_pp = pp
        c = await self.loop.read_codes()
        self.trained = c
        b.info("trained codes: " + self.codes_text(c))
        dlev_mv = self.lane.thr_mv(c["dlev_code"])
        b.check("DR2: final dLev between 100 and 200 mV", 100 <= dlev_mv <= 200, f"{dlev_mv:.1f} mV")
        b.check("DR2: chosen pair not railed (dLev code < 61)", c["dlev_code"] < DLEV_RAIL_CODE,
                f"code {c['dlev_code']}")
        b.figures["final_dlev_mv"] = round(dlev_mv, 2)
        b.data["trained"] = c

    async def model_training(self):
        """DR10: the model's own training (model/train.py) on the same lane, same seed: word by word the same
        states and codes, and the final codes within one code of the RTL's."""
        b = self.book
        if self.trained is None:
            raise RuntimeError("no trained codes from the RTL to compare with")
        res = self.compare_with_model(load_lane(), SEED_MAIN, self.trace, self.trace_align, self.trace_done_at)
        r = self.trained
        pairs = [("CTLE", r["ctle"], res.codes.ctle), ("VGA", r["vga"], res.codes.vga),
                 ("dLev", r["dlev_code"], res.dlev_code), ("thr_e", r["thr_e"], res.codes.thr_e),
                 ("thr_o", r["thr_o"], res.codes.thr_o)]
        pairs += [(f"trim {s}", r["trim"][i], res.codes.trim[i]) for i, s in enumerate(("de", "do", "ee", "eo"))]
        for name, rtl, mod in pairs:
            b.check(f"DR10: {name} within one code of the model's", abs(int(rtl) - int(mod)) <= 1,
                    f"RTL {rtl}, model {mod}")
        d = wrap(r["pi"] - int(res.pi_mean))
        b.check("DR10: PI mean within one code of the model's", abs(d) <= 1, f"RTL {r['pi']}, model {res.pi_mean}")
        b.check("DR10: the model's training ends done", res.status["done"] and not res.status["fail"],
                str(res.status))
        b.info(f"training words: RTL {self.train_words}, model {res.words}")

    async def registers(self):
        """The register map: ID, unmapped and out-of-range writes, every code read and written, the PI ramp,
        the threshold override."""
        b, L = self.book, self.loop
        b.check("ID register", await L.read(A_ID) == ID_VALUE, "")
        fixed = lambda p: (field_of(p, F_CTLE), field_of(p, F_VGA), tuple(field_of(p, f) for f in F_TRIM))  # noqa
        ctrl0 = await L.read(A_CTRL)
        before = fixed(L.p)
        await L.write(A_UNMAPPED, 0xFFFF)
        await L.run(2)
        st = await L.read(A_STATUS)
        b.check("a write to an unmapped address sets bad_write", st & ST_BAD_WRITE, f"STATUS 0x{st:04x}")
        b.check("... and changes no code", fixed(L.p) == before, f"{before} -> {fixed(L.p)}")
        b.check("... nor CTRL", await L.read(A_CTRL) == ctrl0, "")
        await self.clear_sticky()
        st = await L.read(A_STATUS)
        b.check("bad_write clears by writing 1 to it", not st & ST_BAD_WRITE, f"STATUS 0x{st:04x}")
        ctle0 = field_of(L.p, F_CTLE)
        await L.write(A_CTLE, 9)
        await L.run(2)
        st = await L.read(A_STATUS)
        b.check("a CTLE write of 9 (wider than 3 bits) is refused and flagged",
                (st & ST_BAD_WRITE) and field_of(L.p, F_CTLE) == ctle0, f"STATUS 0x{st:04x}")
        await self.clear_sticky()
        # every code reads back what the lane gets, and takes a write
        p = L.p
        live = {A_CTLE: field_of(p, F_CTLE), A_VGA: field_of(p, F_VGA)}
        live.update({a: field_of(p, f) for a, f in zip(A_TRIM, F_TRIM)})
        for addr, val in live.items():
            got = await L.read(addr)
            b.check(f"register 0x{addr:02x} reads the live code", got == val, f"{got} vs {val}")
            new = val - 1 if val > 0 else val + 1
            await L.write(addr, new)
            got = await L.read(addr)
            b.check(f"register 0x{addr:02x} takes a write", got == new, f"wrote {new}, read {got}")
            await L.write(addr, val)
            got = await L.read(addr)
            b.check(f"register 0x{addr:02x} restored", got == val, f"{got}")
        dlev = await L.read(A_DLEV)
        await L.write(A_DLEV, dlev + 3)
        got = await L.read(A_DLEV)
        b.check("DLEV takes a write (the loop then moves it at 1/8 code a word)", abs(got - (dlev + 3)) <= 1,
                f"wrote {dlev + 3}, read {got}")
        # threshold override
        await L.write(A_THR_E, 40)
        p = await L.step()
        dl = field_of(p, F_DLEV)
        b.check("THR_E write drives the even threshold, the odd one stays at dLev",
                field_of(p, F_THR_E) == 40 and abs(field_of(p, F_THR_O) - dl) <= 1,
                f"thr {field_of(p, F_THR_E)}/{field_of(p, F_THR_O)}, dLev {dl}")
        await L.write(A_THR_O, 41)
        p = await L.step()
        b.check("THR_O write drives the odd threshold", field_of(p, F_THR_O) == 41 and field_of(p, F_THR_E) == 40,
                f"thr {field_of(p, F_THR_E)}/{field_of(p, F_THR_O)}")
        ctrl = await L.read(A_CTRL)
        b.check("a threshold write sets CTRL.thr_ovr", ctrl & CTRL_THR_OVR, f"CTRL 0x{ctrl:04x}")
        await L.write(A_CTRL, CTRL_RUN)
        p = await L.step()
        b.check("clearing thr_ovr gives the thresholds back to dLev",
                field_of(p, F_THR_E) == field_of(p, F_DLEV) == field_of(p, F_THR_O),
                f"thr {field_of(p, F_THR_E)}/{field_of(p, F_THR_O)}, dLev {field_of(p, F_DLEV)}")
        # PI: a jump is ramped a code a word (phase loop off, so the code holds where the ramp ends)
        await L.write(A_CTRL, CTRL_DLEV_EN | CTRL_PRBS_EN)
        k0 = gray_to_bin(field_of(L.p, F_PI_GRAY))
        for target in ((k0 + 12) % 64, (k0 - 20) % 64, k0):
            seq = []
            rec = lambda p: seq.append(gray_to_bin(field_of(p, F_PI_GRAY)))  # noqa: E731
            L.recorders.append(rec)
            await L.write(A_PI, target)
            await L.run(40)
            L.recorders.remove(rec)
            steps = [abs(wrap(b2 - a)) for a, b2 in zip(seq, seq[1:])]
            b.check(f"PI write {seq[0]} -> {target}: a code a word at most, and arrives",
                    max(steps) <= 1 and seq[-1] == target and (target == seq[0] or max(steps) == 1),
                    f"largest step {max(steps)}, ends at {seq[-1]}")
        await L.write(A_CTRL, CTRL_RUN)
        await L.run(768)                                # the phase loop pulls back in
        st = await L.read(A_STATUS)
        b.check("no write refused or flagged in the register case", not st & (ST_BAD_WRITE | ST_WR_REFUSED),
                f"STATUS 0x{st:04x}")

    async def wake(self, step_ui):
        """Idle 10 us with the clocks stopped, the far end's phase moved by step_ui meanwhile; then 2048 words:
        words from wake to the last errored word (bench's PRBS7 check of the word port), training states
        entered, and no code moved while idle."""
        b, L = self.book, self.loop
        await L.run(256)
        self.far_phase += step_ui
        frozen = []
        rec = lambda p: frozen.append(p) if field_of(p, F_STATUS) & ST_FROZEN else None  # noqa: E731
        L.recorders.append(rec)
        entry_words, stop_probe, held_probe, stopped_ns = await L.idle_for(
            WAKE_IDLE_NS, far_phase_ui=self.far_phase)
        L.recorders.remove(rec)
        b.info(f"idle: clocks stopped {entry_words} words after idle rose, for {stopped_ns:.0f} ns")
        first_frozen = frozen[0] if frozen else stop_probe.codes_key
        b.check("no code moves from the freeze to the wake",
                (first_frozen & CODES_MASK) == stop_probe.codes_key == held_probe.codes_key,
                f"{unpack(first_frozen & CODES_MASK)} / {held_probe}")
        words, states = [], []

        def rec2(p):
            words.append(field_of(p, F_WORD))
            states.append(field_of(p, F_STATE))
        L.recorders.append(rec2)
        try:
            await L.run(WAKE_CHECK_WORDS)
        finally:
            L.recorders.remove(rec2)
        errs = prbs7_error_positions(bits_of_words(words))
        last = int(errs.max() // 16 + 1) if errs.size else 0
        entered = sum(1 for a, s in zip([states[0]] + states, states) if s != a and s in TRAINING_STATES)
        entered += int(states[0] in TRAINING_STATES)
        b.info(f"wake at {step_ui:+.2f} UI: words to the last errored word {last}, training states entered "
               f"{entered}, errored bits {errs.size}")
        b.check(f"wake {step_ui:+.2f} UI: error-free within 256 words", last <= 256, f"{last} words")
        b.check(f"wake {step_ui:+.2f} UI: no training state entered", entered == 0, f"{entered}")
        self.wake_words = max(getattr(self, "wake_words", 0), last)
        self.wake_retrains = getattr(self, "wake_retrains", 0) + entered
        b.figures["wake_words"] = self.wake_words
        b.figures["wake_retrains"] = self.wake_retrains

    async def idle_writes(self):
        """DR9: a write that arrives once the logic sees idle is held, no code moves while idle, the write
        lands after wake; a second write in the same idle is refused whole; a write after wake lands."""
        b, L = self.book, self.loop
        await self.clear_sticky()
        ctle0 = field_of(L.p, F_CTLE)
        new = ctle0 + 1 if ctle0 < 7 else ctle0 - 1
        # idle rises; the synchroniser shows it two words later, when writes start to be held; the freeze
        # follows a word later and ck_run a word after that, which stops the clocks
        self.dut.idle.value = 1
        await L.run(2)
        self.dut.reg_addr.value = A_CTLE
        self.dut.reg_wdata.value = new
        self.dut.reg_we.value = 1                  # taken at the edge where the freeze sets: held
        p = await L.step()
        b.check("DR9: the logic freezes three words after idle rises", field_of(p, F_STATUS) & ST_FROZEN,
                f"STATUS 0x{field_of(p, F_STATUS):04x}")
        self.dut.reg_wdata.value = ctle0           # a second write in the same idle, at the last edge
        res = await First(L.fall, Timer(48, "ns"))
        if res is L.fall:
            L._after_edge()
            raise RuntimeError("the clocks still ran a word after the freeze")
        self.dut.reg_we.value = 0
        stopped = unpack(self.dut.probe.value.to_unsigned())
        await Timer(WAKE_IDLE_NS, "ns")
        held = unpack(self.dut.probe.value.to_unsigned())
        b.check("DR9: CTLE unchanged while idle (the write is held)", stopped.ctle == held.ctle == ctle0,
                f"{ctle0} -> {stopped.ctle} -> {held.ctle}")
        self.dut.idle.value = 0
        seen = []
        rec = lambda p: seen.append(field_of(p, F_CTLE))  # noqa: E731
        L.recorders.append(rec)
        await L.run(8)
        L.recorders.remove(rec)
        b.check("DR9: the held write lands after wake", seen[-1] == new, f"CTLE after wake {seen}")
        st = await L.read(A_STATUS)
        b.check("DR9: a second write in the same idle is refused and flagged", st & ST_WR_REFUSED,
                f"STATUS 0x{st:04x}")
        await L.write(A_CTLE, ctle0)
        got = await L.read(A_CTLE)
        b.check("DR9: a write after wake lands", got == ctle0, f"CTLE {got}")
        await self.clear_sticky()
        await L.run(512)

    async def second_training_light(self):
        """R2-2 and DR2: a second training through CTRL.train, on the lighter channel: the thresholds sit at
        the 0 V code through CAL, a write during training is refused whole, the AGC picks a lower VGA code
        than on the main channel, dLev ends between 100 and 200 mV."""
        b, L = self.book, self.loop
        if self.trained is None:
            raise RuntimeError("no first training to compare with")
        self.lane.configure(seed=SEED_LIGHT, light_channel=True)
        cal_thr = []
        acq_seen = []

        def rec(p):
            s = field_of(p, F_STATE)
            if field_of(p, F_CAL):
                cal_thr.append((field_of(p, F_THR_E), field_of(p, F_THR_O)))
            if s == S_ACQUIRE:
                acq_seen.append(p)
        L.recorders.append(rec)
        try:
            await L.write(A_CTRL, CTRL_RUN | CTRL_TRAIN)
            await L.run(CAL_TIMEOUT_WORDS + 64, until=lambda p: field_of(p, F_STATE) == S_ACQUIRE)
            b.check("R2-2: second training's calibration ran", len(cal_thr) > 0, f"{len(cal_thr)} words with cal")
            bad = [t for t in cal_thr if t != (THR_ZERO_CODE, THR_ZERO_CODE)]
            b.check("R2-2: both thresholds at the 0 V code while cal is high", cal_thr and not bad,
                    f"{len(bad)} of {len(cal_thr)} cal words elsewhere; first {cal_thr[:1]}")
            # a write during training: refused whole
            ctle_now = field_of(L.p, F_CTLE)
            await L.write(A_CTLE, 6 if ctle_now != 6 else 5)
            await L.run(3)
            st = await L.read(A_STATUS)
            b.check("a write during training is refused and flagged", (st & ST_WR_REFUSED) and (st & ST_BUSY),
                    f"STATUS 0x{st:04x}")
            b.check("... and changes nothing", field_of(L.p, F_CTLE) == ctle_now,
                    f"CTLE {ctle_now} -> {field_of(L.p, F_CTLE)}")
            await self.clear_sticky()
            words, p = await self.until_trained()
        finally:
            L.recorders.remove(rec)
        st = field_of(p, F_STATUS)
        b.check("second training (lighter channel) ends done", (st & ST_DONE) and not (st & ST_FAIL),
                f"status 0x{st:04x}, {words} words")
        await L.run(512)
        c = await L.read_codes()
        b.info("lighter channel's codes: " + self.codes_text(c))
        b.check("DR2: the lighter channel picks a lower VGA code", c["vga"] < self.trained["vga"],
                f"VGA {c['vga']} against {self.trained['vga']}")
        dlev_mv = self.lane.thr_mv(c["dlev_code"])
        b.check("DR2: lighter channel's dLev between 100 and 200 mV", 100 <= dlev_mv <= 200, f"{dlev_mv:.1f} mV")
        d = [abs(a - t) for a, t in zip(c["trim"], self.trained["trim"])]
        b.check("second calibration finds the first one's trims within one code", max(d) <= 1,
                f"{c['trim']} against {self.trained['trim']}")

    async def until_fail(self, limit, after=64, on_word=None):
        """Run until the state is FAIL, then `after` words more; returns every word's raw probe."""
        L = self.loop
        probes = []

        def rec(p):
            probes.append(p)
            if on_word is not None:
                on_word(p)
        L.recorders.append(rec)
        try:
            await L.run(limit, until=lambda p: field_of(p, F_STATE) == S_FAIL)
            if field_of(L.p, F_STATE) != S_FAIL:
                raise RuntimeError(f"no FAIL within {limit} words (state {STATE_NAMES.get(field_of(L.p, F_STATE))})")
            await L.run(after)
        finally:
            L.recorders.remove(rec)
        return probes

    async def check_timeout(self, tag, probes, flag, states, limit_words):
        """A time-out's FAIL: fail set (not done), TRAIN's time-out flag `flag` alone, the state(s) `states`
        lasted limit_words words, cal low, and the codes kept from the time-out on: no code moves in FAIL, and
        the codes there are those of the time-out's word (the loops' last update: PI and dLev within a code;
        the thresholds return from the 0 V code or the scan's code to dLev)."""
        b, L = self.book, self.loop
        st = field_of(L.p, F_STATUS)
        train_reg = await L.read(A_TRAIN)
        seq = [field_of(p, F_STATE) for p in probes]
        i_fail = seq.index(S_FAIL)
        words = sum(1 for x in seq[:i_fail] if x in states)
        b.check(f"{tag}: fail set, not done", st & ST_FAIL and not st & ST_DONE, f"STATUS 0x{st:04x}")
        b.check(f"{tag}: its time-out flag alone", (train_reg >> 3) & 0xF == flag, f"TRAIN 0x{train_reg:04x}")
        b.check(f"{tag}: the state lasted its {limit_words}-word time-out", abs(words - limit_words) <= 2,
                f"{words} words in {'/'.join(STATE_NAMES[x] for x in states)}")
        after = {p & CODES_MASK for p in probes[i_fail:]}
        b.check(f"{tag}: no code moves in FAIL", len(after) == 1,
                f"{len(after)} code sets in {len(probes) - i_fail} FAIL words")
        last, kept = unpack(probes[i_fail - 1]), unpack(probes[i_fail])
        same = (kept.trim == last.trim and (kept.ctle, kept.vga) == (last.ctle, last.vga)
                and abs(wrap(kept.pi - last.pi)) <= 1 and abs(kept.dlev - last.dlev) <= 1
                and not kept.cal and kept.thr_e == kept.thr_o == kept.dlev)
        b.check(f"{tag}: the codes kept are those of the time-out, cal low, thresholds at dLev", same,
                f"time-out word {last}; kept {kept}")
        return i_fail, last, kept

    async def no_signal(self):
        """LR7 and BR9: nothing at the pads: ACQUIRE steps the VGA up a code after each window under the
        no-signal floor up to the top code, and ends at its time-out with fail set and the codes kept."""
        b, L = self.book, self.loop
        self.lane.configure(seed=SEED_NOSIGNAL, signal=False)
        await L.reset()
        probes = await self.until_fail(CAL_TIMEOUT_WORDS + ACQ_TIMEOUT_WORDS + 512)
        i_fail, _, kept = await self.check_timeout("LR7", probes, 0b0010, (S_ACQUIRE,), ACQ_TIMEOUT_WORDS)
        acq = [unpack(p) for p in probes[:i_fail] if field_of(p, F_STATE) == S_ACQUIRE]
        steps = [(a.vga, c.vga) for a, c in zip(acq, acq[1:]) if c.vga != a.vga]
        b.check("BR9: ACQUIRE stepped the VGA a code at a time up to the top code (no signal declared only there)",
                steps == [(v, v + 1) for v in range(7)] and kept.vga == 7, f"steps {steps}, kept VGA {kept.vga}")
        b.info(f"no signal: FAIL after {i_fail} words; codes {kept}")

    async def weak_front_end(self):
        """BR9: the model's VGA gains 8 dB lower: ACQUIRE finds dLev under its no-signal floor, steps the VGA
        up, and the training ends done; word by word the model's training on the same lane (DR10)."""
        b, L = self.book, self.loop
        lane = bench_lane(weak_lane(load_lane(), WEAK_DB))
        words, p, trace, k0 = await self.traced_training(lane, SEED_WEAK)
        st = field_of(p, F_STATUS)
        b.check("weak front end: training ends done", (st & ST_DONE) and not (st & ST_FAIL),
                f"status 0x{st:04x}, {words} words")
        states, vga = np.asarray(trace["state"]), np.asarray(trace["vga"])
        acq = np.flatnonzero(states == S_ACQUIRE)
        acq_vga = vga[acq] if acq.size else np.zeros(1, int)
        b.check("weak front end: ACQUIRE stepped the VGA up", acq_vga.max() > acq_vga[0],
                f"VGA in ACQUIRE {acq_vga[0]} to {acq_vga.max()} over {acq.size} words")
        c = await L.read_codes()
        b.info(f"weak front end's codes: {self.codes_text(c)}; {words} words; VGA steps in ACQUIRE "
               f"{int(acq_vga.max() - acq_vga[0])}")
        self.compare_with_model(weak_lane(load_lane(), WEAK_DB), SEED_WEAK, trace, k0, len(trace["state"]),
                                what="weak front end's training")

    async def dead_lane(self):
        """BR8: every data and error bit 0 once calibration has run: no lock (no phase-detector vote, no data-1
        sample), ACQUIRE's time-out, FAIL with its flag and the codes kept; the PRBS7 checker counts the
        all-zero words as errors, its count rising."""
        b, L = self.book, self.loop
        lane = StuckAfterCal(self.lane)
        self.lane.configure(seed=SEED_DEAD)
        L.lane = lane
        await L.reset()
        await L.run(CAL_TIMEOUT_WORDS + 64, until=lambda p: lane.stuck)
        if not lane.stuck:
            raise RuntimeError("calibration did not end")
        w0 = L.words
        counts = []
        for at in DEAD_PRBS_AT:
            await L.run(max(0, at - (L.words - w0)))
            counts.append((L.words - w0, await L.read(A_PRBS)))
        probes = await self.until_fail(ACQ_TIMEOUT_WORDS + SCAN_TIMEOUT_WORDS + MISSION_TIMEOUT_WORDS)
        st = field_of(L.p, F_STATUS)
        train_reg = await L.read(A_TRAIN)
        b.check("BR8: dead lane ends in FAIL, not done", st & ST_FAIL and not st & ST_DONE, f"STATUS 0x{st:04x}")
        b.check("BR8: with ACQUIRE's time-out flag (no window locks without phase-detector votes)",
                (train_reg >> 3) & 0xF == 0b0010, f"TRAIN 0x{train_reg:04x}, nopair {bool(st & ST_NOPAIR)}")
        i_fail = [field_of(p, F_STATE) for p in probes].index(S_FAIL)
        b.check("BR8: no code moves in FAIL", len({p & CODES_MASK for p in probes[i_fail:]}) == 1,
                f"{len(probes) - i_fail} FAIL words")
        counts.append((L.words - w0, await L.read(A_PRBS)))
        rising = counts[0][1] > 0 and all(c1 > c0 or c0 == 0xFFFF for (_, c0), (_, c1) in zip(counts, counts[1:]))
        b.check("BR8: the PRBS7 count rises on the all-zero words (16 a word, saturating)", rising,
                "; ".join(f"{c} after {w} words" for w, c in counts))
        b.check("BR8: STATUS shows the PRBS7 error", st & ST_PRBS_ERR, f"STATUS 0x{st:04x}")
        b.info(f"dead lane: FAIL about {DEAD_PRBS_AT[-1] + 1 + i_fail} words after calibration; "
               f"TRAIN 0x{train_reg:04x}")

    async def agc_timeout(self):
        """The AGC and SCAN time-out: a VGA whose gain a code is 0.45 dB (the AGC's table assumes 1.85 dB), so
        that each CTLE code needs several steps; the training runs out of words in AGC or SCAN."""
        b, L = self.book, self.loop
        L.lane = bench_lane(vga_step_lane(load_lane(), VGA_STEP_LESS_DB, VGA_STEP_ABOUT))
        L.lane.configure(seed=SEED_AGC_TOUT)
        steps = []
        await L.reset()
        probes = await self.until_fail(TRAIN_MAX_WORDS)
        vga = [field_of(p, F_VGA) for p in probes]
        steps = sum(1 for a, c in zip(vga, vga[1:]) if a != c)
        await self.check_timeout("AGC and SCAN time-out", probes, 0b0100, (S_AGC, S_SCAN), SCAN_TIMEOUT_WORDS)
        b.info(f"AGC and SCAN time-out: {steps} VGA code changes before FAIL")

    async def mission_timeout(self):
        """MISSION's final AGC time-out: the signal lost as MISSION starts (the best pair applied); no window
        with a data level follows, and MISSION ends at its time-out."""
        b, L = self.book, self.loop
        self.lane.configure(seed=SEED_MIS_TOUT)
        lost = {}

        def cut(p):
            if not lost and field_of(p, F_STATE) == S_MISSION:
                self.lane._state["signal"] = False          # the far end stops (ModelLane's run state)
                lost["w"] = L.words
        await L.reset()
        L.recorders.append(cut)
        try:
            await L.run(TRAIN_MAX_WORDS, until=lambda p: field_of(p, F_STATE) in (S_MISSION, S_FAIL))
        finally:
            L.recorders.remove(cut)
        if not lost:
            raise RuntimeError("the training did not reach MISSION")
        first = L.p                                          # MISSION's first word
        probes = [first] + await self.until_fail(MISSION_TIMEOUT_WORDS + 512)
        await self.check_timeout("MISSION time-out", probes, 0b1000, (S_MISSION,), MISSION_TIMEOUT_WORDS)

    async def cal_timeout(self):
        """CAL's time-out (this build: CAL_DECISIONS 512, a search of 6 x (8 + 64) words against the time-out
        sized for 256): the search stops with its codes, cal falls, FAIL keeps them."""
        b, L = self.book, self.loop
        self.lane.configure(seed=SEED_CAL_TOUT)
        await L.reset()
        probes = await self.until_fail(CAL_TIMEOUT_WORDS + 512)
        await self.check_timeout("CAL time-out", probes, 0b0001, (S_CAL,), CAL_TIMEOUT_WORDS)

    async def reset_release(self):
        """BR7: rst_n released at offsets of 0 to 7 ns after a clk125 rise (clk250 rises at 0 and 4 ns): each
        release starts a training whose calibration runs its whole search into ACQUIRE and the AGC (the
        synchronisers release every flop of a domain on one edge); the release on the rise itself trains to
        done (the main training releases at 4 ns)."""
        b, L = self.book, self.loop
        ref = self.trained["trim"] if self.trained else None
        for i, off in enumerate(RESET_OFFSETS_NS):
            self.lane.configure(seed=SEED_RESET + i)
            cal_words, first = [], {}

            def rec(p):
                if field_of(p, F_CAL):
                    cal_words.append(L.words)
                if "state" not in first and field_of(p, F_STATE) == S_CAL:
                    first["state"] = L.words
            L.recorders.append(rec)
            try:
                w0 = L.words
                await L.reset_at(off)
                last = off == RESET_OFFSETS_NS[0]
                stop = (lambda p: field_of(p, F_STATUS) & (ST_DONE | ST_FAIL)) if last else \
                    (lambda p: field_of(p, F_STATE) in (S_AGC, S_FAIL))
                await L.run(TRAIN_MAX_WORDS if last else CAL_TIMEOUT_WORDS + ACQ_TIMEOUT_WORDS + 64, until=stop)
            finally:
                L.recorders.remove(rec)
            st = field_of(L.p, F_STATUS)
            trims = [field_of(L.p, f) for f in F_TRIM]
            b.check(f"release at {off:.0f} ns: calibration ran its whole search, no time-out, no flag",
                    len(cal_words) >= 240 and not st & ST_FAIL and (st >> 8) & 0xF == 0,
                    f"cal high {len(cal_words)} words, STATUS 0x{st:04x}")
            if ref is not None:
                b.check(f"release at {off:.0f} ns: trims within one code of the main training's",
                        max(abs(a - c) for a, c in zip(trims, ref)) <= 1, f"{trims} against {ref}")
            if last:
                b.check(f"release at {off:.0f} ns: training ends done", st & ST_DONE and not st & ST_FAIL,
                        f"STATUS 0x{st:04x}")
            else:
                b.check(f"release at {off:.0f} ns: ACQUIRE locked into the AGC", field_of(L.p, F_STATE) == S_AGC,
                        f"state {STATE_NAMES.get(field_of(L.p, F_STATE))}")
            rose = cal_words[0] - w0 - 16 if cal_words else "-"
            b.info(f"release at {off:.0f} ns: cal rose {rose} words after the word of the release; state "
                   f"{STATE_NAMES.get(field_of(L.p, F_STATE))} after {L.words - w0 - 16} words")

    async def cal_beyond_range(self):
        """A slicer offset beyond the trim range: that slicer flagged, the others trimmed (to the code the
        search port gives on the same offsets), CAL within its time-out, training going on to ACQUIRE."""
        b, L = self.book, self.loop
        beyond = CALFAIL_BEYOND * 32 * self.lane.trim_step_mv
        offsets = tuple(beyond if o is None else o for o in CALFAIL_OFFSETS_MV)
        self.lane.configure(seed=SEED_CALFAIL, slicer_offset_mv=offsets)
        states = []
        L.recorders.append(lambda p: states.append(field_of(p, F_STATE)))
        try:
            await L.reset()
            await L.run(CAL_TIMEOUT_WORDS + 64, until=lambda p: field_of(p, F_STATE) not in (0, S_CAL))
        finally:
            L.recorders.pop()
        p = L.p
        cal_words = sum(1 for s in states if s == S_CAL)
        st = field_of(p, F_STATUS)
        trims = [field_of(p, f) for f in F_TRIM]
        step = self.lane.trim_step_mv
        # the error slicers see the threshold DAC's 0 V code (half a step above 0 V) during cal
        ref = [o + (self.lane.thr_mv(THR_ZERO_CODE) if i >= 2 else 0.0) for i, o in enumerate(offsets)]
        expect = [sar_trim_code(lambda c, o=o: 1 if o + (c - 32) * step < 0 else 0) for o in ref]
        b.check("cal_fail flags the ee slicer alone", (st >> 8) & 0xF == 0b0100, f"cal_fail 0x{(st >> 8) & 0xF:x}")
        b.check("the flagged slicer keeps its end code", trims[2] in (0, 63), f"trim ee {trims[2]}")
        for i, s in ((0, "de"), (1, "do"), (3, "eo")):
            b.check(f"slicer {s} trimmed", abs(trims[i] - expect[i]) <= 1, f"{trims[i]} (port: {expect[i]})")
        b.check("CAL ends within its 1024-word time-out", cal_words <= CAL_TIMEOUT_WORDS, f"{cal_words} words")
        train_reg = await L.read(A_TRAIN)
        b.check("no CAL time-out; training goes on to ACQUIRE",
                (train_reg >> 3) & 1 == 0 and field_of(p, F_STATE) == S_ACQUIRE, f"TRAIN 0x{train_reg:04x}")

    def ck_time_of(self, k):
        """ck's rise at a fractional PI code, from the lane's PI table (linear between codes)."""
        k0 = int(np.floor(k))
        f = k - k0
        t0, t1 = self.lane.ck_time_s(k0 % 64), self.lane.ck_time_s(k0 % 64 + 1)
        return t0 + f * (t1 - t0)

    async def lock_at(self, target, from_fail=False):
        """LR2: the far end's phase placed so that lock sits at PI code `target`: lock declared, the
        window's circular mean within one code of the target, peak-to-peak <= 2 codes.

        The far end's phase is placed through the lane's PI table: the far end moves by the time from the
        settled lock instant at ACQUIRE's codes with the far end at 0 (lock_ref_s; ACQUIRE's own last window is
        early, its integral still on the pull-in's slope) to the instant midway between ck's rises at the codes
        target - 1 and target. The code then dithers over both, at code 0 over the wrap (63 | 0) that the case
        is for, and the window's mean is target - 1 or target. The instant, not the code, is what moves with
        the far end: the table's steps are uneven (at tt about 21 ps a code at 55, 10 ps at 0). A 1 UI move of
        the far end is about 32 codes, so the codes k and about k + 32 are both lock points (even and odd
        slicers swap bits) and the CDR takes the one nearer its start. From reset the PI code starts at 0, on
        the lock point of the case at code 0; the case at code 32 starts the same way on its own lock point: a
        training through CTRL.train from the FAIL that the no-signal case leaves, with the PI code first
        written (ramped) to 32. (A pull-in of 8 codes is the wake cases' +-0.25 UI.)"""
        b, L = self.book, self.loop
        if self.lock_ref_s is None:
            raise RuntimeError("no ACQUIRE lock point from the first training to place the phase by")
        # the far end moved by the PI table's phase from the settled lock to the target's lower edge (not 32
        # codes a UI); the first training's far end was at 0
        move_s = (self.ck_time_of(target - 0.5) - self.lock_ref_s) % (2 * UI_S)
        phase_ui = move_s / UI_S - (2.0 if move_s >= UI_S else 0.0)
        self.lane.configure(seed=SEED_LOCK, far_phase_ui=phase_ui)
        if from_fail:
            if field_of(L.p, F_STATE) != S_FAIL:
                raise RuntimeError("the case at code 32 starts from FAIL, and the logic is not in FAIL")
            start = target % 64
            await L.write(A_PI, start)
            await L.run(72, until=lambda p: gray_to_bin(field_of(p, F_PI_GRAY)) == start)
            b.check(f"LR2 lock at {target}: PI written to {start} in FAIL", L.last.pi == start, f"PI {L.last.pi}")
            await L.write(A_CTRL, CTRL_RUN | CTRL_TRAIN)
            await L.run(4)
        else:
            await L.reset()
        acq_pi = []
        rec = lambda p: acq_pi.append(gray_to_bin(field_of(p, F_PI_GRAY))) \
            if field_of(p, F_STATE) == S_ACQUIRE else None  # noqa: E731
        L.recorders.append(rec)
        try:
            await L.run(CAL_TIMEOUT_WORDS + ACQ_TIMEOUT_WORDS + 64,
                        until=lambda p: field_of(p, F_STATE) not in (0, S_CAL, S_ACQUIRE))
        finally:
            L.recorders.remove(rec)
        last = acq_pi[-256:]
        b.info(f"lock at {target}: ACQUIRE {len(acq_pi)} words; PI over its last window, by 32 words: "
               + " ".join(f"{wrapped_spread(last[i:i + 32])}@{round(circular_mean(last[i:i + 32])) % 64}"
                          for i in range(0, len(last), 32)) + " (spread@mean); words at each code: "
               + ", ".join(f"{k}: {n}" for k, n in sorted(
                   {int(k): last.count(k) for k in set(last)}.items(), key=lambda kn: wrap(kn[0] - target))))
        win = await L.read(A_PI_WIN)
        st = await L.read(A_STATUS)
        train_reg = await L.read(A_TRAIN)
        mean, spread = win & 0x3F, (win >> 8) & 0x3F
        b.info(f"lock at {target}: far phase {phase_ui:+.3f} UI, window mean {mean}, spread {spread}")
        b.check(f"LR2 lock at {target}: declared (ACQUIRE ended, no time-out)",
                (st & ST_LOCK) and (train_reg >> 3) & 0xF == 0, f"STATUS 0x{st:04x} TRAIN 0x{train_reg:04x}")
        b.check(f"LR2 lock at {target}: mean within one code", abs(wrap(mean - target)) <= 1, f"mean {mean}")
        b.check(f"LR2 lock at {target}: peak-to-peak <= 2 codes", spread <= 2, f"{spread} codes")

# (name, what it runs, the build it runs on)
CASES = [
    ("training from reset", lambda B: B.training_from_reset(), "main"),
    ("mission", lambda B: B.mission(), "main"),
    ("DR10 model training", lambda B: B.model_training(), "main"),
    ("registers", lambda B: B.registers(), "main"),
    ("wake 0 UI", lambda B: B.wake(WAKE_STEPS_UI[0]), "main"),
    ("wake +0.25 UI", lambda B: B.wake(WAKE_STEPS_UI[1]), "main"),
    ("wake -0.25 UI", lambda B: B.wake(WAKE_STEPS_UI[2]), "main"),
    ("DR9 idle writes", lambda B: B.idle_writes(), "main"),
    ("second training, lighter channel", lambda B: B.second_training_light(), "main"),
    ("no signal", lambda B: B.no_signal(), "main"),
    ("lock at PI 32", lambda B: B.lock_at(LOCK_TARGETS[1], from_fail=True), "main"),
    ("slicer beyond trim range", lambda B: B.cal_beyond_range(), "main"),
    ("lock at PI 0", lambda B: B.lock_at(LOCK_TARGETS[0]), "main"),
    ("weak front end", lambda B: B.weak_front_end(), "main"),
    ("dead lane", lambda B: B.dead_lane(), "main"),
    ("AGC and SCAN time-out", lambda B: B.agc_timeout(), "main"),
    ("MISSION time-out", lambda B: B.mission_timeout(), "main"),
    ("reset release", lambda B: B.reset_release(), "main"),
    ("CAL time-out", lambda B: B.cal_timeout(), "cal512"),
]


@cocotb.test()
async def logic_bench(dut):
    book = Book()
    bench = Bench(dut, book)
    only = os.environ.get("LOGIC_CASES")
    for name, run, build in CASES:
        if build != BUILD or (only and name not in only.split(",")):
            continue
        book.case = name
        bench.loop.lane = bench.lane                 # the main lane, unless the case takes its own
        t0, w0 = time.process_time(), bench.loop.words
        try:
            await run(bench)
        except Exception as exc:                     # a case that cannot run is a failed check
            book.check("case ran to its end", False, f"{type(exc).__name__}: {exc}")
            cocotb.log.error(traceback.format_exc())
        book.info(f"{bench.loop.words - w0} words, cpu {time.process_time() - t0:.1f} s")
        book.dump()
    tr = getattr(bench, "trace", None)
    if tr:
        OUT.mkdir(parents=True, exist_ok=True)
        np.savez(OUT / "training_trace.npz", **{k: np.asarray(v) for k, v in tr.items()},
                 dlev_mv=np.array([bench.lane.thr_mv(c) for c in tr["dlev"]]),
                 done_at=getattr(bench, "trace_done_at", len(tr["state"])), corner=bench.lane.corner)
    book.dump()
