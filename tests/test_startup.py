"""Start-up bench arithmetic on known answers"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import startup  # noqa: E402


# count timing

def test_first_count_opens_after_bias_ring_and_settling():
    count, search = startup.count_start(50, 50, 16)
    print(f"startup: search at {search * 1e6:.3f} us, first count at {count * 1e6:.3f} us")
    assert search == pytest.approx(1.00e-6)
    assert count == pytest.approx(1.18e-6)


def test_count_timing_follows_each_length():
    assert startup.count_start(20, 50, 16)[0] == pytest.approx(0.88e-6)
    assert startup.count_start(50, 50, 4)[0] == pytest.approx(1.06e-6)
    assert startup.count_start(50, 50, 16, ref_hz=50e6)[0] == pytest.approx(2.36e-6)


@pytest.mark.parametrize("values", [(50, 50, -1), (50.5, 50, 16), (50, None, 16)])
def test_garbled_cycle_counts_fail(values):
    with pytest.raises(ValueError):
        startup.count_start(*values)


def test_timing_is_read_from_the_logic(tmp_path):
    rtl = tmp_path / "pll_ctrl.sv"
    rtl.write_text("module pll_ctrl #(\n    parameter int BIAS_CYCLES = 30,\n    parameter int RING_CYCLES = 40,\n"
                   "    parameter logic [7:0] SETTLE_RESET = 8'd12\n) ();\nendmodule\n")
    assert startup.sequence_timing(str(rtl)) == {"BIAS_CYCLES": 30, "RING_CYCLES": 40, "SETTLE_RESET": 12}


def test_missing_parameter_fails(tmp_path):
    rtl = tmp_path / "pll_ctrl.sv"
    rtl.write_text("module pll_ctrl #(parameter int BIAS_CYCLES = 30) ();\nendmodule\n")
    with pytest.raises(ValueError, match="RING_CYCLES"):
        startup.sequence_timing(str(rtl))


def test_project_logic_gives_the_documented_sequence():
    timing = startup.sequence_timing()
    assert startup.count_start(timing["BIAS_CYCLES"], timing["RING_CYCLES"], timing["SETTLE_RESET"])[0] == \
        pytest.approx(1.68e-6)
    assert startup.force_in_ring()


FORCE_RTL = "module pll_ctrl ();\n    always_comb begin\n        \\force = {};\n    end\nendmodule\n"


@pytest.mark.parametrize("expression, ring", [("state == RING || measuring || state == TRIM", True),
                                              ("measuring || state == TRIM", False),
                                              ("state == SEARCH || state == RING_WAIT", False)])
def test_force_in_ring_is_read_from_the_logic(tmp_path, expression, ring):
    rtl = tmp_path / "pll_ctrl.sv"
    rtl.write_text(FORCE_RTL.format(expression))
    print(f"startup: force = {expression}: in RING {ring}")
    assert startup.force_in_ring(str(rtl)) is ring


@pytest.mark.parametrize("text", ["module pll_ctrl ();\nendmodule\n", FORCE_RTL.format("state == RING"),
                                  FORCE_RTL.format("measuring") + FORCE_RTL.format("measuring")])
def test_garbled_force_assignment_fails(tmp_path, text):
    rtl = tmp_path / "pll_ctrl.sv"
    rtl.write_text(text)
    with pytest.raises(ValueError):
        startup.force_in_ring(str(rtl))
    with pytest.raises(ValueError):
        startup.force_in_ring(str(tmp_path / "none.sv"))


def test_force_edge_in_the_deck(tmp_path):
    bench = startup.Bench(str(tmp_path), "header.spice", "cells.spice", 1.2)
    text = bench.startup_logic(5e-9, 1.005e-6, 1.505e-6)
    print(text)
    assert "Vforce forces 0 pwl(0.000000e+00 {vdd_logic*0} 1.005000e-06 {vdd_logic*0} 1.005100e-06 {vdd_logic*1})" \
        in text
    assert "1.505000e-06 {vdd_logic*1} 1.505100e-06 {vdd_logic*0}" in text
    assert "Vsel0 sel0s 0 dc {vdd_logic*0}" in text and "Vsel1 sel1s 0 dc {vdd_logic*0}" in text


# frequency from sensitivities

def test_slope_from_points_either_side():
    assert startup.central_slope(1.98e9, 1.94e9, 0.01) == pytest.approx(-2e9)
    with pytest.raises(ValueError):
        startup.central_slope(1.0, 2.0, 0.0)
    with pytest.raises(ValueError):
        startup.central_slope(float("nan"), 2.0, 0.01)


def test_low_vtune_reads_fast():
    # a load gate 10 mV low at -2 GHz/V on 2 GHz is 1 % fast
    error = startup.frequency_error(2e9, -2e9, 4e8, -0.01, 0.0)
    assert error == pytest.approx(0.01)
    assert startup.frequency_error(2e9, -2e9, 4e8, 0.0, -0.01) == pytest.approx(-0.002)


def test_vtune_and_vtail_errors_add():
    error = startup.frequency_error(2e9, -2e9, 4e8, 0.005, 0.02)
    assert error == pytest.approx((-2e9 * 0.005 + 4e8 * 0.02) / 2e9)


@pytest.mark.parametrize("values", [(0.0, -2e9, 4e8, 0.01, 0.0), (2e9, float("nan"), 4e8, 0.01, 0.0),
                                    (2e9, -2e9, 4e8, None, 0.0)])
def test_garbled_sensitivities_fail(values):
    with pytest.raises(ValueError):
        startup.frequency_error(*values)


# band spacing

def test_spacing_of_the_pair_that_brackets_the_target():
    bands = {2: 3.0342e9, 3: 2.8718e9, 4: 2.5653e9, 8: 1.947e9}
    spacing, lower = startup.band_spacing(bands)
    print(f"startup: spacing {100 * spacing:.3f} % between bands {lower} and {lower + 1}")
    assert lower == 3
    assert spacing == pytest.approx(2 * (2.8718 - 2.5653) / (2.8718 + 2.5653), rel=1e-9)


def test_spacing_picks_the_bracketing_pair_in_either_order():
    # the wider gap lies below the target in one case and above it in the other
    low_side = {3: 2.95e9, 4: 2.85e9, 5: 2.60e9}
    high_side = {3: 3.10e9, 4: 2.75e9, 5: 2.65e9}
    assert startup.band_spacing(low_side) == (pytest.approx(2 * 0.25 / 5.45), 4)
    assert startup.band_spacing(high_side) == (pytest.approx(2 * 0.35 / 5.85), 3)


def test_end_pair_when_no_band_reaches_the_target():
    spacing, lower = startup.band_spacing({0: 2.6972e9, 1: 2.5628e9, 8: 1.5444e9})
    assert lower == 0
    assert spacing == pytest.approx(2 * (2.6972 - 2.5628) / (2.6972 + 2.5628), rel=1e-9)
    assert startup.band_spacing({14: 3.0e9, 15: 2.9e9})[1] == 14


def test_band_order_must_be_falling():
    with pytest.raises(ValueError, match="not above"):
        startup.band_spacing({3: 2.6e9, 4: 2.9e9})


def test_pair_must_be_adjacent():
    with pytest.raises(ValueError, match="adjacent"):
        startup.band_spacing({3: 2.9e9, 5: 2.6e9})
    with pytest.raises(ValueError):
        startup.band_spacing({3: 2.9e9})


def test_middle_pair_that_misses_the_target_fails():
    with pytest.raises(ValueError, match="bracket"):
        startup.band_spacing({5: 2.6e9, 6: 2.5e9})
    with pytest.raises(ValueError, match="bracket"):
        startup.band_spacing({0: 3.1e9, 1: 2.9e9})


def test_band_guess_from_linear_period():
    # period 0.25 ns at code 0 and 0.5 ns at code 8, so 1/2.8 GHz lies between codes 3 and 4
    assert startup.guess_band(4e9, 2e9, 0, 8) == 3
    assert startup.guess_band(4e9, 2e9, 0, 8, target=3.9e9) == 0
    assert startup.guess_band(4e9, 2e9, 0, 8, target=1.0e9) == 14
    with pytest.raises(ValueError):
        startup.guess_band(2e9, 4e9, 0, 8)


def test_share_is_a_magnitude():
    assert startup.error_share(-0.0113, 0.113) == pytest.approx(0.1)
    assert startup.error_share(0.0226, 0.113) == pytest.approx(0.2)
    with pytest.raises(ValueError):
        startup.error_share(0.01, 0.0)
    with pytest.raises(ValueError):
        startup.error_share(float("nan"), 0.1)


# traces and files

def test_balanced_ring_and_a_started_one():
    t = np.linspace(0, 5e-9, 200)
    assert startup.balanced(t, 1e-3 * np.sin(2 * math.pi * 1e9 * t))
    assert not startup.balanced(t, 0.2 * np.sin(2 * math.pi * 2.8e9 * t))
    with pytest.raises(ValueError):
        startup.balanced(t[:-1], np.zeros(200))


def test_echoed_values_are_read(tmp_path):
    path = tmp_path / "settled.values"
    path.write_text("vtune 6.258e-01\nvtail 0.9458\n")
    assert startup.read_values(str(path)) == {"vtune": 0.6258, "vtail": 0.9458}


@pytest.mark.parametrize("text", ["", "vtune\n", "vtune 0.6 V\n", "vtune abc\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "settled.values"
    path.write_text(text)
    with pytest.raises(ValueError):
        startup.read_values(str(path))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ValueError):
        startup.read_values(str(tmp_path / "none.values"))


RAW = """Title: startup
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tvtune\tvoltage
\t2\tv(xosc.xvtoi.ibf)\tvoltage
Values:
 0\t1.0e-6
\t0.60
\t0.79
 1\t1.18e-6
\t0.62
\t0.80
"""


def test_raw_file_gives_each_node(tmp_path):
    path = tmp_path / "transient.raw"
    path.write_text(RAW)
    vectors = startup.read_raw(str(path))
    assert set(vectors) == {"time", "vtune", "xosc.xvtoi.ibf"}
    assert vectors["vtune"][-1] == pytest.approx(0.62)
    assert vectors["xosc.xvtoi.ibf"][0] == pytest.approx(0.79)


def test_short_raw_file_fails(tmp_path):
    path = tmp_path / "transient.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(ValueError, match="numbers"):
        startup.read_raw(str(path))
    with pytest.raises(ValueError):
        startup.read_raw(str(tmp_path / "none.raw"))


def test_logic_edges_carry_no_dc_level():
    text = startup.logic_lines([("bias_en", 1, startup.step_at(5e-9)), ("b3", 1, None)])
    print(text)
    assert "Vbias_en bias_ens 0 pwl(0.000000e+00 {vdd_logic*0} 5.000000e-09 {vdd_logic*0} " \
           "5.100000e-09 {vdd_logic*1})" in text
    assert "Vb3 b3s 0 dc {vdd_logic*1}" in text
    assert text.count(" 1k") == 2


def test_each_ring_run_needs_its_range(tmp_path):
    bench = startup.Bench(str(tmp_path), "header.spice", "cells.spice", 1.2)
    with pytest.raises(ValueError, match="ranges"):
        bench.held("first", [(8, 0.6, 0.9), (0, 0.6, 0.9)], [(1.3e9, 2.9e9)])


def test_cut_tops_carry_the_bypass_port(tmp_path):
    bench = startup.Bench(str(tmp_path), "header.spice", "cells.spice", 1.2)
    with open(bench.top) as handle:
        text = handle.read()
    assert ".subckt tekquad_startup " + startup.PORTS in text
    assert "xvtoi vctrl vswing ib_vtoi bypass vtune vtail vdda vss vtoi" in text
    assert "xforce " in text and "xfilter " in text
    with open(bench.held_top) as handle:
        assert "xvtoi" not in handle.read()
