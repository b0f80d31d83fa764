"""Loop run measurements on known traces"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loopcheck  # noqa: E402
import measure  # noqa: E402

REF = 10e-9
N = 28


def ring(frequency, start=0.0, stop=130e-9):
    """Rising crossing times of an ideal ring at a fixed frequency."""
    return start + np.arange(0, (stop - start) * frequency) / frequency


def reference(first=10.3e-9, count=12):
    return first + REF * np.arange(count)


# start check

def start_trace(vctrl_at_close=0.8, period=REF):
    t = np.linspace(0, 40e-9, 401)
    vctrl = np.full_like(t, 0.8)
    vctrl[t >= 20e-9] = vctrl_at_close
    fdiv = 3e-9 + period * np.arange(4)
    return t, vctrl, fdiv


def test_start_within_limits():
    t, vctrl, fdiv = start_trace(0.8015, REF * 1.004)
    error, offset = loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF)
    assert error == pytest.approx(1.5e-3, abs=1e-6)
    assert offset == pytest.approx(0.004, rel=1e-6)


def test_start_vctrl_far_from_preset_fails():
    t, vctrl, fdiv = start_trace(0.8 - 0.49)
    with pytest.raises(ValueError, match="from its preset"):
        loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF)


def test_start_vctrl_just_over_fails_either_side():
    for value in (0.8021, 0.7979):
        t, vctrl, fdiv = start_trace(value)
        with pytest.raises(ValueError, match="from its preset"):
            loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF)


def test_start_long_period_fails():
    t, vctrl, fdiv = start_trace(0.8, REF * 1.18)
    with pytest.raises(ValueError, match="open-loop fdiv period"):
        loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF)


def test_start_short_period_fails():
    t, vctrl, fdiv = start_trace(0.8, REF * 0.994)
    with pytest.raises(ValueError, match="open-loop fdiv period"):
        loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF)


def test_start_without_edges_or_trace_fails():
    t, vctrl, fdiv = start_trace()
    with pytest.raises(ValueError, match="fdiv edges"):
        loopcheck.check_start(t, vctrl, fdiv[:1], 35e-9, 0.8, REF)
    with pytest.raises(ValueError, match="outside the trace"):
        loopcheck.check_start(t, vctrl, fdiv, 50e-9, 0.8, REF)
    with pytest.raises(ValueError, match="no finite"):
        loopcheck.check_start(t, vctrl * np.nan, fdiv, 35e-9, 0.8, REF)


def test_start_check_on_a_deck_whose_preset_is_missed(tmp_path):
    """A deck sets vctrl to 0.8 V by .ic, but a leak the deck adds pulls it
    away before loop close, as an operating point that ignores .ic would."""
    deck = tmp_path / "missed.sp"
    wave = tmp_path / "missed.txt"
    deck.write_text(f"""missed preset
c2 vctrl 0 2.5p
rleak vctrl pull 10k
vpull pull 0 0.31
vfdiv fdiv 0 pulse(0 1.2 3n 50p 50p 4.95n 10n)
.ic v(vctrl)=0.8
.tran 10p 40n
.control
run
wrdata {wave} v(vctrl) v(fdiv)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    t, v = measure.read_wrdata(str(wave), ["vctrl", "fdiv"])
    fdiv = measure.crossings(t, v["fdiv"], 0.6, "rise")
    assert v["vctrl"][0] == pytest.approx(0.8, abs=1e-3)
    with pytest.raises(ValueError, match="from its preset"):
        loopcheck.check_start(t, v["vctrl"], fdiv, 35e-9, 0.8, REF)


# ring cycles between reference edges

def test_count_error_locked_is_zero():
    count, difference = loopcheck.count_error(ring(N / REF), reference(), N)
    assert count == 0
    assert difference == pytest.approx(0.0, abs=1e-6)


def test_count_error_open_loop_two_tenths_percent_off_reads_one():
    count, difference = loopcheck.count_error(ring(N / REF * 1.002), reference(), N)
    assert difference == pytest.approx(0.56, abs=1e-3)
    assert count == 1
    count, difference = loopcheck.count_error(ring(N / REF * 0.998), reference(), N)
    assert difference == pytest.approx(-0.56, abs=1e-3)
    assert count == 1


def test_count_error_wrong_ratio_reads_ten_or_more():
    count, _ = loopcheck.count_error(ring(27 / REF), reference(), N)
    assert count == 10
    count, _ = loopcheck.count_error(ring(14 / REF), reference(), N)
    assert count == 140


def test_ring_cycles_fractional_ends():
    crossings = np.arange(10) * 1e-9
    assert loopcheck.ring_cycles(crossings, 0.25e-9, 3.75e-9) == pytest.approx(3.5)
    with pytest.raises(ValueError, match="outside"):
        loopcheck.ring_cycles(crossings, 0.25e-9, 12e-9)
    with pytest.raises(ValueError, match="rising"):
        loopcheck.ring_cycles(crossings[::-1], 0.25e-9, 3e-9)


def test_count_error_needs_eleven_reference_edges():
    with pytest.raises(ValueError, match="reference edges"):
        loopcheck.count_error(ring(N / REF), reference(count=10), N)


# share of the step removed

def decay(step, rate, drift=0.0, cycles=10):
    k = np.arange(cycles + 1)
    return step * np.exp(-rate * k) + drift * k


def test_correction_of_a_working_loop():
    errors = decay(100e-12, 0.2)
    assert loopcheck.correction_pct(errors, 0.0, REF) == pytest.approx(100 * (1 - np.exp(-2)), rel=1e-9)


def test_correction_is_the_same_for_either_sign_of_step():
    up = loopcheck.correction_pct(decay(100e-12, 0.2), 0.0, REF)
    down = loopcheck.correction_pct(decay(-100e-12, 0.2), 0.0, REF)
    assert up == pytest.approx(down)


def test_correction_of_an_open_loop_with_drift_is_zero():
    # a ring 0.2 % slow makes each fdiv period 20 ps long
    errors = 100e-12 + 20e-12 * np.arange(11)
    assert loopcheck.correction_pct(errors, 0.002, REF) == pytest.approx(0.0, abs=1e-9)
    # without the drift taken off, the same trace looks like a wrong-sign loop
    assert loopcheck.correction_pct(errors, 0.0, REF) == pytest.approx(-200.0)


def test_correction_nets_out_drift_of_a_working_loop():
    errors = decay(100e-12, 0.2, drift=5e-12)
    assert loopcheck.correction_pct(errors, 0.0005, REF) == pytest.approx(100 * (1 - np.exp(-2)), rel=1e-9)


def test_correction_of_a_wrong_sign_loop_is_negative():
    errors = decay(100e-12, -0.1)
    assert loopcheck.correction_pct(errors, 0.0, REF) < -100


def test_correction_garbled_input_fails():
    with pytest.raises(ValueError, match="phase errors"):
        loopcheck.correction_pct(decay(100e-12, 0.2)[:5], 0.0, REF)
    with pytest.raises(ValueError, match="no step"):
        loopcheck.correction_pct(np.zeros(11), 0.0, REF)
    with pytest.raises(ValueError, match="no finite"):
        loopcheck.correction_pct(np.full(11, np.nan), 0.0, REF)


def test_edge_errors_pairs_each_reference_edge():
    ref = reference(count=11)
    fdiv = ref + np.linspace(100e-12, 10e-12, 11)
    errors = loopcheck.edge_errors(ref, fdiv, 0, 11)
    assert errors[0] == pytest.approx(100e-12)
    assert errors[-1] == pytest.approx(10e-12)


# progress of a long run

def test_progress_pairs_edges_within_half_a_period():
    import loop
    assert "phase error +3100.0 ps" in loop.progress_line("progress: cycle 10 phase error -6900 ps vctrl 0.8 V")
    assert "phase error -40.0 ps" in loop.progress_line("progress: cycle 20 phase error -40 ps vctrl 0.81 V")
    assert "vctrl 0.8100 V" in loop.progress_line("progress: cycle 20 phase error -40 ps vctrl 0.81 V")


def test_progress_garbled_line_fails():
    import loop
    with pytest.raises(RuntimeError, match="not understood"):
        loop.progress_line("progress: cycle ten phase error")


def test_preroll_echo_missing_fails():
    import loop
    assert loop.preroll_period("x\npreroll: period offset in fs 1100.37\n") == pytest.approx(10.00110037e-9, abs=1e-18)
    assert loop.preroll_period("preroll: period offset in fs -80.3687\n") == pytest.approx(9.9999196313e-9, abs=1e-18)
    assert loop.preroll_end("preroll: close 3.27486E-08\npreroll: end 1.37878E-07\n") == pytest.approx(137.878e-9)
    for garbled in ("no such line", "preroll: period 1.00011E-08", "preroll: period offset in fs nan fs"):
        with pytest.raises(RuntimeError, match="did not print"):
            loop.preroll_period(garbled)
    with pytest.raises(RuntimeError, match="did not print"):
        loop.preroll_end("preroll: close 3.27486E-08")


def preroll_deck(tmp_path, ring_offset_fs):
    """A deck with an ideal differential ring at xtop.o2p and xtop.o2n whose
    N periods are ring_offset_fs longer than the reference, a 10 ns fdiv,
    and the ten cycles' own pre-roll, close and end."""
    import loop
    bench = loop.Loop("tt", 2800, str(tmp_path), "header.spice", "cells.spice", 1.2, 1.2)
    ring_hz = N / (REF + ring_offset_fs * 1e-15)
    limit = loopcheck.drift_tolerance(loop.TEN_STEP, loop.TEN_CYCLES, REF) * REF
    span = loop.TEN_CYCLES * REF + loop.TEN_TAIL
    stop = loop.TEN_PAUSE + 3.5e-9 + REF + span
    control = bench.close(loop.TEN_PAUSE, loop.TEN_STEP, limit, span=span)
    wave = tmp_path / "preroll.txt"
    deck = tmp_path / "preroll.sp"
    deck.write_text(f"""pre-roll of an ideal ring
.subckt stand
vp o2p 0 sin(0 0.2 {ring_hz:.9e})
vn o2n 0 sin(0 -0.2 {ring_hz:.9e})
.ends
xtop stand
vfdiv fdiv 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)
vref ref 0 pulse(0 1.2 1 50p 50p 4.95n 10n)
ven en 0 pulse(0 1.2 1 100p 100p 1 2)
rfdiv fdiv 0 1k
rref ref 0 1k
ren en 0 1k
.tran {bench.step:.4e} {stop:.6e} 0 {bench.step:.4e}
.control
{control}
wrdata {wave} v(ref) v(fdiv)
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout, wave, span


def test_preroll_times_the_ring_to_a_femtosecond_and_ends_after_the_tenth_edge(tmp_path):
    import loop
    log, wave, span = preroll_deck(tmp_path, 600.0)
    period = loop.preroll_period(log)
    print(f"pre-roll period {period * 1e9:.7f} ns for a ring 600 fs long over {N} periods")
    # meas keeps seven digits, 10 fs at 30 ns
    assert period == pytest.approx(REF + 600e-15, abs=20e-15)
    t, v = measure.read_wrdata(str(wave), ["ref", "fdiv"])
    ref = measure.crossings(t, v["ref"], 0.6, "rise")
    fdiv = measure.crossings(t, v["fdiv"], 0.6, "rise")
    end = loop.preroll_end(log)
    assert t[-1] == pytest.approx(end, abs=20e-12)
    assert end == pytest.approx(loop.preroll_close(log) + 3e-9 - loop.TEN_STEP + span, abs=1e-12)
    assert ref.size == loop.TEN_CYCLES + 1
    assert t[-1] - ref[-1] > REF / 2
    # the reference crosses half its swing 25 ps into its 50 ps ramp
    errors = loopcheck.edge_errors(ref, fdiv, 0, loop.TEN_CYCLES + 1)
    assert errors == pytest.approx(np.full(loop.TEN_CYCLES + 1, loop.TEN_STEP - 25e-12), abs=2e-12)


def test_preroll_stops_a_ring_over_the_limit_either_way(tmp_path):
    import loop
    for offset in (1100.0, -1100.0):
        log, wave, _ = preroll_deck(tmp_path, offset)
        assert "run stopped" in log
        assert loop.preroll_period(log) == pytest.approx(REF + offset * 1e-15, abs=20e-15)
        assert "preroll: end" not in log


# pre-roll correction

def test_preroll_correction_raises_vctrl_for_a_slow_ring():
    # 0.1 % long fdiv period at 2.8 GHz and 800 MHz/V: the ring is 2.797 GHz
    dv = loopcheck.preroll_correction(10.01e-9, REF, 2.8e9, 800e6)
    assert dv == pytest.approx(2.8e9 * (1 - 1 / 1.001) / 800e6, rel=1e-9)
    assert dv == pytest.approx(3.4965e-3, rel=1e-4)
    assert loopcheck.preroll_correction(9.99e-9, REF, 2.8e9, 800e6) < 0
    assert loopcheck.preroll_correction(REF, REF, 2.8e9, 800e6) == 0


def test_preroll_correction_rejects_garbled_input():
    with pytest.raises(ValueError, match="positive"):
        loopcheck.preroll_correction(10e-9, REF, 2.8e9, -800e6)
    with pytest.raises(ValueError, match="positive"):
        loopcheck.preroll_correction(float("nan"), REF, 2.8e9, 800e6)


# the model's start from a run's measured frequency

def test_start_offset_is_the_ring_against_the_curve():
    import loop
    curve = (0.8, 2.8e9, 800e6, 0.0)
    assert loop.start_offset_hz(2.8e9, 0.0, curve, 0.8) == pytest.approx(0.0, abs=1e-3)
    # a 0.1 % long fdiv period is a ring 2.797 MHz slow
    assert loop.start_offset_hz(2.8e9, 0.001, curve, 0.8) == pytest.approx(2.8e9 / 1.001 - 2.8e9, rel=1e-9)
    # a corrected vctrl on target: the curve's own 4 MHz is taken off, not added
    assert loop.start_offset_hz(2.8e9, 0.0, curve, 0.805) == pytest.approx(-4e6, rel=1e-9)


# charge a cycle with the loop held open

def open_trace(charge=5e-15, error=-0.2e-12, c_total=85e-12, cycles=16):
    """vctrl sampled every 10 ps with a known charge a cycle, a decaying
    redistribution step after each pulse, and a ripple that returns before
    each reference edge."""
    ref = 34e-9 + REF * np.arange(cycles)
    t = np.arange(0, ref[-1] + 5e-9, 10e-12)
    step = charge / c_total
    vctrl = 0.68 + step * (t - ref[0]) / REF
    vctrl += 1e-3 * np.exp(-np.clip(t - ref[0], 0, None) / 12e-9) * (t > ref[0])
    return t, vctrl, ref, np.full(cycles, error)


def test_open_charge_known_answer():
    t, vctrl, ref, errors = open_trace()
    zero, held, error = loopcheck.open_charge(t, vctrl, ref, errors, 85e-12, 190e-6, skip=6)
    assert held == pytest.approx(5e-15, rel=0.03)
    assert error == pytest.approx(-0.2e-12)
    # a late fdiv draws UP charge, so the charge at zero error is the held one less icp times the error
    assert zero == pytest.approx(5e-15 + 190e-6 * 0.2e-12, rel=0.03)


def test_open_charge_sign_and_error_sign():
    t, vctrl, ref, errors = open_trace(charge=-3e-15, error=20e-12)
    zero, held, error = loopcheck.open_charge(t, vctrl, ref, errors, 85e-12, 190e-6, skip=6)
    assert held == pytest.approx(-3e-15, rel=0.03)
    assert zero == pytest.approx(-3e-15 - 190e-6 * 20e-12, rel=0.03)
    assert zero < held


def test_open_charge_twice_the_capacitance_gives_twice_the_charge():
    t, vctrl, ref, errors = open_trace()
    _, held, _ = loopcheck.open_charge(t, vctrl, ref, errors, 170e-12, 190e-6, skip=6)
    assert held == pytest.approx(10e-15, rel=0.03)


def test_open_charge_fails_when_the_loop_moved():
    t, vctrl, ref, errors = open_trace()
    errors = errors + np.linspace(0, 10e-12, errors.size)
    with pytest.raises(ValueError):
        loopcheck.open_charge(t, vctrl, ref, errors, 85e-12, 190e-6, skip=6)


def test_open_charge_fails_on_a_bent_trace():
    t, vctrl, ref, errors = open_trace()
    vctrl = vctrl + 2e-3 * ((t - ref[0]) / (ref[-1] - ref[0])) ** 2
    with pytest.raises(ValueError):
        loopcheck.open_charge(t, vctrl, ref, errors, 85e-12, 190e-6, skip=6)


def test_open_charge_fails_on_missing_or_garbled_input():
    t, vctrl, ref, errors = open_trace()
    with pytest.raises(ValueError):
        loopcheck.open_charge(t, vctrl, ref[:8], errors[:8], 85e-12, 190e-6, skip=6)
    garbled = vctrl.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        loopcheck.open_charge(t, garbled, ref, errors, 85e-12, 190e-6, skip=6)
    with pytest.raises(ValueError):
        loopcheck.open_charge(t, vctrl[:-1], ref, errors, 85e-12, 190e-6, skip=6)
    with pytest.raises(ValueError):
        loopcheck.open_charge(t, vctrl, ref, errors, 0.0, 190e-6, skip=6)


# the stand-in's fdiv edge

def test_edge_gain_known_answer():
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import loop
    # ln 4 / (2 pi fref k): a gain of 40 rises from 20 to 80 % in 55.2 ps at 100 MHz
    assert loop.edge_gain(55.16e-12) == pytest.approx(40.0, rel=1e-3)
    assert loop.edge_gain(27.58e-12) == pytest.approx(80.0, rel=1e-3)
    with pytest.raises(ValueError):
        loop.edge_gain(0.0)


# the ring's own drift over the ten cycles

def test_drift_tolerance_is_a_tenth_of_the_step_over_the_cycles():
    # 100 ps step, ten cycles of 10 ns: 1 ps a period
    assert loopcheck.drift_tolerance(100e-12, 10, REF) == pytest.approx(1e-4, rel=1e-9)
    assert loopcheck.drift_tolerance(-100e-12, 10, REF) == pytest.approx(1e-4, rel=1e-9)
    assert loopcheck.drift_tolerance(100e-12, 20, REF) == pytest.approx(0.5e-4, rel=1e-9)


def test_open_drift_of_a_trace_with_a_known_drift():
    # a slow ring, 0.8 ps a fdiv period late at N = 28, drifts 8 ps over ten cycles, inside a tenth of 100 ps
    crossings = ring(N / (REF + 0.8e-12), 0.0, 40e-9)
    drift = loopcheck.open_drift(crossings, 35e-9, REF, 10, N)
    assert drift == pytest.approx(8e-12, abs=0.05e-12)
    tolerance = loopcheck.drift_tolerance(100e-12, 10, REF)
    t, vctrl, fdiv = start_trace()
    period = loopcheck.open_period(crossings, 35e-9, N)
    loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF, period_tolerance=tolerance, period=period)

    # a fast ring 1.9 mV off at 1 GHz/V and 2.8 GHz drifts some -68 ps, which the check refuses
    period = REF / (1 + 1.9e-3 * 1e9 / 2.8e9)
    crossings = ring(N / period, 0.0, 40e-9)
    assert loopcheck.open_drift(crossings, 35e-9, REF, 10, N) == pytest.approx(-67.8e-12, abs=0.5e-12)
    with pytest.raises(ValueError, match="fdiv period"):
        loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF, period_tolerance=tolerance,
                              period=loopcheck.open_period(crossings, 35e-9, N))

    # and the pre-roll's correction of that ring lowers vctrl by the 1.9 mV
    assert loopcheck.preroll_correction(period, REF, 2.8e9, 1e9) == pytest.approx(-1.9e-3, rel=1e-3)


def test_open_period_reads_the_ring_not_the_dividers():
    # The ring runs 0.07 % slow while the dividers' delay shrinks by 7 ps a period, so fdiv's
    # own period reads the reference's and only the ring's cycles show the drift.
    slow = REF * 1.0007
    crossings = ring(N / slow, 0.0, 40e-9)
    fdiv = 3e-9 + np.arange(4) * slow - 7e-12 * np.arange(4)
    assert fdiv[-1] - fdiv[-2] == pytest.approx(REF, abs=1e-15)
    assert loopcheck.open_period(crossings, 35e-9, N) == pytest.approx(slow, rel=1e-9)
    assert loopcheck.open_drift(crossings, 35e-9, REF, 10, N) == pytest.approx(70e-12, abs=0.05e-12)
    t, vctrl, _ = start_trace()
    tolerance = loopcheck.drift_tolerance(100e-12, 10, REF)
    loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF, period_tolerance=tolerance)
    with pytest.raises(ValueError, match="fdiv period"):
        loopcheck.check_start(t, vctrl, fdiv, 35e-9, 0.8, REF, period_tolerance=tolerance,
                              period=loopcheck.open_period(crossings, 35e-9, N))


def test_open_period_takes_the_last_cycles_before_close():
    # a ring that settles: 0.5 % slow for 20 ns, then on the reference, so the last N cycles count
    first = ring(N / (REF * 1.005), 0.0, 20e-9)
    second = first[-1] + np.arange(1, 60) * REF / N
    crossings = np.concatenate([first, second])
    assert loopcheck.open_period(crossings, second[40], N) == pytest.approx(REF, rel=1e-9)
    # six cycles after the settle and 22 before it
    assert loopcheck.open_period(crossings, second[5], N) == pytest.approx(REF * (1 + 0.005 * 22 / N), rel=1e-9)


def test_open_drift_fails_on_missing_or_garbled_crossings():
    crossings = ring(N / REF, 0.0, 40e-9)
    with pytest.raises(ValueError):
        loopcheck.open_drift(crossings[:N], 35e-9, REF, 10, N)
    with pytest.raises(ValueError):
        loopcheck.open_drift(np.where(np.arange(crossings.size) == 5, np.nan, crossings), 35e-9, REF, 10, N)
    with pytest.raises(ValueError):
        loopcheck.open_drift(crossings[::-1], 35e-9, REF, 10, N)
    with pytest.raises(ValueError):
        loopcheck.open_drift([], 35e-9, REF, 10, N)
    with pytest.raises(ValueError):
        loopcheck.open_period(crossings, 35e-9, 0)
    with pytest.raises(ValueError):
        loopcheck.check_start(*start_trace()[:2], start_trace()[2], 35e-9, 0.8, REF, period=-1.0)
    with pytest.raises(ValueError):
        loopcheck.drift_tolerance(0.0, 10, REF)
