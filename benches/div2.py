#!/usr/bin/env python3
"""div2 bench"""
import argparse
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
from corner_header import CORNERS  # noqa: E402
from run_deck import ROOT, prepare  # noqa: E402

FREQUENCIES_MHZ = (1400, 2800, 4000, 5500)
SETTLE_CYCLES = 16
SETTLE_MIN = 5e-9
WINDOW_CYCLES = 64
STEPS_PER_CYCLE = 50
HYSTERESIS = 0.1
RING_SWING = 0.35
MIN_PERIODS = 3

# ss also runs cold, where two Vbe nearly fill the supply
TEMPERATURES = {"tt": (27,), "ss": (110, -40), "ff": (-40,)}

DIVIDERS = ("first", "second")
CLOCK_PAIRS = (("basep", "master_track"), ("basen", "master_hold"),
               ("basen", "slave_track"), ("basep", "slave_hold"))
TAILS = ("master_tail", "slave_tail")
WAVES = ("clock", "half", "quarter", "dummy_clock", "supply_first", "supply_second", "supply_dummy")

DECK = """\
div2 bench at {mhz} MHz
.include {header}
.include {netlist}
.param period={period} edge={{period/5}}

* supplies
Vbuffer vbuffer 0 {{vdd}}
Vfirst vfirst 0 {{vdd}}
Vsecond vsecond 0 {{vdd}}
Vdummy vdummy 0 {{vdd}}

* bias currents of 0.5 V over rppd, 20 uA at tt, as the bias block makes them
Vreference reference 0 0.5
XRreference reference sense 0 rppd w=0.5u l=48.95u b=0
Vsense sense 0 0
Fbuffer vbuffer ibuffer Vsense 1
Freplica vbuffer ireplica Vsense 1
Ffirst vfirst ibfirst Vsense 1
Fsecond vsecond ibsecond Vsense 1
Fdummy vdummy ibdummy Vsense 1

* ring-level clock through 100 Ohm
Vsourcep sourcep 0 pulse({{vdd}} {{vdd-{swing}}} {{period/2}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
Vsourcen sourcen 0 pulse({{vdd-{swing}}} {{vdd}} {{period/2}} {{edge}} {{edge}} {{period/2-edge}} {{period}})
Rsourcep sourcep inp 100
Rsourcen sourcen inn 100

* stage 2 path
Xbuffer inp inn ckp ckn ibuffer vbuffer 0 cmlbuf
Xfirst ckp ckn halfp halfn ibfirst vfirst 0 div2
Xsecond halfp halfn quarterp quartern ibsecond vsecond 0 div2

* cml2cmos input stand-in
XRloadp vsecond loadn 0 rppd w=1u l=4.91u b=0
XRloadn vsecond loadp 0 rppd w=1u l=4.91u b=0
XQloadp loadn quarterp loadtail 0 npn13G2 Nx=1
XQloadn loadp quartern loadtail 0 npn13G2 Nx=1
Iload loadtail 0 200u
XCloadp quarterp 0 cparasitic c=10f
XCloadn quartern 0 cparasitic c=10f

* stage 4 path from the same source
Xreplica inp inn dckp dckn ireplica vbuffer 0 cmlbuf
Xdummy dckp dckn ibdummy vdummy 0 div2_dummy

.tran {step} {stop} 0 {step}
.options method=trap

.control
run
let clock = v(ckp)-v(ckn)
let half = v(halfp)-v(halfn)
let quarter = v(quarterp)-v(quartern)
let dummy_clock = v(dckp)-v(dckn)
let supply_first = i(vfirst)
let supply_second = i(vsecond)
let supply_dummy = i(vdummy)
{probes}
set wr_singlescale
set wr_vecnames
wrdata {data} {waves}
.endc
.end
"""


def probes():
    """Let lines and names of the clock pairs' Vbc and the tail voltages."""
    lets, names = [], []
    for divider in DIVIDERS:
        for number, (base, collector) in enumerate(CLOCK_PAIRS):
            name = f"{divider}_vbc{number}"
            lets.append(f"let {name} = v(x{divider}.{base})-v(x{divider}.{collector})")
            names.append(name)
        for tail in TAILS:
            name = f"{divider}_{tail}"
            lets.append(f"let {name} = v(x{divider}.{tail})")
            names.append(name)
    return lets, names


def write_deck(path, mhz, header, netlist, data):
    """Write one frequency's deck; returns the settling time in s."""
    period = 1e-6 / mhz
    settle = max(SETTLE_CYCLES * period, SETTLE_MIN)
    step = period / STEPS_PER_CYCLE
    lets, names = probes()

    # End on a whole step and off the clock's breakpoints, because a short last step
    # at tstop stalls the npn13G2 model at ss and 110 C.
    steps = int(np.ceil((settle + (WINDOW_CYCLES + 0.25) * period) / step))
    with open(path, "w") as deck:
        deck.write(DECK.format(mhz=mhz, header=header, netlist=netlist, period=f"{period:.10e}",
                               swing=RING_SWING, step=f"{step:.10e}", stop=f"{steps * step:.10e}",
                               probes="\n".join(lets), data=data,
                               waves=" ".join(WAVES + tuple(names))))
    return settle


def inside(edges, start, stop):
    """Edges within [start, stop]."""
    if not start < stop:
        raise ValueError(f"window {start} to {stop} s is empty")
    return edges[(edges >= start) & (edges <= stop)]


def toggles(t, clock, output, ratio, start, stop, hysteresis=HYSTERESIS):
    """1 when every output period in the window spans exactly `ratio` rising
    clock edges and there are at least MIN_PERIODS of them, else 0."""
    if not (isinstance(ratio, (int, np.integer)) and ratio >= 1):
        raise ValueError(f"ratio {ratio} must be a positive integer")
    clock_edges = inside(measure.crossings(t, clock, 0.0, "rise", hysteresis), start, stop)
    output_edges = inside(measure.crossings(t, output, 0.0, "rise", hysteresis), start, stop)
    if output_edges.size < MIN_PERIODS + 1:
        return 0
    counts = np.diff(np.searchsorted(clock_edges, output_edges))
    return int(np.all(counts == ratio))


def worst_duty(values):
    """The duty cycle in percent that lies farthest from 50."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise ValueError("no duty cycles")
    if not np.all(np.isfinite(values)):
        raise ValueError("a duty cycle is NaN or infinite")
    return float(values[np.argmax(np.abs(values - 50.0))])


def evaluate(path, mhz, settle, vdd):
    """Figures of one run from its wrdata file."""
    period = 1e-6 / mhz
    _, names = probes()
    t, v = measure.read_wrdata(path, list(WAVES) + names)
    start, stop = settle, t[-1]
    settled = t >= start

    # count toggles against the buffered clock
    figures = {
        "first_toggles": toggles(t, v["clock"], v["half"], 2, start, stop),
        "second_toggles": toggles(t, v["clock"], v["quarter"], 4, start, stop),
    }

    # take the worst headroom once settled
    vbc = [v[name][settled].max() for name in names if "_vbc" in name]
    tails = [v[name][settled].min() for name in names if "tail" in name]
    figures["clock_vbc_max_v"] = measure.worst(vbc, "max")
    figures["tail_vds_min_v"] = measure.worst(tails, "min")

    # measure duty only where the divider toggles
    for divider, wave in (("first", "half"), ("second", "quarter")):
        if figures[f"{divider}_toggles"]:
            figures[f"{divider}_duty_pct"] = measure.duty_cycle(t, v[wave], 0.0, HYSTERESIS, start, stop)

    # compare the stage 2 and stage 4 buffers
    phase = measure.phase_deg(t, v["clock"], v["dummy_clock"], period, HYSTERESIS, start, stop)
    figures["dummy_skew_ps"] = phase / 360.0 * period * 1e12

    supplies = [(vdd, v[name]) for name in ("supply_first", "supply_second", "supply_dummy")]
    figures["power_mw"] = 1e3 * measure.average_power(t, supplies, start, stop)
    return figures


def run(mhz, run_dir, header, netlist, vdd):
    """Simulate one input frequency and measure it."""
    name = f"div2_{mhz}"
    deck, data, log = (os.path.join(run_dir, name + suffix) for suffix in (".sp", ".txt", ".log"))
    if os.path.exists(data):
        os.remove(data)
    settle = write_deck(deck, mhz, header, netlist, data)

    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice failed, see {log}")
    return evaluate(data, mhz, settle, vdd)


def run_condition(run_dir, header, netlist, vdd, frequencies=FREQUENCIES_MHZ):
    """Run every frequency at one corner and print the figures."""
    results = []
    for mhz in frequencies:
        print(f"div2: {mhz} MHz", flush=True)
        figures = run(mhz, run_dir, header, netlist, vdd)
        for key, value in figures.items():
            print(f"div2.f{mhz}_{key} = {value:.6g}", flush=True)
        results.append(figures)

    # summarise over frequencies
    duties = [f[key] for f in results for key in ("first_duty_pct", "second_duty_pct") if key in f]
    summary = {
        "toggles": min(min(f["first_toggles"], f["second_toggles"]) for f in results),
        "clock_vbc_max_v": measure.worst([f["clock_vbc_max_v"] for f in results], "max"),
        "tail_vds_min_v": measure.worst([f["tail_vds_min_v"] for f in results], "min"),
        "power_mw": measure.worst([f["power_mw"] for f in results], "max"),
        "dummy_skew_ps": max((f["dummy_skew_ps"] for f in results), key=abs),
    }
    if duties:
        summary["duty_pct"] = worst_duty(duties)
    for key, value in summary.items():
        print(f"div2.{key} = {value:.6g}", flush=True)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, action="append",
                        help="temperature in C, repeatable (default: tt 27, ss 110 and -40, ff -40)")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--res", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--cap", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--mhz", type=int, action="append",
                        help="input frequency in MHz, repeatable (default: 1400 2800 4000 5500)")
    parser.add_argument("--run-dir")
    args = parser.parse_args(argv)
    frequencies = tuple(args.mhz or FREQUENCIES_MHZ)

    try:
        # take the header and netlist from signoff when it runs the bench
        if os.environ.get("SIGNOFF_HEADER"):
            vdd = float(os.environ["SIGNOFF_VDD"])
            print(f"div2: {args.corner}, {vdd} V, {os.environ.get('SIGNOFF_TEMP', '?')} C", flush=True)
            run_condition(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                          os.environ["SIGNOFF_NETLIST"], vdd, frequencies)
            return 0

        # otherwise prepare each temperature of the corner
        if args.corner not in CORNERS:
            raise ValueError(f"unknown corner {args.corner!r}")
        vdd = args.vdd if args.vdd is not None else CORNERS[args.corner]["vdd"]
        for temp in args.temp or TEMPERATURES[args.corner]:
            label = f"{args.corner}_{temp:g}".replace("-", "m")
            base = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "benches", "div2"))
            run_dir = os.path.join(base, label)
            header, netlist = prepare(run_dir, args.corner, temp, vdd, None, args.res, args.cap)
            print(f"div2: {args.corner}, {vdd} V, {temp:g} C in {run_dir}", flush=True)
            run_condition(run_dir, header, netlist, vdd, frequencies)
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"div2: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
