"""Trim window study"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import params, trim_study  # noqa: E402
from test_params import planning_params  # noqa: E402


def test_span_widens_about_vmid():
    p = planning_params("tt")
    taps, scale = trim_study.span(p, {"vlo": 0.40, "vhi": 1.20})
    assert scale == pytest.approx(1.6)
    assert taps["vlo"] == pytest.approx(0.40) and taps["vhi"] == pytest.approx(1.20)
    assert taps["vmid"] == pytest.approx(0.80)
    assert trim_study.span(p, {})[1] == 1.0


def test_best_constant_keeps_the_most_room(monkeypatch):
    # room is the nearer of the two limits, so 400 wins over 380 (too low) and 420 (too high)
    table = {380: (2.95, 5.2, 60.0), 400: (3.10, 5.7, 60.0), 420: (3.30, 6.1, 60.0)}
    monkeypatch.setattr(trim_study, "figures", lambda corners, attempt, constant: table[constant])
    for order in ([380, 400, 420], [420, 400, 380]):
        room, constant, low, high, _ = trim_study.best_constant([], {}, order)
        assert constant == 400 and room == pytest.approx(0.10)


def test_variant_leaves_the_corner_alone():
    p = planning_params("ss")
    q = trim_study.variant(p, {"pole": 2.0, "c2": 0.6})
    assert q["vtoi"]["pole_hz"] == pytest.approx(2 * p["vtoi"]["pole_hz"])
    assert q["filter"]["c2_f"] == pytest.approx(0.6 * p["filter"]["c2_f"])
    assert p["filter"]["c2_f"] == pytest.approx(2.75e-12)


def test_variant_speeds_up_a_fitted_vtoi():
    p = planning_params("ss")
    vtune = {"poles_hz": [[-27e6, 85.9e6], [-27e6, -85.9e6]], "zeros_hz": [[-200e6, 0.0]], "dc": 0.4}
    p["vtoi"] = {"pole_hz": 40e6, "vtune": vtune, "vtail": vtune}
    q = trim_study.variant(p, {"pole": 2.0})
    assert q["vtoi"]["vtune"]["poles_hz"] == [[-54e6, pytest.approx(171.8e6)], [-54e6, pytest.approx(-171.8e6)]]
    assert q["vtoi"]["vtune"]["zeros_hz"] == [[-400e6, 0.0]]
    assert p["vtoi"]["vtune"]["zeros_hz"] == [[-200e6, 0.0]]
    assert params.vtoi_response(q, [180e6]) == pytest.approx(params.vtoi_response(p, [90e6]), rel=1e-12)
