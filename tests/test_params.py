"""Model parameter file"""
import json
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import params  # noqa: E402

# planning figures of the first transistor loop, per corner
PLANNING = {
    "tt": dict(scale=1.0, gain=0.286, r=3.0e3, cap=1.0, pole=60e6, delay=0.6e-9, vdd=1.8, vdd_logic=1.2),
    "ss": dict(scale=0.93, gain=0.262, r=4.32e3, cap=1.1, pole=40e6, delay=0.8e-9, vdd=1.71, vdd_logic=1.14),
    "ff": dict(scale=1.06, gain=0.299, r=2.04e3, cap=0.9, pole=90e6, delay=0.5e-9, vdd=1.89, vdd_logic=1.26),
}


def planning_params(corner="tt"):
    """A parameter set from the planning numbers: band 4 near 2.8 GHz at tt, bands
    about 4.4 % apart, and a gain about 4 % above its vmid value at 0.3 V and 4 %
    below it at 1.3 V."""
    c = PLANNING[corner]
    vctrl = [0.3 + 0.1 * k for k in range(11)]
    bands = []
    for band in range(16):
        centre = c["scale"] * 3.35e9 * 0.957 ** band
        freq = [centre * (1 + c["gain"] * (v - 0.8) - 0.012 * (v - 0.8) ** 2) for v in vctrl]
        bands.append({"band": band, "vctrl_v": vctrl, "freq_hz": freq})
    unit = 16.5e-6 * 3.0e3 / c["r"]
    codes = [1, 2, 4, 8, 16, 31]
    return {
        "generator": "tests/test_params.py planning_params (planning numbers, not a fit)",
        "corner": corner, "source": "planning", "ref_hz": 1e8,
        "vdd": c["vdd"], "vdd_logic": c["vdd_logic"],
        "taps_v": {"vmid": 0.80, "vlo": 0.55, "vhi": 1.05},
        "bands": bands,
        "pump": {"code": codes, "current_a": [unit * k for k in codes]},
        "filter": {"r_ohm": c["r"], "c1_f": 75e-12 * c["cap"], "c2_f": 2.5e-12 * c["cap"]},
        "vtoi": {"pole_hz": c["pole"]},
        "divider": {"delay_s": c["delay"]},
        "pfd": {"reset_s": 0.15e-9},
        "lockdet": {"early_s": 150e-12, "late_s": 150e-12, "source": "planning window, not measured"},
    }


def write(tmp_path, p, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(p))
    return str(path)


def test_round_trip(tmp_path):
    p = planning_params("ss")
    path = str(tmp_path / "ss.json")
    params.dump(p, path)
    q = params.load(path)
    assert q["filter"]["r_ohm"] == pytest.approx(4.32e3)
    assert len(q["bands"]) == 16
    print("params: dump and load agree")


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        params.load(str(tmp_path / "absent.json"))


def test_garbled_json(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(planning_params())[:-40])
    with pytest.raises(ValueError, match="not JSON"):
        params.load(str(path))


@pytest.mark.parametrize("group,key", [(None, "ref_hz"), (None, "generator"), ("filter", "r_ohm"),
                                       ("vtoi", "pole_hz"), ("divider", "delay_s"), ("taps_v", "vhi"),
                                       ("pump", "current_a"), (None, "bands")])
def test_missing_key(tmp_path, group, key):
    p = planning_params()
    del (p[group] if group else p)[key]
    with pytest.raises(ValueError, match=f"missing key .*{key}"):
        params.load(write(tmp_path, p))


@pytest.mark.parametrize("value", ["NaN", "Infinity", "-Infinity"])
def test_non_finite(tmp_path, value):
    text = json.dumps(planning_params()).replace('"r_ohm": 3000.0', f'"r_ohm": {value}')
    assert value in text
    path = tmp_path / "nonfinite.json"
    path.write_text(text)
    with pytest.raises(ValueError, match="not finite"):
        params.load(str(path))


def test_wrong_type(tmp_path):
    p = planning_params()
    p["filter"]["c1_f"] = "75p"
    with pytest.raises(ValueError, match="not a number"):
        params.load(write(tmp_path, p))


def test_falling_band(tmp_path):
    p = planning_params()
    p["bands"][5]["vctrl_v"] = list(reversed(p["bands"][5]["vctrl_v"]))
    with pytest.raises(ValueError, match="must rise"):
        params.load(write(tmp_path, p))


def test_band_missing(tmp_path):
    p = planning_params()
    p["bands"][3]["band"] = 4
    with pytest.raises(ValueError, match="twice"):
        params.validate(p)


def test_some_bands_are_a_valid_file(tmp_path):
    p = planning_params()
    p["bands"] = [entry for entry in p["bands"] if entry["band"] in (2, 3, 8)]
    q = params.load(write(tmp_path, p))
    assert params.band_codes(q) == [2, 3, 8]
    assert params.frequency(q, 3, 0.8) == pytest.approx(params.frequency(planning_params(), 3, 0.8))
    with pytest.raises(ValueError, match="no band 5 in the parameters, which hold bands 2, 3, 8"):
        params.frequency(q, 5, 0.8)


@pytest.mark.parametrize("count", [0, 17])
def test_band_list_length(tmp_path, count):
    p = planning_params()
    p["bands"] = (p["bands"] * 2)[:count]
    with pytest.raises(ValueError, match="1 to 16 bands"):
        params.load(write(tmp_path, p))


def test_frequency_interpolates_and_extends():
    p = planning_params()
    p["bands"][2] = {"band": 2, "vctrl_v": [0.4, 0.6, 1.0], "freq_hz": [2.0e9, 2.2e9, 2.3e9]}
    assert params.frequency(p, 2, 0.5) == pytest.approx(2.1e9)
    assert params.frequency(p, 2, 0.8) == pytest.approx(2.25e9)
    assert params.frequency(p, 2, 0.3) == pytest.approx(1.9e9)
    assert params.frequency(p, 2, 1.2) == pytest.approx(2.35e9)
    assert params.gain(p, 2, 0.5) == pytest.approx(1e9)
    assert params.gain(p, 2, 0.9) == pytest.approx(0.25e9)


def test_pump_current_interpolates_in_code():
    p = planning_params()
    p["pump"] = {"code": [1, 2, 4, 8, 16, 31], "current_a": [16e-6, 33e-6, 66e-6, 132e-6, 264e-6, 500e-6]}
    assert params.pump_current(p, 3) == pytest.approx(49.5e-6)
    assert params.pump_current(p, 12) == pytest.approx(198e-6)
    assert params.pump_current(p, 0) == 0.0
    print("params: pump code 12 gives", params.pump_current(p, 12))


def test_garbled_pump_offset_fails():
    import copy
    p = copy.deepcopy(planning_params())
    p["pump"]["offset_c"] = 2e-15
    params.validate(p)
    for bad in ("2 fC", float("nan"), None):
        p["pump"]["offset_c"] = bad
        with pytest.raises(ValueError, match="offset_c"):
            params.validate(p)


def fitted_vtoi():
    pair = [[-27e6, 85.9e6], [-27e6, -85.9e6]]
    return {"pole_hz": 60e6, "vtune": {"poles_hz": pair, "zeros_hz": [[-200e6, 0.0]], "dc": 0.4},
            "vtail": {"poles_hz": [[-50e6, 0.0]] + pair, "zeros_hz": [], "dc": 0.1},
            "measured": {"frequency_hz": [1e5, 1e6], "vtune": [[0.4, 0.0], [0.4, -0.01]],
                         "vtail": [[0.1, 0.0], [0.1, -0.002]]}}


def test_fitted_vtoi_round_trip(tmp_path):
    p = planning_params()
    p["vtoi"] = fitted_vtoi()
    q = params.load(write(tmp_path, p))
    assert q["vtoi"]["vtune"]["poles_hz"][1] == [-27e6, -85.9e6]
    response = params.vtoi_response(q, [0.0, 90e6])
    assert response[0] == pytest.approx(1.0)
    assert abs(response[1]) > 1.5
    print(f"params: fitted vtoi peaks at {abs(response[1]):.2f} at 90 MHz")


@pytest.mark.parametrize("change, message", [
    (lambda v: v.pop("vtail"), "missing key vtoi.vtail"),
    (lambda v: v["vtune"].pop("poles_hz"), "missing key vtoi.vtune.poles_hz"),
    (lambda v: v["vtune"].pop("dc"), "missing key vtoi.vtune.dc"),
    (lambda v: v["vtune"].update(poles_hz=[[-27e6, 85.9e6]]), "no conjugate"),
    (lambda v: v["vtune"].update(poles_hz=[[27e6, 85.9e6], [27e6, -85.9e6]]), "left half plane"),
    (lambda v: v["vtune"].update(poles_hz=[["-27M", 85.9e6], [-27e6, -85.9e6]]), "not a number"),
    (lambda v: v["vtune"].update(poles_hz=[[-27e6]]), "expected 2"),
    (lambda v: v["vtune"].update(poles_hz=-27e6), "expected a list"),
    (lambda v: v["vtune"].update(zeros_hz=[[-1e8, 0.0], [-2e8, 0.0]]), "fewer than"),
    (lambda v: v["vtune"].update(zeros_hz=[[0.0, 0.0]]), "origin"),
    (lambda v: v["vtail"].update(poles_hz=[[-5e7, 0.0], [-5e7, 0.0]]), "repeated"),
    (lambda v: v["vtail"].update(dc=0), "must not be zero"),
    (lambda v: v["measured"].update(vtail=[[0.1, 0.0]]), "expected 2"),
    (lambda v: v["measured"].pop("frequency_hz"), "missing key vtoi.measured.frequency_hz"),
])
def test_garbled_vtoi_fails(tmp_path, change, message):
    p = planning_params()
    p["vtoi"] = fitted_vtoi()
    change(p["vtoi"])
    with pytest.raises(ValueError, match=message):
        params.load(write(tmp_path, p))


def sensitivity(tune=-2.66e9, tail=1.83e9):
    return {"band": 3, "vctrl_v": 0.7205, "dfdvtune_hz_per_v": tune, "dfdvtail_hz_per_v": tail,
            "dvtune_dvctrl": -0.3225, "dvtail_dvctrl": 0.0515, "oscillator_hz_per_v": 9.53e8}


def normalised(group, freq):
    """A fitted response at freq from its poles and zeros, unity at DC."""
    f = np.asarray(freq, dtype=float)
    value = np.ones(f.shape, dtype=complex)
    for zero in group["zeros_hz"]:
        value *= 1 - 1j * f / complex(*zero)
    for pole in group["poles_hz"]:
        value /= 1 - 1j * f / complex(*pole)
    return value


def test_sensitivities_weight_vtail_into_vtoi():
    p = planning_params()
    p["vtoi"] = dict(fitted_vtoi(), sensitivity=sensitivity())
    freq = np.array([0.0, 1e6, 3.3e6, 30e6, 90e6])

    # vtune's fit is stored negated, so its part is -df/dvtune times 0.4
    tune, tail = 2.66e9 * 0.4, 1.83e9 * 0.1
    assert params.vtoi_weights(p) == pytest.approx((tune / (tune + tail), tail / (tune + tail)), rel=1e-12)
    expected = (tune * normalised(p["vtoi"]["vtune"], freq) + tail * normalised(p["vtoi"]["vtail"], freq)) / (tune + tail)
    got = params.vtoi_response(p, freq)
    print(f"params: vtail takes {100 * tail / (tune + tail):.1f} % at DC, weighted response "
          f"{abs(got[3]):.3f} at 30 MHz against vtune's {abs(normalised(p['vtoi']['vtune'], [30e6])[0]):.3f}")
    assert got[0] == pytest.approx(1.0, abs=1e-12)
    assert np.max(np.abs(got - expected)) < 1e-9

    # a reversed df/dvtail moves the response, and a zero one leaves vtune's
    p["vtoi"]["sensitivity"]["dfdvtail_hz_per_v"] = -1.83e9
    assert np.max(np.abs(params.vtoi_response(p, freq) - expected)) > 1e-3
    p["vtoi"]["sensitivity"]["dfdvtail_hz_per_v"] = 1e-9
    assert np.max(np.abs(params.vtoi_response(p, freq) - normalised(p["vtoi"]["vtune"], freq))) < 1e-9


@pytest.mark.parametrize("change, message", [
    (lambda v: v["sensitivity"].pop("dfdvtail_hz_per_v"), "missing key vtoi.sensitivity.dfdvtail_hz_per_v"),
    (lambda v: v["sensitivity"].update(dfdvtune_hz_per_v=0.0), "must not be zero"),
    (lambda v: v["sensitivity"].update(dfdvtune_hz_per_v="-2.66 GHz/V"), "not a number"),
    (lambda v: v["sensitivity"].update(dfdvtune_hz_per_v=float("nan")), "not finite"),
    (lambda v: v["sensitivity"].update(dfdvtune_hz_per_v=2.66e9), "rises with vctrl"),
    (lambda v: v["sensitivity"].update(oscillator_hz_per_v=-9.53e8), "must be positive"),
    (lambda v: v["sensitivity"].update(band=True), "not a code"),
    (lambda v: v.update(sensitivity=[-2.66e9, 1.83e9]), "expected an object"),
    (lambda v: [v.pop("vtune"), v.pop("vtail")], "need vtune's and vtail's fits"),
])
def test_garbled_sensitivity_fails(tmp_path, change, message):
    p = planning_params()
    p["vtoi"] = dict(fitted_vtoi(), sensitivity=sensitivity())
    params.load(write(tmp_path, p))
    change(p["vtoi"])
    with pytest.raises(ValueError, match=message):
        params.load(write(tmp_path, p))
