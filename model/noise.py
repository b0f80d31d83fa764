"""Loop noise and jitter"""
import math

import numpy as np

from model import loop, params

BAND_HZ = (1e4, 5e7)
POINTS = 400

# The reference is not part of the IP. It is taken as a 100 MHz source whose phase noise
# is a flat -150 dBc/Hz floor, and every figure that includes it says so.
REFERENCE_HZ = 1e8
REFERENCE_FLOOR_DBC = -150.0
ASSUMPTION = "reference taken as a 100 MHz source with a -150 dBc/Hz floor"
ESTIMATE = "estimate from simulated sensitivities and device noise"

GROUPS = ("ring", "pump", "bias", "filter", "reference", "divider", "pfd", "buffer")


def grid(band=BAND_HZ, points=POINTS):
    return np.geomspace(band[0], band[1], points)


def _spectrum(values, length, where):
    values = np.asarray(values, dtype=float)
    if values.shape != (length,):
        raise ValueError(f"{where}: {values.size} values, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{where}: a value is NaN or infinite")
    if np.any(values < 0):
        raise ValueError(f"{where}: a spectrum must not be negative")
    return values


def _frequencies(freq):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or not np.all(np.isfinite(freq)):
        raise ValueError("frequencies: needs two or more finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rise")
    return freq


def integrated_jitter(freq, s_phi, f0):
    """rms jitter in seconds of a phase noise over the span of freq.

    S_phi(f) is the single-sided spectrum of the output phase in rad^2/Hz,
    and L(f) = S_phi(f) / 2. At the output frequency f0 the jitter is
    sigma_t = sqrt(2 * integral L(f) df) / (2 pi f0). The integral runs in
    log frequency, so that a 1/f^3 spectrum on a geometric grid is exact
    to well under 1 %.
    """
    freq = _frequencies(freq)
    s_phi = _spectrum(s_phi, freq.size, "phase noise")
    if not f0 > 0:
        raise ValueError(f"output frequency {f0} is not positive")
    level = s_phi / 2
    variance = 2 * np.trapezoid(level * freq, np.log(freq))
    return math.sqrt(variance) / (2 * math.pi * f0)


def resample(freq, source_freq, spectrum):
    """A spectrum at other frequencies, log-log between its points and
    held flat beyond its ends."""
    source_freq = _frequencies(source_freq)
    spectrum = _spectrum(spectrum, source_freq.size, "spectrum")
    x = np.log(np.asarray(freq, dtype=float))
    if np.all(spectrum > 0):
        return np.exp(np.interp(x, np.log(source_freq), np.log(spectrum)))
    return np.interp(x, np.log(source_freq), spectrum)


def aliased(freq, source_freq, spectrum, rate):
    """Spectrum below rate/2 of a continuous noise read once a period (an
    edge time): the spectrum itself there, and all of its power above
    rate/2 folded back evenly."""
    source_freq = np.asarray(source_freq, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    fine = np.geomspace(rate / 2, max(source_freq[-1], rate), 2000)
    above = np.trapezoid(resample(fine, source_freq, spectrum) * fine, np.log(fine))
    return resample(freq, source_freq, spectrum) + 2 * above / rate


def windowed(freq, source_freq, spectrum, rate, fraction):
    """Spectrum below rate/2 of a continuous current noise that reaches the
    output only during a pulse of the given fraction of each period.

    The pulse train has Fourier coefficients c_k = d sinc(k d), so the
    output holds d^2 S(f) and, from each harmonic, |c_k|^2 S(k rate). The
    coefficients add up to d, so the harmonics beyond the spectrum's end
    take its last value.
    """
    if not 0 < fraction <= 1:
        raise ValueError(f"on-time fraction {fraction} is not in (0, 1]")
    source_freq = np.asarray(source_freq, dtype=float)
    harmonics = np.arange(1, max(int(source_freq[-1] / rate), 1) + 1)
    weights = (fraction * np.sinc(harmonics * fraction)) ** 2
    folded = 2 * np.sum(weights * resample(harmonics * rate, source_freq, spectrum))
    rest = fraction - fraction ** 2 - 2 * np.sum(weights)
    folded += max(rest, 0.0) * resample([source_freq[-1]], source_freq, spectrum)[0]
    return fraction ** 2 * resample(freq, source_freq, spectrum) + folded


def loop_transfers(p, n, kvco, current, freq):
    """Transfers to the output phase of the sampled loop at N: oscillator
    noise through 1/(1+G), reference-side phase through N G/(1+G), pump
    current through (2 pi N / Icp) G/(1+G)."""
    gain = loop.sampled_gain(p, n, kvco, current, freq)
    closed = gain / (1 + gain)
    return {"vco": 1 / (1 + gain), "reference": n * closed, "pump": 2 * math.pi * n / current * closed,
            "open": gain}


def vtoi_response(p, freq):
    """vtoi's response from vctrl to the oscillator's control, unity at DC,
    as the loop model takes it: vtune's and vtail's responses weighted by
    df/dvtune and df/dvtail where the parameters hold them."""
    return params.vtoi_response(p, freq)


def resistor_to_vctrl(p, freq):
    """Voltage at vctrl per volt of noise in series with R: C2 against the
    R-C1 leg, with the pump's high impedance."""
    f = p["filter"]
    r, c1, c2 = f["r_ohm"], f["c1_f"], f["c2_f"]
    s = 2j * math.pi * np.asarray(freq, float)
    return c1 / (c1 + c2) / (1 + s * r * c1 * c2 / (c1 + c2))


def free_running(kvco_hz_per_v, freq, voltage_v2_hz):
    """Free-running phase noise of the oscillator driven by a noise
    voltage on its control: S_phi = K^2 S_v / f^2."""
    return np.abs(kvco_hz_per_v) ** 2 * voltage_v2_hz / np.asarray(freq, float) ** 2


def ring_groups(result):
    """The ring's source groups, {name: {"white": h2, "flicker": h3}}, from
    the ring noise run. Each must hold both finite, non-negative numbers."""
    groups = result.get("groups") if isinstance(result, dict) else None
    if not isinstance(groups, dict) or not groups:
        raise ValueError("the ring noise run gives no source groups")
    checked = {}
    for name, entry in groups.items():
        if not isinstance(name, str) or not name.strip():
            raise ValueError(f"ring group {name!r} has no name")
        if not isinstance(entry, dict) or "white" not in entry or "flicker" not in entry:
            raise ValueError(f"ring group {name}: needs white and flicker")
        values = []
        for key in ("white", "flicker"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ValueError(f"ring group {name}: {key} {value!r} is not a finite, non-negative number")
            values.append(float(value))
        checked[name] = {"white": values[0], "flicker": values[1]}
    return checked


def ring_source(name):
    """Source name and group of one of the ring run's groups."""
    return "ring_" + "_".join(name.split()), "bias" if "bias" in name else "ring"


def free_ring(freq, entry):
    """Free-running phase noise h2/f^2 + h3/f^3 of one ring group."""
    return entry["white"] / freq ** 2 + entry["flicker"] / freq ** 3


def pump_spectra(noise, code):
    """The pump's and its bias's current noise with both pairs on, at a
    code between those run, interpolated in code."""
    table = noise["pump"]
    codes = np.asarray(table["code"], float)
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"code {code} is outside the noise runs' codes {table['code']}")
    spectra = {}
    for key in ("pump_a2_hz", "bias_a2_hz"):
        rows = np.asarray(table[key], float)
        spectra[key] = np.array([np.interp(code, codes, rows[:, k]) for k in range(rows.shape[1])])
    return spectra["pump_a2_hz"], spectra["bias_a2_hz"]


def sources(p, n, code, kvco, ring, freq=None):
    """Each source's phase noise at the output in rad^2/Hz, closed loop, as
    {name: {"group": group, "s_phi": spectrum}}. The bias block reaches the
    ring through vtoi, which the ring run holds, and the pump, which is
    taken here."""
    freq = grid() if freq is None else _frequencies(freq)
    noise = p.get("noise")
    if not isinstance(noise, dict):
        raise ValueError("the parameters hold no noise fit")
    params.validate(p)
    fitted = np.asarray(noise["frequency_hz"], float)
    ref = p["ref_hz"]
    f0 = n * ref
    current = float(params.pump_current(p, code))
    if not current > 0:
        raise ValueError(f"code {code} gives no pump current")
    shape = loop_transfers(p, n, kvco, current, freq)
    vco, reference, pump = (np.abs(shape[k]) ** 2 for k in ("vco", "reference", "pump"))
    found = {}

    # ring, free-running
    for name, entry in ring_groups(ring).items():
        source, group = ring_source(name)
        found[source] = {"group": group, "s_phi": vco * free_ring(freq, entry)}

    # filter resistor, through vtoi and the oscillator
    vctrl = noise["filter_v2_hz"] * np.abs(resistor_to_vctrl(p, freq)) ** 2
    found["filter_resistor"] = {"group": "filter",
                                "s_phi": vco * free_running(kvco * vtoi_response(p, freq), freq, vctrl)}

    # pump current during the reset pulse
    # The pump's own net charge at zero phase error is cancelled in lock by a wider pulse on one
    # side, so that time is added to the reset pulse at the full noise of both pairs.
    own, bias = pump_spectra(noise, code)
    fraction = min((p["pfd"]["reset_s"] + abs(p["pump"].get("offset_c", 0.0)) / current) * ref, 1.0)
    found["pump"] = {"group": "pump", "s_phi": pump * windowed(freq, fitted, own, ref, fraction)}
    found["bias_pump"] = {"group": "bias", "s_phi": pump * windowed(freq, fitted, bias, ref, fraction)}

    # reference and the edges at the PFD
    if ref != REFERENCE_HZ:
        raise ValueError(f"the reference noise is taken at {REFERENCE_HZ / 1e6:.0f} MHz, not {ref / 1e6:g} MHz")
    floor = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)
    found["reference"] = {"group": "reference", "s_phi": reference * floor}
    for name, key in (("divider_edges", "divider_s2_hz"), ("pfd_edges", "pfd_s2_hz"), ("buffer_loop", "buffer_s2_hz")):
        timing = aliased(freq, fitted, noise["edges"][key], ref)
        found[name] = {"group": name.split("_")[0], "s_phi": reference * (2 * math.pi * ref) ** 2 * timing}

    # I and Q buffers, outside the loop, both edges of each cycle
    timing = aliased(freq, fitted, noise["edges"]["output_s2_hz"], 2 * f0)
    found["buffer_output"] = {"group": "buffer", "s_phi": (2 * math.pi * f0) ** 2 * timing}
    return freq, found


def combine(freq, found, f0):
    """Total phase noise and jitter, and each source's jitter alone and
    share of the total variance."""
    freq = _frequencies(freq)
    if not found:
        raise ValueError("no noise sources")
    total = np.zeros(freq.size)
    alone = {}
    for name, source in found.items():
        if not isinstance(source, dict) or not isinstance(source.get("group"), str) or not source["group"]:
            raise ValueError(f"source {name} has no group")
        if source["group"] not in GROUPS:
            raise ValueError(f"source {name}: group {source['group']!r} is not one of {', '.join(GROUPS)}")
        spectrum = _spectrum(source.get("s_phi"), freq.size, f"source {name}")
        total += spectrum
        alone[name] = integrated_jitter(freq, spectrum, f0)
    jitter = integrated_jitter(freq, total, f0)
    if not jitter > 0:
        raise ValueError("the sources add up to no jitter")
    share = {name: (value / jitter) ** 2 for name, value in alone.items()}
    return {"frequency_hz": freq, "total": total, "jitter_s": jitter, "alone_s": alone, "share": share}


def estimate(p, n, code, kvco, ring, freq=None):
    """Jitter estimate at N: every source shaped by the closed loop and summed."""
    freq, found = sources(p, n, code, kvco, ring, freq)
    result = combine(freq, found, n * p["ref_hz"])
    result["sources"] = found
    return result


def l_dbc(s_phi):
    """L(f) in dBc/Hz from S_phi in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, float) / 2, 1e-300))


def record(result, n, f0, corner, run, source):
    """The phase noise by source, for the plot. source names where the
    fitted blocks came from (schematic or extracted layout)."""
    return {
        "run": run, "corner": corner, "source": source, "n": n, "f0_hz": f0, "kind": ESTIMATE,
        "assumption": ASSUMPTION,
        "frequency_hz": result["frequency_hz"].tolist(),
        "l_dbc_hz": {name: l_dbc(source["s_phi"]).round(3).tolist() for name, source in result["sources"].items()},
        "groups": {name: source["group"] for name, source in result["sources"].items()},
        "total_l_dbc_hz": l_dbc(result["total"]).round(3).tolist(),
        "jitter_ps": result["jitter_s"] * 1e12,
        "alone_ps": {name: value * 1e12 for name, value in result["alone_s"].items()},
    }
