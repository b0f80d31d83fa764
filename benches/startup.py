#!/usr/bin/env python3
"""Start-up bench"""
import argparse
import concurrent.futures
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import thermal  # noqa: E402
import vco  # noqa: E402
from run_deck import ROOT, prepare  # noqa: E402


def bench_module(name):
    """A bench script as a module, by file, since benches/model.py shares
    its name with the model package."""
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(HERE, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_bench = bench_module("model")
rtl_parameter = model_bench.rtl_parameter

FIGURES = ("error_spacing",)

REF_HZ = 100e6
TARGET = 2.8e9
FIRST_BAND = 8
BANDS = tuple(range(16))
VMID_CODE = (0, 0)

# logic edges, as a kit cell drives them, through 1 kOhm
EDGE = 100e-12
ENABLE_AT = 5e-9

# the long transient steps freely, with the ring held at its balanced point
COARSE_STEP = 1e-9
HOLD_OHMS = 50
KEPT_WINDOW = 5e-9
BALANCE_LIMIT = 0.02

# ring runs
STEPS_PER_CYCLE = 50
SETTLE_MIN = 0.3e-9
SETTLE_CYCLES = 0.7
WINDOW_CYCLES = 5.5
SENSITIVITY_STEP = 0.01
WHOLE_DRIFT = 0.5
# band 8 and band 0 at vmid, 1.54 and 2.70 GHz at ss, 2.47 and 4.48 GHz at ff
FIRST_GUESS = (1.3e9, 2.9e9)
FASTEST_GUESS = (2.3e9, 5.4e9)
BAND_ATTEMPTS = 3

DECK = """\
startup {title}
.include {header}
.include {netlist}
.include {top}
.options method={method} rshunt=1e12 {options}

* supplies
Vdda vdda 0 {{vdd}}

* logic inputs at vdd_logic through 1 kOhm
{logic}

{body}

* strobe path, 60 fF a side on I and Q
Cip ip 0 60f
Cin in 0 60f
Cqp qp 0 60f
Cqn qn 0 60f

* hold the first divider's output for the operating point
.ic v(xosc.d1p)={{vdd-0.2}} v(xosc.d1n)={{vdd-0.6}}
{initial}

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
{control}
.endc
.end
"""

# blocks of the top level that the start-up bench keeps, as the top level wires them
KEPT = vco.KEPT + ("xfilter", "xforce")
PORTS = "bias_en bypass b0 b1 b2 b3 force sel0 sel1 ip in qp qn vctrl o1p o1n o2p o2n o3p o3n o4p o4n vtune vtail vdda vss"
SETTLED_PORTS = "bias_en bypass b0 b1 b2 b3 ip in qp qn vctrl vmid o1p o1n vtune vtail vdda vss"
HELD = tuple(block for block in vco.KEPT if block != "xvtoi")
HELD_PORTS = "bias_en b0 b1 b2 b3 ip in qp qn o1p o1n vtune vtail vdda vss"
LOAD = ["xload2 d1p d1n ib_div2 vdda vss div2_dummy"]


def count_start(bias_cycles, ring_cycles, settle, ref_hz=REF_HZ):
    """Time from bias_en rising to the first band count's gate, and to the
    end of RING. A measuring step's gate opens after settle + 2 cycles."""
    values = (bias_cycles, ring_cycles, settle)
    if not all(isinstance(v, int) and v >= 0 for v in values):
        raise ValueError(f"cycle counts {values!r} must be whole and not negative")
    if not ref_hz > 0:
        raise ValueError(f"reference {ref_hz!r} Hz is not positive")
    search = (bias_cycles + ring_cycles) / ref_hz
    return search + (settle + 2) / ref_hz, search


def sequence_timing(path=None):
    """pll_ctrl's BIAS and RING lengths and the settle register's reset value."""
    kwargs = {} if path is None else {"path": path}
    return {name: rtl_parameter(name, **kwargs) for name in ("BIAS_CYCLES", "RING_CYCLES", "SETTLE_RESET")}


def force_in_ring(path=None):
    """Whether pll_ctrl asserts force in RING, from its assignment of force."""
    path = path or model_bench.RTL
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    found = re.findall(r"\\force\s*=\s*([^;]*);", text)
    if len(found) != 1:
        raise ValueError(f"{path}: the assignment of force not found exactly once")
    if "SEARCH" not in found[0] and "measuring" not in found[0]:
        raise ValueError(f"{path}: force ({found[0].strip()}) does not cover the band search")
    return re.search(r"\bRING\b", found[0]) is not None


def central_slope(low, high, step):
    """Slope of a figure measured a step either side of a point."""
    if not step > 0:
        raise ValueError(f"step {step!r} is not positive")
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError(f"figures {low!r} and {high!r} are not both finite")
    return (high - low) / (2 * step)


def frequency_error(settled, dfdvtune, dfdvtail, dvtune, dvtail):
    """Relative frequency error of the ring whose vtune and vtail sit dvtune
    and dvtail from their settled values, from its sensitivities."""
    values = (settled, dfdvtune, dfdvtail, dvtune, dvtail)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"values {values!r} are not all finite numbers")
    if not settled > 0:
        raise ValueError(f"settled frequency {settled!r} Hz is not positive")
    return (dfdvtune * dvtune + dfdvtail * dvtail) / settled


def band_spacing(frequencies, target=TARGET):
    """Relative spacing of the two adjacent bands whose frequencies at vmid
    lie nearest the target: the pair that brackets it, or the end pair when
    none does. frequencies maps band code to Hz, falling as the code rises.
    Returns (spacing, lower code)."""
    codes = sorted(frequencies)
    if len(codes) < 2:
        raise ValueError("the spacing needs two or more bands")
    pairs = [(a, b) for a, b in zip(codes, codes[1:]) if b == a + 1]
    if not pairs:
        raise ValueError(f"bands {codes} hold no adjacent pair")
    for a, b in pairs:
        if not frequencies[a] > frequencies[b] > 0:
            raise ValueError(f"band {a} at {frequencies[a]:.4e} Hz is not above band {b} at {frequencies[b]:.4e} Hz")
    inside = [(a, b) for a, b in pairs if frequencies[a] >= target >= frequencies[b]]
    if inside:
        a, b = inside[0]
    elif (BANDS[0], BANDS[1]) in pairs and frequencies[BANDS[0]] < target:
        a, b = BANDS[0], BANDS[1]
    elif (BANDS[-2], BANDS[-1]) in pairs and frequencies[BANDS[-1]] > target:
        a, b = BANDS[-2], BANDS[-1]
    else:
        raise ValueError(f"no adjacent bands of {codes} bracket {target / 1e9:.2f} GHz, and no end pair is beyond it")
    high, low = frequencies[a], frequencies[b]
    return 2 * (high - low) / (high + low), a


def guess_band(f_fast, f_slow, fast, slow, target=TARGET):
    """The code whose band at vmid lies just above the target, from two
    bands, taking the period as linear in the code between them."""
    if not slow > fast:
        raise ValueError(f"code {slow} is not above code {fast}")
    step = (1 / f_slow - 1 / f_fast) / (slow - fast)
    if not step > 0:
        raise ValueError(f"band {slow} is not slower than band {fast}")
    code = fast + math.floor((1 / target - 1 / f_fast) / step)
    return min(max(code, BANDS[0]), BANDS[-2])


def error_share(error, spacing):
    """Magnitude of the start-up error as a share of the band spacing."""
    if not (math.isfinite(error) and math.isfinite(spacing)) or not spacing > 0:
        raise ValueError(f"error {error!r} and spacing {spacing!r} give no share")
    return abs(error) / spacing


def balanced(t, differential, limit=BALANCE_LIMIT):
    """Whether the ring stayed at its balanced point: its differential
    output within limit of its mean over the kept window."""
    v = np.asarray(differential, dtype=float)
    if v.size < 2 or np.asarray(t).shape != v.shape:
        raise ValueError("no trace of the ring's output")
    return float(np.ptp(v)) <= limit


def logic_lines(levels):
    """Sources for logic inputs, each (name, level, pwl points or None). A
    source with points carries no dc level, because ngspice would start the
    transient from it."""
    lines = []
    for name, level, points in levels:
        value = f"dc {{vdd_logic*{level}}}"
        if points:
            value = "pwl(" + " ".join(f"{t:.6e} {{vdd_logic*{v}}}" for t, v in points) + ")"
        lines.append(f"V{name} {name}s 0 {value}\nR{name} {name}s {name} 1k")
    return "\n".join(lines)


def step_at(time, rising=True):
    """pwl points of one logic edge."""
    low, high = (0, 1) if rising else (1, 0)
    return [(0.0, low), (time, low), (time + EDGE, high)]


def band_bits(band):
    return [(f"b{k}", (band >> k) & 1, None) for k in range(4)]


class Bench:
    def __init__(self, run_dir, header, netlist, vdd_logic):
        self.run_dir = run_dir
        self.vdd_logic = vdd_logic
        self.header = header
        self.netlist = netlist
        self.runs = 0
        os.makedirs(run_dir, exist_ok=True)
        self.top = vco.cut_top(os.path.join(run_dir, "tekquad_startup.sp"), "tekquad_startup", KEPT, PORTS, LOAD)
        self.settled_top = vco.cut_top(os.path.join(run_dir, "tekquad_settled.sp"), "tekquad_settled", vco.KEPT,
                                       SETTLED_PORTS, LOAD)
        self.held_top = vco.cut_top(os.path.join(run_dir, "tekquad_held.sp"), "tekquad_held", HELD, HELD_PORTS, LOAD)

    def deck(self, name, title, top, logic, body, control, initial="", hold_heat=True, options="", method="trap"):
        if hold_heat:
            cell = os.path.splitext(os.path.basename(top))[0]
            initial += "\n" + thermal.nodeset_deck(self.netlist, f".include {top}", cell, "xosc")
        text = DECK.format(method=method, options=options, title=title, header=self.header, netlist=self.netlist, top=top, logic=logic,
                           body=body, initial=initial, control=control)
        path = os.path.join(self.run_dir, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def simulate(self, name, path, runs=1):
        env = dict(os.environ)
        env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
        log = os.path.join(self.run_dir, name + ".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.run_dir, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT)
        self.runs += runs
        if result.returncode != 0:
            raise RuntimeError(f"{name}: ngspice failed, see {log}")
        return log

    def fresh(self, name):
        path = os.path.join(self.run_dir, name)
        if os.path.exists(path):
            os.remove(path)
        return path

    # the long transient

    def instance(self):
        return f"Xosc {PORTS.replace(' vss', ' 0')} tekquad_startup"

    def startup_logic(self, enable, force, search):
        """bias_en at enable; force at its own time with vsel at vmid; bypass
        high from enable to search; band 8."""
        levels = [("bias_en", 1, step_at(enable)), ("force", 1, step_at(force))]
        levels += [("sel0", VMID_CODE[0], None), ("sel1", VMID_CODE[1], None)]
        levels.append(("bypass", 0, step_at(enable) + [(search, 1), (search + EDGE, 0)]))
        return logic_lines(levels + band_bits(FIRST_BAND))

    def transient(self, enable, force, search, count):
        """The deck from bias_en rising to the first count, and the state of
        every node there.

        The ring is held at its balanced point by a resistor across each
        stage's outputs, which carries no current there, so the long transient
        can take coarse steps while the ring's sixteen load gates and four
        tails still load vtune and vtail. Left alone, the ring could start
        from any asymmetry of the extraction, and the coarse steps would not
        follow it. gear, because trap stopped on a too small step in an
        npn13G2 at the force edge, and no gmin stepping, because the
        operating point with everything off failed it and spent most of the
        run there before source stepping succeeded."""
        raw = self.fresh("transient.raw")
        control = [f"tran {COARSE_STEP:.4e} {count:.6e} {count - KEPT_WINDOW:.6e} {COARSE_STEP:.4e}", f"write {raw}"]
        body = f"* oscillator with its bias, buffers, first divider, filter and force\n{self.instance()}\n\n"
        body += "* hold the ring at its balanced point\n" + "\n".join(
            f"Rhold{k} o{k}p o{k}n {HOLD_OHMS:g}" for k in range(1, 5))
        initial = "* the filter discharged at power-up\n.ic v(vctrl)=0 v(xosc.vz)=0"
        path = self.deck("transient", "from bias_en", self.top, self.startup_logic(enable, force, search), body,
                         "\n".join(control), initial, options="gminsteps=0", method="gear")
        self.simulate("transient", path)
        vectors = read_raw(raw)
        t = vectors.get("time")
        if t is None or t[-1] < count * (1 - 1e-6):
            raise RuntimeError(f"transient: ended before the first count at {count:.4e} s")
        if not balanced(t, vectors["o1p"] - vectors["o1n"]):
            raise RuntimeError("transient: the ring left its balanced point, so the coarse steps do not hold")
        return {n: float(v[-1]) for n, v in vectors.items() if n != "time"}

    def settled(self, vctrl=None, name="settled"):
        """vtune, vtail and the filter nodes at the operating point with
        vctrl at the bias block's vmid, or at vctrl when given, band 8.

        The force and the loop filter are left out and vctrl is tied to vmid,
        where the force holds it within half a millivolt, because with them
        in, gmin and source stepping both failed at tt."""
        values = self.fresh(name + ".values")
        names = ("vtune", "vtail", "vctrl", "xosc.xvtoi.ibf", "xosc.xvtoi.g2f", "xosc.xvtoi.vsf")
        control = ["tran 1e-12 1e-12"]
        for number, n in enumerate(names):
            control += [f"let found{number} = v({n})[0]", f'echo "{n} $&found{number}" >> {values}']
        levels = [("bias_en", 1, None), ("bypass", 0, None)]
        tie = "Vtie vctrl vmid 0" if vctrl is None else f"Vtie vctrl 0 dc {vctrl:.6f}"
        body = ("* oscillator with its bias, buffers and first divider, vctrl set\n"
                f"Xosc {SETTLED_PORTS.replace(' vss', ' 0')} tekquad_settled\n"
                + tie)
        path = self.deck(name, "settled", self.settled_top, logic_lines(levels + band_bits(FIRST_BAND)), body,
                         "\n".join(control), hold_heat=False)
        self.simulate(name, path, 0)
        found = read_values(values)
        if set(found) != set(names):
            raise RuntimeError(f"{name}: the deck echoed {', '.join(found)}")
        return found

    def whole_ring(self, state, guess):
        """A short run of the whole deck from its state at the first count,
        the ring kicked off balance and every source at its settled level."""
        fixed = {"vdda", "0"} | {n for n in state if n.endswith("s") and n[:-1] in
                                 ("bias_en", "force", "sel0", "sel1", "bypass", "b0", "b1", "b2", "b3")}
        fixed |= {"xosc.d1p", "xosc.d1n"}
        nodes = {n: v for n, v in state.items() if "#" not in n and not n.startswith("i(") and n not in fixed}
        values = [f"v({n})={v:.9g}" for n, v in sorted(nodes.items())]
        initial = "\n".join(".ic " + " ".join(values[k:k + 6]) for k in range(0, len(values), 6))
        step = 1 / (guess * 1.1 * STEPS_PER_CYCLE)
        settle = max(SETTLE_MIN, SETTLE_CYCLES / guess)
        stop = settle + WINDOW_CYCLES / (guess * 0.8)
        wave = self.fresh("whole.txt")
        control = [f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {wave} v(o1p) v(o1n) v(vtune) v(vtail)"]
        levels = [("bias_en", 1, None), ("bypass", 0, None), ("force", 1, None), ("sel0", VMID_CODE[0], None),
                  ("sel1", VMID_CODE[1], None)]
        body = (f"* oscillator from its state at the first count\n{self.instance()}\n\n"
                "* kick the ring off its balanced point\nIkick o1n o1p pulse(0 1m 0 10p 10p 20p 1)")
        path = self.deck("whole", "whole ring at the first count", self.top, logic_lines(levels + band_bits(FIRST_BAND)),
                         body, "\n".join(control), initial, hold_heat=False)
        log = self.simulate("whole", path)
        t, vectors = measure.read_wrdata(wave, ["v(o1p)", "v(o1n)", "v(vtune)", "v(vtail)"])
        if t[-1] < 0.999 * stop:
            raise RuntimeError(f"whole ring: transient ended at {t[-1]:.3e} s of {stop:.3e} s, see {log}")
        # vctrl may still be on its way to vmid, so the frequency may drift across the window
        frequency, swing = vco.oscillation(t, vectors["v(o1p)"] - vectors["v(o1n)"], settle, max_drift=WHOLE_DRIFT)
        return frequency, swing, float(vectors["v(vtune)"][-1]), float(vectors["v(vtail)"][-1])

    # ring runs with vtune and vtail held

    def held(self, name, settings, ranges):
        """Frequency of each (band, vtune, vtail) setting, the ring held by
        ideal sources and kicked off balance, all in one ngspice run. Each
        setting's (low, high) range sets its step and its length."""
        if len(ranges) != len(settings):
            raise ValueError(f"{len(settings)} settings and {len(ranges)} ranges")
        control, runs = [], []
        for number, ((band, vtune, vtail), (low, high)) in enumerate(zip(settings, ranges)):
            step = 1 / (high * STEPS_PER_CYCLE)
            settle = max(SETTLE_MIN, SETTLE_CYCLES / low)
            stop = settle + WINDOW_CYCLES / low
            runs.append((self.fresh(f"{name}{number}.txt"), settle, stop))
            control += [f"alter Vb{k} dc={self.vdd_logic * ((band >> k) & 1):.4f}" for k in range(4)]
            control += [f"alter Vvtune dc={vtune:.6f}", f"alter Vvtail dc={vtail:.6f}",
                        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {runs[-1][0]} v(o1p) v(o1n)",
                        "destroy all"]
        band, vtune, vtail = settings[0]
        body = ("* ring, buffers and first divider, vtune and vtail held\n"
                "Xosc bias_en b0 b1 b2 b3 ip in qp qn o1p o1n vtune vtail vdda 0 tekquad_held\n"
                f"Vvtune vtune 0 dc {vtune:.6f}\nVvtail vtail 0 dc {vtail:.6f}\n\n"
                "* kick the ring off its balanced point\nIkick o1n o1p pulse(0 1m 0 10p 10p 20p 1)")
        logic = logic_lines([("bias_en", 1, None)] + band_bits(band))
        path = self.deck(name, "ring held", self.held_top, logic, body, "\n".join(control))
        log = self.simulate(name, path, len(settings))
        found = []
        for (wave, settle, stop), (band, vtune, vtail), (low, high) in zip(runs, settings, ranges):
            where = f"band {band} at vtune {vtune:.4f} V, vtail {vtail:.4f} V"
            try:
                t, vectors = measure.read_wrdata(wave, ["v(o1p)", "v(o1n)"])
                if t[-1] < 0.999 * stop:
                    raise ValueError(f"transient ended at {t[-1]:.3e} s of {stop:.3e} s")
                frequency, swing = vco.oscillation(t, vectors["v(o1p)"] - vectors["v(o1n)"], settle)
            except ValueError as error:
                raise RuntimeError(f"{where}: {error}, see {log}") from None
            if not low <= frequency <= high:
                raise RuntimeError(f"{where}: {frequency / 1e9:.4f} GHz is outside the run's "
                                   f"{low / 1e9:.3f} to {high / 1e9:.3f} GHz")
            print(f"startup: {where}: {frequency / 1e9:.4f} GHz, swing {swing:.3f} V", flush=True)
            found.append(frequency)
        return found


def read_values(path):
    """Name and value pairs that a deck echoed, one a line."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) != 2:
                    raise ValueError(f"{path}: line not understood: {line!r}")
                found[words[0]] = float(words[1])
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if not found:
        raise ValueError(f"{path}: no values")
    return found


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real data, by node name."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise ValueError(f"{path}: variable line not understood: {line!r}")
        name = fields[1]
        names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    words = " ".join(lines[values_at:]).split()
    if len(words) != (count + 1) * points:
        raise ValueError(f"{path}: {len(words)} numbers for {count} vectors of {points} points")
    try:
        numbers = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    return {name: numbers[:, k] for k, name in enumerate(names)}


def sensitivities(bench, settled):
    """Band 8's settled frequency and its slopes against vtune and vtail,
    then the bands at vmid either side of the target."""
    vtune, vtail = settled["vtune"], settled["vtail"]
    centre, fastest = bench.held("first", [(FIRST_BAND, vtune, vtail), (0, vtune, vtail)], [FIRST_GUESS, FASTEST_GUESS])
    step = SENSITIVITY_STEP
    settings = [(FIRST_BAND, vtune - step, vtail), (FIRST_BAND, vtune + step, vtail),
                (FIRST_BAND, vtune, vtail - step), (FIRST_BAND, vtune, vtail + step)]
    tune_low, tune_high, tail_low, tail_high = bench.held("slopes", settings, [(centre * 0.97, centre * 1.03)] * 4)
    found = {"settled_hz": centre, "dfdvtune": central_slope(tune_low, tune_high, step),
             "dfdvtail": central_slope(tail_low, tail_high, step)}

    # bands at vmid near the target, guessed between band 0 and band 8
    bands = {FIRST_BAND: centre, 0: fastest}
    code = guess_band(fastest, centre, 0, FIRST_BAND)
    for attempt in range(BAND_ATTEMPTS):
        wanted = [b for b in (code, code + 1) if b not in bands]
        if wanted:
            guesses = [1 / (1 / fastest + b * (1 / centre - 1 / fastest) / FIRST_BAND) for b in wanted]
            measured = bench.held(f"bands{attempt}", [(b, vtune, vtail) for b in wanted],
                                  [(g * 0.85, g * 1.15) for g in guesses])
            bands.update(zip(wanted, measured))
        if bands[code] >= TARGET >= bands[code + 1] or (code == BANDS[0] and bands[code] < TARGET) or \
                (code + 1 == BANDS[-1] and bands[code + 1] > TARGET):
            break
        code = code - 1 if bands[code] < TARGET else code + 1
    else:
        raise RuntimeError(f"no adjacent bands found about {TARGET / 1e9:.2f} GHz in {BAND_ATTEMPTS} attempts")
    spacing, lower = band_spacing({b: bands[b] for b in (code, code + 1)})
    found.update(spacing=spacing, spacing_bands=(lower, lower + 1), bands=bands)
    return found


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vdd-logic", type=float)
    parser.add_argument("--res", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--cap", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--run-dir")
    args = parser.parse_args()

    # take the corner from signoff, or build it by hand
    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    else:
        from corner_header import CORNERS
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "startup", args.corner))
        header, netlist = prepare(run_dir, args.corner, args.temp, args.vdd, args.vdd_logic, args.res, args.cap)
        vdd_logic = args.vdd_logic or CORNERS[args.corner]["vdd_logic"]
    os.makedirs(run_dir, exist_ok=True)
    print(f"startup: {args.corner} in {run_dir}", flush=True)

    try:
        # read the sequence's timing from the logic
        timing = sequence_timing()
        count, search = count_start(timing["BIAS_CYCLES"], timing["RING_CYCLES"], timing["SETTLE_RESET"])
        force = timing["BIAS_CYCLES"] / REF_HZ if force_in_ring() else search
        print(f"startup: BIAS {timing['BIAS_CYCLES']} and RING {timing['RING_CYCLES']} cycles, settle "
              f"{timing['SETTLE_RESET']}, so force rises {force * 1e6:.2f} us, SEARCH starts {search * 1e6:.2f} us "
              f"and the first count {count * 1e6:.2f} us after bias_en", flush=True)
        bench = Bench(run_dir, header, netlist, vdd_logic)

        # run the long transient beside the settled point and the ring's sensitivities
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            started = pool.submit(bench.transient, ENABLE_AT, ENABLE_AT + force, ENABLE_AT + search,
                                  ENABLE_AT + count)
            settled = bench.settled()
            print("startup: settled at band 8, vctrl forced to vmid: " +
                  ", ".join(f"{n} {v:.4f} V" for n, v in settled.items()), flush=True)
            ring = sensitivities(bench, settled)
            state = started.result()
    except (RuntimeError, ValueError) as error:
        print(f"startup: failed: {error}", flush=True)
        sys.exit(1)

    # vtoi settled at the vctrl that the force has reached by the first count
    try:
        at_count = bench.settled(state["vctrl"], "settled_at_count")
    except (RuntimeError, ValueError) as error:
        print(f"startup: failed: {error}", flush=True)
        sys.exit(1)

    # turn vtune's and vtail's errors into frequency
    names = ("vtune", "vtail", "vctrl", "xosc.xvtoi.ibf", "xosc.xvtoi.g2f", "xosc.xvtoi.vsf")
    print("startup: at the first count: " + ", ".join(
        f"{n} {state[n]:.4f} V ({1e3 * (state[n] - settled[n]):+.1f} mV)" for n in names), flush=True)
    print(f"startup: vtoi settled at that vctrl: vtune {at_count['vtune']:.4f} V, vtail {at_count['vtail']:.4f} V",
          flush=True)
    print(f"startup: band 8 settled {ring['settled_hz'] / 1e9:.4f} GHz, df/dvtune {ring['dfdvtune'] / 1e6:.1f} MHz/V, "
          f"df/dvtail {ring['dfdvtail'] / 1e6:.1f} MHz/V ({1e3 * SENSITIVITY_STEP:g} mV either side, ring held)",
          flush=True)
    lower, upper = ring["spacing_bands"]
    print(f"startup: bands {lower} and {upper} at vmid, {ring['bands'][lower] / 1e9:.4f} and "
          f"{ring['bands'][upper] / 1e9:.4f} GHz, spacing {100 * ring['spacing']:.3f} %", flush=True)
    dvtune, dvtail = state["vtune"] - at_count["vtune"], state["vtail"] - at_count["vtail"]
    own = frequency_error(ring["settled_hz"], ring["dfdvtune"], ring["dfdvtail"], dvtune, dvtail)
    print(f"startup: vtoi and ring alone, against band 8 settled at the vctrl reached: vtune gives "
          f"{100 * ring['dfdvtune'] * dvtune / ring['settled_hz']:+.3f} %, vtail "
          f"{100 * ring['dfdvtail'] * dvtail / ring['settled_hz']:+.3f} %, together {100 * own:+.3f} %, "
          f"{error_share(own, ring['spacing']):.4f} of the spacing", flush=True)
    error = frequency_error(ring["settled_hz"], ring["dfdvtune"], ring["dfdvtail"],
                            state["vtune"] - settled["vtune"], state["vtail"] - settled["vtail"])
    share = error_share(error, ring["spacing"])
    print(f"startup: against band 8 settled at vmid, as the search judges it: error {100 * error:+.3f} %, "
          f"spacing {100 * ring['spacing']:.3f} %, share {share:.4f}", flush=True)

    # show that the ring oscillates from the first count's state
    failed = False
    try:
        frequency, swing, vtune_end, vtail_end = bench.whole_ring(state, ring["settled_hz"] * (1 + error))
        print(f"startup: whole ring from the first count oscillates at {frequency / 1e9:.4f} GHz "
              f"({100 * (frequency / ring['settled_hz'] - 1):+.2f} % from band 8 settled), swing {swing:.3f} V",
              flush=True)
    except (RuntimeError, ValueError) as error:
        print(f"startup: failed: the whole ring does not oscillate from the first count's state: {error}", flush=True)
        failed = True

    print(f"startup: {bench.runs} runs, {cpu_minutes():.2f} CPU-minutes", flush=True)
    if failed:
        sys.exit(1)
    print(f"{FIGURES[0]} = {share:.6g}")


if __name__ == "__main__":
    main()
