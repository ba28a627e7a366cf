"""The lane bench's measurements on synthetic waveforms: bit counting, eye height, PI code choice, energy.

These inputs are made here from PRBS7 and known delays, so each expected figure follows from the construction.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import lane  # noqa: E402
from model.prbs import prbs7  # noqa: E402


def _nrz(bits, delay_s, amp_v=0.2, dt_s=2e-12, t_stop_s=90e-9):
    """An ideal NRZ waveform of the bits (+-amp_v, steps), launched at T0 and delayed by delay_s."""
    t = np.arange(0.0, t_stop_s, dt_s)
    idx = np.floor((t - lane.T0_S - delay_s) / lane.UI_S).astype(int)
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
    tau, h, _, _ = lane.best_eye(t, v, bits)
    assert abs(h - 0.4) < 1e-6
    # the eye is open over the whole bit after the delay: the best delay lies inside it
    assert 2.3e-9 < tau < 2.3e-9 + lane.UI_S


def test_eye_is_negative_when_the_data_do_not_match():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    t, v = _nrz(1 - bits, delay_s=0.0)
    h = lane.eye_scan(t, v, bits, np.array([0.25e-9]))
    assert h[0] < 0


def test_count_errors_finds_the_lag_and_counts_flips():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    stream = np.r_[np.zeros(13, dtype=int), bits]          # 13 bits of pipeline garbage in front
    errors, compared, lag = lane.count_errors(stream, bits)
    assert (errors, compared, lag) == (0, 127, 13)
    flipped = stream.copy()
    flipped[13 + 20] ^= 1
    flipped[13 + 100] ^= 1
    errors, compared, lag = lane.count_errors(flipped, bits)
    assert (errors, compared, lag) == (2, 127, 13)


def test_swapped_demux_pairs_are_counted_as_errors():
    bits = prbs7(lane.SENT_BITS, seed=lane.TX_SEED)
    words = bits[: 152].reshape(-1, 8).copy()
    differ = words[:, 0] != words[:, 1]
    words[:, [0, 1]] = words[:, [1, 0]]
    errors, compared, lag = lane.count_errors(words.ravel(), bits)
    # every word whose first two bits differ gives two errors over the counted bits 16..142 (words 2..17)
    expected = 2 * int(np.sum(differ[2:18]))
    assert (compared, lag) == (127, 0) and errors == expected > 0


def test_pi_code_lands_on_the_eye_centre_modulo_one_ui():
    phase = np.arange(64) * 5.625 + 10.0          # an ideal table with a 10 deg offset
    code, miss = lane.pick_pi_code(phase, tau_s=2.2e-9, t_i0_s=0.0)
    t_ck = phase[code] / 360 * lane.CLK_PERIOD_S
    want = (lane.T0_S + 2.2e-9) % lane.UI_S
    assert abs(((t_ck - want + lane.UI_S / 2) % lane.UI_S) - lane.UI_S / 2) <= 15.7e-12 / 2 + 1e-15
    assert miss <= 15.7e-12 / 2


def test_energy_of_a_constant_current():
    t = np.linspace(0, 90e-9, 9001)
    w = {"time": t, "i(vrx)": np.full_like(t, -10e-3)}      # 10 mA drawn from the supply
    e = lane.energy_pj_per_bit(w, 1.8, 2e-9)
    assert abs(e - 1.8 * 10e-3 * lane.UI_S * 1e12) < 1e-9   # 9 pJ/bit
