#!/usr/bin/env python3
"""Reference spur"""
import argparse
import math
import os
import resource
import sys
import types

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
# the model package first, because the bench folder holds a model.py of its own
sys.path.insert(0, ROOT)
from model import fit  # noqa: E402, I001

import numpy as np  # noqa: E402

import loop  # noqa: E402
import measure  # noqa: E402
import thermal  # noqa: E402
import vco  # noqa: E402
from corner_header import CORNERS  # noqa: E402
from run_deck import prepare  # noqa: E402

TARGET = 2.8e9
RATE = 2800
REF_HZ = 1e8
REF_PERIOD = 1 / REF_HZ
BANDS = range(16)

# band search runs: three rising edges down to 1.2 GHz, 40 steps a cycle at 1.25 times the target
SEARCH_SLOWEST = 1.2e9
SEARCH_FASTEST = 1.25 * TARGET
SEARCH_SETTLE = 0.35e-9
SEARCH_STEPS = 40
SEARCH_EDGES = 3
# measured points keep the oscillator bench's timing and accept a ring up to 15 % off its guess
POINT_TOLERANCE = 0.15
START_GAIN = 0.8e9

VTOI_LOW = 1e3
VTOI_FREQUENCY = REF_HZ

# lock run
FIRST_EDGE = 2e-9
CYCLE_LEAD = 2e-9
EDGE = 50e-12
HIGH = 4.95e-9
SETTLE_CYCLES = 3
HOLD_CYCLES = 3
MAX_CYCLES = 16
# the search's first steps assume 15 uA a code and move fdiv by 30 ps at most
SLOPE_PER_CODE = 15e-6
REACH = 30e-12
# a locked cycle keeps under 0.2 fC, about 1 ps of the pump's current
CHARGE_WINDOW = 0.2e-15
# the bench's own integral of the written trace may differ from ngspice's by a few hundredths of a fC
CHARGE_SLACK = 0.05e-15
MAX_STEP = 100e-12
EDGE_TOLERANCE = 2e-12
RIPPLE_AGREEMENT = 0.1
RIPPLE_FLOOR = 2e-6

LOCK_DECK = """* Tekquad pump in lock, {title}
.include {header}
.include {netlist}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* bias, with a diode load on every current the pump does not use
vben ben 0 {vdd_logic}
xbias ben ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda 0 bias
xlring ib_ring ib_ring 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlvtoi ib_vtoi ib_vtoi 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlbuf1 ib_buf1 ib_buf1 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlbuf2 ib_buf2 ib_buf2 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlbuf3 ib_buf3 ib_buf3 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlbuf4 ib_buf4 ib_buf4 0 0 sg13_hv_nmos w=10u l=1u ng=2
xldiv1 ib_div1 ib_div1 0 0 sg13_hv_nmos w=10u l=1u ng=2
xldiv2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=10u l=1u ng=2
xlc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=10u l=1u ng=2
xgswing 0 vswing vdda vdda sg13_hv_pmos w=10u l=1u

* pump code {code}
{code_levels}

* release the phase detector after the operating point
ven ens 0 pulse(0 {vdd_logic} 0.5n {edge} {edge} 1 2)
ren ens en 200

* reference every 10 ns, fdiv at the offset that the search below sets
vref refs 0 pulse(0 {vdd_logic} {first} {edge} {edge} {high} {period})
rref refs ref 200
vfb fbs 0 pulse(0 {vdd_logic} {first} {edge} {edge} {high} {period})
rfb fbs fb 200

* phase detector with the lock detector on its outputs as in the top level, and the pump with its output sensed
xpfd ref fb en up upb dn dnb qup qdn vddd 0 pfd
xlockdet qup qdn ref inwin vddd 0 lockdet
xcp up upb dn dnb ic0 ic1 ic2 ic3 ic4 vddd ib_cp pout vdda vddd 0 cpump
vpump pout vctrl 0

* loop filter, the idle force with both outputs sensed, and vtoi's input from its AC run
xfilt vctrl vz 0 lfilter
vforcec vctrl forcec 0
vforcez vz forcez 0
xforce forcec forcez vmid vlo vhi 0 0 0 vdda 0 vcforce
cvtoi vctrl 0 {vtoi_input}
.ic v(vctrl)={vctrl} v(vz)={vctrl}
* lockdet's capture flop held at outside, since with ref low its master latch has no unique state
.ic v(xlockdet.xcapture.net6)={vdd_logic}

* zero temperature rise as the first guess of every npn13G2 thermal node (benches/thermal.py)
{thermal}

.options method=trap reltol=1e-4
.tran 10p {stop} 0 {max_step}
{control}
.end
"""

# Read each cycle's charge from integ() of the net current. In this stopped
# and resumed run, meas ... integ read up to 0.7 fC off the trace's own
# integral and the filter's charge at ff, 110 C and 1.71 V, and the search
# then held a wrong offset.
#
# The search holds fdiv at zero offset while the pump settles, then moves it
# each cycle against the cycle's net charge, first by the pump's expected
# current and, once two cycles of opposite sign bracket zero, by false
# position with the Illinois halving. It stops after HOLD cycles within the
# window at one offset, or after MAX cycles. Each stop is deleted before the
# next is set, because a stop once met stays met and would halt every resume.
LOCK_CONTROL = """.control
set wr_singlescale
set wr_vecnames
let x = 0
let side = 0
let have_lo = 0
let have_hi = 0
let xlo = 0
let qlo = 0
let xhi = 0
let qhi = 0
let cycle = 0
let held = 0
let bound = {first_bound}
let next = bound + {period}
stop when time ge $&next
run
while cycle lt {cycles}
  let inet = i(vpump) - i(vforcec) - i(vforcez)
  let qrun = integ(inet)
  let qfrom = 1e30
  let qto = 1e30
  meas tran qfrom find qrun at=$&bound
  meas tran qto find qrun at=$&next
  if qfrom gt 1e29 or qto gt 1e29
    echo "lock: the charge of cycle $&cycle was not measured"
    quit 1
  end
  let q = qto - qfrom
  echo "lock: cycle $&cycle offset $&x charge $&q"
  let cycle = cycle + 1
  if cycle ge {settle}
    if abs(q) le {window}
      let held = held + 1
    else
      let held = 0
      if q gt 0
        let xhi = x
        let qhi = q
        let have_hi = 1
        if side gt 0
          let qlo = qlo / 2
        end
        let side = 1
      else
        let xlo = x
        let qlo = q
        let have_lo = 1
        if side lt 0
          let qhi = qhi / 2
        end
        let side = -1
      end
      if have_lo * have_hi gt 0
        let x = xlo - qlo * (xhi - xlo) / (qhi - qlo)
      else
        let step = -q / {slope}
        if step gt {reach}
          let step = {reach}
        end
        if step lt -{reach}
          let step = -{reach}
        end
        let x = x + step
      end
      let td = {first} + x
      alter @vfb[pulse] = [ 0 {vdd_logic} $&td {edge} {edge} {high} {period} ]
    end
  end
  if held ge {hold}
    break
  end
  if cycle lt {cycles}
    let bound = next
    let next = next + {period}
    delete all
    stop when time ge $&next
    resume
  end
end
wrdata {wave} v(vctrl) v(vz) i(vpump) i(vforcec) i(vforcez) v(ref) v(fb)
.endc"""
LOCK_NAMES = ["v(vctrl)", "v(vz)", "i(vpump)", "i(vforcec)", "i(vforcez)", "v(ref)", "v(fb)"]


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used) / 60


# measurements

def _clip(t, v, start, stop):
    """Samples inside [start, stop], with values interpolated at both ends.
    A window may pass the trace's ends by a part in 1e9 of its length, which
    is rounding in the window's bounds or in the written time."""
    slack = 1e-9 * (t[-1] - t[0])
    if not (t[0] - slack <= start < stop <= t[-1] + slack):
        raise ValueError(f"window {start:.6e} to {stop:.6e} s is not inside the trace {t[0]:.6e} to {t[-1]:.6e} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def fourier_component(t, v, frequency, start, stop):
    """Complex amplitude (peak) of v's component at frequency over a window
    of whole periods, v taken as straight between samples, so that unequal
    time steps and a DC level give no error. A straight drift across the
    window is removed first, because a small net charge left in a locked
    cycle would otherwise read as a sine component."""
    t, v = measure._trace(t, v)
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError(f"frequency {frequency} must be positive")
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6 * periods:
        raise ValueError(f"window of {periods:.4f} periods is not a whole number of them")
    times, values = _clip(t, v, start, stop)
    values = values - (values[-1] - values[0]) * (times - start) / (stop - start)

    # integrate each straight piece against the complex exponential exactly
    omega = 2 * math.pi * frequency
    turn = np.exp(-1j * omega * (times - start))
    slopes = np.diff(values) / np.diff(times)
    total = (values[0] * turn[0] - values[-1] * turn[-1]) / (1j * omega)
    total -= np.sum(slopes * (turn[:-1] - turn[1:])) / omega ** 2
    return complex(2 * total / (stop - start))


def window_charge(t, current, start, stop):
    """Charge in C that a current carries over [start, stop]."""
    t, current = measure._trace(t, current)
    times, values = _clip(t, current, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def lock_trail(output):
    """(cycle, offset in s, charge in C) of each cycle that the lock run's
    search echoed. Cycles must count up from zero, and every value must be
    a finite number."""
    trail = []
    for line in output.splitlines():
        if not line.startswith("lock: cycle "):
            continue
        words = line.split()
        if len(words) != 7 or words[3] != "offset" or words[5] != "charge":
            raise ValueError(f"lock line not understood: {line.strip()!r}")
        try:
            cycle, offset, charge = int(float(words[2])), float(words[4]), float(words[6])
        except ValueError:
            raise ValueError(f"lock line not understood: {line.strip()!r}") from None
        if not (math.isfinite(offset) and math.isfinite(charge)):
            raise ValueError(f"lock line holds a value that is not finite: {line.strip()!r}")
        if cycle != len(trail):
            raise ValueError(f"lock line for cycle {cycle} where cycle {len(trail)} was due")
        trail.append((cycle, offset, charge))
    if not trail:
        raise ValueError("the lock run echoed no cycle")
    return trail


def spur_dbc(kvco, amplitude, fref=REF_HZ):
    """Reference spur in dBc of a ring of gain kvco (Hz/V) under a control
    ripple of peak amplitude at fref, by narrowband FM: each sideband is
    half the modulation index kvco x amplitude / fref."""
    for name, value in (("gain", kvco), ("ripple", amplitude), ("reference", fref)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value} must be positive and finite")
    return 20 * math.log10(kvco * amplitude / (2 * fref))


def ring_frequency(t, v, start, edges=SEARCH_EDGES, hysteresis=vco.HYSTERESIS, min_swing=vco.MIN_SWING):
    """Frequency in Hz of a differential ring output from its rising zero
    crossings after start, with its swing; fewer edges than the oscillator
    bench asks, for the band search's short runs."""
    t, v = measure._trace(t, v)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"start {start:.3e} s is outside the trace")
    swing = float(np.ptp(v[t >= start]))
    if swing < min_swing:
        raise ValueError(f"swing {swing:.3f} V after {start:.3e} s, {min_swing} V needed")
    crossings = measure.crossings(t, v, 0.0, "rise", hysteresis)
    crossings = crossings[crossings >= start]
    if crossings.size < edges:
        raise ValueError(f"{crossings.size} rising edges after {start:.3e} s, {edges} needed")
    return (crossings.size - 1) / (crossings[-1] - crossings[0]), swing


# simulations

def run(run_dir, name, text, waves=()):
    """Run one deck; a failed operating point or an ngspice error raises."""
    for wave in waves:
        fit.fresh(run_dir, wave)
    output = fit.run_spice(run_dir, name, text)
    lowered = output.lower()
    for failure in loop.OP_FAILURES:
        if failure in lowered:
            raise RuntimeError(f"{name}: ngspice reports '{failure}', see {name}.log")
    return output


class Ring:
    """The oscillator with the real loads and bias, in the oscillator bench's circuit."""

    def __init__(self, run_dir, header, netlist):
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.runs = 0
        self.top = vco.oscillator_top(os.path.join(run_dir, "tekquad_vco.sp"))
        # Only the thermal nodes are preset. In a trial at ss, one operating point took 15 s from the
        # oscillator bench's whole-circuit nodeset and 4 s from these alone.
        self.nodeset = thermal.nodeset_deck(netlist, f".include {self.top}", "tekquad_vco", "xosc")

    def deck(self, band, vctrl, control):
        levels = [("bias_en", 1), ("bypass", 0)] + [(f"b{k}", (band >> k) & 1) for k in range(4)]
        bits = "\n".join(f"V{name} {name}s 0 {{vdd_logic*{level}}}\nR{name} {name}s {name} 1k"
                         for name, level in levels)
        return vco.DECK.format(root=ROOT, band=band, vctrl=f"{vctrl:.4f}", header=self.header, netlist=self.netlist,
                               top=self.top, bits=bits, nodeset=self.nodeset, runs=control, temperature="")

    def simulate(self, band, runs, name):
        """One ngspice process for one band; runs are (vctrl, step, stop).
        Returns the differential output of stage 1 of each run."""
        waves, lines = [], []
        for vctrl, step, stop in runs:
            wave = f"{name}_{vctrl:.4f}.txt"
            waves.append((wave, stop))
            lines.append(vco.RUN.format(vctrl=f"{vctrl:.4f}", step=f"{step:.4e}", stop=f"{stop:.4e}",
                                        wave=os.path.join(self.run_dir, wave)))
        run(self.run_dir, name, self.deck(band, runs[0][0], "\n".join(lines)), [wave for wave, _ in waves])
        self.runs += len(runs)
        traces = []
        for wave, stop in waves:
            t, vectors = measure.read_wrdata(os.path.join(self.run_dir, wave), ["v(o1p)", "v(o1n)"])
            if t[-1] < 0.999 * stop:
                raise RuntimeError(f"{name}: the transient ended at {t[-1]:.3e} s of {stop:.3e} s")
            traces.append((t, vectors["v(o1p)"] - vectors["v(o1n)"]))
        return traces

    def search_point(self, band, vctrl):
        """A short run that tells a band's frequency well enough to search."""
        step = 1 / (SEARCH_STEPS * SEARCH_FASTEST)
        stop = SEARCH_SETTLE + (SEARCH_EDGES - 1 + 0.2) / SEARCH_SLOWEST
        (t, v), = self.simulate(band, [(vctrl, step, stop)], f"search_b{band}")
        try:
            frequency, swing = ring_frequency(t, v, SEARCH_SETTLE)
        except ValueError as error:
            raise RuntimeError(f"band {band} at {vctrl:.3f} V: {error}") from None
        print(f"spur: band {band:2d} at {vctrl:.3f} V: {frequency / 1e9:.4f} GHz, swing {swing:.3f} V", flush=True)
        return frequency

    def points(self, band, guesses, name):
        """Frequencies at (vctrl, guess) points, timed as the oscillator bench times them."""
        runs, windows = [], []
        for vctrl, guess in guesses:
            low, high = guess * (1 - vco.GUESS_MARGIN), guess * (1 + vco.GUESS_MARGIN)
            settle = max(vco.SETTLE_MIN, vco.SETTLE_CYCLES / low)
            runs.append((vctrl, 1 / (high * vco.STEPS_PER_CYCLE), settle + vco.WINDOW_CYCLES / low))
            windows.append(settle)
        found = []
        for (vctrl, guess), settle, (t, v) in zip(guesses, windows, self.simulate(band, runs, name)):
            where = f"band {band} at {vctrl:.4f} V"
            try:
                frequency, swing = vco.oscillation(t, v, settle)
            except ValueError as error:
                raise RuntimeError(f"{where}: {error}") from None
            if abs(frequency / guess - 1) > POINT_TOLERANCE:
                raise RuntimeError(f"{where}: {frequency / 1e9:.4f} GHz is over {100 * POINT_TOLERANCE:.0f} % "
                                   f"from its guess of {guess / 1e9:.4f} GHz")
            print(f"spur: {where}: {frequency / 1e9:.4f} GHz, swing {swing:.3f} V", flush=True)
            found.append(frequency)
        return found

    def vtoi_response(self, band, vctrl):
        """vtune's response to vctrl at fref against its response at 1 kHz,
        and vtoi's input capacitance at fref. The load conductance that
        vtune sets sets the frequency, and vtail only holds the swing, so
        vtune stands for the frequency (as in the model's vtoi fit)."""
        wave = "vtoi_ac.txt"
        body = "\n".join([f".include {self.top}", "vdda vdda 0 {vdd}", f"vctrl vctrl 0 dc {vctrl:.5f} ac 1",
                          *[f"v{n} {n}s 0 {{vdd_logic*{level}}}\nr{n} {n}s {n} 1k" for n, level in
                            [("bias_en", 1), ("bypass", 0)] + [(f"b{k}", (band >> k) & 1) for k in range(4)]],
                          "xosc bias_en bypass b0 b1 b2 b3 ip in qp qn vctrl o1p o1n vdda 0 tekquad_vco",
                          *[f"c{n} {n} 0 60f" for n in ("ip", "in", "qp", "qn")],
                          ".nodeset v(xosc.d1p)={vdd-0.2} v(xosc.d1n)={vdd-0.6}",
                          self.nodeset])
        control = (f"ac dec 1 {VTOI_LOW:g} {VTOI_FREQUENCY:g}\nlet h = -v(xosc.vtune)\nlet y = -i(vctrl)\n"
                   f"wrdata {os.path.join(self.run_dir, wave)} real(h) imag(h) real(y) imag(y)")
        run(self.run_dir, "vtoi_ac", fit.deck("spur vtoi", self.header, self.netlist, body, control), [wave])
        frequency, vectors = measure.read_wrdata(os.path.join(self.run_dir, wave),
                                                 ["real(h)", "imag(h)", "real(y)", "imag(y)"])
        ends = [0, frequency.size - 1]
        if not np.allclose(frequency[ends], [VTOI_LOW, VTOI_FREQUENCY], rtol=1e-6):
            raise RuntimeError(f"vtoi_ac: the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"not from {VTOI_LOW:g} to {VTOI_FREQUENCY:g} Hz")
        response = vectors["real(h)"] + 1j * vectors["imag(h)"]
        if not response[0].real > 0:
            raise RuntimeError(f"vtoi_ac: vtune's low-frequency response {response[0]:.3g} is not a fall with vctrl")
        capacitance = vectors["imag(y)"][-1] / (2 * math.pi * VTOI_FREQUENCY)
        return abs(response[-1] / response[0]), float(capacitance)


def find_band(ring):
    """The loop bench's binary band search at vmid, keeping the nearer of
    the two bands that bracket the target."""
    counted = {}
    low, high = BANDS[0], BANDS[-1]
    while low <= high:
        band = (low + high) // 2
        counted[band] = ring.search_point(band, loop.VMID)
        # band 0 is the fastest, so a band above the target means a higher code
        if counted[band] > TARGET:
            low = band + 1
        else:
            high = band - 1
    for band in (high, low):
        if band in BANDS and band not in counted:
            counted[band] = ring.search_point(band, loop.VMID)
    return min(counted, key=lambda b: abs(counted[b] - TARGET)), counted


def tune(ring, band, at_vmid):
    """The band's curve through vlo, vmid and vhi, the pump code that the
    logic's gain counts at vlo and vhi give, and the control voltage and
    local gain at the target on that curve."""
    gain = START_GAIN * at_vmid / TARGET
    guesses = [(loop.VLO, at_vmid - gain * (loop.VMID - loop.VLO)), (loop.VHI, at_vmid + gain * (loop.VHI - loop.VMID))]
    f_low, f_high = ring.points(band, guesses, f"taps_b{band}")
    chord = (f_high - f_low) / (loop.VHI - loop.VLO)
    if not chord > 0:
        raise RuntimeError(f"the oscillator gain {chord:.3e} Hz/V between vlo and vhi is not positive")
    curve = loop.quadratic([(loop.VLO, f_low), (loop.VMID, at_vmid), (loop.VHI, f_high)])
    vctrl, kvco = loop.solve(curve, TARGET)
    if not kvco > 0:
        raise RuntimeError(f"the oscillator gain {kvco:.3e} Hz/V at {vctrl:.4f} V is not positive")
    code = loop.Loop.pump_code(types.SimpleNamespace(n=4 * loop.RATES[RATE][0]), chord)
    return dict(code=code, chord=chord, kvco=kvco, vctrl=vctrl)


def lock_control(vdd_logic, slope, wave, settle=SETTLE_CYCLES, hold=HOLD_CYCLES, cycles=MAX_CYCLES,
                 window=CHARGE_WINDOW):
    """The lock run's control section: the zero-charge search, then the trace into wave."""
    return LOCK_CONTROL.format(first_bound=f"{FIRST_EDGE - CYCLE_LEAD:.4e}", period=f"{REF_PERIOD:.4e}",
                               settle=settle, hold=hold, cycles=cycles, window=f"{window:.4e}",
                               slope=f"{slope:.4e}", reach=f"{REACH:.4e}", first=f"{FIRST_EDGE:.4e}",
                               vdd_logic=f"{vdd_logic:.4f}", edge=f"{EDGE:.3e}", high=f"{HIGH:.4e}", wave=wave)


def locked_cycles(t, vectors, trail, vdd_logic, hold=HOLD_CYCLES, window=CHARGE_WINDOW):
    """Check the last hold cycles of a lock run on its own trace, and
    return their offset, their charges and the fref ripple of the last two.

    The reference and fdiv edges must sit at the offsets that the search
    echoed, the last hold cycles at one offset, each with a net charge into
    vctrl and vz within the window, and the ripple of the last two cycles
    must agree.
    """
    if len(trail) < hold:
        raise ValueError(f"{len(trail)} cycles, {hold} needed")
    half = vdd_logic / 2
    ref = measure.crossings(t, vectors["v(ref)"], half, "rise")
    fdiv = measure.crossings(t, vectors["v(fb)"], half, "rise")
    count = min(ref.size, fdiv.size)
    if count < len(trail):
        raise ValueError(f"{ref.size} reference and {fdiv.size} fdiv edges for {len(trail)} cycles")
    offsets = np.array([offset for _, offset, _ in trail])
    moved = np.max(np.abs(fdiv[:len(trail)] - ref[:len(trail)] - offsets))
    if moved > EDGE_TOLERANCE:
        raise ValueError(f"an fdiv edge is {moved * 1e12:.2f} ps from the offset the search set")

    # net charge into vctrl and vz, one window a cycle in the quiet before each reference edge
    current = vectors["i(vpump)"] - vectors["i(vforcec)"] - vectors["i(vforcez)"]
    bounds = FIRST_EDGE - CYCLE_LEAD + REF_PERIOD * np.arange(len(trail) + 1)
    charges = np.array([window_charge(t, current, a, b) for a, b in zip(bounds[:-1], bounds[1:])])
    held = offsets[-hold:]
    if np.ptp(held) > 0:
        raise ValueError(f"the search had not held one offset for the last {hold} cycles")
    if np.max(np.abs(charges[-hold:])) > window + CHARGE_SLACK:
        raise ValueError(f"the last {hold} cycles carry {', '.join(f'{q * 1e15:+.3f}' for q in charges[-hold:])} fC, "
                         f"over the {window * 1e15:.2f} fC window")
    ripple = [abs(fourier_component(t, vectors["v(vctrl)"], REF_HZ, a, b))
              for a, b in zip(bounds[-3:-1], bounds[-2:])]
    if abs(ripple[1] - ripple[0]) > RIPPLE_AGREEMENT * ripple[1] + RIPPLE_FLOOR:
        raise ValueError(f"the fref ripple moved from {ripple[0] * 1e6:.2f} to {ripple[1] * 1e6:.2f} uV between the "
                         "last two cycles, so the run is not periodic")
    times, values = _clip(t, vectors["v(vctrl)"], bounds[-2], bounds[-1])
    return dict(offset=float(held[-1]), charges=charges, ripple=ripple[1], peak_to_peak=float(np.ptp(values)),
                mean=float(np.mean(values)))


def lock(run_dir, header, netlist, vdd, vdd_logic, code, vctrl, vtoi_input):
    """The PFD, pump, filter, vcforce and bias on transistors, with the
    reference and fdiv edges held at the offset at which a cycle's net
    charge is zero, and vctrl's ripple there."""
    name = "lock"
    wave = fit.fresh(run_dir, name + ".txt")
    levels = "\n".join(f"vic{k} ic{k} 0 {vdd_logic * ((code >> k) & 1):.4f}" for k in range(5))
    stop = FIRST_EDGE - CYCLE_LEAD + MAX_CYCLES * REF_PERIOD
    text = LOCK_DECK.format(title=f"code {code}", header=header, netlist=netlist, vdd=vdd, vdd_logic=vdd_logic,
                            code=code, code_levels=levels, edge=f"{EDGE:.3e}", first=f"{FIRST_EDGE:.4e}",
                            high=f"{HIGH:.4e}", period=f"{REF_PERIOD:.4e}", vtoi_input=f"{vtoi_input:.4e}",
                            vctrl=f"{vctrl:.5f}", thermal=thermal.nodeset(thermal.read_with_includes(netlist), "bias", "xbias"),
                            stop=f"{stop + 0.1e-9:.6e}", max_step=f"{MAX_STEP:.3e}",
                            control=lock_control(vdd_logic, SLOPE_PER_CODE * code, wave))
    output = run(run_dir, name, text)
    trail = lock_trail(output)
    for cycle, offset, charge in trail:
        print(f"spur: lock cycle {cycle:2d} at {offset * 1e12:+7.2f} ps: {charge * 1e15:+.3f} fC", flush=True)
    t, vectors = measure.read_wrdata(wave, LOCK_NAMES)
    return locked_cycles(t, vectors, trail, vdd_logic)


def corner_setup(args):
    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vdd_logic = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_LOGIC"])
    else:
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "spur", args.corner))
        header, netlist = prepare(run_dir, args.corner)
        vdd, vdd_logic = CORNERS[args.corner]["vdd"], CORNERS[args.corner]["vdd_logic"]
    os.makedirs(run_dir, exist_ok=True)
    return run_dir, header, netlist, vdd, vdd_logic


def ring_source(netlist):
    """Where ring_core comes from. ngspice keeps the first definition of a
    name, and every deck includes the netlist ahead of spice/ring_core.sp,
    so a ring_core in the netlist (an extracted one) is the one simulated."""
    with open(os.path.join(ROOT, "spice", "ring_core.sp")) as handle:
        schematic = handle.read()
    for text in thermal.read_with_includes(netlist):
        for line in text.splitlines():
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == "ring_core":
                return "spice/ring_core.sp (schematic)" if text == schematic else "the configured netlist"
    return "spice/ring_core.sp (schematic)"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    run_dir, header, netlist, vdd, vdd_logic = corner_setup(args)
    print(f"spur: {args.corner} in {run_dir}, ring_core from {ring_source(netlist)}", flush=True)

    try:
        # band, control voltage and gain at the target
        ring = Ring(run_dir, header, netlist)
        band, counted = find_band(ring)
        tuned = tune(ring, band, counted[band])
        print(f"spur: band {band}, code {tuned['code']} from a chord gain of {tuned['chord'] / 1e6:.1f} MHz/V, "
              f"{tuned['vctrl']:.4f} V for {TARGET / 1e9:.1f} GHz, local gain {tuned['kvco'] / 1e6:.1f} MHz/V "
              f"({cpu_minutes():.2f} CPU-minutes so far)", flush=True)
        if not 0.3 <= tuned["vctrl"] <= 1.3:
            raise RuntimeError(f"vctrl {tuned['vctrl']:.3f} V for the target is outside the window")

        # vtoi at fref
        response, vtoi_input = ring.vtoi_response(band, tuned["vctrl"])
        kvco_eff = tuned["kvco"] * response
        print(f"spur: vtune's response at {VTOI_FREQUENCY / 1e6:.0f} MHz is {response:.3f} of its response at "
              f"{VTOI_LOW / 1e3:.0f} kHz, vtoi's input {vtoi_input * 1e15:.1f} fF "
              f"({cpu_minutes():.2f} CPU-minutes so far)", flush=True)

        # pump in lock
        locked = lock(run_dir, header, netlist, vdd, vdd_logic, tuned["code"], tuned["vctrl"], vtoi_input)
        spur = spur_dbc(kvco_eff, locked["ripple"])
    except (RuntimeError, ValueError) as error:
        print(f"spur: failed: {error}", flush=True)
        print(f"spur: {cpu_minutes():.2f} CPU-minutes", flush=True)
        sys.exit(1)

    print(f"spur: pfd, cpump, lfilter, vcforce and bias on transistors (schematic) in lock at "
          f"{locked['offset'] * 1e12:+.2f} ps, the last cycles {', '.join(f'{q * 1e15:+.3f}' for q in locked['charges'][-HOLD_CYCLES:])} fC, "
          f"vctrl {locked['mean']:.4f} V with {locked['peak_to_peak'] * 1e3:.3f} mV peak to peak", flush=True)
    print(f"spur: {ring.runs} ring runs, a vtoi AC run and a lock run, {cpu_minutes():.2f} CPU-minutes", flush=True)
    print(f"ripple_uv = {locked['ripple'] * 1e6:.4g}")
    print(f"offset_ps = {locked['offset'] * 1e12:.3f}")
    print(f"kvco_mhz_per_v = {tuned['kvco'] / 1e6:.2f}")
    print(f"kvco_eff_mhz_per_v = {kvco_eff / 1e6:.2f}")
    print(f"spur_dbc = {spur:.2f}")


if __name__ == "__main__":
    main()
