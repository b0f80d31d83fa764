"""div2 bench measurement tests"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import div2  # noqa: E402

F = 2.8e9
PS = 1e-12
VDD = 1.8
SETTLE = 2e-9


def wave(t, f, delay=0.0, duty=50.0):
    """Differential CML-like wave of +-0.4 V whose rising crossings sit at delay + k/f."""
    offset = math.sin(math.pi * (0.5 - duty / 100.0))
    phase = 2 * math.pi * f * (t - delay) + math.asin(offset)
    return 0.4 * np.tanh(5 * (np.sin(phase) - offset))


def grid(stop=12e-9, step=2 * PS):
    return np.arange(0.0, stop, step)


# toggles

def test_toggles_at_half_and_quarter():
    t = grid()
    clock = wave(t, F)
    assert div2.toggles(t, clock, wave(t, F / 2, 20 * PS), 2, SETTLE, t[-1]) == 1
    assert div2.toggles(t, clock, wave(t, F / 4, 40 * PS), 4, SETTLE, t[-1]) == 1


@pytest.mark.parametrize("divisor, ratio", [(3, 2), (4, 2), (2, 4), (1, 2)])
def test_toggles_wrong_rate_is_zero(divisor, ratio):
    t = grid()
    output = wave(t, F / divisor, 20 * PS)
    assert div2.toggles(t, wave(t, F), output, ratio, SETTLE, t[-1]) == 0


def test_toggles_missed_edge_is_zero():
    t = grid()
    output = wave(t, F / 2, 20 * PS)
    held = (t > 6e-9) & (t < 6e-9 + 2 / F)
    output[held] = 0.4
    assert div2.toggles(t, wave(t, F), output, 2, SETTLE, t[-1]) == 0


def test_toggles_stuck_output_is_zero():
    t = grid()
    assert div2.toggles(t, wave(t, F), np.full_like(t, 0.4), 2, SETTLE, t[-1]) == 0


def test_toggles_bad_arguments_raise():
    t = grid()
    with pytest.raises(ValueError):
        div2.toggles(t, wave(t, F), wave(t, F / 2), 0, SETTLE, t[-1])
    with pytest.raises(ValueError):
        div2.toggles(t, wave(t, F), wave(t, F / 2), 2, t[-1], SETTLE)


# worst duty

@pytest.mark.parametrize("values, expected", [([49.0, 52.5], 52.5), ([52.5, 49.0], 52.5),
                                              ([47.0, 51.0], 47.0), ([51.0, 47.0], 47.0)])
def test_worst_duty_in_both_orders(values, expected):
    assert div2.worst_duty(values) == expected


@pytest.mark.parametrize("values", [[], [50.0, float("nan")]])
def test_worst_duty_bad_input_raises(values):
    with pytest.raises(ValueError):
        div2.worst_duty(values)


# evaluate on a written trace

def trace(worst_in="first"):
    t = grid()
    columns = {
        "clock": wave(t, F),
        "half": wave(t, F / 2, 20 * PS),
        "quarter": wave(t, F / 4, 40 * PS, duty=40.0),
        "dummy_clock": wave(t, F, 3 * PS),
        "supply_first": np.full_like(t, -1.0e-3),
        "supply_second": np.full_like(t, -0.5e-3),
        "supply_dummy": np.full_like(t, -0.25e-3),
    }
    _, names = div2.probes()
    for name in names:
        columns[name] = np.full_like(t, 0.3 if "_vbc" in name else 0.35)

    # put the worst values inside the window, and larger ones before it that must be ignored
    other = "second" if worst_in == "first" else "first"
    columns[f"{worst_in}_vbc2"][(t > 7e-9) & (t < 7.1e-9)] = 0.45
    columns[f"{other}_master_tail"][(t > 8e-9) & (t < 8.1e-9)] = 0.15
    columns[f"{other}_vbc0"][(t > 1e-9) & (t < 1.1e-9)] = 0.9
    columns[f"{worst_in}_slave_tail"][(t > 1e-9) & (t < 1.1e-9)] = 0.05
    return t, columns


def write_trace(path, t, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([t] + list(columns.values()))
    np.savetxt(path, data, header=" ".join(names), comments="")
    return str(path)


@pytest.mark.parametrize("worst_in", ["first", "second"])
def test_evaluate_known_answers(tmp_path, worst_in):
    path = write_trace(tmp_path / "wave.txt", *trace(worst_in))
    figures = div2.evaluate(path, F / 1e6, SETTLE, VDD)
    assert figures["first_toggles"] == 1
    assert figures["second_toggles"] == 1
    assert figures["clock_vbc_max_v"] == pytest.approx(0.45)
    assert figures["tail_vds_min_v"] == pytest.approx(0.15)
    assert figures["first_duty_pct"] == pytest.approx(50.0, abs=0.3)
    assert figures["second_duty_pct"] == pytest.approx(40.0, abs=0.3)
    assert figures["dummy_skew_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["power_mw"] == pytest.approx(VDD * 1.75, rel=1e-3)


def test_evaluate_skew_sign(tmp_path):
    t, columns = trace()
    columns["dummy_clock"] = wave(t, F, -3 * PS)
    figures = div2.evaluate(write_trace(tmp_path / "wave.txt", t, columns), F / 1e6, SETTLE, VDD)
    assert figures["dummy_skew_ps"] == pytest.approx(-3.0, abs=0.2)


def test_evaluate_skips_duty_when_not_toggling(tmp_path):
    t, columns = trace()
    columns["quarter"] = wave(t, F / 3, 40 * PS)
    figures = div2.evaluate(write_trace(tmp_path / "wave.txt", t, columns), F / 1e6, SETTLE, VDD)
    assert figures["second_toggles"] == 0
    assert "second_duty_pct" not in figures


def test_evaluate_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        div2.evaluate(str(tmp_path / "none.txt"), F / 1e6, SETTLE, VDD)


def test_evaluate_garbled_file_raises(tmp_path):
    path = write_trace(tmp_path / "wave.txt", *trace())
    lines = open(path).read().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        div2.evaluate(path, F / 1e6, SETTLE, VDD)


def test_evaluate_missing_vector_raises(tmp_path):
    t, columns = trace()
    del columns["first_master_tail"]
    with pytest.raises(ValueError):
        div2.evaluate(write_trace(tmp_path / "wave.txt", t, columns), F / 1e6, SETTLE, VDD)


# failed simulation

def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "no_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "no_cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert div2.main(["--mhz", "2800"]) == 1
