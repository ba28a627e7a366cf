"""The lane bench on the behavioural reference lane (tests/cases/reference_lane.spice), no kit.

It proves the bench's chain -- TX, link, the whole lane top at given codes (tests/cases/reference_codes.json),
demux read-out, bit counting and eye -- on ideal blocks: PRBS7 must cross error-free with 127 bits counted and
an open eye. About a minute, one ngspice thread.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_reference_lane_carries_prbs7(tmp_path):
    proc = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"), "--reference",
                           str(ROOT / "tests" / "cases" / "reference_lane.spice"),
                           "--codes", str(ROOT / "tests" / "cases" / "reference_codes.json"), "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", proc.stdout, re.M))
    assert int(figures["prbs_errors"]) == 0
    assert int(figures["prbs_bits"]) == 127
    assert float(figures["eye_height_mv"]) > 0
    assert 14.0 <= float(figures["channel_loss_db"]) <= 14.5
    assert (tmp_path / "eye_tt.png").is_file()
