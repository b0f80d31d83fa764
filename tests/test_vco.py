"""Oscillator bench measurements"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import vco  # noqa: E402

FREQUENCY = 2.8e9


def sine(frequency=FREQUENCY, amplitude=0.25, cycles=12, steps=50, phase=0.3):
    t = np.arange(cycles * steps + 1) / (frequency * steps)
    return t, amplitude * np.sin(2 * math.pi * frequency * t + phase)


def test_sine_frequency():
    t, v = sine()
    frequency, swing = vco.oscillation(t, v, start=2 / FREQUENCY)
    print(f"sine: {frequency / 1e9:.6f} GHz, swing {swing:.3f} V")
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)
    assert swing == pytest.approx(0.5, rel=1e-2)


def test_narrow_pulses_count_once_a_cycle():
    # a 25% duty cycle would read as twice the rate if falling edges counted too
    t, v = sine(amplitude=1.0)
    pulses = np.where(np.sin(2 * math.pi * FREQUENCY * t) > math.sin(math.pi / 4), 0.2, -0.2)
    frequency, _ = vco.oscillation(t, pulses, start=1 / FREQUENCY)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)


def test_flat_signal_fails():
    t, _ = sine()
    with pytest.raises(ValueError, match="swing"):
        vco.oscillation(t, np.full_like(t, 1.6), start=1e-9)


def test_small_signal_fails():
    t, v = sine(amplitude=0.05)
    with pytest.raises(ValueError, match="swing"):
        vco.oscillation(t, v, start=1e-9)


def test_missing_signal_fails():
    t, v = sine()
    with pytest.raises(ValueError):
        vco.oscillation(None, v, start=1e-9)
    with pytest.raises(ValueError):
        vco.oscillation(t, v[:-5], start=1e-9)
    with pytest.raises(ValueError):
        vco.oscillation(t, v, start=t[-1] + 1e-9)


def test_drifting_frequency_fails():
    t, _ = sine(cycles=12)
    chirp = 0.25 * np.sin(2 * math.pi * FREQUENCY * t * (1 + 0.05 * t / t[-1]))
    with pytest.raises(ValueError, match="drifts"):
        vco.oscillation(t, chirp, start=1 / FREQUENCY)


def test_cycles_time_exactly_so_many_periods_from_start():
    # 2.8 GHz for the first 28 periods after start, 2.7 GHz after them
    start = 3 / FREQUENCY
    switch = start + 29.5 / FREQUENCY
    t = np.arange(0, 60e-9, 1 / (50 * FREQUENCY))
    phase = np.where(t < switch, FREQUENCY * t, FREQUENCY * switch + 2.7e9 * (t - switch))
    v = 0.25 * np.sin(2 * math.pi * phase + 0.3)
    frequency, _ = vco.oscillation(t, v, start=start, cycles=28, max_drift=0.05)
    print(f"28 periods from start: {frequency / 1e9:.6f} GHz")
    assert frequency == pytest.approx(FREQUENCY, rel=1e-5)
    everything, _ = vco.oscillation(t, v, start=start, max_drift=0.05)
    assert everything < 2.76e9


def test_cycles_need_their_edges_and_a_whole_count():
    t, v = sine(cycles=20)
    with pytest.raises(ValueError, match="29 needed"):
        vco.oscillation(t, v, start=1 / FREQUENCY, cycles=28)
    for cycles in (0, 2, 4.5, "28"):
        with pytest.raises(ValueError, match="whole number"):
            vco.oscillation(t, v, start=1 / FREQUENCY, cycles=cycles)


def test_gains_of_a_known_curve():
    vctrl = np.array(vco.GAIN_POINTS)
    frequency = 2.0e9 + 700e6 * vctrl + 50e6 * vctrl ** 2
    expected = 700e6 + 100e6 * vctrl
    assert vco.gains(vctrl, frequency) == pytest.approx(expected, rel=1e-9)
    assert vco.gains(vctrl, -frequency) == pytest.approx(-expected, rel=1e-9)


def test_gains_reject_bad_points():
    with pytest.raises(ValueError):
        vco.gains([1.3, 0.8, 0.3], [3e9, 2.8e9, 2.5e9])
    with pytest.raises(ValueError):
        vco.gains([0.3, 0.8], [2.5e9, 2.8e9])


def test_spread_takes_the_largest_departure_either_order():
    values = [700.0, 800.0, 800.0, 820.0]
    mean = np.mean(values)
    expected = 100 * (mean - 700.0) / mean
    assert vco.spread_pct(values) == pytest.approx(expected)
    assert vco.spread_pct(values[::-1]) == pytest.approx(expected)
    assert vco.spread_pct([800.0, 880.0, 800.0]) == pytest.approx(100 * (880 - 826.6666667) / 826.6666667)


def test_spread_rejects_bad_values():
    with pytest.raises(ValueError):
        vco.spread_pct([800.0])
    with pytest.raises(ValueError):
        vco.spread_pct([800.0, float("nan")])


def test_oscillator_top_keeps_the_real_bias_and_loads(tmp_path):
    path = vco.oscillator_top(str(tmp_path / "top.sp"))
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("*")]
    names = {words[0].lower() for words in lines}
    print(f"top: {sorted(names)}")
    assert set(vco.KEPT) | {"xload2"} <= names
    assert not any(words[0][0].lower() in "vi" for words in lines)
    bias = next(words for words in lines if words[0] == "xbias")
    assert bias[-1] == "bias" and "vswing" in bias


def test_cut_top_fails_on_a_missing_block(tmp_path):
    with pytest.raises(RuntimeError, match="holds"):
        vco.cut_top(str(tmp_path / "top.sp"), "cut", ("xbias", "xnone"), "vdda vss")


LOG = """Circuit: vco band 4

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdda                                       1.8
xosc.vswing                            1.44997
xosc.d1p                                   1.6
xosc.vtune                            0.626033
vdda#branch                        -0.00854552

Reference value :  0.00000e+00
"""


def test_starting_point_lists_block_nodes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    text = vco.starting_point(str(log))
    print(text)
    assert text == ".nodeset v(xosc.vswing)=1.44997 v(xosc.vtune)=0.626033"


def test_starting_point_fails_without_a_solution(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: vco band 4\nError: no convergence\n")
    with pytest.raises(RuntimeError, match="no initial"):
        vco.starting_point(str(log))
    log.write_text(LOG.replace("xosc.", "top."))
    with pytest.raises(RuntimeError, match="lists no"):
        vco.starting_point(str(log))


def test_nodeset_kept_when_the_second_run_needs_no_stepping(tmp_path):
    bench = vco.Bench.__new__(vco.Bench)
    bench.nodeset, bench.nodeset_decided = "", False
    first = tmp_path / "first.log"
    first.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + LOG)
    bench.keep_nodeset(str(first))
    assert bench.nodeset == ".nodeset v(xosc.vswing)=1.44997 v(xosc.vtune)=0.626033"
    direct = tmp_path / "direct.log"
    direct.write_text(LOG.replace("1.44997", "1.5"))
    bench.keep_nodeset(str(direct))
    assert "1.44997" in bench.nodeset and bench.nodeset_decided
    # decided once: a later run that stepped does not drop it
    bench.keep_nodeset(str(first))
    assert "1.44997" in bench.nodeset


def test_nodeset_dropped_when_the_second_run_steps(tmp_path):
    bench = vco.Bench.__new__(vco.Bench)
    bench.nodeset, bench.nodeset_decided = "", False
    direct = tmp_path / "direct.log"
    direct.write_text(LOG)
    bench.keep_nodeset(str(direct))
    stepped = tmp_path / "stepped.log"
    stepped.write_text("Note: Starting source stepping\n" + LOG)
    bench.keep_nodeset(str(stepped))
    assert bench.nodeset == "" and bench.nodeset_decided
    bench.keep_nodeset(str(direct))
    assert bench.nodeset == ""


def test_stepped_reads_gmin_and_source_notes_and_fails_on_a_missing_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(LOG)
    assert not vco.stepped(str(log))
    log.write_text("Note: Starting true gmin stepping\n" + LOG)
    assert vco.stepped(str(log))
    with pytest.raises(OSError):
        vco.stepped(str(tmp_path / "none.log"))


# temperature drift

COLD, HOT = -40.0, 110.0


def drift_ends(cold_needed, hot_needed):
    """Two ends whose searches keep band 4 cold and band 2 hot at N = 28,
    with each kept band's points at the other end."""
    cold_vmid = {band: 3.61e9 - 0.2e9 * band for band in range(16)}
    hot_vmid = {band: 3.21e9 - 0.2e9 * band for band in range(16)}
    return {COLD: (cold_vmid, {2: cold_needed}), HOT: (hot_vmid, {4: hot_needed})}


def test_search_band_keeps_the_nearer_bracketing_band():
    vmid = {band: 3.61e9 - 0.2e9 * band for band in range(16)}
    band, read = vco.search_band(vmid, 28)
    print(f"search: reads {read}, keeps {band}")
    assert (band, read) == (4, [8, 4, 6, 5])
    assert vco.search_band(vmid, 20)[0] == 8


def test_needed_vctrl_between_and_beyond_the_points():
    curve = {0.3: 2.4e9, 0.8: 2.6e9, 1.3: 2.85e9}
    assert vco.needed_vctrl(curve, 2.5e9) == pytest.approx(0.55)
    assert vco.needed_vctrl(curve, 2.8e9) == pytest.approx(1.2)
    assert vco.needed_vctrl(curve, 2.95e9) == pytest.approx(1.5)
    assert vco.needed_vctrl(curve, 2.3e9) == pytest.approx(0.05)


def test_needed_vctrl_rejects_one_point_and_a_falling_curve():
    with pytest.raises(ValueError):
        vco.needed_vctrl({0.8: 2.8e9}, 2.8e9)
    with pytest.raises(ValueError):
        vco.needed_vctrl({0.3: 2.9e9, 1.3: 2.7e9}, 2.8e9)
    with pytest.raises(ValueError):
        vco.needed_vctrl({0.3: float("nan"), 1.3: 2.7e9}, 2.8e9)


def test_drift_rows_of_a_known_pair():
    # band 4 kept cold needs 1.2 V hot, band 2 kept hot needs 0.35 V cold
    rows = vco.drift_rows(drift_ends({0.3: 2.75e9, 0.8: 3.25e9}, {0.8: 2.6e9, 1.3: 2.85e9}), divides=(28,))
    for row in rows:
        print(f"drift: {row}")
    found = {(row["searched"], row["needed"]): row for row in rows}
    assert found[(COLD, HOT)]["band"] == 4
    assert found[(COLD, HOT)]["vctrl"] == pytest.approx(1.2)
    assert found[(COLD, HOT)]["margin"] == pytest.approx(0.1)
    assert found[(HOT, COLD)]["band"] == 2
    assert found[(HOT, COLD)]["vctrl"] == pytest.approx(0.35)
    assert found[(HOT, COLD)]["margin"] == pytest.approx(0.05)
    assert vco.least_margin(rows) is found[(HOT, COLD)]


def test_least_margin_takes_the_worse_direction_either_way_round():
    # the hot end now needs 1.28 V, 20 mV from the top, against 50 mV cold
    rows = vco.drift_rows(drift_ends({0.3: 2.75e9, 0.8: 3.25e9}, {0.8: 2.56e9, 1.3: 2.81e9}), divides=(28,))
    worst = vco.least_margin(rows)
    assert (worst["searched"], worst["needed"]) == (COLD, HOT)
    assert worst["margin"] == pytest.approx(0.02)

    # a vctrl past the window reads as a negative margin
    rows = vco.drift_rows(drift_ends({0.3: 2.75e9, 0.8: 3.25e9}, {0.8: 2.5e9, 1.3: 2.75e9}), divides=(28,))
    worst = vco.least_margin(rows)
    assert worst["vctrl"] == pytest.approx(1.4)
    assert worst["margin"] == pytest.approx(-0.1)


def test_drift_fails_on_a_missing_band():
    ends = drift_ends({0.3: 2.75e9, 0.8: 3.25e9}, {0.8: 2.6e9, 1.3: 2.85e9})

    # the kept band measured only at its own end
    del ends[HOT][1][4]
    with pytest.raises(KeyError):
        vco.drift_rows(ends, divides=(28,))

    # a band that the search reads
    ends = drift_ends({0.3: 2.75e9, 0.8: 3.25e9}, {0.8: 2.6e9, 1.3: 2.85e9})
    del ends[COLD][0][6]
    with pytest.raises(KeyError):
        vco.drift_rows(ends, divides=(28,))

    # a garbled frequency, one temperature and no rows
    ends = drift_ends({0.3: 2.75e9, 0.8: 3.25e9}, {0.8: 2.6e9, 1.3: 2.85e9})
    ends[COLD][0][8] = float("nan")
    with pytest.raises(ValueError):
        vco.drift_rows(ends, divides=(28,))
    with pytest.raises(ValueError):
        vco.drift_rows({COLD: ends[COLD]}, divides=(28,))
    with pytest.raises(ValueError):
        vco.least_margin([])


def test_header_temperature_takes_the_last_line(tmp_path):
    path = tmp_path / "header.sp"
    path.write_text("* ss\n.temp 110\n.param vdd=1.71\n.TEMP -40\n")
    assert vco.header_temperature(str(path)) == -40.0
    path.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(RuntimeError):
        vco.header_temperature(str(path))
