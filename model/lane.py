"""The analog lane as the logic sees it, one 16-bit word at a time (architecture, "Model").

Signal at the slicer input (differential, V), bits a_n = +-1 launched by the far end at t_n = T0 + (n + phi) UI:

    v(t) = c_v tanh( sum_n a_n p_cv(t - t_n) / c_v ) + n(t),      n ~ N(0, sigma_n^2)

p_cv is the pulse response at the slicer input at CTLE code c and VGA code v (a 1-UI pulse of +400 mV, half
the TX's 800 mVppd, through channel, termination, CTLE and VGA; p_cv(0) is its value at the pulse's launch
and it is stored from pulse_t0_s on), c_v the VGA code's large-signal clip level, phi the far end's phase
(UI). A word w is sampled at ck's rising edges, even bits on ck and odd bits on ckb, half a period later:

    t_s = t_I + (8 w + W0) T_ck + theta(k) + t_slicer + s UI + e_s,    s = 0..15,   e_s ~ N(0, sigma_j^2)

t_I is a rising crossing of the bench's I clock, theta(k) the PI table (ck rise after I rise at PI code k,
unwrapped over the code's wraps), t_slicer the slicer's sampling delay, W0 a fixed count of periods that
puts word 0 past the far end's first bits. A slicer decides 1 when

    v(t_s) > V_thr + V_off + (trim - 32) V_trim

with V_thr = 0 for the data slicers and the threshold DAC's table at the error slicers' codes. Codes that
the logic drives take effect latency_words words later (the PI's retiming and the demux; design review LR6).
With cal the slicers see 0 V plus noise; with no signal the slicers see noise alone. word() takes the jitter
to first order (the pulse's slope at the nominal instant, tabulated per code and phase); signal_v() is exact.
"""
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from model.prbs import PRBS7_PERIOD_BITS, prbs7

UI_S = 500e-12               # 2 GBd
CLK_S = 1e-9                 # ck period (half rate)
T0_S = 1e-9                  # the bench TX starts its bits at 1 ns (benches/lane.py)
WORD_BITS = 16
PERIODS_PER_WORD = WORD_BITS // 2
TX_SEED = 0x7F               # the bench TX's PRBS7 seed
SLICERS = ("de", "do", "ee", "eo")
TRIM_NONE = 32


@dataclass
class Codes:                      # what the logic drives into the analog lane, as plain integers
    ctle: int = 4                 # 0..7
    vga: int = 0                  # 0..7
    pi: int = 0                   # PI phase code k, 0..63, binary (the RTL's port carries Gray; the tb decodes it)
    thr_e: int = 32               # even error slicer's threshold code, 0..63 (63 most positive)
    thr_o: int = 32               # odd error slicer's threshold code
    trim: tuple = (32, 32, 32, 32)  # de, do, ee, eo trims, offset-binary (32 = none)
    cal: bool = False             # inputs shorted to their common mode


# the arrays and numbers that make a lane; save() writes exactly these, load() reads them back
_FIELDS = ("pulse_v", "pulse_light_v", "pulse_t0_s", "pulse_dt_s", "clip_v", "pi_phase_s", "t_i_s",
           "slicer_delay_s", "thr_table_mv", "trim_step_mv", "offset_mv", "latency_words", "corner")


@dataclass
class ModelLane:
    pulse_v: np.ndarray           # (8 ctle, 8 vga, N): pulse response at the slicer input, V
    pulse_light_v: np.ndarray     # the same through the lighter channel (design review DR2)
    pulse_t0_s: float             # time of pulse_v[..., 0] after the pulse's launch
    pulse_dt_s: float             # sample step of pulse_v
    clip_v: np.ndarray            # (8,): each VGA code's clip level c_v, V
    pi_phase_s: np.ndarray        # (64,): ck rise after the I clock's rise at each PI code, in [0, T_ck)
    t_i_s: float                  # a rising crossing of the I clock, modulo T_ck
    slicer_delay_s: float         # ck rise to the slicer's sampling instant
    thr_table_mv: np.ndarray      # (64,): error threshold, input-referred, at each threshold code
    trim_step_mv: float           # input-referred threshold step of one trim code
    offset_mv: np.ndarray         # (4,): raw slicer offsets de, do, ee, eo (threshold shift at trim 32)
    latency_words: int            # words from a code change to the first word that shows it (LR6)
    corner: str = "synthetic"
    _state: dict = field(default_factory=dict, repr=False)

    def __post_init__(self):
        self.pulse_v = np.asarray(self.pulse_v, dtype=float)
        self.pulse_light_v = np.asarray(self.pulse_light_v, dtype=float)
        self.clip_v = np.asarray(self.clip_v, dtype=float)
        self.pi_phase_s = np.asarray(self.pi_phase_s, dtype=float) % CLK_S
        self.thr_table_mv = np.asarray(self.thr_table_mv, dtype=float)
        self.offset_mv = np.asarray(self.offset_mv, dtype=float)
        self.pulse_t0_s, self.pulse_dt_s = float(self.pulse_t0_s), float(self.pulse_dt_s)
        self.t_i_s, self.slicer_delay_s = float(self.t_i_s) % CLK_S, float(self.slicer_delay_s)
        self.trim_step_mv, self.latency_words = float(self.trim_step_mv), int(self.latency_words)
        self.corner = str(self.corner)
        shapes = {"pulse_v": (8, 8), "pulse_light_v": (8, 8), "clip_v": (8,), "pi_phase_s": (64,),
                  "thr_table_mv": (64,), "offset_mv": (4,)}
        for name, lead in shapes.items():
            if getattr(self, name).shape[:len(lead)] != lead:
                raise ValueError(f"ModelLane.{name} has shape {getattr(self, name).shape}, wants {lead}...")
        if self.pulse_v.shape != self.pulse_light_v.shape or self.pulse_dt_s <= 0 or self.latency_words < 0:
            raise ValueError("ModelLane: pulse shapes differ, or a non-positive step, or a negative latency")
        # theta(k) unwrapped: code k + 64 m lies m periods after code k
        step = (np.diff(self.pi_phase_s, append=self.pi_phase_s[0] + CLK_S) + CLK_S / 2) % CLK_S - CLK_S / 2
        self._theta_s = self.pi_phase_s[0] + np.r_[0.0, np.cumsum(step[:-1])]
        if abs(np.sum(step) - CLK_S) > CLK_S / 4:
            raise ValueError("ModelLane.pi_phase_s does not turn once over the 64 codes")
        span_s = self.pulse_t0_s + self.pulse_v.shape[-1] * self.pulse_dt_s
        self._w0 = int(np.ceil((T0_S + span_s + 0.5 * UI_S - self.t_i_s) / CLK_S)) + 2
        self._a = 2.0 * prbs7(PRBS7_PERIOD_BITS, seed=TX_SEED).astype(float) - 1.0
        self._taps = np.arange(int(np.ceil(span_s / UI_S)) + 2)
        self._a3 = np.tile(self._a, 3)
        self._s_minus_j = np.arange(WORD_BITS)[:, None] - self._taps[None, :]
        self._tap_cache = {}
        self._parity = np.arange(WORD_BITS) % 2
        self.configure()

    # ------------------------------------------------------------------------------------------- tables
    def thr_mv(self, code) -> float:
        """Input-referred error threshold at a threshold code, mV."""
        return float(self.thr_table_mv[int(code)])

    def trim_mv(self, code) -> float:
        """Threshold shift of a trim code (offset-binary, 32 = none; a higher code raises the threshold), mV."""
        return (int(code) - TRIM_NONE) * self.trim_step_mv

    def pulse(self, ctle, vga, light=False):
        """(t_s, p_v): the pulse response at the slicer input at the codes, t_s after the pulse's launch."""
        p = (self.pulse_light_v if light else self.pulse_v)[int(ctle), int(vga)]
        return self.pulse_t0_s + self.pulse_dt_s * np.arange(p.size), p

    def ck_time_s(self, k):
        """theta(k) + t_I: ck's rise at (unwrapped) PI code k, within the first periods, s."""
        k = int(k)
        return self.t_i_s + self._theta_s[k % 64] + (k // 64) * CLK_S

    def sampling_delay_s(self, k):
        """Sampling instant of the even slicers at PI code k after a bit's launch, modulo one UI: the tau of
        the lane bench's eye scan (t = T0 + n UI + tau) that this code samples at."""
        return (self.ck_time_s(k) + self.slicer_delay_s - T0_S) % UI_S

    # ------------------------------------------------------------------------------------------- file
    def save(self, path) -> None:
        np.savez(path, **{name: np.asarray(getattr(self, name)) for name in _FIELDS})

    @classmethod
    def load(cls, path) -> "ModelLane":
        with np.load(path, allow_pickle=False) as z:
            missing = [name for name in _FIELDS if name not in z.files]
            if missing:
                raise ValueError(f"{path}: not a saved ModelLane (missing {', '.join(missing)})")
            values = {name: z[name] for name in _FIELDS}
        for name in ("pulse_t0_s", "pulse_dt_s", "t_i_s", "slicer_delay_s", "trim_step_mv"):
            values[name] = float(values[name])
        values["latency_words"] = int(values["latency_words"])
        values["corner"] = str(values["corner"])
        return cls(**values)

    # ------------------------------------------------------------------------------------------- run
    def configure(self, *, seed=1, far_phase_ui=0.0, signal=True, light_channel=False,
                  slicer_offset_mv=None, noise_mv=2.0, rj_ui=0.02) -> None:
        """Restart the far end's PRBS7 and the noise generator (seeded) and set the case.

        signal=False: nothing at the pads; light_channel: the lighter channel (DR2); slicer_offset_mv: the
        four raw offsets (de, do, ee, eo), None = the model's own."""
        offsets = self.offset_mv if slicer_offset_mv is None else np.asarray(slicer_offset_mv, dtype=float)
        if offsets.shape != (4,):
            raise ValueError("slicer_offset_mv takes four offsets (de, do, ee, eo)")
        self._state = dict(rng=np.random.default_rng(seed), far_phase_ui=float(far_phase_ui),
                           signal=bool(signal), light=bool(light_channel), offsets_v=offsets * 1e-3,
                           noise_v=float(noise_mv) * 1e-3, rj_s=float(rj_ui) * UI_S, word=0,
                           pipe=deque(maxlen=self.latency_words + 1),
                           k=Codes().pi, refs={})
        first = Codes()
        self._state["pipe"].extend([(first.ctle, first.vga, first.pi, first.thr_e, first.thr_o,
                                     tuple(first.trim), first.cal)] * (self.latency_words + 1))

    @property
    def far_phase_ui(self) -> float:
        """The far end's phase now (UI)."""
        return self._state["far_phase_ui"]

    def set_far_phase(self, far_phase_ui) -> None:
        """Move the far end's phase (UI), keeping the bit stream, the noise generator and the codes."""
        self._state["far_phase_ui"] = float(far_phase_ui)

    def word(self, codes: Codes):
        """Take the codes the logic drives now; return the next word's 16 data and 16 error bits (uint8,
        index 0 the earliest; even indices from the even slicers on ck, odd from the odd ones on ckb)."""
        st = self._state
        # a snapshot, so that a Codes object changed in place later does not reach back into the pipeline
        st["pipe"].append((int(codes.ctle), int(codes.vga), int(codes.pi) % 64, int(codes.thr_e),
                           int(codes.thr_o), tuple(int(x) for x in codes.trim), bool(codes.cal)))
        ctle, vga, pi, thr_e, thr_o, trim, cal = st["pipe"][0]     # driven latency_words words ago
        st["k"] += (pi - st["k"] + 32) % 64 - 32            # unwrapped PI code: a wrap moves on, not back
        w = st["word"]
        st["word"] = w + 1
        r = st["rng"].standard_normal(3 * WORD_BITS)
        if cal:
            v_d = st["noise_v"] * r[:WORD_BITS]
            v_e = st["noise_v"] * r[WORD_BITS:2 * WORD_BITS]
        else:
            v_d = st["noise_v"] * r[:WORD_BITS]
            if st["signal"]:
                v_d = v_d + self._word_signal_v(w, st["k"], ctle, vga, st["light"], st["far_phase_ui"],
                                                st["rj_s"] * r[2 * WORD_BITS:])
            v_e = v_d
        refs = st["refs"].get((trim, thr_e, thr_o))
        if refs is None:                                     # each slicer's threshold, bit by bit
            trim_v = (np.array(trim, dtype=float) - TRIM_NONE) * self.trim_step_mv * 1e-3
            ref_v = st["offsets_v"] + trim_v                 # de, do, ee, eo
            thr_v = 1e-3 * np.array([self.thr_table_mv[thr_e], self.thr_table_mv[thr_o]])
            refs = st["refs"][(trim, thr_e, thr_o)] = (ref_v[:2][self._parity],
                                                       (ref_v[2:] + thr_v)[self._parity])
        return (v_d > refs[0]).view(np.uint8), (v_e > refs[1]).view(np.uint8)

    def signal_v(self, t_s, ctle, vga, light=False, far_phase_ui=0.0):
        """v(t) of the module docstring at the times t_s (no noise), clipped to the VGA code's level: the
        exact sum over the far end's bits (PRBS7 from seed 0x7F, launched from T0 on)."""
        t_s = np.atleast_1d(np.asarray(t_s, dtype=float))
        x = (t_s - T0_S) / UI_S - far_phase_ui               # in UI after bit 0's launch
        n = np.floor(x).astype(np.int64)[:, None] - self._taps[None, :]
        u = ((x[:, None] - n) * UI_S - self.pulse_t0_s) / self.pulse_dt_s
        p = (self.pulse_light_v if light else self.pulse_v)[int(ctle), int(vga)]
        i = np.floor(u).astype(np.int64)
        inside = (i >= 0) & (i < p.size - 1) & (n >= 0)
        i = np.where(inside, i, 0)
        f = u - i
        taps = np.where(inside, p[i] * (1.0 - f) + p[i + 1] * f, 0.0)
        s = np.sum(taps * self._a[n % PRBS7_PERIOD_BITS], axis=1)
        c_v = self.clip_v[int(vga)]
        return c_v * np.tanh(s / c_v)

    def _word_signal_v(self, w, k, ctle, vga, light, far_phase_ui, jitter_s):
        """v(t_s) of word w, to first order in the jitter: sum_j a_(n_s - j) (h_j + e_s h'_j), with the taps
        h_j = p(u + j UI) and their slopes at the codes' fractional phase u. The sums are tabulated once for
        each of the 127 positions of the word in the PRBS7 period, so that a word is a look-up."""
        key = (ctle, vga, light, k % 64, far_phase_ui)
        entry = self._tap_cache.get(key)
        if entry is None:
            if len(self._tap_cache) > 256:
                self._tap_cache.clear()
            x0 = (self.ck_time_s(k % 64) + self._w0 * CLK_S + self.slicer_delay_s - T0_S) / UI_S - far_phase_ui
            n0 = int(np.floor(x0))
            p = (self.pulse_light_v if light else self.pulse_v)[ctle, vga]
            t_p = self.pulse_t0_s + self.pulse_dt_s * np.arange(p.size)
            u = (x0 - n0 + self._taps) * UI_S
            taps = np.stack([np.interp(u, t_p, p, left=0.0, right=0.0),
                             np.interp(u, t_p, np.gradient(p, self.pulse_dt_s), left=0.0, right=0.0)], axis=1)
            base = np.arange(PRBS7_PERIOD_BITS) + PRBS7_PERIOD_BITS
            table = self._a3[base[:, None, None] + self._s_minus_j[None]] @ taps     # (127, 16, 2)
            entry = self._tap_cache[key] = (n0, table, float(self.clip_v[vga]))
        n0, table, c_v = entry
        hd = table[(n0 + 2 * (k // 64) + WORD_BITS * w) % PRBS7_PERIOD_BITS]
        return c_v * np.tanh((hd[:, 0] + jitter_s * hd[:, 1]) / c_v)

    # ------------------------------------------------------------------------------------------- stand-in
    @classmethod
    def synthetic(cls) -> "ModelLane":
        """A stand-in with made-up but plausible responses and tables, no ngspice.

        Channel: |H| = 10^(-(a_s sqrt(f/1 GHz) + a_d f/1 GHz)/20), 14.25 dB at 1 GHz (a_s 8, a_d 6.25 dB), 2 ns
        of delay; the lighter channel half that loss and delay. CTLE code c: peaking 13 c/7 dB at 1 GHz over
        DC from a zero below poles at 2.5 and 8 GHz, DC gain -8 c/7 dB. VGA code v: -6 + 2 v dB, two poles at
        4 GHz. Scaled so that the main cursor is 165 mV at CTLE 5, VGA 3 (the level the architecture expects
        after the VGA's 6 dB move, "Training, the logic bench and the lane's codes"). Clip 415 mV (370 at
        code 0), PI 15.625 ps a code with a 4 ps sinusoidal INL, slicer delay 35 ps, threshold DAC +-300 mV,
        trim 2.7 mV a code, offsets (12, -7, 21, -15) mV, latency 2 words."""
        dt = UI_S / 64
        n_fft = 8192                                        # 64 ns window at 7.8 ps
        f = np.fft.rfftfreq(n_fft, dt)
        fg = f / 1e9
        s = 2j * np.pi * f

        def channel(scale, delay_s):
            loss_db = scale * (8.0 * np.sqrt(fg) + 6.25 * fg)
            pad = 1.0 / (1.0 + s / (2 * np.pi * 6e9))
            return 10 ** (-loss_db / 20) * pad * np.exp(-s * delay_s)

        def ctle(c):
            pk = 10 ** (13.0 * c / 7 / 20)
            fp1, fp2 = 2.5, 8.0
            poles = np.abs(1 + 1j / fp1) * np.abs(1 + 1j / fp2)
            r = pk * poles
            fz = 1.0 / np.sqrt(max(r * r - 1.0, 1e-6))
            g_dc = 10 ** (-8.0 * c / 7 / 20)
            return g_dc * (1 + s / (2 * np.pi * fz * 1e9)) / (1 + s / (2 * np.pi * fp1 * 1e9)) \
                / (1 + s / (2 * np.pi * fp2 * 1e9))

        def vga(v):
            return 10 ** ((-6.0 + 2.0 * v) / 20) / (1 + s / (2 * np.pi * 4e9)) ** 2

        edge_s = 40e-12 / 0.6
        tx = 0.4 * UI_S * np.sinc(f * UI_S) * np.sinc(f * edge_s) * np.exp(-1j * np.pi * f * (UI_S + edge_s))
        t0, n_keep = 0.5e-9, 24 * 64                       # keep 0.5 ns to 12.5 ns after launch

        def pulses(scale, delay_s):
            out = np.empty((8, 8, n_keep))
            h_ch = channel(scale, delay_s) * tx
            for c in range(8):
                h_c = h_ch * ctle(c)
                for v in range(8):
                    y = np.fft.irfft(h_c * vga(v) / dt, n=n_fft)
                    i0 = int(round(t0 / dt))
                    out[c, v] = y[i0:i0 + n_keep]
            return out

        main = pulses(1.0, 2.0e-9)
        light = pulses(0.5, 1.0e-9)
        scale = 0.165 / main[5, 3].max()
        k = np.arange(64)
        return cls(pulse_v=main * scale, pulse_light_v=light * scale, pulse_t0_s=t0, pulse_dt_s=dt,
                   clip_v=np.r_[0.370, np.full(7, 0.415)],
                   pi_phase_s=(20e-12 + k * CLK_S / 64 + 4e-12 * np.sin(2 * np.pi * k / 16)) % CLK_S,
                   t_i_s=0.0, slicer_delay_s=35e-12,
                   thr_table_mv=(np.arange(64) - 31.5) * 600.0 / 63, trim_step_mv=2.7,
                   offset_mv=np.array([12.0, -7.0, 21.0, -15.0]), latency_words=2, corner="synthetic")
