"""LR3: the offset search port (model/offset_cal.sar_trim_code) and rtl/rx_offset_cal choose the same trim
code on a set of slicer transfers (the design review's LR3; the slicer_offset row runs the port).

rx_offset_cal alone in Icarus (cocotb), clk125 from a cocotb clock. Each word the bench reads the four trims
and answers with each slicer's decisions at its trim code (de: even data bits, do: odd data bits, ee: even
error bits, eo: odd error bits), from a transfer: the chance p(code) that the slicer decides 1 with its
inputs shorted. Step transfers are a noise-free slicer (the transistor bench's one decision a step):
p = 1 below the offset's code, 0 above. Soft transfers have a slope of a few codes; their decisions come from
a first-order sigma-delta pattern restarted at each trim change, so a step's count is the nearest integer to
N p; p is kept at least 0.05 away from one half, so a count that is a decision or two off cannot move the
majority. The port gets the same transfer as ones_at(code) = round(N p(code)).

The decision count N is the module's parameter: LOGIC_CAL_N (1 or 256) names the build.
"""
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

import cocotb  # noqa: E402
from cocotb.clock import Clock  # noqa: E402
from cocotb.triggers import FallingEdge  # noqa: E402

from model.offset_cal import cal_fail, sar_trim_code  # noqa: E402

OUT = Path(os.environ.get("LOGIC_OUT", ROOT / "build" / "logic"))
N = int(os.environ.get("LOGIC_CAL_N", "256"))
TRIM_STEP_MV = 2.7                    # the slicer bench's trim step at tt (about 2.7 mV a code)
SETTLE_WORDS = 8

# slicer offsets (mV, the threshold shift at trim 32): inside, at the edges of and beyond the trim range
STEP_OFFSETS_MV = (-110.0, -86.4, -50.0, -13.6, -1.3, 0.0, 1.35, 8.7, 47.9, 83.2, 86.5, 110.0)
SOFT_OFFSETS_MV = (-60.0, -20.0, -4.0, 0.7, 5.0, 33.0, 70.0, 95.0)
SOFT_SIGMA_MV = 4.0


def p_step(off_mv, code):
    return 1.0 if off_mv + (code - 32) * TRIM_STEP_MV < 0 else 0.0


def p_soft(off_mv, code):
    v = off_mv + (code - 32) * TRIM_STEP_MV
    p = 0.5 * math.erfc(v / (SOFT_SIGMA_MV * math.sqrt(2)))
    if abs(p - 0.5) < 0.05:
        p = 0.45 if p < 0.5 else 0.55
    return p


def ones_of(p, n):
    return int(math.floor(p * n + 0.5))


class Slicer:
    """Decisions of one slicer at its trim code: a sigma-delta pattern of density p, restarted when the code
    changes."""

    def __init__(self, transfer):
        self.transfer, self.code, self.acc = transfer, None, 0.0

    def bits(self, code, n_bits=8):
        if code != self.code:
            self.code, self.acc = code, 0.5
        p = self.transfer(code)
        out = []
        for _ in range(n_bits):
            self.acc += p
            if self.acc >= 1.0:
                self.acc -= 1.0
                out.append(1)
            else:
                out.append(0)
        return out


async def search(dut, transfers):
    """One search of rx_offset_cal on four transfers (de, do, ee, eo); returns (codes, cal_fail bits)."""
    slicers = [Slicer(t) for t in transfers]
    dut.start_i.value = 1
    await FallingEdge(dut.clk_i)
    dut.start_i.value = 0
    for _ in range(6 * (SETTLE_WORDS + (N + 7) // 8) + 16):
        trims = [dut.trim_de_o.value.to_unsigned(), dut.trim_do_o.value.to_unsigned(),
                 dut.trim_ee_o.value.to_unsigned(), dut.trim_eo_o.value.to_unsigned()]
        b = [s.bits(c) for s, c in zip(slicers, trims)]
        d = sum((b[0][i] << (2 * i)) | (b[1][i] << (2 * i + 1)) for i in range(8))
        e = sum((b[2][i] << (2 * i)) | (b[3][i] << (2 * i + 1)) for i in range(8))
        dut.d_i.value = d
        dut.e_i.value = e
        await FallingEdge(dut.clk_i)
        if int(dut.done_o.value) == 1 and int(dut.cal_o.value) == 0:
            break
    else:
        raise RuntimeError("rx_offset_cal did not finish its search")
    codes = [dut.trim_de_o.value.to_unsigned(), dut.trim_do_o.value.to_unsigned(),
             dut.trim_ee_o.value.to_unsigned(), dut.trim_eo_o.value.to_unsigned()]
    return codes, dut.cal_fail_o.value.to_unsigned()


@cocotb.test()
async def offset_search_port(dut):
    checks = []
    cocotb.start_soon(Clock(dut.clk_i, 8, unit="ns").start())
    for name in ("freeze_i", "start_i", "wr_i", "wr_sel_i", "wr_code_i", "d_i", "e_i"):
        getattr(dut, name).value = 0
    dut.rst_ni.value = 0
    for _ in range(4):
        await FallingEdge(dut.clk_i)
    dut.rst_ni.value = 1
    await FallingEdge(dut.clk_i)

    sets = [("step", p_step, STEP_OFFSETS_MV)]
    if N >= 16:
        sets.append(("soft", p_soft, SOFT_OFFSETS_MV))
    for kind, p, offsets in sets:
        for i in range(0, len(offsets), 4):
            group = list(offsets[i:i + 4])
            while len(group) < 4:
                group.append(group[-1])
            transfers = [lambda c, o=o, p=p: p(o, c) for o in group]
            codes, fails = await search(dut, transfers)
            for j, o in enumerate(group):
                port = sar_trim_code(lambda c, o=o, p=p: ones_of(p(o, c), N), n_decisions=N)
                ok = codes[j] == port and bool((fails >> j) & 1) == cal_fail(port)
                checks.append(dict(case=f"LR3 N={N}", name=f"{kind} transfer, offset {o:+.2f} mV, slicer {j}",
                                   ok=ok, detail=f"RTL {codes[j]} (cal_fail {(fails >> j) & 1}), port {port}"))
                cocotb.log.info(f"LR3 N={N} {kind} {o:+7.2f} mV slicer {j}: RTL {codes[j]} port {port}")
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"lr3_n{N}.json").write_text(json.dumps(dict(checks=checks), indent=1))
