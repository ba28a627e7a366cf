"""The CDR of model/cdr.py (the registers of rtl/rx_cdr): the PI code as a phase (LR2), the phase detector's
sign, the loop's step limit, the ramp, the dLev loop and the lock window's figures."""
import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.cdr import (FRAC_BITS, Cdr, CdrControl, circular_mean, gray, mm_vote, wrap,  # noqa: E402
                       wrapped_spread)


def test_wrap_known_answers_both_orders():
    assert wrap(63 - 0) == -1 and wrap(0 - 63) == 1
    assert wrap(31) == 31 and wrap(32) == -32 and wrap(-32) == -32 and wrap(-33) == 31
    assert wrap(5 - 3) == 2 and wrap(3 - 5) == -2


def test_circular_mean_over_the_wrap():
    assert circular_mean([63, 0, 1]) == 0
    assert circular_mean([1, 0, 63]) == 0
    assert circular_mean([62, 63, 63, 0]) == 63
    assert circular_mean([10, 12]) == 11 and circular_mean([12, 10]) == 11
    assert circular_mean([31, 32, 33]) == 32          # not a wrap: plain mean
    with pytest.raises(ValueError):
        circular_mean([])


def test_wrapped_spread_both_orders():
    assert wrapped_spread([62, 63, 0, 1, 2]) == 4
    assert wrapped_spread([2, 1, 0, 63, 62]) == 4
    assert wrapped_spread([10, 14]) == 4 and wrapped_spread([14, 10]) == 4


def test_gray_moves_one_bit_a_step_and_over_the_wrap():
    for k in range(64):
        assert bin(gray(k) ^ gray((k + 1) % 64)).count("1") == 1
    assert sorted(gray(k) for k in range(64)) == list(range(64))


def test_vote_sign_known_answers():
    # d: bits 5 and 6 set. Centre 5 (0 before, 1 after): +e-sign; centre 6 (1 before, 0 after): -e-sign
    d = 0b0110 << 4
    assert mm_vote(d, 1 << 5, 0, 0, 0, 0) == +2       # 5 above dLev, 6 below: late, both terms +1
    assert mm_vote(d, 1 << 6, 0, 0, 0, 0) == -2       # the other way: early
    assert mm_vote(d, 0, 0, 0, 0, 0) == 0
    assert mm_vote(d, d, 0, 0, 0, 0) == 0
    # the previous word's bit 15 as a centre (0 before it, d[0] = 1 after), and d[0] with it before
    assert mm_vote(0b1, 0, 0, 1, 1, 1) == +2
    assert mm_vote(0b1, 0, 0, 1, 1, 0) == 0          # after a freeze the two terms are left out


def late_and_early_words(h_pre, h_post, n_words, seed=1):
    """Words of a two-tap-ISI signal y_k = a_k + h_pre a_(k+1) + h_post a_(k-1), error slicer at +1."""
    rng = random.Random(seed)
    bits = [rng.randint(0, 1) for _ in range(16 * n_words + 2)]
    a = [2 * b - 1 for b in bits]
    out = []
    for w in range(n_words):
        d = e = 0
        for k in range(16):
            i = 1 + 16 * w + k
            y = a[i] + h_pre * a[i + 1] + h_post * a[i - 1]
            d |= bits[i] << k
            e |= int(y > 1.0) << k
        out.append((d, e))
    return out


@pytest.mark.parametrize("h_pre,h_post,sign", [(0.2, 0.05, +1), (0.05, 0.2, -1)])
def test_vote_estimates_h_minus_1_minus_h_plus_1(h_pre, h_post, sign):
    total = 0
    prev = (0, 0, 0, 0)
    for d, e in late_and_early_words(h_pre, h_post, 200):
        total += mm_vote(d, e, *prev)
        prev = ((d >> 14) & 1, (d >> 15) & 1, (e >> 15) & 1, 1)
    assert total * sign > 0


def test_phase_moves_at_most_one_code_a_word_and_wraps():
    rng = random.Random(3)
    cdr = Cdr()
    ctl = CdrControl(pd_en=True, dlev_en=True)
    seen = set()
    for _ in range(20000):
        before = cdr.pi
        d = rng.getrandbits(16)
        cdr.step(d, d if rng.random() < 0.5 else 0, ctl)    # a vote of one sign for long stretches
        assert abs(wrap(cdr.pi - before)) <= 1
        seen.add(cdr.pi)
    vote_all = Cdr()
    for _ in range(2000):                           # a steady late vote: the code runs down through 0
        vote_all.step(0b0110 << 4, 0b0010 << 4, ctl)
    assert vote_all.freq < 0 and len(seen) > 8


def test_ramp_takes_the_shorter_way_one_code_a_word():
    cdr = Cdr()
    cdr.phase = 60 << FRAC_BITS
    cdr.step(0, 0, CdrControl(pi_load=True, pi_load_code=4))
    codes = []
    for _ in range(12):
        cdr.step(0, 0, CdrControl(pd_en=True))
        codes.append(cdr.pi)
    assert codes[:8] == [61, 62, 63, 0, 1, 2, 3, 4] and codes[-1] == 4 and not cdr.ramp
    assert cdr.gray == gray(4)


def test_dlev_moves_an_eighth_code_a_word_and_saturates():
    cdr = Cdr(dlev_reset_code=60)
    for _ in range(8):
        cdr.step(0xFFFF, 0xFFFF, CdrControl(dlev_en=True))      # every data-1 sample above dLev
    assert cdr.dlev_code == 61
    for _ in range(100):
        cdr.step(0xFFFF, 0xFFFF, CdrControl(dlev_en=True))
    assert cdr.dlev == 511 and cdr.dlev_code == 63
    cdr.step(0xFFFF, 0x0000, CdrControl(dlev_en=True))
    assert cdr.dlev == 510


def test_window_mean_and_spread_are_the_circular_ones():
    rng = random.Random(5)
    cdr = Cdr()
    cdr.phase = 62 << FRAC_BITS                       # dither over the wrap
    cdr.step(0, 0, CdrControl(win_restart=True))
    sampled = []
    for i in range(256):
        sampled.append(cdr.pi)
        d = rng.getrandbits(16)
        cdr.step(d, rng.getrandbits(16), CdrControl(pd_en=True))
    assert cdr.win_done
    assert cdr.mean == circular_mean(sampled)
    assert cdr.spread == wrapped_spread(sampled)
    assert cdr.lock == (cdr.spread <= 4 and cdr.dspread <= 2)


def test_sj_tracking_follows_slow_jitter_and_not_10_mhz():
    from model.cdr import sj_tracking_error_ui
    slow = sj_tracking_error_ui(0.5, 100e3)                # 0.5 UIpp at 100 kHz: within the loop's slew
    fast = sj_tracking_error_ui(0.2, 10e6)                 # 0.2 UIpp at 10 MHz: untracked
    assert slow < 0.05
    assert 0.09 <= fast <= 0.12                            # the jitter's own peak, A/2: untracked
    assert sj_tracking_error_ui(0.0, 10e6) <= 2 / 32       # no jitter: the dither alone, within 2 codes
    with pytest.raises(ValueError):
        sj_tracking_error_ui(0.1, 0.0)
