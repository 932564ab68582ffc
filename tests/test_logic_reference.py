import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tb"))

import run_logic  # noqa: E402
from reference import ARMED, HELD, IDLE, TRACK, ReadoutController, Timing  # noqa: E402


def released():
    model = ReadoutController()
    model.set_reset(False)
    return model


def run(model, edges):
    phases = []
    for _ in range(edges):
        model.clock()
        phases.append(model.phase)
    return phases


def test_event_sequence():
    timing = Timing()
    model = released()
    model.set_trig(True)
    assert not model.pd_rst

    phases = run(model, 2)
    model.set_trig(False)
    phases += run(model, 30)
    assert phases[:3] == [IDLE, IDLE, ARMED]
    assert phases.count(ARMED) == timing.latency
    assert phases.count(HELD) == timing.hold
    assert phases.count(TRACK) == timing.reset
    assert phases[-1] == IDLE


def test_valid_once_in_the_middle_of_the_hold():
    model = released()
    model.set_trig(True)
    model.set_trig(False)
    strobes = []
    for _ in range(20):
        held = model.phase == HELD
        model.clock()
        strobes.append((model.valid, held))
    assert sum(valid for valid, _ in strobes) == 1
    assert all(held for valid, held in strobes if valid)


def test_short_pulse_is_caught():
    model = released()
    model.set_trig(True)
    model.set_trig(False)
    assert not model.pd_rst
    assert ARMED in run(model, 3)


def test_second_pulse_before_the_hold_sets_pileup():
    model = released()
    model.set_trig(True)
    model.set_trig(False)
    model.set_trig(True)
    model.set_trig(False)
    run(model, 8)
    assert model.pileup


def test_pulse_in_the_hold_is_no_pileup():
    model = released()
    model.set_trig(True)
    model.set_trig(False)
    while model.phase != HELD:
        model.clock()
    model.set_trig(True)
    model.set_trig(False)
    run(model, 8)
    assert not model.pileup


def test_track_waits_for_a_low_trig():
    model = released()
    model.set_trig(True)
    phases = run(model, 60)
    assert phases[-1] == TRACK
    model.set_trig(False)
    phases = run(model, 6)
    assert phases.index(IDLE) == 4


def test_start_up_phases():
    timing = Timing()
    model = released()
    resets, fasts = [], []
    for _ in range(timing.csa_reset + timing.fast + 5):
        model.clock()
        resets.append(model.csa_rst)
        fasts.append(model.fb_fast)
    assert resets.index(False) == timing.csa_reset - 1
    assert fasts.index(True) == timing.csa_reset - 1
    assert sum(fasts) == timing.fast


def test_tally_counts_checks_and_broken_tests():
    run = {"tests": ["test_a", "test_b", "test_c", "test_d"]}
    status = {"test_a": False, "test_b": False, "test_c": True}
    checks = [("test_a", "one", False, ""), ("test_a", "two", False, ""), ("test_a", "three", True, "")]
    failures = run_logic.tally("bench", run, status, checks)
    assert len(failures) == 5
    assert any("test_b" in line for line in failures)
    assert any("test_c: made no checks" in line for line in failures)
    assert any("test_d: did not run" in line for line in failures)


def test_bad_records_are_refused(tmp_path):
    with pytest.raises(run_logic.BenchError):
        run_logic.read_results(tmp_path / "missing.xml")
    garbled = tmp_path / "results.xml"
    garbled.write_text("<testsuites><testsuite>")
    with pytest.raises(run_logic.BenchError):
        run_logic.read_results(garbled)
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(run_logic.BenchError):
        run_logic.read_results(empty)
    checks = tmp_path / "checks.jsonl"
    checks.write_text('{"test": "test_a", "check": "one", "passed": true}\nfailures 3\n')
    with pytest.raises(run_logic.BenchError):
        run_logic.read_checks(checks)
