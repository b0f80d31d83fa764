"""Logic bench result tests"""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402

EXPECTED = ["registers", "lock_tt_n28", "cal_fail_too_slow"]


def results(*verdicts):
    return {"cases": [{"name": name, "passed": passed, "problems": []} for name, passed in verdicts]}


def test_counts_failed_cases():
    data = results(("registers", True), ("lock_tt_n28", False), ("cal_fail_too_slow", False))
    assert logic.failures(data, EXPECTED) == 2


def test_all_passed_is_zero():
    data = results(("registers", True), ("lock_tt_n28", True), ("cal_fail_too_slow", True))
    assert logic.failures(data, EXPECTED) == 0


def test_one_failure_in_either_place():
    first = results(("registers", False), ("lock_tt_n28", True), ("cal_fail_too_slow", True))
    last = results(("registers", True), ("lock_tt_n28", True), ("cal_fail_too_slow", False))
    assert logic.failures(first, EXPECTED) == 1
    assert logic.failures(last, EXPECTED) == 1


@pytest.mark.parametrize("data", [
    results(("registers", True), ("lock_tt_n28", True)),
    results(("registers", True), ("lock_tt_n28", True), ("cal_fail_too_slow", True), ("extra", True)),
    results(("registers", True), ("registers", True), ("lock_tt_n28", True), ("cal_fail_too_slow", True)),
    results(("registers", True), ("lock_tt_n28", "yes"), ("cal_fail_too_slow", True)),
    {"cases": [{"passed": True}]},
    {"case": []},
    [],
])
def test_incomplete_results_raise(data):
    with pytest.raises(ValueError):
        logic.failures(data, EXPECTED)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        logic.read_results(str(tmp_path / "results.json"), EXPECTED)


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"cases": [{"name": "registers", "passed": tr')
    with pytest.raises(ValueError):
        logic.read_results(str(path), EXPECTED)


def test_file_round_trip(tmp_path):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results(("registers", True), ("lock_tt_n28", False), ("cal_fail_too_slow", True))))
    _, count = logic.read_results(str(path), EXPECTED)
    assert count == 1


def test_bench_lists_every_case_once():
    names = logic.expected_cases()
    assert len(names) == len(set(names))
    for name in ("lock_tt_n20", "lock_ss_n24", "lock_ff_n28", "r1_band_zero_counted", "cal_fail_too_slow",
                 "r2_slip_sets_lol", "dr8_rate_write", "dr7_count_error_low_up", "dr21_lock_low_in_calibration",
                 "dr59_filter_bypass"):
        assert name in names
