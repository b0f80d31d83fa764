"""Loop noise and jitter"""
import copy
import json
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
from model import fit, noise, params, trim  # noqa: E402
from test_params import planning_params  # noqa: E402

F0 = 2.8e9
LOW, HIGH = 1e4, 5e7


def seconds(variance):
    return math.sqrt(variance) / (2 * math.pi * F0)


def highpass(freq, corner):
    return freq ** 2 / (freq ** 2 + corner ** 2)


def made_up_noise():
    """A noise fit of made-up but plausible sizes, ten points a decade."""
    freq = np.geomspace(1e3, 2e10, 74)
    white, flicker = 1e-22, 1e-17
    return {
        "temp_c": 27.0, "vctrl_v": 0.8, "band": 4, "frequency_hz": freq.tolist(),
        "filter_v2_hz": 4 * 1.380649e-23 * 300.15 * 3.0e3,
        "pump": {"code": [1, 16, 31], "pump_a2_hz": [(k * (white + flicker / freq)).tolist() for k in (1, 16, 31)],
                 "bias_a2_hz": [(0.1 * k * (white + flicker / freq)).tolist() for k in (1, 16, 31)]},
        "vtune": {"bias_v2_hz": (1e-16 + 1e-12 / freq).tolist(), "vtoi_v2_hz": (1e-15 + 1e-11 / freq).tolist(),
                  "gain": 0.3},
        "edges": {name: (1e-36 / (1 + (freq / 1e9) ** 2)).tolist() for name in params.NOISE_EDGES},
    }


def noise_params():
    p = planning_params("tt")
    p["noise"] = made_up_noise()
    return params.validate(p)


def ring_case():
    return {"groups": {"tails": {"white": 80.0, "flicker": 1e8}, "loads": {"white": 120.0, "flicker": 5e7}}}


# integral

def test_white_phase_noise_through_a_highpass():
    s0, corner = 1e-12, 3e6
    freq = noise.grid()
    found = noise.integrated_jitter(freq, s0 * highpass(freq, corner), F0)
    exact = seconds(s0 * ((HIGH - LOW) - corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))))
    print(f"noise: white through a {corner / 1e6:g} MHz highpass: {found * 1e15:.2f} fs, exact {exact * 1e15:.2f} fs")
    assert found == pytest.approx(exact, rel=0.01)


def test_flicker_phase_noise_alone_and_through_a_highpass():
    h3, corner = 1e8, 3e6
    freq = noise.grid()
    alone = noise.integrated_jitter(freq, h3 / freq ** 3, F0)
    assert alone == pytest.approx(seconds(h3 / 2 * (1 / LOW ** 2 - 1 / HIGH ** 2)), rel=0.01)
    shaped = noise.integrated_jitter(freq, h3 / freq ** 3 * highpass(freq, corner), F0)
    exact = seconds(h3 / (2 * corner ** 2) * (math.log(HIGH ** 2 / (HIGH ** 2 + corner ** 2))
                                               - math.log(LOW ** 2 / (LOW ** 2 + corner ** 2))))
    print(f"noise: 1/f^3 alone {alone * 1e12:.3f} ps, through the highpass {shaped * 1e12:.3f} ps, "
          f"exact {exact * 1e12:.3f} ps")
    assert shaped == pytest.approx(exact, rel=0.01)


def test_a_factor_of_two_and_a_swapped_filter_are_caught():
    s0, corner = 1e-12, 3e6
    freq = noise.grid()
    exact = seconds(s0 * ((HIGH - LOW) - corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))))
    doubled = noise.integrated_jitter(freq, 2 * s0 * highpass(freq, corner), F0)
    lowpass = noise.integrated_jitter(freq, s0 * (1 - highpass(freq, corner)), F0)
    assert abs(doubled / exact - 1) > 0.3
    assert abs(lowpass / exact - 1) > 0.3


def test_integral_fails_on_garbled_input():
    freq = noise.grid()
    broken = np.full(freq.size, 1e-12)
    broken[10] = np.nan
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, broken, F0)
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, -np.ones(freq.size), F0)
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq[::-1], np.ones(freq.size), F0)
    with pytest.raises(ValueError):
        noise.integrated_jitter(freq, np.ones(freq.size - 1), F0)


# sampling

def test_sampled_white_noise_keeps_its_power():
    rate = 1e8
    source = np.geomspace(1e3, 2e10, 80)
    level = 1e-30
    folded = noise.aliased(np.array([1e4, 1e7]), source, np.full(source.size, level), rate)
    # the whole band from 1 kHz to 20 GHz folds below rate/2
    expected = level * (1 + 2 * (2e10 - rate / 2) / rate)
    assert folded == pytest.approx([expected, expected], rel=0.01)


def test_pulsed_current_noise():
    rate, fraction = 1e8, 0.015
    source = np.geomspace(1e3, 2e10, 80)
    white = noise.windowed(np.array([1e5]), source, np.full(source.size, 1e-22), rate, fraction)
    assert white[0] == pytest.approx(fraction * 1e-22, rel=0.02)
    # slow noise passes as the square of the fraction
    flicker = noise.windowed(np.array([1e4]), source, 1e-16 / source, rate, fraction)
    assert flicker[0] == pytest.approx(fraction ** 2 * 1e-20, rel=0.05)
    with pytest.raises(ValueError):
        noise.windowed(np.array([1e4]), source, 1e-16 / source, rate, 0.0)


# loop

def test_loop_transfers_are_highpass_and_lowpass():
    p = planning_params("tt")
    case = trim.nominal_case(p, 28, 4, 15)
    freq = np.array([1e4, 4.9e7])
    shape = noise.loop_transfers(p, 28, case["kvco"], case["current"], freq)
    vco, reference = np.abs(shape["vco"]), np.abs(shape["reference"])
    assert vco[0] < 0.01 and vco[1] > 0.7
    assert reference[0] == pytest.approx(28, rel=0.01) and reference[1] < 0.3 * 28
    assert np.abs(shape["pump"][0]) == pytest.approx(2 * math.pi * 28 / case["current"], rel=0.01)


def test_estimate_of_a_made_up_fit():
    p = noise_params()
    case = trim.nominal_case(p, 28, 4, 15)
    result = noise.estimate(p, 28, 15, case["kvco"], ring_case())
    for name, value in sorted(result["alone_s"].items(), key=lambda item: -item[1]):
        print(f"noise: {name} {value * 1e12:.3f} ps, {100 * result['share'][name]:.1f} %")
    assert sum(result["share"].values()) == pytest.approx(1.0, rel=1e-9)
    assert set(result["sources"]) >= {"ring_tails", "ring_loads", "pump", "filter_resistor", "reference"}
    assert 0 < result["jitter_s"] < 20e-12

    # the reference alone, flat at N^2 times its floor well inside the loop
    floor = 2 * 10 ** (noise.REFERENCE_FLOOR_DBC / 10)
    assert result["sources"]["reference"]["s_phi"][0] == pytest.approx(28 ** 2 * floor, rel=0.02)

    # a ring twice as noisy adds its variance once more
    doubled = ring_case()
    for entry in doubled["groups"].values():
        entry["white"] *= 2
        entry["flicker"] *= 2
    again = noise.estimate(p, 28, 15, case["kvco"], doubled)
    ring = sum(result["alone_s"][name] ** 2 for name in result["alone_s"] if name.startswith("ring_"))
    assert again["jitter_s"] ** 2 == pytest.approx(result["jitter_s"] ** 2 + ring, rel=1e-6)


def test_ring_group_names():
    p = noise_params()
    case = trim.nominal_case(p, 28, 4, 15)
    ring = ring_case()
    ring["groups"]["bias via vtoi"] = {"white": 10.0, "flicker": 1e7}
    _, found = noise.sources(p, 28, 15, case["kvco"], ring)
    assert found["ring_bias_via_vtoi"]["group"] == "bias"
    assert found["ring_tails"]["group"] == "ring"


def test_filter_resistor_reaches_the_output_through_vctrl():
    p = noise_params()
    case = trim.nominal_case(p, 28, 4, 15)
    freq = noise.grid()
    _, found = noise.sources(p, 28, 15, case["kvco"], ring_case(), freq)
    gain = noise.loop_transfers(p, 28, case["kvco"], case["current"], freq)["open"]
    expected = (np.abs(1 / (1 + gain)) ** 2 * case["kvco"] ** 2 * np.abs(noise.vtoi_response(p, freq)) ** 2
                * p["noise"]["filter_v2_hz"] * np.abs(noise.resistor_to_vctrl(p, freq)) ** 2 / freq ** 2)
    assert found["filter_resistor"]["s_phi"] == pytest.approx(expected, rel=1e-9)
    # at low offsets the resistor sees C1 / (C1 + C2) of its voltage
    divider = np.abs(noise.resistor_to_vctrl(p, [1e3]))[0]
    assert divider == pytest.approx(p["filter"]["c1_f"] / (p["filter"]["c1_f"] + p["filter"]["c2_f"]), rel=1e-3)


def test_missing_or_garbled_inputs_fail():
    p = noise_params()
    case = trim.nominal_case(p, 28, 4, 15)
    ring = ring_case()

    # a ring group without flicker, or with a NaN
    broken = copy.deepcopy(ring)
    del broken["groups"]["tails"]["flicker"]
    with pytest.raises(ValueError):
        noise.estimate(p, 28, 15, case["kvco"], broken)
    broken = copy.deepcopy(ring)
    broken["groups"]["loads"]["white"] = float("nan")
    with pytest.raises(ValueError):
        noise.estimate(p, 28, 15, case["kvco"], broken)
    with pytest.raises(ValueError):
        noise.estimate(p, 28, 15, case["kvco"], {})

    # a source without a group
    freq, found = noise.sources(p, 28, 15, case["kvco"], ring)
    del found["pump"]["group"]
    with pytest.raises(ValueError):
        noise.combine(freq, found, F0)

    # no noise fit, or a garbled one
    bare = planning_params("tt")
    with pytest.raises(ValueError):
        noise.estimate(bare, 28, 15, case["kvco"], ring)
    garbled = copy.deepcopy(p)
    garbled["noise"]["vtune"]["bias_v2_hz"][3] = float("nan")
    with pytest.raises(ValueError):
        params.validate(garbled)
    garbled = copy.deepcopy(p)
    del garbled["noise"]["edges"]["pfd_s2_hz"]
    with pytest.raises(ValueError):
        params.validate(garbled)


# fit readers

def raw_file(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_read_noise_groups_devices(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xa.m1.nmos", "onoise_n.xa.m1.nmos_flicker",
             "onoise_n.xb.m2.pmos", "onoise_rtop", "onoise_spectrum"]
    a, b, top = 3e-9, 4e-9, 1e-9
    total = math.sqrt(a ** 2 + b ** 2 + top ** 2)
    rows = [[f, total / 2, a, a / 2, b, top, total] for f in (1e3, 1e4, 1e5)]
    frequency, spectrum, gain, devices = fit.read_noise(raw_file(tmp_path / "good.raw", names, rows))
    groups = fit.noise_groups(devices, ["xa", "xb"])
    assert groups["xa"] == pytest.approx([a ** 2] * 3)
    assert groups["xb"] == pytest.approx([b ** 2] * 3)
    assert groups["other"] == pytest.approx([top ** 2] * 3)
    assert gain == pytest.approx([2.0] * 3)


def test_read_noise_fails_on_a_short_or_inconsistent_file(tmp_path):
    names = ["frequency", "inoise_spectrum", "onoise_n.xa.m1.nmos", "onoise_spectrum"]
    rows = [[f, 1e-9, 3e-9, 5e-9] for f in (1e3, 1e4)]
    with pytest.raises(ValueError):
        fit.read_noise(raw_file(tmp_path / "sum.raw", names, rows))
    path = tmp_path / "short.raw"
    text = open(raw_file(path, names, [[f, 1e-9, 3e-9, 3e-9] for f in (1e3, 1e4)])).read()
    path.write_text(text[:-20])
    with pytest.raises(ValueError):
        fit.read_noise(str(path))
    with pytest.raises(ValueError):
        fit.read_noise(str(tmp_path / "missing.raw"))


def test_slew_of_a_known_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 0.2 * np.sin(2 * math.pi * 1e9 * t)
    assert fit.slew(t, v, 0.0) == pytest.approx(0.2 * 2 * math.pi * 1e9, rel=1e-3)
    with pytest.raises(ValueError):
        fit.slew(t, v, 0.5)


def test_vtoi_response_takes_the_fitted_vtune():
    # two poles and a zero: the fitted response, and the old one pole when there is no fit
    p = noise_params()
    freq = np.array([1e3, 3.3e6, 90e6])
    one = noise.vtoi_response(p, freq)
    assert one == pytest.approx(1 / (1 + 1j * freq / p["vtoi"]["pole_hz"]), rel=1e-12)
    re, im = -27e6, 85.9e6
    vtune = {"poles_hz": [[re, im], [re, -im]], "zeros_hz": [[-200e6, 0.0]], "dc": 0.4}
    p["vtoi"] = {"pole_hz": 60e6, "vtune": vtune, "vtail": vtune}
    params.validate(p)
    s = 1j * freq
    expected = (1 - s / -200e6) / ((1 - s / complex(re, im)) * (1 - s / complex(re, -im)))
    got = noise.vtoi_response(p, freq)
    print(f"noise: fitted vtoi {abs(got[2]):.3f} at 90 MHz, one pole {abs(one[2]):.3f}")
    assert got == pytest.approx(expected, rel=1e-9)
    assert abs(got[2]) > 1.5
