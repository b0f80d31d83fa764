"""Analog loop for the logic testbench"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import loop, params, trim  # noqa: E402
from model.analog import AnalogLoop  # noqa: E402
from test_params import planning_params  # noqa: E402

ON = dict(bias_en=1, ring_en=1, loop_en=0, band=4, icp=15, nsel=2, force=1, vsel=0)


def run(analog, cycles, **controls):
    analog.set_controls(**dict(ON, **controls))
    return [analog.reference_cycle() for _ in range(cycles)]


def test_force_follows_the_taps_and_counts():
    p = planning_params("tt")
    analog = AnalogLoop(p, seed=3)
    run(analog, 8)
    for vsel, tap in ((1, "vlo"), (2, "vhi"), (0, "vmid")):
        run(analog, 4, vsel=vsel)
        assert analog.vctrl == pytest.approx(p["taps_v"][tap])
        edges = sum(len(e) for e in run(analog, 192, vsel=vsel))
        exact = loop.count(p, 28, 4, p["taps_v"][tap], 192)
        print(f"model: {tap} count {edges}, exact {exact:.2f}")
        assert abs(edges - exact) <= 1
    assert not analog.inwin


def test_divide_ratio_sets_the_edges():
    p = planning_params("tt")
    for nsel, n in ((0, 20), (1, 24), (2, 28)):
        analog = AnalogLoop(p, seed=1)
        run(analog, 4, nsel=nsel, band=7)
        edges = sum(len(e) for e in run(analog, 64, nsel=nsel, band=7))
        assert abs(edges - loop.count(p, n, 7, 0.8, 64)) <= 1


def test_no_edges_without_ring_or_bias():
    p = planning_params("tt")
    analog = AnalogLoop(p)
    assert all(e == [] for e in run(analog, 5, ring_en=0))
    assert all(e == [] for e in run(analog, 5, bias_en=0))
    assert analog.frequency_hz == 0 and not analog.inwin
    assert sum(len(e) for e in run(analog, 5)) > 0


def test_release_locks_and_repeats_by_seed():
    p = planning_params("tt")
    traces = []
    for seed in (1, 1, 2):
        analog = AnalogLoop(p, seed=seed)
        run(analog, 20)
        trace = []
        analog.set_controls(**dict(ON, force=0, loop_en=1))
        for _ in range(600):
            analog.reference_cycle()
            trace.append((analog.phase_error_s, analog.inwin))
        traces.append(trace)
        inside = [w for _, w in trace]
        assert any(all(inside[k:k + 32]) for k in range(len(inside) - 32))
        assert abs(analog.vctrl - trim.lock_vctrl(p, 28, 4)) < 1e-3
    assert traces[0] == traces[1]
    assert traces[0] != traces[2]


def test_shift_and_limit():
    p = planning_params("tt")
    analog = AnalogLoop(p)
    run(analog, 10)
    f = analog.frequency_hz
    analog.shift_bands(1.025)
    run(analog, 3)
    assert analog.frequency_hz == pytest.approx(1.025 * f, rel=1e-6)

    # a band far too slow drives vctrl to the high limit and never locks
    analog.shift_bands(0.8)
    analog.vctrl_limit(0.3, 1.2)
    cycles = run(analog, 800, force=0, loop_en=1)
    assert analog.vctrl == pytest.approx(1.2)
    assert sum(len(e) for e in cycles) < 800
    with pytest.raises(ValueError):
        analog.vctrl_limit(1.0, 0.5)


def test_controls_out_of_range():
    analog = AnalogLoop(planning_params("tt"))
    for name, value in (("nsel", 3), ("band", 16), ("icp", 32), ("vsel", 3), ("force", 2)):
        with pytest.raises(ValueError):
            analog.set_controls(**dict(ON, **{name: value}))


def test_bad_parameters_fail():
    p = planning_params("tt")
    p["filter"]["r_ohm"] = math.nan
    with pytest.raises(ValueError):
        AnalogLoop(p)


def test_pulses_hold_the_divider_high_time():
    p = planning_params("tt")
    for nsel, n, cycles in ((0, 20, 8), (1, 24, 12), (2, 28, 12)):
        analog = AnalogLoop(p, seed=1)
        run(analog, 6, nsel=nsel)
        analog.set_controls(**dict(ON, nsel=nsel))
        pulses = analog.reference_pulses()
        assert pulses
        frequency = analog.frequency_hz
        for _, width in pulses:
            assert width == pytest.approx(cycles / frequency)
        period = n / frequency
        assert 0.35 * period < pulses[0][1] < 0.55 * period


def test_no_pulses_with_the_ring_stopped():
    p = planning_params("tt")
    analog = AnalogLoop(p)
    analog.set_controls(**dict(ON, ring_en=0))
    assert analog.reference_pulses() == [] and analog.high_time_s == 0.0


def released_trace(p, cycles=300, seed=2):
    analog = AnalogLoop(p, seed=seed)
    run(analog, 20)
    analog.set_controls(**dict(ON, force=0, loop_en=1))
    trace = []
    for _ in range(cycles):
        analog.reference_cycle()
        trace.append((analog.phase_error_s, analog.inwin))
    return trace


def test_window_judges_each_side_by_its_own_edge():
    p = planning_params("tt")
    p["lockdet"] = dict(p["lockdet"], early_s=20e-12, late_s=400e-12)
    trace = released_trace(p)
    errors = [e for e, _ in trace if e is not None]
    print(f"model: errors from {min(errors) * 1e12:.0f} to {max(errors) * 1e12:.0f} ps")

    # the acquisition passes both edges, so a swapped or symmetric window reads differently
    assert any(-400e-12 < e < -20e-12 for e in errors) and any(20e-12 < e < 400e-12 for e in errors)
    for error, inside in trace:
        assert inside == (error is not None and -20e-12 < error < 400e-12)


def test_window_known_answer():
    window = (100e-12, 180e-12)
    for error, inside in ((0.0, True), (150e-12, True), (-150e-12, False), (179e-12, True), (181e-12, False),
                          (-99e-12, True), (-101e-12, False)):
        assert params.in_window(window, error) == inside


def test_no_window_fails():
    p = planning_params("tt")
    del p["lockdet"]
    with pytest.raises(ValueError, match="no lockdet window"):
        AnalogLoop(p)
    p["lockdet"] = {"early_s": 1e-10, "late_s": 0.0, "source": "test"}
    with pytest.raises(ValueError, match="positive"):
        AnalogLoop(p)


def test_a_band_missing_from_the_file_fails():
    p = planning_params("tt")
    p["bands"] = [entry for entry in p["bands"] if entry["band"] != 5]
    analog = AnalogLoop(p)
    run(analog, 3, band=4)
    with pytest.raises(ValueError, match="no band 5"):
        run(analog, 1, band=5)
