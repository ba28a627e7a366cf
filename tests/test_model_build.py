"""The channel arithmetic that model/build.py uses (model/channel.py): a loaded link and its pulse."""
import sys
from pathlib import Path

import numpy as np
import skrf as rf

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import channel  # noqa: E402


def thru(f_hz, delay_s=0.0):
    """An ideal 4-port thru (a_p -> b_p, a_n -> b_n), 50 ohm, with a delay."""
    s = np.zeros((f_hz.size, 4, 4), dtype=complex)
    d = np.exp(-2j * np.pi * f_hz * delay_s)
    s[:, 2, 0] = s[:, 0, 2] = s[:, 3, 1] = s[:, 1, 3] = d
    return rf.Network(frequency=rf.Frequency.from_f(f_hz, unit="hz"), s=s, z0=50.0)


def test_loaded_thru_gives_the_divider_of_a_matched_source():
    f = channel.frequency_grid_hz(10e6, 2e9)
    net = thru(f)
    assert np.allclose(channel.loaded_transfer(net, np.full(f.size, 100.0)), 1.0)      # matched: SDD21
    assert np.allclose(channel.loaded_transfer(net, np.full(f.size, 1e12)), 2.0)       # open: twice
    assert np.allclose(channel.loaded_transfer(net, np.full(f.size, 50.0)), 2 / 3)     # 100 ohm source, 50 load


def test_pulse_through_a_delayed_thru_keeps_its_delay_and_height():
    f = channel.frequency_grid_hz(10e6, 20e9)
    net = thru(f, delay_s=2e-9)
    t, p = channel.pulse_from_transfer(f, channel.loaded_transfer(net, np.full(f.size, 100.0)))
    i = np.argmax(p)
    assert abs(p[i] - 0.4) < 0.01                                # vppd / 2
    ramp = 40e-12 / 0.6
    assert 2e-9 + ramp - 10e-12 < t[i] < 2e-9 + 500e-12          # the flat top, after the delay
    assert np.max(np.abs(p[t < 2e-9 - 50e-12])) < 0.01
