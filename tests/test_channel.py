"""Channel, TX and PRBS7 checks: the ladder's transient against the IFFT of its S-parameters, the channel
loss window of the specification, the PRBS7 period and checker. Writes only under pytest's tmp_path.

Run: .venv/bin/python -m pytest tests/test_channel.py   (about 25 s with the 60-section ladder: one 4-port AC,
one link AC, three transients, each one ngspice thread)
"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "channel"))

from model import channel as ch  # noqa: E402
from model.prbs import PRBS7_PERIOD_BITS, prbs7, prbs7_errors  # noqa: E402
from tx import tx_pwl  # noqa: E402

UI_S = 500e-12
VPPD = 0.8
EDGE_S = 40e-12
T_PULSE_S = 0.5e-9          # start of the transient's pulse
# The transient and the IFFT are the same ladder, so they differ only by the transient's integration error
# (trapezoidal, 2 ps steps), the IFFT's 20 GHz band edge, its 200 ns wrap and its DC point: 0.064 % (channel)
# and 0.058 % (link) of the 155 mV peak with the 60-section ladder (0.08 % and 0.07 % with the former 150-section
# one). 1 % leaves room for ngspice versions and is far below a sign, scale, port-pairing or time-origin error
# (tens of %).
PULSE_TOLERANCE_OF_PEAK = 0.01


@pytest.fixture(scope="module")
def channel_net(tmp_path_factory):
    return ch.sparams(tmp_path_factory.mktemp("sparams"))


@pytest.fixture(scope="module")
def link_pulse(tmp_path_factory):
    return ch.link_pulse_response(tmp_path_factory.mktemp("link_ac"), UI_S, VPPD, EDGE_S, t_stop_s=40e-9)


def transient_pulse_v(workdir, subckt):
    """One-UI pulse (vppd/2 into a matched load, linear edges of EDGE_S / 0.6) through subckt, 50 ohm ends."""
    ramp = EDGE_S / 0.6
    pwl = (f"0 0 {T_PULSE_S:.9e} 0 {T_PULSE_S + ramp:.9e} {{a}} {T_PULSE_S + UI_S:.9e} {{a}} "
           f"{T_PULSE_S + UI_S + ramp:.9e} 0")
    deck = "\n".join([
        f"* one-UI pulse through {subckt}, 50 ohm a side at both ends",
        f".include {ch.CHANNEL_SPICE}",
        ".options klu",
        "Vp sp 0 PWL(" + pwl.format(a=VPPD / 2) + ")",
        "Vn sn 0 PWL(" + pwl.format(a=-VPPD / 2) + ")",
        "Rp sp a_p 50",
        "Rn sn a_n 50",
        f"X0 a_p a_n b_p b_n {subckt}",
        "Rbp b_p 0 50",
        "Rbn b_n 0 50",
        ".control",
        "set num_threads=1",
        "save v(b_p) v(b_n)",
        "tran 2p 8n",
        "wrdata pulse.txt v(b_p)-v(b_n)",
        ".endc",
        ".end",
        "",
    ])
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "pulse.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=workdir, capture_output=True, text=True)
    assert run.returncode == 0 and (workdir / "pulse.txt").exists(), run.stderr[-2000:]
    data = np.loadtxt(workdir / "pulse.txt")
    return data[:, 0] - T_PULSE_S, data[:, 1]


def assert_pulses_agree(t_tran, v_tran, t_fft, v_fft):
    peak = v_fft.max()
    keep = t_tran >= 0
    error = v_tran[keep] - np.interp(t_tran[keep], t_fft, v_fft)
    assert np.abs(error).max() <= PULSE_TOLERANCE_OF_PEAK * peak, np.abs(error).max() / peak
    assert abs(t_tran[np.argmax(v_tran)] - t_fft[np.argmax(v_fft)]) <= 5e-12


def test_channel_pulse_transient_matches_sdd21_ifft(channel_net, tmp_path):
    t_fft, v_fft = ch.pulse_response(channel_net, UI_S, VPPD, EDGE_S, t_stop_s=10e-9)
    t_tran, v_tran = transient_pulse_v(tmp_path / "tran", "channel")
    assert_pulses_agree(t_tran, v_tran, t_fft, v_fft)


def test_link_pulse_transient_matches_ac_ifft(link_pulse, tmp_path):
    t_fft, v_fft = link_pulse
    t_tran, v_tran = transient_pulse_v(tmp_path / "tran", "link")
    assert_pulses_agree(t_tran, v_tran, t_fft, v_fft)


def test_tx_src_prbs_through_link_is_pulse_superposition(link_pulse, tmp_path):
    """tx_src (channel/tx.py) into link and 2 x 50 ohm: sum of a_k p(t - t0 - k UI), a_k = +-1, within 1 %."""
    n_bits, t0_s = 40, 1e-9
    subprocess.run([sys.executable, str(ROOT / "channel" / "tx.py"), "--bits", str(n_bits), "--seed", "127",
                    "--out", str(tmp_path / "tx.spice")], check=True)
    deck = "\n".join([
        "* PRBS7 from tx_src through link into 2 x 50 ohm to a termination common mode",
        f".include {ch.CHANNEL_SPICE}",
        ".include tx.spice",
        ".options klu",
        "Vcm vcm 0 0.9",
        "Xtx tx_p tx_n vcm tx_src",
        "Xl tx_p tx_n rx_p rx_n link",
        "Rbp rx_p vt 50",
        "Rbn rx_n vt 50",
        "Vt vt 0 1.0",
        ".control",
        "set num_threads=1",
        "save v(rx_p) v(rx_n)",
        "tran 5p 22n",
        "wrdata prbs.txt v(rx_p)-v(rx_n)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "prbs.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "prbs.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0 and (tmp_path / "prbs.txt").exists(), run.stderr[-2000:]
    data = np.loadtxt(tmp_path / "prbs.txt")
    t_s, v = data[:, 0], data[:, 1]
    t_p, pulse_v = link_pulse
    symbols = np.where(prbs7(n_bits, seed=127) > 0, 1.0, -1.0)
    expected = sum(a * np.interp(t_s - t0_s - k * UI_S, t_p, pulse_v, left=0.0) for k, a in enumerate(symbols))
    assert np.abs(v - expected).max() <= PULSE_TOLERANCE_OF_PEAK * np.abs(expected).max()


def test_channel_loss_in_window(channel_net):
    assert 14.0 <= ch.channel_loss_db(channel_net, 1e9) <= 14.5


def test_prbs7_period_is_127():
    bits = prbs7(3 * PRBS7_PERIOD_BITS, seed=0x7F)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:381])
    assert int(bits[:127].sum()) == 64          # 64 ones, 63 zeros in a maximal-length period
    assert all(not np.array_equal(bits[:127], np.roll(bits[:127], k)) for k in range(1, 127))


def test_prbs7_checker_clean_and_flipped():
    bits = prbs7(300, seed=0x7F)[11:]            # any phase: the checker synchronises on the data
    assert prbs7_errors(bits) == (0, bits.size - 7)
    flipped = bits.copy()
    flipped[100] ^= 1
    errors, compared = prbs7_errors(flipped)
    assert errors == 3 and compared == bits.size - 7


def test_tx_pwl_levels_and_start():
    bits = prbs7(20, seed=0x7F)
    t_s, v = tx_pwl(bits, UI_S, 1e-9, VPPD, EDGE_S)
    assert np.all(v[t_s <= 1e-9] == 0.0)
    assert set(np.round(v[t_s > 1e-9], 9)) <= {-0.4, 0.4}
    assert np.all(np.diff(t_s) > 0)
