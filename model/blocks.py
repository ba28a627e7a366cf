"""Block responses for the model, measured at the signoff corner through $SIGNOFF_HEADER / $SIGNOFF_NETLIST.

Every function runs its own ngspice deck (one batch process, one thread, model/spice.py), with copies of a block
where one transient serves them all, or one copy whose code sources are altered between runs, and returns NumPy
arrays; model/build.py turns them into a ModelLane.

  frontend_pad_ac    H_fe(c, v, f) = (v_sp - v_sn) / (v_padp - v_padn) and the differential input impedance
                     Z_in(c, v, f) at the pads, at given CTLE x VGA pairs: one front end (rx_term, rx_bias, ctle,
                     vga into four slicers' inputs), an AC run a pair, driven by an ideal differential source at
                     its pads behind the board's 100 nF a side.
  frontend_all_pairs all 64 pairs from 15 measured ones, combined as
                         H_fe(c, v) = H_fe(c, 3) H_fe(4, v) / H_fe(4, 3),   Z_in(c, v) = Z_in(c, 3)
                     (the VGA's input stage and the CTLE's loads do not change with either code), checked
                     against four corner pairs (0, 0), (0, 7), (7, 0), (7, 7) measured in the same run.
  vga_compression    each VGA code's quasi-static transfer under a 100 MHz triangle of +-0.6 V differential
                     (the DCOC's corner lies 3 decades lower), fitted to c_v tanh(g x / c_v) up to +-0.4 V in.
  pi_table           ck's settled rise at the slicers' clock pin after the I clock's rise at 16 PI codes spread
                     over the period: one pi + clkbuf into the lane's clock-pin loads, stepped along a chain
                     of codes one Gray bit apart (PI_CHAIN) in step with the pi's retime clock, each read after
                     its cells have switched; pi_full_table interpolates the other 48.
  slicer_search      the slicer's sampling delay after ck's rise at its pin, its input-referred threshold at
                     two trims (trim step, offset) and at two threshold codes (the DAC's input-referred gain),
                     binary searches on five slicer copies; thr_dac_table: the DAC's output at all 64 codes (one
                     copy, 64 operating points).
"""
from pathlib import Path

import numpy as np

from model.measure import rising_crossings
from model.spice import SimulationFailed, read_wrdata, run_ngspice

SLICER_IN_F = 4 * 20e-15       # four slicers' inputs (slicer header: 18.2 to 22.4 fF a side each)
ROUTE_F = 20e-15               # the VGA-to-slicer route a side, cw_sp/cw_sn of rx_lane
CK_LOAD_F = 2 * 43e-15 + 2 * 15e-15 + 5e-15   # ck pin loads: 2 slicers (about 43 fF each at tt) + 2 demuxes + clkdiv
CKB_LOAD_F = 2 * 43e-15                       # ckb: 2 slicers
CLK_PERIOD_S = 1e-9


def code_nodes(value, width, hi="vdd_rx", lo="0"):
    """A code as CMOS tie-offs, most significant bit first."""
    return [hi if (value >> b) & 1 else lo for b in range(width - 1, -1, -1)]


def gray(k):
    """Gray code of the PI phase code k (the pi's code port carries it)."""
    return k ^ (k >> 1)


def bench_supply_lines():
    """The receiver's supply (vdd_rx, measured for energy) and the bench's 20 uA reference behind its
    10 Mohm and 5 pF."""
    return ["Vrx vdd_rx 0 {vdd}", "Iref 0 iref 20u", "Rref iref 0 10meg", "Cref iref 0 5p"]


def reference_lines(tag):
    """The bench's 20 uA reference for a copy of rx_bias: iref{tag}."""
    return [f"Iref{tag} 0 iref{tag} 20u", f"Rref{tag} iref{tag} 0 10meg", f"Cref{tag} iref{tag} 0 5p"]


def frontend_lines(ctle_code, vga_code, tag=""):
    """The front end from the pads padp/padn to the slicer inputs sp/sn, loaded by four slicers and the route
    to them; tag makes the nets of a copy unique (iref{tag} must be driven by the caller when tag is not empty)."""
    t = tag
    return [f"Xterm{t} padp{t} padn{t} vcm_t{t} vdd_rx 0 rx_term",
            f"Xbias{t} iref{t} vcm_t{t} vtrip{t} nbias_ctle{t} nbias_pi{t} vreg{t} vdd_rx 0 rx_bias",
            f"Xctle{t} padp{t} padn{t} cp{t} cn{t} " + " ".join(_code_pins(ctle_code))
            + f" vtrip{t} nbias_ctle{t} vdd_rx 0 ctle",
            f"Xvga{t} cp{t} cn{t} sp{t} sn{t} " + " ".join(_code_pins(vga_code)) + f" vreg{t} vdd_rx 0 vga",
            f"Csp{t} sp{t} 0 {SLICER_IN_F}", f"Csn{t} sn{t} 0 {SLICER_IN_F}",
            f"cw_sp{t} sp{t} 0 {ROUTE_F}", f"cw_sn{t} sn{t} 0 {ROUTE_F}"]


def _code_pins(code):
    """A 3-bit code's pins: CMOS tie-offs for a number, or the given nets (most significant first)."""
    return code_nodes(code, 3) if isinstance(code, (int, np.integer)) else list(code)


def _wr_lines_setup():
    return ["set wr_singlescale", "set wr_vecnames"]


def _wr_lines(name, vecs):
    return [*_wr_lines_setup(), f"wrdata {name} " + " ".join(vecs)]


# ---------------------------------------------------------------------------------------------- front end
AC_POINTS_PER_DECADE = 40


def frontend_pad_ac(folder, head_lines, f_hz, pairs, vdd):
    """(H_fe, Z_in): complex arrays (len(pairs), len(f_hz)) of the front end's transfer from the pads to the
    slicer inputs and its differential input impedance (ohm), on the points f_hz (ascending), for each
    (ctle, vga) pair. head_lines: the .include of header and netlist; vdd: the corner's supply (code levels).

    One front end whose code pins are driven by sources, altered between one AC run a pair (one copy a pair in
    one deck cost about 14 s of the kit's parameter expansion for 19 pairs, model's front-end run at tt)."""
    pairs = list(pairs)
    f_hz = np.asarray(f_hz, dtype=float)
    ctle_pins, vga_pins = ["c2", "c1", "c0"], ["g2", "g1", "g0"]
    lines = ["* model: front end, pads to slicer inputs, AC at every code pair (model/blocks.py)",
             *head_lines, "Vrx vdd_rx 0 {vdd}", *reference_lines(""),
             *[f"V{n} {n} 0 dc 0" for n in ctle_pins + vga_pins],
             "Vsp sp_src 0 dc 0 ac 0.5", "Vsn sn_src 0 dc 0 ac 0.5 180",
             "Cacp sp_src padp 100n", "Cacn sn_src padn 100n", *frontend_lines(ctle_pins, vga_pins)]
    ctl = [".control", *_wr_lines_setup()]
    for i, (c, v) in enumerate(pairs):
        for pins, code in ((ctle_pins, c), (vga_pins, v)):
            ctl += [f"alter v{n} dc = {vdd if level == 'vdd_rx' else 0.0}"
                    for n, level in zip(pins, code_nodes(code, 3))]
        ctl += [f"ac dec {AC_POINTS_PER_DECADE} {f_hz[0] * 0.9:.6g} {f_hz[-1] * 1.1:.6g}",
                "let hd = (v(sp) - v(sn)) / (v(padp) - v(padn))",
                "let zd = 2 * (v(padp) - v(padn)) / (i(vsn) - i(vsp))",
                "let hr = real(hd)", "let hi = imag(hd)", "let ir = real(zd)", "let ii = imag(zd)",
                f"wrdata frontend_pad_ac_{i}.txt hr hi ir ii", "destroy all"]
    lines += [".options klu", *ctl, ".endc", ".end", ""]
    folder = Path(folder)
    run_ngspice(folder, "frontend_pad_ac", "\n".join(lines))
    h = np.empty((len(pairs), f_hz.size), dtype=complex)
    z = np.empty_like(h)
    for i in range(len(pairs)):
        w = read_wrdata(folder / f"frontend_pad_ac_{i}.txt")
        f = w["frequency"]
        if f[0] > f_hz[0] or f[-1] < f_hz[-1]:
            raise SimulationFailed("frontend_pad_ac: the AC sweep does not cover the frequencies asked")
        h[i] = _interp_complex(f_hz, f, w["hr"] + 1j * w["hi"])
        z[i] = _interp_complex(f_hz, f, w["ir"] + 1j * w["ii"])
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(z))):
        raise SimulationFailed("frontend_pad_ac: non-finite transfer or impedance")
    return h, z


def _interp_complex(f_new, f, h):
    """Interpolate a smooth complex response in log f: magnitude in dB, unwrapped phase."""
    lf, lf_new = np.log(f), np.log(f_new)
    mag = np.interp(lf_new, lf, np.log(np.abs(h)))
    ph = np.interp(lf_new, lf, np.unwrap(np.angle(h)))
    return np.exp(mag + 1j * ph)


REF_CTLE, REF_VGA = 4, 3
CHECK_PAIRS = ((0, 0), (0, 7), (7, 0), (7, 7))


def frontend_all_pairs(folder, head_lines, f_hz, vdd):
    """(H_fe, Z_in, check_db): arrays (8, 8, len(f_hz)) for every pair, combined from the CTLE row at VGA 3
    and the VGA row at CTLE 4 (module docstring), and the largest |dB| difference between the combination and
    the measured check pairs up to 2 GHz (the band that matters at 2 GBd)."""
    rows = [(c, REF_VGA) for c in range(8)] + [(REF_CTLE, v) for v in range(8) if v != REF_VGA]
    h, z = frontend_pad_ac(folder, head_lines, f_hz, rows + list(CHECK_PAIRS), vdd)
    h_c = {c: h[c] for c in range(8)}
    h_v = {v: h[8 + i] for i, v in enumerate(v for v in range(8) if v != REF_VGA)}
    h_v[REF_VGA] = h_c[REF_CTLE]
    h_all = np.array([[h_c[c] * h_v[v] / h_c[REF_CTLE] for v in range(8)] for c in range(8)])
    z_all = np.array([[z[c] for _ in range(8)] for c in range(8)])
    band = np.asarray(f_hz) <= 2e9
    check_db = max(float(np.max(np.abs(20 * np.log10(np.abs(h_all[c, v][band] / h[len(rows) + i][band])))))
                   for i, (c, v) in enumerate(CHECK_PAIRS))
    return h_all, z_all, check_db


# ---------------------------------------------------------------------------------------------- VGA
TRI_PERIOD_S = 10e-9         # 100 MHz: the DCOC's corner (<= 100 kHz) is 3 decades below, the stages 30x above
TRI_PEAK_V = 0.6             # +-0.6 V differential in: past the CTLE's 400 mVppd, so the fit sees the bend
FIT_IN_V = 0.4               # fit over |x| <= 0.4 V (the CTLE's output range)


def vga_compression(folder, head_lines):
    """(clip_v, gain, x_v, y_v): per VGA code the fitted clip level c_v and small-signal gain g of
    y = c_v tanh(g x / c_v), and the measured curves (x: input, y: output, differential V)."""
    lines = ["* model: VGA large-signal transfer at every code, a 100 MHz triangle (model/blocks.py)",
             *head_lines, "Vrx vdd_rx 0 {vdd}"]
    t0 = 2e-9
    q = TRI_PERIOD_S / 4
    tri = (f"pwl(0 0 {t0:.4e} 0 {t0 + q:.4e} {TRI_PEAK_V} {t0 + 3 * q:.4e} {-TRI_PEAK_V} "
           f"{t0 + 4 * q:.4e} 0)")
    lines.append(f"Vx x 0 {tri}")
    vecs = ["v(x)"]
    for v in range(8):
        t = f"_{v}"
        # each copy on its own rx_bias (its rail vreg and vtrip, as in the lane), with rx_term's decoupling on vcm_t
        lines += [*reference_lines(t),
                  f"Xbias{t} iref{t} vcm_t{t} vtrip{t} nbias_ctle{t} nbias_pi{t} vreg{t} vdd_rx 0 rx_bias",
                  f"Xterm{t} padp{t} padn{t} vcm_t{t} vdd_rx 0 rx_term", f"Rpp{t} padp{t} vcm_t{t} 1",
                  f"Rpn{t} padn{t} vcm_t{t} 1",
                  f"Bip{t} ip{t} 0 v = v(vtrip{t}) + 0.5 * v(x)", f"Bin{t} in{t} 0 v = v(vtrip{t}) - 0.5 * v(x)",
                  f"Xvga{t} ip{t} in{t} op{t} on{t} " + " ".join(code_nodes(v, 3)) + f" vreg{t} vdd_rx 0 vga",
                  f"Cop{t} op{t} 0 {SLICER_IN_F + ROUTE_F}", f"Con{t} on{t} 0 {SLICER_IN_F + ROUTE_F}",
                  # the DCOC integrators start near where they settle, as in bench vga (the block has a second DC
                  # state with both at 0 V; without this the eight-copy deck at slow printed an error, "out of range
                  # for ^", in its first Newton steps)
                  f".nodeset v(xvga{t}.qp)=0.77 v(xvga{t}.qn)=0.77"]
        vecs.append(f"y{t}")
    t_stop = t0 + TRI_PERIOD_S
    ctl = [".control", f"tran 5p {t_stop:.4e} 0 20p"] + [f"let y_{v} = v(op_{v}) - v(on_{v})" for v in range(8)]
    lines += [".options klu", *ctl, *_wr_lines("vga_compression.txt", vecs), ".endc", ".end", ""]
    folder = Path(folder)
    run_ngspice(folder, "vga_compression", "\n".join(lines))
    w = read_wrdata(folder / "vga_compression.txt")
    if w["time"][-1] < t_stop * 0.999:
        raise SimulationFailed("vga_compression: the transient ended early")
    sel = w["time"] >= t0
    x = w["v(x)"][sel]
    clip, gain, ys = np.empty(8), np.empty(8), []
    for v in range(8):
        y = w[f"y_{v}"][sel]
        y = y - np.interp(0.0, *_sorted(x[: x.size // 4], y[: x.size // 4]))   # the output's own offset
        clip[v], gain[v] = fit_tanh(x, y, FIT_IN_V)
        ys.append(y)
    return clip, gain, x, np.array(ys)


def _sorted(x, y):
    i = np.argsort(x)
    return x[i], y[i]


def fit_tanh(x, y, x_max):
    """(c, g) of y = c tanh(g x / c) by least squares over |x| <= x_max: g from the slope within +-x_max/8,
    c from a scan of the clip level (c of 10 V and more is no compression, returned as 10 V)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    small = np.abs(x) <= x_max / 8
    if small.sum() < 4 or np.ptp(x[small]) <= 0:
        raise SimulationFailed("fit_tanh: too few points near zero input")
    g = np.polyfit(x[small], y[small], 1)[0]
    if not g > 0:
        raise SimulationFailed(f"fit_tanh: slope {g:.3g} at zero input (inverted or dead stage)")
    sel = np.abs(x) <= x_max
    c_try = np.geomspace(0.05, 10.0, 400)
    err = [np.sum((c * np.tanh(g * x[sel] / c) - y[sel]) ** 2) for c in c_try]
    return float(c_try[int(np.argmin(err))]), float(g)


# ---------------------------------------------------------------------------------------------- PI
# The pi retimes its Gray code in two ranks on ck2, its own clock at half its output's rate: rank 1 samples the code
# on a ck2 rise and rank 2 loads the cells' leg selects on the next, so a code that changes 1 ns before a ck2 rise
# reaches the cells about 3.1 to 3.7 ns later; ck's phase then settles through clkbuf. The table is read on one pi +
# clkbuf along a chain of codes in which each step flips one Gray bit (a mirror step of 3 or 5 codes), 16 codes spread
# over the period. A first short run, the first code held, finds a ck2 rise; in the second the codes change 1 ns
# before ck2 rises, STEP_PERIODS ck2 periods apart (each period stretched by the last step's nominal phase, as ck2
# follows the pi's output). A code's arrival is the switch of the leg select (go) of a cell that its step moves; its
# settled phase is the Aitken extrapolation of the last three ck rises that follow the arrival by SETTLE_S or more and
# come before the next code's arrival.
PI_CHAIN = (2, 5, 10, 13, 18, 21, 26, 29, 34, 37, 42, 45, 50, 53, 58, 61)
CK2_PERIOD_S = 2e-9
FIND_CK2_S = (3e-9, 6e-9)    # the first run: a ck2 rise after 3 ns, as the pi bench finds one
LEAD_S = 1e-9                # a code changes half a ck2 period before the rise that samples it
STEP_PERIODS = 3             # 6 ns from a code's arrival to the next's, five rises read (1.7 to 5.7 ns after it):
                             # on the final clkbuf (b1cb37f, self-biased lvt inverters behind the limiter) a chain
                             # step of 3 or 5 cells at slow settles at ck with a tail of about 5 ns (the inverters'
                             # self-bias recovering from the cells' switching transient), so at 2 periods code 5 was
                             # still 3.8 ps from settled at its last read and the build stopped; at 3 periods its
                             # reads come within 0.9 to 1.8 ps (bench model at slow, 2026-12-21)
SETTLE_S = 1.0e-9            # the rises read: from 1 ns after the arrival (the first rise after the switch is partial)
POWER_UP_HOLD_S = 24e-9      # the first code's rises creep from the operating point: at ss, 1.71 V, -20 C still
                             # 5.1 ps from settled at 20 ns, 0.78 a ns (scratch run of this table, clkbuf a39543b);
                             # 1.9 ps at its last read before code 5 (bench model there, clkbuf 1149f06)
ARRIVAL_S = (2.5e-9, 4.5e-9)  # a code's change to its cells' switch: 3.2 to 3.7 ns in this table's runs at the
                              # corners and crossings (bench model, 2026-12-21), 3.1 to 3.6 in the pi bench
TAIL_S = 0.5e-9              # the last code: its switch comes up to 0.5 ns after the ck2 rise (the flops)
NOMINAL_STEP_S = 1e-9 / 64
MAX_EXTRAPOLATION_S = 3e-12


SETTLE_RATIO = 0.5            # per period, when only two settled rises are left (model's PI runs: 0.3 to 0.6)


def settled(phases):
    """The final value of a settle from its last rises: Aitken's extrapolation of the last three (the last one
    when the steps do not shrink), or with two, a geometric settle of SETTLE_RATIO a period."""
    if len(phases) == 2:
        d = phases[1] - phases[0]
        return phases[1] + d * SETTLE_RATIO / (1 - SETTLE_RATIO)
    p0, p1, p2 = phases[-3:]
    d1, d2 = p1 - p0, p2 - p1
    if abs(d1 - d2) < 1e-15 or abs(d2) >= abs(d1) or d1 * d2 <= 0:
        return p2
    return p2 - d2 * d2 / (d2 - d1)


def pi_cell_phase(k, j):
    """The phase (0..3: I, Q, -I, -Q) that cell j of the pi takes at code k: q + (r > j), q = k div 16, r = k mod 16."""
    return k // 16 + (k % 16 > j)


def moving_cell(a, b):
    """The first cell whose leg (even or odd) the step from code a to code b changes."""
    for j in range(16):
        if (pi_cell_phase(a, j) - pi_cell_phase(b, j)) % 2:
            return j
    raise ValueError(f"the step {a} -> {b} moves no cell's leg")


def go_node(a, b):
    """The leg select (go) of the cell that the step a -> b moves, as the pi's instance Xpi names it."""
    return f"v(xpi.xc{moving_cell(a, b)}.go)"


def pi_schedule(chain):
    """(t_apply, t_stop) of the second run, before the shift to the ck2 rise that the first run finds: code i
    (i >= 1) changes LEAD_S before a ck2 rise, its cells switch about one ck2 period after it, and the run ends one
    hold after the last code's switch. Times count from a ck2 rise of the first run (shift 0 to CK2_PERIOD_S)."""
    hold = STEP_PERIODS * CK2_PERIOD_S
    first = int(np.ceil(POWER_UP_HOLD_S / CK2_PERIOD_S)) - 1   # the ck2 rise that samples code 1
    t_apply = [0.0]
    for i in range(1, len(chain)):
        drift = (chain[i - 1] - chain[0]) * NOMINAL_STEP_S      # ck2 follows the pi's phase at code i - 1
        t_apply.append((first + (i - 1) * STEP_PERIODS) * CK2_PERIOD_S + drift - LEAD_S)
    t_stop = t_apply[-1] + LEAD_S + CK2_PERIOD_S + hold + TAIL_S
    return t_apply, t_stop


def logic_out_lines():
    """A logic cell's output stage (two inverters, the last W 0.65 / 1.0 as a sky130hd flop's), as the pi bench
    drives the code pins."""
    p, n = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"
    return [".subckt logic_out a y vdd vss",
            f"XMp1 an a vdd vdd {p} w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
            f"XMn1 an a vss vss {n} w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            f"XMp2 y an vdd vdd {p} w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XMn2 y an vss vss {n} w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88",
            ".ends logic_out"]


def pi_table(folder, head_lines, vdd, chain=PI_CHAIN):
    """(codes, phase_s, t_i_s): ck's settled rise at the slicers' clock pin after the I clock's rise (s, in
    [0, 1 ns)) at the chain's codes (sorted), and a rising crossing of the I clock modulo 1 ns. One pi +
    clkbuf into the lane's clock-pin loads, fed by the bench's clock source and rx_bias, its code pins by a logic
    cell's output stage."""
    for a, b in zip(chain[:-1], chain[1:]):
        if bin(gray(a) ^ gray(b)).count("1") != 1:
            raise ValueError(f"pi_table: the step {a} -> {b} flips more than one Gray bit")
    lines = ["* model: PI code-to-phase table at the slicers' clock pins (model/blocks.py)",
             *head_lines, f".include {Path(__file__).resolve().parents[1] / 'channel' / 'clock_source.spice'}",
             *logic_out_lines(), ".param tsh=0",
             *bench_supply_lines(),
             "Xbias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd_rx 0 rx_bias",
             "Xterm padp padn vcm_t vdd_rx 0 rx_term", "Rpp padp vcm_t 1", "Rpn padn vcm_t 1",
             "Xclk ckip ckin ckqp ckqn clock_source",
             "Xpi ckip ckin ckqp ckqn g5 g4 g3 g2 g1 g0 vdd_rx nbias_pi pip pin vdd_rx 0 pi",
             "Xbuf pip pin vdd_rx ck ckb vdd_rx 0 clkbuf",
             f"Cck ck 0 {CK_LOAD_F}", f"Cckb ckb 0 {CKB_LOAD_F}"]
    t_apply, t_stop = pi_schedule(chain)
    t_end = t_stop + CK2_PERIOD_S                 # the analysis' end, past the latest stop (shift up to a period)
    for b in range(6):
        level = [vdd if (gray(k) >> b) & 1 else 0.0 for k in chain]
        pts = [f"0 {level[0]}"]
        for i in range(1, len(chain)):
            if level[i] != level[i - 1]:
                pts += [f"{{tsh+{t_apply[i]:.6e}}} {level[i - 1]}", f"{{tsh+{t_apply[i] + 20e-12:.6e}}} {level[i]}"]
        pts.append(f"{t_end + 1e-9:.6e} {level[-1]}")
        lines += [f"Vs{b} s{b} 0 pwl({' '.join(pts)})", f"Xo{b} s{b} g{b} vdd_rx 0 logic_out"]
    gos = sorted({go_node(a, b) for a, b in zip(chain[:-1], chain[1:])})
    vecs = ["v(ckip)", "v(ckin)", "v(ck)", "v(xpi.c2p)", *gos]
    # a 20 ps step limit: 45 % less CPU than 10 ps, edges 1.5 ps later (one-code scratch runs of this deck, tt)
    lines += [".options klu", ".save " + " ".join(vecs), f".tran 5p {t_end:.4e} 0 20p", ".control",
              f"tran 5p {FIND_CK2_S[1]:.4e} 0 20p",
              f"meas tran tck2 when v(xpi.c2p)={vdd / 2:.4f} rise=1 td={FIND_CK2_S[0]:.4e}",
              f"let tshv = tck2 - {CK2_PERIOD_S:.4e} * floor(tck2 / {CK2_PERIOD_S:.4e})",
              "print tshv", f"let tstop = tshv + {t_stop:.6e}",
              "alterparam tsh = $&tshv", "reset",
              "stop when time > $&tstop", "run", *_wr_lines("pi_table.txt", vecs), ".endc", ".end", ""]
    folder = Path(folder)
    log = run_ngspice(folder, "pi_table", "\n".join(lines))
    got = parse_prints(log)
    if "tshv" not in got:
        raise SimulationFailed("pi_table: the first run found no ck2 rise")
    w = read_wrdata(folder / "pi_table.txt")
    t_apply = [0.0] + [got["tshv"] + t for t in t_apply[1:]]
    if w["time"][-1] < got["tshv"] + t_stop:
        raise SimulationFailed(f"pi_table: the transient ended at {w['time'][-1] * 1e9:.3f} ns")
    codes, phase, t_i = pi_phases_from_run(w, vdd, chain, t_apply, log_to=folder / "pi_table_reads.txt")
    return codes, phase, t_i


def crossings(t, v, level):
    """Times at which v crosses level either way (linear interpolation)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v > level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def pi_phases_from_run(w, vdd, chain, t_apply, log_to=None):
    """The settled phase of each code of the chain from the run's ck, I clock and the moving cells' leg selects
    (see PI_CHAIN's comment); log_to: a text file of each code's arrival and reads."""
    t_i = rising_crossings(w["time"], w["v(ckip)"] - w["v(ckin)"], 0.0)
    t_ck = rising_crossings(w["time"], w["v(ck)"], vdd / 2)
    t_ck = t_ck[t_ck > t_i[0]] if len(t_i) else t_ck
    if len(t_i) < 2 or len(t_ck) < 8:
        raise SimulationFailed("pi_table: the clocks did not run")
    if np.any(np.diff(t_ck) < 0.6 * CLK_PERIOD_S):
        raise SimulationFailed("pi_table: an extra ck edge (two rises less than 0.6 ns apart)")
    ph = np.array([(e - t_i[t_i <= e][-1]) for e in t_ck]) % CLK_PERIOD_S
    arrival = [0.0]
    for i in range(1, len(chain)):
        sw = crossings(w["time"], w[go_node(chain[i - 1], chain[i])], vdd / 2)
        sw = sw[(sw > t_apply[i]) & (sw < t_apply[i] + ARRIVAL_S[1] + CK2_PERIOD_S)]
        if len(sw) == 0:
            raise SimulationFailed(f"pi_table: code {chain[i]} (applied at {t_apply[i] * 1e9:.2f} ns) did not reach "
                                   "the cells")
        if not ARRIVAL_S[0] < sw[0] - t_apply[i] < ARRIVAL_S[1]:
            raise SimulationFailed(f"pi_table: code {chain[i]} reached the cells {(sw[0] - t_apply[i]) * 1e9:.2f} ns "
                                   f"after it changed, off the ck2 rise it was applied for ({ARRIVAL_S[0] * 1e9:.1f} "
                                   f"to {ARRIVAL_S[1] * 1e9:.1f} ns)")
        arrival.append(sw[0])
    arrival.append(w["time"][-1])
    phase, notes = [], []
    try:
        _read_codes(chain, ph, t_ck, arrival, t_apply, phase, notes)
    finally:
        if log_to is not None:
            Path(log_to).write_text("code arrival_ns latency_ns settled_ps then each read as "
                                    "rise_after_arrival_ns:off_settled_ps\n" + "\n".join(notes) + "\n")
    order = np.argsort(chain)
    return np.array(chain)[order], np.array(phase)[order], float(t_i[-1] % CLK_PERIOD_S)


def _read_codes(chain, ph, t_ck, arrival, t_apply, phase, notes):
    """Each code's settled phase (appended to phase) from its rises between SETTLE_S after its arrival and the
    next code's arrival; a line of its reads appended to notes."""
    for i, k in enumerate(chain):
        start = arrival[i] + SETTLE_S if i else 0.0
        sel = (t_ck >= start) & (t_ck < arrival[i + 1])
        seg = ph[sel]
        if len(seg) < 2:
            raise SimulationFailed(f"pi_table: code {k} shows {len(seg)} settled ck rises, fewer than 2")
        seg = np.unwrap(seg * 2 * np.pi / CLK_PERIOD_S) * CLK_PERIOD_S / (2 * np.pi)
        p = settled(seg[-3:])
        notes.append(f"{k} {arrival[i] * 1e9:.4f} {(arrival[i] - t_apply[i]) * 1e9 if i else 0.0:.4f} {p * 1e12:.3f} "
                     + " ".join(f"{(t - arrival[i]) * 1e9:.3f}:{(x - p) * 1e12:+.2f}"
                                for t, x in zip(t_ck[sel], seg)))
        if abs(p - seg[-1]) > MAX_EXTRAPOLATION_S:
            raise SimulationFailed(f"pi_table: code {k} still settling ({(p - seg[-1]) * 1e12:.1f} ps to go)")
        phase.append(p % CLK_PERIOD_S)


def pi_full_table(codes, phase_s):
    """The 64-code table from the measured codes: the unwrapped phase interpolated linearly in the code,
    around the period (code k + 64 lies one period after code k)."""
    codes = np.asarray(codes)
    ph = np.unwrap(np.asarray(phase_s) * 2 * np.pi / CLK_PERIOD_S) * CLK_PERIOD_S / (2 * np.pi)
    ext_k = np.r_[codes - 64, codes, codes + 64]
    ext_ph = np.r_[ph - CLK_PERIOD_S, ph, ph + CLK_PERIOD_S]
    return np.interp(np.arange(64), ext_k, ext_ph) % CLK_PERIOD_S


# ---------------------------------------------------------------------------------------------- slicer
CK_FALL_S = 0.10e-9          # ck starts high (the op's state), then runs one whole 1 ns cycle at the same input
CK_RISE_S = 1.60e-9          # (the slicer's preamplifier nodes and trim current start each decision from where
READ_S = 2.05e-9             # the last reset left them, not from the op), and its second rise is the decision
                             # measured, read 450 ps later (q - qb), as the slicer bench reads its second cycle
STEP_MV = 50.0               # the sampling instant: a step from -50 to +50 mV, 5 ps long
SEARCH_STEPS = 7
TRIM_CODES = (16, 48)
THR_CODES = (16, 48)         # inside +-350 mV at every corner; dLev (about 150 mV) lies between them
DELAY_SPAN_S = (-100e-12, 400e-12)   # the step's time after ck's rise at the driver input, searched
THR_SPAN_MV = {"trim": 160.0, "thr": 350.0}


def _slicer_copy(t, inp_node, thp, thn, trim):
    """A slicer copy with its own copy of clkbuf's ck pre-driver and driver (clkbuf's sizes, as the slicer
    bench has them) into the rest of the lane's ck net (98 fF, as the slicer bench has it); its differential
    input v(inp_node) about vtrip (the VGA's output sits near it), through 200 ohm (the VGA's output stage)."""
    p, n = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"
    return [f"XPd{t} ckd{t} ckin vdd_rx vdd_rx {p} w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38",
            f"XNd{t} ckd{t} ckin 0 0 {n} w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08",
            f"XPc{t} ck{t} ckd{t} vdd_rx vdd_rx {p} w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58",
            f"XNc{t} ck{t} ckd{t} 0 0 {n} w=3.7 l=0.15 ad=1.073 as=1.073 pd=7.98 ps=7.98",
            f"Cck{t} ck{t} 0 98f",
            f"Bip{t} ip{t} 0 v = v(vtrip) + 0.5 * v({inp_node})",
            f"Bin{t} in{t} 0 v = v(vtrip) - 0.5 * v({inp_node})",
            f"Rsp{t} ip{t} inp{t} 200", f"Rsn{t} in{t} inn{t} 200",
            f"Xs{t} inp{t} inn{t} {thp} {thn} ck{t} q{t} qb{t} 0 " + " ".join(code_nodes(trim, 6))
            + " vdd_rx 0 slicer",
            f"Cq{t} q{t} 0 5f", f"Cqb{t} qb{t} 0 5f"]


def slicer_search(folder, head_lines, vdd):
    """Slicer figures from one deck of five slicer copies and SEARCH_STEPS short transients (a binary search
    each, all copies at once), each transient one decision after a full reset phase:

      delay_s        ck rise at the slicer's pin (vdd/2) to its sampling instant: the time of a -50 to +50 mV
                     input step at which the decision turns (an earlier step reads 1); to about 2 ps
      trim_mv        input-referred threshold of a data slicer (thp = thn = vtrip) at trims TRIM_CODES
      thr_mv         of an error slicer at threshold codes THR_CODES (trim 32), with its own thr_dac
      dac_mv         the DAC's output thp - thn at all 64 codes (thr_dac_table)
    Thresholds to about 1.3 mV (trim) and 2.7 mV (thr). Returns a dict of these."""
    lines = [f"* model: slicer sampling delay, thresholds and trim, binary searches (model/blocks.py)",
             *head_lines, *bench_supply_lines(),
             "Xbias iref vcm_t vtrip nbias_ctle nbias_pi vreg vdd_rx 0 rx_bias",
             "Xterm padp padn vcm_t vdd_rx 0 rx_term", "Rpp padp vcm_t 1", "Rpn padn vcm_t 1",
             f"Vckin ckin 0 pwl(0 {{vdd}} {CK_FALL_S:.4e} {{vdd}} {CK_FALL_S + 20e-12:.4e} 0 "
             f"{CK_FALL_S + 0.5e-9:.4e} 0 {CK_FALL_S + 0.52e-9:.4e} {{vdd}} {CK_RISE_S - 0.5e-9:.4e} {{vdd}} "
             f"{CK_RISE_S - 0.48e-9:.4e} 0 {CK_RISE_S:.4e} 0 {CK_RISE_S + 20e-12:.4e} {{vdd}})"]
    targets = [("trim", c) for c in TRIM_CODES] + [("thr", c) for c in THR_CODES]
    for i, (kind, code) in enumerate(targets):
        t = f"_{i}"
        lines.append(f"Vx{t} x{t} 0 dc 0")
        if kind == "trim":
            lines += _slicer_copy(t, f"x{t}", "vtrip", "vtrip", code)
        else:
            lines += [f"Xdac{t} " + " ".join(code_nodes(code, 6)) + f" thp{t} thn{t} vdd_rx 0 thr_dac"]
            lines += _slicer_copy(t, f"x{t}", f"thp{t}", f"thn{t}", 32)
    d = len(targets)                                   # the delay copy
    step_v = STEP_MV * 1e-3
    lines.append(f"Vx_{d} x_{d} 0 pulse({-step_v} {step_v} {CK_RISE_S:.4e} 5p 5p 10n 20n)")
    lines += _slicer_copy(f"_{d}", f"x_{d}", "vtrip", "vtrip", 32)
    n = d + 1
    names = ([f"{v}_{i}" for i in range(n) for v in ("lo", "hi", "m", "dq", "r", "w")]
             + [f"td_{d}", "k", "tckr"])
    ctl = [".control", "setplot const", *[f"let {v} = 0" for v in names]]
    ctl += ["save " + " ".join(f"v(q_{i}) v(qb_{i})" for i in range(n)) + " v(ck_0)"]
    for i, (kind, _) in enumerate(targets):
        span = THR_SPAN_MV[kind] * 1e-3
        ctl += [f"let lo_{i} = {-span}", f"let hi_{i} = {span}"]
    ctl += [f"let lo_{d} = {DELAY_SPAN_S[0]}", f"let hi_{d} = {DELAY_SPAN_S[1]}", "let k = 0",
            f"while k < {SEARCH_STEPS}"]
    for i in range(d):
        ctl += [f"  let m_{i} = (lo_{i} + hi_{i}) / 2", f"  alter vx_{i} dc = $&m_{i}"]
    ctl += [f"  let m_{d} = (lo_{d} + hi_{d}) / 2", f"  let td_{d} = {CK_RISE_S} + m_{d} - 2.5e-12",
            f"  alter @vx_{d}[pulse] = [ {-step_v} {step_v} $&td_{d} 5p 5p 10n 20n ]",
            f"  tran 2p {READ_S:.4e} 0 10p"]
    for i in range(n):
        ctl += [f"  let dq_{i} = v(q_{i})[length(v(q_{i})) - 1] - v(qb_{i})[length(v(qb_{i})) - 1]"]
    for i in range(d):                                 # a 1 means the threshold lies below the input
        ctl += [f"  if dq_{i} > 0", f"    let hi_{i} = m_{i}", "  else", f"    let lo_{i} = m_{i}", "  end"]
    ctl += [f"  if dq_{d} > 0", f"    let lo_{d} = m_{d}", "  else", f"    let hi_{d} = m_{d}", "  end"]
    ctl += ["  if k = 0", f"    meas tran tck when v(ck_0) = {vdd / 2:.4f} rise=2", "    let tckr = tck", "  end",
            "  let k = k + 1", "end"]
    ctl += [f"let r_{i} = (lo_{i} + hi_{i}) / 2" for i in range(n)]
    ctl += [f"let w_{i} = hi_{i} - lo_{i}" for i in range(n)]
    ctl += ["print " + " ".join(f"r_{i} w_{i}" for i in range(n)) + " tckr"]
    lines += [".options klu", *ctl, ".endc", ".end", ""]
    log = run_ngspice(folder, "slicer_search", "\n".join(lines))
    got = parse_prints(log)
    missing = [k for k in [f"r_{i}" for i in range(n)] + ["tckr"] if k not in got]
    if missing:
        raise SimulationFailed(f"slicer_search: not printed: {', '.join(missing[:5])}")
    res = np.array([got[f"r_{i}"] for i in range(n)])
    width = np.array([got[f"w_{i}"] for i in range(n)])
    # a search that ran into its span's edge found no turn
    spans = [THR_SPAN_MV[k] * 1e-3 for k, _ in targets] + [None]
    for i in range(d):
        if abs(res[i]) > spans[i] - 2 * width[i]:
            raise SimulationFailed(f"slicer_search: threshold {targets[i]} at the search's edge ({res[i]:.4f} V)")
    if not DELAY_SPAN_S[0] + 2 * width[d] < res[d] < DELAY_SPAN_S[1] - 2 * width[d]:
        raise SimulationFailed(f"slicer_search: sampling instant at the search's edge ({res[d]:.3e} s)")
    k = len(TRIM_CODES)
    return dict(delay_s=float(CK_RISE_S + res[d] - got["tckr"]),
                trim_mv=res[:k] * 1e3, thr_mv=res[k:d] * 1e3, dac_mv=thr_dac_table(folder, head_lines, vdd))


def thr_dac_table(folder, head_lines, vdd):
    """The threshold DAC's output thp - thn (mV) at all 64 codes: one copy, its code bits (0 or vdd, the
    corner's supply) from sources that are altered between 64 operating points (64 copies in one deck cost about 25 s in the kit's parameter
    expansion alone, model's DAC run at tt)."""
    lines = ["* model: threshold DAC output at every code (model/blocks.py)", *head_lines, "Vrx vdd_rx 0 {vdd}",
             *[f"Vb{b} b{b} 0 dc 0" for b in range(6)],
             "Xdac b5 b4 b3 b2 b1 b0 thp thn vdd_rx 0 thr_dac", ".control"]
    for c in range(64):
        lines += [f"alter vb{b} dc = {vdd if (c >> b) & 1 else 0.0}" for b in range(6)]
        lines += ["op", f"let dac_{c} = v(thp) - v(thn)", f"print dac_{c}", "destroy all"]
    lines += [".endc", ".end", ""]
    got = parse_prints(run_ngspice(folder, "thr_dac_op", "\n".join(lines)))
    missing = [c for c in range(64) if f"dac_{c}" not in got]
    if missing:
        raise SimulationFailed(f"thr_dac_op: codes {missing[:5]} not printed")
    return np.array([got[f"dac_{c}"] for c in range(64)]) * 1e3


def parse_prints(log):
    """name = value lines of an ngspice log (print of scalars), as a dict of floats."""
    out = {}
    for ln in log.splitlines():
        parts = ln.split("=")
        if len(parts) == 2:
            name, value = parts[0].strip(), parts[1].strip().split()
            if name and " " not in name and value:
                try:
                    out[name] = float(value[0])
                except ValueError:
                    pass
    return out
