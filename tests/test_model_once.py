"""model/build.py's build_lane_once: one model a signoff run, corner and set of cells."""
import numpy as np

from model import build
from model.lane import ModelLane


def _fake_build(calls):
    def fake(folder, cell_lines, corner, vdd=None, log=print):
        calls.append((str(folder), corner))
        return ModelLane.synthetic()
    return fake


def _cells(tmp_path, name, text):
    header = tmp_path / f"{name}_header.spice"
    netlist = tmp_path / f"{name}_cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(f"* The cells of bench {name}\n{text}\n")
    return [f".include {header}", f".include {netlist}"]


def test_second_bench_of_a_run_loads_the_first_ones_model(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(build, "build_lane", _fake_build(calls))
    run = tmp_path / "run" / "spec"
    monkeypatch.setenv("SIGNOFF_DIR", str(run / "model" / "tt"))
    lane1, built1 = build.build_lane_once(run / "model" / "tt" / "model", _cells(tmp_path, "model", "R1 a b 1k"),
                                          "tt", vdd=1.8, bench="model")
    monkeypatch.setenv("SIGNOFF_DIR", str(run / "lane" / "tt"))
    lane2, built2 = build.build_lane_once(run / "lane" / "tt" / "model", _cells(tmp_path, "lane", "R1 a b 1k"),
                                          "tt", vdd=1.8, bench="lane")
    assert (built1, built2) == (True, False) and len(calls) == 1
    assert np.array_equal(lane1.pulse_v, lane2.pulse_v)


def test_other_cells_or_corner_build_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(build, "build_lane", _fake_build(calls))
    run = tmp_path / "run" / "spec"
    monkeypatch.setenv("SIGNOFF_DIR", str(run / "model" / "tt"))
    build.build_lane_once(tmp_path / "a", _cells(tmp_path, "a", "R1 a b 1k"), "tt", vdd=1.8)
    build.build_lane_once(tmp_path / "b", _cells(tmp_path, "b", "R1 a b 2k"), "tt", vdd=1.8)
    build.build_lane_once(tmp_path / "c", _cells(tmp_path, "c", "R1 a b 1k"), "slow", vdd=1.71)
    assert len(calls) == 3


def test_fault_rerun_loads_its_runs_model_only_for_the_same_cells(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(build, "build_lane", _fake_build(calls))
    rx = tmp_path / "build" / "signoff" / "rx"
    monkeypatch.setenv("SIGNOFF_DIR", str(rx / "spec" / "logic" / "tt"))
    build.build_lane_once(tmp_path / "m", _cells(tmp_path, "logic", "R1 a b 1k"), "tt", vdd=1.8, bench="logic")
    monkeypatch.setenv("SIGNOFF_DIR", str(rx / "faults" / "rtl_slip" / "run" / "spec" / "logic" / "tt"))
    _, built = build.build_lane_once(tmp_path / "f1", _cells(tmp_path, "f1", "R1 a b 1k"), "tt", vdd=1.8)
    assert not built and len(calls) == 1
    _, built = build.build_lane_once(tmp_path / "f2", _cells(tmp_path, "f2", "R1 a b 3k"), "tt", vdd=1.8)
    assert built and len(calls) == 2


def test_outside_signoff_it_builds(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(build, "build_lane", _fake_build(calls))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    build.build_lane_once(tmp_path / "x", _cells(tmp_path, "x", "R1 a b 1k"), "tt", vdd=1.8)
    build.build_lane_once(tmp_path / "x", _cells(tmp_path, "x", "R1 a b 1k"), "tt", vdd=1.8)
    assert len(calls) == 2
