"""Training (model/train.py) on ModelLane.synthetic(): known answers and the review's cases (DR2, DR3, LR2,
LR7, LR8, BR8 to BR10, SR4, wake), and rtl/rx_train taking the same decisions on the same bits
(tb/unit/replay.py)."""
import copy
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.cdr import wrap  # noqa: E402
from model.lane import UI_S, Codes, ModelLane  # noqa: E402
from model.train import (ACQUIRE, AGC, CAL, FAIL, MISSION, SCAN, Trainer, TrainParams,  # noqa: E402
                         agc_step_table, better, plus_quarter, settled_lock_s, train, wake)


def mm_lock_code(lane, ctle, vga, far_phase_ui=0.0, light=False):
    """The PI codes (fractional) where h(-1) = h(1) on the main cursor, h(-1) - h(1) rising through 0 with
    the code (the stable points: a late clock, h(-1) > h(1), moves the code down), no noise."""
    t, p = lane.pulse(ctle, vga, light=light)
    f = []
    for k in range(64):
        tau = lane.sampling_delay_s(k) - far_phase_ui * UI_S
        v = np.interp(tau + np.arange(-2, 60) * UI_S, t, p, left=0.0, right=0.0)
        i0 = int(np.argmax(v))
        f.append(v[i0 - 1] - v[i0 + 1])
    return [k + f[k] / (f[k] - f[(k + 1) % 64]) for k in range(64) if f[k] < 0 <= f[(k + 1) % 64]]


@pytest.fixture(scope="module")
def lane():
    return ModelLane.synthetic()


@pytest.fixture(scope="module")
def trained(lane):
    lane.configure(seed=1)
    return train(lane)


def test_training_from_reset(trained, lane):
    r = trained
    print(f"training from reset: done after {r.words} words, codes {r.codes}, dLev code {r.dlev_code} "
          f"({lane.thr_mv(r.dlev_code):.0f} mV), PI mean {r.pi_mean}, PI peak-to-peak {r.pi_pp}")
    assert r.status["done"] and not r.status["fail"] and not any(r.status["timeouts"])
    assert r.words <= 40000                           # the logic bench's budget (about 5000 words a second)
    assert 100 <= lane.thr_mv(r.dlev_code) <= 200      # DR2
    assert r.dlev_code < 61                            # not railed
    assert r.pi_pp <= 2                                # DR3, over the last 1000 words
    states = r.trace["state"]
    order = [s for i, s in enumerate(states) if i == 0 or s != states[i - 1]]
    assert order[:3] == [CAL, ACQUIRE, AGC] and order[-1] == MISSION and SCAN in order


def test_trims_cancel_the_offsets(trained, lane):
    """The search ends with each slicer's threshold (its offset, the trim and, for the error slicers, the
    threshold DAC at the 0 V code) within one trim step below 0 V, give or take the noise of 256 decisions."""
    total = lane.offset_mv + np.array([0.0, 0.0, lane.thr_mv(32), lane.thr_mv(32)])
    threshold = total + (np.array(trained.codes.trim) - 32) * lane.trim_step_mv
    assert np.all(threshold < 0.5) and np.all(threshold > -lane.trim_step_mv - 0.5), threshold
    assert not any(trained.status["cal_fail"])


def test_lock_sits_on_the_mueller_muller_point(trained, lane):
    locks = mm_lock_code(lane, trained.codes.ctle, trained.codes.vga)
    assert min(abs(wrap(round(k) - trained.pi_mean)) for k in locks) <= 1


@pytest.mark.parametrize("target", [0, 32])
def test_lock_at_code_0_and_32(lane, target):
    """LR2: the far end's phase placed so that the Mueller-Muller point of ACQUIRE's codes (CTLE 4, VGA 0)
    lands on PI code 0 (or 32; half rate puts a point every 32 codes): ACQUIRE declares lock across the
    wrap, its window's circular mean within one code of the point; the whole training then ends done with
    its mean within one code of the point of the codes it picked (that point moves with the CTLE code) and a
    peak-to-peak within 2 codes."""
    k0 = min(mm_lock_code(lane, 4, 0), key=lambda k: abs(k - 16))
    far = (target - k0) / 32.0                          # 32 codes a UI
    lane.configure(seed=4, far_phase_ui=far)
    tr = Trainer()
    words = 0
    while tr.state in (CAL, ACQUIRE):
        bits_d, bits_e = lane.word(tr.codes())
        d = int(np.dot(bits_d.astype(np.int64), 1 << np.arange(16)))
        e = int(np.dot(bits_e.astype(np.int64), 1 << np.arange(16)))
        tr.step(d, e)
        words += 1
        assert words < 10000
    points = mm_lock_code(lane, 4, 0, far_phase_ui=far)
    print(f"lock target {target}: far phase {far:.3f} UI, ACQUIRE's points {[round(k, 2) for k in points]}, "
          f"locked after {words} words: window mean {tr.cdr.mean}, spread {tr.cdr.spread}")
    assert tr.state == AGC and not tr.fail
    assert min(abs(wrap(round(k) - tr.cdr.mean)) for k in points) <= 1
    assert min(abs(wrap(round(k) - target)) % 32 for k in points) <= 1   # the case does sit at the wrap
    lane.configure(seed=4, far_phase_ui=far)
    r = train(lane)
    locks = mm_lock_code(lane, r.codes.ctle, r.codes.vga, far_phase_ui=far)
    print(f"  training: codes {r.codes.ctle}/{r.codes.vga}, points {[round(k, 2) for k in locks]}, "
          f"PI mean {r.pi_mean}, peak-to-peak {r.pi_pp}, {r.words} words")
    assert r.status["done"]
    assert min(abs(wrap(round(k) - r.pi_mean)) for k in locks) <= 1
    assert r.pi_pp <= 2


def _acquire(lane, seed, far_phase_ui, start_pi=0):
    """A training from reset to ACQUIRE's end, the PI code starting at start_pi: (trainer, ACQUIRE's PI codes,
    its last word's codes)."""
    lane.configure(seed=seed, far_phase_ui=far_phase_ui)
    tr = Trainer()
    tr.cdr.phase = int(start_pi) << 13
    pis, codes = [], None
    while tr.state in (CAL, ACQUIRE):
        if tr.state == ACQUIRE:
            pis.append(tr.cdr.pi)
            codes = tr.codes()
        bits_d, bits_e = lane.word(tr.codes())
        tr.step(int(np.dot(bits_d.astype(np.int64), 1 << np.arange(16))),
                int(np.dot(bits_e.astype(np.int64), 1 << np.arange(16))))
        assert len(pis) < 10000
    return tr, pis, codes


def test_settled_lock_follows_the_far_end(lane):
    """settled_lock_s: the lock instant moves with the far end (modulo 1 UI: even and odd slicers swap)."""
    codes = Codes(ctle=4, vga=0, pi=5, trim=(32, 32, 32, 32))
    t0, k0 = settled_lock_s(lane, codes, 45, seed=1)
    codes.pi = round(k0 + 8) % 64
    t1, k1 = settled_lock_s(lane, codes, 45, seed=1, far_phase_ui=0.25)
    move = ((t1 - t0) % UI_S) / UI_S
    print(f"settled lock: code {k0:.2f}, far end +0.25 UI: code {k1:.2f}, instant moved {move:.4f} UI")
    assert abs(move - 0.25) < 0.01


@pytest.mark.parametrize("target", [0, 32])
def test_lock_at_the_wrap_from_the_settled_lock(lane, target):
    """The logic bench's LR2 cases (tb/logic_cases.py lock_at) on the model: the far end moved from the settled
    lock of ACQUIRE's codes (far end at 0) to the instant midway between ck's rises at codes target - 1 and
    target, ACQUIRE started on that code: the window's codes dither over both (at 0 across the wrap) and its
    circular mean is within one code of the target."""
    _, pis, codes = _acquire(lane, 1, 0.0)
    d = [wrap(k - pis[-1]) for k in pis[-256:]]
    codes.pi = round(pis[-1] + float(np.mean(d))) % 64
    t_ref, k_ref = settled_lock_s(lane, codes, 45, seed=1)

    def ck(x):
        k = int(np.floor(x))
        return lane.ck_time_s(k % 64) + (x - k) * (lane.ck_time_s(k % 64 + 1) - lane.ck_time_s(k % 64))
    move = (ck(target - 0.5) - t_ref) % (2 * UI_S)
    far = move / UI_S - (2.0 if move >= UI_S else 0.0)
    tr, pis, _ = _acquire(lane, 5, far, start_pi=target)
    last = pis[-256:]
    counts = {k: last.count(k) for k in sorted(set(last))}
    print(f"lock at {target}: settled {k_ref:.2f}, far {far:+.3f} UI, window mean {tr.cdr.mean}, codes {counts}")
    assert tr.state == AGC and tr.cdr.lock
    assert abs(wrap(tr.cdr.mean - target)) <= 1
    assert counts.get((target - 1) % 64, 0) >= 16 and counts.get(target, 0) >= 16


def test_better_is_strict_and_cross_multiplied():
    assert better(5, 15, 4, 15) and not better(4, 15, 5, 15)      # unequal, both orders
    assert better(2, 5, 5, 15) and not better(5, 15, 2, 5)        # 0.4 against 0.333, both orders
    assert not better(4, 12, 5, 15) and not better(5, 15, 4, 12)  # 1/3 = 1/3: a tie is no better
    assert better(0, 15, 0, 0, best_ok=False)                     # the first valid pair


def scan_end(ctle, edge_rel, lev_rel, best):
    """One Trainer word at the end of CTLE code `ctle`'s scan (the last counted word, no data-1 bit below the
    threshold), with the best pair so far `best` = (ctle, vga, edge_rel, lev_rel) or None; returns the best
    CTLE code after it."""
    tr = Trainer()
    z = tr.p.thr_zero_code
    tr.state, tr.sub, tr.wait, tr.ctle, tr.vga = SCAN, 3, 0, ctle, 3
    tr.scan_thr = z + edge_rel
    tr.cdr.dlev = (z + lev_rel) << 3
    if best is not None:
        tr.best_ok = True
        tr.best_ctle, tr.best_vga, tr.best_edge, tr.best_lev = best
    tr.step(0xFFFF, 0xFFFF)                             # every data-1 sample above the threshold: the edge
    return tr.best_ctle, tr.state


def test_scan_ties_go_to_the_lower_ctle_code():
    """LR8: the scan's score 5/15 ties with a lower code's 4/12: the lower code stays; unequal scores in
    both orders replace or keep as they should; after code 7 the best pair goes to MISSION."""
    assert scan_end(5, 5, 15, (2, 3, 4, 12)) == (2, AGC)          # a tie: the lower code stays
    assert scan_end(5, 5, 15, (2, 3, 4, 13)) == (5, AGC)          # 5/15 > 4/13: replaced
    assert scan_end(5, 4, 13, (2, 3, 5, 15)) == (2, AGC)          # 4/13 < 5/15: kept
    assert scan_end(7, 5, 15, (2, 3, 4, 12)) == (2, MISSION)
    assert scan_end(0, 0, 15, None) == (0, AGC)                   # the first valid pair, even at score 0


def test_no_signal_times_out_with_codes_kept(lane):
    """LR7 and BR9: nothing at the pads: ACQUIRE steps the VGA up a code after each window under the no-signal
    floor, to the top code, and ends at its time-out, fail set, the codes kept."""
    lane.configure(seed=2, signal=False)
    r = train(lane)
    assert r.status["fail"] and not r.status["done"]
    assert r.status["timeouts"] == (False, True, False, False)
    assert r.words == 242 + TrainParams().acq_timeout_words    # CAL's 242 words, then ACQUIRE's time-out
    assert r.state_words == dict(CAL=242, ACQUIRE=TrainParams().acq_timeout_words, AGC_SCAN=0, MISSION_AGC=0)
    assert [s[2:] for s in r.vga_steps] == [(v, v + 1) for v in range(7)]
    assert all(s[0] == "ACQUIRE" for s in r.vga_steps)
    assert (r.codes.ctle, r.codes.vga) == (4, 7)
    assert not r.codes.cal and 0 < min(r.codes.trim) and max(r.codes.trim) < 63


def weak(lane, db):
    """The lane with its front end db weaker (the VGA's gains; a new ModelLane)."""
    g = 10.0 ** (-db / 20.0)
    fields = {k: getattr(lane, k) for k in ("pulse_v", "pulse_light_v", "pulse_t0_s", "pulse_dt_s", "clip_v",
                                            "pi_phase_s", "t_i_s", "slicer_delay_s", "thr_table_mv",
                                            "trim_step_mv", "offset_mv", "latency_words", "corner")}
    fields["pulse_v"], fields["pulse_light_v"] = lane.pulse_v * g, lane.pulse_light_v * g
    return ModelLane(**fields)


def test_weak_front_end_steps_the_vga_up_in_acquire(lane):
    """BR9: 8 dB less gain: ACQUIRE's windows sit under the no-signal floor at VGA 0, the VGA steps up until
    dLev clears it, and the training ends done."""
    w = weak(lane, 8.0)
    w.configure(seed=5)
    r = train(w, mission_words=0)
    acq = [s for s in r.vga_steps if s[0] == "ACQUIRE"]
    print(f"weak front end: {r.words} words {r.state_words}, steps {r.vga_steps}, codes {r.codes}")
    assert r.status["done"] and acq and acq[0][2:] == (0, 1)
    assert sum(r.state_words.values()) == r.words


def test_dead_lane_fails():
    """BR8: every bit 0 after calibration: the training ends in FAIL (no lock, or no scan score), codes kept."""
    lane = ModelLane.synthetic()
    lane.configure(seed=4)
    tr = Trainer(TrainParams(w_vga=256))
    words = 0
    while tr.state == CAL:
        bd, be = lane.word(tr.codes())
        w = 1 << np.arange(16)
        tr.step(int(np.dot(bd.astype(np.int64), w)), int(np.dot(be.astype(np.int64), w)))
        words += 1
    while not (tr.fail or tr.done) and words < 40000:
        tr.step(0, 0)
        words += 1
    assert tr.fail and not tr.done and (tr.nopair or tr.timeout[1])
    codes = tr.codes()
    for _ in range(50):
        tr.step(0, 0)
    assert tr.codes() == codes


def test_cal_timeout_stops_the_search_and_keeps_its_codes(lane):
    """BR10: a search that outlasts CAL's time-out (512 decisions a step against the time-out sized for 256):
    the search stops, cal falls, FAIL keeps the trims."""
    lane.configure(seed=3)
    r = train(lane, TrainParams(cal_decisions=512), mission_words=0)
    tr = r.trainer
    assert r.status["timeouts"] == (True, False, False, False) and r.status["fail"]
    assert r.words == 1 + TrainParams().cal_timeout_words and not tr.cal.busy and not tr.cal.done  # the entry word
    trims = tuple(tr.cal.trim)
    for _ in range(40):
        tr.step(0xFFFF, 0xFFFF)
    assert tuple(tr.cal.trim) == trims and tr.state == FAIL and not tr.codes().cal


def test_agc_step_table():
    """SR4: the AGC's step from dLev's distance to its target in dB: none in the dead band, at least one code
    outside it, fewer codes closer to the target, the whole range when there is no level."""
    t = agc_step_table(32, 43, 1.85)
    assert t[42:45] == [0, 0, 0] and all(k >= 1 for k in t[:42]) and all(k <= -1 for k in t[45:])
    assert all(a >= b for a, b in zip(t, t[1:])) and t[0] == t[32] == 7
    # dLev code 36 lies at 9 half steps against the target's 23: 8.15 dB, 4.4 codes of 1.85 dB
    assert t[36] == 4 and t[41] == 1 and t[63] == -5


def agc_window_end(dmean, vga, direction=0, state=AGC):
    """One Trainer word at the end of a locked AGC window with the window's mean dLev `dmean`; returns the
    VGA code after it and the sub-step. The dLev codes below are written for a target of 43 (the step table's
    test above), so the Trainer is given that target, whatever the design's default."""
    tr = Trainer(TrainParams(dlev_target_code=43))
    tr.state, tr.sub, tr.vga, tr.dir, tr.ctle = state, 2, vga, direction, 3
    tr.cdr.win_done, tr.cdr.lock, tr.cdr.dmean = True, True, dmean
    tr.cdr.dlev = dmean << 3
    tr.step(0, 0)
    return tr.vga, tr.sub, tr.state, tr.done


def test_agc_steps_several_codes_at_once():
    assert agc_window_end(36, 1)[:2] == (5, 1)         # 4 codes up, then the wait
    assert agc_window_end(36, 5)[:2] == (7, 1)         # clamped to the top code
    assert agc_window_end(52, 4)[:2] == (1, 1)         # 3 codes down
    assert agc_window_end(63, 2)[:2] == (0, 1)         # clamped to code 0
    assert agc_window_end(44, 4)[:2] == (4, 1)         # the dead band: the scan's wait, no step
    assert agc_window_end(52, 4, direction=1)[0] == 4  # past the target in the direction it started: no step back


def test_mission_is_done_only_on_a_data_level():
    """The final AGC sets done on a locked window whose pair is valid; with no data level it waits on."""
    assert agc_window_end(43, 3, state=MISSION)[3]
    assert not agc_window_end(32, 7, state=MISSION)[3]
    assert not agc_window_end(30, 0, state=MISSION, direction=1)[3]


def test_scan_without_data1_bits_scores_nothing():
    """BR8: a scan count with no data-1 bit gives no score: the next CTLE code (FAIL with nopair after code 7
    when no code scored)."""
    tr = Trainer()
    z = tr.p.thr_zero_code
    tr.state, tr.sub, tr.wait, tr.ctle, tr.vga, tr.scan_thr = SCAN, 3, 0, 5, 3, z + 11
    tr.cdr.dlev = (z + 11) << 3
    tr.step(0, 0)
    assert tr.state == AGC and tr.ctle == 6 and not tr.best_ok and 5 not in tr.scores
    tr = Trainer()
    tr.state, tr.sub, tr.wait, tr.ctle, tr.vga, tr.scan_thr = SCAN, 3, 0, 7, 3, z + 11
    tr.step(0, 0)
    assert tr.state == FAIL and tr.nopair and tr.fail


def test_calibration_that_cannot_succeed(lane):
    lane.configure(seed=3, slicer_offset_mv=(12.0, -7.0, 200.0, -15.0))
    r = train(lane)
    assert r.status["cal_fail"] == (False, False, True, False)
    assert r.codes.trim[2] == 0 and 0 < r.codes.trim[0] < 63
    assert not r.status["timeouts"][0]


def test_lighter_channel_picks_a_lower_vga_code(trained, lane):
    """DR2: less loss, so the AGC needs less gain."""
    lane.configure(seed=1, light_channel=True)
    r = train(lane)
    print(f"light channel: codes {r.codes}, dLev {lane.thr_mv(r.dlev_code):.0f} mV; main: {trained.codes}")
    assert r.status["done"] and r.codes.vga < trained.codes.vga
    assert 100 <= lane.thr_mv(r.dlev_code) <= 200


@pytest.fixture(scope="module")
def trained_for_wake():
    lane = ModelLane.synthetic()
    lane.configure(seed=6)
    return lane, train(lane)


@pytest.mark.parametrize("step_ui", [0.0, 0.25, -0.25])
def test_wake_without_retraining(trained_for_wake, step_ui):
    """The specification's wake cases: idle after training, the far end's phase moved 0 and +-0.25 UI."""
    lane, r = copy.deepcopy(trained_for_wake)
    words, entered = wake(lane, r, step_ui)
    print(f"wake {step_ui:+.2f} UI: {words} words to error-free, {entered} training states entered")
    assert entered == 0 and words <= 256


def test_wake_needs_a_done_training(lane):
    lane.configure(seed=2, signal=False)
    r = train(lane)
    with pytest.raises(ValueError, match="done"):
        wake(lane, r, 0.0)


def test_trainer_outputs_name_every_port():
    assert len(Trainer().outputs()) == len(Trainer.OUTPUT_NAMES)


def test_timeouts_follow_w_vga():
    """The time-outs: the worst counts plus 25 % (the training contract page's table), rx_train's localparams."""
    p = TrainParams()
    assert (p.cal_timeout_words, p.acq_timeout_words, p.scan_timeout_words, p.mission_agc_timeout_words) == \
        (plus_quarter(242), plus_quarter(7 * 2048 + 2056), plus_quarter(4 * 2048 + 7321), plus_quarter(2 * 2048 + 257))
    text = (ROOT / "rtl" / "rx_train.sv").read_text()
    for expr in ("(5 * 242 + 3) / 4", "(5 * (7 * W_VGA + 2056) + 3) / 4", "(5 * (4 * W_VGA + 7321) + 3) / 4",
                 "(5 * (2 * W_VGA + 257) + 3) / 4"):
        assert expr in text, expr


def test_rtl_takes_the_model_decisions():
    """rtl/rx_train, rx_cdr and rx_offset_cal replay the model's words with every output equal every word
    (W_VGA 256 to keep it short; the bench's own default run uses 2048)."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) is missing"
    res = subprocess.run([sys.executable, str(ROOT / "tb" / "unit" / "replay.py"), "--w-vga", "256"],
                         capture_output=True, text=True, cwd=ROOT)
    print(res.stdout, res.stderr)
    assert res.returncode == 0
    assert "mismatched_cases = 0" in res.stdout


def test_rtl_cal_timeout():
    """BR10: at 512 decisions a step the search outlasts CAL's time-out; the RTL stops it as the model does."""
    res = subprocess.run([sys.executable, str(ROOT / "tb" / "unit" / "replay.py"), "--w-vga", "256",
                          "--cal-decisions", "512", "--case", "caltime"], capture_output=True, text=True, cwd=ROOT)
    print(res.stdout, res.stderr)
    assert res.returncode == 0 and "mismatched_cases = 0" in res.stdout and "timeouts [True," in res.stdout


def test_rtl_search_with_one_decision_a_step():
    """LR3: the slicer_offset row's search takes one decision a step; rx_offset_cal at CAL_DECISIONS = 1
    replays the model's words with every output equal (the model's OffsetCal equals sar_trim_code:
    tests/test_offset_cal.py)."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus (iverilog, vvp) is missing"
    res = subprocess.run([sys.executable, str(ROOT / "tb" / "unit" / "replay.py"), "--w-vga", "256",
                          "--cal-decisions", "1", "--case", "calfail"], capture_output=True, text=True, cwd=ROOT)
    print(res.stdout, res.stderr)
    assert res.returncode == 0 and "mismatched_cases = 0" in res.stdout
