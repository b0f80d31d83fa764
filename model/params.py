"""Model parameter file"""
import json
import math

import numpy as np

BANDS = 16
STRINGS = ("generator", "corner", "source")
NUMBERS = ("ref_hz", "vdd", "vdd_logic")
GROUPS = {
    "taps_v": ("vmid", "vlo", "vhi"),
    "filter": ("r_ohm", "c1_f", "c2_f"),
    "vtoi": ("pole_hz",),
    "divider": ("delay_s",),
    "pfd": ("reset_s",),
}
NOISE_EDGES = ("buffer_s2_hz", "divider_s2_hz", "pfd_s2_hz", "output_s2_hz")
POSITIVE = {("filter", "r_ohm"), ("filter", "c1_f"), ("filter", "c2_f"), ("vtoi", "pole_hz")}
LOCKDET = ("early_s", "late_s")
VTOI_RESPONSES = ("vtune", "vtail")
VTOI_ORDER = 8
SENSITIVITY = ("vctrl_v", "dfdvtune_hz_per_v", "dfdvtail_hz_per_v", "dvtune_dvctrl", "dvtail_dvctrl",
               "oscillator_hz_per_v")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{where}: {value!r} is not finite")
    return float(value)


def _numbers(values, where, length=None):
    if not isinstance(values, list):
        raise ValueError(f"{where}: expected a list, got {type(values).__name__}")
    if length is not None and len(values) != length:
        raise ValueError(f"{where}: {len(values)} values, expected {length}")
    return [_number(v, f"{where}[{k}]") for k, v in enumerate(values)]


def _group(p, name):
    if name not in p:
        raise ValueError(f"missing key {name}")
    if not isinstance(p[name], dict):
        raise ValueError(f"{name}: expected an object")
    return p[name]


def validate(p):
    """Check a parameter dict against the file contract and return it."""
    if not isinstance(p, dict):
        raise ValueError("parameters: expected a JSON object")

    # check scalars
    for key in STRINGS:
        if key not in p:
            raise ValueError(f"missing key {key}")
        if not isinstance(p[key], str) or not p[key]:
            raise ValueError(f"{key}: expected a non-empty string")
    for key in NUMBERS:
        if key not in p:
            raise ValueError(f"missing key {key}")
        if _number(p[key], key) <= 0:
            raise ValueError(f"{key}: must be positive")

    # check grouped numbers
    for name, keys in GROUPS.items():
        group = _group(p, name)
        for key in keys:
            if key not in group:
                raise ValueError(f"missing key {name}.{key}")
            value = _number(group[key], f"{name}.{key}")
            if (name, key) in POSITIVE and value <= 0:
                raise ValueError(f"{name}.{key}: must be positive")
            if value < 0:
                raise ValueError(f"{name}.{key}: must not be negative")

    # check the band grid
    if "bands" not in p:
        raise ValueError("missing key bands")
    bands = p["bands"]
    if not isinstance(bands, list) or not 1 <= len(bands) <= BANDS:
        raise ValueError(f"bands: expected a list of 1 to {BANDS} bands")
    seen = set()
    for entry in bands:
        if not isinstance(entry, dict):
            raise ValueError("bands: each entry must be an object")
        for key in ("band", "vctrl_v", "freq_hz"):
            if key not in entry:
                raise ValueError(f"missing key bands[].{key}")
        band = entry["band"]
        if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
            raise ValueError(f"bands: band {band!r} is not a code 0 to {BANDS - 1}")
        if band in seen:
            raise ValueError(f"bands: band {band} appears twice")
        seen.add(band)
        where = f"bands[{band}]"
        vctrl = _numbers(entry["vctrl_v"], where + ".vctrl_v")
        freq = _numbers(entry["freq_hz"], where + ".freq_hz", len(vctrl))
        if len(vctrl) < 2:
            raise ValueError(f"{where}: needs two or more points")
        if any(b <= a for a, b in zip(vctrl, vctrl[1:])):
            raise ValueError(f"{where}: vctrl_v must rise")
        if any(f <= 0 for f in freq):
            raise ValueError(f"{where}: frequencies must be positive")

    # check the pump table
    pump = _group(p, "pump")
    for key in ("code", "current_a"):
        if key not in pump:
            raise ValueError(f"missing key pump.{key}")
    codes = pump["code"]
    if not isinstance(codes, list) or len(codes) < 2:
        raise ValueError("pump.code: needs two or more codes")
    for c in codes:
        if isinstance(c, bool) or not isinstance(c, int) or not 0 <= c <= 31:
            raise ValueError(f"pump.code: {c!r} is not a code 0 to 31")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("pump.code: codes must rise")
    currents = _numbers(pump["current_a"], "pump.current_a", len(codes))
    if any(i < 0 for i in currents):
        raise ValueError("pump.current_a: currents must not be negative")
    if "offset_c" in pump:
        _number(pump["offset_c"], "pump.offset_c")
    _vtoi(p["vtoi"])
    if "lockdet" in p:
        _lockdet(_group(p, "lockdet"))
    if "noise" in p:
        _noise(_group(p, "noise"))
    return p


def _lockdet(group):
    """Check lockdet's measured window: both edges positive, and the run that measured them."""
    for key in LOCKDET:
        if key not in group:
            raise ValueError(f"missing key lockdet.{key}")
        if _number(group[key], f"lockdet.{key}") <= 0:
            raise ValueError(f"lockdet.{key}: must be positive")
    if not isinstance(group.get("source"), str) or not group["source"]:
        raise ValueError("lockdet.source: expected a non-empty string")


def _roots(values, where):
    """[re, im] pairs in Hz as complex numbers, complex ones in conjugate pairs."""
    if not isinstance(values, list):
        raise ValueError(f"{where}: expected a list of [re, im] pairs")
    roots = [complex(*_numbers(v, f"{where}[{k}]", 2)) for k, v in enumerate(values)]
    for root in roots:
        if root.imag != 0 and roots.count(root) != roots.count(root.conjugate()):
            raise ValueError(f"{where}: {root} has no conjugate")
    return roots


def _response(group, where):
    """Check one fitted response: stable, distinct poles, fewer zeros, a DC gain."""
    if not isinstance(group, dict):
        raise ValueError(f"{where}: expected an object")
    for key in ("poles_hz", "zeros_hz", "dc"):
        if key not in group:
            raise ValueError(f"missing key {where}.{key}")
    poles = _roots(group["poles_hz"], f"{where}.poles_hz")
    zeros = _roots(group["zeros_hz"], f"{where}.zeros_hz")
    if not 1 <= len(poles) <= VTOI_ORDER:
        raise ValueError(f"{where}.poles_hz: {len(poles)} poles, expected 1 to {VTOI_ORDER}")
    if len(zeros) >= len(poles):
        raise ValueError(f"{where}.zeros_hz: {len(zeros)} zeros, fewer than the {len(poles)} poles expected")
    if any(pole.real >= 0 for pole in poles):
        raise ValueError(f"{where}.poles_hz: a pole is not in the left half plane")
    if any(zero == 0 for zero in zeros):
        raise ValueError(f"{where}.zeros_hz: a zero at the origin leaves no DC gain")

    # the model takes the response apart into one mode a pole
    for k, pole in enumerate(poles):
        if any(abs(pole - other) <= 1e-9 * abs(pole) for other in poles[k + 1:]):
            raise ValueError(f"{where}.poles_hz: the pole at {pole} is repeated")
    if _number(group["dc"], f"{where}.dc") == 0:
        raise ValueError(f"{where}.dc: must not be zero")


def _vtoi(vtoi):
    """Check the fitted vtune and vtail responses, both or neither, and
    the measured points if present."""
    present = [key for key in VTOI_RESPONSES if key in vtoi]
    if present and len(present) != len(VTOI_RESPONSES):
        missing = next(key for key in VTOI_RESPONSES if key not in vtoi)
        raise ValueError(f"missing key vtoi.{missing}")
    for key in present:
        _response(vtoi[key], f"vtoi.{key}")
    if "sensitivity" in vtoi:
        if not present:
            raise ValueError("vtoi.sensitivity: the ring's sensitivities need vtune's and vtail's fits")
        _sensitivity(vtoi)
    if "measured" in vtoi:
        measured = vtoi["measured"]
        if not isinstance(measured, dict) or "frequency_hz" not in measured:
            raise ValueError("missing key vtoi.measured.frequency_hz")
        grid = _numbers(measured["frequency_hz"], "vtoi.measured.frequency_hz")
        if len(grid) < 2 or grid[0] <= 0 or any(b <= a for a, b in zip(grid, grid[1:])):
            raise ValueError("vtoi.measured.frequency_hz: needs two or more rising, positive frequencies")
        for key in VTOI_RESPONSES:
            if key not in measured:
                raise ValueError(f"missing key vtoi.measured.{key}")
            values = measured[key]
            if not isinstance(values, list) or len(values) != len(grid):
                raise ValueError(f"vtoi.measured.{key}: expected {len(grid)} [re, im] pairs")
            for k, value in enumerate(values):
                _numbers(value, f"vtoi.measured.{key}[{k}]", 2)


def _sensitivity(vtoi):
    """Check the ring's frequency sensitivities and that, weighted by vtoi's
    DC gains, they give a frequency that rises with vctrl."""
    group = vtoi["sensitivity"]
    if not isinstance(group, dict):
        raise ValueError("vtoi.sensitivity: expected an object")
    band = group.get("band")
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise ValueError(f"vtoi.sensitivity.band: {band!r} is not a code 0 to {BANDS - 1}")
    for key in SENSITIVITY:
        if key not in group:
            raise ValueError(f"missing key vtoi.sensitivity.{key}")
        if _number(group[key], f"vtoi.sensitivity.{key}") == 0:
            raise ValueError(f"vtoi.sensitivity.{key}: must not be zero")
    if group["oscillator_hz_per_v"] < 0:
        raise ValueError("vtoi.sensitivity.oscillator_hz_per_v: must be positive")
    tune, tail = _weights(vtoi)
    if not tune + tail > 0:
        raise ValueError(f"vtoi.sensitivity: df/dvtune and df/dvtail give {(tune + tail) / 1e6:.1f} MHz/V at DC, "
                         "not a frequency that rises with vctrl")


def _weights(vtoi):
    """Each path's part of the oscillator gain at DC in Hz/V, vtune's and
    vtail's. vtune's fit is stored negated, so its part is -df/dvtune
    times its DC gain."""
    group = vtoi["sensitivity"]
    return (-group["dfdvtune_hz_per_v"] * vtoi["vtune"]["dc"], group["dfdvtail_hz_per_v"] * vtoi["vtail"]["dc"])


def _spectrum(values, where, length):
    spectrum = _numbers(values, where, length)
    if any(v < 0 for v in spectrum):
        raise ValueError(f"{where}: a spectrum must not be negative")
    return spectrum


def _noise(noise):
    """Check the noise fit: spectra on one rising frequency grid."""
    for key in ("temp_c", "vctrl_v", "filter_v2_hz"):
        if key not in noise:
            raise ValueError(f"missing key noise.{key}")
        _number(noise[key], f"noise.{key}")
    if noise["filter_v2_hz"] <= 0:
        raise ValueError("noise.filter_v2_hz: must be positive")
    if "frequency_hz" not in noise:
        raise ValueError("missing key noise.frequency_hz")
    grid = _numbers(noise["frequency_hz"], "noise.frequency_hz")
    if len(grid) < 2 or grid[0] <= 0 or any(b <= a for a, b in zip(grid, grid[1:])):
        raise ValueError("noise.frequency_hz: needs two or more rising, positive frequencies")

    # pump table
    pump = noise.get("pump")
    if not isinstance(pump, dict):
        raise ValueError("missing key noise.pump")
    for key in ("code", "pump_a2_hz", "bias_a2_hz"):
        if key not in pump or not isinstance(pump[key], list):
            raise ValueError(f"missing key noise.pump.{key}")
    codes = pump["code"]
    if len(codes) < 2 or any(isinstance(c, bool) or not isinstance(c, int) for c in codes):
        raise ValueError("noise.pump.code: needs two or more whole codes")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("noise.pump.code: codes must rise")
    for key in ("pump_a2_hz", "bias_a2_hz"):
        if len(pump[key]) != len(codes):
            raise ValueError(f"noise.pump.{key}: one spectrum a code")
        for code, values in zip(codes, pump[key]):
            _spectrum(values, f"noise.pump.{key}[code {code}]", len(grid))

    # vtune and edges
    vtune = noise.get("vtune")
    if not isinstance(vtune, dict):
        raise ValueError("missing key noise.vtune")
    for key in ("bias_v2_hz", "vtoi_v2_hz"):
        if key not in vtune:
            raise ValueError(f"missing key noise.vtune.{key}")
        _spectrum(vtune[key], f"noise.vtune.{key}", len(grid))
    if "gain" not in vtune or _number(vtune["gain"], "noise.vtune.gain") <= 0:
        raise ValueError("noise.vtune.gain: missing or not positive")
    edges = noise.get("edges")
    if not isinstance(edges, dict):
        raise ValueError("missing key noise.edges")
    for key in NOISE_EDGES:
        if key not in edges:
            raise ValueError(f"missing key noise.edges.{key}")
        _spectrum(edges[key], f"noise.edges.{key}", len(grid))


def load(path):
    """Read and check one corner's parameter file."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    try:
        p = json.loads(text, parse_constant=lambda name: float(name))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    try:
        return validate(p)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error


def dump(p, path):
    """Check and write a parameter file."""
    validate(p)
    with open(path, "w") as f:
        json.dump(p, f, indent=1, allow_nan=False)
        f.write("\n")


def band_codes(p):
    """Codes of the bands that the file holds, in order."""
    return sorted(entry["band"] for entry in p["bands"])


def band_points(p, band):
    for entry in p["bands"]:
        if entry["band"] == band:
            return np.asarray(entry["vctrl_v"], float), np.asarray(entry["freq_hz"], float)
    raise ValueError(f"no band {band} in the parameters, which hold bands {', '.join(map(str, band_codes(p)))}")


def _extend(x, xs, ys):
    """Piecewise-linear interpolation, end segments extended."""
    x = np.asarray(x, float)
    y = np.interp(x, xs, ys)
    low = (ys[1] - ys[0]) / (xs[1] - xs[0])
    high = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    y = np.where(x < xs[0], ys[0] + low * (x - xs[0]), y)
    y = np.where(x > xs[-1], ys[-1] + high * (x - xs[-1]), y)
    return float(y) if y.ndim == 0 else y


def frequency(p, band, vctrl):
    """Oscillator frequency of a band at vctrl, in Hz."""
    vs, fs = band_points(p, band)
    return _extend(vctrl, vs, fs)


def gain(p, band, vctrl):
    """Local oscillator gain of a band at vctrl (slope of its segment), in Hz/V."""
    vs, fs = band_points(p, band)
    slopes = np.diff(fs) / np.diff(vs)
    index = np.clip(np.searchsorted(vs, np.asarray(vctrl, float), side="right") - 1, 0, len(slopes) - 1)
    k = slopes[index]
    return float(k) if np.ndim(k) == 0 else k


def lockdet_window(p):
    """Edges of lockdet's window in seconds, (early, late): a phase error e,
    the fdiv edge less the reference edge, reads inside for -early < e < late."""
    if "lockdet" not in p:
        raise ValueError("the parameters carry no lockdet window")
    _lockdet(_group(p, "lockdet"))
    return float(p["lockdet"]["early_s"]), float(p["lockdet"]["late_s"])


def in_window(window, phase_error_s):
    """lockdet's decision on one cycle's phase error, with window from lockdet_window."""
    early, late = window
    return -early < phase_error_s < late


def pump_current(p, code):
    """Pump current of a code, in A. Code 0 is off."""
    codes = np.asarray(p["pump"]["code"], float)
    currents = np.asarray(p["pump"]["current_a"], float)
    current = _extend(code, codes, currents)
    return np.where(np.asarray(code) == 0, 0.0, current) if np.ndim(code) else (0.0 if code == 0 else current)


def response_modes(group):
    """Poles and residues in rad/s of a fitted response normalised to
    unity at DC, so that H(s) is the sum of residue / (s - pole)."""
    poles = [2 * math.pi * complex(*pair) for pair in group["poles_hz"]]
    zeros = [2 * math.pi * complex(*pair) for pair in group["zeros_hz"]]
    scale = np.prod([-pole for pole in poles]) / np.prod([-zero for zero in zeros])
    modes = []
    for k, pole in enumerate(poles):
        others = np.prod([pole - other for j, other in enumerate(poles) if j != k])
        modes.append((complex(pole), complex(scale * np.prod([pole - zero for zero in zeros]) / others)))
    return modes


def vtoi_weights(p):
    """vtune's and vtail's shares of the oscillator gain at DC, adding to one."""
    tune, tail = _weights(p["vtoi"])
    return tune / (tune + tail), tail / (tune + tail)


def vtoi_modes(p):
    """Modes of vtoi's response from vctrl to the oscillator's control,
    unity at DC. With the ring's sensitivities it is

        H(s) = (df/dvtune Hvtune(s) + df/dvtail Hvtail(s)) / K(0)

    with Hvtune and Hvtail the responses of vtune and vtail to vctrl and
    K(0) the oscillator gain they give at DC; without them it is vtune's
    fitted response alone, or the one pole of an older fit."""
    vtoi = p["vtoi"]
    if "sensitivity" in vtoi:
        weights = vtoi_weights(p)
        return [(pole, weight * residue) for weight, key in zip(weights, VTOI_RESPONSES)
                for pole, residue in response_modes(vtoi[key])]
    if "vtune" in vtoi:
        return response_modes(vtoi["vtune"])
    wp = 2 * math.pi * vtoi["pole_hz"]
    return [(complex(-wp), complex(wp))]


def modes_response(modes, freq):
    s = 2j * math.pi * np.asarray(freq, float)
    return sum(residue / (s - pole) for pole, residue in modes)


def vtoi_response(p, freq):
    """vtoi's response at the given frequencies, unity at DC."""
    return modes_response(vtoi_modes(p), freq)
