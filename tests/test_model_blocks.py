"""The pure arithmetic of the block runs (model/blocks.py) on made-up outputs with known answers, and runs
whose output is missing or garbled (no ngspice here)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import blocks  # noqa: E402
from model.spice import SimulationFailed, read_wrdata  # noqa: E402


def test_fit_tanh_recovers_clip_and_gain():
    x = np.linspace(-0.6, 0.6, 601)
    c, g = blocks.fit_tanh(x, 0.5 * np.tanh(2.0 * x / 0.5), 0.4)
    assert abs(g - 2.0) / 2.0 < 0.01 and abs(c - 0.5) / 0.5 < 0.02
    c, g = blocks.fit_tanh(x, 1.5 * x, 0.4)                    # a straight line: no compression
    assert c >= 9.9 and abs(g - 1.5) < 1e-6


def test_fit_tanh_refuses_an_inverted_stage():
    x = np.linspace(-0.6, 0.6, 601)
    with pytest.raises(SimulationFailed):
        blocks.fit_tanh(x, -x, 0.4)


def test_settled_extrapolates_a_geometric_settle():
    final, a, r = 100.0, -8.0, 0.5
    seq = [final + a * r ** n for n in range(3)]
    assert abs(blocks.settled(seq) - final) < 1e-9
    assert blocks.settled([1.0, 1.0, 1.0]) == 1.0
    assert blocks.settled([1.0, 2.0, 4.0]) == 4.0               # steps that grow: no extrapolation


def _pi_run(phase_of_code, chain, t_apply, latency_s, tau_settle_s=1.5e-9, t_stop_s=None, residue=0.15):
    """ck, I clock and the moving cells' leg selects (1 GHz) of a pi whose cells switch latency_s[i] after code i
    changes and whose ck phase then settles exponentially (a part residue of the step, time constant tau_settle_s)."""
    t_stop_s = t_stop_s or t_apply[-1] + 9e-9
    t = np.arange(0.0, t_stop_s, 2e-12)
    ckip = np.sin(2 * np.pi * 1e9 * t)
    phase = np.full_like(t, phase_of_code[chain[0]])
    w = {}
    for i in range(1, len(chain)):
        old, new = phase_of_code[chain[i - 1]], phase_of_code[chain[i]]
        t_arr = t_apply[i] + latency_s[i]
        d = (new - old + 0.5e-9) % 1e-9 - 0.5e-9
        sel = t >= t_arr
        ramp = np.minimum((t[sel] - t_arr) / 100e-12, 1.0)         # the cells switch over 100 ps
        phase[sel] = old + d * (ramp - residue * ramp * np.exp(-(t[sel] - t_arr) / tau_settle_s))
        node = blocks.go_node(chain[i - 1], chain[i])
        go = w.setdefault(node, np.zeros_like(t))
        w[node] = np.where(t >= t_arr, 1.8 - go[np.searchsorted(t, t_arr)], go)   # the leg select flips
    ck = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * (t - phase))      # rises through 0.9 V at phase + n ns
    return {"time": t, "v(ckip)": ckip / 2, "v(ckin)": -ckip / 2, "v(ck)": ck, **w}


def _schedule(chain, shift_s=0.7e-9):
    t_apply, t_stop = blocks.pi_schedule(chain)
    return [0.0] + [shift_s + t for t in t_apply[1:]], shift_s + t_stop


def test_pi_phases_from_a_run_with_known_phases():
    chain = blocks.PI_CHAIN
    phase_of_code = {k: (30e-12 + k * 1e-9 / 64 + 3e-12 * np.sin(k)) % 1e-9 for k in range(64)}
    t_apply, t_stop = _schedule(chain)
    w = _pi_run(phase_of_code, chain, t_apply, [0.0] + [3.2e-9] * (len(chain) - 1), tau_settle_s=0.6e-9,
                t_stop_s=t_stop)
    codes, phase, t_i = blocks.pi_phases_from_run(w, 1.8, chain, t_apply)
    assert list(codes) == sorted(chain)
    want = np.array([phase_of_code[k] for k in codes])
    err = (phase - want + 0.5e-9) % 1e-9 - 0.5e-9
    assert np.max(np.abs(err)) < 0.3e-12
    assert abs(t_i) < 1e-12 or abs(t_i - 1e-9) < 1e-12


def test_pi_phases_from_a_step_that_first_moves_ck_little():
    """A step whose first rises move ck by a fifth of it (clkbuf's stall at ss cold, design review FR7) still
    arrives at its cells' switch, and reads its settled phase from the rises after SETTLE_S."""
    chain = blocks.PI_CHAIN
    phase_of_code = {k: (30e-12 + k * 1e-9 / 64) % 1e-9 for k in range(64)}
    t_apply, t_stop = _schedule(chain, shift_s=1.6e-9)
    w = _pi_run(phase_of_code, chain, t_apply, [0.0] + [3.4e-9] * (len(chain) - 1), tau_settle_s=0.4e-9,
                t_stop_s=t_stop, residue=0.8)
    codes, phase, _ = blocks.pi_phases_from_run(w, 1.8, chain, t_apply)
    err = (phase - np.array([phase_of_code[k] for k in codes]) + 0.5e-9) % 1e-9 - 0.5e-9
    assert np.max(np.abs(err)) < 0.3e-12


def test_pi_run_still_settling_fails():
    chain = blocks.PI_CHAIN
    phase_of_code = {k: k * 1e-9 / 64 for k in range(64)}
    t_apply, t_stop = _schedule(chain)
    w = _pi_run(phase_of_code, chain, t_apply, [0.0] + [3.2e-9] * (len(chain) - 1), tau_settle_s=3e-9,
                t_stop_s=t_stop, residue=0.5)
    with pytest.raises(SimulationFailed, match="still settling"):
        blocks.pi_phases_from_run(w, 1.8, chain, t_apply)


def test_pi_run_with_an_extra_edge_fails():
    chain = blocks.PI_CHAIN
    phase_of_code = {k: k * 1e-9 / 64 for k in range(64)}
    t_apply, t_stop = _schedule(chain)
    w = _pi_run(phase_of_code, chain, t_apply, [0.0] + [3.2e-9] * (len(chain) - 1), t_stop_s=t_stop)
    w["v(ck)"] = w["v(ck)"].copy()
    glitch = (w["time"] > 20.1e-9) & (w["time"] < 20.15e-9)
    w["v(ck)"][glitch] = 1.8 - w["v(ck)"][glitch]
    with pytest.raises(SimulationFailed, match="extra ck edge"):
        blocks.pi_phases_from_run(w, 1.8, chain, t_apply)


def test_pi_run_with_a_code_that_never_arrives_fails():
    chain = blocks.PI_CHAIN
    phase_of_code = {k: k * 1e-9 / 64 for k in range(64)}
    t_apply, t_stop = _schedule(chain)
    w = _pi_run(phase_of_code, chain, t_apply, [0.0] + [3.2e-9] * (len(chain) - 1), tau_settle_s=0.3e-9,
                t_stop_s=t_stop)
    node = blocks.go_node(chain[4], chain[5])                 # code 5's cells never switch
    w[node] = np.where(w["time"] < t_apply[5], w[node], w[node][np.searchsorted(w["time"], t_apply[5])])
    with pytest.raises(SimulationFailed, match="did not reach the cells"):
        blocks.pi_phases_from_run(w, 1.8, chain, t_apply)


def test_pi_run_off_the_retime_clock_fails():
    chain = blocks.PI_CHAIN
    phase_of_code = {k: k * 1e-9 / 64 for k in range(64)}
    t_apply, t_stop = _schedule(chain)
    latency = [0.0] + [3.2e-9] * (len(chain) - 1)
    latency[7] = 5.2e-9                                       # sampled one ck2 period late
    w = _pi_run(phase_of_code, chain, t_apply, latency, tau_settle_s=0.3e-9, t_stop_s=t_stop)
    with pytest.raises(SimulationFailed, match="off the ck2 rise"):
        blocks.pi_phases_from_run(w, 1.8, chain, t_apply)


def test_moving_cell_follows_the_pi_cells_phases():
    assert blocks.moving_cell(2, 5) == 2                      # r 2 -> 5: cells 2, 3, 4 move a quadrant
    assert blocks.moving_cell(13, 18) == 0                    # across 15|16: cells 0, 1 and 13 to 15 move
    assert blocks.moving_cell(63, 0) == 15                    # the wrap: cell 15 alone
    assert blocks.go_node(2, 5) == "v(xpi.xc2.go)"


def test_pi_full_table_interpolates_around_the_wrap():
    codes = np.array([2, 34])
    phase = np.array([10e-12, 510e-12])
    full = blocks.pi_full_table(codes, phase)
    assert abs(full[18] - 260e-12) < 1e-15
    assert abs(full[0] - (10e-12 - 2 * 500e-12 / 32) % 1e-9) < 1e-15        # across the wrap from code 34


def test_chain_steps_flip_one_gray_bit():
    chain = blocks.PI_CHAIN
    for a, b in zip(chain[:-1], chain[1:]):
        assert bin(blocks.gray(a) ^ blocks.gray(b)).count("1") == 1
    assert len(set(chain)) >= 16
    with pytest.raises(ValueError):
        blocks.pi_table("unused", [], 1.8, chain=(0, 4))


def test_parse_prints_reads_scalars_and_skips_the_rest():
    log = "Circuit: x\nr_0 = -3.335937500e-02\nw_0 = 6.25e-04\nsome = text here\nno equals\n"
    got = blocks.parse_prints(log)
    assert got == {"r_0": -3.3359375e-02, "w_0": 6.25e-04}


def test_missing_or_garbled_ngspice_output_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("time v(ck)\n0 1\n")
    with pytest.raises(SimulationFailed):
        read_wrdata(short)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(ck)\n0 1 2\n1 2 3\n")
    with pytest.raises(SimulationFailed):
        read_wrdata(garbled)
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "none.txt")
