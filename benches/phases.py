"""Ring and buffer phase bench"""
import argparse
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import vco  # noqa: E402
from run_deck import ROOT, prepare  # noqa: E402

TARGET = 2.8e9
BANDS = 16
TOLERANCE = 0.03
VCTRL_RANGE = (0.4, 1.2)
VSTART = 0.8
ATTEMPTS = 4

# starting point at each corner, and the slope guesses that move from there
# These are the points that the extracted ring with vtoi's temperature share reached
# 2.8 GHz at in the CI run of commit 34b6e95 (iq and buffer). A miss costs one more
# measuring run, so move them when the ring or vtoi changes.
FIRST_GUESS = {"tt": (4, 0.80), "ss": (0, 0.57), "ff": (6, 0.62)}
BAND_STEP = 0.06
KVCO_SHARE = 0.28

# measuring run
# The phase settles within 0.1 deg by 0.45 ns after the kick. Each attempt costs some 10 CPU-seconds,
# so the window is kept to three and a half cycles.
STEPS_PER_CYCLE = 100
SETTLE = 0.45e-9
WINDOW_CYCLES = 3.5
HYSTERESIS = 0.1

DECK = """\
phases band {band} at {vctrl} V
.include {header}
.include {netlist}
{includes}
.include {top}
.options method=trap

* supplies and the control voltage on the top level's port
Vdda vdda 0 {{vdd}}
Vctrl vctrl 0 {vctrl}

* bias enable and band bits through 1 kOhm
{bits}

* ring with its bias, buffers and first divider
Xosc bias_en bypass b0 b1 b2 b3 ip in qp qn vctrl o1p o1n o3p o3n vdda 0 tekquad_phases

* strobe path, 60 fF a side on I and Q
Cip ip 0 60f
Cin in 0 60f
Cqp qp 0 60f
Cqn qn 0 60f

* hold the first divider's output for the operating point
.ic v(xosc.d1p)={{vdd-0.2}} v(xosc.d1n)={{vdd-0.6}}
{nodeset}

* kick the ring off its balanced operating point
Ikick o1n o1p pulse(0 1m 0 10p 10p 20p 1)

.save {saved}
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} {begin} {step}
wrdata {wave} {saved}
.endc
.end
"""

PORTS = "bias_en bypass b0 b1 b2 b3 ip in qp qn vctrl o1p o1n o3p o3n vdda vss"
SIGNALS = ("o1p", "o1n", "o3p", "o3n", "ip", "in", "qp", "qn")


def phases_top(path):
    """The oscillator cut of the top level with stage 3 brought out too. As
    in the vco bench, a div2_dummy stands in for the second divider."""
    return vco.cut_top(path, "tekquad_phases", vco.KEPT, PORTS, ["xload2 d1p d1n ib_div2 vdda vss div2_dummy"])


def _subcircuits(text):
    """Names defined in a netlist, and names its instances use."""
    defined, used = set(), set()
    lines = []
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1:
            defined.add(words[1].lower())
        elif words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if names:
                used.add(names[-1].lower())
    return defined, used


def includes(netlist, blocks, folder=None):
    """Project schematics from spice/ for the blocks, and the blocks under
    them, that the netlist does not define. A netlist's own definition wins,
    so an extracted cell is never shadowed by its schematic."""
    folder = folder or os.path.join(ROOT, "spice")
    if not os.path.isfile(netlist):
        raise RuntimeError(f"no netlist {netlist}")
    defined, seen, files = set(), set(), [netlist]
    while files:
        path = files.pop(0)
        if path in seen or not os.path.isfile(path):
            continue
        seen.add(path)
        with open(path) as handle:
            text = handle.read()
        defined |= _subcircuits(text)[0]
        found = re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", text)
        files += [os.path.join(os.path.dirname(path), name) for name in found]
    paths, todo = [], [block.lower() for block in blocks]
    while todo:
        block = todo.pop(0)
        if block in defined:
            continue
        path = os.path.join(folder, block + ".sp")
        if not os.path.isfile(path):
            raise RuntimeError(f"{block} is neither in {netlist} nor in {folder}")
        with open(path) as handle:
            inner, used = _subcircuits(handle.read())
        if block not in inner:
            raise RuntimeError(f"{path} does not define {block}")
        defined |= inner
        paths.append(path)
        todo += sorted(name for name in used - defined if os.path.isfile(os.path.join(folder, name + ".sp")))
    return paths


def next_point(band, vctrl, frequency, kvco=None, target=TARGET, vrange=VCTRL_RANGE):
    """The band and control voltage to try after frequency was found at
    (band, vctrl). The control voltage moves along kvco, a slope guess when
    none was measured; when that would leave vrange the band moves instead,
    by the share of period one band adds, and the control voltage restarts."""
    if not (frequency > 0 and np.isfinite(frequency)):
        raise ValueError(f"frequency {frequency} is not a positive number")
    if kvco is None:
        kvco = KVCO_SHARE * frequency
    if not kvco > 0:
        raise ValueError(f"oscillator gain {kvco} must be positive")
    wanted = vctrl + (target - frequency) / kvco
    if vrange[0] <= wanted <= vrange[1]:
        return band, float(wanted)
    steps = (frequency / target - 1) / BAND_STEP
    move = int(np.sign(steps)) * max(1, int(round(abs(steps))))
    moved = min(max(band + move, 0), BANDS - 1)
    if moved == band:
        raise ValueError(f"{frequency / 1e9:.4f} GHz at band {band}, {vctrl:.3f} V, and no band left to move to")
    return moved, VSTART


class Bench:
    def __init__(self, name, run_dir, header, netlist, corner):
        self.name = name
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.corner = corner
        self.runs = 0
        self.seconds = 0.0
        self.nodeset = ""
        self.nodeset_decided = False
        os.makedirs(run_dir, exist_ok=True)
        self.top = phases_top(os.path.join(run_dir, "tekquad_phases.sp"))
        self.includes = includes(netlist, ("ring_core", "vtoi", "bias", "cmlbuf", "div2", "div2_dummy"))

    # the oscillator bench's rule for the nodeset of later runs
    keep_nodeset = vco.Bench.keep_nodeset

    def simulate(self, band, vctrl, expected, steps, settle, cycles, signals):
        """One transient at (band, vctrl), stepped for the expected frequency.
        Returns the trace from just before settle, and the log."""
        if not 0 <= band < BANDS:
            raise RuntimeError(f"band {band} is outside 0 to {BANDS - 1}")
        tag = f"{self.name}_b{band}_{vctrl:.4f}_{steps}"
        step = 1 / (expected * steps)
        stop = settle + cycles / expected
        wave = os.path.join(self.run_dir, tag + ".txt")
        if os.path.exists(wave):
            os.remove(wave)

        # write the deck
        levels = [("bias_en", 1), ("bypass", 0)] + [(f"b{k}", (band >> k) & 1) for k in range(4)]
        bits = "\n".join(f"V{name} {name}s 0 {{vdd_logic*{level}}}\nR{name} {name}s {name} 1k" for name, level in levels)
        saved = " ".join(f"v({signal})" for signal in signals)
        text = DECK.format(band=band, vctrl=f"{vctrl:.4f}", header=self.header, netlist=self.netlist,
                           includes="\n".join(f".include {path}" for path in self.includes), top=self.top,
                           bits=bits, nodeset=self.nodeset, saved=saved, step=f"{step:.4e}", stop=f"{stop:.4e}",
                           begin=f"{0.9 * settle:.4e}", wave=wave)
        path = os.path.join(self.run_dir, tag + ".sp")
        with open(path, "w") as handle:
            handle.write(text)

        # simulate
        env = dict(os.environ)
        env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
        log = os.path.join(self.run_dir, tag + ".log")
        before = cpu_seconds()
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.run_dir, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT)
        self.runs += 1
        self.seconds = cpu_seconds() - before
        if result.returncode != 0:
            raise RuntimeError(f"{tag}: ngspice failed, see {log}")

        # start later runs from this operating point, while that spares the stepping (the oscillator bench's
        # keep_nodeset gives the figures)
        self.keep_nodeset(log)

        # read the trace
        try:
            t, vectors = measure.read_wrdata(wave, [f"v({signal})" for signal in signals])
        except ValueError as error:
            raise RuntimeError(f"{tag}: {error}, see {log}") from None
        if t[-1] < 0.999 * stop:
            raise RuntimeError(f"{tag}: transient ended at {t[-1]:.3e} s of {stop:.3e} s, see {log}")
        return t, {signal: vectors[f"v({signal})"] for signal in signals}, log

    def run(self, signals=SIGNALS):
        """The measuring run near the target frequency. Every attempt is a
        whole measuring run, so the usual case costs one. Returns the trace
        from the end of settling, its frequency and the point it ran at."""
        band, vctrl = FIRST_GUESS.get(self.corner, FIRST_GUESS["tt"])
        last = None
        for _ in range(ATTEMPTS):
            t, vectors, log = self.simulate(band, vctrl, TARGET, STEPS_PER_CYCLE, SETTLE, WINDOW_CYCLES, signals)
            try:
                frequency, swing = oscillation(t, vectors[signals[0]] - vectors[signals[1]], SETTLE)
            except ValueError as error:
                raise RuntimeError(f"band {band} at {vctrl:.4f} V: {error}, see {log}") from None
            print(f"{self.name}: band {band} at {vctrl:.4f} V: {frequency / 1e9:.4f} GHz, swing {swing:.3f} V, "
                  f"{self.seconds:.1f} CPU-seconds", flush=True)
            if abs(frequency / TARGET - 1) <= TOLERANCE:
                return t, vectors, frequency, (band, vctrl)

            # take the gain from the last run in the same band
            kvco = None
            if last and last[0] == band and last[1] != vctrl:
                slope = (frequency - last[2]) / (vctrl - last[1])
                kvco = slope if slope > 0 else None
            last = (band, vctrl, frequency)
            try:
                band, vctrl = next_point(band, vctrl, frequency, kvco)
            except ValueError as error:
                raise RuntimeError(str(error)) from None
        raise RuntimeError(f"no band and control voltage within {100 * TOLERANCE:g}% of "
                           f"{TARGET / 1e9:g} GHz after {ATTEMPTS} runs")


def oscillation(t, v, start, min_swing=vco.MIN_SWING):
    """Frequency in Hz and peak-to-peak swing of a differential signal after
    start, from three or more rising edges. Raises ValueError when the swing
    is too small or the edges too few."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise ValueError(f"time {t.shape} and signal {v.shape} do not form a trace")
    window = v[t >= start]
    swing = float(np.ptp(window)) if window.size else 0.0
    if not swing >= min_swing:
        raise ValueError(f"swing {swing:.3f} V after {start:.3e} s, {min_swing} V needed")
    return measure.frequency(t, v, 0.0, HYSTERESIS, start=start), swing


def quadrature(t, vectors, frequency, pairs):
    """Quadrature error in degrees between two differential pairs of the trace."""
    (ip, in_), (qp, qn) = pairs
    return measure.quadrature_error_deg(t, (vectors[ip], vectors[in_]), (vectors[qp], vectors[qn]),
                                        1 / frequency, HYSTERESIS, start=SETTLE)


def duty(t, vectors, pairs):
    """Duty cycle in percent of each differential pair."""
    return [measure.duty_cycle(t, vectors[p], vectors[n], HYSTERESIS, start=SETTLE) for p, n in pairs]


def main(name, description, figures):
    """Run one bench: the corner and folder come from signoff, or from the
    command line by hand. figures maps the trace, its signals and its
    frequency to the figures printed as name = number."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run-dir")
    args = parser.parse_args()

    # take the corner from signoff, or build it by hand without mismatch
    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    else:
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", name, args.corner))
        header, netlist = prepare(run_dir, args.corner)
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"{name}: {args.corner}{f' sample {seed}' if seed else ''} in {run_dir}", flush=True)

    # find the point and measure there
    try:
        bench = Bench(name, run_dir, header, netlist, args.corner)
        t, vectors, frequency, _ = bench.run()
        found = figures(t, vectors, frequency)
    except (RuntimeError, ValueError) as error:
        print(f"{name}: failed: {error}", flush=True)
        sys.exit(1)

    print(f"{name}: {bench.runs} runs, {cpu_seconds():.1f} CPU-seconds", flush=True)
    for figure, value in found.items():
        print(f"{figure} = {value:.6g}")


def cpu_seconds():
    """CPU time of this process and its simulations."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
