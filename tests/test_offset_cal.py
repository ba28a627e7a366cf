"""Slicer offset calibration (model/offset_cal.py): the search's known answers, its fail codes, and the
word-level OffsetCal (the registers of rtl/rx_offset_cal) choosing the same codes as sar_trim_code."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.offset_cal import OffsetCal, cal_fail, sar_trim_code  # noqa: E402

STEP_MV = 2.7


def ideal_ones(offset_mv, n):
    """A noise-free slicer with inputs shorted: 1 when its threshold (offset + trim) lies below 0 V."""
    return lambda code: n if offset_mv + (code - 32) * STEP_MV < 0 else 0


def expected_code(offset_mv):
    """The highest code whose threshold still lies below 0 V (0 when none)."""
    below = [c for c in range(64) if offset_mv + (c - 32) * STEP_MV < 0]
    return max(below) if below else 0


@pytest.mark.parametrize("offset_mv", [0.1, -0.1, 12.0, -12.0, 20.5, -20.5, 84.0, -84.0])
def test_sar_finds_the_last_code_below_zero(offset_mv):
    for n in (1, 256):
        assert sar_trim_code(ideal_ones(offset_mv, n), n_decisions=n) == expected_code(offset_mv)


def test_sar_orders_two_slicers_by_their_offsets_both_ways():
    lo, hi = sar_trim_code(ideal_ones(-10.0, 1)), sar_trim_code(ideal_ones(10.0, 1))
    assert lo > 32 > hi
    assert sar_trim_code(ideal_ones(10.0, 1)) < sar_trim_code(ideal_ones(-10.0, 1))


def test_cal_fail_at_the_ends_only():
    assert cal_fail(0) and cal_fail(63)
    assert not any(cal_fail(c) for c in range(1, 63))
    assert sar_trim_code(ideal_ones(200.0, 1)) == 0 and sar_trim_code(ideal_ones(-200.0, 1)) == 63


def test_sar_rejects_a_garbled_count():
    with pytest.raises(ValueError, match="ones"):
        sar_trim_code(lambda code: 3, n_decisions=2)
    with pytest.raises(ValueError, match="ones"):
        sar_trim_code(lambda code: -1, n_decisions=2)


def word_from_trims(trims, offsets_mv):
    """A word of decisions from four noise-free slicers (de, do, ee, eo) at their trims, inputs shorted."""
    dec = [1 if off + (t - 32) * STEP_MV < 0 else 0 for t, off in zip(trims, offsets_mv)]
    d = e = 0
    for i in range(8):
        d |= dec[0] << (2 * i) | dec[1] << (2 * i + 1)
        e |= dec[2] << (2 * i) | dec[3] << (2 * i + 1)
    return d, e


@pytest.mark.parametrize("n_decisions", [1, 5, 8, 256])
def test_word_level_search_equals_sar(n_decisions):
    offsets = (12.0, -7.0, 200.0, -30.0)             # ee beyond the trim range
    cal = OffsetCal(n_decisions=n_decisions)
    latency = 2                                      # the lane shows a code 2 words later
    pipe = [tuple(cal.trim)] * (latency + 1)
    cal.step(0, 0, start=True)
    words = 0
    while cal.busy:
        pipe.append(tuple(cal.trim))
        d, e = word_from_trims(pipe[-1 - latency], offsets)
        cal.step(d, e)
        words += 1
        assert words < 1000
    assert cal.trim == [sar_trim_code(ideal_ones(o, n_decisions), n_decisions) for o in offsets]
    assert cal.fail == [False, False, True, False]
    assert words == 6 * (8 + (n_decisions + 7) // 8)


def test_decisions_split_even_and_odd_bits():
    d = 0b0101010101010101                           # every even bit: de all 1, do all 0
    e = 0b1010101010101010                           # every odd bit: ee all 0, eo all 1
    assert OffsetCal.decisions(d, e) == [0xFF, 0x00, 0x00, 0xFF]
