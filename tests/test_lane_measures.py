"""The measures that the model and the lane bench share (model/measure.py) and the lane bench's PI code choice,
on synthetic waveforms: bit counting, eye height, Mueller-Muller lock, energy, and failing inputs.

These inputs are made here from PRBS7 and known delays, so each expected figure follows from the construction.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest  # noqa: E402

from benches import lane  # noqa: E402
from model import measure  # noqa: E402
from model.prbs import prbs7  # noqa: E402


def _nrz(bits, delay_s, amp_v=0.2, dt_s=2e-12, t_stop_s=90e-9):
    """An ideal NRZ waveform of the bits (+-amp_v, steps), launched at T0 and delayed by delay_s."""
    t = np.arange(0.0, t_stop_s, dt_s)
    idx = np.floor((t - measure.T0_S - delay_s) / measure.UI_S).astype(int)
    idx = np.clip(idx, -1, len(bits) - 1)
    v = np.where(idx >= 0, np.where(bits[np.maximum(idx, 0)] == 1, amp_v, -amp_v), 0.0)
    return t, v


def test_gray_code_changes_one_bit_a_step_and_wraps():
    for k in range(64):
        diff = lane.gray(k) ^ lane.gray((k + 1) % 64)
        assert bin(diff).count("1") == 1


def test_eye_of_a_clean_delayed_nrz_is_its_full_height_at_the_right_delay():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    t, v = _nrz(bits, delay_s=2.3e-9)
    tau, h, _, _ = measure.best_eye(t, v, bits)
    assert abs(h - 0.4) < 1e-6
    # the eye is open over the whole bit after the delay: the best delay lies inside it
    assert 2.3e-9 < tau < 2.3e-9 + measure.UI_S


def test_eye_is_negative_when_the_data_do_not_match():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    t, v = _nrz(1 - bits, delay_s=0.0)
    h = measure.eye_scan(t, v, bits, np.array([0.25e-9]))
    assert h[0] < 0


def test_count_errors_finds_the_lag_and_counts_flips():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    stream = np.r_[np.zeros(13, dtype=int), bits]          # 13 bits of pipeline garbage in front
    errors, compared, lag = measure.count_errors(stream, bits)
    assert (errors, compared, lag) == (0, 127, 13)
    flipped = stream.copy()
    flipped[13 + 20] ^= 1
    flipped[13 + 100] ^= 1
    errors, compared, lag = measure.count_errors(flipped, bits)
    assert (errors, compared, lag) == (2, 127, 13)


def test_swapped_demux_pairs_are_counted_as_errors():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    words = bits[: 152].reshape(-1, 8).copy()
    differ = words[:, 0] != words[:, 1]
    words[:, [0, 1]] = words[:, [1, 0]]
    errors, compared, lag = measure.count_errors(words.ravel(), bits)
    # every word whose first two bits differ gives two errors over the counted bits 16..142 (words 2..17)
    expected = 2 * int(np.sum(differ[2:18]))
    assert (compared, lag) == (127, 0) and errors == expected > 0


def test_energy_of_a_constant_current():
    t = np.linspace(0, 90e-9, 9001)
    w = {"time": t, "i(vrx)": np.full_like(t, -10e-3)}      # 10 mA drawn from the supply
    e = measure.energy_pj_per_bit(w, 1.8, 2e-9)
    assert abs(e - 1.8 * 10e-3 * measure.UI_S * 1e12) < 1e-9   # 9 pJ/bit


def _linear(bits, pulse, delay_s, dt_s=1e-12, t_stop_s=90e-9):
    """v(t) = sum_n a_n p(t - T0 - delay - n UI) with a_n = +-1 and p given as (t, v) pairs on a 1-UI grid
    (linear between them): a waveform with known cursors."""
    t = np.arange(0.0, t_stop_s, dt_s)
    v = np.zeros_like(t)
    a = 2.0 * bits - 1.0
    for n, an in enumerate(a):
        v += an * np.interp(t - measure.T0_S - delay_s - n * measure.UI_S, pulse[0], pulse[1], left=0, right=0)
    return t, v


def _cursor_pulse(h_m1, h0, h1):
    """A triangular pulse sampled at -1, 0, +1 UI about its peak at 1 UI after its start: cursors h(-1) (the
    pre-cursor, seen one UI before the main one), h0, h(1) (the post-cursor)."""
    ui = measure.UI_S
    return np.array([0.0, ui, 2 * ui, 3 * ui, 4 * ui]), np.array([0.0, h_m1, h0, h1, 0.0])


def test_mm_lock_of_a_symmetric_pulse_is_its_peak():
    """Equal pre- and post-cursors: h(-1) = h(1) at the peak, so the lock is where the main cursor is."""
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    t, v = _linear(bits, _cursor_pulse(0.05, 0.2, 0.05), delay_s=1.3e-9)
    peak = 1.3e-9 + 2 * measure.UI_S
    tau = measure.mm_lock_delay(t, v, bits, tau_best_s=peak - 30e-12)
    assert abs(tau - peak) < 3e-12


def test_mm_lock_moves_towards_the_larger_post_cursor_and_back():
    """A larger post-cursor h(1) makes h(-1) = h(1) later than the peak; a larger pre-cursor, earlier."""
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    peak = 1.3e-9 + 2 * measure.UI_S
    t, v = _linear(bits, _cursor_pulse(0.02, 0.2, 0.08), delay_s=1.3e-9)
    late = measure.mm_lock_delay(t, v, bits, tau_best_s=peak)
    t, v = _linear(bits, _cursor_pulse(0.08, 0.2, 0.02), delay_s=1.3e-9)
    early = measure.mm_lock_delay(t, v, bits, tau_best_s=peak)
    assert early < peak - 20e-12 and late > peak + 20e-12
    # on the triangle, h(-1)(tau) = h(1)(tau) where 0.02 + 0.18 x = 0.08 - 0.08 x, x = tau / UI after the peak;
    # the sign-sign detector (with dLev at the median of the 1s) turns within 10 ps of it over 127 bits
    assert abs(late - (peak + 0.06 / 0.26 * measure.UI_S)) < 10e-12


def test_mm_lock_fails_without_a_crossing():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    t = np.arange(0.0, 90e-9, 1e-12)
    v = np.full_like(t, 0.1)                          # no data at all
    with pytest.raises(measure.MeasureFailed):
        measure.mm_lock_delay(t, v, bits, tau_best_s=2e-9)


def test_eye_picks_the_worst_sample_either_way():
    """The eye is set by the lowest 1 and the highest 0, whichever bit holds them."""
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    t, v = _nrz(bits, delay_s=0.0)
    n = measure.counted_range()
    tau = 0.25e-9
    i_one = n[bits[n] == 1][5]
    i_zero = n[bits[n] == 0][7]
    for low_one, high_zero in ((0.15, -0.05), (0.05, -0.15)):
        w = v.copy()
        w[np.abs(t - (measure.T0_S + i_one * measure.UI_S + tau)) < 2e-12] = low_one
        w[np.abs(t - (measure.T0_S + i_zero * measure.UI_S + tau)) < 2e-12] = high_zero
        h = measure.eye_scan(t, w, bits, np.array([tau]))[0]
        assert abs(h - (low_one - high_zero)) < 1e-9


def test_garbled_waveforms_fail_clearly():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    t, v = _nrz(bits, delay_s=0.0)
    bad = v.copy()
    bad[5000] = np.nan
    with pytest.raises(measure.MeasureFailed, match="non-finite"):
        measure.best_eye(t, bad, bits)
    with pytest.raises(measure.MeasureFailed, match="times"):
        measure.eye_scan(t, v[:-1], bits, np.array([0.2e-9]))
    with pytest.raises(measure.MeasureFailed, match="too short"):
        measure.best_eye(t[:1000], v[:1000], bits)
    with pytest.raises(measure.MeasureFailed, match="lacks"):
        measure.demux_stream({"time": t}, 1.8)
    with pytest.raises(measure.MeasureFailed, match="lacks"):
        measure.energy_pj_per_bit({"time": t}, 1.8, 0.0)
    with pytest.raises(measure.MeasureFailed, match="too short"):
        measure.count_errors(np.zeros(20, dtype=int), bits)


def test_rising_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.rising_crossings(t, v, 0.5), [0.5, 2.5])


def test_demux_stream_reads_d0_first_at_each_clk250_rise():
    t = np.arange(0.0, 40e-9, 10e-12)
    clk = np.where((t % 4e-9) >= 2e-9, 1.8, 0.0)            # rises at 2 ns + 4k ns
    words = [[1, 0, 0, 1, 1, 1, 0, 0], [0, 1, 0, 1, 0, 1, 0, 1]]
    w = {"time": t, "v(clk250)": clk}
    for j in range(8):
        # the first word from 10 to 14 ns, the second after it (the stream starts 4 ns after the reset)
        w[f"v(d{j})"] = np.where(t < 14e-9, 1.8 * words[0][j], 1.8 * words[1][j])
    stream = measure.demux_stream(w, 1.8)
    edges = measure.rising_crossings(t, clk, 0.9)
    n_before = int(np.sum((edges > measure.RSTB_RELEASE_S + 4e-9) & (edges < 14e-9)))
    assert list(stream[:8]) == words[0] and list(stream[8 * n_before:8 * n_before + 8]) == words[1]
