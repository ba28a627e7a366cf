"""Sinusoidal jitter tolerance of the model's lane, its loops running as after training (specification,
"Jitter tolerance"; architecture, "Model": cdr.py and train.py word by word).

Far end: bit n (a_n = +-1, PRBS7 from seed 0x7F) is launched at

    t_n = T0 + (n + phi_0 + phi_n) UI,      phi_n = (A/2) sin(2 pi f n UI)          (A in UIpp, f in Hz)

phi_0 the lane's far-end phase. The slicer input sums every bit at its own launch time (model/lane.py's v(t)):

    v(t) = c_v tanh( sum_n a_n p_cv(t - t_n) / c_v ) + n(t),        n ~ N(0, sigma_n^2)

and word w samples it at model/lane.py's instants, the random jitter e_s taken exactly (not to first order):

    t_s = t_I + (8 w + W0) T_ck + theta(k) + t_slicer + s UI + e_s,     e_s ~ N(0, sigma_j^2)

The trainer (model/train.py, in MISSION with the CDR and dLev loops running) takes each word and drives the
codes, which reach the samples latency_words later, as in ModelLane.word().

Phase error. Sample s decides the bit n_s whose launch lies nearest tau_c before it, tau_c the middle of the
statistical eye's open span [tau_lo, tau_hi] (model/eye.py: BER(tau) <= 1e-12 with sigma_n = 2 mV and
sigma_j = 0.02 UI, at the trained codes). Its delay after that launch, without e_s, is

    tau_s = t_s - e_s - t_(n_s)

A sample fails when tau_s lies outside [tau_lo, tau_hi] (the CDR's phase error leaves the 1e-12 width: the
specification's definition) or when its data bit differs from a_(n_s) (a bit error of the word model).

Count: SETTLE_WORDS words with the jitter on, then COUNT_WORDS words (16 bits each) counted; A passes when no
counted sample fails. Noise and random jitter are seeded (SEED, the same at every A).

Tolerance at f: the largest A on the grid of RES_UIPP that passes with no failing amplitude below it. The search
runs A = 0 (a lane that fails with no jitter has tolerance 0), then A_START_UIPP doubled while it passes (up to
A_MAX_UIPP), then bisection on the grid between the largest pass and the smallest failure.
"""
import copy
import math
import numbers
import time
from collections import deque
from dataclasses import dataclass

import numpy as np

from model.eye import BER_TARGET
from model.lane import CLK_S, T0_S, TRIM_NONE, TX_SEED, UI_S, WORD_BITS
from model.prbs import PRBS7_PERIOD_BITS, prbs7

SETTLE_WORDS = 1024          # words with the jitter on before the count: 8 periods at 1 MHz, 80 at 10 MHz
COUNT_WORDS = 8192           # words counted: 131072 bits, 65.5 us (65 periods at 1 MHz, 655 at 10 MHz)
MIN_PERIODS = 4              # the count must hold at least this many periods of f
RES_UIPP = 0.01              # the search's grid
A_START_UIPP = 1.0           # first amplitude above 0
A_MAX_UIPP = 16.0            # the search's ceiling
SEED = 2                     # noise and random jitter (the training uses seed 1)
NOISE_MV = 2.0               # rms, input-referred (specification: timing margin)
RJ_UI = 0.02                 # rms random jitter
FREQ_ROW_HZ = 10e6           # the row's frequency (jtol_10mhz)
CURVE_HZ = (1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6)
WORD_S = WORD_BITS * UI_S    # 8 ns a word


# ---------------------------------------------------------------------------------------------- far end
def sj_phase_ui(n, amplitude_uipp, freq_hz):
    """phi_n = (A/2) sin(2 pi f n UI): the sinusoidal part of bit n's launch time, UI (n may be fractional)."""
    return 0.5 * amplitude_uipp * np.sin(2.0 * np.pi * freq_hz * UI_S * np.asarray(n, dtype=float))


def first_word_periods(lane):
    """W0: ck periods from the I clock's crossing to word 0, so that word 0 lies past the far end's first bits
    and the pulse's whole span (the same count as ModelLane's)."""
    t_s, p = lane.pulse(0, 0)
    span_s = t_s[0] + p.size * lane.pulse_dt_s
    return int(np.ceil((T0_S + span_s + 0.5 * UI_S - lane.t_i_s) / CLK_S)) + 2


def open_span_s(tau_s, ber, target=BER_TARGET):
    """(tau_lo, tau_hi): the contiguous span of delays around the lowest BER where BER <= target, s (the span
    whose width is the timing margin, model/eye.py). None when no delay reaches the target."""
    tau_s, ber = np.asarray(tau_s, dtype=float), np.asarray(ber, dtype=float)
    i = int(np.argmin(ber))
    if ber[i] > target:
        return None
    lo = hi = i
    while lo > 0 and ber[lo - 1] <= target:
        lo -= 1
    while hi < ber.size - 1 and ber[hi + 1] <= target:
        hi += 1
    if lo == 0 or hi == ber.size - 1:
        raise ValueError("open_span_s: the open span reaches the scan's edge: scan a wider span")
    return float(tau_s[lo]), float(tau_s[hi])


@dataclass
class SjCount:
    """What one amplitude's run counted over its COUNT words."""
    amplitude_uipp: float
    words: int
    bits: int = 0
    bit_errors: int = 0          # data bit != the far end's bit n_s
    outside: int = 0             # tau_s outside [tau_lo, tau_hi]
    failed: int = 0              # samples with either
    early_ui: float = 0.0        # largest (tau_c - tau_s) / UI
    late_ui: float = 0.0         # largest (tau_s - tau_c) / UI
    sum_ui: float = 0.0          # sum of (tau_s - tau_c) / UI

    @property
    def mean_ui(self):
        """Mean of (tau_s - tau_c) / UI: where the CDR sits in the span."""
        return self.sum_ui / self.bits if self.bits else 0.0

    @property
    def passed(self):
        return self.failed == 0


class SjLane:
    """ModelLane.word() with the far end's bits launched at t_n (module docstring): the same codes pipeline,
    slicer thresholds (raw offsets, trims, threshold DAC), noise draws and sampling instants; the sum taken over
    every bit at its own jittered time, the random jitter exact. While `counting`, it keeps each word's nominal
    instants and data bits; count() turns them into the SjCount."""

    def __init__(self, lane, amplitude_uipp, freq_hz, span_s, first_codes, *, seed=SEED, noise_mv=NOISE_MV,
                 rj_ui=RJ_UI, w0=None):
        self.lane = lane
        self.a_uipp, self.f_hz = float(amplitude_uipp), float(freq_hz)
        self.tau_lo, self.tau_hi = span_s
        self.tau_c = 0.5 * (self.tau_lo + self.tau_hi)
        self.phi0_ui = float(lane.far_phase_ui)
        self.rng = np.random.default_rng(seed)
        self.noise_v, self.rj_s = float(noise_mv) * 1e-3, float(rj_ui) * UI_S
        self.w0 = first_word_periods(lane) if w0 is None else int(w0)
        self.word_index = 0
        snap = self._snapshot(first_codes)
        self.pipe = deque([snap] * (lane.latency_words + 1), maxlen=lane.latency_words + 1)
        self.k = snap[2]                                      # unwrapped PI code
        self.a = 2.0 * prbs7(PRBS7_PERIOD_BITS, seed=TX_SEED).astype(float) - 1.0
        t_p, _ = lane.pulse(0, 0)
        span_ui = (t_p[-1] + lane.pulse_dt_s) / UI_S
        reach = int(np.ceil(0.5 * self.a_uipp + abs(self.phi0_ui))) + 1
        self.n_rel = np.arange(-int(np.ceil(span_ui)) - reach, reach + 1)     # bits around floor(x)
        self.s_ui = np.arange(WORD_BITS, dtype=float)
        self.parity = np.arange(WORD_BITS) % 2
        self.counting = False
        self.kept = []                                        # (t_nom, d) of the counted words
        self._pulses, self._refs = {}, {}
        self._off = int(-self.n_rel[0]) + 2                   # table index of bit n is n + _off
        self._a_tab = self._phi_tab = np.empty(0)
        self._extend(4096)

    @staticmethod
    def _snapshot(c):
        return (int(c.ctle), int(c.vga), int(c.pi) % 64, int(c.thr_e), int(c.thr_o),
                tuple(int(x) for x in c.trim), bool(c.cal))

    def phi_ui(self, n):
        """phi_0 + phi_n, bit n's launch after T0 + n UI, UI."""
        return self.phi0_ui + sj_phase_ui(n, self.a_uipp, self.f_hz)

    def _extend(self, size):
        """Tables of a_n (0 before the first bit) and phi_0 + phi_n for n = -_off .. size - _off - 1."""
        n = np.arange(size) - self._off
        self._a_tab = np.where(n >= 0, self.a[n % PRBS7_PERIOD_BITS], 0.0)
        self._phi_tab = self.phi_ui(n)

    def word(self, codes):
        """As ModelLane.word(): take the codes driven now, return the next word's data and error bits."""
        lane = self.lane
        self.pipe.append(self._snapshot(codes))
        ctle, vga, pi, thr_e, thr_o, trim, cal = self.pipe[0]
        if cal:
            raise ValueError("SjLane: cal is high in a jitter run (the lane is trained, its loops in mission)")
        self.k += (pi - self.k + 32) % 64 - 32
        w = self.word_index
        self.word_index += 1
        r = self.rng.standard_normal(3 * WORD_BITS)          # as ModelLane.word(): noise, (cal noise), jitter
        t_nom = (lane.ck_time_s(self.k) + (self.w0 + 8 * w) * CLK_S + lane.slicer_delay_s
                 + self.s_ui * UI_S)
        x = (t_nom + self.rj_s * r[2 * WORD_BITS:] - T0_S) / UI_S          # sample instants, UI after T0
        i = np.floor(x).astype(np.int64)[:, None] + (self.n_rel + self._off)[None, :]   # bits n, as n + _off
        i_max = int(i[:, -1].max())
        if i_max >= self._a_tab.size:
            self._extend(2 * i_max + 1)
        u_s = (x[:, None] - (i - self._off) - self._phi_tab[i]) * UI_S      # t_s - t_n
        pulse = self._pulses.get((ctle, vga))
        if pulse is None:
            pulse = self._pulses[(ctle, vga)] = (*lane.pulse(ctle, vga), float(lane.clip_v[vga]))
        t_p, p, c_v = pulse
        taps = np.interp(u_s, t_p, p, left=0.0, right=0.0)
        v = c_v * np.tanh((taps * self._a_tab[i]).sum(axis=1) / c_v) + self.noise_v * r[:WORD_BITS]
        refs = self._refs.get((trim, thr_e, thr_o))
        if refs is None:
            trim_v = (np.array(trim, dtype=float) - TRIM_NONE) * lane.trim_step_mv * 1e-3
            ref_v = lane.offset_mv * 1e-3 + trim_v                             # de, do, ee, eo
            thr_v = 1e-3 * np.array([lane.thr_table_mv[thr_e], lane.thr_table_mv[thr_o]])
            refs = self._refs[(trim, thr_e, thr_o)] = (ref_v[:2][self.parity], (ref_v[2:] + thr_v)[self.parity])
        d = v > refs[0]
        e = v > refs[1]
        if self.counting:
            self.kept.append((t_nom, d))
        return d.view(np.uint8), e.view(np.uint8)

    def count(self):
        """The kept samples' phase errors and bit errors (module docstring), as an SjCount."""
        c = SjCount(self.a_uipp, len(self.kept))
        if not self.kept:
            return c
        t_nom = np.concatenate([t for t, _ in self.kept])
        d = np.concatenate([b for _, b in self.kept])
        xc = (t_nom - T0_S - self.tau_c) / UI_S                  # the bit launched tau_c before the sample
        n_s = np.rint(xc - self.phi_ui(xc)).astype(np.int64)
        tau = t_nom - T0_S - (n_s + self.phi_ui(n_s)) * UI_S     # tau_s
        outside = (tau < self.tau_lo) | (tau > self.tau_hi)
        wrong = d != (self.a[n_s % PRBS7_PERIOD_BITS] > 0)
        c.bits = int(d.size)
        c.bit_errors = int(np.count_nonzero(wrong))
        c.outside = int(np.count_nonzero(outside))
        c.failed = int(np.count_nonzero(wrong | outside))
        c.early_ui = float(np.max(self.tau_c - tau)) / UI_S
        c.late_ui = float(np.max(tau - self.tau_c)) / UI_S
        c.sum_ui = float(np.sum(tau - self.tau_c)) / UI_S
        return c


# ---------------------------------------------------------------------------------------------- one run
POW2 = 1 << np.arange(WORD_BITS, dtype=np.int64)         # bit k of a word is bits[k]


def sj_run(lane, result, amplitude_uipp, freq_hz, span_s, *, settle_words=SETTLE_WORDS, count_words=COUNT_WORDS,
           seed=SEED, noise_mv=NOISE_MV, rj_ui=RJ_UI, cdr_en=True):
    """One amplitude: from the trained state (copies of result's trainer and the words in its loop pipe, as
    model/train.py's LoopPipe; the lane is only read), settle_words words with the jitter on, then count_words
    counted. Returns the SjCount."""
    check_inputs(amplitude_uipp, freq_hz, count_words, settle_words)
    tr, pipe = copy.deepcopy((result.trainer, result.pipe))
    codes_q = deque(pipe.codes) if pipe else deque()          # LoopPipe: codes after the trainer, words before
    words_q = deque(pipe.words) if pipe else deque()
    sj = SjLane(lane, amplitude_uipp, freq_hz, span_s, tr.codes(), seed=seed, noise_mv=noise_mv, rj_ui=rj_ui)
    for n in range(int(settle_words) + int(count_words)):
        sj.counting = n >= settle_words
        codes_q.append(tr.codes())
        d, e = sj.word(codes_q.popleft())
        words_q.append((int(d @ POW2), int(e @ POW2)))
        d, e = words_q.popleft()
        tr.step(d, e, cdr_en=cdr_en)
    return sj.count()


def _is_real(x):
    return isinstance(x, numbers.Real) and not isinstance(x, bool)


def check_inputs(amplitude_uipp, freq_hz, count_words=COUNT_WORDS, settle_words=SETTLE_WORDS):
    """Clear messages for inputs the run can't take."""
    if not (_is_real(amplitude_uipp) and math.isfinite(amplitude_uipp) and amplitude_uipp >= 0):
        raise ValueError(f"jtol: the amplitude must be a finite number >= 0 UIpp, not {amplitude_uipp!r}")
    if not (_is_real(freq_hz) and math.isfinite(freq_hz) and freq_hz > 0):
        raise ValueError(f"jtol: the jitter frequency must be a finite number > 0 Hz, not {freq_hz!r}")
    if int(settle_words) < 0 or int(count_words) < 1:
        raise ValueError(f"jtol: settle_words >= 0 and count_words >= 1 (got {settle_words}, {count_words})")
    periods = count_words * WORD_S * freq_hz
    if periods < MIN_PERIODS:
        raise ValueError(f"jtol: {count_words} words hold {periods:.2f} periods of {freq_hz:.3g} Hz; the count "
                         f"needs at least {MIN_PERIODS} (more words or a higher frequency)")


# ---------------------------------------------------------------------------------------------- search
def tolerance_uipp(evaluations):
    """From (A, failed samples) pairs in any order: the largest passing A below the smallest failing A (0 when
    the smallest amplitude tried fails)."""
    ev = [(float(a), int(f)) for a, f in evaluations]
    if not ev:
        raise ValueError("tolerance_uipp: no amplitudes evaluated")
    first_fail = min((a for a, f in ev if f > 0), default=math.inf)
    return max((a for a, f in ev if f == 0 and a < first_fail), default=0.0)


def search_uipp(failed_at, res_uipp=RES_UIPP, a_start_uipp=A_START_UIPP, a_max_uipp=A_MAX_UIPP):
    """The search of the module docstring on the grid i x res_uipp; failed_at(A) -> failed samples.
    Returns (tolerance, evaluations [(A, failed)] in the order run, ceiling_reached)."""
    if not (res_uipp > 0 and a_start_uipp >= res_uipp and a_max_uipp >= a_start_uipp):
        raise ValueError("search_uipp: 0 < res_uipp <= a_start_uipp <= a_max_uipp")
    ev = []

    def passes(i):
        a = round(i * res_uipp, 9)
        f = int(failed_at(a))
        ev.append((a, f))
        return f == 0

    if not passes(0):
        return 0.0, ev, False
    lo, hi = 0, int(round(a_start_uipp / res_uipp))
    i_max = int(round(a_max_uipp / res_uipp))
    while passes(hi):
        if hi >= i_max:
            return tolerance_uipp(ev), ev, True
        lo, hi = hi, min(2 * hi, i_max)
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if passes(mid):
            lo = mid
        else:
            hi = mid
    return tolerance_uipp(ev), ev, False


@dataclass
class Jtol:
    freq_hz: float
    uipp: float
    evaluations: list                    # (A, SjCount) in the order run
    span_ui: tuple                       # (tau_lo, tau_hi) - tau_c, UI
    width_ui: float                      # tau_hi - tau_lo, UI (the timing margin)
    lock_ui: float                       # the A = 0 run's mean phase error about the span's middle, UI
    ceiling: bool = False
    settle_words: int = SETTLE_WORDS
    count_words: int = COUNT_WORDS
    cpu_s: float = 0.0

    @property
    def words_run(self):
        return len(self.evaluations) * (self.settle_words + self.count_words)


def statistical_span_s(lane, codes, bathtub=None, noise_mv=NOISE_MV, rj_ui=RJ_UI):
    """[tau_lo, tau_hi] of the statistical eye at the trained codes; bathtub=(tau_s, ber) when already run."""
    if bathtub is None:
        from model import eye
        bathtub = eye.bathtub(lane, codes.ctle, codes.vga, noise_mv=noise_mv, rj_ui=rj_ui)
    span = open_span_s(*bathtub)
    if span is None:
        raise ValueError("jtol: the statistical eye has no delay with BER <= 1e-12 at the trained codes")
    return span


def jtol_uipp(lane, result, freq_hz=FREQ_ROW_HZ, *, bathtub=None, settle_words=SETTLE_WORDS,
              count_words=COUNT_WORDS, res_uipp=RES_UIPP, seed=SEED, noise_mv=NOISE_MV, rj_ui=RJ_UI,
              cdr_en=True, span_s=None):
    """Jitter tolerance at freq_hz (module docstring) from a training that ended done. Returns a Jtol."""
    if result is None or result.trainer is None or not result.status.get("done"):
        raise ValueError("jtol: the lane's training did not end done (jitter tolerance needs the trained loops)")
    check_inputs(0.0, freq_hz, count_words, settle_words)
    t_cpu = time.process_time()
    span = span_s or statistical_span_s(lane, result.codes, bathtub, noise_mv, rj_ui)
    counts = []

    def failed_at(a):
        c = sj_run(lane, result, a, freq_hz, span, settle_words=settle_words, count_words=count_words,
                   seed=seed, noise_mv=noise_mv, rj_ui=rj_ui, cdr_en=cdr_en)
        counts.append((a, c))
        return c.failed

    uipp, _, ceiling = search_uipp(failed_at, res_uipp)
    tau_c = 0.5 * (span[0] + span[1])
    c0 = counts[0][1]
    return Jtol(freq_hz=float(freq_hz), uipp=uipp, evaluations=counts,
                span_ui=((span[0] - tau_c) / UI_S, (span[1] - tau_c) / UI_S),
                width_ui=(span[1] - span[0]) / UI_S, lock_ui=c0.mean_ui,
                ceiling=ceiling, settle_words=int(settle_words), count_words=int(count_words),
                cpu_s=time.process_time() - t_cpu)


def jtol_curve(lane, result, freqs_hz=CURVE_HZ, **kw):
    """jtol_uipp at each frequency, the statistical span computed once."""
    span = kw.pop("span_s", None) or statistical_span_s(lane, result.codes, kw.pop("bathtub", None))
    return [jtol_uipp(lane, result, f, span_s=span, **kw) for f in freqs_hz]


def describe(j: Jtol) -> str:
    """One info line: the figure's search and count."""
    last_fail = min((a for a, c in j.evaluations if not c.passed), default=None)
    fail_c = next((c for a, c in j.evaluations if a == last_fail), None)
    why = "" if fail_c is None else (f"; {last_fail:.2f} UIpp failed: {fail_c.outside} samples outside the span, "
                                    f"{fail_c.bit_errors} bit errors")
    return (f"{j.freq_hz / 1e6:g} MHz: {j.uipp:.2f} UIpp{' (the search ceiling)' if j.ceiling else ''}, "
            f"{len(j.evaluations)} amplitudes of {j.settle_words} + {j.count_words} words "
            f"({j.count_words * WORD_BITS} bits counted each); 1e-12 span {j.span_ui[0]:+.3f} to "
            f"{j.span_ui[1]:+.3f} UI about its middle (width {j.width_ui:.3f}), CDR at {j.lock_ui:+.3f} UI with no "
            f"jitter{why}; cpu {j.cpu_s:.1f} s")


# ---------------------------------------------------------------------------------------------- make jtol
def main(argv=None):
    """make jtol: the curve at CURVE_HZ from a saved model.npz: train, then jtol_curve; writes a .npz of the
    curve (for model/plot_jtol.py) and the markdown table."""
    import argparse
    import subprocess
    import textwrap
    from pathlib import Path

    from model import train as training
    from model.lane import ModelLane

    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("model", help="model.npz saved by bench model (signoff sim signoff/rx.toml model)")
    ap.add_argument("--run", default="", help="the run that built the model, for the table")
    ap.add_argument("--npz", required=True, help="output: the curve")
    ap.add_argument("--md", required=True, help="output: the markdown table")
    args = ap.parse_args(argv)
    root = Path(__file__).resolve().parents[1]
    t_cpu = time.process_time()
    lane = ModelLane.load(args.model)
    lane.configure(seed=1)
    result = training.train(lane)
    if not result.status["done"]:
        raise SystemExit(f"jtol: the model's training at {lane.corner} did not end done: {result.status}")
    curve = jtol_curve(lane, result)
    for j in curve:
        print("info: jtol: " + describe(j))
    cpu = time.process_time() - t_cpu
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
        commit += " with uncommitted changes" if dirty else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown commit"
    c = result.codes
    np.savez(args.npz, freq_hz=np.array([j.freq_hz for j in curve]), uipp=np.array([j.uipp for j in curve]),
             width_ui=curve[0].width_ui, lock_ui=curve[0].lock_ui, span_ui=np.array(curve[0].span_ui),
             corner=lane.corner, run=args.run, commit=commit, count_words=COUNT_WORDS, settle_words=SETTLE_WORDS)
    j0 = curve[0]
    paragraphs = [
        "Generated by model/jtol.py (`make jtol`); the plot doc/jtol.png by model/plot_jtol.py. Do not edit by hand.",
        f"Run: the model built by `{args.run or args.model}` ({lane.corner}), on {commit}; the model's own training "
        f"(model/train.py, seed 1) ended done in {result.words} words at CTLE {c.ctle}, VGA {c.vga}, PI {c.pi}; "
        f"then, for each frequency, the search of model/jtol.py. CPU {cpu:.0f} s for the training and the curve.",
        f"Method (model/jtol.py): sinusoidal jitter phi_n = (A/2) sin(2 pi f n UI) on the far end's bit times, the "
        f"trainer in mission with its CDR and dLev loops running, 2 mV rms noise and 0.02 UI rms random jitter (seed "
        f"{SEED}). {SETTLE_WORDS} words settle, then {COUNT_WORDS} words are counted. A passes when every counted "
        f"sample's phase error stays inside the statistical eye's 1e-12 span at the trained codes "
        f"({j0.span_ui[0]:+.3f} to {j0.span_ui[1]:+.3f} UI about its middle, width {j0.width_ui:.3f} UI; the CDR "
        f"sits at {j0.lock_ui:+.3f} UI with no jitter, so a frozen loop would tolerate "
        f"{2 * min(j0.span_ui[1] - j0.lock_ui, j0.lock_ui - j0.span_ui[0]):.2f} UIpp) and no data bit is wrong. The "
        f"tolerance is the largest passing A on a grid of {RES_UIPP} UIpp below the smallest failing one (A = 0, "
        f"then {A_START_UIPP} UIpp doubled while it passes, then bisection)."]
    rows = "\n".join(f"| {j.freq_hz / 1e6:g} | {j.uipp:.2f}{' (ceiling)' if j.ceiling else ''} | "
                     f"{j.count_words} ({j.count_words * WORD_BITS} bits) | {len(j.evaluations)} | "
                     f"{j.cpu_s:.1f} |" for j in curve)
    text = (f"# Jitter tolerance of the model's lane at {lane.corner}\n\n"
            + "\n\n".join(textwrap.fill(t, 115, break_on_hyphens=False) for t in paragraphs)
            + "\n\n| Frequency (MHz) | Tolerance (UIpp) | Words counted | Amplitudes run | CPU (s) |\n"
            + "|---|---|---|---|---|\n" + rows + "\n")
    Path(args.md).write_text(text)
    print(f"info: jtol: wrote {args.npz} and {args.md}; cpu {cpu:.0f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
