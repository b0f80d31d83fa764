"""Loop at the far temperature end"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
from model import farend, loop, params  # noqa: E402
from test_params import planning_params  # noqa: E402

GHZ = 1e9


def result(n, temp, margin, low=3.3e6, high=4.6e6):
    return {"n": n, "temp_c": temp, "locked": True, "phase_margin_deg": margin,
            "crossover_hz": low, "bandwidth_3db_hz": high}


# far ends

def test_far_ends_of_each_corner():
    print("farend: far ends of 27, 110 and -40 C")
    assert farend.far_ends(27.0) == (-40.0, 110.0)
    assert farend.far_ends(110.0) == (-40.0,)
    assert farend.far_ends(-40.0) == (110.0,)


@pytest.mark.parametrize("near", [125.0, -55.0, None, math.nan])
def test_far_ends_reject_a_near_end_outside_the_range(near):
    with pytest.raises(ValueError):
        farend.far_ends(near)


# lock point on the far-end curve

def test_lock_point_between_two_points():
    found = farend.lock_point([(0.7, 2.6 * GHZ), (0.9, 2.8 * GHZ)], 2.7 * GHZ)
    assert found["vctrl"] == pytest.approx(0.8)
    assert found["gain"] == pytest.approx(1.0e9)
    assert found["bracketed"] and found["inside"]


def test_lock_point_takes_the_segment_that_holds_the_target_in_either_order():
    points = [(0.5, 2.40 * GHZ), (0.7, 2.60 * GHZ), (0.9, 2.70 * GHZ), (1.1, 2.80 * GHZ)]
    for order in (points, list(reversed(points))):
        found = farend.lock_point(order, 2.65 * GHZ)
        assert found["vctrl"] == pytest.approx(0.8)
        assert found["gain"] == pytest.approx(0.5e9)
        found = farend.lock_point(order, 2.50 * GHZ)
        assert found["vctrl"] == pytest.approx(0.6)
        assert found["gain"] == pytest.approx(1.0e9)


def test_lock_point_extends_the_end_segment_and_says_so():
    found = farend.lock_point([(1.1, 2.60 * GHZ), (1.3, 2.70 * GHZ)], 2.80 * GHZ)
    assert found["vctrl"] == pytest.approx(1.5)
    assert found["gain"] == pytest.approx(0.5e9)
    assert not found["bracketed"] and not found["inside"]
    found = farend.lock_point([(0.3, 2.60 * GHZ), (0.5, 2.70 * GHZ)], 2.55 * GHZ)
    assert found["vctrl"] == pytest.approx(0.2)
    assert not found["inside"]


@pytest.mark.parametrize("points", [
    [],
    [(0.8, 2.8 * GHZ)],
    [(0.8, 2.8 * GHZ), (0.8, 2.9 * GHZ)],
    [(0.7, 2.8 * GHZ), (0.9, 2.7 * GHZ)],
    [(0.7, 2.8 * GHZ), (0.9, math.nan)],
    [(0.7, 0.0), (0.9, 2.7 * GHZ)],
])
def test_lock_point_rejects_a_bad_curve(points):
    with pytest.raises(ValueError):
        farend.lock_point(points, 2.8 * GHZ)


# pairs of runs

def test_first_pair_stays_in_the_window():
    assert farend.first_pair(0.8) == (0.7, 0.9)
    assert farend.first_pair(0.35) == (0.3, 0.5)
    assert farend.first_pair(1.45) == (1.1, 1.3)


def test_next_run_goes_a_step_past_the_lock_point_and_stops_once_bracketed():
    points = [(0.7, 2.50 * GHZ), (0.9, 2.60 * GHZ)]
    assert farend.next_runs(points, 2.55 * GHZ) is None
    assert farend.next_runs(points, 2.70 * GHZ) == (1.2,)
    assert farend.next_runs(points, 2.40 * GHZ) == (0.4,)
    assert farend.next_runs(list(reversed(points)), 2.40 * GHZ) == (0.4,)
    points.append((1.2, 2.75 * GHZ))
    assert farend.next_runs(points, 2.70 * GHZ) is None
    found = farend.lock_point(points, 2.70 * GHZ)
    assert found["vctrl"] == pytest.approx(1.1) and found["gain"] == pytest.approx(0.5e9)


def test_next_run_stops_at_the_window_end():
    points = [(0.9, 2.50 * GHZ), (1.1, 2.60 * GHZ)]
    assert farend.next_runs(points, 2.80 * GHZ) == (1.3,)
    points.append((1.3, 2.70 * GHZ))
    assert farend.next_runs(points, 2.80 * GHZ) is None
    found = farend.lock_point(points, 2.80 * GHZ)
    assert found["vctrl"] == pytest.approx(1.5) and not found["inside"]
    low = [(0.3, 2.50 * GHZ), (0.5, 2.60 * GHZ)]
    assert farend.next_runs(low, 2.40 * GHZ) is None
    assert not farend.lock_point(low, 2.40 * GHZ)["inside"]


def test_next_run_needs_a_first_pair():
    with pytest.raises(ValueError):
        farend.next_runs([], 2.8 * GHZ)


# far-end filter and pump

def test_far_parameters_move_r_and_the_pump_and_leave_the_near_end():
    near = planning_params("tt")
    far = farend.far_parameters(near, {"r_ohm": 4.0e3, "c1_f": 75e-12, "c2_f": 2.5e-12},
                                {"code": near["pump"]["code"],
                                 "current_a": [0.75 * i for i in near["pump"]["current_a"]]})
    assert near["filter"]["r_ohm"] == 3.0e3
    moved = farend.scaling(near, far, 12)
    assert moved["r"] == pytest.approx(4 / 3)
    assert moved["current"] == pytest.approx(0.75)
    assert moved["product"] == pytest.approx(1.0)
    assert moved["zero"] == pytest.approx(0.75)
    assert farend.zero_hz(near) == pytest.approx(1 / (2 * math.pi * 3.0e3 * 75e-12))
    assert params.pump_current(far, 12) == pytest.approx(0.75 * params.pump_current(near, 12))


def test_far_parameters_keep_the_pump_offset():
    near = planning_params("tt")
    near["pump"]["offset_c"] = 1e-15
    far = farend.far_parameters(near, near["filter"], near["pump"])
    assert far["pump"]["offset_c"] == 1e-15


@pytest.mark.parametrize("missing", ["r_ohm", "c1_f"])
def test_far_parameters_reject_a_missing_filter_element(missing):
    near = planning_params("tt")
    elements = dict(near["filter"])
    del elements[missing]
    with pytest.raises(ValueError):
        farend.far_parameters(near, elements, near["pump"])


def test_far_parameters_reject_a_short_pump_table():
    near = planning_params("tt")
    with pytest.raises(ValueError):
        farend.far_parameters(near, near["filter"], {"code": [12], "current_a": [200e-6]})


def test_rsil_referenced_pump_holds_the_crossover():
    near = planning_params("tt")
    factor = 1.5
    far = farend.far_parameters(near, {**near["filter"], "r_ohm": factor * near["filter"]["r_ohm"]},
                                {"code": near["pump"]["code"],
                                 "current_a": [i / factor for i in near["pump"]["current_a"]]})
    gain = 800e6
    cold = loop.response(near, 24, gain, params.pump_current(near, 13))
    hot = loop.response(far, 24, gain, params.pump_current(far, 13))
    print(f"farend: crossover {cold['crossover_hz'] / 1e6:.3f} and {hot['crossover_hz'] / 1e6:.3f} MHz, margin "
          f"{cold['phase_margin_deg']:.1f} and {hot['phase_margin_deg']:.1f} deg")
    assert hot["crossover_hz"] == pytest.approx(cold["crossover_hz"], rel=0.05)


# worst over N and over the far ends

def test_worst_over_n_in_both_orders():
    results = [result(20, 110.0, 66.0, 3.2e6, 4.5e6), result(24, 110.0, 61.5, 3.4e6, 5.1e6),
               result(28, 110.0, 64.0, 3.0e6, 4.4e6)]
    for order in (results, list(reversed(results))):
        worst = farend.worst(order)
        assert worst["phase_margin_deg"] == 61.5 and worst["n"] == 24
        assert worst["bandwidth_min_hz"] == 3.0e6
        assert worst["bandwidth_max_hz"] == 5.1e6


def test_worst_over_both_far_ends():
    cold = [result(n, -40.0, m) for n, m in ((20, 70.0), (24, 58.0), (28, 69.0))]
    hot = [result(n, 110.0, m) for n, m in ((20, 63.0), (24, 66.0), (28, 62.0))]
    for order in (cold + hot, hot + cold):
        worst = farend.worst(order)
        assert (worst["phase_margin_deg"], worst["n"], worst["temp_c"]) == (58.0, 24, -40.0)
    hot[2]["phase_margin_deg"] = 57.0
    for order in (cold + hot, hot + cold):
        worst = farend.worst(order)
        assert (worst["phase_margin_deg"], worst["n"], worst["temp_c"]) == (57.0, 28, 110.0)


def test_worst_refuses_a_margin_where_one_end_cannot_lock():
    results = [result(20, 110.0, 66.0), result(24, 110.0, 61.5)]
    results.append({"n": 28, "temp_c": 110.0, "locked": False, "reason": "band 3 needs 1.385 V"})
    with pytest.raises(farend.NoLock, match="1.385"):
        farend.worst(results)


@pytest.mark.parametrize("broken", [{"phase_margin_deg": math.nan}, {"crossover_hz": None}])
def test_worst_rejects_a_missing_figure(broken):
    results = [result(20, 110.0, 66.0), result(24, 110.0, 61.5)]
    results[1].update(broken)
    if broken.get("crossover_hz", 0) is None:
        del results[1]["crossover_hz"]
    with pytest.raises(ValueError):
        farend.worst(results)


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        farend.worst([])


# ngspice's temperature

LOG = """Circuit: vco band 3
Doing analysis at TEMP = {0} and TNOM = 27.000000
Initial Transient Solution
Doing analysis at TEMP = {1} and TNOM = 27.000000
"""


def test_check_temperature_reads_every_analysis():
    assert farend.check_temperature(LOG.format("-40.000000", "-40.000000"), -40.0) == 2
    with pytest.raises(ValueError, match="27"):
        farend.check_temperature(LOG.format("-40.000000", "27.000000"), -40.0)
    with pytest.raises(ValueError, match="no analysis"):
        farend.check_temperature("Circuit: vco band 3\n", 110.0)
    with pytest.raises(ValueError):
        farend.check_temperature(LOG.format("hot", "-40.000000"), -40.0)
