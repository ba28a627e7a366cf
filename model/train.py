"""Training of rtl/rx_train, register by register, word by word on ModelLane.word() (the training contract
page: states, time-outs, AGC, CTLE scan, mission, idle).

    CAL      cal high, thresholds at the 0 V code; successive approximation of the four trims (OffsetCal); a
             time-out stops the search with its codes
    ACQUIRE  CTLE 4, VGA 0, dLev = DLEV_TARGET; CDR and dLev on until a locked window with mean dLev >= Z + 4;
             a window whose mean dLev lies under that floor steps the VGA up a code (W_VGA words after it)
    AGC      for CTLE c = 0..7: the VGA stepped towards dLev = DLEV_TARGET +- 1 by the codes that dLev's
             distance from the target in dB calls for (agc_step_table), W_VGA words after a step
    SCAN     loops frozen at the locked window's means (PI code ramped, dLev loaded); threshold t from dLev
             down until no data-1 bit lies below it in 32 words: score = (edge - Z) / (dLev - Z), better when
             (edge - Z)(best_dLev - Z) > (best_edge - Z)(dLev - Z); no data-1 bit in the count: no score
    MISSION  best pair, W_VGA words, AGC once more, done once a locked window's pair is valid; CDR and dLev
             running
    FAIL     a time-out or no valid pair; codes kept

The codes handed to the lane in a word are the registers' outputs before that word's clock edge, as the RTL
drives them during the cycle; the trainer's decisions read the CDR's and the calibration's outputs before
their edge too, so Trainer.step() is one rising edge of clk125 for all three modules.
"""
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from model.cdr import DLEV_FRAC_BITS, FRAC_BITS, Cdr, CdrControl, bits_to_word, circular_mean, wrap, \
    wrapped_spread
from model.lane import Codes
from model.offset_cal import OffsetCal
from model.prbs import prbs7_errors, stuck_word

# states, as rx_train's state_o
CAL, ACQUIRE, AGC, SCAN, MISSION, FAIL = 1, 2, 3, 4, 5, 6
STATE_NAMES = {CAL: "CAL", ACQUIRE: "ACQUIRE", AGC: "AGC", SCAN: "SCAN", MISSION: "MISSION", FAIL: "FAIL"}
TRAINING_STATES = (CAL, ACQUIRE, AGC, SCAN)
# sub-steps
ENTER, WAIT, WIN, COUNT = 0, 1, 2, 3
DIR_NONE, DIR_UP, DIR_DOWN = 0, 1, 2

SETTLE_WORDS = 8                     # a code change reaches the bits
SCAN_WORDS = 32                      # words counted a scan threshold
SCAN_ENTRY_WORDS = 16                # the PI ramp to the window's mean (<= 2 codes) and the lane's latency
SETTLE_MAX_WINDOWS = 8               # unlocked windows before a pair is invalid
CTLE_ACQ, VGA_ACQ = 4, 0
VGA_TOP = 7
DLEV_RAIL_CODE = 61                  # within 2 codes of the DAC's top
AGC_DEADBAND = 1                     # the AGC steps when dLev is more than 1 code off the target
DLEV_MIN_OVER_ZERO = 4               # no-signal floor: a window's mean dLev >= Z + 4 (about 40 mV), not noise
VGA_DB_PER_CODE = 1.85               # VGA gain a code: the saved models' mean main-cursor step (tt 1.91, slow
                                     # 1.80, fast 1.83 dB over CTLE 0..7 and VGA 0..7, bench model's runs)
AGC_STEP_MAX = 7

# Time-outs (the training contract page, "Time-outs"): the model's worst count for each state over tt, slow and
# fast, 8 training seeds each, the weak front ends too, plus 25 %: the words of its W_VGA waits (a count of them)
# and its other words, each the worst over those runs, so that a time-out follows W_VGA.
CAL_WORDS_WORST = 242                # the search: 6 x (8 + 32) words and CAL's entry and exit words
ACQ_WAITS_WORST, ACQ_OTHER_WORST = 7, 2056
AGC_WAITS_WORST, AGC_OTHER_WORST = 4, 7321
MISSION_WAITS_WORST, MISSION_OTHER_WORST = 2, 257


def plus_quarter(words):
    """A time-out from a worst count: the count plus 25 %, rounded up (integer, as the RTL's localparam)."""
    return (5 * int(words) + 3) // 4


@dataclass
class TrainParams:
    """rx_train's parameters."""
    w_vga: int = 2048                # words after a VGA step
    cal_decisions: int = 256         # decisions a calibration step
    thr_zero_code: int = 32          # threshold DAC's 0 V code
    dlev_target_code: int = 45       # threshold code at 150 mV (bench model prints each corner's)
    vga_db_per_code: float = VGA_DB_PER_CODE

    def __post_init__(self):
        w = int(self.w_vga)
        self.cal_timeout_words = plus_quarter(CAL_WORDS_WORST)
        self.acq_timeout_words = plus_quarter(ACQ_WAITS_WORST * w + ACQ_OTHER_WORST)
        self.scan_timeout_words = plus_quarter(AGC_WAITS_WORST * w + AGC_OTHER_WORST)      # AGC and SCAN
        self.mission_agc_timeout_words = plus_quarter(MISSION_WAITS_WORST * w + MISSION_OTHER_WORST)
        self.agc_steps = agc_step_table(self.thr_zero_code, self.dlev_target_code, self.vga_db_per_code)


def agc_step_table(z, target, db_per_code):
    """VGA codes to step at each dLev code m (0..63): dLev's distance from the target in dB over the VGA's gain a
    code, rounded half away from zero, within -7..7, at least one code outside the dead band. The threshold DAC's
    code m lies at (2m - 63) / 2 steps (the 0 V code half a step up), so the level is 2 (m - Z) + 1 half steps;
    no level (m below Z) asks for the whole range. rx_train's agc_steps() computes the same table."""
    tgt = 2.0 * target - 2.0 * z + 1.0
    table = []
    for m in range(64):
        lev = 2.0 * m - 2.0 * z + 1.0
        if lev <= 0.0:
            k = AGC_STEP_MAX
        else:
            x = 20.0 * math.log10(tgt / lev) / db_per_code
            k = int(math.floor(x + 0.5)) if x >= 0.0 else -int(math.floor(-x + 0.5))
        if m < target - AGC_DEADBAND:
            k = max(k, 1)
        elif m > target + AGC_DEADBAND:
            k = min(k, -1)
        else:
            k = 0
        table.append(max(-AGC_STEP_MAX, min(AGC_STEP_MAX, k)))
    return table


def better(edge_rel, lev_rel, best_edge_rel, best_lev_rel, best_ok=True):
    """Is the eye-scan score edge/lev strictly above the best one? Cross-multiplied integers, so equal
    scores are no better: with CTLE codes scanned upwards a tie keeps the lower code (LR8)."""
    return (not best_ok) or int(edge_rel) * int(best_lev_rel) > int(best_edge_rel) * int(lev_rel)


class Trainer:
    """rtl/rx_train with its rx_cdr and rx_offset_cal; step() is one rising edge of clk125."""

    def __init__(self, params=None):
        self.p = params or TrainParams()
        self.cdr = Cdr(dlev_reset_code=self.p.thr_zero_code)
        self.cal = OffsetCal(n_decisions=self.p.cal_decisions, settle_words=SETTLE_WORDS)
        self.state, self.sub, self.dir = CAL, ENTER, DIR_NONE
        self.ctle, self.vga = CTLE_ACQ, VGA_ACQ
        self.tries = 0
        self.wait = 0
        self.tout = 0
        self.scan_thr = self.p.thr_zero_code
        self.seen = False
        self.data1 = False           # a data-1 bit in this scan count
        self.best_ok = False
        self.best_ctle = self.best_vga = self.best_edge = self.best_lev = 0
        self.done = self.fail = self.nopair = self.refused = False
        self.timeout = [False] * 4
        self.scores = {}             # CTLE code -> (vga, edge - Z, dLev - Z) of each scanned pair (for reports)

    # ---------------------------------------------------------------------------------------- outputs
    @property
    def running(self):
        return self.state == MISSION and self.sub == COUNT

    @property
    def busy(self):
        return self.state != FAIL and not self.running

    def thr(self):
        if self.cal.busy:
            return self.p.thr_zero_code
        if self.state == SCAN:
            return self.scan_thr
        return self.cdr.dlev_code

    OUTPUT_NAMES = ("ctle", "vga", "pi", "pi_gray", "thr_e", "thr_o", "trim_de", "trim_do", "trim_ee",
                    "trim_eo", "cal", "dlev", "state", "busy", "done", "fail", "timeout", "nopair",
                    "cal_fail", "lock", "pi_mean", "pi_spread", "wr_refused")

    def outputs(self):
        """rx_train's output ports now, in OUTPUT_NAMES order (bit vectors as integers, bit 0 = [0])."""
        t = self.thr()
        c = self.cdr
        return (self.ctle, self.vga, c.pi, c.gray, t, t, *self.cal.trim, int(self.cal.busy), c.dlev_code,
                self.state, int(self.busy), int(self.done), int(self.fail),
                sum(int(b) << i for i, b in enumerate(self.timeout)), int(self.nopair),
                sum(int(b) << i for i, b in enumerate(self.cal.fail)), int(c.lock), c.mean, c.spread,
                int(self.refused))

    def codes(self):
        """The codes driven into the lane during this word."""
        t = self.thr()
        return Codes(ctle=self.ctle, vga=self.vga, pi=self.cdr.pi, thr_e=t, thr_o=t,
                     trim=tuple(self.cal.trim), cal=self.cal.busy)

    # ---------------------------------------------------------------------------------------- one word
    def _next_code(self, n):
        """After CTLE code c is scored or found invalid: the next code's AGC, or MISSION after code 7."""
        if self.ctle == 7:
            if self.best_ok:
                n.update(state=MISSION, ctle=self.best_ctle, vga=self.best_vga, sub=WAIT, dir=DIR_NONE,
                         wait=self.p.w_vga - 1, tout=0)
            else:
                n.update(state=FAIL, fail=True, nopair=True, sub=WAIT, dir=DIR_NONE,
                         wait=self.p.w_vga - 1, tout=0)
        else:
            n.update(state=AGC, ctle=self.ctle + 1, sub=WAIT, dir=DIR_NONE, wait=SETTLE_WORDS - 1)

    def step(self, d, e, *, freeze=False, train=False, cdr_en=True, dlev_en=True,
             wr=False, wr_sel=0, wr_data=0):
        """One word: d, e the word's data and error bits as integers (bit 0 the earliest)."""
        p, cdr = self.p, self.cdr
        ctl = CdrControl(freeze=freeze, dlev_load_code=p.dlev_target_code, pi_load_code=wr_data & 63)
        cal_start = cal_stop = trim_wr = False
        running = self.running
        wr_ok = (not freeze) and (running or self.state == FAIL)
        n = {}                                   # the registers' next values
        n["refused"] = bool(wr) and not wr_ok
        seen_now = self.seen or bool(d & ~e & 0xFFFF)
        data1_now = self.data1 or bool(d & 0xFFFF)
        z = p.thr_zero_code
        edge_rel = (self.scan_thr - z) & 63
        lev_rel = (cdr.dlev_code - z) & 63
        is_better = better(edge_rel, lev_rel, self.best_edge, self.best_lev, self.best_ok)
        loops_on = self.state in (ACQUIRE, AGC) or (self.state == MISSION and not running)
        ctl.pd_en = (not freeze) and (loops_on or (self.state == MISSION and running and cdr_en))
        ctl.dlev_en = (not freeze) and (loops_on or (self.state == MISSION and running and dlev_en))
        dm = cdr.dmean                           # the last window's mean dLev code: the window-end decisions'
        floor = z + DLEV_MIN_OVER_ZERO

        if not freeze:
            n["tout"] = self.tout + 1
            s = self.state
            if s == CAL:
                if self.sub == ENTER:
                    cal_start = True
                    n.update(tout=0, sub=WAIT)
                elif self.cal.done and not self.cal.busy:
                    n.update(state=ACQUIRE, sub=WIN, ctle=CTLE_ACQ, vga=VGA_ACQ, tout=0)
                    ctl.dlev_load = ctl.win_restart = True
                elif self.tout >= p.cal_timeout_words - 1:
                    cal_stop = True                      # the search stops, its codes kept
                    n.update(state=FAIL, fail=True)
                    n["timeout0"] = True
            elif s == ACQUIRE:
                exit_now = self.sub == WIN and cdr.win_done and cdr.lock and dm >= floor
                if self.sub == WAIT:
                    if self.wait == 0:
                        ctl.win_restart = True
                        n["sub"] = WIN
                    else:
                        n["wait"] = self.wait - 1
                elif exit_now:
                    n.update(state=AGC, sub=WAIT, ctle=0, dir=DIR_NONE, wait=SETTLE_WORDS - 1, tout=0)
                elif cdr.win_done and dm < floor and self.vga != VGA_TOP:
                    # under the no-signal floor: a code more gain, then the DCOC's settling wait
                    n.update(vga=self.vga + 1, sub=WAIT, wait=p.w_vga - 1)
                if self.tout >= p.acq_timeout_words - 1 and not exit_now:
                    n.update(state=FAIL, fail=True)
                    n["timeout1"] = True
            elif s in (AGC, MISSION):
                if self.sub == WAIT:
                    if self.wait == 0:
                        ctl.win_restart = True
                        n.update(tries=0, sub=WIN)
                    else:
                        n["wait"] = self.wait - 1
                elif self.sub == WIN and cdr.win_done:
                    step = p.agc_steps[dm]
                    if not cdr.lock:
                        n["tries"] = (self.tries + 1) % 16
                        if s == AGC and self.tries == SETTLE_MAX_WINDOWS - 1:
                            self._next_code(n)           # never settled: invalid pair
                    elif dm < p.dlev_target_code - AGC_DEADBAND and self.vga != VGA_TOP and self.dir != DIR_DOWN:
                        n.update(vga=min(VGA_TOP, self.vga + step), dir=DIR_UP, sub=WAIT, wait=p.w_vga - 1)
                    elif dm > p.dlev_target_code + AGC_DEADBAND and self.vga != 0 and self.dir != DIR_UP:
                        n.update(vga=max(0, self.vga + step), dir=DIR_DOWN, sub=WAIT, wait=p.w_vga - 1)
                    elif s == MISSION:
                        if z + DLEV_MIN_OVER_ZERO <= dm < DLEV_RAIL_CODE:
                            n.update(done=True, sub=COUNT)   # else no data level (or railed): next window
                    elif dm >= DLEV_RAIL_CODE or dm < z + DLEV_MIN_OVER_ZERO:
                        self._next_code(n)               # railed or under the no-signal floor: invalid pair
                    else:
                        # the scan starts from the window's means: PI code (ramped) and dLev
                        ctl.pi_load, ctl.pi_load_code = True, cdr.mean
                        ctl.dlev_load, ctl.dlev_load_code = True, dm
                        n.update(state=SCAN, sub=WAIT, scan_thr=dm, seen=False, data1=False,
                                 wait=SCAN_ENTRY_WORDS - 1)
                if s == AGC and self.tout >= p.scan_timeout_words - 1:
                    n.update(state=FAIL, fail=True)
                    n["timeout2"] = True
                if s == MISSION and not running and self.tout >= p.mission_agc_timeout_words - 1:
                    n.update(state=FAIL, fail=True)
                    n["timeout3"] = True
                if running:
                    n["tout"] = self.tout
                    if train:
                        n.update(state=CAL, sub=ENTER)
            elif s == SCAN:
                if self.sub == WAIT:
                    if self.wait == 0:
                        n.update(sub=COUNT, wait=SCAN_WORDS - 1)
                    else:
                        n["wait"] = self.wait - 1
                else:
                    n["seen"] = seen_now
                    n["data1"] = data1_now
                    if self.wait != 0:
                        n["wait"] = self.wait - 1
                    elif seen_now and self.scan_thr != z:
                        n.update(scan_thr=self.scan_thr - 1, seen=False, data1=False, sub=WAIT,
                                 wait=SETTLE_WORDS - 1)
                    elif not data1_now:
                        self._next_code(n)               # no data-1 bit in the count: no score
                    else:
                        self.scores[self.ctle] = (self.vga, edge_rel, lev_rel)
                        if is_better:
                            n.update(best_ok=True, best_ctle=self.ctle, best_vga=self.vga,
                                     best_edge=edge_rel, best_lev=lev_rel)
                        if self.ctle == 7:
                            n.update(state=MISSION, sub=WAIT, dir=DIR_NONE, wait=p.w_vga - 1, tout=0,
                                     ctle=self.ctle if is_better else self.best_ctle,
                                     vga=self.vga if is_better else self.best_vga)
                        else:
                            n.update(state=AGC, ctle=self.ctle + 1, sub=WAIT, dir=DIR_NONE,
                                     wait=SETTLE_WORDS - 1)
                if self.tout >= p.scan_timeout_words - 1:
                    n.update(state=FAIL, fail=True)
                    n["timeout2"] = True
            elif s == FAIL:
                n["tout"] = self.tout
                if train:
                    n.update(state=CAL, sub=ENTER)

            # a new training clears the status
            if n.get("state", s) == CAL and n.get("sub", self.sub) == ENTER and s != CAL:
                n.update(done=False, fail=False, nopair=False, best_ok=False)
                for i in range(4):
                    n[f"timeout{i}"] = False
                self.scores = {}

            # the host's code writes, whole or not at all
            if wr and wr_ok:
                if wr_sel == 0:
                    n["ctle"] = wr_data & 7
                elif wr_sel == 1:
                    n["vga"] = wr_data & 7
                elif wr_sel == 2:
                    ctl.pi_load = True
                elif wr_sel == 3:
                    ctl.dlev_load, ctl.dlev_load_code = True, wr_data & 63
                else:
                    trim_wr = True

        # the clock edge: the submodules from their own registers, then the trainer's
        cdr.step(d, e, ctl)
        self.cal.step(d, e, freeze=freeze, start=cal_start, stop=cal_stop, wr=trim_wr, wr_sel=wr_sel & 3,
                      wr_code=wr_data)
        for i in range(4):
            key = f"timeout{i}"
            if key in n:
                self.timeout[i] = n.pop(key)
        for key, value in n.items():
            setattr(self, key, value)


@dataclass
class TrainResult:
    codes: Codes                     # the codes at the end (PI: the last word's)
    dlev_code: int
    status: dict                     # done, fail, timeouts (CAL, ACQUIRE, AGC+SCAN, MISSION), cal_fail, nopair
    trace: dict                      # per-word arrays: ctle, vga, pi, dlev, state
    pi_mean: int                     # circular mean of the PI code over the last 256 words (locked, in MISSION)
    words: int                       # words from reset to done (or to fail)
    pi_pp: int = 0                   # wrapped spread of the PI code over the last mission words (DR3)
    scores: dict = field(default_factory=dict)
    state_words: dict = field(default_factory=dict)   # words from reset to done (or fail) in CAL, ACQUIRE,
                                     # AGC_SCAN (AGC and SCAN) and MISSION_AGC (MISSION before done): time-outs
    vga_steps: list = field(default_factory=list)     # each VGA step of ACQUIRE, AGC and MISSION's AGC before
                                     # done or fail: (state name, CTLE code, VGA code before, VGA code after)
    trainer: Trainer = None          # the state, for wake()
    pipe: "LoopPipe" = None          # the bench's words in the loop, for wake()


def _word_ints(bits_d, bits_e):
    return bits_to_word(bits_d), bits_to_word(bits_e)


class LoopPipe:
    """The words between the trainer's registers and the lane, as a bench around the RTL may add them:
    code_delay_words from the trainer's outputs to lane.word() (flops after rx_train), word_delay_words from
    lane.word() to the trainer's inputs (rx_deser and the bench). 0 and 0: the lane's own latency alone."""

    def __init__(self, trainer, code_delay_words=0, word_delay_words=0):
        self.codes = deque([trainer.codes()] * int(code_delay_words))
        self.words = deque([(0, 0)] * int(word_delay_words))

    def word(self, lane, trainer):
        """One word: the codes the lane takes and the word the trainer takes, (codes, d, e)."""
        self.codes.append(trainer.codes())
        codes = self.codes.popleft()
        self.words.append(_word_ints(*lane.word(codes)))
        d, e = self.words.popleft()
        return codes, d, e


def run_words(lane, trainer, n_words, trace=None, pipe=None, **step_kw):
    """Run n_words words of the lane and the trainer; returns the data words (integers) the trainer took."""
    pipe = pipe or LoopPipe(trainer)
    out = []
    for _ in range(int(n_words)):
        if trace is not None:
            codes = trainer.codes()
            trace["ctle"].append(codes.ctle)
            trace["vga"].append(codes.vga)
            trace["pi"].append(codes.pi)
            trace["dlev"].append(trainer.cdr.dlev_code)
            trace["thr"].append(codes.thr_e)
            trace["state"].append(trainer.state)
        _, d, e = pipe.word(lane, trainer)
        trainer.step(d, e, **step_kw)
        out.append(d)
    return out


def train(lane, params=None, *, mission_words=1024, max_words=400000, code_delay_words=0,
          word_delay_words=0):
    """From reset: CAL -> ACQUIRE -> AGC and CTLE scan -> MISSION, word by word on lane.word(), as rx_train.

    Runs until done or fail, then mission_words more (when done) for the PI code's circular mean over the
    last 256 of them and its wrapped spread over the last 1000 (DR3). code_delay_words, word_delay_words:
    the bench's own words in the loop (LoopPipe), so that a bench around the RTL can be matched word for
    word."""
    tr = Trainer(params)
    pipe = LoopPipe(tr, code_delay_words, word_delay_words)
    trace = {k: [] for k in ("ctle", "vga", "pi", "dlev", "thr", "state")}
    words = 0
    while not (tr.done or tr.fail):
        if words >= max_words:
            raise RuntimeError(f"training neither done nor failed after {max_words} words (state "
                               f"{STATE_NAMES.get(tr.state, tr.state)})")
        run_words(lane, tr, 1, trace, pipe)
        words += 1
    if tr.done:
        run_words(lane, tr, mission_words, trace, pipe)
    states = np.asarray(trace["state"][:words])
    state_words = dict(CAL=int(np.sum(states == CAL)), ACQUIRE=int(np.sum(states == ACQUIRE)),
                       AGC_SCAN=int(np.sum((states == AGC) | (states == SCAN))),
                       MISSION_AGC=int(np.sum(states == MISSION)))
    vga = np.asarray(trace["vga"][:words])
    steps = [(STATE_NAMES[int(states[i])], int(trace["ctle"][i]), int(vga[i - 1]), int(vga[i]))
             for i in np.flatnonzero(np.diff(vga)) + 1
             if states[i] == states[i - 1] and states[i] in (ACQUIRE, AGC, MISSION)]
    pis = trace["pi"][-256:]
    last = trace["pi"][-min(1000, mission_words):] if tr.done else trace["pi"][-256:]
    status = dict(done=tr.done, fail=tr.fail, timeouts=tuple(tr.timeout), cal_fail=tuple(tr.cal.fail),
                  nopair=tr.nopair, state=STATE_NAMES.get(tr.state, str(tr.state)))
    return TrainResult(codes=tr.codes(), dlev_code=tr.cdr.dlev_code, status=status,
                       trace={k: np.asarray(v) for k, v in trace.items()},
                       pi_mean=circular_mean(pis), pi_pp=wrapped_spread(last), words=words,
                       scores=dict(tr.scores), state_words=state_words, vga_steps=steps, trainer=tr,
                       pipe=pipe)


def settled_lock_s(lane, codes, dlev_code, *, seed, far_phase_ui=0.0, settle_words=2048, words=4096):
    """The lock point of the CDR (rx_cdr's loops, model/cdr.py) on `lane` at fixed codes (CTLE, VGA, trims;
    `codes.pi` the start), dLev and the phase loop on, once the loop's integral has settled: returns
    (t_s, k), the mean sampling instant as ck's rise (ModelLane.ck_time_s) over the `words` words after the
    first `settle_words`, and the PI code's circular mean over them (a float).

    A lock window that ends a pull-in is not settled: the integral still holds the pull-in's slope (about a
    quarter of KP after ACQUIRE's 9-code pull-in at tt), and the proportional path offsets the dither against
    it, early after a pull-in downwards. The instant (not the mean code) is the lock point: the PI table's
    steps are uneven, so that the same instant is a different fraction of a code at another code."""
    lane.configure(seed=seed, far_phase_ui=far_phase_ui)
    c = Codes(ctle=codes.ctle, vga=codes.vga, pi=int(codes.pi) % 64, thr_e=int(dlev_code), thr_o=int(dlev_code),
              trim=tuple(codes.trim))
    cdr = Cdr()
    cdr.phase = c.pi << FRAC_BITS
    cdr.gray = c.pi ^ (c.pi >> 1)
    cdr.dlev = int(dlev_code) << DLEV_FRAC_BITS
    ctl = CdrControl(pd_en=True, dlev_en=True)
    ks = []
    for w in range(int(settle_words) + int(words)):
        c.pi, c.thr_e, c.thr_o = cdr.pi, cdr.dlev_code, cdr.dlev_code
        d, e = lane.word(c)
        cdr.step(bits_to_word(d), bits_to_word(e), ctl)
        if w >= settle_words:
            ks.append(cdr.pi)
    unwrapped = [ks[0] + wrap(k - ks[0]) for k in ks]       # ck_time_s takes an unwrapped code
    t_s = float(np.mean([lane.ck_time_s(k) for k in unwrapped]))
    return t_s, float(np.mean(unwrapped)) % 64


def _far_phase_ui(lane):
    """The lane's far-end phase now (ModelLane keeps it in its run state)."""
    if hasattr(lane, "far_phase_ui"):
        return float(lane.far_phase_ui)
    return float(lane._state["far_phase_ui"])


def wake(lane, result: TrainResult, far_phase_step_ui: float, idle_words=1250, check_words=2048):
    """Idle after training, then wake: the trainer frozen (the clocks stop: no words) for idle_words, the
    far end's phase moved by far_phase_step_ui, then check_words words with the loops running and the PRBS7
    checker restarted at wake. Returns (words from wake to the last errored word, 0 if none; training
    states entered after wake).

    A word is errored when the self-synchronising check (b[n] = b[n-6] xor b[n-7]) fails at any of its bits,
    or when it is all zeros or all ones (model/prbs.py, stuck_word); the first 7 bits after wake predict
    nothing. wake() goes on from result.trainer and the lane in place:
    deep-copy both (together) to run several cases from one training."""
    tr = result.trainer
    if tr is None or not tr.done:
        raise ValueError("wake() needs a result whose training ended done")
    tr.step(0, 0, freeze=True)                       # the freeze word; rx_logic then stops the clocks
    lane.set_far_phase(_far_phase_ui(lane) + float(far_phase_step_ui))
    del idle_words                                   # no words while the clocks stop: nothing to run
    entered = 0
    last_err = 0
    history = []
    prev_state = tr.state
    pipe = result.pipe or LoopPipe(tr)
    for w in range(1, int(check_words) + 1):
        _, d, e = pipe.word(lane, tr)
        tr.step(d, e)
        if tr.state != prev_state and tr.state in TRAINING_STATES:
            entered += 1
        prev_state = tr.state
        bits = [(d >> k) & 1 for k in range(16)]
        window = history[-7:] + bits
        errors, _ = prbs7_errors(np.asarray(window, dtype=np.uint8))
        if errors or stuck_word(d):
            last_err = w
        history = window
    return last_err, entered
