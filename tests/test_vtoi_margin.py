"""vtoi loop margins on known loops"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vtoi_margin  # noqa: E402

P1, P2 = 1e6, 100e6


def two_pole(a0):
    """Unity-gain frequency and phase margin of a0 / ((1 + s/p1)(1 + s/p2))."""
    ugf = brentq(lambda f: a0 / math.sqrt((1 + (f / P1) ** 2) * (1 + (f / P2) ** 2)) - 1, 1.0, 1e12)
    return ugf, 180 - math.degrees(math.atan(ugf / P1) + math.atan(ugf / P2))


def probe_runs(frequency, a0, zo, za, zl):
    """The probe's readings for a driver of gain -A and output impedance zo
    into a shunt za, feeding a load zl: the voltage run's two sides with the
    loaded side at one, and the current run's probe current."""
    s = 2j * np.pi * frequency
    a = a0 / ((1 + s / (2 * np.pi * P1)) * (1 + s / (2 * np.pi * P2)))
    tv = (a + zo / zl) * za / (za + zo)
    ti = zl * (1 / za + (1 + a) / zo)
    return -tv, np.ones_like(tv), -ti / (1 + ti), a * (1 / (1 / za + 1 / zl)) / (zo + 1 / (1 / za + 1 / zl))


def test_loop_gain_keeps_both_sides_loading():
    frequency = np.geomspace(1e3, 1e10, 281)
    va, vb, i, true = probe_runs(frequency, 1000.0, 1e3, 10e3, 10e3)
    assert np.allclose(vtoi_margin.loop_gain(va, vb, i), true, rtol=1e-9)

    # the voltage run alone reads the loading wrong
    assert not np.allclose(-va / vb, true, rtol=0.05)


def test_margin_of_a_two_pole_loop():
    frequency = np.geomspace(1e3, 1e10, 281)
    va, vb, i, _ = probe_runs(frequency, 1000.0, 1e3, 10e3, 10e3)
    ((ugf, margin),) = vtoi_margin.margins(frequency, vtoi_margin.loop_gain(va, vb, i))
    expected_ugf, expected_margin = two_pole(1000.0 * 5 / 6)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_margin_tracks_the_gain():
    # four times the gain halves the margin's headroom above the second pole
    frequency = np.geomspace(1e3, 1e10, 281)
    found = []
    for a0 in (250.0, 1000.0, 4000.0):
        va, vb, i, _ = probe_runs(frequency, a0, 1e3, 10e3, 10e3)
        ((_, margin),) = vtoi_margin.margins(frequency, vtoi_margin.loop_gain(va, vb, i))
        found.append(margin)
        assert margin == pytest.approx(two_pole(a0 * 5 / 6)[1], abs=0.5)
    assert found[0] > found[1] > found[2]


def test_margin_of_a_two_pole_loop_in_ngspice(tmp_path):
    # ngspice's own signs for the probe's source and current
    shutil.copy(os.path.join(ROOT, "tests", "cases", "two_pole_loop.sp"), tmp_path)
    result = subprocess.run(["ngspice", "-b", "two_pole_loop.sp"], cwd=tmp_path, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    assert result.returncode == 0, result.stdout
    frequency, va, vb, i = vtoi_margin.read_point(str(tmp_path), "amp", 0, "x1.a", "x1.b", "v.x1.vla")
    ((ugf, margin),) = vtoi_margin.margins(frequency, vtoi_margin.loop_gain(va, vb, i))
    expected_ugf, expected_margin = two_pole(1000.0 * 5 / 6)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_least_margin_in_either_order():
    rows = [("amp", 60e6, 52.0), ("tail", 50e6, 47.5)]
    assert vtoi_margin.least(rows)[0] == "tail"
    assert vtoi_margin.least(rows[::-1])[0] == "tail"
    with pytest.raises(ValueError):
        vtoi_margin.least([])


def test_positive_feedback_fails():
    frequency = np.geomspace(1e3, 1e10, 281)
    va, vb, i, _ = probe_runs(frequency, -1000.0, 1e3, 10e3, 10e3)
    with pytest.raises(ValueError, match="negative feedback"):
        vtoi_margin.margins(frequency, vtoi_margin.loop_gain(va, vb, i))


def test_no_crossing_fails():
    frequency = np.geomspace(1e3, 1e6, 121)
    va, vb, i, _ = probe_runs(frequency, 1000.0, 1e3, 10e3, 10e3)
    with pytest.raises(ValueError, match="still"):
        vtoi_margin.margins(frequency, vtoi_margin.loop_gain(va, vb, i))
    va, vb, i, _ = probe_runs(np.geomspace(1e3, 1e10, 281), 0.5, 1e3, 10e3, 10e3)
    with pytest.raises(ValueError, match="under one"):
        vtoi_margin.margins(np.geomspace(1e3, 1e10, 281), vtoi_margin.loop_gain(va, vb, i))


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        vtoi_margin.read_point(str(tmp_path), "amp", 0, "x1.a", "x1.b", "v.x1.vla")
    (tmp_path / "amp_0_v.txt").write_text("frequency real(v(x1.a))\n1e3 nonsense\n")
    (tmp_path / "amp_0_i.txt").write_text("frequency real(i(v.x1.vla)) imag(i(v.x1.vla))\n1e3 0 0\n")
    with pytest.raises(ValueError):
        vtoi_margin.read_point(str(tmp_path), "amp", 0, "x1.a", "x1.b", "v.x1.vla")
    frequency = np.geomspace(1e3, 1e10, 281)
    va, vb, i, _ = probe_runs(frequency, 1000.0, 1e3, 10e3, 10e3)
    gain = vtoi_margin.loop_gain(va, vb, i)
    gain[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        vtoi_margin.margins(frequency, gain)
    with pytest.raises(ValueError):
        vtoi_margin.loop_gain(va[:3], vb, i)
