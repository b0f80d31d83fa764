#!/usr/bin/env python3
"""Closed loop"""
import argparse
import concurrent.futures
import importlib.util
import json
import math
import os
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import numpy as np  # noqa: E402

import loopcheck  # noqa: E402
import measure  # noqa: E402
import thermal  # noqa: E402
import vco  # noqa: E402
from corner_header import CORNERS  # noqa: E402
from run_deck import ROOT, prepare  # noqa: E402

RATES = {2000: (5, 0, 0), 2400: (6, 1, 0), 2800: (7, 0, 1)}
REF_PERIOD = 10e-9
VMID, VLO, VHI = 0.80, 0.55, 1.05
STROBE_LOAD = "60f"
SEARCH_RANGE = (1.5e9, 6.0e9)
# Every run of the whole deck, and the preset's own timing run, takes this
# many steps a target period. Keep them equal, since trapezoidal integration
# slows a ring by an amount that grows as the square of the step: 52.5 steps
# against 50 moved its 28 periods by 0.7 to 0.9 ps at tt, most of the
# pre-roll's 1 ps limit.
STEPS_PER_PERIOD = 50

WHOLE_PHASE_ERROR = 1e-9
WHOLE_SETTLE = 30e-9
WHOLE_CYCLES = 70
SETTLING_CYCLES = 100
SETTLING_FIRST_EDGE = 5e-9
SETTLING_OPEN_CYCLES = 3
SETTLING_MAX_STEP = 25e-12
# The open run holds the stand-in oscillator at the target and its edges where
# the reference's 50 ps ramp crosses half its swing, 25 ps after it starts.
OPEN_CYCLES = 16
OPEN_SKIP = 8
OPEN_EDGE_LAG = 25e-12
TEN_STEP = 100e-12
TEN_CYCLES = 10
TEN_PAUSE = 32.0037e-9
# the pre-roll's ring timing window before the pause
RING_WINDOW = 1.1 * REF_PERIOD
# The ten cycles end half a reference period after their last reference
# edge, so that every fdiv edge that pairs with it is in the trace.
TEN_TAIL = 0.5 * REF_PERIOD + 0.1e-9
TEN_ATTEMPTS = 4
LOCK_CYCLES = 20
# the master node of lockdet's capture flop, high for a low inwin
CAPTURE_MASTER = "xtop.xlockdet.xcapture.net6"
OP_FAILURES = ("gmin stepping failed", "source stepping failed", "transient op started",
               "timestep too small", "singular matrix")
OP_STEPPING = ("gmin stepping failed", "source stepping failed", "transient op started")


class OperatingPointError(RuntimeError):
    """gmin or source stepping failed; carries the run's log for a second start."""
    def __init__(self, message, reason, log):
        super().__init__(message)
        self.reason = reason
        self.log = log

DECK = """* Tekquad loop {title}
.include {header}
.include {netlist}
{top}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* reference, 100 MHz through 200 Ohm with 50 ps edges
vref refs 0 pulse(0 {vdd_logic} {tref} 50p 50p 4.95n 10n)
rref refs ref 200

* control levels through 1 kOhm
{controls}

* loop enable with a real edge
ven ens 0 pulse(0 {vdd_logic} {t_enable} 100p 100p 1 2)
ren ens loop_en 1k

* strobe-path load on I and Q
cip ip 0 {strobe}
cin in 0 {strobe}
cqp qp 0 {strobe}
cqn qn 0 {strobe}

xtop ref fdiv inwin bias_en bypass loop_en b0 b1 b2 b3 ic0 ic1 ic2 ic3 ic4 nsel0 nsel1
+ force sel0 sel1 ip in qp qn vctrl vdda vddd 0 {top_name}

* preset control voltage and a defined divider state for the operating point
* Without a held state the divider chain sits at its metastable balance, where the
* TSPC counter has no unique operating point and Newton fails.
{initial}

* zero temperature rise as the first guess of every npn13G2 thermal node (benches/thermal.py)
{thermal}

* A 1 TOhm shunt on every node lets the operating point settle the TSPC divider's dynamic nodes.
.options method=trap rshunt=1e12
.save {saves}
.tran {step} {stop} 0 {max_step}

.control
{control}
wrdata {{wave}} {saves}
.endc
.end
"""

# Stop with the loop open, report the fdiv period that the ring's own last N
# cycles give, and give up when the ring is further from the target than the
# start allows. Otherwise predict the next fdiv edge from the last two (the
# one after it when the next comes too soon), enable the loop 3 ns before it
# and start the reference the phase error ahead of it.
CLOSE = """stop when time = {pause}
run
meas tran edge0 when v(fdiv)={half} rise=last
let before = edge0 - 1e-9
meas tran edge1 when v(fdiv)={half} rise=last to=$&before
let fdiv_period = edge0 - edge1
echo "preroll: fdiv period $&fdiv_period"
* Time the ring itself, since the dividers' delay still settles from the held start
* (at ss and -40 C fdiv's period read 7 ps short of N ring periods).
let ringdiff = v(xtop.o2p) - v(xtop.o2n)
let ring_from = {pause} - {ring_window}
meas tran ring0 when ringdiff=0 rise=1 from=$&ring_from
meas tran ring1 when ringdiff=0 rise={ring_rise} from=$&ring_from
unlet ringdiff
let period = ring1 - ring0
* Echo the period less the reference in fs. echo gives six digits, so the period alone prints to 0.1 ps,
* where meas keeps seven (10 fs at 30 ns).
let period_offset = (period - {ref_period}) * 1e15
echo "preroll: period offset in fs $&period_offset"
let offset = abs(period - {ref_period})
if offset > {limit}
  echo "preroll: start error over the limit, run stopped"
  quit
end
let target = edge0 + fdiv_period
if target - 3e-9 < {pause} + 0.5e-9
  let target = target + fdiv_period
end
let t_enable = target - 3e-9
let t_ref = target - {phase_error}
echo "preroll: close $&t_enable"
alter @ven[pulse] = [ 0 {vdd_logic} $&t_enable 100p 100p 1 2 ]
alter @vref[pulse] = [ 0 {vdd_logic} $&t_ref 50p 50p 4.95n 10n ]
{progress}
resume"""

# End the run a fixed span after the reference's first edge.
END = """let t_end = t_ref + {span}
echo "preroll: end $&t_end"
stop when time = $&t_end"""

# Report the phase error and vctrl every ten reference cycles of a long run.
PROGRESS = """let next = t_ref + 100.5e-9
let cycle = 10
while next < {stop}
  stop when time = $&next
  resume
  meas tran fedge when v(fdiv)={half} rise=last
  meas tran redge when v(ref)={half} rise=last
  let error = (fedge - redge)*1e12
  let control = v(vctrl)[length(v(vctrl)) - 1]
  echo "progress: cycle $&cycle phase error $&error ps vctrl $&control V"
  let next = next + 100e-9
  let cycle = cycle + 10
end"""

NAMES_WHOLE = ["ref", "fdiv", "vctrl", "o2p", "o2n", "ivdda", "ivddd"]
SAVES_WHOLE = "v(ref) v(fdiv) v(vctrl) v(xtop.o2p) v(xtop.o2n) i(vdda) i(vddd)"
SUPPLIES = ("vdda", "vddd")
NAMES_SETTLING = ["ref", "fdiv", "vctrl", "loop_en", "ivdda", "ivddd"]
SAVES_SETTLING = "v(ref) v(fdiv) v(vctrl) v(loop_en) i(vdda) i(vddd)"

# blocks that the settling run replaces, and the bias outputs they received
STAND_IN_DROPS = {"xvtoi", "xring", "xbuf1", "xbuf2", "xbuf3", "xbuf4",
                  "xdiv1", "xdiv2", "xdummy", "xc2c", "xdiv567"}
RECEIVED = ("ib_ring", "ib_vtoi", "ib_buf1", "ib_buf2", "ib_buf3", "ib_buf4", "ib_div1", "ib_div2", "ib_c2c")


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used) / 60


def statements(text):
    """SPICE statements of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def edge_gain(rise, ref_period=None):
    """The stand-in's tanh gain whose fdiv edge rises from 20 to 80 % in `rise`."""
    ref_period = REF_PERIOD if ref_period is None else ref_period
    if not rise > 0:
        raise ValueError(f"rise time {rise} must be positive")
    return math.log(4) * ref_period / (2 * math.pi * rise)


def settling_top(n, curve, tp, tf, sharp=40.0):
    """The top level with vtoi, the ring, the buffers and the dividers
    replaced by the fitted oscillator and dividers, whose fdiv edge has the
    tanh gain sharp (40 gives a 55 ps rise, where the edge does not matter)."""
    with open(os.path.join(ROOT, "spice", "tekquad.sp")) as f:
        lines = statements(f.read())
    body = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            words[1] = "tekquad_settling"
        elif words[0].lower() == ".ends":
            words = [".ends", "tekquad_settling"]
        elif words[0] in STAND_IN_DROPS:
            continue
        body.append(" ".join(words))
    v0, fc, k1, k2 = curve
    extra = [f"xbosc vctrl fdiv vddd vss bosc n={n} fref={1 / REF_PERIOD:.6e} fc={fc:.9e} v0={v0:.6f} "
             f"k1={k1:.6e} k2={k2:.6e} tp={tp:.4e} tf={tf:.4e} sharp={sharp:.4f}"]
    extra += [f"xrx_{name} {name} vss breceiver" for name in RECEIVED]
    end = body.index(".ends tekquad_settling")
    body[end:end] = extra
    return "\n".join(body) + "\n"


def metered_top(text, name="tekquad_metered"):
    """The top level with each block's supply pins fed through a 0 V source
    of its own, and the (block, supply, source) of each meter. Instance lines
    carry no parameters, so every word between the name and the subcircuit
    is a node."""
    body, meters = [], []
    for line in statements(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            words[1] = name
        elif head == ".ends":
            words = [".ends", name]
        elif head.startswith("x"):
            if any("=" in word for word in words):
                raise ValueError(f"instance {words[0]} has parameters, which the meters do not expect")
            for supply in SUPPLIES:
                if supply in words[1:-1]:
                    node = f"{supply}_{words[0]}"
                    words = words[:1] + [node if word == supply else word for word in words[1:-1]] + words[-1:]
                    meters.append((words[0], supply, f"vm_{supply}_{words[0]}"))
        body.append(" ".join(words))
    if f".ends {name}" not in body:
        raise ValueError("the top level has no .ends")
    if not meters:
        raise ValueError("the top level has no block on a supply")
    end = body.index(f".ends {name}")
    body[end:end] = [f"{source} {supply} {supply}_{block} 0" for block, supply, source in meters]
    return "\n".join(body) + "\n", meters


def block_power(t, v, meters, supplies, start, stop):
    """Average power of each block in W over [start, stop], by block, from
    the meters' currents (positive into the block) and the supply voltages."""
    power = {}
    for block, supply, source in meters:
        current = -np.asarray(v[source], dtype=float)
        power[block] = power.get(block, 0.0) + measure.average_power(t, [(supplies[supply], current)], start, stop)
    return power


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def quadratic(points):
    """(v0, f(v0), f'(v0), f''(v0)/2) through three (vctrl, frequency) points,
    taken about the middle one."""
    (va, fa), (vb, fb), (vc, fc) = sorted(points)
    k2, k1, f0 = np.polyfit([va - vb, 0.0, vc - vb], [fa, fb, fc], 2)
    return vb, float(f0), float(k1), float(k2)


def solve(curve, target):
    """Control voltage of the curve that gives the target, and the local gain there."""
    v0, f0, k1, k2 = curve
    if abs(k2) < 1e-3 * abs(k1):
        dv = (target - f0) / k1
    else:
        disc = k1 * k1 + 4 * k2 * (target - f0)
        if disc < 0:
            raise RuntimeError("the fitted curve does not reach the target")
        dv = (-k1 + math.sqrt(disc)) / (2 * k2)
    return v0 + dv, k1 + 2 * k2 * dv


class Loop:
    def __init__(self, corner, rate, run_dir, header, netlist, vdd, vdd_logic):
        self.corner = corner
        self.rate = rate
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vdd_logic = vdd_logic
        self.divide, self.nsel0, self.nsel1 = RATES[rate]
        self.n = 4 * self.divide
        self.target = rate * 1e6
        self.step = 1 / (STEPS_PER_PERIOD * self.target)
        search_dir = os.path.join(run_dir, "search")
        os.makedirs(search_dir, exist_ok=True)
        self.oscillator = vco.Bench(search_dir, header, netlist)

    # band, preset and fit, from one set of ring runs

    def find_band(self):
        """Binary band search at vmid, keeping the nearer of the two bands that
        bracket the target, with band 0 counted when the search ends at code 1."""
        counted = {}
        low, high = 0, 15
        while low <= high:
            band = (low + high) // 2
            counted[band] = self.oscillator.first(band, VMID, *SEARCH_RANGE)
            # band 0 is the fastest, so a band above the target means a higher code
            if counted[band] > self.target:
                low = band + 1
            else:
                high = band - 1
        for band in (high, low):
            if 0 <= band <= 15 and band not in counted:
                counted[band] = self.oscillator.first(band, VMID, *SEARCH_RANGE)
        return min(counted, key=lambda b: abs(counted[b] - self.target)), counted

    def fit_band(self, band, at_vmid):
        """The band's curve through vlo, vmid and vhi."""
        kvco = 0.8e9 * at_vmid / 2.8e9
        guesses = [(VLO, at_vmid - kvco * (VMID - VLO)), (VHI, at_vmid + kvco * (VHI - VMID))]
        f_low, f_high = self.oscillator.measure(band, guesses)
        curve = quadratic([(VLO, f_low), (VMID, at_vmid), (VHI, f_high)])
        chord = (f_high - f_low) / (VHI - VLO)
        if chord <= 0:
            raise RuntimeError(f"oscillator gain {chord:.3e} Hz/V is not positive")
        return curve, chord

    def steady(self, band, curve, vctrl):
        """The curve moved to the ring's frequency at the preset, timed as
        the ten cycles' pre-roll times it: N periods from the first edge
        RING_WINDOW before the pause, at the whole deck's step. The
        oscillator bench times the ring within its first 2.5 ns, before it
        settles: after 25 ns it read -0.07 % at ss and +0.26 % at ff (by
        hand; the npn13G2 self-heating and the swing control were not told
        apart)."""
        v0, f0, k1, k2 = curve
        guess = f0 + k1 * (vctrl - v0) + k2 * (vctrl - v0) ** 2
        (settled,) = self.oscillator.measure(band, [(vctrl, guess)], TEN_PAUSE - RING_WINDOW,
                                             timing=(self.step, self.n))
        return (v0, f0 + settled - guess, k1, k2), settled / guess - 1

    def pump_code(self, chord):
        """The code the logic's trim gives for gain counts at vlo and vhi in
        this band: both fdiv edges over the gain window, without count error."""
        sys.path.insert(0, os.path.dirname(HERE))
        from model import trim
        bench = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "model.py"))
        model_bench = importlib.util.module_from_spec(bench)
        bench.loader.exec_module(model_bench)
        constant = model_bench.rtl_parameter("TRIM_RESET")
        cycles = 4 * model_bench.rtl_parameter("GAIN_LEN_RESET")
        difference = trim.GAIN_EDGES * cycles * chord * (VHI - VLO) / (self.n / REF_PERIOD)
        return trim.rtl_code(constant, round(difference))

    # decks

    def controls(self, band, code):
        levels = {"bias_en": 1, "bypass": 0, "force": 0, "sel0": 0, "sel1": 0, "nsel0": self.nsel0, "nsel1": self.nsel1}
        levels.update({f"b{k}": bit for k, bit in enumerate(bits(band, 4))})
        levels.update({f"ic{k}": bit for k, bit in enumerate(bits(code, 5))})
        lines = []
        for name, bit in levels.items():
            lines.append(f"v{name} {name}s 0 {self.vdd_logic * bit:.4f}")
            lines.append(f"r{name} {name}s {name} 1k")
        return "\n".join(lines)

    def initial(self, vctrl, dividers):
        nodes = {"vctrl": vctrl, "xtop.vz": vctrl}
        if dividers:
            high, low = self.vdd - 0.2, self.vdd - 0.6
            nodes.update({"xtop.ck": 0, "xtop.d1p": high, "xtop.d1n": low, "xtop.d2p": high, "xtop.d2n": low})
            # Hold the counter's state too. With ck low every TSPC output floats on its 1 TOhm shunt, and
            # at ff and -40 C, where leakage is least, Newton failed at half the bands of N = 20.
            nodes.update({f"xtop.xdiv567.q{k}": 0 for k in range(1, 5)})
        # Hold lockdet's capture flop at outside. With ref low its master latch holds whatever it
        # has, so the operating point has no unique solution there.
        nodes[CAPTURE_MASTER] = self.vdd_logic
        return ".ic " + " ".join(f"v({node})={value:.5f}" for node, value in nodes.items())

    def thermal_nodeset(self, top, top_name):
        return thermal.nodeset_deck(self.netlist, top, top_name, "xtop")

    def simulate(self, name, deck, names, stop, echo=False):
        """Run one deck to `stop`, or to the end it echoes when stop is None;
        return (time, vectors, log), or (None, None, log) when the deck quit
        early on its own check. When the operating point
        fails, the deck runs once more with its thermal nodes started from
        the fallback solution of the failed run (benches/thermal.py)."""
        try:
            return self._simulate(name, deck, names, stop, echo)
        except OperatingPointError as error:
            lines = [line for line in deck.splitlines() if line.startswith(".nodeset ")]
            if len(lines) != 1:
                raise
            retry = deck.replace(lines[0], thermal.fallback_nodeset(error.log, lines[0]))
            print(f"loop: {name}: {error.reason}; run again with the thermal nodes of the fallback solution",
                  flush=True)
            os.replace(os.path.join(self.run_dir, name + ".log"), os.path.join(self.run_dir, name + "_failed_op.log"))
            return self._simulate(name, retry, names, stop, echo)

    def _simulate(self, name, deck, names, stop, echo):
        wave = os.path.join(self.run_dir, name + ".txt")
        if os.path.exists(wave):
            os.remove(wave)
        deck = deck.replace("{wave}", wave)
        path = os.path.join(self.run_dir, name + ".sp")
        with open(path, "w") as f:
            f.write(deck)
        env = dict(os.environ)
        env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
        log = []
        # line-buffer ngspice, which otherwise holds its progress lines until it exits
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", path], cwd=self.run_dir, env=env, text=True,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        for line in process.stdout:
            log.append(line)
            if echo and line.startswith("progress:"):
                print(f"loop: {progress_line(line, process.pid)}", flush=True)
            elif echo and line.startswith("preroll:"):
                print(f"loop: {line.strip()}", flush=True)
        process.wait()
        text = "".join(log)
        with open(os.path.join(self.run_dir, name + ".log"), "w") as f:
            f.write(text)
        lowered = text.lower()
        for failure in OP_FAILURES:
            if failure in lowered:
                message = (f"{name}: ngspice reports '{failure}', so the operating point or the "
                           f"transient cannot be trusted, see {name}.log")
                if failure in OP_STEPPING:
                    raise OperatingPointError(message, failure, text)
                raise RuntimeError(message)
        if "run stopped" in text:
            return None, None, text
        if stop is None:
            stop = preroll_end(text)
        # ngspice starts its error lines with the word; the progress lines carry "phase error"
        errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if process.returncode != 0 or errors or not os.path.exists(wave):
            raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
        t, v = measure.read_wrdata(wave, names)
        if t[-1] < 0.999 * stop:
            raise RuntimeError(f"{name}: the transient ended at {t[-1]:.4e} s of {stop:.4e} s, see {name}.log")
        return t, v, text

    def whole_deck(self, title, band, code, vctrl, stop, control, step):
        """The deck with every block on transistors, each block's supply
        through its own meter; returns the deck and the vector names."""
        with open(os.path.join(ROOT, "spice", "tekquad.sp")) as f:
            top, meters = metered_top(f.read())
        saves = SAVES_WHOLE + "".join(f" i(v.xtop.{source})" for _, _, source in meters)
        names = NAMES_WHOLE + [source for _, _, source in meters]
        deck = DECK.format(title=title, header=self.header, netlist=self.netlist, top=top,
                           top_name="tekquad_metered", vdd=self.vdd, vdd_logic=self.vdd_logic, tref=1.0,
                           t_enable=1.0, controls=self.controls(band, code), strobe=STROBE_LOAD,
                           initial=self.initial(vctrl, True), thermal=self.thermal_nodeset(top, "tekquad_metered"),
                           saves=saves,
                           step=f"{step:.4e}", stop=f"{stop:.6e}", max_step=f"{step:.4e}", control=control)
        return deck, names, meters

    def report_block_power(self, label, t, v, meters, start, stop):
        """Print the power of every block over [start, stop] and check that
        the blocks add up to what the supplies deliver."""
        supplies = {"vdda": self.vdd, "vddd": self.vdd_logic}
        power = block_power(t, v, meters, supplies, start, stop)
        total = measure.average_power(t, [(self.vdd, v["ivdda"]), (self.vdd_logic, v["ivddd"])], start, stop)
        blocks = sum(power.values())
        if abs(blocks - total) > 0.01 * abs(total):
            raise RuntimeError(f"{label}: the blocks' power adds up to {blocks * 1e3:.3f} mW, "
                               f"the supplies deliver {total * 1e3:.3f} mW")
        print(f"loop: {label}: power by block, mW: "
              + ", ".join(f"{block[1:]} {value * 1e3:.3f}" for block, value in power.items())
              + f"; {blocks * 1e3:.3f} in all", flush=True)
        return power

    def close(self, pause, phase_error, limit, progress_stop=None, span=None):
        """The pre-roll's control block; with `span` the run ends that long
        after the reference's first edge."""
        progress = ""
        if progress_stop is not None:
            progress = PROGRESS.format(stop=f"{progress_stop:.6e}", half=self.vdd_logic / 2)
        if span is not None:
            progress += END.format(span=f"{span:.6e}")
        return CLOSE.format(pause=f"{pause:.6e}", half=self.vdd_logic / 2, vdd_logic=self.vdd_logic,
                            phase_error=f"{phase_error:.4e}", ref_period=f"{REF_PERIOD:.4e}",
                            limit=f"{limit:.4e}", progress=progress, ring_window=f"{RING_WINDOW:.4e}",
                            ring_rise=self.n + 1)

    # runs

    def stand_in_deck(self, title, band, code, vctrl, curve, tp, tf, sharp, first_ref, t_close, stop):
        """The settling run's deck: the stand-in oscillator and dividers with
        every other block on transistors, the reference from first_ref and
        the loop closed at t_close."""
        top = (f".include {os.path.join(HERE, 'behavioural.sp')}\n"
               + settling_top(self.n, curve, tp, tf, sharp))
        return DECK.format(title=title, header=self.header, netlist=self.netlist, top=top,
                           top_name="tekquad_settling", vdd=self.vdd, vdd_logic=self.vdd_logic,
                           tref=f"{first_ref:.6e}", t_enable=f"{t_close:.6e}", controls=self.controls(band, code),
                           strobe=STROBE_LOAD, initial=self.initial(vctrl, False),
                           thermal=self.thermal_nodeset(top, "tekquad_settling"), saves=SAVES_SETTLING,
                           step="10p", stop=f"{stop:.6e}", max_step=f"{SETTLING_MAX_STEP:.4e}", control="run")

    def settling_run(self, band, code, vctrl, curve, tp, cycles, sharp):
        """Behavioural oscillator and dividers, the rest on transistors, from
        the preset with the reference leading fdiv by 1 ns."""
        first_ref = SETTLING_FIRST_EDGE + SETTLING_OPEN_CYCLES * REF_PERIOD - WHOLE_PHASE_ERROR
        t_close = first_ref - 3e-9
        stop = first_ref + cycles * REF_PERIOD + 1e-9
        deck = self.stand_in_deck("settling run", band, code, vctrl, curve, tp, SETTLING_FIRST_EDGE, sharp,
                                  first_ref, t_close, stop)
        print(f"loop: settling run: band {band}, code {code}, vctrl {vctrl:.4f} V, {cycles} cycles", flush=True)
        t, v, _ = self.simulate("settling", deck, NAMES_SETTLING, stop)
        half = self.vdd_logic / 2
        ref = measure.crossings(t, v["ref"], half, "rise")
        fdiv = measure.crossings(t, v["fdiv"], half, "rise")
        start = loopcheck.check_start(t, v["vctrl"], fdiv, t_close, vctrl, REF_PERIOD)
        errors = loopcheck.edge_errors(ref, fdiv, 0, ref.size)
        return dict(t=t, v=v, ref=ref, fdiv=fdiv, errors=errors, start=start, t_close=t_close)

    def open_charge(self, band, code, vctrl, tp, c_total, icp, sharp):
        """The pump's net charge a reference cycle at zero phase error, from
        the settling run's deck with the loop held open: the stand-in
        oscillator runs at the target whatever vctrl does, with its edges on
        the reference's, so the PFD, pump, filter, vcforce and bias see the
        loop's own edges and wiring, and vctrl moves by the net charge."""
        first_ref = SETTLING_FIRST_EDGE + SETTLING_OPEN_CYCLES * REF_PERIOD - WHOLE_PHASE_ERROR
        t_close = first_ref - 3e-9
        stop = first_ref + OPEN_CYCLES * REF_PERIOD - 1e-9
        deck = self.stand_in_deck("open loop charge", band, code, vctrl, (vctrl, self.target, 0.0, 0.0), tp,
                                  first_ref + OPEN_EDGE_LAG, sharp, first_ref, t_close, stop)
        t, v, _ = self.simulate("open", deck, NAMES_SETTLING, stop)
        half = self.vdd_logic / 2
        ref = measure.crossings(t, v["ref"], half, "rise")
        fdiv = measure.crossings(t, v["fdiv"], half, "rise")
        loopcheck.check_start(t, v["vctrl"], fdiv, t_close, vctrl, REF_PERIOD)
        errors = loopcheck.edge_errors(ref, fdiv, 0, ref.size)
        return loopcheck.open_charge(t, v["vctrl"], ref, errors, c_total, icp, OPEN_SKIP)

    def ten_cycles(self, band, code, vctrl, kvco):
        """Every block on transistors, from a known divider state, one open
        fdiv period of pre-roll and a 100 ps step; the pre-roll is run again
        with vctrl corrected while the ring's own drift over the ten cycles
        would pass a tenth of the step."""
        # The loop closes 3.5 to 13.5 ns after the pause, and the run ends at its echoed end.
        span = TEN_CYCLES * REF_PERIOD + TEN_TAIL
        stop = TEN_PAUSE + 3.5e-9 + REF_PERIOD + span
        limit = loopcheck.drift_tolerance(TEN_STEP, TEN_CYCLES, REF_PERIOD) * REF_PERIOD
        for attempt in range(1, TEN_ATTEMPTS + 1):
            name = f"ten_{attempt}"
            print(f"loop: ten transistor cycles, attempt {attempt}: band {band}, code {code}, "
                  f"vctrl {vctrl:.5f} V", flush=True)
            deck, names, meters = self.whole_deck(name, band, code, vctrl, stop,
                                                  self.close(TEN_PAUSE, TEN_STEP, limit, span=span), self.step)
            t, v, log = self.simulate(name, deck, names, None, echo=True)
            period = preroll_period(log)
            correction = loopcheck.preroll_correction(period, REF_PERIOD, self.target, kvco)
            print(f"loop: pre-roll period {period * 1e9:.5f} ns, start error {1e3 * -correction:+.2f} mV "
                  f"({cpu_minutes():.1f} CPU-minutes so far)", flush=True)
            if t is not None:
                return dict(t=t, v=v, period=period, vctrl=vctrl, attempts=attempt, t_close=preroll_close(log),
                            meters=meters)
            vctrl += correction
        raise RuntimeError(f"the ring's own drift over the ten cycles is still over "
                           f"{100 * loopcheck.DRIFT_SHARE:.0f} % of the step after {TEN_ATTEMPTS} pre-rolls")

    def whole_loop(self, band, code, vctrl, cycles, phase_error):
        """Every block on transistors from the preset, printing progress."""
        stop = WHOLE_SETTLE + 12.0037e-9 + 20e-9 + cycles * REF_PERIOD
        limit = loopcheck.PERIOD_TOLERANCE * REF_PERIOD
        control = self.close(WHOLE_SETTLE + 12.0037e-9, phase_error, limit, progress_stop=stop - 1e-9)
        deck, names, meters = self.whole_deck("whole loop", band, code, vctrl, stop, control, self.step)
        print(f"loop: whole loop: band {band}, code {code}, vctrl {vctrl:.4f} V, {cycles} cycles", flush=True)
        t, v, log = self.simulate("whole", deck, names, stop, echo=True)
        if t is None:
            raise RuntimeError("the open-loop fdiv period is over 0.5 % from the reference period, "
                               "so the run did not start where it was set")
        return dict(t=t, v=v, period=preroll_period(log), t_close=preroll_close(log), meters=meters)


def running_cpu_minutes(pid):
    """CPU time of a running child from /proc, which getrusage counts only once it ends."""
    try:
        with open(f"/proc/{pid}/stat") as f:
            fields = f.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK") / 60
    except (OSError, IndexError, ValueError):
        return 0.0


def progress_line(line, pid=None):
    """A progress report with the last fdiv and reference edges paired within
    half a reference period."""
    words = line.split()
    try:
        cycle = int(float(words[2]))
        error = float(words[5])
        control = float(words[8])
    except (IndexError, ValueError):
        raise RuntimeError(f"progress line not understood: {line.strip()!r}") from None
    period = REF_PERIOD * 1e12
    error = (error + period / 2) % period - period / 2
    used = cpu_minutes() + (running_cpu_minutes(pid) if pid else 0.0)
    return f"cycle {cycle}: phase error {error:+.1f} ps, vctrl {control:.4f} V, {used:.1f} CPU-minutes"


def preroll_period(log):
    return REF_PERIOD + 1e-15 * _echoed(log, "preroll: period offset in fs")


def preroll_close(log):
    return _echoed(log, "preroll: close")


def preroll_end(log):
    return _echoed(log, "preroll: end")


def _echoed(log, key):
    for line in log.splitlines():
        if line.startswith(key):
            try:
                return float(line.split()[-1])
            except ValueError:
                break
    raise RuntimeError(f"the run did not print '{key}'")


def ring_crossings(t, v):
    return measure.crossings(t, v["o2p"] - v["o2n"], 0.0, "rise", 0.05)


def corner_setup(args):
    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    else:
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "loop", f"{args.corner}_{args.rate}_{args.run}"))
        header, netlist = prepare(run_dir, args.corner)
        vdd, vdd_logic = CORNERS[args.corner]["vdd"], CORNERS[args.corner]["vdd_logic"]
    os.makedirs(run_dir, exist_ok=True)
    return run_dir, header, netlist, vdd, vdd_logic


def start_offset_hz(target, period_offset, curve, vctrl):
    """Frequency that the model must add to the fitted curve at vctrl so that
    it starts at the ring's measured open-loop frequency. period_offset is the
    relative error of the open-loop fdiv period, positive for a slow ring."""
    v0, f0, k1, k2 = curve
    ring = target / (1 + period_offset)
    return ring - (f0 + k1 * (vctrl - v0) + k2 * (vctrl - v0) ** 2)


def model_trace(model_loop, params, n, band, code, vctrl, step, offset, count):
    """The model's phase error at each reference edge from a run's measured start."""
    sampled = model_loop.SampledLoop(params, n, band, code, vctrl, step, offset)
    return [sampled.phase_error_s] + [sampled.cycle() for _ in range(count - 1)]


def write_model(path, ref, errors, model):
    with open(path, "w") as f:
        f.write("t_ref_s,run_error_s,model_error_s\n")
        for edge, error, predicted in zip(ref[-len(errors):], errors, model):
            f.write(f"{edge:.6e},{error:.6e},{predicted:.6e}\n")


def write_errors(path, ref, errors, t, vctrl):
    with open(path, "w") as f:
        f.write("t_ref_s,error_s,vctrl_v\n")
        for edge, error in zip(ref[-len(errors):], errors):
            f.write(f"{edge:.6e},{error:.6e},{float(np.interp(edge, t, vctrl)):.5f}\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rate", type=int, default=2800, choices=sorted(RATES))
    parser.add_argument("--run", default="two", choices=("two", "settling", "ten", "whole"),
                        help="two: the settling run and the ten transistor cycles, as sign-off runs them; "
                             "settling or ten: one of them; whole: every block on transistors until settled")
    # The whole loop at tt took 31.9 minutes in an idle CI run, over the specification's 30 minutes
    # a corner, so sign-off keeps the settling run at every corner.
    parser.add_argument("--lock-run", default="settling", choices=("whole", "settling"),
                        help="what gives lock_error_ps in a run of two: the settling run, as sign-off runs it, "
                             "or the whole loop beside the ten transistor cycles")
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    if args.cycles is not None and args.cycles < LOCK_CYCLES:
        parser.error(f"--cycles must be at least {LOCK_CYCLES}, the cycles that the lock error is taken over")
    run_dir, header, netlist, vdd, vdd_logic = corner_setup(args)
    loop = Loop(args.corner, args.rate, run_dir, header, netlist, vdd, vdd_logic)
    print(f"loop: {args.corner}, {args.rate} MHz, N = {loop.n}, in {run_dir}", flush=True)

    try:
        # find the band and the control voltage
        band, counted = loop.find_band()
        for b in sorted(counted):
            print(f"loop: band {b} at vmid: {counted[b] / 1e9:.4f} GHz", flush=True)
        curve, chord = loop.fit_band(band, counted[band])
        vctrl, kvco = solve(curve, loop.target)
        curve, moved = loop.steady(band, curve, vctrl)
        print(f"loop: band {band} at {vctrl:.4f} V moves {100 * moved:+.3f} % over {loop.n} periods from "
              f"{(TEN_PAUSE - RING_WINDOW) * 1e9:.1f} ns", flush=True)
        vctrl, kvco = solve(curve, loop.target)
        code = loop.pump_code(chord)
        print(f"loop: band {band}, preset vctrl {vctrl:.4f} V, local gain {kvco / 1e6:.1f} MHz/V, "
              f"chord gain {chord / 1e6:.1f} MHz/V, pump code {code} ({cpu_minutes():.1f} CPU-minutes so far)",
              flush=True)
        if not 0.3 <= vctrl <= 1.3:
            raise RuntimeError(f"preset vctrl {vctrl:.3f} V is outside the window")
        whole = args.lock_run == "whole"
        if args.run == "whole":
            run_whole(loop, band, code, vctrl, args.cycles or WHOLE_CYCLES)
        elif args.run == "two" and whole:
            # start the whole loop first, since it runs longest and needs no fit
            print("loop: the whole loop gives lock_error_ps at this corner, beside the ten transistor cycles",
                  flush=True)
            with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
                future = pool.submit(loop.whole_loop, band, code, vctrl, WHOLE_CYCLES, WHOLE_PHASE_ERROR)
                run_two(loop, band, code, vctrl, curve, kvco, args.cycles or SETTLING_CYCLES, "ten", whole=future)
        else:
            run_two(loop, band, code, vctrl, curve, kvco, args.cycles or SETTLING_CYCLES, args.run)
    except (RuntimeError, ValueError) as error:
        print(f"loop: failed: {error}", flush=True)
        print(f"loop: {cpu_minutes():.1f} CPU-minutes", flush=True)
        sys.exit(1)


def run_whole(loop, band, code, vctrl, cycles):
    # the model package, not the model bench beside this file
    sys.path.insert(0, os.path.dirname(HERE))
    from model import fit

    result = whole_result(loop, loop.whole_loop(band, code, vctrl, cycles, WHOLE_PHASE_ERROR), vctrl)
    print(f"loop: whole loop, every block on transistors ({fit.netlist_source(loop.netlist)}): "
          f"{result['ref'].size} reference cycles, first error {result['errors'][0] * 1e12:.1f} ps, "
          f"{cpu_minutes():.1f} CPU-minutes", flush=True)
    print(f"lock_error_ps = {result['lock_error'] * 1e12:.2f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")


def whole_result(loop, run, vctrl):
    """Phase errors at every reference edge of a whole-loop run, its start,
    the worst error over its last cycles and the power over them."""
    t, v = run["t"], run["v"]
    half = loop.vdd_logic / 2
    ref = measure.crossings(t, v["ref"], half, "rise")
    fdiv = measure.crossings(t, v["fdiv"], half, "rise")
    period = loopcheck.open_period(ring_crossings(t, v), run["t_close"], loop.n)
    start = loopcheck.check_start(t, v["vctrl"], fdiv, run["t_close"], vctrl, REF_PERIOD, period=period)
    errors = loopcheck.edge_errors(ref, fdiv, 0, ref.size)
    write_errors(os.path.join(loop.run_dir, "phase_error.csv"), ref, errors, t, v["vctrl"])
    power = measure.average_power(t, [(loop.vdd, v["ivdda"]), (loop.vdd_logic, v["ivddd"])],
                                  ref[-LOCK_CYCLES - 1], ref[-1])
    loop.report_block_power("whole loop, last 20 cycles", t, v, run["meters"], ref[-LOCK_CYCLES - 1], ref[-1])
    return dict(t=t, v=v, ref=ref, errors=errors, start=start, power=power,
                lock_error=float(np.max(np.abs(errors[-LOCK_CYCLES:]))))


def run_two(loop, band, code, vctrl, curve, kvco, cycles, which="two", whole=None):
    # the model package, not the model bench beside this file
    sys.path.insert(0, os.path.dirname(HERE))
    from model import fit
    from model import loop as model_loop

    # fit the blocks that the model needs at this corner, the band from the search's own runs
    fit_dir = os.path.join(loop.run_dir, "fit")
    os.makedirs(fit_dir, exist_ok=True)
    common = (fit_dir, loop.header, loop.netlist, loop.vdd, loop.vdd_logic)
    codes, currents = fit.fit_pump(*common, VMID, codes=tuple(range(max(1, code - 1), min(31, code + 1) + 1)))
    r, c1, c2 = fit.fit_filter(*common, vctrl)
    points = np.linspace(VLO, VHI, 21)
    v0, f0, k1, k2 = curve
    params = {"ref_hz": 1 / REF_PERIOD,
              "bands": [{"band": band, "vctrl_v": points.tolist(),
                         "freq_hz": (f0 + k1 * (points - v0) + k2 * (points - v0) ** 2).tolist()}],
              "pump": {"code": list(codes), "current_a": list(currents)},
              "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2},
              "vtoi": fit.fit_vtoi(*common, vctrl, band),
              "divider": {},
              "pfd": {"reset_s": fit.fit_pfd(*common)}}
    # the divider's delay, and its fdiv edge for the stand-in (model_agreement attempt 4)
    params["divider"]["delay_s"], rise = fit.fit_divider(*common, band, vctrl, loop.target, edge=True)
    sharp = edge_gain(rise)
    tp = 1 / (2 * math.pi * params["vtoi"]["pole_hz"])
    code_current = float(np.interp(code, codes, currents))
    # the pump's charge at zero phase error, in the loop's own deck held open (model_agreement attempt 3)
    zero, held, error = loop.open_charge(band, code, vctrl, tp, c1 + c2, code_current, sharp)
    params["pump"]["offset_c"] = zero
    print(f"loop: open run: {held * 1e15:+.2f} fC a cycle at {error * 1e12:+.2f} ps, so {zero * 1e15:+.2f} fC "
          f"at zero phase error ({cpu_minutes():.1f} CPU-minutes so far)", flush=True)
    print(f"loop: fitted pump {code_current * 1e6:.1f} uA at code {code}, R {r:.0f} Ohm, C1 {c1 * 1e12:.1f} pF, "
          f"C2 {c2 * 1e12:.2f} pF, vtoi pole {params['vtoi']['pole_hz'] / 1e6:.1f} MHz, "
          f"divider {params['divider']['delay_s'] * 1e12:.0f} ps, pfd reset {params['pfd']['reset_s'] * 1e12:.0f} ps, "
          f"pump offset {params['pump']['offset_c'] * 1e15:+.2f} fC a cycle, fdiv rise {rise * 1e12:.1f} ps "
          f"({cpu_minutes():.1f} CPU-minutes so far)", flush=True)
    # run the settling run and the ten cycles side by side, since neither needs the other
    figures = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = []
        if which in ("two", "settling"):
            runs.append(pool.submit(settling_figures, loop, band, code, vctrl, curve, tp, cycles, params,
                                    model_loop, sharp))
        if which in ("two", "ten"):
            runs.append(pool.submit(ten_figures, loop, band, code, vctrl, curve, kvco, params, model_loop))
        for run in runs:
            figures.update(run.result())
    if whole is not None:
        figures.update(whole_figures(loop, whole.result(), band, code, vctrl, curve, params, model_loop))

    # figures, each with its run and netlist
    source = fit.netlist_source(loop.netlist)
    if whole is not None:
        print(f"loop: lock_error_ps from the whole loop, every block on transistors ({source})", flush=True)
    elif "lock_error_ps" in figures:
        print("loop: lock_error_ps from the settling run (behavioural oscillator and dividers fitted at this "
              f"corner, pfd, cpump, lfilter, vcforce and bias on transistors, {source})", flush=True)
    if "count_error" in figures:
        print("loop: count_error, correction_pct and power_mw from the ten transistor cycles (every block on "
              f"transistors, {source})", flush=True)
    models = [figures.pop(key) for key in ("settling_model", "ten_model", "whole_model") if key in figures]
    if which == "two" or whole is not None:
        print("loop: model_error_pct is the worst of the model against every run", flush=True)
        figures["model_error_pct"] = f"{max(models):.2f}"
    print(f"loop: {cpu_minutes():.1f} CPU-minutes", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value}")


def model_against(loop, label, csv, ref, errors, start, band, code, vctrl, curve, params, model_loop):
    """The model against one run from its measured start, written beside the run and printed."""
    offset = start_offset_hz(loop.target, start[1], curve, vctrl)
    model = model_loop.compare(params, loop.n, band, code, vctrl, errors[0], offset, errors)
    write_model(os.path.join(loop.run_dir, csv), ref, errors,
                model_trace(model_loop, params, loop.n, band, code, vctrl, errors[0], offset, len(errors)))
    print(f"loop: {label}: start {1e3 * start[0]:+.2f} mV, period {100 * start[1]:+.3f} %, "
          f"errors every ten cycles {', '.join(f'{e * 1e12:.1f}' for e in errors[::10])} ps, "
          f"model against it {model:.2f} % of the step ({cpu_minutes():.1f} CPU-minutes so far)", flush=True)
    return model


def whole_figures(loop, run, band, code, vctrl, curve, params, model_loop):
    result = whole_result(loop, run, vctrl)
    model = model_against(loop, "whole loop", "whole_model.csv", result["ref"], result["errors"], result["start"],
                          band, code, vctrl, curve, params, model_loop)
    return {"lock_error_ps": f"{result['lock_error'] * 1e12:.2f}", "whole_model": model}


def settling_figures(loop, band, code, vctrl, curve, tp, cycles, params, model_loop, sharp):
    settle = loop.settling_run(band, code, vctrl, curve, tp, cycles, sharp)
    errors = settle["errors"]
    write_errors(os.path.join(loop.run_dir, "phase_error.csv"), settle["ref"], errors, settle["t"],
                 settle["v"]["vctrl"])
    lock_error = float(np.max(np.abs(errors[-LOCK_CYCLES:])))
    model = model_against(loop, "settling run", "settling_model.csv", settle["ref"], errors, settle["start"],
                          band, code, vctrl, curve, params, model_loop)
    return {"lock_error_ps": f"{lock_error * 1e12:.2f}", "settling_model": model}


def ten_figures(loop, band, code, vctrl, curve, kvco, params, model_loop):
    ten = loop.ten_cycles(band, code, vctrl, kvco)
    t, v = ten["t"], ten["v"]
    half = loop.vdd_logic / 2
    t_close = ten["t_close"]
    ref = measure.crossings(t, v["ref"], half, "rise")
    ref = ref[ref > t_close]
    fdiv = measure.crossings(t, v["fdiv"], half, "rise")
    ring = ring_crossings(t, v)
    offset = ten["period"] / REF_PERIOD - 1
    tolerance = loopcheck.drift_tolerance(TEN_STEP, TEN_CYCLES, REF_PERIOD)
    loopcheck.check_start(t, v["vctrl"], fdiv, t_close, ten["vctrl"], REF_PERIOD, period_tolerance=tolerance,
                          period=loopcheck.open_period(ring, t_close, loop.n))
    drift = loopcheck.open_drift(ring, t_close, REF_PERIOD, TEN_CYCLES, loop.n)
    errors = loopcheck.edge_errors(ref, fdiv, 0, TEN_CYCLES + 1)
    count, difference = loopcheck.count_error(ring, ref, loop.n, TEN_CYCLES)
    correction = loopcheck.correction_pct(errors, offset, REF_PERIOD, TEN_CYCLES)
    power = measure.average_power(t, [(loop.vdd, v["ivdda"]), (loop.vdd_logic, v["ivddd"])],
                                  ref[0], ref[TEN_CYCLES])
    loop.report_block_power("ten transistor cycles", t, v, ten["meters"], ref[0], ref[TEN_CYCLES])
    start_hz = start_offset_hz(loop.target, offset, curve, ten["vctrl"])
    model = model_loop.compare(params, loop.n, band, code, ten["vctrl"], errors[0], start_hz, errors)
    write_model(os.path.join(loop.run_dir, "ten_model.csv"), ref[:len(errors)], errors,
                model_trace(model_loop, params, loop.n, band, code, ten["vctrl"], errors[0], start_hz, len(errors)))
    params_path = os.path.join(loop.run_dir, "loop_params.json")
    with open(params_path, "w") as f:
        json.dump(dict(params, band=band, code=code, n=loop.n), f, indent=1)
    with open(os.path.join(loop.run_dir, "ten_cycles.csv"), "w") as f:
        f.write("t_ref_s,error_s,vctrl_v\n")
        for edge, error in zip(ref, errors):
            f.write(f"{edge:.6e},{error:.6e},{float(np.interp(edge, t, v['vctrl'])):.5f}\n")
    print(f"loop: ten transistor cycles: start {100 * offset:+.4f} % after {ten['attempts']} pre-roll(s), "
          f"the ring's own drift over the ten cycles {drift * 1e12:+.1f} ps "
          f"(limit {tolerance * TEN_CYCLES * REF_PERIOD * 1e12:.0f} ps), "
          f"errors {', '.join(f'{e * 1e12:.1f}' for e in errors)} ps, ring cycles less 10 N {difference:+.3f}, "
          f"model against it {model:.2f} % of the step", flush=True)
    return {"count_error": f"{count}", "correction_pct": f"{correction:.2f}", "power_mw": f"{power * 1e3:.3f}",
            "ten_model": model}


if __name__ == "__main__":
    main()
