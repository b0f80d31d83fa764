"""Reference spur measurements on known signals"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
import spur  # noqa: E402

FREF = 1e8
PERIOD = 1 / FREF


def uneven_time(cycles=3, seed=7):
    """Time points from 0 to whole cycles of the reference at random steps of 5 to 150 ps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 150e-12, size=int(cycles * PERIOD / 5e-12))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < cycles * PERIOD]
    return np.append(t, cycles * PERIOD)


# fref component

def test_sine_amplitude_on_uneven_steps():
    t = uneven_time()
    v = 0.8 + 1e-3 * np.cos(2 * math.pi * FREF * t + 0.7)
    found = spur.fourier_component(t, v, FREF, PERIOD, 2 * PERIOD)
    print(f"sine: {abs(found) * 1e6:.3f} uV at {math.degrees(np.angle(found)):.2f} degrees")
    assert abs(found) == pytest.approx(1e-3, rel=2e-3)
    assert np.angle(found) == pytest.approx(0.7, abs=5e-3)


def test_dc_level_gives_nothing():
    t = uneven_time()
    found = spur.fourier_component(t, np.full_like(t, 0.85), FREF, 0.0, 2 * PERIOD)
    assert abs(found) < 1e-15


def test_sawtooth_against_its_fourier_series():
    # a sawtooth of peak-to-peak a has a fundamental of a / pi
    t = np.linspace(0, 3 * PERIOD, 30001)
    swing = 7e-3
    v = 0.8 + swing * ((t / PERIOD) % 1.0 - 0.5)
    found = spur.fourier_component(t, v, FREF, PERIOD / 2, 2.5 * PERIOD)
    print(f"sawtooth: {abs(found) * 1e3:.4f} mV against {swing / math.pi * 1e3:.4f} mV")
    assert abs(found) == pytest.approx(swing / math.pi, rel=1e-3)


def test_pulse_train_against_its_fourier_series():
    # rectangular pulses of height h and width w: fundamental 2h sin(pi w f) / pi
    t = np.linspace(0, 2 * PERIOD, 200001)
    height, width = 2e-3, 0.5e-9
    phase = (t - 2e-9) % PERIOD
    v = np.where(phase < width, height, 0.0)
    found = spur.fourier_component(t, v, FREF, 0.0, 2 * PERIOD)
    expected = 2 * height * math.sin(math.pi * width * FREF) / math.pi
    print(f"pulse train: {abs(found) * 1e6:.3f} uV against {expected * 1e6:.3f} uV")
    assert abs(found) == pytest.approx(expected, rel=2e-3)


def test_doublet_is_far_below_its_single_pulse():
    t = np.linspace(0, 2 * PERIOD, 40001)
    phase = t % PERIOD
    single = np.where((phase > 2e-9) & (phase < 2.2e-9), 5e-3, 0.0)
    doublet = single - np.where((phase > 2.2e-9) & (phase < 2.4e-9), 5e-3, 0.0)
    one = abs(spur.fourier_component(t, single, FREF, 0.0, 2 * PERIOD))
    two = abs(spur.fourier_component(t, doublet, FREF, 0.0, 2 * PERIOD))
    # the doublet is the pulse less itself 200 ps later, so 2 sin(pi f 200 ps) of it
    expected = one * 2 * math.sin(math.pi * FREF * 0.2e-9)
    print(f"pulse {one * 1e6:.2f} uV, doublet {two * 1e6:.3f} uV against {expected * 1e6:.3f} uV")
    assert two == pytest.approx(expected, rel=1e-2)


def test_drift_is_removed():
    t = uneven_time()
    ripple = 1e-3 * np.sin(2 * math.pi * FREF * t)
    drifting = 0.8 + ripple + 2e-4 * t / PERIOD
    found = spur.fourier_component(t, drifting, FREF, PERIOD, 2 * PERIOD)
    assert abs(found) == pytest.approx(1e-3, rel=2e-3)


def test_second_harmonic_is_not_read_as_fref():
    t = uneven_time()
    v = 1e-3 * np.cos(2 * math.pi * 2 * FREF * t)
    assert abs(spur.fourier_component(t, v, FREF, 0.0, 2 * PERIOD)) < 1e-5


@pytest.mark.parametrize("start, stop", [(0.0, 1.5 * PERIOD), (-1e-9, PERIOD), (PERIOD, 4 * PERIOD), (PERIOD, PERIOD)])
def test_bad_windows_fail(start, stop):
    t = uneven_time()
    with pytest.raises(ValueError):
        spur.fourier_component(t, np.zeros_like(t), FREF, start, stop)


@pytest.mark.parametrize("case", ["nan", "reversed", "short", "mismatch"])
def test_garbled_trace_fails(case):
    t = uneven_time()
    v = 1e-3 * np.sin(2 * math.pi * FREF * t)
    if case == "nan":
        v[100] = np.nan
    elif case == "reversed":
        t = t[::-1]
    elif case == "short":
        t, v = t[:1], v[:1]
    else:
        v = v[:-3]
    with pytest.raises(ValueError):
        spur.fourier_component(t, v, FREF, 0.0, PERIOD)


# charge in a window

def test_window_charge_of_a_pulse_train():
    t = np.linspace(0, 3 * PERIOD, 30001)
    current = np.where((t % PERIOD > 2e-9) & (t % PERIOD < 2.1e-9), 190e-6, 0.0) - 1.8e-6
    charge = spur.window_charge(t, current, 0.5e-9, 0.5e-9 + PERIOD)
    expected = 190e-6 * 0.1e-9 - 1.8e-6 * PERIOD
    print(f"pulse train: {charge * 1e15:+.3f} fC against {expected * 1e15:+.3f} fC")
    assert charge == pytest.approx(expected, abs=0.02 * 190e-6 * 0.1e-9)


def test_window_charge_sign_follows_the_current():
    t = np.linspace(0, PERIOD, 101)
    assert spur.window_charge(t, np.full_like(t, -1e-6), 0.0, PERIOD) == pytest.approx(-1e-14)
    assert spur.window_charge(t, np.full_like(t, 1e-6), 0.0, PERIOD) == pytest.approx(1e-14)


def test_window_charge_outside_the_trace_fails():
    t = np.linspace(0, PERIOD, 101)
    with pytest.raises(ValueError):
        spur.window_charge(t, np.zeros_like(t), 0.5 * PERIOD, 1.5 * PERIOD)


# zero-charge search, run by ngspice on a stand-in pump

STAND_IN = """stand-in pump in lock
vref ref 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)
vfb fb 0 pulse(0 1.2 2n 50p 50p 4.95n 10n)
vgate gate 0 pulse(0 1 1n 1p 1p 2n 10n)
* UP charge while the reference leads, DN charge while fdiv leads, and a steady leak
bpump 0 pout i = v(gate) * (max(v(ref) - v(fb), 0) * {up} - max(v(fb) - v(ref), 0) * {dn}) / 1.2 + {leak}
vpump pout vctrl 0
cvctrl vctrl 0 2.5p
rzero vctrl vz 3k
cvz vz 0 75p
vforcec vctrl forcec 0
rforcec forcec 0 1e12
vforcez vz forcez 0
rforcez forcez 0 1e12
.ic v(vctrl)=0.8 v(vz)=0.8
.options method=trap reltol=1e-4
.tran 10p {stop} 0 20p
{control}
.end
"""


def stand_in_lock(tmp_path, name, up, dn, leak):
    """Run the lock run's search on a pump whose charge a cycle is leak x T + up x offset
    (offset > 0) or dn x offset (offset < 0)."""
    run_dir = tmp_path / name
    run_dir.mkdir()
    wave = str(run_dir / "lock.txt")
    stop = spur.FIRST_EDGE - spur.CYCLE_LEAD + spur.MAX_CYCLES * PERIOD + 0.1e-9
    deck = STAND_IN.format(up=up, dn=dn, leak=leak, stop=f"{stop:.6e}",
                           control=spur.lock_control(1.2, 240e-6, wave))
    (run_dir / "deck.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(ROOT, "benches", "spiceinit"))
    print(f"{name}: running ngspice in {run_dir}", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "run.log").write_text(result.stdout)
    assert result.returncode == 0, result.stdout[-2000:]
    trail = spur.lock_trail(result.stdout)
    for cycle, offset, charge in trail:
        print(f"{name}: cycle {cycle} at {offset * 1e12:+.2f} ps, {charge * 1e15:+.3f} fC", flush=True)
    t, vectors = measure.read_wrdata(wave, spur.LOCK_NAMES)
    return trail, spur.locked_cycles(t, vectors, trail, 1.2)


@pytest.mark.parametrize("leak, expected", [(0.27e-6, -6.75e-12), (-0.5e-6, 25e-12)])
def test_search_finds_the_zero_on_either_side(tmp_path, leak, expected):
    # 200 uA of UP, 400 uA of DN, so the line bends at zero offset
    name = "lead" if expected < 0 else "lag"
    trail, locked = stand_in_lock(tmp_path, name, 200e-6, 400e-6, leak)
    slope = 400e-6 if expected < 0 else 200e-6
    print(f"{name}: held {locked['offset'] * 1e12:+.3f} ps against {expected * 1e12:+.3f} ps, "
          f"ripple {locked['ripple'] * 1e6:.2f} uV")
    assert locked["offset"] == pytest.approx(expected, abs=spur.CHARGE_WINDOW / slope + 0.05e-12)
    assert len(trail) < spur.MAX_CYCLES


def test_search_with_swapped_pump_fails(tmp_path):
    # UP and DN swapped: every step makes the charge worse
    with pytest.raises(ValueError):
        stand_in_lock(tmp_path, "swapped", -200e-6, -200e-6, 0.27e-6)


@pytest.mark.parametrize("text", ["", "lock: cycle 0 offset 0 charge\n",
                                  "lock: cycle 0 offset 0 charge 1e-15\nlock: cycle 2 offset 0 charge 1e-15\n",
                                  "lock: cycle 0 offset nan charge 1e-15\n", "lock: cycle 0 offset 0 charge 1fC\n"])
def test_garbled_trail_fails(text):
    with pytest.raises(ValueError):
        spur.lock_trail("Circuit: stand-in\n" + text)


def test_trail_reads_each_cycle():
    trail = spur.lock_trail("note\nlock: cycle 0 offset 0 charge 2.5e-15\nlock: cycle 1 offset -1.2e-11 charge -3e-16\n")
    assert trail == [(0, 0.0, 2.5e-15), (1, -1.2e-11, -3e-16)]


# narrowband FM

def test_spur_against_a_synthetic_fm_sideband():
    # a carrier at 2.8 GHz frequency-modulated by a 100 MHz ripple, with carrier and sidebands on FFT bins
    kvco, ripple, carrier = 0.9e9, 2e-3, 2.8e9
    rate, count = 51.2e9, 2 ** 14
    t = np.arange(count) / rate
    phase = 2 * math.pi * carrier * t + kvco * ripple / FREF * np.sin(2 * math.pi * FREF * t)
    spectrum = np.abs(np.fft.rfft(np.cos(phase)))
    resolution = rate / count

    def line(frequency):
        return spectrum[int(round(frequency / resolution))]

    measured = 20 * math.log10(0.5 * (line(carrier + FREF) + line(carrier - FREF)) / line(carrier))
    found = spur.spur_dbc(kvco, ripple)
    print(f"FM: formula {found:.3f} dBc, spectrum {measured:.3f} dBc")
    assert found == pytest.approx(measured, abs=0.05)
    assert found == pytest.approx(20 * math.log10(0.9e9 * 2e-3 / 2e8))


def test_spur_doubles_with_the_ripple():
    assert spur.spur_dbc(1e9, 2e-3) - spur.spur_dbc(1e9, 1e-3) == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("kvco, ripple", [(0.0, 1e-3), (1e9, 0.0), (-1e9, 1e-3), (1e9, float("nan"))])
def test_spur_bad_inputs_fail(kvco, ripple):
    with pytest.raises(ValueError):
        spur.spur_dbc(kvco, ripple)


# ring frequency from a short run

def test_ring_frequency_of_three_edges():
    frequency = 2.8e9
    t = np.linspace(0, 1.2e-9, 1201)
    v = 0.25 * np.sin(2 * math.pi * frequency * t)
    found, swing = spur.ring_frequency(t, v, 0.2e-9)
    assert found == pytest.approx(frequency, rel=2e-3)
    assert swing == pytest.approx(0.5, rel=1e-2)


def test_ring_frequency_dead_or_short_fails():
    t = np.linspace(0, 1.2e-9, 1201)
    with pytest.raises(ValueError, match="swing"):
        spur.ring_frequency(t, 0.05 * np.sin(2 * math.pi * 2.8e9 * t), 0.2e-9)
    with pytest.raises(ValueError, match="edges"):
        spur.ring_frequency(t, 0.25 * np.sin(2 * math.pi * 1e9 * t), 0.2e-9)
    with pytest.raises(ValueError):
        spur.ring_frequency(t, 0.25 * np.sin(2 * math.pi * 2.8e9 * t), 2e-9)


def test_window_may_end_on_the_last_sample_despite_rounding():
    t = np.linspace(0, 6e-8, 601)
    v = 1e-3 * np.sin(2 * math.pi * FREF * t)
    stop = 6 * 1e-8
    assert stop > t[-1]
    assert abs(spur.fourier_component(t, v, FREF, stop - PERIOD, stop)) == pytest.approx(1e-3, rel=1e-3)
