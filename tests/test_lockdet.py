"""Lock detector bench measurements"""
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import lockdet  # noqa: E402
from model import params  # noqa: E402

PS = 1e-12
CASES = os.path.join(ROOT, "tests", "cases")


def decide(errors, early, late):
    return [-early < e < late for e in errors]


def sweep(step=5 * PS, span=300 * PS):
    grid = np.arange(step, span + step / 2, step)
    return np.concatenate([grid, -grid])


# window edges

def test_window_known_answer_both_signs():
    errors = sweep()
    found = lockdet.window(errors, decide(errors, 100 * PS, 180 * PS))
    print(f"lockdet: window {found}")
    assert lockdet.edge(found["early"]) == pytest.approx(100 * PS, abs=2.5 * PS)
    assert lockdet.edge(found["late"]) == pytest.approx(180 * PS, abs=2.5 * PS)
    assert found["late"] == pytest.approx((175 * PS, 180 * PS))


def test_window_swapped_sides_are_told_apart():
    errors = sweep()
    found = lockdet.window(errors, decide(errors, 180 * PS, 100 * PS))
    assert lockdet.edge(found["early"]) == pytest.approx(180 * PS, abs=2.5 * PS)
    assert lockdet.edge(found["late"]) == pytest.approx(100 * PS, abs=2.5 * PS)


def test_window_takes_the_step_as_its_resolution():
    errors = sweep(step=20 * PS)
    found = lockdet.window(errors, decide(errors, 130 * PS, 130 * PS))
    assert found["late"] == pytest.approx((120 * PS, 140 * PS))


def test_window_order_of_cycles_does_not_matter():
    errors = sweep()
    inside = decide(errors, 90 * PS, 150 * PS)
    order = np.random.default_rng(1).permutation(errors.size)
    assert lockdet.window(errors[order], np.asarray(inside)[order]) == lockdet.window(errors, inside)


def test_mixed_decisions_inside_the_band():
    magnitudes = np.array([100, 102.5, 105, 107.5, 110]) * PS
    inside = [True, True, False, True, False]
    assert lockdet.window_edge(magnitudes, inside) == pytest.approx((102.5 * PS, 110 * PS))


def test_mixed_decisions_over_the_band_fail():
    magnitudes = np.arange(100, 160, 5) * PS
    inside = [True, True, False, False, False, True, False, False, False, False, False, False]
    with pytest.raises(ValueError, match="mixed"):
        lockdet.window_edge(magnitudes, inside)


def test_window_without_an_edge_fails():
    errors = sweep()
    with pytest.raises(ValueError, match="reads inside"):
        lockdet.window(errors, decide(errors, 400 * PS, 100 * PS))
    with pytest.raises(ValueError, match="reads outside"):
        lockdet.window(errors, decide(errors, 1 * PS, 100 * PS))
    with pytest.raises(ValueError, match="late and early"):
        lockdet.window(errors[errors > 0], decide(errors[errors > 0], 100 * PS, 100 * PS))


def test_garbled_sweep_fails():
    errors = sweep()
    inside = decide(errors, 100 * PS, 100 * PS)
    with pytest.raises(ValueError):
        lockdet.window(errors[:-1], inside)
    bad = errors.copy()
    bad[3] = math.nan
    with pytest.raises(ValueError):
        lockdet.window_edge(np.abs(bad), inside)
    with pytest.raises(ValueError):
        lockdet.window_edge([], [])


def test_fine_points_lie_inside_the_bracket():
    points = lockdet.fine_points(120 * PS, 140 * PS, 2.5 * PS)
    assert len(points) == 7
    assert points[0] == pytest.approx(122.5 * PS) and points[-1] == pytest.approx(137.5 * PS)
    with pytest.raises(ValueError):
        lockdet.fine_points(140 * PS, 120 * PS)


# cycles and sources

def test_cycle_errors_pair_each_edge():
    ref = np.array([10, 20, 30, 40]) * 1e-9
    fb = np.array([10.1, 29.95, 40.002]) * 1e-9
    errors = lockdet.cycle_errors(ref, fb, [100 * PS, None, -50 * PS, 0.0])
    assert errors[1] is None
    assert errors[0] == pytest.approx(100 * PS) and errors[2] == pytest.approx(-50 * PS)
    assert errors[3] == pytest.approx(2 * PS)


def test_cycle_errors_missing_or_extra_edge_fails():
    ref = np.array([10, 20, 30]) * 1e-9
    with pytest.raises(ValueError, match="where none was put"):
        lockdet.cycle_errors(ref, np.array([10, 20, 30]) * 1e-9, [0.0, None, 0.0])
    with pytest.raises(ValueError, match="one expected"):
        lockdet.cycle_errors(ref, np.array([10, 30]) * 1e-9, [0.0, 0.0, 0.0])
    with pytest.raises(ValueError, match="ref edges"):
        lockdet.cycle_errors(ref[:2], np.array([10, 20]) * 1e-9, [0.0, 0.0, 0.0])


def test_decision_cycles_cover_every_kind():
    cycles = lockdet.decision_cycles()
    kinds = [c.kind for c in cycles]
    assert kinds.count("outside") == len(lockdet.OUTSIDE)
    assert kinds.count("missing") == 4
    assert any(c.error is None for c in cycles)
    assert sum(not c.enable for c in cycles) == 2
    sweep_errors = [c.error for c in cycles if c.kind == "sweep"]
    assert min(sweep_errors) < -250 * PS and max(sweep_errors) > 250 * PS


def test_sources_place_each_edge():
    cycles = [lockdet.Cycle(0.0, None), lockdet.Cycle(100 * PS, "sweep"), lockdet.Cycle(None, "missing"),
              lockdet.Cycle(0.0, "missing", enable=False), lockdet.Cycle(0.0, "inside")]
    ref, fb, enable = lockdet.sources(cycles, 1.2)

    def rises(text):
        values = [float(x) for x in text.split()]
        points = list(zip(values[::2], values[1::2]))
        return [a[0] for a, b in zip(points, points[1:]) if a[1] == 0 and b[1] > 0]

    edges = lockdet.ref_edges(len(cycles) + 1)
    assert rises(ref) == pytest.approx(edges)
    assert rises(fb) == pytest.approx([edges[0], edges[1] + 100 * PS, edges[3], edges[4], edges[5]])
    falls = [float(x) for x in enable.split()[::2]]
    assert falls[3] == pytest.approx(edges[3] - lockdet.REF_PERIOD / 2)
    assert falls[5] == pytest.approx(edges[4] - lockdet.REF_PERIOD / 2)


def test_overlapping_pulses_fail():
    with pytest.raises(ValueError, match="before the last one ends"):
        lockdet.pwl([(1e-9, 3e-9), (3.5e-9, 3e-9)], 1.2)


# decisions

def inwin_trace(levels, ref, switch=5e-9, vdd=1.2):
    """inwin that takes each level half a period after its ref edge."""
    t = np.linspace(0, ref[-1] + 2e-9, 20001)
    v = np.zeros_like(t)
    for edge, level in zip(ref, levels):
        v[t >= edge + switch] = vdd * level
    return t, v


def test_decisions_read_the_next_edge():
    ref = np.arange(1, 7) * 10e-9
    t, v = inwin_trace([1, 0, 1, 1, 0], ref)
    read, margin = lockdet.decisions(t, v, ref, 0.6, 1.2)
    assert read == [True, False, True, True, False]
    assert margin == pytest.approx(5e-9, abs=0.01e-9)


def test_decisions_late_output_shows_in_the_margin():
    ref = np.arange(1, 7) * 10e-9
    t, v = inwin_trace([1, 0, 1, 1, 0], ref, switch=9.7e-9)
    _, margin = lockdet.decisions(t, v, ref, 0.6, 1.2)
    assert margin == pytest.approx(0.3e-9, abs=0.01e-9)


def test_decisions_without_a_logic_level_fail():
    ref = np.arange(1, 5) * 10e-9
    t, v = inwin_trace([1, 0, 1], ref)
    v[(t > 29e-9) & (t < 31e-9)] = 0.6
    with pytest.raises(ValueError, match="no logic level"):
        lockdet.decisions(t, v, ref, 0.6, 1.2)
    with pytest.raises(ValueError):
        lockdet.decisions(t, v, ref[:1], 0.6, 1.2)


def test_wrong_decisions_by_kind():
    cycles = [lockdet.Cycle(0.0, "inside"), lockdet.Cycle(1e-9, "outside"), lockdet.Cycle(None, "missing"),
              lockdet.Cycle(0.0, None), lockdet.Cycle(0.2e-9, "sweep")]
    assert lockdet.wrong_decisions(cycles, [True, False, False, False, True]) == {"inside": 0, "outside": 0,
                                                                                   "missing": 0}
    assert lockdet.wrong_decisions(cycles, [False, True, True, True, False]) == {"inside": 1, "outside": 1,
                                                                                  "missing": 1}
    with pytest.raises(ValueError):
        lockdet.wrong_decisions(cycles, [True])


# the model's window

def window_params(early, late):
    return {"lockdet": {"early_s": early, "late_s": late, "source": "test"}}


def test_model_window_known_answer():
    found = lockdet.model_window(window_params(98.6 * PS, 205.4 * PS))
    assert lockdet.edge(found["early"]) == pytest.approx(98.6 * PS, abs=0.1 * PS)
    assert lockdet.edge(found["late"]) == pytest.approx(205.4 * PS, abs=0.1 * PS)


def test_model_error_takes_the_worse_side_in_both_orders():
    measured = {"early": (99 * PS, 101 * PS), "late": (199 * PS, 201 * PS)}
    for early, late, want in ((103 * PS, 200 * PS, 3 * PS), (100 * PS, 196 * PS, 4 * PS)):
        found = lockdet.model_window(window_params(early, late))
        assert lockdet.model_error(found, measured) == pytest.approx(want, abs=0.1 * PS)
    swapped = lockdet.model_window(window_params(200 * PS, 100 * PS))
    assert lockdet.model_error(swapped, measured) == pytest.approx(100 * PS, abs=0.1 * PS)


def test_model_without_a_window_fails():
    with pytest.raises(ValueError, match="no lockdet window"):
        lockdet.model_window({})
    with pytest.raises(ValueError, match="positive"):
        lockdet.model_window(window_params(-1e-10, 1e-10))


def test_write_window_keeps_the_rest(tmp_path):
    path = tmp_path / "params.json"
    source = json.load(open(os.path.join(CASES, "params_tt.json")))
    source.pop("lockdet", None)
    path.write_text(json.dumps(source))
    measured = {"early": (100 * PS, 102.5 * PS), "late": (110 * PS, 112.5 * PS)}
    lockdet.write_window(str(path), measured, "test run")
    written = params.load(str(path))
    assert written["lockdet"]["early_s"] == pytest.approx(101.25 * PS)
    assert written["lockdet"]["late_s"] == pytest.approx(111.25 * PS)
    assert written["bands"] == source["bands"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_committed_parameters_carry_the_bench_window(corner):
    p = params.load(os.path.join(CASES, f"params_{corner}.json"))
    early, late = params.lockdet_window(p)
    print(f"lockdet: params_{corner}.json window early {early / PS:.1f} ps, late {late / PS:.1f} ps")
    assert f"benches/lockdet.py --corner {corner}" in p["lockdet"]["source"]
    assert 50 * PS < early < 300 * PS and 50 * PS < late < 300 * PS


def complementary(delay_up=0.0, delay_dn=0.0, cycles=3):
    """UP, upb, DN and dnb as 1.2 V ramps, each complement lagging its true line."""
    t = np.linspace(0, cycles * 10e-9, cycles * 20001)
    period = 10e-9

    def pulse(offset):
        phase = np.mod(t - offset, period)
        return 1.2 * np.clip(np.minimum(phase, 0.5e-9 + 20e-12 - phase) / 20e-12, 0, 1)

    return t, {"up": pulse(1e-9), "upb": 1.2 - pulse(1e-9 + delay_up),
               "dn": pulse(1e-9), "dnb": 1.2 - pulse(1e-9 + delay_dn)}


def test_skew_known_answer_on_either_line():
    t, v = complementary(delay_up=8e-12)
    assert lockdet.skew(t, v, 0.6) == pytest.approx(8e-12, abs=0.2e-12)
    t, v = complementary(delay_dn=3e-12, delay_up=1e-12)
    assert lockdet.skew(t, v, 0.6) == pytest.approx(3e-12, abs=0.2e-12)


def test_skew_takes_the_worse_pair_in_either_order():
    t, v = complementary(delay_up=2e-12, delay_dn=6e-12)
    assert lockdet.skew(t, v, 0.6) == pytest.approx(6e-12, abs=0.2e-12)
    t, v = complementary(delay_up=6e-12, delay_dn=2e-12)
    assert lockdet.skew(t, v, 0.6) == pytest.approx(6e-12, abs=0.2e-12)


def test_skew_of_a_complement_leading_counts_too():
    t, v = complementary(delay_up=-5e-12)
    assert lockdet.skew(t, v, 0.6) == pytest.approx(5e-12, abs=0.2e-12)


def test_skew_with_a_missing_edge_fails():
    t, v = complementary()
    v["upb"] = np.full_like(t, 1.2)
    with pytest.raises(ValueError):
        lockdet.skew(t, v, 0.6)
