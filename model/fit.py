#!/usr/bin/env python3
"""Model fit"""
import argparse
import math
import os
import resource
import subprocess
import sys

import numpy as np
from scipy import optimize

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, ROOT)
from model import loop, params, trim  # noqa: E402

# import the package first, because the bench folder holds a model.py of its own
sys.path.append(BENCHES)
import measure  # noqa: E402
import ringnoise  # noqa: E402
import thermal  # noqa: E402
import vco  # noqa: E402
from corner_header import CORNERS  # noqa: E402
from run_deck import prepare  # noqa: E402

REF_HZ = 1.0e8
RATES = {2.0e9: (5, 0, 0), 2.4e9: (6, 1, 0), 2.8e9: (7, 0, 1)}
WINDOW = (vco.VLOW, vco.VHIGH)
PUMP_CODES = (1, 8, 14, 20, 26, 31)
FILTER_SWEEP = (1e3, 3e9, 10)
VTOI_SWEEP = (1e5, 1e10, 20)
VTOI_FIT_HZ = 3e8
VTOI_CHECK_HZ = 3e7
VTOI_LIMITS = (2.0, 2.0)
VTOI_ORDERS = [(poles, zeros) for poles in range(1, 9) for zeros in range(poles)]
CROSSOVER_HZ = 3.3e6
FILTER_RESIDUAL = 0.02
DIVIDER_SETTLE = 1.5e-9
DIVIDER_RUN = 15e-9
DIVIDER_AGREEMENT = 1.5e-12
PFD_STEP = 4e-12
PFD_SKEW = 0.5e-9
PFD_SKEW_TOLERANCE = 50e-12
PFD_PULSE = 2.5e-9
NOISE_SWEEP = (1e3, 2e10, 5)
NOISE_CODES = (1, 8, 14, 20, 26, 31)
DIVIDER_GATES = 3
PFD_GATES = 6
BUFFER_RETRY_V = 0.05
STEPPING_FAILED = ("gmin stepping failed", "source stepping failed")
SECOND_START_RISE = 0.5
# the parameter files that the lock detector bench writes its measured window into
LOCKDET_PARAMS = os.path.join(ROOT, "tests", "cases", "params_{corner}.json")
BOLTZMANN = 1.380649e-23

BIAS = ("xbias bias_en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp "
        "vswing vmid vlo vhi vdda 0 bias")
ENABLE = "vbias_en bias_ens 0 {vdd_logic}\nrbias_en bias_ens bias_en 1k"
CHAIN = vco.KEPT + ("xdiv2", "xc2c", "xdiv567")
CHAIN_PORTS = vco.PORTS.replace("vdda", "nsel0 nsel1 fdiv vdda vddd")


def run_spice(run_dir, name, text):
    """Run one deck in batch mode and return its output. A non-zero exit
    or an ngspice error raises RuntimeError.

    When gmin and source stepping both fail, the deck runs once more with
    its npn13G2 thermal nodes started at a small rise instead of zero. The
    failure moves from deck to deck with the first guess of those nodes (at
    ff and -40 C the divider deck failed from zero and converged from
    0.5 K), so a second start is the cheapest cure. A third start, after a
    second failure of both, takes the KLU solver.
    """
    try:
        return run_once(run_dir, name, text)
    except RuntimeError as error:
        log = read_text(os.path.join(run_dir, name + ".log")).lower()
        lines = thermal.thermal_lines(text)
        if not lines or not all(marker in log for marker in STEPPING_FAILED):
            raise
        for line in lines:
            text = text.replace(line, thermal.raised_nodeset(line, SECOND_START_RISE))
        os.replace(os.path.join(run_dir, name + ".log"), os.path.join(run_dir, name + "_first_start.log"))
        print(f"fit: {name}: {error}; run again with the thermal nodes at {SECOND_START_RISE:g} K", flush=True)
        try:
            return run_once(run_dir, name, text)
        except RuntimeError as again:
            log = read_text(os.path.join(run_dir, name + ".log")).lower()
            if ".options sparse" in text.lower() or not all(marker in log for marker in STEPPING_FAILED):
                raise
            error = again

        # Run a third time with KLU. At ff the divider deck's operating point hung on the sparse
        # solver's pivot order: a 1 MOhm resistor from vdda to vss inside vtoi made both starts fail,
        # and KLU converged with no stepping. Noise decks keep the sparse solver, as KLU breaks .noise.
        title, rest = text.split("\n", 1)
        os.replace(os.path.join(run_dir, name + ".log"), os.path.join(run_dir, name + "_second_start.log"))
        print(f"fit: {name}: {error}; run again with the KLU solver", flush=True)
        return run_once(run_dir, name, f"{title}\n.options klu\n{rest}")


def run_once(run_dir, name, text):
    os.makedirs(run_dir, exist_ok=True)
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", os.path.join(BENCHES, "spiceinit"))
    result = subprocess.run(["ngspice", "-b", path], cwd=run_dir, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = os.path.join(run_dir, name + ".log")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0 or "Error" in result.stdout:
        raise RuntimeError(f"{name}: ngspice failed, see {log}")
    return result.stdout


def fresh(run_dir, name):
    """Path of an output file, removed so that a stale copy is never read."""
    path = os.path.join(run_dir, name)
    if os.path.exists(path):
        os.remove(path)
    return path


def read_text(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def read_values(text, names):
    """Values printed as 'fit: NAME = NUMBER'. Every name must appear exactly
    once with a finite number."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("fit: "):
            continue
        key, sep, value = line[5:].partition(" = ")
        if not sep:
            raise ValueError(f"line not understood: {line!r}")
        key = key.strip()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{key}: {value.strip()!r} is not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{key}: {value.strip()} is not finite")
        if key in found:
            raise ValueError(f"{key} is printed twice")
        found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return {name: found[name] for name in names}


def deck(title, header, netlist, body, control):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f"{body}\n.control\nset wr_singlescale\nset wr_vecnames\n{control}\n.endc\n.end\n")


# measurements on traces and tables

def filter_elements(frequency, admittance):
    """R, C1 and C2 of the loop filter from its admittance at vctrl,
    Y = jwC2 + jwC1 / (1 + jwRC1), by a least-squares fit."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 10 or admittance.shape != frequency.shape:
        raise ValueError("the filter's admittance needs ten or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise ValueError("the filter's admittance holds a NaN or infinite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    omega = 2 * math.pi * frequency

    # start from the low and high frequency asymptotes
    total = admittance[0].imag / omega[0]
    if total <= 0 or np.max(admittance.real) <= 0:
        raise ValueError("the admittance is not that of a capacitive filter")
    r0 = 1 / np.max(admittance.real)
    c2 = max(admittance[-1].imag / omega[-1], total * 1e-3)
    start = np.log([r0, max(total - c2, total * 1e-3), c2])

    def model(x):
        r, c1, c2 = np.exp(x)
        return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)

    def residual(x):
        error = (model(x) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    fit = optimize.least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(fit.x))))
    if worst > FILTER_RESIDUAL:
        raise ValueError(f"the series RC with a shunt C leaves {100 * worst:.1f}% of the admittance unfitted")
    r, c1, c2 = (float(v) for v in np.exp(fit.x))
    return r, c1, c2


def rational_fit(frequency, response, top=VTOI_FIT_HZ, check=VTOI_CHECK_HZ, limits=VTOI_LIMITS,
                 orders=VTOI_ORDERS):
    """Poles and zeros in Hz (complex, s / 2 pi) of a rational function,
    unity at DC, fitted to response divided by its lowest-frequency point
    up to top. Each order is started by Sanathanan-Koerner iteration and
    refined by least squares on log-magnitude and phase, and the lowest
    order within half the limits (magnitude %, phase degrees) over the
    whole range is kept, else the closest. A fit that misses by more than
    the limits below check, or has a pole in the right half plane, raises."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 10 or response.shape != frequency.shape:
        raise ValueError("the response needs ten or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the response holds a NaN or infinite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    dc = response[0]
    if dc == 0 or abs(dc.imag) > math.tan(math.radians(1)) * abs(dc.real):
        raise ValueError(f"lowest-frequency response {dc:.3g} is not real, so it is no DC value")
    inside = frequency <= top
    if frequency[inside][-1] < 0.9 * top or frequency[0] > check / 10:
        raise ValueError(f"the sweep does not cover {check / 10:.3g} to {top:.3g} Hz")
    f, h = frequency[inside], response[inside] / dc.real
    s = 1j * f / top

    # linearised fit, each pass weighted by the last denominator
    def start(poles, zeros):
        denominator = np.ones(f.size, complex)
        for _ in range(30):
            weight = 1 / np.abs(denominator * h)
            columns = [s ** k for k in range(1, zeros + 1)] + [-h * s ** k for k in range(1, poles + 1)]
            matrix = np.array(columns).T * weight[:, None]
            target = (h - 1) * weight
            x = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]), np.concatenate([target.real, target.imag]),
                                rcond=None)[0]
            denominator = np.polyval(np.r_[x[zeros:][::-1], 1.0], s)
        return x

    def model(x, zeros):
        return np.polyval(np.r_[x[:zeros][::-1], 1.0], s) / np.polyval(np.r_[x[zeros:][::-1], 1.0], s)

    def errors(x, zeros, below=np.inf):
        ratio = model(x, zeros)[f <= below] / h[f <= below]
        return float(np.max(np.abs(np.abs(ratio) - 1)) * 100), float(np.max(np.abs(np.angle(ratio, deg=True))))

    # fit each order and keep the lowest good enough
    fits = []
    for poles, zeros in orders:
        if f.size < 2 * (poles + zeros) + 2:
            continue
        x = start(poles, zeros)

        def residual(x):
            ratio = np.log(model(x, zeros) / h)
            return np.concatenate([ratio.real, ratio.imag])

        # skip an order whose start lands on a zero of the model
        if not np.all(np.isfinite(residual(x))):
            continue
        x = optimize.least_squares(residual, x, xtol=1e-14, ftol=1e-14, gtol=1e-14).x
        found = {"poles_hz": top * np.roots(np.r_[x[zeros:][::-1], 1.0]),
                 "zeros_hz": top * np.roots(np.r_[x[:zeros][::-1], 1.0]) if zeros else np.array([], complex)}
        if np.any(found["poles_hz"].real >= 0):
            continue
        found["errors"] = errors(x, zeros)
        found["check_errors"] = errors(x, zeros, check)
        found["score"] = max(e / limit for e, limit in zip(found["errors"], limits))
        fits.append(found)
        if found["score"] <= 0.5:
            break
    if not fits:
        raise ValueError("no order gives a stable fit")
    best = fits[-1] if fits[-1]["score"] <= 0.5 else min(fits, key=lambda fit: fit["score"])
    magnitude, phase = best["check_errors"]
    if magnitude > limits[0] or phase > limits[1]:
        raise ValueError(f"the best fit misses by {magnitude:.2f} % and {phase:.2f} degrees below "
                         f"{check / 1e6:g} MHz, more than {limits[0]:g} % or {limits[1]:g} degrees")
    best["dc"] = float(dc.real)
    return best


def rational_response(fitted, frequency):
    """A fitted rational function at the given frequencies, unity at DC."""
    s = 1j * np.asarray(frequency, dtype=float)
    value = np.ones(s.shape, complex)
    for zero in fitted["zeros_hz"]:
        value *= 1 - s / zero
    for pole in fitted["poles_hz"]:
        value /= 1 - s / pole
    return value


def lag_pole(fitted, at=CROSSOVER_HZ):
    """The one pole in Hz with the fitted response's phase lag at a frequency."""
    lag = -float(np.angle(rational_response(fitted, [at])[0]))
    if not 0 < lag < math.pi / 2:
        raise ValueError(f"the fitted response lags by {math.degrees(lag):.1f} degrees at {at / 1e6:g} MHz, "
                         "not 0 to 90")
    return at / math.tan(lag)


def roots_json(roots):
    """Roots as [re, im] pairs, real ones first, each complex one followed by its conjugate."""
    roots = [complex(root) for root in roots]
    real = sorted((root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root)), key=abs)
    upper = sorted((root for root in roots if root.imag > 1e-9 * abs(root)), key=abs)
    pairs = [[float(re), 0.0] for re in real]
    for root in upper:
        pairs += [[float(root.real), float(root.imag)], [float(root.real), -float(root.imag)]]
    if len(pairs) != len(roots):
        raise ValueError("the roots do not come in conjugate pairs")
    return pairs


def chain_delay(output_edge, stages):
    """Delay from the first stage's edge to output_edge, found by walking
    back through the chain: at each stage, the last crossing before the
    edge it drives. stages lists the crossing times of each stage's
    input, last stage first."""
    edge = float(output_edge)
    for number, crossings in enumerate(stages):
        crossings = np.asarray(crossings, dtype=float)
        earlier = crossings[crossings < edge]
        if earlier.size == 0:
            raise ValueError(f"stage {number}: no crossing before {edge:.4e} s")
        edge = float(earlier[-1])
    return float(output_edge) - edge


def pulses(t, v, level):
    """(start, width) of each complete high pulse of v about level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            found.append((float(rise), float(after[0] - rise)))
    return found


def pump_table(rows):
    """Mean of the UP (sourced) and DN (sunk) current of each code, from
    rows of (code, up, dn) with ngspice's sign for the current into the
    held vctrl source: UP pushes current in, so up is positive and dn
    negative."""
    codes, currents = [], []
    for code, up, dn in rows:
        if not up > 0:
            raise ValueError(f"code {code}: UP gives {up:.3e} A, it must source current into vctrl")
        if not dn < 0:
            raise ValueError(f"code {code}: DN gives {dn:.3e} A, it must sink current from vctrl")
        codes.append(int(code))
        currents.append((up - dn) / 2)
    if len(codes) < 2 or any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("the pump table needs two or more rising codes")
    return codes, currents


# block runs

def fit_taps(run_dir, header, netlist, vdd, vdd_logic):
    """vmid, vlo and vhi of the bias block at its operating point."""
    body = f"vdda vdda 0 {vdd}\n{ENABLE.format(vdd_logic=vdd_logic)}\n{BIAS}"
    values = fresh(run_dir, "taps.values")
    control = "op\n" + "\n".join(f'echo "fit: {n} = $&v({n})" >> {values}' for n in ("vmid", "vlo", "vhi"))
    run_spice(run_dir, "taps", deck("fit taps", header, netlist, body, control))
    taps = read_values(read_text(values), ["vmid", "vlo", "vhi"])
    if not WINDOW[0] < taps["vlo"] < taps["vmid"] < taps["vhi"] < WINDOW[1]:
        raise RuntimeError(f"taps {taps} are not in order inside the control window")
    return taps


def fit_pump(run_dir, header, netlist, vdd, vdd_logic, vmid, codes=PUMP_CODES):
    """Pump current of each code from DC operating points with UP and then
    DN held on, the pump biased from the bias block and vctrl held at vmid.
    Each operating point converges only through gmin stepping (about 1.5 s),
    so the codes between those listed are left to interpolation."""
    body = "\n".join([
        f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd_logic}", ENABLE.format(vdd_logic=vdd_logic), BIAS,
        f"vctrl vctrl 0 {vmid:.5f}", f"ven en 0 {vdd_logic}",
        "vup up 0 0", f"vupb upb 0 {vdd_logic}", "vdn dn 0 0", f"vdnb dnb 0 {vdd_logic}",
        *[f"vic{k} ic{k} 0 0" for k in range(5)],
        "xpump up upb dn dnb ic0 ic1 ic2 ic3 ic4 en ib_cp vctrl vdda vddd 0 cpump"])
    high = f"{vdd_logic}"
    values = fresh(run_dir, "pump.values")
    steps = []
    for code in codes:
        steps += [f"alter vic{k} dc = {high if (code >> k) & 1 else 0}" for k in range(5)]
        for name, levels in (("up", (high, 0, 0, high)), ("dn", (0, high, high, 0))):
            steps += [f"alter v{pin} dc = {level}" for pin, level in zip(("up", "upb", "dn", "dnb"), levels)]
            steps += ["op", f'echo "fit: {name}{code} = $&i(vctrl)" >> {values}']
    run_spice(run_dir, "pump", deck("fit pump", header, netlist, body, "\n".join(steps)))
    found = read_values(read_text(values), [f"{name}{code}" for code in codes for name in ("up", "dn")])
    return pump_table([(code, found[f"up{code}"], found[f"dn{code}"]) for code in codes])


def fit_filter(run_dir, header, netlist, vdd, vdd_logic, vctrl=0.8):
    """R, C1 and C2 fitted to an AC run of the filter's admittance at vctrl."""
    start, stop, points = FILTER_SWEEP
    wave = fresh(run_dir, "filter.txt")
    body = f"vf vctrl 0 dc {vctrl:.5f} ac 1\nxfilter vctrl vz 0 lfilter"
    control = f"ac dec {points} {start:g} {stop:g}\nlet y = -i(vf)\nwrdata {wave} real(y) imag(y)"
    run_spice(run_dir, "filter", deck("fit filter", header, netlist, body, control))
    frequency, vectors = measure.read_wrdata(wave, ["real(y)", "imag(y)"])
    return filter_elements(frequency, vectors["real(y)"] + 1j * vectors["imag(y)"])


def oscillator_body(run_dir, netlist, vdd, vdd_logic, vctrl, band):
    """The oscillator bench's circuit at its operating point, vctrl driven
    with an AC source."""
    top = vco.oscillator_top(os.path.join(run_dir, "tekquad_vco.sp"))
    levels = [("bias_en", 1), ("bypass", 0)] + [(f"b{k}", (band >> k) & 1) for k in range(4)]
    return "\n".join([f".include {top}", f"vdda vdda 0 {vdd}", f"vctrl vctrl 0 dc {vctrl:.5f} ac 1",
                      *[f"v{n} {n}s 0 {vdd_logic * level}\nr{n} {n}s {n} 1k" for n, level in levels],
                      "xosc bias_en bypass b0 b1 b2 b3 ip in qp qn vctrl o1p o1n vdda 0 tekquad_vco",
                      *[f"c{n} {n} 0 60f" for n in ("ip", "in", "qp", "qn")],
                      f".nodeset v(xosc.d1p)={vdd - 0.2} v(xosc.d1n)={vdd - 0.6}",
                      "* zero temperature rise as the first guess of every npn13G2 thermal node",
                      thermal.nodeset_deck(netlist, f".include {top}", "tekquad_vco", "xosc")])


def fit_vtoi(run_dir, header, netlist, vdd, vdd_logic, vctrl=0.8, band=0):
    """vtoi's vtune and vtail responses to vctrl, from an AC run of vtoi
    driving the ring at its operating point inside the oscillator bench's
    circuit, each fitted by a rational function. Returns the group
    p["vtoi"]: both fits, the measured points and pole_hz, the one pole
    with vtune's phase lag at the loop's crossover."""
    start, stop, points = VTOI_SWEEP
    wave = fresh(run_dir, "vtoi.txt")
    body = oscillator_body(run_dir, netlist, vdd, vdd_logic, vctrl, band)
    control = (f"ac dec {points} {start:g} {stop:g}\nlet h = -v(xosc.vtune)\nlet g = v(xosc.vtail)\n"
               f"wrdata {wave} real(h) imag(h) real(g) imag(g)")
    run_spice(run_dir, "vtoi", deck("fit vtoi", header, netlist, body, control))
    names = ["real(h)", "imag(h)", "real(g)", "imag(g)"]
    frequency, vectors = measure.read_wrdata(wave, names)
    measured = {"vtune": vectors["real(h)"] + 1j * vectors["imag(h)"],
                "vtail": vectors["real(g)"] + 1j * vectors["imag(g)"]}
    return vtoi_group(frequency, measured)


def vtoi_group(frequency, measured):
    """Fit vtune's and vtail's responses and gather p["vtoi"]. vtune falls
    as vctrl rises, so its response comes in negated and must be positive
    at DC like the response of one pole."""
    frequency = np.asarray(frequency, dtype=float)
    group = {}
    for name in ("vtune", "vtail"):
        response = np.asarray(measured[name], dtype=complex)
        found = rational_fit(frequency, response)
        if name == "vtune" and not found["dc"] > 0:
            raise ValueError(f"vtune's negated DC gain {found['dc']:.3g} is not positive, so vtune rises with vctrl")
        normalised = response / found["dc"]
        peak = int(np.argmax(np.abs(normalised)))
        lag = -math.degrees(np.angle(rational_response(found, [CROSSOVER_HZ])[0]))
        magnitude, phase = found["errors"]
        check_magnitude, check_phase = found["check_errors"]
        # print vtune's DC gain with its own sign, as the ring's sensitivities are weighted by it
        sign, stored = (-1, ", stored negated") if name == "vtune" else (1, "")
        print(f"fit: {name}'s response to vctrl, DC gain {sign * found['dc']:+.4f}{stored}, peaks at "
              f"{abs(normalised[peak]):.2f} of DC at {frequency[peak] / 1e6:.1f} MHz, lags {lag:.2f} degrees at "
              f"{CROSSOVER_HZ / 1e6:g} MHz", flush=True)
        print(f"fit: {name} fitted with {len(found['poles_hz'])} poles "
              f"({', '.join(f'{p / 1e6:.1f}' for p in found['poles_hz'])} MHz) and {len(found['zeros_hz'])} zeros "
              f"({', '.join(f'{z / 1e6:.1f}' for z in found['zeros_hz']) or 'none'} MHz); worst error "
              f"{magnitude:.2f} % and {phase:.2f} degrees to {VTOI_FIT_HZ / 1e6:g} MHz, {check_magnitude:.2f} % "
              f"and {check_phase:.2f} degrees to {VTOI_CHECK_HZ / 1e6:g} MHz", flush=True)
        group[name] = {"poles_hz": roots_json(found["poles_hz"]), "zeros_hz": roots_json(found["zeros_hz"]),
                       "dc": found["dc"]}
        if name == "vtune":
            group["pole_hz"] = lag_pole(found)
    group["measured"] = {"frequency_hz": frequency.tolist()}
    for name in ("vtune", "vtail"):
        group["measured"][name] = [[float(v.real), float(v.imag)] for v in measured[name]]
    return group


def fit_sensitivity(run_dir, header, netlist, vdd, vdd_logic, band, vctrl, target=2.8e9):
    """The ring's frequency sensitivities to vtune and vtail at band and
    vctrl, with vtoi's DC gains and the oscillator's gain there, from the
    ring noise bench's runs with the ring held and with vtoi driving it."""
    circuit = ringnoise.Circuit(os.path.join(run_dir, "sensitivity"), header, netlist, band, vctrl, vdd, vdd_logic)
    bias, _ = circuit.operating_point(noise=False)
    found = ringnoise.ring_gains(circuit, bias, 1 / target, log=lambda text: print(f"fit: {text}", flush=True))
    return {"band": band, "vctrl_v": vctrl, "dfdvtune_hz_per_v": found["ring"]["tune"],
            "dfdvtail_hz_per_v": found["ring"]["tail"], "dvtune_dvctrl": found["control"]["tune"],
            "dvtail_dvctrl": found["control"]["tail"], "oscillator_hz_per_v": found["oscillator"]}


def fit_divider(run_dir, header, netlist, vdd, vdd_logic, band, vctrl, rate=2.8e9, edge=False):
    """Delay from a stage 2 crossing to the fdiv edge it causes, in the
    oscillator bench's circuit with the whole divider chain, the ring in
    band at vctrl, and fdiv loaded by the PFD's input. With edge, return
    (delay, fdiv's 20 to 80 % rise time)."""
    divide, nsel0, nsel1 = RATES[rate]
    period = 4 * divide / rate
    top = vco.cut_top(os.path.join(run_dir, "tekquad_chain.sp"), "tekquad_chain", CHAIN, CHAIN_PORTS)
    wave = fresh(run_dir, "divider.txt")
    step = 1 / (vco.STEPS_PER_CYCLE * rate)
    stop = max(DIVIDER_RUN, DIVIDER_SETTLE + 1.05 * period)
    levels = ([("bias_en", 1), ("bypass", 0), ("nsel0", nsel0), ("nsel1", nsel1)]
              + [(f"b{k}", (band >> k) & 1) for k in range(4)])

    # hold the dividers in a known state for the operating point
    # The second divider is held only 40 mV off balance, because cml2cmos is AC coupled with a
    # 3 ns time constant and a full swing held there moves its edges by 16 ps over the run.
    high, low, middle = vdd - 0.2, vdd - 0.6, vdd - 0.4
    body = "\n".join([f".include {top}", ".options method=trap rshunt=1e12", f"vdda vdda 0 {vdd}",
                      f"vddd vddd 0 {vdd_logic}",
                      f"vctrl vctrl 0 {vctrl:.5f}",
                      *[f"v{n} {n}s 0 {vdd_logic * level}\nr{n} {n}s {n} 1k" for n, level in levels],
                      "xosc bias_en bypass b0 b1 b2 b3 ip in qp qn vctrl o1p o1n nsel0 nsel1 fdiv vdda vddd 0 tekquad_chain",
                      *[f"c{n} {n} 0 60f" for n in ("ip", "in", "qp", "qn")],
                      "* the PFD's fdiv input, its reference high and its flops held in reset",
                      "xpfdload vddd fdiv 0 pu pub pd pdb pq pqd vddd 0 pfd",
                      "* zero temperature rise as the first guess of every npn13G2 thermal node",
                      thermal.nodeset_deck(netlist, f".include {top}", "tekquad_chain", "xosc"),
                      f".ic v(xosc.d1p)={high} v(xosc.d1n)={low} v(xosc.d2p)={middle + 0.02} v(xosc.d2n)={middle - 0.02} "
                      "v(xosc.ck)=0",
                      "ikick o1n o1p pulse(0 1m 0 10p 10p 20p 1)"])
    names = ["o2p", "o2n", "c2p", "c2n", "d1p", "d1n", "d2p", "d2n", "ck", "fdiv"]
    vectors = " ".join(f"v(xosc.{n})" if n != "fdiv" else "v(fdiv)" for n in names)
    control = f"tran {step:.4e} {stop:.4e} 0 {step:.4e}\nwrdata {wave} {vectors}"
    run_spice(run_dir, "divider", deck("fit divider", header, netlist, body, control))
    t, v = measure.read_wrdata(wave, vectors.split())
    if t[-1] < 0.999 * stop:
        raise RuntimeError(f"divider: the transient ended at {t[-1]:.3e} s of {stop:.3e} s")
    get = {n: v[f"v(xosc.{n})" if n != "fdiv" else "v(fdiv)"] for n in names}

    # walk back from the last two ck edges to the stage 2 crossings that started them
    # The cml2cmos coupling takes some 13 ns to settle from the held state, while the counter's
    # own delay holds from its first edge, so the two parts are timed apart.
    def both(p, n):
        return measure.crossings(t, get[p] - get[n], 0.0, "both", 0.05)
    clock = measure.crossings(t, get["ck"], vdd_logic / 2, "both")
    front = [chain_delay(edge, [both("d2p", "d2n"), both("d1p", "d1n"), both("c2p", "c2n"), both("o2p", "o2n")])
             for edge in measure.crossings(t, get["ck"], vdd_logic / 2, "rise")[-2:]]
    edges = measure.crossings(t, get["fdiv"], vdd_logic / 2, "rise")
    counter = [chain_delay(edge, [clock]) for edge in edges[edges > DIVIDER_SETTLE]]
    if len(front) < 2 or not counter:
        raise RuntimeError(f"divider: {len(front)} ck edges and {len(counter)} fdiv edges, two and one needed")
    for name, delays in (("ck", front), ("fdiv", counter)):
        if max(delays) - min(delays) > DIVIDER_AGREEMENT:
            raise RuntimeError(f"divider: delays to {name} {[f'{d * 1e12:.1f}' for d in delays]} ps disagree")
    delay = float(np.mean(front) + np.mean(counter))
    if edge:
        return delay, measure.rise_time(t, get["fdiv"], vdd_logic, after=DIVIDER_SETTLE)
    return delay


def fit_pfd(run_dir, header, netlist, vdd, vdd_logic):
    """Width of the PFD's reset pulse with ref and fb rising together, its
    outputs loaded by the pump's input inverters. Two more events with ref
    and then fb leading check that UP follows ref."""
    half = vdd_logic / 2
    # space the events 5 ns apart, because at ss an edge 0.25 ns after enable or after a reset is lost
    events = [(1.5e-9, 1.5e-9), (6.5e-9, 6.5e-9 + PFD_SKEW), (11.5e-9 + PFD_SKEW, 11.5e-9)]

    # keep the stop off the step grid, where ngspice wrote the last point twice
    stop = 15.81e-9

    # Hold both inputs high through the reset, as the loop's reference and fdiv are. With 1 ns pulses
    # the leading flip-flop's clock had fallen before the reset, which delayed its reset by 48 ps at
    # ff, 110 C and 1.71 V and read as a skewed UP.
    def source(name, starts):
        points = ["0 0"]
        for start in starts:
            points += [f"{start:.4e} 0", f"{start + 50e-12:.4e} {vdd_logic}",
                       f"{start + PFD_PULSE:.4e} {vdd_logic}", f"{start + PFD_PULSE + 50e-12:.4e} 0"]
        return f"v{name} {name}s 0 pwl({' '.join(points)})\nr{name} {name}s {name} 200"

    wave = fresh(run_dir, "pfd.txt")
    body = "\n".join([f"vddd vddd 0 {vdd_logic}", f"ven en 0 pwl(0 0 0.2n 0 0.25n {vdd_logic})",
                      source("ref", [r for r, _ in events]), source("fb", [f for _, f in events]),
                      "xpfd ref fb en up upb dn dnb qup qdn vddd 0 pfd",
                      "xlockdet qup qdn ref inwin vddd 0 lockdet",
                      f".ic v(xlockdet.xcapture.net6)={vdd_logic}",
                      *[f"xl{n} l{n} {n} vddd 0 sg13g2_inv_2" for n in ("up", "upb", "dn", "dnb")],
                      ".options method=trap"])
    control = f"tran {PFD_STEP:.3e} {stop:.3e} 0 {PFD_STEP:.3e}\nwrdata {wave} v(up) v(dn)"
    run_spice(run_dir, "pfd", deck("fit pfd", header, netlist, body, control))
    t, v = measure.read_wrdata(wave, ["v(up)", "v(dn)"])
    if t[-1] < 0.999 * stop:
        raise RuntimeError(f"pfd: the transient ended at {t[-1]:.3e} s of {stop:.3e} s")
    return reset_width(pulses(t, v["v(up)"], half), pulses(t, v["v(dn)"], half), events)


def carry_lockdet(corner, path=None):
    """lockdet's window at the corner, carried from the parameter file that
    the lock detector bench wrote it into. That bench's model_error row holds
    the file to the circuit at every corner, and measuring it here again
    would double its CPU time in every model run."""
    p = params.load(path or LOCKDET_PARAMS.format(corner=corner))
    params.lockdet_window(p)
    return dict(p["lockdet"])


def reset_width(up, dn, events, skew=PFD_SKEW, tolerance=PFD_SKEW_TOLERANCE):
    """Reset width from the UP and DN pulses of three events: both inputs
    together, ref leading by skew, fb leading by skew."""
    def near(found, at):
        hits = [width for start, width in found if at - 0.1e-9 <= start <= at + skew + 0.8e-9]
        if len(hits) != 1:
            raise ValueError(f"{len(hits)} pulses near {at:.3e} s, one expected")
        return hits[0]

    widths = [(near(up, min(r, f)), near(dn, min(r, f))) for r, f in events]
    (up0, dn0), (up1, dn1), (up2, dn2) = widths
    if abs((up1 - dn1) - skew) > tolerance:
        raise ValueError(f"with ref leading by {skew:.2e} s UP is {(up1 - dn1) * 1e12:.0f} ps wider than DN")
    if abs((dn2 - up2) - skew) > tolerance:
        raise ValueError(f"with fb leading by {skew:.2e} s DN is {(dn2 - up2) * 1e12:.0f} ps wider than UP")
    return (up0 + dn0) / 2


def tap_bands(ranges, vmid, targets=tuple(RATES)):
    """Bands whose frequency at vmid, interpolated from the window ends,
    brackets each target: the two the band search compares."""
    at_vmid = [low + (high - low) * (vmid - WINDOW[0]) / (WINDOW[1] - WINDOW[0]) for low, high in ranges]
    chosen = set()
    for target in targets:
        faster = [b for b, f in enumerate(at_vmid) if f >= target]
        slower = [b for b, f in enumerate(at_vmid) if f < target]
        if faster:
            chosen.add(max(faster))
        if slower:
            chosen.add(min(slower))
    return sorted(chosen)


def fit_bands(run_dir, header, netlist, vdd, vdd_logic, taps, every=False):
    """f(vctrl) at the window ends of the bands that the logic's search can
    read for 2.0, 2.4 and 2.8 GHz, or of every band with every, from the
    oscillator bench's circuit. A straight line between the ends predicts f
    at the bias taps within 0.3 % in the bands the search compares, so no
    tap is run. Returns the band list and the bench.

    Each band's run is timed from a guess made from the two bands before
    it, and its frequency moves by up to 8e-4 with that timing, so bands 0
    to the highest that the search reads are all run, in order, and every
    band reads exactly as in the full sweep. A count at vmid that may read
    either side of a decision is followed both ways, so that no band the
    logic reads is missing."""
    bench = vco.Bench(os.path.join(run_dir, "bands"), header, netlist)
    grid = {"ref_hz": REF_HZ, "taps_v": taps, "bands": []}

    def measured():
        return [{"band": band, "vctrl_v": [vco.VLOW, vco.VHIGH],
                 "freq_hz": [bench.results[(band, vco.VLOW)], bench.results[(band, vco.VHIGH)]]}
                for band in vco.BANDS if (band, vco.VLOW) in bench.results and (band, vco.VHIGH) in bench.results]

    def readings(n, band):
        if band not in params.band_codes(grid):
            vco.measure_bands(bench, band)
            grid["bands"] = measured()
        exact = loop.count(grid, n, band, taps["vmid"], trim.SEARCH_CYCLES)
        return trim.whole_counts(exact, trim.edge_error(n, edges=1))

    if every:
        vco.measure_ranges(bench)
        return measured(), bench
    for n in trim.DIVIDES:
        kept, read = trim.search(lambda band: readings(n, band))
        print(f"fit: N = {n}: the search reads bands {', '.join(map(str, read))} and keeps "
              f"{' or '.join(map(str, sorted(kept)))}", flush=True)
    return grid["bands"], bench


# noise runs

def read_raw(path):
    """Names and values of an ASCII raw file of real vectors."""
    lines = read_text(path).splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        start = lines.index("Values:") + 1
        names = [lines[first + k].split("\t")[2] for k in range(count)]
        values = [float(line.split()[-1]) for line in lines[start:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise ValueError(f"{path}: not an ASCII raw file ({error})") from None
    if len(values) != count * points or points < 2:
        raise ValueError(f"{path}: {len(values)} values, expected {count} x {points}")
    data = np.array(values).reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a vector holds a NaN or infinite value")
    return names, data


def read_noise(path):
    """Spectra of an ASCII raw file written from ngspice's noise1 plot, in
    V^2/Hz: (frequency, total, gain, {device: spectrum}), gain being the
    output over the input source. A device's own vector is its total, so
    the component vectors named after it are left out, and the devices
    must add up to the total within 1 %."""
    names, data = read_raw(path)
    column = {}
    for k, name in enumerate(names):
        column.setdefault(name, k)
    if names[0] != "frequency" or "onoise_spectrum" not in column or "inoise_spectrum" not in column:
        raise ValueError(f"{path}: no frequency, onoise_spectrum or inoise_spectrum vector")

    # keep one vector a device
    def component(name):
        return any(name[k] == "_" and name[:k] in column for k in range(len("onoise_") + 1, len(name)))

    devices = {name[len("onoise_"):]: data[:, k] ** 2 for name, k in column.items()
               if name.startswith("onoise_") and name != "onoise_spectrum" and not component(name)}
    total = data[:, column["onoise_spectrum"]] ** 2
    if not devices or not np.allclose(sum(devices.values()), total, rtol=0.01, atol=0):
        raise ValueError(f"{path}: the devices' spectra do not add up to the total")
    if np.any(data[:, column["inoise_spectrum"]] <= 0):
        raise ValueError(f"{path}: the input-referred noise is not positive")
    gain = np.sqrt(total) / data[:, column["inoise_spectrum"]]
    return data[:, 0], total, gain, devices


def noise_groups(devices, prefixes):
    """Sum of the device spectra under each instance prefix (xosc.xbias),
    the rest under "other". Device names carry their element letter first
    (n.xbias.xma.nsg13_hv_pmos)."""
    groups = {name: 0.0 for name in list(prefixes) + ["other"]}
    for device, spectrum in devices.items():
        path = device.split(".", 1)[1] if "." in device else device
        group = next((p for p in prefixes if path.startswith(p + ".")), "other")
        groups[group] = groups[group] + spectrum
    return {name: np.broadcast_to(np.asarray(value, float), next(iter(devices.values())).shape)
            for name, value in groups.items()}


def slew(t, v, level, after=0.0):
    """Mean magnitude of dv/dt where v crosses level, after a time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.flatnonzero((np.sign(v[:-1]) != np.sign(v[1:])) & (t[:-1] > after))
    if index.size < 2:
        raise ValueError(f"fewer than two crossings of {level:.3f} V after {after:.3e} s")
    rates = np.abs((v[index + 1] - v[index]) / (t[index + 1] - t[index]))
    if not np.all(np.isfinite(rates)) or np.any(rates <= 0):
        raise ValueError("a crossing has no finite slope")
    return float(np.mean(rates))


def thermal_nodeset(netlist, instances):
    """A .nodeset at zero temperature rise for every npn13G2 thermal node
    under the (instance, subcircuit) pairs."""
    texts = thermal.read_with_includes(netlist)
    nodes = [node for name, cell in instances for node in thermal.thermal_nodes(texts, cell, name)]
    return ".nodeset " + " ".join(f"v({node})=0" for node in nodes) if nodes else "* no npn13G2 thermal nodes"


def noise_deck(run_dir, name, header, netlist, body, output, source, sweep=NOISE_SWEEP, steps=("",)):
    """Run one noise analysis for each set of alter lines in steps and
    return the raw files. The noise runs use the sparse solver, because
    KLU gives wrong noise."""
    start, stop, points = sweep
    raws, control = [], ["set filetype=ascii"]
    for number, step in enumerate(steps):
        raws.append(fresh(run_dir, f"{name}{number}.raw"))
        control += [step, f"noise {output} {source} dec {points} {start:g} {stop:g} 1", "setplot noise1",
                    f"write {raws[-1]}", "destroy all"]
    run_spice(run_dir, name, deck(f"fit {name}", header, netlist, ".options sparse\n" + body,
                                  "\n".join(line for line in control if line)))
    return raws


def fit_pump_noise(run_dir, header, netlist, vdd, vdd_logic, vctrl, codes=NOISE_CODES):
    """Current noise into vctrl with UP and DN both on, as during the
    reset pulse in lock, at each code: the pump's own devices and the bias
    block's, which feeds ib_cp."""
    high = f"{vdd_logic}"
    body = "\n".join([
        f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd_logic}", ENABLE.format(vdd_logic=vdd_logic), BIAS,
        f"vctrl vhold 0 dc {vctrl:.5f} ac 1", "vsense vhold vctrl 0", "hsense isense 0 vsense 1",
        f"ven en 0 {vdd_logic}", f"vup up 0 {high}", "vupb upb 0 0", f"vdn dn 0 {high}", "vdnb dnb 0 0",
        *[f"vic{k} ic{k} 0 0" for k in range(5)],
        "xpump up upb dn dnb ic0 ic1 ic2 ic3 ic4 en ib_cp vctrl vdda vddd 0 cpump",
        thermal_nodeset(netlist, [("xbias", "bias")])])
    steps = ["\n".join(f"alter vic{k} dc = {high if (code >> k) & 1 else 0}" for k in range(5)) for code in codes]
    raws = noise_deck(run_dir, "pump_noise", header, netlist, body, "v(isense)", "vctrl", steps=steps)
    table = {"code": list(codes), "pump_a2_hz": [], "bias_a2_hz": []}
    for raw in raws:
        frequency, _, _, devices = read_noise(raw)
        groups = noise_groups(devices, ["xpump", "xbias"])
        table["pump_a2_hz"].append(groups["xpump"].tolist())
        table["bias_a2_hz"].append(groups["xbias"].tolist())
    return frequency, table


def fit_vtune_noise(run_dir, header, netlist, vdd, vdd_logic, vctrl, band):
    """Noise at vtune in the oscillator bench's circuit, the bias block's
    and vtoi's apart, and vtune's gain from vctrl at the lowest frequency.
    The ring's own noise run carries vtoi and the bias block through both
    vtune and vtail, so this is the check of its vtune path."""
    body = oscillator_body(run_dir, netlist, vdd, vdd_logic, vctrl, band)
    raw, = noise_deck(run_dir, "vtune_noise", header, netlist, body, "v(xosc.vtune)", "vctrl")
    frequency, _, gain, devices = read_noise(raw)
    groups = noise_groups(devices, ["xosc.xbias", "xosc.xvtoi"])
    return frequency, {"bias_v2_hz": groups["xosc.xbias"].tolist(), "vtoi_v2_hz": groups["xosc.xvtoi"].tolist(),
                       "gain": float(gain[0])}


def edge_noise(raw, group, input_slew):
    """Timing noise spectrum of one block at its switching point, in s^2/Hz:
    its own devices' output noise over the output slope that the input
    slew gives through the block's largest small-signal gain."""
    _, _, gain, devices = read_noise(raw)
    return noise_groups(devices, [group])[group] / (float(np.max(gain)) * input_slew) ** 2


def fit_edge_noise(run_dir, header, netlist, vdd, vdd_logic):
    """Timing noise of the edges that reach the PFD and of the output
    buffers, in s^2/Hz, from each block's noise at its switching point and
    the slews of the divider run (divider.txt), which must have run first.

    cmlbuf and cml2cmos are run with balanced inputs. A div2 latch has no
    balanced operating point, so each div2 takes cmlbuf's noise over its
    own clock's slew. The CMOS stages each take the noise of one
    sg13g2_inv_1 held at its switching point over fdiv's slew: div567's
    flop and output, and on each side of the PFD its flop, the two
    inverters to UP or DN and the pump's two driver stages. The I and Q
    buffers take the noise of the buffer on the divider path."""
    names = ["o2p", "o2n", "c2p", "c2n", "d1p", "d1n", "d2p", "d2n", "ck", "fdiv"]
    vectors = [f"v(xosc.{n})" if n != "fdiv" else "v(fdiv)" for n in names]
    t, v = measure.read_wrdata(os.path.join(run_dir, "divider.txt"), vectors)
    get = {n: v[vector] for n, vector in zip(names, vectors)}
    late = t > DIVIDER_SETTLE
    level = {n: float(np.mean((get[n + "p"][late] + get[n + "n"][late]) / 2)) for n in ("o2", "d2")}
    rate = {n: slew(t, get[n + "p"] - get[n + "n"], 0.0, DIVIDER_SETTLE) for n in ("o2", "c2", "d1", "d2")}
    rate["fdiv"] = slew(t, get["fdiv"], vdd_logic / 2, DIVIDER_SETTLE)
    supplies = [f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd_logic}", ENABLE.format(vdd_logic=vdd_logic), BIAS,
                "* zero temperature rise as the first guess of every npn13G2 thermal node"]

    # cmlbuf between the ring and div2, inputs balanced
    # At ff the operating point with the inputs at the ring's mean level (1.73 V) does not
    # converge, so the run is repeated 50 mV lower, which moves the balanced pair's noise little.
    def buffer_body(common):
        return "\n".join(supplies + [f"vinp inp 0 dc {common:.5f} ac 1", f"vinn inn 0 dc {common:.5f}",
                                      "xbuf inp inn outp outn ib_buf2 vdda 0 cmlbuf",
                                      "xload outp outn ib_div1 vdda 0 div2_dummy",
                                      thermal_nodeset(netlist, [("xbias", "bias"), ("xbuf", "cmlbuf"),
                                                                ("xload", "div2_dummy")])])

    try:
        buffer, = noise_deck(run_dir, "buffer_noise", header, netlist, buffer_body(level["o2"]), "v(outp,outn)", "vinp")
    except RuntimeError:
        print(f"fit: cmlbuf's noise run found no operating point with its inputs at {level['o2']:.3f} V, "
              f"so it is run at {level['o2'] - BUFFER_RETRY_V:.3f} V", flush=True)
        buffer, = noise_deck(run_dir, "buffer_noise", header, netlist, buffer_body(level["o2"] - BUFFER_RETRY_V),
                             "v(outp,outn)", "vinp")

    # cml2cmos, inputs balanced at div2's output level
    body = "\n".join(supplies + [f"vinp inp 0 dc {level['d2']:.5f} ac 1", f"vinn inn 0 dc {level['d2']:.5f}",
                                  "xc2c inp inn ck ib_c2c vdda vddd 0 cml2cmos",
                                  "* div567's clock load as a capacitor, since its flops find no operating point "
                                  "with the clock at mid-rail",
                                  "cload ck 0 30f", thermal_nodeset(netlist, [("xbias", "bias")])])
    c2c, = noise_deck(run_dir, "c2c_noise", header, netlist, body, "v(ck)", "vinp")

    # one CMOS stage, held at its switching point through a noiseless inductor
    # The input sits on 1 F, so the inductor leaves it at the trip point at DC and the
    # AC source drives it at every frequency of the sweep.
    body = "\n".join([f"vddd vddd 0 {vdd_logic}", "vin drive 0 dc 0 ac 1", "chold in drive 1", "lhold out in 1",
                      "xgate out in vddd 0 sg13g2_inv_1", "xload next out vddd 0 sg13g2_inv_1"])
    gate, = noise_deck(run_dir, "gate_noise", header, netlist, body, "v(out)", "vin")

    frequency = read_noise(buffer)[0]
    ring_side = edge_noise(buffer, "xbuf", rate["o2"])
    stage = edge_noise(gate, "xgate", rate["fdiv"])
    edges = {
        "buffer_s2_hz": ring_side,
        "divider_s2_hz": (edge_noise(buffer, "xbuf", rate["c2"]) + edge_noise(buffer, "xbuf", rate["d1"])
                          + edge_noise(c2c, "xc2c", rate["d2"]) + DIVIDER_GATES * stage),
        "pfd_s2_hz": 2 * PFD_GATES * stage,
        "output_s2_hz": ring_side,
    }
    return frequency, {name: value.tolist() for name, value in edges.items()}, rate


def fit_noise(run_dir, header, netlist, vdd, vdd_logic, corner, p, band, vctrl):
    """Noise of every block outside the ring, for the jitter estimate."""
    frequency, pump = fit_pump_noise(run_dir, header, netlist, vdd, vdd_logic, vctrl)
    grid, vtune = fit_vtune_noise(run_dir, header, netlist, vdd, vdd_logic, vctrl, band)
    edge_grid, edges, slews = fit_edge_noise(run_dir, header, netlist, vdd, vdd_logic)
    if not (np.allclose(grid, frequency) and np.allclose(edge_grid, frequency)):
        raise RuntimeError("the noise runs do not share one frequency grid")
    temp = float(os.environ.get("SIGNOFF_TEMP", CORNERS[corner]["temp"]))
    r = p["filter"]["r_ohm"]
    return {"temp_c": temp, "vctrl_v": vctrl, "band": band, "frequency_hz": frequency.tolist(),
            "filter_v2_hz": 4 * BOLTZMANN * (temp + 273.15) * r, "pump": pump, "vtune": vtune,
            "edges": edges, "slew_v_s": slews}


def band_rms(frequency, spectrum, low, high):
    """rms of a spectrum between two frequencies, log-log interpolated."""
    grid = np.geomspace(low, high, 200)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(spectrum, 1e-300))))
    return float(math.sqrt(np.trapezoid(values, grid)))


def report_noise(noise):
    frequency = np.asarray(noise["frequency_hz"])

    def density(spectrum, at):
        return math.sqrt(np.interp(at, frequency, spectrum)) * 1e12

    pump = noise["pump"]
    for code, own, bias in zip(pump["code"], pump["pump_a2_hz"], pump["bias_a2_hz"]):
        print(f"fit: pump noise, both pairs on, code {code}: pump {density(own, 1e4):.2f} and "
              f"{density(own, 1e8):.2f} pA/rtHz at 10 kHz and 100 MHz, bias {density(bias, 1e4):.2f} and "
              f"{density(bias, 1e8):.2f} pA/rtHz", flush=True)
    vtune = noise["vtune"]
    print(f"fit: vtune noise 10 kHz to 50 MHz: bias {band_rms(frequency, vtune['bias_v2_hz'], 1e4, 5e7) * 1e6:.1f} uV, "
          f"vtoi {band_rms(frequency, vtune['vtoi_v2_hz'], 1e4, 5e7) * 1e6:.1f} uV rms, "
          f"gain from vctrl {vtune['gain']:.3f}", flush=True)
    print(f"fit: filter resistor {math.sqrt(noise['filter_v2_hz']) * 1e9:.2f} nV/rtHz at {noise['temp_c']:.0f} C",
          flush=True)
    for name, spectrum in noise["edges"].items():
        rms = band_rms(frequency, spectrum, frequency[0], frequency[-1])
        print(f"fit: edge timing noise {name[:-len('_s2_hz')]} {rms * 1e15:.1f} fs rms over {frequency[0]:.0e} "
              f"to {frequency[-1]:.0e} Hz, estimate from simulated sensitivities and device noise", flush=True)


def cpu_seconds():
    """CPU time of the runs that this process started."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def netlist_source(netlist):
    """What the blocks of a netlist are: sign-off writes an extracted cell
    with a title line that names the extractor."""
    with open(netlist) as handle:
        text = handle.read()
    return "extracted ring and block schematics" if "extracted by Magic" in text else "schematic"


def fit_corner(run_dir, header, netlist, vdd, vdd_logic, corner, generator=None, every_band=False):
    """Every model parameter of one corner, checked against the file contract."""
    os.makedirs(run_dir, exist_ok=True)

    # bias taps
    taps = fit_taps(run_dir, header, netlist, vdd, vdd_logic)
    print(f"fit: taps vlo {taps['vlo']:.4f} V, vmid {taps['vmid']:.4f} V, vhi {taps['vhi']:.4f} V", flush=True)

    # bands
    before = cpu_seconds()
    bands, bench = fit_bands(run_dir, header, netlist, vdd, vdd_logic, taps, every_band)
    p = {"generator": generator or f"model/fit.py fit_corner at {corner}", "corner": corner,
         "source": netlist_source(netlist), "ref_hz": REF_HZ, "vdd": vdd, "vdd_logic": vdd_logic,
         "taps_v": taps, "bands": bands}
    print(f"fit: bands {', '.join(str(entry['band']) for entry in bands)}, {bench.runs} ring runs, "
          f"{(cpu_seconds() - before) / 60:.2f} CPU-minutes", flush=True)

    # pump
    codes, currents = fit_pump(run_dir, header, netlist, vdd, vdd_logic, taps["vmid"])
    p["pump"] = {"code": codes, "current_a": currents}
    print(f"fit: pump {currents[0] * 1e6:.2f} uA at code {codes[0]}, "
          f"{currents[-1] * 1e6:.1f} uA at code {codes[-1]}", flush=True)

    # filter
    r, c1, c2 = fit_filter(run_dir, header, netlist, vdd, vdd_logic, taps["vmid"])
    p["filter"] = {"r_ohm": r, "c1_f": c1, "c2_f": c2}
    print(f"fit: filter R {r:.1f} Ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF", flush=True)

    # vtoi in the band nearest 2.8 GHz
    band, vctrl = operating_point(p, 2.8e9)
    p["vtoi"] = fit_vtoi(run_dir, header, netlist, vdd, vdd_logic, vctrl, band)
    print(f"fit: vtoi pole {p['vtoi']['pole_hz'] / 1e6:.1f} MHz, the one pole with vtune's lag at "
          f"{CROSSOVER_HZ / 1e6:g} MHz", flush=True)

    # weight vtail's response into vtoi's by the ring's sensitivities
    p["vtoi"]["sensitivity"] = fit_sensitivity(run_dir, header, netlist, vdd, vdd_logic, band, vctrl)
    tune, tail = params.vtoi_weights(p)
    print(f"fit: vtoi's response in the model is vtune's and vtail's weighted by df/dvtune and df/dvtail, "
          f"{100 * tune:.1f} % and {100 * tail:.1f} % of the oscillator gain at DC", flush=True)

    # divider and pfd
    p["divider"] = {"delay_s": fit_divider(run_dir, header, netlist, vdd, vdd_logic, band, vctrl)}
    print(f"fit: divider delay {p['divider']['delay_s'] * 1e12:.1f} ps", flush=True)
    p["pfd"] = {"reset_s": fit_pfd(run_dir, header, netlist, vdd, vdd_logic)}
    print(f"fit: pfd reset {p['pfd']['reset_s'] * 1e12:.1f} ps", flush=True)

    # lock detector window
    p["lockdet"] = carry_lockdet(corner)
    print(f"fit: lockdet window early {p['lockdet']['early_s'] * 1e12:.1f} ps, late "
          f"{p['lockdet']['late_s'] * 1e12:.1f} ps, carried from {p['lockdet']['source']}", flush=True)

    # noise outside the ring
    before = cpu_seconds()
    p["noise"] = fit_noise(run_dir, header, netlist, vdd, vdd_logic, corner, p, band, vctrl)
    report_noise(p["noise"])
    print(f"fit: noise runs {(cpu_seconds() - before) / 60:.2f} CPU-minutes", flush=True)
    return params.validate(p)


def operating_point(p, target):
    """Band and control voltage at which the fitted bands make target,
    the band taken nearest at vmid."""
    vmid = p["taps_v"]["vmid"]
    band = min(params.band_codes(p), key=lambda b: abs(params.frequency(p, b, vmid) - target))
    vs = np.linspace(WINDOW[0], WINDOW[1], 201)
    fs = params.frequency(p, band, vs)
    if not fs[0] <= target <= fs[-1]:
        raise RuntimeError(f"band {band} does not reach {target / 1e9:.2f} GHz in the control window")
    return band, float(np.interp(target, fs, vs))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--run-dir")
    parser.add_argument("--every-band", action="store_true",
                        help="fit all sixteen bands, as the logic bench's parameter files need for its shifted grids")
    args = parser.parse_args()

    run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "fit", args.corner))
    header, netlist = prepare(run_dir, args.corner)
    vdd, vdd_logic = CORNERS[args.corner]["vdd"], CORNERS[args.corner]["vdd_logic"]
    print(f"fit: {args.corner} in {run_dir}", flush=True)
    generator = f"python3 model/fit.py --corner {args.corner} --out {args.out}"
    if args.every_band:
        generator += " --every-band"
    try:
        p = fit_corner(run_dir, header, netlist, vdd, vdd_logic, args.corner, generator, args.every_band)
    except (RuntimeError, ValueError) as error:
        print(f"fit: failed: {error}", flush=True)
        sys.exit(1)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    params.dump(p, args.out)
    print(f"fit: wrote {args.out}", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime
    print(f"fit: {cpu / 60:.2f} CPU-minutes", flush=True)


if __name__ == "__main__":
    main()
