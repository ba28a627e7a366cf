"""Block responses for the model, measured at the signoff corner through $SIGNOFF_HEADER / $SIGNOFF_NETLIST.

First piece: the front end's small-signal differential transfer at given codes,
    H_fe(f) = (v_sp - v_sn) / v_src,
from an ideal differential source (open circuit, behind 50 ohm and the board's 100 nF a side, as the channel's
far end) through rx_term, rx_bias, ctle and vga into the four slicers' input load. The DCOC loop's high-pass
corner (<= 100 kHz) lies far below the band used here.
"""
from pathlib import Path

import numpy as np

from model.spice import read_wrdata, run_ngspice

SLICER_IN_F = 4 * 15e-15       # four slicers' inputs (slicer header: 8.5 to 12.8 fF a side each)


def code_nodes(value, width, hi="vdd_rx", lo="0"):
    """A code as CMOS tie-offs, most significant bit first."""
    return [hi if (value >> b) & 1 else lo for b in range(width - 1, -1, -1)]


def bench_supply_lines():
    """The receiver's supply (vdd_rx, measured for energy) and the bench's 20 uA reference behind its
    10 Mohm and 5 pF."""
    return ["Vrx vdd_rx 0 {vdd}", "Iref 0 iref 20u", "Rref iref 0 10meg", "Cref iref 0 5p"]


def frontend_lines(ctle_code, vga_code):
    """The front end from the pads padp/padn to the slicer inputs sp/sn, loaded by four slicers."""
    return ["Xterm padp padn vcm_t vdd_rx 0 rx_term",
            "Xbias iref vcm_t vtrip nbias_ctle nbias_pi vdd_rx 0 rx_bias",
            "Xctle padp padn cp cn " + " ".join(code_nodes(ctle_code, 3)) + " vtrip nbias_ctle vdd_rx 0 ctle",
            "Xvga cp cn sp sn " + " ".join(code_nodes(vga_code, 3)) + " vdd_rx 0 vga",
            f"Csp sp 0 {SLICER_IN_F}", f"Csn sn 0 {SLICER_IN_F}"]


def frontend_ac(folder, head_lines, ctle_code, vga_code, f_hz):
    """Complex H_fe(f) of the front end at the codes, on the points f_hz (ascending).

    head_lines: what makes the cells and the corner known to ngspice (the .include of $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST under signoff)."""
    f_hz = np.asarray(f_hz, dtype=float)
    deck = "\n".join([
        "* model: front-end differential AC transfer at the corner (model/blocks.py)",
        *head_lines,
        *bench_supply_lines(),
        "Vsp sp_src 0 dc 0 ac 0.5", "Vsn sn_src 0 dc 0 ac 0.5 180",
        "Rsp sp_src sp_ac 50", "Rsn sn_src sn_ac 50",
        "Cacp sp_ac padp 100n", "Cacn sn_ac padn 100n",
        *frontend_lines(ctle_code, vga_code),
        ".control",
        f"ac dec 50 {f_hz[0] * 0.99:.6g} {f_hz[-1] * 1.01:.6g}",
        "let hre = real(v(sp) - v(sn))", "let him = imag(v(sp) - v(sn))",
        "set wr_singlescale", "set wr_vecnames", "wrdata frontend_ac.txt hre him",
        ".endc", ".end", ""])
    folder = Path(folder)
    run_ngspice(folder, "frontend_ac", deck)
    w = read_wrdata(folder / "frontend_ac.txt")
    h = w["hre"] + 1j * w["him"]
    return np.interp(f_hz, w["frequency"], h.real) + 1j * np.interp(f_hz, w["frequency"], h.imag)


def gain_db(h):
    return 20.0 * np.log10(np.abs(h))
