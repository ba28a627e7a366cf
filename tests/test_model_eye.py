"""The model's eyes (model/eye.py) on the synthetic lane and on pulses with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import eye  # noqa: E402
from model.lane import UI_S, ModelLane  # noqa: E402


def clean_lane(h0=0.2, clip=10.0):
    """A lane whose pulse is a 1-UI rectangle of h0 starting 1 ns after launch (no ISI), nearly no clipping."""
    lane = ModelLane.synthetic()
    dt = lane.pulse_dt_s
    t = lane.pulse_t0_s + dt * np.arange(lane.pulse_v.shape[-1])
    p = np.where((t >= 1e-9) & (t < 1e-9 + UI_S), h0, 0.0)
    lane.pulse_v = np.broadcast_to(p, lane.pulse_v.shape).copy()
    lane.clip_v = np.full(8, clip)
    return lane


def test_eye_of_a_pulse_without_isi_is_twice_its_height():
    lane = clean_lane(0.2)
    tau, h = eye.prbs7_eye(lane, 4, 3)
    assert abs(h - 2 * 0.2 * np.tanh(1.0 * 0.2 / 10) / (0.2 / 10)) < 1e-3     # 0.4 V less the tiny clip
    assert (tau - 1e-9) % UI_S < UI_S


def test_clipping_lowers_the_eye():
    lane = clean_lane(0.2, clip=0.2)
    _, h = eye.prbs7_eye(lane, 4, 3)
    assert abs(h - 2 * 0.2 * np.tanh(1.0)) < 1e-3


def test_timing_margin_of_a_clean_eye_and_of_a_noisy_one():
    lane = clean_lane(0.2)
    t, ber = eye.bathtub(lane, 4, 3, noise_mv=2.0, rj_ui=0.02)
    wide = eye.timing_margin_ui(t, ber)
    # a rectangle: the eye is open over the whole UI but the edges, 7 sigma of 10 ps jitter each side
    assert 0.65 < wide < 0.75
    t, ber = eye.bathtub(lane, 4, 3, noise_mv=40.0, rj_ui=0.02)      # 0.2 V / 40 mV = 5 sigma: BER > 1e-12
    assert eye.timing_margin_ui(t, ber) == 0.0


def test_synthetic_lane_trained_codes_have_an_open_eye():
    lane = ModelLane.synthetic()
    tau, h = eye.prbs7_eye(lane, 4, 3)
    assert 0.1 < h < 0.4
    t, ber = eye.bathtub(lane, 4, 3)
    assert 0.3 < eye.timing_margin_ui(t, ber) < 0.9


def test_eye_at_the_best_code_is_close_to_the_best_eye():
    lane = ModelLane.synthetic()
    tau, h = eye.prbs7_eye(lane, 4, 3)
    best = max(eye.eye_at_code(lane, 4, 3, k) for k in range(32))
    assert h - 0.01 < best <= h + 1e-3      # the scan steps 2 ps


def test_margin_span_at_the_scan_edge_fails():
    t = np.linspace(0, UI_S, 11)
    with pytest.raises(ValueError):
        eye.timing_margin_ui(t, np.zeros(11))
