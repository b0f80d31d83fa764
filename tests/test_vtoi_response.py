"""vtoi response measurements on known responses"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vtoi_response  # noqa: E402

FREQUENCY = np.geomspace(1e5, 1e9, 161)


def one_pole(pole, frequency=FREQUENCY):
    return 1 / (1 + 1j * frequency / pole)


def test_one_pole_falls_by_its_own_amount():
    rise, fall = vtoi_response.flatness(FREQUENCY, 0.32 * one_pole(35e6))
    assert rise == pytest.approx(0.0, abs=1e-3)
    assert fall == pytest.approx(-10 * math.log10(2), abs=0.01)


def test_a_zero_below_the_pole_rises():
    # 1 + s/28 MHz over 1 + s/70 MHz, read at 35 MHz
    h = (1 + 1j * FREQUENCY / 28e6) * one_pole(70e6)
    rise, fall = vtoi_response.flatness(FREQUENCY, -0.3 * h)
    expected = 10 * math.log10((1 + (35 / 28) ** 2) / (1 + (35 / 70) ** 2))
    assert rise == pytest.approx(expected, abs=0.05)
    assert fall == pytest.approx(0.0, abs=1e-3)


def test_rise_and_fall_are_kept_apart_and_a_peak_above_the_top_is_left_out():
    peak = (1 + 1j * FREQUENCY / 200e6) * one_pole(30e6) * one_pole(500e6)
    rise, fall = vtoi_response.flatness(FREQUENCY, peak)
    assert rise == pytest.approx(0.0, abs=0.01)
    assert fall < -1.0
    rise, _ = vtoi_response.flatness(FREQUENCY, 1 / peak)
    assert rise == pytest.approx(-fall, abs=0.01)
    wide, _ = vtoi_response.flatness(FREQUENCY, 1 / peak, top=1e9)
    assert wide > rise + 3


def test_lag_of_one_pole():
    # read from the sweep's first point, 100 kHz
    expected = math.degrees(math.atan(0.1) - math.atan(1e5 / 33e6))
    assert vtoi_response.lag(FREQUENCY, one_pole(33e6)) == pytest.approx(expected, abs=0.02)
    assert vtoi_response.lag(FREQUENCY, 1 / one_pole(33e6)) == pytest.approx(-expected, abs=0.02)
    assert vtoi_response.lag(FREQUENCY, one_pole(16.5e6)) > 1.9 * expected


@pytest.mark.parametrize("frequency, response", [
    ([], []),
    (FREQUENCY, one_pole(35e6)[:-1]),
    (FREQUENCY[::-1], one_pole(35e6)),
    (FREQUENCY, np.where(FREQUENCY > 1e7, np.nan, 1.0)),
    (np.geomspace(1e5, 2e7, 50), one_pole(35e6, np.geomspace(1e5, 2e7, 50))),
    (np.geomspace(1e6, 1e9, 50), one_pole(35e6, np.geomspace(1e6, 1e9, 50))),
    (FREQUENCY, np.zeros(FREQUENCY.size)),
])
def test_a_garbled_response_fails(frequency, response):
    with pytest.raises(ValueError):
        vtoi_response.flatness(frequency, response)


def test_lag_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        vtoi_response.lag(FREQUENCY, one_pole(35e6), at=2e9)


def drawn():
    with open(os.path.join(ROOT, "spice", "vtoi.sp")) as f:
        return f.read()


def test_the_drawn_netlist_is_left_as_it_is():
    assert vtoi_response.variant(drawn(), "drawn") == drawn()


@pytest.mark.parametrize("name, sensed", [("resistor", "XRv nr "), ("device", "XMv nd ")])
def test_each_isolation_run_copies_its_own_current(name, sensed):
    text = vtoi_response.variant(drawn(), name)
    assert "XMv2 " not in text
    assert text.count("Fcopy vdda k Vcopy 1") == 1
    assert text.count("Vcopy ") == 2
    assert sensed in text
    # the other branch keeps its node n
    other = "XMv n gp" if name == "resistor" else "XRv n vss"
    assert other in text


def test_a_netlist_without_the_copy_device_fails():
    with pytest.raises(ValueError):
        vtoi_response.variant(drawn().replace("XMv2 k gp", "XMv3 k gp"), "resistor")
    with pytest.raises(ValueError):
        vtoi_response.variant(drawn(), "nokit")
