"""Loop filter bench"""
import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import loop, params, trim  # noqa: E402

spec = importlib.util.spec_from_file_location("filter_bench", os.path.join(ROOT, "benches", "filter.py"))
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

CASES = os.path.join(ROOT, "tests", "cases")


def blocks(r_ohm=3.0e3):
    """The filter bench's parameters, taken from the tt case file."""
    p = params.load(os.path.join(CASES, "params_tt.json"))
    return {"ref_hz": p["ref_hz"], "taps_v": p["taps_v"], "pump": p["pump"],
            "filter": dict(p["filter"], r_ohm=r_ohm), "vtoi": p["vtoi"], "divider": {"delay_s": 0.0}}


def test_aimed_gain_of_a_known_count_difference():
    # a chord of 800 MHz/V over 0.5 V at N = 24 gives counts 64 apart, so a constant of 832 picks code 13
    p = {"ref_hz": 1e8, "taps_v": {"vlo": 0.55, "vhi": 1.05},
         "pump": {"code": [1, 13, 31], "current_a": [17e-6, 210e-6, 500e-6]}}
    difference = 2 * 192 * 800e6 * 0.5 / (24 * 1e8)
    assert difference == pytest.approx(64)
    gains = bench.aimed_gains(p, 13 * 64, 192, edges=2)
    print(f"filter: aimed gain at code 13 {gains[13]:.1f} A Hz/V")
    assert gains[13] == pytest.approx(210e-6 * 800e6 / 24, rel=1e-12)
    assert gains[1] == pytest.approx(17e-6 * 13 * 800e6 / 24, rel=1e-12)

    # one edge a cycle halves the difference, so the same constant aims twice as high
    assert bench.aimed_gains(p, 13 * 64, 192, edges=1)[13] == pytest.approx(2 * gains[13])


def test_margin_at_the_aimed_gain_is_the_loops():
    p = blocks()
    gains = bench.aimed_gains(p, 820, 192)
    found = bench.margins(p, gains)
    for code, gain in gains.items():
        current = params.pump_current(p, code)
        for n in trim.DIVIDES:
            direct = loop.response(p, n, gain * n / current, current)
            assert found[code]["phase_margin_deg"] == pytest.approx(direct["phase_margin_deg"], abs=1e-6)
    code, worst = bench.least_margin(found)
    print(f"filter: least margin {worst['phase_margin_deg']:.2f} deg at code {code}, crossover "
          f"{worst['crossover_hz'] / 1e6:.3f} MHz")
    assert 60 < worst["phase_margin_deg"] < 70
    assert 3e6 < worst["crossover_hz"] < 4e6


def test_parallel_legs_lose_the_margin():
    # the zero resistor's eight legs drawn in parallel, about 46 Ohm at tt
    code, worst = bench.least_margin(bench.margins(blocks(3.0e3 / 64), bench.aimed_gains(blocks(), 820, 192)))
    print(f"filter: 46.9 Ohm leaves {worst['phase_margin_deg']:.2f} deg at code {code}")
    assert worst["phase_margin_deg"] < 20


def test_least_margin_in_both_orders():
    found = {1: {"phase_margin_deg": 64.0}, 14: {"phase_margin_deg": 61.5}, 31: {"phase_margin_deg": 63.0}}
    for order in (list(found.items()), list(reversed(found.items()))):
        assert bench.least_margin(dict(order)) == (14, {"phase_margin_deg": 61.5})
    with pytest.raises(ValueError):
        bench.least_margin({})


@pytest.mark.parametrize("change", ["span", "current", "code", "constant", "empty"])
def test_garbled_inputs_fail(change):
    p = {"ref_hz": 1e8, "taps_v": {"vlo": 0.55, "vhi": 1.05},
         "pump": {"code": [1, 31], "current_a": [17e-6, 500e-6]}}
    constant = 820
    if change == "span":
        p["taps_v"]["vhi"] = 0.55
    elif change == "current":
        p["pump"]["current_a"][1] = -500e-6
    elif change == "code":
        p["pump"]["code"][0] = 0
    elif change == "constant":
        constant = 0
    else:
        p["pump"] = {"code": [], "current_a": []}
    with pytest.raises(ValueError):
        bench.aimed_gains(p, constant, 192)


def test_missing_pump_table_fails():
    with pytest.raises(KeyError):
        bench.aimed_gains({"ref_hz": 1e8, "taps_v": {"vlo": 0.55, "vhi": 1.05}}, 820, 192)


def test_logic_constants_are_the_logics():
    assert bench.logic_constants() == (825, 192)


def test_a_corner_that_cannot_run_prints_no_figure(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.lib /nonexistent/nokit.lib tt\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(header), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VDD="1.8", SIGNOFF_VDD_LOGIC="1.2", SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "filter.py")], env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout)
    assert result.returncode == 1
    assert "filter: failed" in result.stdout
    assert " = " not in result.stdout
