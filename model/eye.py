"""Eyes of the model's lane at given codes: the PRBS7 eye with no noise (the transistor lane's definition) and
the statistical eye with noise and random jitter (bathtub, timing margin).

PRBS7 eye: the far end's bits from seed 0x7F launched at T0 + n UI (as the bench TX), the slicer input
v(t) of model/lane.py, sampled at T0 + n UI + tau over the 127 counted bits after the 16-bit preamble;
height(tau) = min over 1s - max over 0s; the eye is the best tau's height.

Statistical eye: over one PRBS7 period of bits (every pattern of the sequence), with input-referred noise
n ~ N(0, sigma_n^2) and sampling jitter j ~ N(0, sigma_j^2), the bit error ratio at a sampling delay tau
against the threshold V_t (0 V: the data slicers after trim) is

    BER(tau) = 1/127 sum_n  integral phi(j / sigma_j) / sigma_j  Q( a_n (v_n(tau + j) - V_t) / sigma_n ) dj

(a_n = +-1 the bit, Q the normal tail), the integral taken on a grid of 1 ps over +-8 sigma_j. The bathtub is
BER(tau); the timing margin is the width (UI) of the span around the best tau where BER <= 1e-12.
"""
import numpy as np
from scipy.special import ndtr

from model.lane import T0_S, UI_S
from model.measure import COUNTED_BITS, PREAMBLE_BITS, counted_range
from model.prbs import PRBS7_PERIOD_BITS, prbs7

TX_SEED = 0x7F
SENT_BITS = 160
BER_TARGET = 1e-12


def tx_bits(n_bits=SENT_BITS):
    return prbs7(n_bits, seed=TX_SEED)


def pulse_at_slicer(lane, ctle, vga, light=False):
    """(t_s, p_v): the pulse response at the slicer input (t after the pulse's launch)."""
    return lane.pulse(ctle, vga, light=light)


def waveform(lane, ctle, vga, tau_s, bits_n, light=False):
    """v(T0 + n UI + tau) for the bit indices bits_n and delays tau_s: array (len(tau_s), len(bits_n))."""
    tau = np.atleast_1d(np.asarray(tau_s, dtype=float))
    n = np.asarray(bits_n)
    t = T0_S + n[None, :] * UI_S + tau[:, None]
    return lane.signal_v(t.ravel(), ctle, vga, light=light).reshape(t.shape)


def prbs7_eye_scan(lane, ctle, vga, tau_s, light=False):
    """Eye height (V) at each delay tau over the counted bits (no noise)."""
    bits = tx_bits()
    n = counted_range()
    s = waveform(lane, ctle, vga, tau_s, n, light)
    ones = bits[n] == 1
    return s[:, ones].min(axis=1) - s[:, ~ones].max(axis=1)


def prbs7_eye(lane, ctle, vga, step_s=2e-12, light=False):
    """(tau, height): the best sampling delay (s, 0 to 8 UI after a bit's launch, as benches/lane.py's
    best_eye) and the PRBS7 eye height there (V), no noise."""
    tau = np.arange(0.0, 8 * UI_S, step_s)
    h = prbs7_eye_scan(lane, ctle, vga, tau, light)
    i = int(np.argmax(h))
    lo, hi = i, i                                   # the middle of a flat top (an eye with no ISI)
    while lo > 0 and h[lo - 1] >= h[i] - 1e-9:
        lo -= 1
    while hi < h.size - 1 and h[hi + 1] >= h[i] - 1e-9:
        hi += 1
    i = (lo + hi) // 2
    return float(tau[i]), float(h[i])


def eye_at_code(lane, ctle, vga, pi_code, light=False):
    """PRBS7 eye height (V) at the sampling instant of a PI code (the even slicers'), no noise."""
    tau0 = lane.sampling_delay_s(pi_code)
    taus = tau0 + UI_S * np.arange(0, 16)
    return float(np.max(prbs7_eye_scan(lane, ctle, vga, taus, light)))


def bathtub(lane, ctle, vga, noise_mv=2.0, rj_ui=0.02, threshold_mv=0.0, step_s=1e-12, light=False):
    """(tau_s, ber): BER(tau) of the module docstring over one UI centred on the best PRBS7 eye."""
    tau_best, _ = prbs7_eye(lane, ctle, vga, light=light)
    sigma_j = rj_ui * UI_S
    m = int(np.ceil(8 * sigma_j / step_s)) if sigma_j > 0 else 0
    j = step_s * np.arange(-m, m + 1)
    w = np.exp(-0.5 * (j / sigma_j) ** 2) if m else np.ones(1)
    w = w / w.sum()
    tau = tau_best + step_s * np.arange(-int(UI_S / 2 / step_s), int(UI_S / 2 / step_s) + 1)
    grid = tau_best + step_s * np.arange(-int(UI_S / 2 / step_s) - m, int(UI_S / 2 / step_s) + m + 1)
    n = PREAMBLE_BITS + COUNTED_BITS + np.arange(PRBS7_PERIOD_BITS)     # one whole period, steady state
    a = 2.0 * prbs7(n[-1] + 1, seed=TX_SEED)[n].astype(float) - 1.0
    v = waveform(lane, ctle, vga, grid, n, light)                      # (len(grid), 127)
    sigma_n = noise_mv * 1e-3
    q = ndtr(-(a[None, :] * (v - threshold_mv * 1e-3)) / sigma_n)        # error probability, no jitter
    per_tau = q.mean(axis=1)
    ber = np.convolve(per_tau, w[::-1], mode="valid")                  # average over the jitter
    return tau, ber


def timing_margin_ui(tau_s, ber, target=BER_TARGET):
    """Width (UI) of the contiguous span around the lowest BER where BER <= target (0 when none)."""
    ber = np.asarray(ber)
    i = int(np.argmin(ber))
    if ber[i] > target:
        return 0.0
    lo = i
    while lo > 0 and ber[lo - 1] <= target:
        lo -= 1
    hi = i
    while hi < ber.size - 1 and ber[hi + 1] <= target:
        hi += 1
    if lo == 0 or hi == ber.size - 1:
        raise ValueError("the open span reaches the scan's edge: scan a wider span")
    return float((tau_s[hi] - tau_s[lo]) / UI_S)
