"""Model fit measurements"""
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit, params  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def admittance(frequency, r, c1, c2):
    omega = 2 * math.pi * np.asarray(frequency)
    return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)


def sweep(start=1e3, stop=3e9, per_decade=10):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


# filter

@pytest.mark.parametrize("r", [3.0e3, 6.0e3, 3.0e3 / 64])
def test_filter_elements_come_back(r):
    frequency = sweep()
    found = fit.filter_elements(frequency, admittance(frequency, r, 75e-12, 2.5e-12))
    print(f"filter: R {found[0]:.1f} Ohm, C1 {found[1] * 1e12:.2f} pF, C2 {found[2] * 1e12:.3f} pF")
    assert found == pytest.approx((r, 75e-12, 2.5e-12), rel=1e-3)


def test_filter_tells_c1_from_c2():
    frequency = sweep()
    r, c1, c2 = fit.filter_elements(frequency, admittance(frequency, 3e3, 37.5e-12, 5e-12))
    assert c1 == pytest.approx(37.5e-12, rel=1e-3)
    assert c2 == pytest.approx(5e-12, rel=1e-3)


def test_filter_rejects_bad_tables():
    frequency = sweep()
    y = admittance(frequency, 3e3, 75e-12, 2.5e-12)
    with pytest.raises(ValueError):
        fit.filter_elements(frequency[:5], y[:5])
    broken = y.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError):
        fit.filter_elements(frequency, broken)
    with pytest.raises(ValueError):
        fit.filter_elements(frequency[::-1], y[::-1])
    with pytest.raises(ValueError):
        fit.filter_elements(frequency, np.full(frequency.shape, 1e-3 + 0j))
    with pytest.raises(ValueError):
        fit.filter_elements(frequency, -y)


# vtoi responses

def resonant(frequency, peak_hz=90e6, zeta=0.3, zero_hz=200e6, gain=0.4):
    """Two complex poles and a zero, peaking about 1.9 times near 90 MHz."""
    s = 2j * math.pi * np.asarray(frequency)
    wn, wz = 2 * math.pi * peak_hz, 2 * math.pi * zero_hz
    return gain * (1 + s / wz) * wn ** 2 / (s * s + 2 * zeta * wn * s + wn ** 2)


def poles_of(peak_hz=90e6, zeta=0.3):
    upper = peak_hz * complex(-zeta, math.sqrt(1 - zeta ** 2))
    return upper, upper.conjugate()


def test_rational_fit_finds_two_poles_and_a_zero():
    frequency = sweep(1e5, 1e10, 20)
    response = resonant(frequency)
    found = fit.rational_fit(frequency, response)
    print(f"vtoi fit: poles {found['poles_hz'] / 1e6} MHz, zeros {found['zeros_hz'] / 1e6} MHz, "
          f"errors {found['errors']}, peaking {np.max(np.abs(response)) / 0.4:.2f}")
    assert len(found["poles_hz"]) == 2 and len(found["zeros_hz"]) == 1
    assert sorted(found["poles_hz"], key=lambda p: p.imag) == pytest.approx(sorted(poles_of(), key=lambda p: p.imag),
                                                                            rel=1e-3)
    assert found["zeros_hz"][0] == pytest.approx(-200e6, rel=1e-3)
    assert found["dc"] == pytest.approx(0.4, rel=1e-4)
    assert max(found["errors"]) < 0.01


def test_rational_fit_keeps_the_sign_of_a_zero():
    # the same magnitude with the zero in the right half plane, and a falling response
    frequency = sweep(1e5, 1e10, 20)
    response = -resonant(frequency, zero_hz=-200e6)
    found = fit.rational_fit(frequency, response)
    print(f"vtoi fit: zeros {found['zeros_hz'] / 1e6} MHz, DC {found['dc']:.3f}")
    assert found["zeros_hz"][0] == pytest.approx(200e6, rel=1e-3)
    assert found["dc"] == pytest.approx(-0.4, rel=1e-4)


def test_rational_fit_of_one_pole_stays_one_pole():
    frequency = sweep(1e5, 1e10, 20)
    found = fit.rational_fit(frequency, 0.4 / (1 + 1j * frequency / 60e6))
    assert len(found["poles_hz"]) == 1 and len(found["zeros_hz"]) == 0
    assert found["poles_hz"][0] == pytest.approx(-60e6, rel=1e-4)
    assert fit.lag_pole(found) == pytest.approx(60e6, rel=1e-5)


def test_lag_pole_matches_the_phase_at_the_crossover():
    found = {"poles_hz": np.array(poles_of()), "zeros_hz": np.array([-200e6])}
    pole = fit.lag_pole(found)
    lag = -np.angle(resonant([fit.CROSSOVER_HZ])[0])
    print(f"vtoi fit: lag {math.degrees(lag):.3f} degrees at 3.3 MHz, one pole at {pole / 1e6:.1f} MHz")
    assert math.atan(fit.CROSSOVER_HZ / pole) == pytest.approx(lag, rel=1e-9)


def test_rational_fit_fails_where_no_order_fits():
    # a 4 degree phase ripple, three periods a decade, is more than four poles follow
    frequency = sweep(1e5, 1e10, 20)
    rippled = resonant(frequency) * np.exp(1j * math.radians(4) * np.sin(6 * math.pi * np.log10(frequency)))
    with pytest.raises(ValueError, match="misses"):
        fit.rational_fit(frequency, rippled)


def test_rational_fit_rejects_bad_responses():
    frequency = sweep(1e5, 1e10, 20)
    response = resonant(frequency)
    broken = response.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        fit.rational_fit(frequency, broken)
    with pytest.raises(ValueError, match="ten or more"):
        fit.rational_fit(frequency[:5], response[:5])
    with pytest.raises(ValueError, match="rise"):
        fit.rational_fit(frequency[::-1], response[::-1])
    with pytest.raises(ValueError, match="not cover"):
        fit.rational_fit(frequency[frequency < 1e8], response[frequency < 1e8])
    with pytest.raises(ValueError, match="no DC value"):
        fit.rational_fit(frequency, 1j * response)


def test_vtoi_group_holds_both_fits_and_checks():
    frequency = sweep(1e5, 1e10, 20)
    measured = {"vtune": resonant(frequency), "vtail": resonant(frequency, peak_hz=70e6, zeta=0.4, gain=-0.2)}
    group = fit.vtoi_group(frequency, measured)
    for name in ("vtune", "vtail"):
        assert group[name].keys() == {"poles_hz", "zeros_hz", "dc"}
    assert group["vtail"]["dc"] == pytest.approx(-0.2, rel=1e-4)
    p = dict(json.load(open(os.path.join(CASES, "params_tt.json"))), vtoi=group)
    params.validate(json.loads(json.dumps(p)))
    expected = resonant(frequency) / 0.4
    got = params.vtoi_response(p, frequency)
    low = frequency < 3e8
    assert np.max(np.abs(got[low] / expected[low] - 1)) < 1e-3

    # vtune rising with vctrl is a sign error
    with pytest.raises(ValueError, match="not positive"):
        fit.vtoi_group(frequency, dict(measured, vtune=-measured["vtune"]))


def test_roots_json_pairs_conjugates():
    pairs = fit.roots_json([complex(-3, 4), -1.0, complex(-3, -4)])
    assert pairs == [[-1.0, 0.0], [-3.0, 4.0], [-3.0, -4.0]]
    with pytest.raises(ValueError):
        fit.roots_json([complex(-3, 4)])


# divider delay

def test_chain_delay_walks_back_through_each_stage():
    clock = [8.0e-9, 8.7e-9, 9.4e-9]
    data = [8.45e-9, 9.15e-9]
    ring = [9.0e-9, 9.1e-9]
    assert fit.chain_delay(9.6e-9, [clock, data, ring]) == pytest.approx(0.5e-9)
    assert fit.chain_delay(9.6e-9, [clock, data]) == pytest.approx(0.45e-9)


def test_chain_delay_fails_without_an_earlier_edge():
    with pytest.raises(ValueError, match="no crossing"):
        fit.chain_delay(9.6e-9, [[8.0e-9, 9.4e-9], [9.5e-9]])


# pfd reset

def pfd_trace(events, reset, delay=0.3e-9, step=2e-12, stop=6.5e-9):
    t = np.arange(0, stop, step)
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    for ref, fb in events:
        end = max(ref, fb) + delay + reset
        up[(t >= ref + delay) & (t < end)] = 1.2
        dn[(t >= fb + delay) & (t < end)] = 1.2
    return t, up, dn


EVENTS = [(0.5e-9, 0.5e-9), (2.5e-9, 3.0e-9), (5.0e-9, 4.5e-9)]


@pytest.mark.parametrize("reset", [0.2e-9, 0.4e-9])
def test_reset_width_of_known_pulses(reset):
    t, up, dn = pfd_trace(EVENTS, reset)
    found = fit.reset_width(fit.pulses(t, up, 0.6), fit.pulses(t, dn, 0.6), EVENTS)
    print(f"reset: {found * 1e12:.1f} ps")
    assert found == pytest.approx(reset, abs=3e-12)


def test_reset_width_catches_swapped_outputs():
    t, up, dn = pfd_trace(EVENTS, 0.2e-9)
    with pytest.raises(ValueError, match="UP"):
        fit.reset_width(fit.pulses(t, dn, 0.6), fit.pulses(t, up, 0.6), EVENTS)


def test_reset_width_fails_on_a_missing_pulse():
    t, up, dn = pfd_trace(EVENTS[:2], 0.2e-9)
    with pytest.raises(ValueError, match="pulses near"):
        fit.reset_width(fit.pulses(t, up, 0.6), fit.pulses(t, dn, 0.6), EVENTS)


# pump

def test_pump_table_takes_the_mean_of_up_and_dn():
    codes, currents = fit.pump_table([(1, 17e-6, -16e-6), (2, 33e-6, -34e-6)])
    assert codes == [1, 2]
    assert currents == pytest.approx([16.5e-6, 33.5e-6])


def test_pump_table_catches_a_swapped_sign():
    with pytest.raises(ValueError, match="UP"):
        fit.pump_table([(1, -17e-6, -16e-6), (2, 33e-6, -34e-6)])
    with pytest.raises(ValueError, match="DN"):
        fit.pump_table([(1, 17e-6, 16e-6), (2, 33e-6, -34e-6)])
    with pytest.raises(ValueError):
        fit.pump_table([(2, 33e-6, -34e-6), (1, 17e-6, -16e-6)])


def test_pump_codes_interpolate_the_full_table():
    # The full table of every code was measured once at tt with fit_pump(codes=range(1, 32)).
    with open(os.path.join(CASES, "pump_full_tt.json")) as handle:
        full = json.load(handle)
    codes = np.asarray(full["code"])
    currents = np.asarray(full["current_a"])
    chosen = np.asarray(fit.PUMP_CODES)
    predicted = np.interp(codes, chosen, currents[np.searchsorted(codes, chosen)])
    worst = float(np.max(np.abs(predicted / currents - 1)))
    print(f"pump: worst interpolation error {100 * worst:.3f}%")
    assert worst < 2e-3


# ngspice output

def test_read_values_of_a_clean_output():
    text = "Note: x\nfit: vmid = 0.8006\nfit: vlo = 5.5e-1\n"
    assert fit.read_values(text, ["vmid", "vlo"]) == {"vmid": 0.8006, "vlo": 0.55}


@pytest.mark.parametrize("text", ["fit: vmid = 0.80Note: gmin\n", "fit: vmid 0.8\n", "fit: vmid = nan\n",
                                  "fit: vmid = 0.8\nfit: vmid = 0.8\n", "fit: vlo = 0.55\n", ""])
def test_read_values_fails_on_garbled_or_missing_lines(text):
    with pytest.raises(ValueError):
        fit.read_values(text, ["vmid"])


def test_read_text_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        fit.read_text(str(tmp_path / "none.values"))


def test_a_failed_run_raises(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.lib /nonexistent/nokit.lib tt\n")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        fit.fit_taps(str(tmp_path), str(header), str(header), 1.8, 1.2)


# band taps

def test_tap_bands_bracket_each_rate():
    ranges = [(3.0e9 - 0.2e9 * b, 3.8e9 - 0.25e9 * b) for b in range(16)]
    at_vmid = [low + (high - low) * 0.5 for low, high in ranges]
    chosen = fit.tap_bands(ranges, 0.8)
    for target in fit.RATES:
        above = max(b for b, f in enumerate(at_vmid) if f >= target)
        assert above in chosen and above + 1 in chosen
    assert len(chosen) == 6


def test_taps_are_predicted_from_the_fitted_points():
    # The tap voltages in each band that the search compares were measured once at tt in a full run.
    with open(os.path.join(CASES, "fit_taps_tt.json")) as handle:
        full = json.load(handle)
    p = params.load(os.path.join(CASES, "params_tt.json"))
    worst = 0.0
    for row in full["points"]:
        predicted = params.frequency(p, row["band"], row["vctrl_v"])
        worst = max(worst, abs(predicted / row["freq_hz"] - 1))
    print(f"taps: worst prediction error {100 * worst:.3f}% over {len(full['points'])} points")
    assert worst < 3e-3


# committed parameter files

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_parameter_files_are_valid(corner):
    p = params.load(os.path.join(CASES, f"params_{corner}.json"))
    assert p["corner"] == corner
    assert p["generator"].startswith("python3 model/fit.py --corner " + corner)
    assert p["filter"]["c1_f"] > 10 * p["filter"]["c2_f"]
    for band in range(params.BANDS - 1):
        assert params.frequency(p, band, 0.8) > params.frequency(p, band + 1, 0.8)
        assert params.gain(p, band, 0.8) > 0


def test_window_ends_predict_the_gain_points_at_every_corner():
    # Five-point curves of the band nearest 2.8 GHz from the oscillator bench at tt, ss and ff.
    with open(os.path.join(CASES, "vco_curves.json")) as handle:
        curves = json.load(handle)["curves"]
    assert sorted(curve["corner"] for curve in curves) == ["ff", "ss", "tt"]
    for curve in curves:
        v, f = np.asarray(curve["vctrl_v"]), np.asarray(curve["freq_hz"])
        line = f[0] + (f[-1] - f[0]) * (v - v[0]) / (v[-1] - v[0])
        worst = float(np.max(np.abs(line / f - 1)))
        print(f"{curve['corner']} band {curve['band']}: worst {100 * worst:.3f}%")
        assert worst < 3e-3


def test_netlist_source_tells_extracted_from_schematic(tmp_path):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* The cells of bench model\n* ring_core, extracted by Magic\n.subckt ring_core a b\n.ends\n")
    schematic = tmp_path / "hand.spice"
    schematic.write_text("* cells\n.include spice/ring_stage.sp\n")
    assert fit.netlist_source(str(extracted)) == "extracted ring and block schematics"
    assert fit.netlist_source(str(schematic)) == "schematic"
    with pytest.raises(OSError):
        fit.netlist_source(str(tmp_path / "missing.spice"))


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_lockdet_window_is_carried_from_its_corner(corner):
    carried = fit.carry_lockdet(corner)
    p = params.load(os.path.join(CASES, f"params_{corner}.json"))
    assert carried == p["lockdet"]
    print(f"fit: {corner} lockdet window {carried['early_s'] * 1e12:.1f} and {carried['late_s'] * 1e12:.1f} ps")


def test_lockdet_window_missing_fails(tmp_path):
    p = json.load(open(os.path.join(CASES, "params_tt.json")))
    p.pop("lockdet", None)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(p))
    with pytest.raises(ValueError, match="no lockdet window"):
        fit.carry_lockdet("tt", str(path))
    with pytest.raises(ValueError):
        fit.carry_lockdet("tt", str(tmp_path / "none.json"))
