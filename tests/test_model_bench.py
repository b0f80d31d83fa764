"""Model bench"""
import copy
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
from model import params, trim  # noqa: E402
from test_params import planning_params  # noqa: E402

spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def python_codes(p, constant=856):
    chosen = {}
    for n in trim.DIVIDES:
        band = trim.band_search(p, n)
        chosen[n] = {"band": band, "icp": trim.trimmed_code(p, n, band, constant), "lock_time_s": 1e-5 + n * 1e-8}
    return chosen


def test_rtl_parameter(tmp_path):
    path = tmp_path / "ctrl.sv"
    path.write_text("module m #(\n    parameter logic [11:0] TRIM_RESET = 12'd403,\n"
                    "    parameter int LOCK_RUN = 32\n);\nendmodule\n")
    assert bench.rtl_parameter("TRIM_RESET", str(path)) == 403
    assert bench.rtl_parameter("LOCK_RUN", str(path)) == 32
    with pytest.raises(ValueError):
        bench.rtl_parameter("GAIN_LEN_RESET", str(path))
    with pytest.raises(ValueError):
        bench.rtl_parameter("TRIM_RESET", str(tmp_path / "absent.sv"))


def test_rtl_parameter_reads_the_logic():
    assert bench.rtl_parameter("TRIM_RESET") == 825
    assert 4 * bench.rtl_parameter("GAIN_LEN_RESET") == 192


def test_rows_take_the_worst_n_in_both_orders():
    figures = [
        {"bandwidth_min_hz": 3.2e6, "bandwidth_max_hz": 5.1e6, "phase_margin_deg": 61.0, "lock_time_s": 9e-6},
        {"bandwidth_min_hz": 2.9e6, "bandwidth_max_hz": 5.3e6, "phase_margin_deg": 63.0, "lock_time_s": 12e-6},
        {"bandwidth_min_hz": 3.1e6, "bandwidth_max_hz": 5.8e6, "phase_margin_deg": 58.0, "lock_time_s": 10e-6},
    ]
    for order in (figures, list(reversed(figures))):
        rows = bench.over_n(dict(zip(trim.DIVIDES, order)))
        assert rows == pytest.approx({"bandwidth_min_mhz": 2.9, "bandwidth_max_mhz": 5.8,
                                      "phase_margin_deg": 58.0, "lock_time_us": 12.0})


def test_rows_bound_the_trimmed_loop():
    p = planning_params("tt")
    per_n, rows = bench.corner_rows(p, 856, 192, python_codes(p))
    for r in per_n.values():
        assert r["bandwidth_min_hz"] < r["cases"][0]["crossover_hz"] < r["bandwidth_max_hz"]
        assert r["cases"][1]["crossover_hz"] < r["cases"][2]["crossover_hz"]
    assert rows["lock_time_us"] == pytest.approx(10.28)
    print("model: rows", rows)


def test_no_lock_leaves_no_lock_row():
    p = planning_params("tt")
    chosen = python_codes(p)
    chosen[24]["lock_time_s"] = None
    _, rows = bench.corner_rows(p, 856, 192, chosen)
    assert "lock_time_us" not in rows


def test_settle_time():
    p = planning_params("tt")
    v = trim.lock_vctrl(p, 28, 4)
    assert bench.settle_time(p, 28, 4, 15, v, step=20e-12) == 0.0
    settle = bench.settle_time(p, 28, 4, 15, v)
    assert 0.1e-6 < settle < 1.5e-6
    assert bench.settle_time(p, 28, 4, 30, v) < settle

    # a shorted zero resistor leaves the loop ringing
    shorted = copy.deepcopy(p)
    shorted["filter"]["r_ohm"] = 46.0
    assert bench.settle_time(shorted, 28, 4, 15, v) is None


@pytest.mark.parametrize("text", [None, "{\"corner\": \"tt\", \"bands\": ["])
def test_bench_fails_on_bad_parameters(tmp_path, text):
    path = tmp_path / "params.json"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py"), "--corner", "tt",
                             "--params", str(path), "--python-trim", "--run-dir", str(tmp_path / "run")],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_HEADER=""))
    print(result.stdout[-300:], result.stderr[-300:])
    assert result.returncode != 0
    assert "_mhz =" not in result.stdout and "_deg =" not in result.stdout


def test_bench_prints_rows(tmp_path):
    path = tmp_path / "params.json"
    params.dump(planning_params("ss"), str(path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py"), "--corner", "ss",
                             "--params", str(path), "--python-trim", "--no-far-end", "--run-dir",
                             str(tmp_path / "run")],
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_HEADER=""))
    assert result.returncode == 0, result.stderr
    rows = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line and ":" not in line)
    assert set(rows) == {"bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"}
    assert 2 < float(rows["bandwidth_min_mhz"]) < float(rows["bandwidth_max_mhz"]) < 8


def far_result(n, temp, margin, locked=True):
    entry = {"n": n, "temp_c": temp, "locked": locked}
    if locked:
        entry.update(phase_margin_deg=margin, crossover_hz=3.1e6 + n * 1e4, bandwidth_3db_hz=4.4e6 + n * 1e4)
    else:
        entry["reason"] = "band 0 needs 0.296 V, outside 0.3 to 1.3 V"
    return entry


def test_far_end_lines_print_the_least_margin():
    results = [far_result(20, -40.0, 71.9), far_result(24, -40.0, 68.2), far_result(28, 110.0, 69.9)]
    for order in (results, list(reversed(results))):
        lines = bench.far_end_lines(order)
        figures = dict(line.split(" = ") for line in lines if " = " in line and ":" not in line)
        assert figures == {"far_end_margin_deg": "68.2000", "far_end_bandwidth_min_mhz": "3.3000",
                           "far_end_bandwidth_max_mhz": "4.6800"}


def test_far_end_lines_print_no_margin_without_lock():
    results = [far_result(20, -40.0, 71.9), far_result(24, -40.0, 71.9), far_result(28, -40.0, None, False)]
    lines = bench.far_end_lines(results)
    assert not [line for line in lines if " = " in line and ":" not in line]
    assert not any("far_end_margin_deg =" in line for line in lines)
    assert "0.296 V" in lines[0] and "fails" in lines[0]
