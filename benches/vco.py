#!/usr/bin/env python3
"""Oscillator bench"""
import argparse
import concurrent.futures
import csv
import itertools
import math
import os
import resource
import subprocess
import sys
import threading

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
from run_deck import ROOT, prepare  # noqa: E402

sys.path.insert(0, ROOT)
from model import trim  # noqa: E402

BANDS = tuple(range(16))
VLOW, VMID, VHIGH = 0.3, 0.8, 1.3
GAIN_POINTS = (0.3, 0.55, 0.8, 1.05, 1.3)
TARGET = 2.8e9
FIGURES = ("fmin_ghz", "fmax_ghz", "overlap_fraction", "drift_margin_mv")

STEPS_PER_CYCLE = 50
SETTLE_MIN = 0.3e-9
SETTLE_CYCLES = 0.7
WINDOW_CYCLES = 5.5
ATTEMPTS = 3
FIRST_RANGE = (2.0e9, 6.0e9)
FIRST_BAND_STEP = 0.9
FIRST_TUNING = (1.0, 1.5)
GUESS_MARGIN = 0.05

TEMPERATURE_ENDS = (-40.0, 110.0)
REFERENCE = 100e6
FIRST_DRIFT = (0.75, 1.3)
NEEDED_TOLERANCE = 0.05
NEEDED_ATTEMPTS = 3

HYSTERESIS = 0.1
MIN_SWING = 0.3
MAX_DRIFT = 0.005

DECK = """\
vco band {band}
.include {header}
{temperature}.include {netlist}
.include {top}
.options method=trap

* supplies and the control voltage on the top level's port
Vdda vdda 0 {{vdd}}
Vctrl vctrl 0 {vctrl}

* bias enable, filter bypass and band bits through 1 kOhm
{bits}

* oscillator with its bias, buffers and first divider
Xosc bias_en bypass b0 b1 b2 b3 ip in qp qn vctrl o1p o1n vdda 0 tekquad_vco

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

.save v(o1p) v(o1n)
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

# blocks of the top level that the oscillator bench keeps, as the top level wires them
KEPT = ("xbias", "xvtoi", "xring", "xbuf1", "xbuf2", "xbuf3", "xbuf4", "xdiv1", "xdummy")
PORTS = "bias_en bypass b0 b1 b2 b3 ip in qp qn vctrl o1p o1n vdda vss"

RUN = """alter Vctrl dc={vctrl}
tran {step} {stop} 0 {step}
wrdata {wave} v(o1p) v(o1n)
destroy all"""


def cut_top(path, name, kept, ports, extra=()):
    """Write the top level cut down to the kept blocks, wired as in
    spice/tekquad.sp, with extra lines added inside."""
    with open(os.path.join(ROOT, "spice", "tekquad.sp")) as handle:
        lines = []
        for line in handle.read().splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    body = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() in kept:
            body.append(" ".join(words))
    if len(body) != len(kept):
        raise RuntimeError(f"spice/tekquad.sp holds {len(body)} of the {len(kept)} blocks {', '.join(kept)}")
    text = f"* {name}, cut from the top level\n\n.subckt {name} {ports}\n"
    text += "\n".join(body + list(extra)) + f"\n.ends {name}\n"
    with open(path, "w") as handle:
        handle.write(text)
    return path


def oscillator_top(path):
    """The second divider is replaced by div2_dummy, a copy of its clock
    input on its own bias current, so the first divider sees its real load."""
    return cut_top(path, "tekquad_vco", KEPT, PORTS, ["xload2 d1p d1n ib_div2 vdda vss div2_dummy"])


def starting_point(log, prefix="xosc.", held=("xosc.d1p", "xosc.d1n")):
    """A .nodeset of the block nodes in the first initial transient solution
    that an ngspice log lists, leaving out the nodes held by .ic."""
    with open(log) as handle:
        lines = handle.read().splitlines()
    try:
        start = lines.index("Initial Transient Solution")
    except ValueError:
        raise RuntimeError(f"{log}: no initial transient solution") from None
    values = []
    for line in lines[start + 2:]:
        words = line.split()
        if not words and values:
            break
        if len(words) != 2 or not words[0].startswith(prefix) or words[0] in held or "#" in words[0]:
            continue
        try:
            values.append(f"v({words[0]})={float(words[1]):.6g}")
        except ValueError:
            continue
    if not values:
        raise RuntimeError(f"{log}: the initial transient solution lists no {prefix} nodes")
    return "\n".join(".nodeset " + " ".join(values[k:k + 6]) for k in range(0, len(values), 6))


def stepped(log):
    """Whether ngspice noted gmin or source stepping in a run's log, that is,
    whether Newton alone did not reach some operating point of the run."""
    with open(log) as handle:
        text = handle.read().lower()
    return "gmin stepping" in text or "source stepping" in text


def oscillation(t, v, start, hysteresis=HYSTERESIS, min_swing=MIN_SWING, max_drift=MAX_DRIFT, cycles=None):
    """Frequency in Hz of a differential signal from its rising zero
    crossings after start, with its peak-to-peak swing there. With `cycles`
    the frequency is that of exactly so many periods from the first rising
    crossing after start, as the loop bench's pre-roll times the ring.

    Raises ValueError when the signal is missing, too small, has too few
    edges, or its two half windows differ by more than max_drift.
    """
    if t is None or v is None:
        raise ValueError("no signal")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or v.shape != t.shape:
        raise ValueError(f"time {t.shape} and signal {v.shape} do not form a trace")
    if not start < t[-1]:
        raise ValueError(f"start {start:.3e} s is past the end of the trace")

    # require a real swing in the window
    window = v[t >= start]
    swing = float(np.ptp(window)) if window.size else 0.0
    if swing < min_swing:
        raise ValueError(f"swing {swing:.3f} V after {start:.3e} s, {min_swing} V needed")

    # time the rising edges
    edges = measure.crossings(t, v, 0.0, "rise", hysteresis)
    edges = edges[edges >= start]
    if cycles is not None:
        if not (isinstance(cycles, (int, np.integer)) and cycles >= 4):
            raise ValueError(f"cycles {cycles!r} must be a whole number of 4 or more")
        if edges.size < cycles + 1:
            raise ValueError(f"{edges.size} rising edges after {start:.3e} s, {cycles + 1} needed")
        edges = edges[:cycles + 1]
    if edges.size < 5:
        raise ValueError(f"{edges.size} rising edges after {start:.3e} s, 5 needed")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])

    # compare the two halves to catch a ring still settling
    middle = edges.size // 2
    first = middle / (edges[middle] - edges[0])
    second = (edges.size - 1 - middle) / (edges[-1] - edges[middle])
    drift = abs(first - second) / frequency
    if drift > max_drift:
        raise ValueError(f"frequency drifts by {100 * drift:.2f}% across the window")
    return frequency, swing


def gains(vctrl, frequency):
    """Oscillator gain in Hz/V at each control voltage, second order at the ends."""
    vctrl = np.asarray(vctrl, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if vctrl.size < 3 or vctrl.shape != frequency.shape:
        raise ValueError("gains need three or more matching points")
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("control voltages must increase")
    return np.gradient(frequency, vctrl, edge_order=2)


def header_temperature(path):
    """Temperature of the last .temp line of a corner header."""
    found = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".temp":
                found = float(words[1])
    if found is None:
        raise RuntimeError(f"{path}: no .temp line")
    return found


def spread_pct(values):
    """Largest departure from the mean, in percent of the mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("spread needs two or more finite values")
    mean = values.mean()
    if mean == 0:
        raise ValueError("spread of values whose mean is zero")
    return float(100 * np.max(np.abs(values - mean)) / abs(mean))


class Bench:
    def __init__(self, run_dir, header, netlist, temperature=None):
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.temperature = temperature
        self.results = {}
        self.runs = 0
        self.nodeset = ""
        self.nodeset_decided = False
        self.count = threading.Lock()
        os.makedirs(run_dir, exist_ok=True)
        self.top = oscillator_top(os.path.join(run_dir, "tekquad_vco.sp"))

    def keep_nodeset(self, log):
        """Take the first run's operating point as the nodeset of later runs,
        and keep it only if the second run, the first that has it, needed no
        stepping. The choice is made once, so that it does not hang on the
        order in which parallel runs end.

        At tt Newton converges from it in some 70 iterations (1.2 s, against
        2.8 s of gmin stepping with no nodeset). At ss and ff Newton fails
        from it. At ss its first steps take the npn13G2 thermal limiting to
        NaN even from the exact solution, and the gmin stepping that follows
        took 20 s against 4 s with no nodeset; at ff it took 4.0 s against
        2.9 s, and no NaN was looked for there."""
        if self.nodeset_decided:
            return
        if not self.nodeset:
            self.nodeset = starting_point(log)
            return
        if stepped(log):
            self.nodeset = ""
        self.nodeset_decided = True

    def simulate(self, band, points, settle_min=SETTLE_MIN, timing=None):
        """Run one ngspice process for one band. Each point is (vctrl, low,
        high): the run lasts long enough for the lowest frequency expected
        and steps finely enough for the highest, after at least settle_min.
        timing, when given, is (step, cycles): the run takes that step and
        times exactly `cycles` periods from the first edge after settle_min."""
        name = f"vco_b{band}_" + "_".join(f"{vctrl:.3f}" for vctrl, _, _ in points)
        if settle_min != SETTLE_MIN:
            name += f"_settle{settle_min * 1e9:g}ns"
        if timing is not None:
            name += f"_{timing[1]}cycles"
        runs, waves = [], []
        for vctrl, low, high in points:
            step = 1 / (high * STEPS_PER_CYCLE)
            settle = max(settle_min, SETTLE_CYCLES / low)
            stop = settle + WINDOW_CYCLES / low
            if timing is not None:
                step, cycles = timing
                stop = settle + (cycles + 1) / low
            wave = os.path.join(self.run_dir, f"vco_b{band}_{vctrl:.3f}.txt")
            if os.path.exists(wave):
                os.remove(wave)
            runs.append(RUN.format(vctrl=f"{vctrl:.4f}", step=f"{step:.4e}", stop=f"{stop:.4e}", wave=wave))
            waves.append((wave, settle, stop))

        # write the deck
        levels = [("bias_en", 1), ("bypass", 0)] + [(f"b{k}", (band >> k) & 1) for k in range(4)]
        bits = "\n".join(f"V{name} {name}s 0 {{vdd_logic*{level}}}\nR{name} {name}s {name} 1k" for name, level in levels)
        moved = "" if self.temperature is None else f".temp {self.temperature:g}\n"
        text = DECK.format(root=ROOT, band=band, vctrl=f"{points[0][0]:.4f}", header=self.header, netlist=self.netlist,
                           temperature=moved,
                           top=self.top, bits=bits, nodeset=self.nodeset, runs="\n".join(runs))
        path = os.path.join(self.run_dir, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)

        # simulate
        env = dict(os.environ)
        env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
        log = os.path.join(self.run_dir, name + ".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.run_dir, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT)
        with self.count:
            self.runs += len(points)
        if result.returncode != 0:
            raise RuntimeError(f"{name}: ngspice failed, see {log}")

        # start later runs from this operating point, while that spares the stepping
        self.keep_nodeset(log)

        # measure each run
        found = []
        for (vctrl, _, _), (wave, settle, stop) in zip(points, waves):
            where = f"band {band} at {vctrl:.3f} V"
            try:
                t, vectors = measure.read_wrdata(wave, ["v(o1p)", "v(o1n)"])
            except ValueError as error:
                raise RuntimeError(f"{where}: {error}, see {log}") from None
            if t[-1] < 0.999 * stop:
                raise RuntimeError(f"{where}: transient ended at {t[-1]:.3e} s of {stop:.3e} s, see {log}")
            try:
                found.append(oscillation(t, vectors["v(o1p)"] - vectors["v(o1n)"], settle,
                                         cycles=None if timing is None else timing[1]))
            except ValueError as error:
                raise RuntimeError(f"{where}: {error}, see {log}") from None
        return found

    def measure(self, band, points, settle_min=SETTLE_MIN, timing=None):
        """Frequencies at the given (vctrl, guess) points of one band. A run
        whose frequency falls outside its guessed range is run again."""
        todo = [(vctrl, guess * (1 - GUESS_MARGIN), guess * (1 + GUESS_MARGIN)) for vctrl, guess in points]
        for _ in range(ATTEMPTS):
            again = []
            for (vctrl, low, high), (frequency, swing) in zip(todo, self.simulate(band, todo, settle_min, timing)):
                if frequency > high:
                    again.append((vctrl, low, frequency * (1 + GUESS_MARGIN)))
                elif frequency < low:
                    again.append((vctrl, frequency * (1 - GUESS_MARGIN), high))
                else:
                    print(f"vco: band {band:2d} at {vctrl:.3f} V: {frequency / 1e9:.4f} GHz, "
                          f"swing {swing:.3f} V", flush=True)
                    self.results[(band, round(vctrl, 4))] = frequency
            if not again:
                return [self.results[(band, round(vctrl, 4))] for vctrl, _ in points]
            todo = again
        raise RuntimeError(f"band {band}: runs stayed outside their guessed range")

    def first(self, band, vctrl, low, high):
        """A run with only a wide range known, before any guess can be made."""
        todo = [(vctrl, low, high)]
        frequency, swing = self.simulate(band, todo)[0]
        if not low <= frequency <= high:
            raise RuntimeError(f"band {band} at {vctrl:.3f} V: {frequency / 1e9:.3f} GHz is outside "
                               f"{low / 1e9:.1f} to {high / 1e9:.1f} GHz")
        print(f"vco: band {band:2d} at {vctrl:.3f} V: {frequency / 1e9:.4f} GHz, swing {swing:.3f} V", flush=True)
        self.results[(band, round(vctrl, 4))] = frequency
        return frequency


def measure_bands(bench, top):
    """Frequencies of bands 0 to top at both ends of the control window.
    A band already measured is not run again, so a later call with a higher
    top carries on where the last one stopped."""
    # find band 0 at the low end with a wide range, then its top
    if not bench.results:
        slow = bench.first(0, VLOW, *FIRST_RANGE)
        bench.first(0, VHIGH, slow * FIRST_TUNING[0], slow * FIRST_TUNING[1])

    # guess each band from the two before it, since the period grows about linearly with the code; each end
    # of the window needs only its own earlier bands, so the two ends run side by side, an ngspice each
    def stream(vctrl):
        for band in BANDS[1:top + 1]:
            if (band, vctrl) in bench.results:
                continue
            if band == 1:
                guess = bench.results[(0, vctrl)] * FIRST_BAND_STEP
            else:
                guess = 1 / (2 / bench.results[(band - 1, vctrl)] - 1 / bench.results[(band - 2, vctrl)])
            bench.measure(band, [(vctrl, guess)])

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for done in [pool.submit(stream, VLOW), pool.submit(stream, VHIGH)]:
            done.result()
    ranges = [(bench.results[(b, VLOW)], bench.results[(b, VHIGH)]) for b in BANDS[:top + 1]]
    for band, (low, high) in enumerate(ranges):
        if not high > low:
            raise RuntimeError(f"band {band}: {high / 1e9:.4f} GHz at {VHIGH} V is not above "
                               f"{low / 1e9:.4f} GHz at {VLOW} V")
    return ranges


def measure_ranges(bench):
    """Frequencies of every band at both ends of the control window."""
    return measure_bands(bench, BANDS[-1])


class MissingBand(KeyError):
    """A band whose frequency the drift needs at one temperature and lacks."""

    def __init__(self, band, temperature=None, needed=False):
        super().__init__(band)
        self.band, self.temperature, self.needed = band, temperature, needed

    def __str__(self):
        where = "" if self.temperature is None else f" at {self.temperature:g} C"
        at = "the needed vctrl" if self.needed else "vmid"
        return f"band {self.band} has no frequency at {at}{where}"


def search_band(vmid, n, reference=REFERENCE, cycles=trim.SEARCH_CYCLES, temperature=None):
    """Band that pll_ctrl's search keeps at one temperature, and the bands
    that it reads, from each band's frequency at vmid (band to Hz)."""
    def readings(band):
        if band not in vmid:
            raise MissingBand(band, temperature)
        frequency = vmid[band]
        if not (np.isfinite(frequency) and frequency > 0):
            raise ValueError(f"band {band}: frequency {frequency!r} at vmid")
        return [math.floor(frequency * cycles / (n * reference))]

    kept, read = trim.search(readings, cycles)
    if len(kept) != 1:
        raise ValueError(f"the search keeps bands {sorted(kept)}")
    return kept.pop(), read


def needed_vctrl(curve, target):
    """Control voltage at which a band reaches target, from its measured
    points (vctrl to Hz): linear between the two points that bracket it, or
    through the two nearest points beyond either end."""
    points = sorted(curve.items())
    if len(points) < 2:
        raise ValueError(f"{len(points)} points, 2 needed")
    vctrl = np.array([v for v, _ in points], dtype=float)
    frequency = np.array([f for _, f in points], dtype=float)
    if not (np.all(np.isfinite(frequency)) and np.all(np.diff(frequency) > 0)):
        raise ValueError("frequency does not rise with vctrl")
    k = int(np.clip(np.searchsorted(frequency, target), 1, len(points) - 1))
    return float(vctrl[k - 1] + (target - frequency[k - 1]) * (vctrl[k] - vctrl[k - 1])
                 / (frequency[k] - frequency[k - 1]))


def window_margin(vctrl, window=(VLOW, VHIGH)):
    """Distance in volts from the nearer end of the control window, negative outside."""
    return min(vctrl - window[0], window[1] - vctrl)


def drift_rows(ends, divides=trim.DIVIDES, reference=REFERENCE):
    """For every N and both directions between two temperatures, the band
    that the search keeps at one, the vctrl that the loop needs in that band
    at the other, and its margin to the window in volts. ends maps each
    temperature to (vmid, curves): band to Hz at vmid, and band to its
    measured points (vctrl to Hz)."""
    if len(ends) != 2:
        raise ValueError(f"{len(ends)} temperatures, 2 needed")
    rows = []
    for n in divides:
        for start, end in itertools.permutations(sorted(ends), 2):
            band, _ = search_band(ends[start][0], n, reference, temperature=start)
            curve = ends[end][1].get(band)
            if not curve:
                raise MissingBand(band, end, needed=True)
            vctrl = needed_vctrl(curve, n * reference)
            rows.append({"n": n, "searched": start, "needed": end, "band": band,
                         "vctrl": vctrl, "margin": window_margin(vctrl)})
    return rows


def least_margin(rows):
    """The row with the least margin."""
    if not rows:
        raise ValueError("no drift rows")
    return min(rows, key=lambda row: row["margin"])


class End:
    """Runs at one end of the temperature range, at the corner's process and
    supply. Guesses come from the corner's own band ranges, scaled by the
    ratio measured here once there is one."""

    def __init__(self, bench, ranges, own, temperature):
        self.bench, self.ranges, self.own, self.temperature = bench, ranges, own, temperature

    def vmid(self):
        return {band: f for (band, vctrl), f in self.bench.results.items() if vctrl == round(VMID, 4)}

    def curves(self):
        curves = {}
        for (band, vctrl), frequency in self.bench.results.items():
            curves.setdefault(band, {})[vctrl] = frequency
        return curves

    def interpolated(self, band, vctrl=VMID):
        low, high = self.ranges[band]
        return low + (high - low) * (vctrl - VLOW) / (VHIGH - VLOW)

    def factor(self):
        known = self.vmid()
        if not known:
            return 1.0
        return float(np.mean([f / self.interpolated(band) for band, f in known.items()]))

    def guess(self, band, vctrl=VMID):
        return self.interpolated(band, vctrl) * self.factor()

    def estimate(self, band, target):
        """Needed vctrl from this end's points, helped by the corner's own
        slope where the band has fewer than two."""
        curve = self.curves().get(band, {})
        if len(curve) >= 2:
            return needed_vctrl(curve, target)
        low, high = self.ranges[band]
        slope = (high - low) / (VHIGH - VLOW) * self.factor()
        vctrl, frequency = next(iter(curve.items())) if curve else (VMID, self.guess(band))
        return vctrl + (target - frequency) / slope

    def settled(self, band, target, tolerance=NEEDED_TOLERANCE):
        """Whether a point lies within tolerance of the needed vctrl, or at
        the window's end that it lies beyond."""
        curve = self.curves().get(band, {})
        if len(curve) < 2:
            return False
        vctrl = needed_vctrl(curve, target)
        nearest = min(abs(v - float(np.clip(vctrl, VLOW, VHIGH))) for v in curve)
        return nearest <= tolerance


def run_all(jobs, workers=2):
    """Run (end, band, points) jobs, two ngspice processes at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for done in [pool.submit(end.bench.measure, band, points) for end, band, points in jobs]:
            done.result()


def measure_drift(bench, ranges, divides=trim.DIVIDES):
    """Rows of the drift from the search's bands at one temperature end to
    the vctrl needed at the other."""
    own = header_temperature(bench.header)
    ends = {}
    for temperature in TEMPERATURE_ENDS:
        if temperature == own:
            ends[temperature] = End(bench, ranges, own, temperature)
        else:
            moved = Bench(os.path.join(bench.run_dir, f"temp{temperature:g}"), bench.header, bench.netlist,
                          temperature)
            ends[temperature] = End(moved, ranges, own, temperature)
    print(f"vco: drift between {' and '.join(f'{t:g}' for t in ends)} C, corner at {own:g} C", flush=True)

    # band 8 first over a wide range, since every search reads it and the drift is not known yet
    first = [end for end in ends.values() if 8 not in end.vmid()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for done in [pool.submit(end.bench.first, 8, VMID, *(end.guess(8) * k for k in FIRST_DRIFT))
                     for end in first]:
            done.result()

    # then the bands that the searches read
    for _ in range(len(BANDS)):
        jobs = []
        for end in ends.values():
            known = end.vmid()
            guessed = {band: known.get(band, end.guess(band)) for band in BANDS}
            read = set()
            for n in divides:
                read |= set(search_band(guessed, n, temperature=end.temperature)[1])
            jobs += [(end, band, [(VMID, end.guess(band))]) for band in sorted(read - set(known))]
        if not jobs:
            break
        run_all(jobs)
    else:
        raise RuntimeError("the searches did not settle")

    # each chosen band at the other end, near the vctrl that it needs
    cases = []
    for n in divides:
        for start, finish in itertools.permutations(ends, 2):
            band, _ = search_band(ends[start].vmid(), n, temperature=start)
            cases.append((ends[finish], band, n * REFERENCE))
    for attempt in range(NEEDED_ATTEMPTS + 1):
        wanted = {}
        for end, band, target in cases:
            if end.settled(band, target):
                continue
            vctrl = round(float(np.clip(end.estimate(band, target), VLOW, VHIGH)), 3)
            low, high = end.ranges[band]
            frequency = target + (vctrl - end.estimate(band, target)) * (high - low) / (VHIGH - VLOW)
            wanted.setdefault((end, band), {})[vctrl] = frequency
        if not wanted:
            break
        if attempt == NEEDED_ATTEMPTS:
            raise RuntimeError(f"the needed vctrl was not reached in {NEEDED_ATTEMPTS} rounds")
        run_all([(end, band, sorted(points.items())) for (end, band), points in wanted.items()])

    for end in ends.values():
        if end.bench is not bench:
            print(f"vco: table at {end.temperature:g} C in {write_csv(end.bench)}", flush=True)
    return drift_rows({t: (end.vmid(), end.curves()) for t, end in ends.items()}, divides)


def measure_corner(bench):
    ranges = measure_ranges(bench)

    # pick the band nearest the target at vmid, checking the neighbour on the target's side
    def guess(band, vctrl):
        low, high = ranges[band]
        return low + (high - low) * (vctrl - VLOW) / (VHIGH - VLOW)

    inner = [v for v in GAIN_POINTS if VLOW < v < VHIGH]
    band = int(np.argmin([abs(guess(b, VMID) - TARGET) for b in BANDS]))
    bench.measure(band, [(v, guess(band, v)) for v in inner])
    middle = bench.results[(band, VMID)]
    other = band + 1 if middle > TARGET else band - 1
    if other in BANDS:
        if abs(bench.measure(other, [(VMID, guess(other, VMID))])[0] - TARGET) < abs(middle - TARGET):
            band = other
            bench.measure(band, [(v, guess(band, v)) for v in inner if v != VMID])

    # gain across the window in that band
    curve = [bench.results[(band, round(v, 4))] for v in GAIN_POINTS]
    kvco = gains(GAIN_POINTS, curve)
    tuning = [(high - low) / ((high + low) / 2) for low, high in ranges]
    figures = {
        "fmin_ghz": min(low for low, _ in ranges) / 1e9,
        "fmax_ghz": max(high for _, high in ranges) / 1e9,
        "overlap_fraction": measure.overlap_fraction(ranges),
        "tuning_min_pct": 100 * min(tuning),
        "band_2g8": band,
    }
    for k, gain in enumerate(kvco):
        figures[f"kvco_mhz_per_v_{k}"] = gain / 1e6
    figures["kvco_spread_pct"] = spread_pct(kvco)
    return figures


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def write_csv(bench):
    path = os.path.join(bench.run_dir, "vco.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_ghz"])
        for (band, vctrl), frequency in sorted(bench.results.items()):
            writer.writerow([band, f"{vctrl:.3f}", f"{frequency / 1e9:.5f}"])
    return path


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
    else:
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "vco", args.corner))
        header, netlist = prepare(run_dir, args.corner, args.temp, args.vdd, args.vdd_logic,
                                  args.res, args.cap)
    os.makedirs(run_dir, exist_ok=True)
    print(f"vco: {args.corner} in {run_dir}", flush=True)

    bench = Bench(run_dir, header, netlist)
    try:
        figures = measure_corner(bench)
    except (RuntimeError, ValueError) as error:
        print(f"vco: failed: {error}", flush=True)
        sys.exit(1)
    print(f"vco: table in {write_csv(bench)}", flush=True)
    used = cpu_minutes()
    print(f"vco: {bench.runs} runs, {used:.2f} CPU-minutes", flush=True)

    # drift across the temperature range in the band kept at either end
    try:
        rows = measure_drift(bench, measure_ranges(bench))
        for row in rows:
            print(f"vco: drift N = {row['n']}, band {row['band']} kept at {row['searched']:g} C "
                  f"needs {row['vctrl']:.4f} V at {row['needed']:g} C, margin {1000 * row['margin']:.1f} mV",
                  flush=True)
        worst = least_margin(rows)
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"vco: drift failed: {error}", flush=True)
        sys.exit(1)
    print(f"vco: least drift margin at N = {worst['n']}, kept at {worst['searched']:g} C, "
          f"needed at {worst['needed']:g} C", flush=True)
    figures["drift_margin_mv"] = 1000 * worst["margin"]
    print(f"vco: drift took {cpu_minutes() - used:.2f} CPU-minutes, {cpu_minutes():.2f} in all", flush=True)
    for name, value in figures.items():
        text = f"{value:.6g}" if isinstance(value, float) else f"{value}"
        print(f"{name} = {text}" if name in FIGURES else f"vco: {name} {text}")


if __name__ == "__main__":
    main()
