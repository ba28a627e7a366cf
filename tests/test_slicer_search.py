"""The slicer bench's searches (benches/slicer.py) on stand-in slicers whose thresholds are known by construction.

A stand-in slicer decides 1 when its differential input lies above its threshold, offset + (code - 32) x step
(a higher trim code raises the threshold, Block interfaces "Signal path"); with cal high its input is 0 V.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import slicer  # noqa: E402
from model.offset_cal import sar_trim_code  # noqa: E402
from model.spice import SimulationFailed  # noqa: E402


class StandIn:
    """Slicers with offsets offset_v (V) and trim steps step_v (V); counts the transients it is asked for."""

    def __init__(self, offset_v, step_v):
        self.offset_v = np.asarray(offset_v, dtype=float)
        self.step_v = np.asarray(step_v, dtype=float)
        self.transients = 0

    def threshold_v(self, codes):
        return self.offset_v + (np.asarray(codes) - 32) * self.step_v

    def decide(self, codes, cal, vin_v):
        self.transients += 1
        vin = np.zeros(len(codes)) if cal else np.asarray(vin_v, dtype=float)
        return vin > self.threshold_v(codes)


def best_code(offset_v, step_v):
    """The highest code whose threshold lies below 0 V (what the search must find), clipped to 0..63."""
    codes = np.arange(64)
    below = codes[offset_v + (codes - 32) * step_v < 0]
    return int(below.max()) if below.size else 0


def test_threshold_search_finds_known_thresholds_side_by_side():
    s = StandIn([7.3e-3, -41.2e-3], [2.5e-3, 3e-3])
    thr = slicer.threshold_search(s.decide, [32, 32])
    res = 2 * slicer.WINDOW_V / 2 ** slicer.SEARCH_STEPS
    assert np.all(np.abs(thr - np.array([7.3e-3, -41.2e-3])) <= res)
    assert s.transients == slicer.SEARCH_STEPS        # both slicers in the same transients


def test_threshold_search_at_a_trim_code_moves_by_its_steps():
    s = StandIn([0.0], [2.5e-3])
    thr = slicer.threshold_search(s.decide, [36])
    assert abs(thr[0] - 10e-3) <= 2 * slicer.WINDOW_V / 2 ** slicer.SEARCH_STEPS


def test_threshold_beyond_the_window_raises():
    s = StandIn([0.2], [2.5e-3])
    with pytest.raises(ValueError, match="window edge"):
        slicer.threshold_search(s.decide, [32])


@pytest.mark.parametrize("offsets_mv", [(12.0, -7.0), (-7.0, 12.0), (0.4, 0.0), (-30.0, 55.0)])
def test_side_by_side_trim_search_chooses_the_ports_code_for_each_slicer(offsets_mv):
    offsets = np.array(offsets_mv) * 1e-3
    steps = np.array([2.5e-3, 3.1e-3])
    s = StandIn(offsets, steps)
    codes = slicer.trim_search_side_by_side(s.decide, 2)
    assert s.transients == 6                         # six trials, both slicers in each
    for i in range(2):
        alone = StandIn(offsets[i:i + 1], steps[i:i + 1])
        code_alone = sar_trim_code(lambda c: int(alone.decide([c], True, [0.0])[0]))
        assert codes[i] == code_alone == best_code(offsets[i], steps[i])


def test_offset_searches_give_a_residual_within_one_step_below_zero():
    s = StandIn([9.3e-3, -25.1e-3], [2.5e-3, 2.7e-3])
    raw, codes, residual = slicer.offset_searches(s.decide)
    res = 2 * slicer.WINDOW_V / 2 ** slicer.SEARCH_STEPS
    assert np.all(np.abs(raw - s.offset_v) <= res)
    assert np.all(residual <= res) and np.all(residual > -s.step_v - res)
    assert s.transients == 10 + 6 + 8 + 2            # raw in +-80 mV, six trials, residual in +-20 mV, recheck


def test_a_threshold_outside_the_first_window_is_found_in_the_widest():
    s = StandIn([0.1, -3e-3], [2.5e-3, 2.5e-3])
    thr = slicer.widening_search(s.decide, [32, 32], slicer.RAW_WINDOWS_V)
    res = 2 * slicer.WINDOW_V / 2 ** slicer.SEARCH_STEPS
    assert np.all(np.abs(thr - s.offset_v) <= res)
    assert s.transients == 10 + 11


def test_the_narrow_window_finds_the_widest_windows_bracket():
    for off in np.linspace(-19e-3, 19e-3, 37):
        a, b = StandIn([off], [2.5e-3]), StandIn([off], [2.5e-3])
        narrow = slicer.widening_search(a.decide, [32], slicer.RESIDUAL_WINDOWS_V)
        wide = slicer.threshold_search(b.decide, [32])
        assert narrow[0] == pytest.approx(wide[0], abs=1e-12)
        assert a.transients == 8


def test_a_slicer_beyond_the_trim_range_ends_on_code_0_or_63():
    s = StandIn([120e-3, -120e-3], [2.5e-3, 2.5e-3])
    codes = slicer.trim_search_side_by_side(s.decide, 2)
    assert codes == [0, 63]


def test_a_threshold_that_moves_between_searches_fails_the_run():
    """A mismatch drawn again part-way (the thresholds shift by 8 mV after the raw search) must not pass."""
    s = StandIn([4e-3, -6e-3], [2.5e-3, 2.5e-3])
    calls = {"n": 0}

    def drifting(codes, cal, vin_v):
        calls["n"] += 1
        if calls["n"] == 10 + 1:                     # after the raw search (+-80 mV, 10 steps)
            s.offset_v = s.offset_v + 8e-3
        return s.decide(codes, cal, vin_v)

    with pytest.raises(ValueError, match="moved"):
        slicer.offset_searches(drifting)


def test_a_failed_transient_stops_the_trim_search():
    def broken(codes, cal, vin_v):
        raise SimulationFailed("timestep too small")

    with pytest.raises(SimulationFailed):
        slicer.trim_search_side_by_side(broken, 2)


def test_trim_levels_are_offset_binary_msb_first():
    assert slicer.trim_levels(32, 1.8) == [1.8, 0, 0, 0, 0, 0]
    assert slicer.trim_levels(5, 1.8) == [0, 0, 0, 1.8, 0, 1.8]
    with pytest.raises(ValueError):
        slicer.trim_levels(64, 1.8)


def test_figures_missing_or_garbled_in_the_deck_log_fail():
    good = "\n".join(f"{n} = 1.5" for n in slicer.FIGURES)
    assert slicer.parse_figures(good, slicer.FIGURES)["resolve_ps"] == 1.5
    with pytest.raises(SimulationFailed, match="resolve_ps"):
        slicer.parse_figures(good.replace("resolve_ps = 1.5", "resolve_ps = "), slicer.FIGURES)
    with pytest.raises(SimulationFailed, match="trim_lsb_mv"):
        slicer.parse_figures("slicer bench: a threshold search left the window", slicer.FIGURES)


def deck_files(tmp_path, header):
    """A template with a .param default, a corner header and a cells file (the slicer bench's three inputs)."""
    t, h, n = tmp_path / "t.sp", tmp_path / "h.spice", tmp_path / "n.spice"
    t.write_text("title line\n.param vga_cm = 0\nR1 a 0 1k\n.end\n")
    h.write_text(header)
    n.write_text("* cells\n")
    return t, h, n


def test_the_corner_is_included_below_the_title(tmp_path):
    t, h, n = deck_files(tmp_path, "* tt\n.temp 27\n")
    lines = slicer.deck_with_corner(t, h, n).splitlines()
    assert lines[:3] == ["title line", f".include {h}", f".include {n}"]
    assert lines[-1] == ".end" and ".param vga_cm = 0" in lines


def test_a_given_parameter_replaces_the_templates_default(tmp_path):
    t, h, n = deck_files(tmp_path, "* tt\n")
    lines = slicer.deck_with_corner(t, h, n, {"vga_cm": 0.72}).splitlines()
    assert ".param vga_cm = 0.72" in lines and ".param vga_cm = 0" not in lines
    h.write_text("* tt\n.param vga_cm = 0.75\n")
    lines = slicer.deck_with_corner(t, h, n).splitlines()
    assert not any(x.startswith(".param vga_cm") for x in lines)


def test_a_templates_relative_include_is_read_from_the_project_root(tmp_path):
    t, h, n = deck_files(tmp_path, "* tt\n")
    t.write_text(f"title line\n.include benches/clk_in.spice\n.include {h}\nR1 a 0 1k\n.end\n")
    lines = slicer.deck_with_corner(t, h, n).splitlines()
    assert f".include {slicer.ROOT / 'benches' / 'clk_in.spice'}" in lines
    assert lines.count(f".include {h}") == 2


def test_pipe_ngspice_returns_what_a_command_prints_and_raises_on_an_error(tmp_path):
    deck = "rc\nV1 a 0 1\nR1 a b 1k\nC1 b 0 1p\n.end\n"
    spice = slicer.PipeNgspice(tmp_path, "rc", deck)
    try:
        out = spice.run(["tran 10p 5n", "let vb = v(b)[length(v(b))-1]", 'echo "@@vb $&vb"'])
        vb = [float(t.split()[1]) for t in out if t.startswith("@@vb ")]
        assert len(vb) == 1 and abs(vb[0] - 1.0) < 1e-3
        spice.run(["alter v1 dc = 0.5", "tran 10p 5n", "let vb = v(b)[length(v(b))-1]", 'echo "@@vb $&vb"'])
        with pytest.raises(SimulationFailed):
            spice.run(["alter vnothere dc = 1"])
    finally:
        spice.close()
