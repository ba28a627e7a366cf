"""The bench channel through scikit-rf: S-parameters of channel/channel.spice, SDD21, loss, pulse responses.

Ports of `channel` (4-port, 50 ohm each): 1 = a_p, 2 = a_n, 3 = b_p, 4 = b_n. scikit-rf's se2gmm(p=2) pairs
ports (1, 2) into differential port 1 and (3, 4) into differential port 2 (its 4-port diagram: s0==s2,
s1==s3), so after it SDD21 = s[:, 1, 0] with a 100 ohm differential reference.

S from an AC run: port j driven by 2 V (open circuit) behind 50 ohm, every other port 50 ohm to ground, so
the incident wave is 1 V and  S_jj = V_j - 1,  S_ij = V_i  (i != j).
Pulse responses are y(f) = H(f) P(f) and an inverse FFT, with P the TX's matched-load pulse
    P(f) = A ui sinc(f ui) sinc(f t_ramp) exp(-j pi f (ui + t_ramp)),  A = vppd / 2,  t_ramp = edge / 0.6,
i.e. a 1-UI trapezoid of height vppd/2 whose first ramp starts at t = 0 (channel/tx.py's edges).
Each ngspice run is one batch process, one thread, in the given work folder (model/spice.py).
"""
import time
from pathlib import Path

import numpy as np
import skrf as rf

from model.spice import SimulationFailed, run_ngspice

CHANNEL_SPICE = Path(__file__).resolve().parents[1] / "channel" / "channel.spice"
Z0_OHM = 50.0
F_STEP_HZ = 5e6          # 200 ns IFFT window; 4000 points keep one 4-port run near 13 s (60-section ladder)
F_STOP_HZ = 20e9
EDGE_20_80_FRACTION = 0.6


def frequency_grid_hz(f_step_hz=F_STEP_HZ, f_stop_hz=F_STOP_HZ):
    """Uniform grid f = k f_step, k = 1..K (5 MHz to 20 GHz by default): ngspice's `ac lin` and an rfft grid.

    frequency_grid_hz(1e6) is the 1 MHz to 20 GHz grid (20000 points, about 5x the run time).
    """
    return f_step_hz * np.arange(1, int(round(f_stop_hz / f_step_hz)) + 1)


def _ac_line(f_hz):
    f_hz = np.asarray(f_hz, dtype=float)
    if f_hz.size < 2 or not np.allclose(np.diff(f_hz), f_hz[1] - f_hz[0], rtol=1e-9, atol=0):
        raise ValueError("f_hz must be a uniform grid (ngspice ac lin)")
    return f"ac lin {f_hz.size} {f_hz[0]:.12g} {f_hz[-1]:.12g}"


def _run_ngspice_ac(workdir, name, netlist, probes, f_hz):
    """Run `netlist` with an AC sweep over f_hz; return complex node voltages, shape (len(probes), nf)."""
    workdir = Path(workdir)
    out = workdir / f"{name}.txt"
    if out.exists():
        out.unlink()
    run_ngspice(workdir, name, "\n".join([
        f"* {name}: AC node voltages of the bench channel (written by model/channel.py)",
        f".include {CHANNEL_SPICE}",
        netlist,
        ".options klu",
        ".control",
        "save " + " ".join(f"v({p})" for p in probes),
        _ac_line(f_hz),
        f"wrdata {out.name} " + " ".join(f"v({p})" for p in probes),
        ".endc",
        ".end",
        "",
    ]))
    data = np.loadtxt(out, ndmin=2)
    if data.shape != (len(f_hz), 3 * len(probes)) or not np.allclose(data[:, 0], f_hz, rtol=1e-6):
        raise SimulationFailed(f"ngspice output {out} does not match the frequency grid")
    return np.array([data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(len(probes))])


def sparams(workdir, f_hz=None, subckt="channel", definitions=()):
    """4-port S of `subckt` (default `channel`) from one ngspice AC run; writes <subckt>.s4p in workdir.

    Four copies of the subcircuit sit in one deck, copy j driven at port j: S_jj = V_j - 1, S_ij = V_i.
    definitions: deck lines that define `subckt` from channel.spice's parts (e.g. LIGHT_LINK).
    """
    f_hz = frequency_grid_hz() if f_hz is None else np.asarray(f_hz, dtype=float)
    ports = ["a_p", "a_n", "b_p", "b_n"]
    lines, probes = list(definitions), []
    for j in range(4):
        nodes = [f"c{j}_{p}" for p in ports]
        lines.append(f"X{j} {' '.join(nodes)} {subckt}")
        for i, node in enumerate(nodes):
            if i == j:
                lines.append(f"Vs{j} s{j} 0 dc 0 ac 2")
                lines.append(f"Rs{j} s{j} {node} {Z0_OHM:g}")
            else:
                lines.append(f"Rt{j}_{i} {node} 0 {Z0_OHM:g}")
        probes += nodes
    v = _run_ngspice_ac(workdir, f"sparams_{subckt}", "\n".join(lines), probes, f_hz)
    s = np.empty((f_hz.size, 4, 4), dtype=complex)
    for j in range(4):
        for i in range(4):
            s[:, i, j] = v[4 * j + i] - (1.0 if i == j else 0.0)
    net = rf.Network(frequency=rf.Frequency.from_f(f_hz, unit="hz"), s=s, z0=Z0_OHM, name=subckt)
    net.write_touchstone(filename=subckt, dir=str(workdir))
    return net


# The lighter channel of design review DR2: the bench link with 10 cm of the same stripline in place of 30 cm
# (pads, AC caps and both connectors kept).
LIGHT_LINK = (".subckt link_light tx_p tx_n rx_p rx_n",
              "Xpad_tx tx_p tx_n pad_esd",
              "Xac tx_p tx_n ch_ap ch_an board_ac",
              "Xc1 ch_ap ch_an s_ap s_an connector",
              "Xsl1 s_ap s_an m_p m_n sl_5cm",
              "Xsl2 m_p m_n s_bp s_bn sl_5cm",
              "Xc2 s_bp s_bn rx_p rx_n connector",
              "Xpad_rx rx_p rx_n pad_esd",
              ".ends link_light")


def loaded_transfer(net, z_load_ohm):
    """V across a differential load z_load_ohm (complex, one value a frequency) per volt that the TX puts
    across a matched 100 ohm load, through the 4-port net (ports as in the module docstring):

        H = SDD21 (1 + G_L) / (1 - SDD22 G_L),   G_L = (Z_L - 100) / (Z_L + 100)

    (the TX is matched, 50 ohm a side, so the source reflection is 0; mode conversion left out: both lines
    and both loads are symmetric)."""
    mm = mixed_mode(net).s
    g_l = (np.asarray(z_load_ohm) - 2 * Z0_OHM) / (np.asarray(z_load_ohm) + 2 * Z0_OHM)
    return mm[:, 1, 0] * (1 + g_l) / (1 - mm[:, 1, 1] * g_l)


def pulse_from_transfer(f_hz, h, ui_s=500e-12, vppd=0.8, edge_s=40e-12, samples_per_ui=64, t_stop_s=20e-9):
    """(t_s, pulse_v): the TX's 1-UI pulse (module docstring) through the transfer h on the grid f = k df."""
    return _pulse_from_transfer(np.asarray(f_hz, dtype=float), np.asarray(h), ui_s, vppd, edge_s,
                                samples_per_ui, t_stop_s)


def mixed_mode(net):
    """Copy of a 4-port (1 = a_p, 2 = a_n, 3 = b_p, 4 = b_n) in mixed mode: ports D1, D2, C1, C2."""
    mm = net.copy()
    mm.se2gmm(p=2)
    return mm


def sdd21(net):
    """Differential insertion transfer SDD21 (complex, 100 ohm reference), one value a frequency."""
    return mixed_mode(net).s[:, 1, 0]


def channel_loss_db(net, f_hz=1e9):
    """-20 log10 |SDD21| at f_hz, linear interpolation of the dB curve between grid points."""
    f = net.frequency.f
    loss_db = -20 * np.log10(np.abs(sdd21(net)))
    if not f[0] <= f_hz <= f[-1]:
        raise ValueError("f_hz outside the network's grid")
    return float(np.interp(f_hz, f, loss_db))


def tx_pulse_spectrum_v(f_hz, ui_s=500e-12, vppd=0.8, edge_s=40e-12):
    """P(f) of the TX's 1-UI pulse into a matched load (see module docstring), V s."""
    ramp_s = edge_s / EDGE_20_80_FRACTION
    return (vppd / 2 * ui_s * np.sinc(f_hz * ui_s) * np.sinc(f_hz * ramp_s)
            * np.exp(-1j * np.pi * f_hz * (ui_s + ramp_s)))


def _pulse_from_transfer(f_hz, h, ui_s, vppd, edge_s, samples_per_ui, t_stop_s):
    """Inverse FFT of h(f) P(f) on the grid f = k df; h(0) taken as Re h(df) (see the callers)."""
    df = f_hz[0]
    if not np.allclose(f_hz, df * np.arange(1, f_hz.size + 1), rtol=1e-9):
        raise ValueError("pulse responses need the grid f = k df, k = 1..K")
    dt_s = ui_s / samples_per_ui
    n_fft = int(round(1.0 / (df * dt_s)))
    if n_fft // 2 < f_hz.size:
        raise ValueError("samples_per_ui too low for the grid's top frequency")
    spectrum = np.zeros(n_fft // 2 + 1, dtype=complex)
    f_full = df * np.arange(f_hz.size + 1)
    spectrum[0] = np.real(h[0]) * vppd / 2 * ui_s
    spectrum[1:f_hz.size + 1] = h * tx_pulse_spectrum_v(f_full[1:], ui_s, vppd, edge_s)
    pulse_v = np.fft.irfft(spectrum, n_fft) / dt_s
    n_keep = int(round(t_stop_s / dt_s))
    return dt_s * np.arange(n_keep), pulse_v[:n_keep]


def pulse_response(net, ui_s=500e-12, vppd=0.8, edge_s=40e-12, samples_per_ui=64, t_stop_s=20e-9):
    """(t_s, pulse_v): the TX's 1-UI pulse (height vppd/2 into a matched load) through SDD21.

    Includes the 50 ohm a side source and load terminations (that is what SDD21 means: the voltage across a
    matched 100 ohm load per volt the source puts across one); excludes the pads and the AC caps. The grid
    must be f = k df; DC is Re SDD21(df) (the line's DC loss, flat below 1 MHz). t = 0 is the pulse's start.
    """
    return _pulse_from_transfer(net.frequency.f, sdd21(net), ui_s, vppd, edge_s, samples_per_ui, t_stop_s)


def link_transfer(workdir, f_hz=None):
    """(f_hz, h): V(rx_p) - V(rx_n) per volt of matched-load differential drive through `link`.

    TX: +-1 V open circuit a side behind 50 ohm (1 V across a matched 100 ohm). RX: 50 ohm a side to AC
    ground, as rx_term's 2 x 50 ohm to vcm_t. Pads (200 fF a line at each end) and AC caps included.
    """
    f_hz = frequency_grid_hz() if f_hz is None else np.asarray(f_hz, dtype=float)
    netlist = "\n".join([
        "Vtx_p sp 0 dc 0 ac 1",
        "Vtx_n sn 0 dc 0 ac -1",
        f"Rtx_p sp tx_p {Z0_OHM:g}",
        f"Rtx_n sn tx_n {Z0_OHM:g}",
        "Xlink tx_p tx_n rx_p rx_n link",
        f"Rrx_p rx_p 0 {Z0_OHM:g}",
        f"Rrx_n rx_n 0 {Z0_OHM:g}",
    ])
    v = _run_ngspice_ac(workdir, "link_ac", netlist, ["rx_p", "rx_n"], f_hz)
    return f_hz, v[0] - v[1]


def link_pulse_response(workdir, ui_s=500e-12, vppd=0.8, edge_s=40e-12, samples_per_ui=64, t_stop_s=20e-9,
                        f_hz=None):
    """(t_s, pulse_v): the TX's 1-UI pulse through the whole `link` into a matched 100 ohm load (2 x 50 ohm).

    Pads, AC caps and the 50 ohm terminations included. DC is Re h(df): the AC caps' 16 kHz corner is below
    the 1 MHz grid, and its droop (tau 10 us, under 4e-4 over a 7-bit run) is left out.
    """
    f_hz, h = link_transfer(workdir, f_hz)
    return _pulse_from_transfer(f_hz, h, ui_s, vppd, edge_s, samples_per_ui, t_stop_s)


if __name__ == "__main__":
    import sys
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/channel")
    t_start = time.perf_counter()
    n = sparams(work)
    t_run = time.perf_counter() - t_start
    print(f"channel_loss_db = {channel_loss_db(n):.3f}")
    print(f"sparams_time_s = {t_run:.1f}")
