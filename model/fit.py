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
from model import params  # noqa: E402

# import the package first, because the bench folder holds a model.py of its own
sys.path.append(BENCHES)
import measure  # noqa: E402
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
FILTER_RESIDUAL = 0.02
POLE_LAG = (0.5, 10.0)
DIVIDER_SETTLE = 1.5e-9
DIVIDER_RUN = 15e-9
DIVIDER_AGREEMENT = 1.5e-12
PFD_STEP = 4e-12
PFD_SKEW = 0.5e-9
PFD_SKEW_TOLERANCE = 50e-12

BIAS = ("xbias bias_en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp "
        "vswing vmid vlo vhi vdda 0 bias")
ENABLE = "vbias_en bias_ens 0 {vdd_logic}\nrbias_en bias_ens bias_en 1k"
CHAIN = vco.KEPT + ("xdiv2", "xc2c", "xdiv567")
CHAIN_PORTS = vco.PORTS.replace("vdda", "nsel0 nsel1 fdiv vdda vddd")


def run_spice(run_dir, name, text):
    """Run one deck in batch mode and return its output. A non-zero exit
    or an ngspice error raises RuntimeError."""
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
    return (f"{title}\n.include {header}\n.include {netlist}\n.include {ROOT}/spice/ring_core.sp\n"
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


def one_pole(frequency, response, lag=POLE_LAG):
    """Pole in Hz of the one-pole response with the same phase lag as
    response where that lag lies within lag (degrees), well below any
    peaking. The lowest frequency point must be positive and real to 5
    degrees, so a response of the wrong sign fails."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.size < 3 or response.shape != frequency.shape:
        raise ValueError("the response needs three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the response holds a NaN or infinite value")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if response[0].real <= 0 or abs(np.angle(response[0], deg=True)) > 5:
        raise ValueError(f"low-frequency response {response[0]:.3g} is not positive")

    # take the points before the lag first leaves the range
    delay = -np.unwrap(np.angle(response))
    inside = (delay >= math.radians(lag[0])) & (delay <= math.radians(lag[1]))
    beyond = np.flatnonzero(delay > math.radians(lag[1]))
    if beyond.size:
        inside[beyond[0]:] = False
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than three points lag by {lag[0]} to {lag[1]} degrees")

    # fit atan(f / pole) to the lag
    f, d = frequency[inside], delay[inside]
    fit = optimize.least_squares(lambda x: np.arctan(f / math.exp(x[0])) - d, [math.log(np.median(f / np.tan(d)))])
    return float(math.exp(fit.x[0]))


def peaking(response):
    """Largest magnitude of response relative to its first point."""
    response = np.asarray(response, dtype=complex)
    return float(np.max(np.abs(response / response[0])))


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


def fit_vtoi(run_dir, header, netlist, vdd, vdd_logic, vctrl=0.8, band=0):
    """Pole of vtune's response to vctrl, from an AC run of vtoi driving
    the ring at its operating point inside the oscillator bench's circuit.
    The load conductance set by vtune sets the frequency, and vtail only
    holds the swing, so vtune stands for the frequency. The pole matches
    the response's phase lag below its peaking, which is what the loop
    sees near its crossover."""
    start, stop, points = VTOI_SWEEP
    top = vco.oscillator_top(os.path.join(run_dir, "tekquad_vco.sp"))
    wave = fresh(run_dir, "vtoi.txt")
    levels = [("bias_en", 1)] + [(f"b{k}", (band >> k) & 1) for k in range(4)]
    body = "\n".join([f".include {top}", f"vdda vdda 0 {vdd}", f"vctrl vctrl 0 dc {vctrl:.5f} ac 1",
                      *[f"v{n} {n}s 0 {vdd_logic * level}\nr{n} {n}s {n} 1k" for n, level in levels],
                      "xosc bias_en b0 b1 b2 b3 ip in qp qn vctrl o1p o1n vdda 0 tekquad_vco",
                      *[f"c{n} {n} 0 60f" for n in ("ip", "in", "qp", "qn")],
                      f".nodeset v(xosc.d1p)={vdd - 0.2} v(xosc.d1n)={vdd - 0.6}",
                      "* zero temperature rise as the first guess of every npn13G2 thermal node",
                      thermal.nodeset_deck(netlist, f".include {top}", "tekquad_vco", "xosc")])
    control = (f"ac dec {points} {start:g} {stop:g}\nlet h = -v(xosc.vtune)\n"
               f"wrdata {wave} real(h) imag(h)")
    run_spice(run_dir, "vtoi", deck("fit vtoi", header, netlist, body, control))
    frequency, vectors = measure.read_wrdata(wave, ["real(h)", "imag(h)"])
    response = vectors["real(h)"] + 1j * vectors["imag(h)"]
    pole = one_pole(frequency, response)
    print(f"fit: vtune's response to vctrl peaks at {peaking(response):.2f} of its DC value", flush=True)
    return pole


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
    levels = ([("bias_en", 1), ("nsel0", nsel0), ("nsel1", nsel1)]
              + [(f"b{k}", (band >> k) & 1) for k in range(4)])

    # hold the dividers in a known state for the operating point
    # The second divider is held only 40 mV off balance, because cml2cmos is AC coupled with a
    # 3 ns time constant and a full swing held there moves its edges by 16 ps over the run.
    high, low, middle = vdd - 0.2, vdd - 0.6, vdd - 0.4
    body = "\n".join([f".include {top}", ".options method=trap rshunt=1e12", f"vdda vdda 0 {vdd}",
                      f"vddd vddd 0 {vdd_logic}",
                      f"vctrl vctrl 0 {vctrl:.5f}",
                      *[f"v{n} {n}s 0 {vdd_logic * level}\nr{n} {n}s {n} 1k" for n, level in levels],
                      "xosc bias_en b0 b1 b2 b3 ip in qp qn vctrl o1p o1n nsel0 nsel1 fdiv vdda vddd 0 tekquad_chain",
                      *[f"c{n} {n} 0 60f" for n in ("ip", "in", "qp", "qn")],
                      "* the PFD's fdiv input, its reference high and its flops held in reset",
                      "xpfdload vddd fdiv 0 pu pub pd pdb vddd 0 pfd",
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
    # space the events 3 ns apart, because at ss an edge 0.25 ns after enable or after a reset is lost
    events = [(1.5e-9, 1.5e-9), (4.5e-9, 4.5e-9 + PFD_SKEW), (7.5e-9 + PFD_SKEW, 7.5e-9)]

    # keep the stop off the step grid, where ngspice wrote the last point twice
    stop = 9.81e-9

    def source(name, starts):
        points = ["0 0"]
        for start in starts:
            points += [f"{start:.4e} 0", f"{start + 50e-12:.4e} {vdd_logic}",
                       f"{start + 1e-9:.4e} {vdd_logic}", f"{start + 1.05e-9:.4e} 0"]
        return f"v{name} {name}s 0 pwl({' '.join(points)})\nr{name} {name}s {name} 200"

    wave = fresh(run_dir, "pfd.txt")
    body = "\n".join([f"vddd vddd 0 {vdd_logic}", f"ven en 0 pwl(0 0 0.2n 0 0.25n {vdd_logic})",
                      source("ref", [r for r, _ in events]), source("fb", [f for _, f in events]),
                      "xpfd ref fb en up upb dn dnb vddd 0 pfd",
                      *[f"xl{n} l{n} {n} vddd 0 sg13g2_inv_2" for n in ("up", "upb", "dn", "dnb")],
                      ".options method=trap"])
    control = f"tran {PFD_STEP:.3e} {stop:.3e} 0 {PFD_STEP:.3e}\nwrdata {wave} v(up) v(dn)"
    run_spice(run_dir, "pfd", deck("fit pfd", header, netlist, body, control))
    t, v = measure.read_wrdata(wave, ["v(up)", "v(dn)"])
    if t[-1] < 0.999 * stop:
        raise RuntimeError(f"pfd: the transient ended at {t[-1]:.3e} s of {stop:.3e} s")
    return reset_width(pulses(t, v["v(up)"], half), pulses(t, v["v(dn)"], half), events)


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


def fit_bands(run_dir, header, netlist, vdd, vdd_logic):
    """f(vctrl) of every band at the window ends, from the oscillator
    bench's circuit. A straight line between the ends predicts f at the
    bias taps within 0.3 % in the bands the search compares, so no tap is
    run. Returns the band list and the bench."""
    bench = vco.Bench(os.path.join(run_dir, "bands"), header, netlist)
    vco.measure_ranges(bench)
    bands = []
    for band in vco.BANDS:
        points = sorted((v, f) for (b, v), f in bench.results.items() if b == band)
        bands.append({"band": band, "vctrl_v": [v for v, _ in points], "freq_hz": [f for _, f in points]})
    return bands, bench


def fit_corner(run_dir, header, netlist, vdd, vdd_logic, corner, generator=None):
    """Every model parameter of one corner, checked against the file contract."""
    os.makedirs(run_dir, exist_ok=True)

    # bias taps
    taps = fit_taps(run_dir, header, netlist, vdd, vdd_logic)
    print(f"fit: taps vlo {taps['vlo']:.4f} V, vmid {taps['vmid']:.4f} V, vhi {taps['vhi']:.4f} V", flush=True)

    # bands
    bands, bench = fit_bands(run_dir, header, netlist, vdd, vdd_logic)
    p = {"generator": generator or f"model/fit.py fit_corner at {corner}", "corner": corner,
         "source": "schematic", "ref_hz": REF_HZ, "vdd": vdd, "vdd_logic": vdd_logic,
         "taps_v": taps, "bands": bands}
    print(f"fit: {bench.runs} ring runs", flush=True)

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
    p["vtoi"] = {"pole_hz": fit_vtoi(run_dir, header, netlist, vdd, vdd_logic, vctrl, band)}
    print(f"fit: vtoi pole {p['vtoi']['pole_hz'] / 1e6:.1f} MHz", flush=True)

    # divider and pfd
    p["divider"] = {"delay_s": fit_divider(run_dir, header, netlist, vdd, vdd_logic, band, vctrl)}
    print(f"fit: divider delay {p['divider']['delay_s'] * 1e12:.1f} ps", flush=True)
    p["pfd"] = {"reset_s": fit_pfd(run_dir, header, netlist, vdd, vdd_logic)}
    print(f"fit: pfd reset {p['pfd']['reset_s'] * 1e12:.1f} ps", flush=True)
    return params.validate(p)


def operating_point(p, target):
    """Band and control voltage at which the fitted bands make target,
    the band taken nearest at vmid."""
    vmid = p["taps_v"]["vmid"]
    band = min(range(params.BANDS), key=lambda b: abs(params.frequency(p, b, vmid) - target))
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
    args = parser.parse_args()

    run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "fit", args.corner))
    header, netlist = prepare(run_dir, args.corner)
    vdd, vdd_logic = CORNERS[args.corner]["vdd"], CORNERS[args.corner]["vdd_logic"]
    print(f"fit: {args.corner} in {run_dir}", flush=True)
    generator = f"python3 model/fit.py --corner {args.corner} --out {args.out}"
    try:
        p = fit_corner(run_dir, header, netlist, vdd, vdd_logic, args.corner, generator)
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
