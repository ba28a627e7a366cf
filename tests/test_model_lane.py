"""The model's lane object (model/lane.py) on its synthetic stand-in: interface, codes, latency, file.

Each expected figure follows from the stand-in's construction (ModelLane.synthetic's docstring)."""
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.lane import CLK_S, UI_S, WORD_BITS, Codes, ModelLane  # noqa: E402
from model.prbs import prbs7_errors  # noqa: E402

MISSION = dict(ctle=5, vga=3, thr_e=47, thr_o=47)


@pytest.fixture(scope="module")
def lane():
    return ModelLane.synthetic()


def centre_code(lane, ctle=5, vga=3):
    """The PI code whose samples sit highest on the pulse's main cursor (no noise)."""
    t, p = lane.pulse(ctle, vga)
    t_peak = t[np.argmax(p)] % UI_S
    miss = [abs((lane.sampling_delay_s(k) - t_peak + UI_S / 2) % UI_S - UI_S / 2) for k in range(64)]
    return int(np.argmin(miss))


def run(lane, codes, n_words):
    """n_words words at the codes, after the latency_words words that still show the reset codes."""
    for _ in range(lane.latency_words):
        lane.word(codes)
    d, e = zip(*(lane.word(codes) for _ in range(n_words)))
    return np.concatenate(d), np.concatenate(e)


def test_codes_defaults_are_the_interface():
    c = Codes()
    assert (c.ctle, c.vga, c.pi, c.thr_e, c.thr_o, tuple(c.trim), c.cal) == (4, 0, 0, 32, 32, (32,) * 4, False)


def test_word_gives_16_data_and_16_error_bits_fast(lane):
    lane.configure(seed=3)
    codes = Codes(pi=centre_code(lane), **MISSION)
    d, e = lane.word(codes)
    assert d.dtype == e.dtype == np.uint8 and d.shape == e.shape == (WORD_BITS,)
    best = np.inf
    for _ in range(3):
        t = time.perf_counter()
        for _ in range(1000):
            lane.word(codes)
        best = min(best, (time.perf_counter() - t) / 1000)
    assert best < 100e-6


def test_data_at_the_eye_centre_are_prbs7_with_noise_and_jitter(lane):
    lane.configure(seed=5)
    codes = Codes(pi=centre_code(lane), **MISSION)
    d, _ = run(lane, codes, 2000)
    errors, compared = prbs7_errors(d[64:])
    assert compared > 30000 and errors == 0


def test_data_half_a_ui_off_the_centre_are_not_prbs7(lane):
    lane.configure(seed=5)
    codes = Codes(pi=(centre_code(lane) + 16) % 64, **MISSION)      # 16 codes = half a UI
    d, _ = run(lane, codes, 200)
    errors, compared = prbs7_errors(d[64:])
    assert errors > 0.05 * compared


def test_a_code_shows_latency_words_later(lane):
    lane.configure(seed=1, noise_mv=0.0, rj_ui=0.0)
    codes = Codes(pi=centre_code(lane), ctle=5, vga=3, thr_e=63, thr_o=63)   # +300 mV: no error bit
    shown = [lane.word(codes)[1].any() for _ in range(10)]          # the reset codes until the latency
    assert not any(shown[lane.latency_words:])
    low = Codes(pi=codes.pi, ctle=5, vga=3, thr_e=0, thr_o=0)                # -300 mV: every error bit
    shown = [lane.word(low)[1].all() for _ in range(lane.latency_words + 2)]
    assert shown == [False] * lane.latency_words + [True, True]


def test_codes_changed_in_place_keep_the_latency(lane):
    lane.configure(seed=1, noise_mv=0.0, rj_ui=0.0)
    codes = Codes(pi=centre_code(lane), ctle=5, vga=3, thr_e=63, thr_o=63)
    for _ in range(5):
        lane.word(codes)
    codes.thr_e = codes.thr_o = 0
    assert not lane.word(codes)[1].any()


def test_cal_sees_offset_against_trim(lane):
    """With cal, a slicer sees 0 V plus noise: with no trim a +12 mV offset reads 0, and a trim that puts its
    threshold about 1.5 mV below 0 V reads mostly 1 (2 mV rms noise)."""
    lane.configure(seed=2)
    d, _ = run(lane, Codes(cal=True), 200)
    assert d[0::2].mean() < 0.01                         # de: offset +12 mV
    assert d[1::2].mean() > 0.99                         # do: offset -7 mV
    trim_de = 32 - 5                                     # -13.5 mV: threshold at -1.5 mV
    d, _ = run(lane, Codes(cal=True, trim=(trim_de, 32, 32, 32)), 200)
    assert 0.65 < d[0::2].mean() < 0.9


def test_own_offsets_can_be_replaced(lane):
    lane.configure(seed=2, slicer_offset_mv=[100.0, -100.0, 0.0, 0.0])
    d, _ = run(lane, Codes(cal=True), 50)
    assert not d[0::2].any() and d[1::2].all()


def test_no_signal_gives_noise_only(lane):
    lane.configure(seed=4, signal=False, slicer_offset_mv=[0.0, 0.0, 0.0, 0.0])
    d, e = run(lane, Codes(pi=centre_code(lane), **MISSION), 500)
    assert 0.45 < d.mean() < 0.55                        # 0 V against a 0 V threshold
    assert not e.any()                                   # 0 V against +150 mV


def test_light_channel_has_more_signal(lane):
    t, p = lane.pulse(5, 3)
    t_l, p_l = lane.pulse(5, 3, light=True)
    assert p_l.max() > 1.3 * p.max()


def test_far_phase_moves_the_samples(lane):
    """Moving the far end by +phi UI is the same as sampling phi UI earlier."""
    t = 20e-9 + UI_S * np.arange(40)
    a = lane.signal_v(t, 5, 3, far_phase_ui=0.25)
    b = lane.signal_v(t - 0.25 * UI_S, 5, 3)
    assert np.allclose(a, b, atol=1e-12)
    lane.configure(seed=6)
    lane.set_far_phase(0.25)
    assert lane.far_phase_ui == 0.25


def test_pi_wrap_moves_on_not_back(lane):
    """Code 63 to 0 moves ck by one code (15.6 ps), not back a period."""
    step = lane.ck_time_s(64) - lane.ck_time_s(63)
    assert 5e-12 < step < 30e-12
    assert abs(lane.ck_time_s(64) - lane.ck_time_s(0) - CLK_S) < 1e-18


def test_thresholds_and_trim(lane):
    thr = np.array([lane.thr_mv(c) for c in range(64)])
    assert np.all(np.diff(thr) > 0) and thr[0] < -250 and thr[63] > 250
    assert 140 < lane.thr_mv(47) < 160
    assert lane.trim_mv(32) == 0 and lane.trim_mv(33) > 0


def test_save_and_load_give_the_same_words(lane, tmp_path):
    path = tmp_path / "model.npz"
    lane.save(path)
    other = ModelLane.load(path)
    codes = Codes(pi=centre_code(lane), **MISSION)
    lane.configure(seed=9)
    other.configure(seed=9)
    for _ in range(50):
        a, b = lane.word(codes), other.word(codes)
        assert np.array_equal(a[0], b[0]) and np.array_equal(a[1], b[1])
    assert other.latency_words == lane.latency_words


def test_load_of_something_else_fails_clearly(tmp_path):
    path = tmp_path / "other.npz"
    np.savez(path, pulse_v=np.zeros((8, 8, 10)))
    with pytest.raises(ValueError, match="not a saved ModelLane"):
        ModelLane.load(path)
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"not a zip file")
    with pytest.raises(Exception):
        ModelLane.load(garbled)
