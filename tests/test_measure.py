"""Measurement library tests"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

GHZ = 1e9
PS = 1e-12


def sine(f, cycles, phase=0.0, points=50):
    t = np.arange(int(cycles * points) + 1) / (f * points)
    return t, np.sin(2 * math.pi * f * t + phase)


def square(period, duty, cycles, edge=50 * PS, step=1 * PS):
    """Trapezoid from -1 to 1 whose mid-level crossings are duty x period apart."""
    corners_t, corners_v = [0.0], [-1.0]
    for k in range(cycles):
        start = k * period + 100 * PS
        for time, value in ((start, -1), (start + edge, 1),
                            (start + duty * period, 1), (start + duty * period + edge, -1)):
            corners_t.append(time)
            corners_v.append(value)
    corners_t.append(cycles * period + 200 * PS)
    corners_v.append(-1.0)
    t = np.arange(0.0, corners_t[-1], step)
    return t, np.interp(t, corners_t, corners_v)


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# read_wrdata on files written by ngspice (tests/cases/measure_sine.sp)

def test_read_ngspice_single_scale():
    t, data = measure.read_wrdata(os.path.join(CASES, "measure_sine_single.txt"))
    assert list(data) == ["v(a)", "v(b)"]
    assert t.size == 158 and t[0] == 0.0 and t[-1] == pytest.approx(3e-9)
    assert data["v(b)"][0] == pytest.approx(-1.0)


def test_read_ngspice_pairwise_matches_single_scale():
    t1, single = measure.read_wrdata(os.path.join(CASES, "measure_sine_single.txt"))
    t2, pairs = measure.read_wrdata(os.path.join(CASES, "measure_sine_pair.txt"), names=["V(B)"])
    assert np.array_equal(t1, t2)
    assert np.array_equal(single["v(b)"], pairs["V(B)"])


def test_ngspice_sine_frequency_and_phase():
    t, data = measure.read_wrdata(os.path.join(CASES, "measure_sine_single.txt"))
    assert measure.frequency(t, data["v(a)"], 0.0) == pytest.approx(1 * GHZ, rel=1e-3)
    assert measure.phase_deg(t, data["v(a)"], data["v(b)"], 1e-9) == pytest.approx(90.0, abs=0.5)


# read_wrdata without a header

def test_read_without_header(tmp_path):
    rows = "0 1 0 2\n1 3 1 4\n2 5 2 6\n"
    t, data = measure.read_wrdata(write(tmp_path, rows), names=["x", "y"])
    assert np.array_equal(t, [0, 1, 2])
    assert np.array_equal(data["y"], [2, 4, 6])

    t, data = measure.read_wrdata(write(tmp_path, rows))
    assert np.array_equal(data[1], [2, 4, 6])

    t, data = measure.read_wrdata(write(tmp_path, rows), names=["x", "y", "z"])
    assert np.array_equal(data["z"], [2, 4, 6])


# read_wrdata on missing and garbled files

GARBLED = {
    "empty": "",
    "blank": "\n  \n",
    "header only": " time v(a)\n",
    "text in a row": " time v(a)\n0 0\n1e-9 oops\n2e-9 1\n",
    "mixed first line": "0 v(a)\n1 1\n",
    "comment": "0 0\n# note\n1 1\n",
    "nan": "0 0\n1 nan\n2 1\n",
    "time backwards": "0 0\n2 1\n1 2\n",
    "time repeats": "0 0\n1 1\n1 2\n",
    "short row": "0 0 0\n1 1\n2 2 2\n",
    "truncated": "0 0\n1 1\n2 1.5e-\n",
    "one row": "0 0\n",
    "one column": "0\n1\n2\n",
    "header count": " time v(a) v(b)\n0 0\n1 1\n",
    "pair scales differ": " time v(a) time v(b)\n0 0 0 0\n1 1 1.5 1\n2 2 2 2\n",
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_raises(tmp_path, case):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, GARBLED[case]))


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(str(tmp_path / "absent.txt"))


def test_names_that_do_not_fit_raise(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, "0 1 2 3 4\n1 1 2 3 4\n"), names=["a", "b"])
    with pytest.raises(ValueError):
        measure.read_wrdata(write(tmp_path, " time v(a)\n0 0\n1 1\n"), names=["v(c)"])


# crossings

def test_crossings_rise_and_fall_are_not_swapped():
    f = 1.25 * GHZ
    t, v = sine(f, 4, phase=-math.pi / 3)
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    period = 1 / f
    assert rises[0] == pytest.approx(period / 6, abs=0.5 * PS)
    assert falls[0] == pytest.approx(period / 6 + period / 2, abs=0.5 * PS)
    both = measure.crossings(t, v, 0.0, "both")
    assert np.array_equal(both, np.sort(np.concatenate((rises, falls))))


def test_hysteresis_counts_a_glitch_once():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([-1.0, 0.02, -0.02, 0.5, 1.0, 1.0])
    assert measure.crossings(t, v, 0.0, "rise").size == 2
    assert measure.crossings(t, v, 0.0, "fall").size == 1
    rises = measure.crossings(t, v, 0.0, "rise", hysteresis=0.1)
    assert rises == pytest.approx([2 + 0.02 / 0.52])
    assert measure.crossings(t, v, 0.0, "fall", hysteresis=0.1).size == 0


def test_crossings_bad_arguments_raise():
    t, v = sine(GHZ, 2)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, "up")
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.0, hysteresis=-0.1)
    with pytest.raises(ValueError):
        measure.crossings(t[::-1], v, 0.0)
    with pytest.raises(ValueError):
        measure.crossings(t, np.where(t > 1e-9, np.nan, v), 0.0)


# frequency

def test_frequency_of_sine_and_square():
    t, v = sine(1.25 * GHZ, 10)
    assert measure.frequency(t, v, 0.0) == pytest.approx(1.25 * GHZ, rel=1e-3)
    t, v = square(1 / (2.8 * GHZ), 0.5, 12)
    assert measure.frequency(t, v, 0.0) == pytest.approx(2.8 * GHZ, rel=1e-3)


def test_frequency_window():
    t1, v1 = sine(1 * GHZ, 10)
    t2, v2 = sine(2 * GHZ, 20)
    t = np.concatenate((t1, 10e-9 + t2[1:]))
    v = np.concatenate((v1, v2[1:]))
    assert measure.frequency(t, v, 0.0, start=10.2e-9) == pytest.approx(2 * GHZ, rel=1e-3)
    assert measure.frequency(t, v, 0.0, stop=9.9e-9) == pytest.approx(1 * GHZ, rel=1e-3)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0, stop=30e-9)


def test_frequency_needs_three_edges():
    t, v = sine(GHZ, 1.9, phase=-0.1)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.0)


# duty cycle

def test_duty_cycle_forty_percent():
    t, v = square(1 / (2.4 * GHZ), 0.4, 10)
    assert measure.duty_cycle(t, v, -v) == pytest.approx(40.0, abs=0.01)
    assert measure.duty_cycle(t, -v, v) == pytest.approx(60.0, abs=0.01)


def test_duty_cycle_needs_cycles():
    t, v = square(1e-9, 0.4, 2)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, -v)


# phase

def test_phase_sign():
    f = 2.8 * GHZ
    t, i_p = sine(f, 8)
    _, q_lag = sine(f, 8, phase=-math.pi / 2)
    _, q_lead = sine(f, 8, phase=math.pi / 2)
    period = 1 / f
    assert measure.phase_deg(t, (i_p, -i_p), (q_lag, -q_lag), period) == pytest.approx(90.0, abs=0.1)
    assert measure.phase_deg(t, (i_p, -i_p), (q_lead, -q_lead), period) == pytest.approx(-90.0, abs=0.1)


def test_phase_wraps():
    f = 2 * GHZ
    t, a = sine(f, 8)
    _, b = sine(f, 8, phase=-math.radians(270))
    assert measure.phase_deg(t, a, b, 1 / f) == pytest.approx(-90.0, abs=0.1)
    _, b = sine(f, 8, phase=-math.radians(179))
    assert measure.phase_deg(t, a, b, 1 / f) == pytest.approx(179.0, abs=0.1)
    _, b = sine(f, 8, phase=-math.radians(181))
    assert measure.phase_deg(t, a, b, 1 / f) == pytest.approx(-179.0, abs=0.1)


def test_phase_of_unrelated_signals_raises():
    t, a = sine(1 * GHZ, 8)
    b = np.sin(2 * math.pi * 1.3 * GHZ * t)
    with pytest.raises(ValueError):
        measure.phase_deg(t, a, b, 1e-9)


# quadrature error

def limited(f, cycles, phase=0.0, steps=100, gain=3.0, offset=0.3):
    """A CML-like wave, tanh of a sine, sampled on a grid that starts off its edges."""
    t = (np.arange(int(cycles * steps) + 1) + offset) / (f * steps)
    return t, np.tanh(gain * np.sin(2 * math.pi * f * t + phase))


def test_quadrature_error_known_answers():
    f = 2.8 * GHZ
    t, i_p = sine(f, 8)
    for lag, error in ((92.0, 2.0), (88.0, 2.0), (90.0, 0.0), (45.0, 45.0), (-90.0, 180.0)):
        _, q_p = sine(f, 8, phase=-math.radians(lag))
        found = measure.quadrature_error_deg(t, (i_p, -i_p), (q_p, -q_p), 1 / f)
        print(f"quadrature: q {lag:+.0f} deg behind i reads {found:.4f} deg")
        assert found == pytest.approx(error, abs=0.05)


def test_quadrature_error_is_not_i_behind_q():
    f = 2.8 * GHZ
    t, i_p = sine(f, 8)
    _, q_p = sine(f, 8, phase=-math.radians(93))
    assert measure.quadrature_error_deg(t, i_p, q_p, 1 / f) == pytest.approx(3.0, abs=0.05)
    assert measure.quadrature_error_deg(t, q_p, i_p, 1 / f) == pytest.approx(177.0, abs=0.05)


def test_quadrature_error_interpolates_within_a_tenth_of_a_degree():
    # 97 steps a cycle is the coarsest that the phase benches accept
    f = 2.8 * GHZ
    for steps in (97, 100, 200):
        for gain in (1.0, 3.0, 8.0):
            for offset in (0.0, 0.3, 0.7):
                t, i_p = limited(f, 6, steps=steps, gain=gain, offset=offset)
                _, q_p = limited(f, 6, phase=-math.radians(91.3), steps=steps, gain=gain, offset=offset)
                found = measure.quadrature_error_deg(t, (i_p, -i_p), (q_p, -q_p), 1 / f, hysteresis=0.1)
                assert found == pytest.approx(1.3, abs=0.1), (steps, gain, offset, found)
    print("quadrature: tanh waves from 97 steps a cycle read within 0.1 deg")


def test_quadrature_error_fails_on_bad_input():
    f = 2.8 * GHZ
    t, i_p = sine(f, 8)
    _, q_p = sine(f, 8, phase=-math.pi / 2)
    with pytest.raises(ValueError):
        measure.quadrature_error_deg(t, i_p, np.zeros_like(t), 1 / f)
    with pytest.raises(ValueError):
        measure.quadrature_error_deg(t, i_p, q_p[:-1], 1 / f)
    broken = q_p.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError):
        measure.quadrature_error_deg(t, i_p, broken, 1 / f)
    with pytest.raises(ValueError):
        measure.quadrature_error_deg(t, i_p, q_p, 0.0)
    with pytest.raises(ValueError):
        measure.quadrature_error_deg(t, (i_p,), q_p, 1 / f)


# lock error

REFERENCE = np.arange(30) * 10e-9 + 5e-9


def test_lock_error_lag_and_lead():
    lag = measure.phase_errors(REFERENCE, REFERENCE + 30 * PS)
    lead = measure.phase_errors(REFERENCE, REFERENCE - 30 * PS)
    assert lag == pytest.approx(np.full(20, 30 * PS))
    assert lead == pytest.approx(np.full(20, -30 * PS))
    assert measure.lock_error(REFERENCE, REFERENCE + 30 * PS) == pytest.approx(30 * PS)
    assert measure.lock_error(REFERENCE, REFERENCE - 30 * PS) == pytest.approx(30 * PS)


@pytest.mark.parametrize("position", [12, 28])
@pytest.mark.parametrize("sign", [1, -1])
def test_lock_error_picks_largest(position, sign):
    feedback = REFERENCE + 30 * PS
    feedback[position] = REFERENCE[position] + sign * 50 * PS
    assert measure.lock_error(REFERENCE, feedback) == pytest.approx(50 * PS)


def test_lock_error_uses_last_cycles():
    feedback = REFERENCE + 30 * PS
    feedback[5] = REFERENCE[5] + 1e-9
    assert measure.lock_error(REFERENCE, feedback) == pytest.approx(30 * PS)
    assert measure.lock_error(REFERENCE, feedback, cycles=25) == pytest.approx(1e-9)


def test_lock_error_bad_pairing_raises():
    with pytest.raises(ValueError):
        measure.lock_error(REFERENCE[:10], REFERENCE[:10])
    with pytest.raises(ValueError):
        measure.lock_error(REFERENCE, np.delete(REFERENCE, 20))
    with pytest.raises(ValueError):
        measure.lock_error(REFERENCE, np.sort(np.concatenate((REFERENCE, REFERENCE + 5e-9))))
    with pytest.raises(ValueError):
        measure.lock_error(REFERENCE, [])


# power

def uneven_time():
    dense = np.linspace(0.0, 0.5e-6, 401)
    sparse = np.linspace(0.5e-6, 1e-6, 6)[1:]
    return np.concatenate((dense, sparse))


def test_power_constant_current():
    t = uneven_time()
    current = np.full(t.size, -1e-3)
    assert measure.average_power(t, [(1.8, current)]) == pytest.approx(1.8e-3, rel=1e-9)
    assert measure.average_power(t, [(np.full(t.size, 1.8), current)]) == pytest.approx(1.8e-3, rel=1e-9)


def test_power_step_halfway():
    t = uneven_time()
    t = np.insert(t, 400, 0.5e-6 - 1e-15)
    current = np.where(t < 0.5e-6, -1e-3, -3e-3)
    assert measure.average_power(t, [(1.8, current)]) == pytest.approx(3.6e-3, rel=1e-6)
    assert measure.average_power(t, [(1.8, current)], start=0.25e-6) == pytest.approx(
        1.8 * (0.25 * 1e-3 + 0.5 * 3e-3) / 0.75, rel=1e-6)


def test_power_sums_supplies_with_sign():
    t = uneven_time()
    analog = (1.8, np.full(t.size, -1e-3))
    logic = (1.2, np.full(t.size, -0.5e-3))
    assert measure.average_power(t, [analog, logic]) == pytest.approx(2.4e-3, rel=1e-9)
    assert measure.average_power(t, [(1.8, np.full(t.size, 1e-3))]) == pytest.approx(-1.8e-3, rel=1e-9)


def test_power_bad_input_raises():
    t = uneven_time()
    with pytest.raises(ValueError):
        measure.average_power(t, [])
    with pytest.raises(ValueError):
        measure.average_power(t, [(1.8, np.full(t.size - 1, -1e-3))])
    with pytest.raises(ValueError):
        measure.average_power(t, [(1.8, np.full(t.size, np.nan))])
    with pytest.raises(ValueError):
        measure.average_power(t, [(1.8, np.full(t.size, -1e-3))], start=-1e-6)


# band overlap

def test_overlap_known_answer():
    assert measure.overlap_fraction([(2.0e9, 3.0e9), (1.5e9, 2.5e9)]) == pytest.approx(1.0)
    assert measure.overlap_fraction([(2.0e9, 3.0e9), (1.0e9, 1.8e9)]) == pytest.approx(-0.2 / 1.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_overlap_picks_worst_pair(reverse):
    # 0.2 GHz over 0.6 GHz, then 0.1 GHz over 0.55 GHz
    second_worse = [(2.0e9, 3.0e9), (1.6e9, 2.2e9), (1.0e9, 1.7e9)]
    # 0.1 GHz over 0.6 GHz, then 0.3 GHz over 0.4 GHz
    first_worse = [(2.2e9, 3.0e9), (1.7e9, 2.3e9), (1.2e9, 2.0e9)]
    for bands, answer in ((second_worse, 0.1 / 0.55), (first_worse, 0.1 / 0.6)):
        bands = bands[::-1] if reverse else bands
        assert measure.overlap_fraction(bands) == pytest.approx(answer)


def test_overlap_bad_bands_raise():
    with pytest.raises(ValueError):
        measure.overlap_fraction([(2.0e9, 3.0e9)])
    with pytest.raises(ValueError):
        measure.overlap_fraction([(2.0e9, 3.0e9), (2.5e9, 2.5e9)])
    with pytest.raises(ValueError):
        measure.overlap_fraction([(2.0e9, 3.0e9), (2.2e9, 1.5e9)])
    with pytest.raises(ValueError):
        measure.overlap_fraction([(2.0e9, 3.0e9), (1.0e9, 2.2e9), (2.5e9, 3.5e9)])


# worst

def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0]) == 1.0
    assert measure.worst([1.0, 3.0]) == 1.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    assert measure.worst([-2.0, 1.0], "max") == 1.0


def test_worst_bad_input_raises():
    with pytest.raises(ValueError):
        measure.worst([])
    with pytest.raises(ValueError):
        measure.worst([1.0, float("nan")])
    with pytest.raises(ValueError):
        measure.worst([1.0, None], "max")
    with pytest.raises(ValueError):
        measure.worst([1.0], "mean")


# farthest from a centre

def test_farthest_in_both_orders():
    assert measure.farthest([49.0, 51.5], 50.0) == 51.5
    assert measure.farthest([51.5, 49.0], 50.0) == 51.5
    assert measure.farthest([50.5, 48.9], 50.0) == 48.9
    assert measure.farthest([48.9, 50.5], 50.0) == 48.9
    assert measure.farthest([-3.0, 2.0], 0.0) == -3.0


def test_farthest_bad_input_raises():
    with pytest.raises(ValueError):
        measure.farthest([], 50.0)
    with pytest.raises(ValueError):
        measure.farthest([49.0, float("nan")], 50.0)
    with pytest.raises(ValueError):
        measure.farthest([49.0, None], 50.0)
    with pytest.raises(ValueError):
        measure.farthest([49.0], float("nan"))


# rise time

def ramps(rise_0_100, fall_0_100=100e-12, period=10e-9, count=3, swing=1.2):
    """Linear edges of a known width, sampled every picosecond."""
    t = np.arange(0, count * period, 1e-12)
    phase = np.mod(t, period)
    up = np.clip((phase - 1e-9) / rise_0_100, 0, 1)
    down = np.clip((phase - 6e-9) / fall_0_100, 0, 1)
    return t, swing * (up - down * (phase >= 6e-9))


def test_rise_time_of_a_ramp():
    t, v = ramps(50e-12)
    # 20 to 80 % of a 50 ps ramp
    assert measure.rise_time(t, v, 1.2) == pytest.approx(30e-12, abs=0.5e-12)


def test_rise_time_is_not_the_fall_time():
    t, v = ramps(40e-12, fall_0_100=200e-12)
    assert measure.rise_time(t, v, 1.2) == pytest.approx(24e-12, abs=0.5e-12)
    t, v = ramps(200e-12, fall_0_100=40e-12)
    assert measure.rise_time(t, v, 1.2) == pytest.approx(120e-12, abs=0.5e-12)


def test_rise_time_fails_without_an_edge():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        measure.rise_time(t, np.zeros_like(t), 1.2)
    t, v = ramps(50e-12)
    with pytest.raises(ValueError):
        measure.rise_time(t, v, 1.2, after=t[-1])
    with pytest.raises(ValueError):
        measure.rise_time(t[:5], v[:4], 1.2)
