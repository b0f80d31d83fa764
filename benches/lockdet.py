#!/usr/bin/env python3
"""Lock detector bench"""
import argparse
import json
import os
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# keep the project root ahead of benches/, whose model.py would hide the package
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
import measure  # noqa: E402
from corner_header import CORNERS, header  # noqa: E402
from model import params  # noqa: E402

REF_PERIOD = 10e-9
FIRST_EDGE = 3e-9
EDGE = 50e-12
SOURCE_OHMS = 200
ENABLE_OHMS = 1000
ENABLE_EDGE = 100e-12
# fdiv's high time, about 40 % of the period as div567 gives it, short enough that a
# 3 ns late edge and a 3 ns early one in the next cycle do not overlap
FB_HIGH = 3.5e-9

# judged cases, fb's edge less ref's
INSIDE = (0.0, 50e-12, -50e-12)
OUTSIDE = (300e-12, -300e-12, 1e-9, -1e-9, 3e-9, -3e-9)
# the sweep across both window edges: coarse, then fine inside the coarse bracket
COARSE = tuple(np.round(np.arange(40e-12, 281e-12, 20e-12), 15))
FINE_STEP = 2.5e-12
# The decisions near an edge may be mixed over a few picoseconds, where the sample flop
# resolves a near tie. A wider mixed band means the sweep is not a window.
MIXED_BAND = 10e-12

# Trap with reltol 3e-4 and trtol 2 placed the window edges within 2 ps of reltol 1e-5 and trtol 1
# at tt. ngspice's default tolerances moved them by up to 45 ps and mixed the decisions over 13 ps.
OPTIONS = "method=trap reltol=3e-4 trtol=2"
# lockdet's capture flop, held at outside for the operating point as the loop decks hold it
CAPTURE_MASTER = "xdut.xcapture.net6"
PARAMS = os.path.join(ROOT, "tests", "cases", "params_{corner}.json")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SAVES = ["ref", "fb", "inwin", "up", "upb", "dn", "dnb"]

DECK = """* lockdet {title}
.include {header}
.include {netlist}
* the kit's cells, for the pump's input inverters that load the PFD
.include {stdcells}

* supply
vddd vddd 0 {vdd_logic}

* reference and feedback through {ohms} Ohm with {edge_ps:.0f} ps edges
vref refs 0 pwl({ref})
rref refs ref {ohms}
vfb fbs 0 pwl({fb})
rfb fbs fb {ohms}

* PFD enable through 1 kOhm
ven ens 0 pwl({enable})
ren ens en {enable_ohms}

* PFD with the pump's input inverters on its outputs, and lockdet as in the top level
xpfd ref fb en up upb dn dnb qup qdn vddd 0 pfd
xpumpup pumpup up vddd 0 sg13g2_inv_2
xpumpupb pumpupb upb vddd 0 sg13g2_inv_2
xpumpdn pumpdn dn vddd 0 sg13g2_inv_2
xpumpdnb pumpdnb dnb vddd 0 sg13g2_inv_2
xdut qup qdn ref inwin vddd 0 lockdet

* start with inwin low, since the capture flop holds either state with ref low
.ic v({capture})={vdd_logic}

.options {options}
.control
tran 5p {stop:.6e} 0 1n
wrdata {wave} {saves}
.endc
.end
"""


class Cycle:
    """One reference cycle: fb's edge less ref's (None for a missing fb edge),
    whether the PFD is enabled at its ref edge, and what lockdet must say
    (inside, outside, missing, sweep, or None for an unjudged cycle)."""

    def __init__(self, error, kind, enable=True):
        self.error = error
        self.kind = kind
        self.enable = enable

    def __repr__(self):
        return f"Cycle({self.error!r}, {self.kind!r}, {self.enable!r})"


def decision_cycles(coarse=COARSE):
    """Pass one: every judged case and the coarse sweep on both sides."""
    cycles = [Cycle(0.0, None), Cycle(0.0, None)]
    cycles += [Cycle(error, "inside") for error in INSIDE]

    cycles += [Cycle(error, "outside") for error in OUTSIDE] + [Cycle(0.0, "inside")]

    # A missing fb edge leaves UP high into the next cycle, which then has no fresh UP
    # pulse either, so both read outside.
    cycles += [Cycle(None, "missing"), Cycle(0.0, "missing"), Cycle(0.0, "inside")]

    # PFD disabled for two cycles
    cycles += [Cycle(0.0, "missing", enable=False), Cycle(0.0, "missing", enable=False), Cycle(0.0, "inside")]

    cycles += sweep_cycles(coarse)
    return cycles


def sweep_cycles(magnitudes, early=None):
    """Sweep cycles late side first, fb late by each magnitude, then early;
    early gives the early side's magnitudes when they differ."""
    early = magnitudes if early is None else early
    cycles = [Cycle(float(m), "sweep") for m in magnitudes]
    cycles.append(Cycle(0.0, "inside"))
    cycles += [Cycle(-float(m), "sweep") for m in early]
    cycles.append(Cycle(0.0, "inside"))
    return cycles


def fine_cycles(late, early, step=FINE_STEP):
    """Pass two: the fine sweep inside each side's coarse bracket (inner, outer)."""
    cycles = [Cycle(0.0, None), Cycle(0.0, None)]
    return cycles + sweep_cycles(fine_points(*late, step), fine_points(*early, step))


def fine_points(inner, outer, step=FINE_STEP):
    """Magnitudes strictly between inner and outer, step apart."""
    if not 0 <= inner < outer:
        raise ValueError(f"bracket {inner!r} to {outer!r} is not ordered")
    count = int(np.ceil((outer - inner) / step - 1e-9))
    return [inner + k * (outer - inner) / count for k in range(1, count)]


def ref_edges(count, first=FIRST_EDGE, period=REF_PERIOD):
    return [first + k * period for k in range(count)]


def pwl(pulses, level, edge=EDGE):
    """PWL points of high pulses (start, high time), each with its edges."""
    points = [(0.0, 0.0)]
    for start, high in pulses:
        if start <= points[-1][0]:
            raise ValueError(f"pulse at {start:.4e} s starts before the last one ends")
        points += [(start, 0.0), (start + edge, level), (start + high, level), (start + high + edge, 0.0)]
    return " ".join(f"{t:.7e} {v:.4f}" for t, v in points)


def enable_points(cycles, level, first=FIRST_EDGE, period=REF_PERIOD, edge=ENABLE_EDGE):
    """PWL points of the PFD enable, high before the first cycle and changing
    half a period before each cycle whose enable differs from the last."""
    points = [(0.0, 0.0), (first / 3, 0.0), (first / 3 + edge, level)]
    state = True
    for k, cycle in enumerate(cycles):
        if cycle.enable != state:
            at = first + (k - 0.5) * period
            points += [(at, level if state else 0.0), (at + edge, 0.0 if state else level)]
            state = cycle.enable
    return " ".join(f"{t:.7e} {v:.4f}" for t, v in points)


def sources(cycles, level):
    """PWL text of ref, fb and en for a list of cycles."""
    edges = ref_edges(len(cycles) + 1)
    ref = pwl([(t, REF_PERIOD / 2) for t in edges], level)
    fb = pwl([(t + c.error, FB_HIGH) for t, c in zip(edges, cycles) if c.error is not None]
             + [(edges[-1], FB_HIGH)], level)
    return ref, fb, enable_points(cycles, level)


def deck_text(title, cycles, head, netlist, vdd_logic, wave):
    ref, fb, enable = sources(cycles, vdd_logic)
    stop = FIRST_EDGE + (len(cycles) + 0.3) * REF_PERIOD
    stdcells = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    return DECK.format(title=title, header=head, netlist=netlist, stdcells=stdcells, vdd_logic=f"{vdd_logic:.4f}",
                       ohms=SOURCE_OHMS, edge_ps=EDGE * 1e12, ref=ref, fb=fb, enable=enable,
                       enable_ohms=ENABLE_OHMS, capture=CAPTURE_MASTER, options=OPTIONS, stop=stop,
                       wave=wave, saves=" ".join(f"v({name})" for name in SAVES)), stop


def simulate(run_dir, name, cycles, head, netlist, vdd_logic):
    """Run one deck; return its time and vectors. Every ngspice failure raises RuntimeError."""
    wave = os.path.join(run_dir, name + ".txt")
    if os.path.exists(wave):
        os.remove(wave)
    text, stop = deck_text(name, cycles, head, netlist, vdd_logic, wave)
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
    result = subprocess.run(["ngspice", "-b", path], cwd=run_dir, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(run_dir, name + ".log"), "w") as handle:
        handle.write(result.stdout)
    errors = [line for line in result.stdout.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors or not os.path.exists(wave):
        raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
    t, v = measure.read_wrdata(wave, [f"v({name})" for name in SAVES])
    if t[-1] < 0.999 * stop:
        raise RuntimeError(f"{name}: the transient ended at {t[-1]:.4e} s of {stop:.4e} s")
    return t, {name: v[f"v({name})"] for name in SAVES}


# measurement

def cycle_errors(ref, fb, programmed, tolerance=0.5e-9):
    """Measured fb edge less ref edge of each cycle, None where fb has no
    edge. programmed holds the intended errors (None for a missing edge),
    one a ref edge; an fb edge must lie within tolerance of where it was
    put, and a missing one must have none."""
    ref = np.asarray(ref, dtype=float)
    fb = np.asarray(fb, dtype=float)
    if ref.size < len(programmed):
        raise ValueError(f"{ref.size} ref edges for {len(programmed)} cycles")
    errors = []
    for k, intended in enumerate(programmed):
        at = ref[k] + (0.0 if intended is None else intended)
        near = fb[np.abs(fb - at) < tolerance]
        if intended is None:
            if near.size:
                raise ValueError(f"cycle {k}: an fb edge at {near[0]:.4e} s where none was put")
            errors.append(None)
            continue
        if near.size != 1:
            raise ValueError(f"cycle {k}: {near.size} fb edges within {tolerance:.1e} s of {at:.4e} s, one expected")
        errors.append(float(near[0] - ref[k]))
    return errors


def decisions(t, inwin, ref, level, swing):
    """inwin as the logic's register reads it: the decision on cycle k is
    inwin at ref edge k + 1. Returns the decisions and the least time from an
    inwin transition to a ref edge. A level between 20 and 80 % of the swing
    at a ref edge is no decision and raises."""
    t = np.asarray(t, dtype=float)
    inwin = np.asarray(inwin, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if ref.size < 2:
        raise ValueError("fewer than two ref edges")
    values = np.interp(ref[1:], t, inwin)
    unclear = np.flatnonzero(np.abs(values - level) < 0.3 * swing)
    if unclear.size:
        k = int(unclear[0])
        raise ValueError(f"cycle {k}: inwin is {values[k]:.3f} V at the next ref edge, no logic level")
    transitions = np.concatenate([measure.crossings(t, inwin, level, "rise"),
                                  measure.crossings(t, inwin, level, "fall")])
    if transitions.size:
        margin = float(np.min(np.abs(transitions[:, None] - ref[None, 1:])))
    else:
        margin = float(ref[-1] - ref[0])
    return [bool(v > level) for v in values], margin


def window_edge(magnitudes, inside, band=MIXED_BAND):
    """(inner, outer) of one side of the window: inner is the largest
    magnitude up to which every cycle read inside, outer the smallest from
    which every cycle read outside. Raises when a side has no inside or no
    outside cycle, or when cycles between the two read mixed over more than
    band."""
    magnitudes = np.asarray(magnitudes, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if magnitudes.size != inside.size or not magnitudes.size:
        raise ValueError(f"{magnitudes.size} magnitudes for {inside.size} decisions")
    if not np.all(np.isfinite(magnitudes)) or np.any(magnitudes <= 0):
        raise ValueError("magnitudes must be positive and finite")
    order = np.argsort(magnitudes, kind="stable")
    magnitudes, inside = magnitudes[order], inside[order]
    if not inside[0]:
        raise ValueError(f"the smallest error, {magnitudes[0] * 1e12:.1f} ps, reads outside")
    if inside[-1]:
        raise ValueError(f"the largest error, {magnitudes[-1] * 1e12:.1f} ps, reads inside")
    inner = magnitudes[np.argmin(inside) - 1]
    outer = magnitudes[np.flatnonzero(inside)[-1] + 1]
    between = (magnitudes > inner) & (magnitudes < outer)
    if between.any() and outer - inner > band:
        raise ValueError(f"decisions are mixed from {inner * 1e12:.1f} to {outer * 1e12:.1f} ps")
    return float(inner), float(outer)


def window(errors, inside, band=MIXED_BAND):
    """Both sides of the window from signed errors (fb edge less ref edge)
    and decisions: {"early": (inner, outer), "late": (inner, outer)} as
    magnitudes. fb late is a positive error."""
    errors = np.asarray(errors, dtype=float)
    inside = np.asarray(inside, dtype=bool)
    if errors.size != inside.size:
        raise ValueError(f"{errors.size} errors for {inside.size} decisions")
    late, early = errors > 0, errors < 0
    if not late.any() or not early.any():
        raise ValueError("the sweep needs fb both late and early")
    return {"late": window_edge(errors[late], inside[late], band),
            "early": window_edge(-errors[early], inside[early], band)}


def edge(bracket):
    return (bracket[0] + bracket[1]) / 2


def wrong_decisions(cycles, read):
    """Counts of wrong decisions by kind: an inside case read outside, an
    outside or missing case read inside."""
    if len(cycles) != len(read):
        raise ValueError(f"{len(read)} decisions for {len(cycles)} cycles")
    wrong = {"inside": 0, "outside": 0, "missing": 0}
    for cycle, inside in zip(cycles, read):
        if cycle.kind == "inside":
            wrong["inside"] += not inside
        elif cycle.kind in ("outside", "missing"):
            wrong[cycle.kind] += bool(inside)
    return wrong


def model_window(p, span=400e-12, step=0.1e-12):
    """The cocotb model's window measured as the bench measures the circuit:
    its decisions over a grid of errors on both sides."""
    judge = params.lockdet_window(p)
    grid = np.arange(step, span + step / 2, step)
    errors = np.concatenate([grid, -grid])
    inside = [params.in_window(judge, e) for e in errors]
    return window(errors, inside, band=step)


def model_error(model, measured):
    """Largest difference of the model's window edges from the measured ones, in seconds."""
    return max(abs(edge(model[side]) - edge(measured[side])) for side in ("early", "late"))


def skew(t, v, level):
    """Largest time between UP's and upb's opposite edges, and DN's and dnb's."""
    worst = 0.0
    for true, complement in (("up", "upb"), ("dn", "dnb")):
        for direction, opposite in (("rise", "fall"), ("fall", "rise")):
            a = measure.crossings(t, v[true], level, direction)
            b = measure.crossings(t, v[complement], level, opposite)
            if a.size == 0 or a.size != b.size:
                raise ValueError(f"{a.size} {true} and {b.size} {complement} edges")
            worst = max(worst, float(np.max(np.abs(a - b))))
    return worst


# runs

def run_pass(run_dir, name, cycles, head, netlist, vdd_logic):
    """Simulate cycles; return their measured errors and decisions, and the inwin margin."""
    t, v = simulate(run_dir, name, cycles, head, netlist, vdd_logic)
    level = vdd_logic / 2
    ref = measure.crossings(t, v["ref"], level, "rise")
    fb = measure.crossings(t, v["fb"], level, "rise")
    errors = cycle_errors(ref, fb, [c.error for c in cycles])
    read, margin = decisions(t, v["inwin"], ref[:len(cycles) + 1], level, vdd_logic)
    return errors, read, margin, skew(t, v, level)


def measure_window(run_dir, head, netlist, vdd_logic, progress=print):
    """Both passes; the judged cycles, the window and the figures."""
    first = decision_cycles()
    errors, read, margin, worst_skew = run_pass(run_dir, "decisions", first, head, netlist, vdd_logic)
    progress(f"lockdet: pass one, {len(first)} cycles, {cpu_seconds():.0f} CPU-seconds so far")
    sweep = [(e, r) for c, e, r in zip(first, errors, read) if c.kind == "sweep"]
    coarse = window([e for e, _ in sweep], [r for _, r in sweep])
    progress(f"lockdet: coarse window late {coarse['late'][0] * 1e12:.1f} to {coarse['late'][1] * 1e12:.1f} ps, "
             f"early {coarse['early'][0] * 1e12:.1f} to {coarse['early'][1] * 1e12:.1f} ps")

    second = fine_cycles(coarse["late"], coarse["early"])
    fine_errors, fine_read, fine_margin, fine_skew = run_pass(run_dir, "fine", second, head, netlist, vdd_logic)
    progress(f"lockdet: pass two, {len(second)} cycles, {cpu_seconds():.0f} CPU-seconds so far")
    sweep += [(e, r) for c, e, r in zip(second, fine_errors, fine_read) if c.kind == "sweep"]
    measured = window([e for e, _ in sweep], [r for _, r in sweep])

    judged = [(c, e, r) for c, e, r in zip(first + second, errors + fine_errors, read + fine_read)]
    return dict(window=measured, judged=judged, margin=min(margin, fine_margin),
                skew=max(worst_skew, fine_skew), sweep=sweep)


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used)


def corner_setup(corner, run_dir):
    """Header, netlist and logic supply: sign-off's under signoff sim, else
    the corner's own header and the PFD and lockdet cells."""
    if os.environ.get("SIGNOFF_HEADER"):
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD_LOGIC"]), os.environ["SIGNOFF_DIR"])
    os.makedirs(run_dir, exist_ok=True)
    head = os.path.join(run_dir, "header.spice")
    with open(head, "w") as handle:
        handle.write(header(corner))
    netlist = os.path.join(run_dir, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write("* cells\n" + "".join(f".include {os.path.join(ROOT, 'spice', name)}\n"
                                           for name in ("pfd.sp", "lockdet.sp")))
    return head, netlist, CORNERS[corner]["vdd_logic"], run_dir


def write_window(path, measured, source):
    """Put the measured window into a parameter file's lockdet group, leaving the rest."""
    p = params.load(path)
    p["lockdet"] = {"early_s": round(edge(measured["early"]), 16), "late_s": round(edge(measured["late"]), 16),
                    "source": source}
    params.dump(params.validate(p), path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"), choices=sorted(CORNERS))
    parser.add_argument("--run-dir")
    parser.add_argument("--params", help="the model's parameter file to compare, tests/cases/params_CORNER.json "
                                         "by default")
    parser.add_argument("--params-out", help="write the measured window into this parameter file")
    args = parser.parse_args()
    run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "lockdet", args.corner))
    model_path = args.params or PARAMS.format(corner=args.corner)

    try:
        head, netlist, vdd_logic, run_dir = corner_setup(args.corner, run_dir)
        print(f"lockdet: {args.corner}, pfd and lockdet schematics, in {run_dir}", flush=True)
        result = measure_window(run_dir, head, netlist, vdd_logic, progress=lambda line: print(line, flush=True))

        # decisions of every judged cycle
        for cycle, error, inside in result["judged"]:
            if cycle.kind in ("inside", "outside", "missing"):
                shown = "no fb edge" if error is None else f"{error * 1e12:+8.1f} ps"
                enable = "" if cycle.enable else ", PFD disabled"
                print(f"lockdet: {cycle.kind:8s} {shown}{enable}: {'inside' if inside else 'outside'}")
        wrong = wrong_decisions([c for c, _, _ in result["judged"]], [r for _, _, r in result["judged"]])

        # window and the model's
        measured = result["window"]
        for side in ("late", "early"):
            inner, outer = measured[side]
            print(f"lockdet: fb {side}: inside to {inner * 1e12:.1f} ps, outside from {outer * 1e12:.1f} ps")
        if args.params_out:
            source = (f"python3 benches/lockdet.py --corner {args.corner} --params-out "
                      f"{os.path.relpath(os.path.abspath(args.params_out), ROOT)}, pfd and lockdet schematics")
            write_window(args.params_out, measured, source)
            print(f"lockdet: wrote the window into {args.params_out}")
        with open(model_path) as handle:
            model = json.load(handle)
        modelled = model_window(model)
        difference = model_error(modelled, measured)
        print(f"lockdet: model window from {os.path.relpath(model_path, ROOT)}: early "
              f"{edge(modelled['early']) * 1e12:.1f} ps, late {edge(modelled['late']) * 1e12:.1f} ps", flush=True)
        print(f"lockdet: PFD output skew with lockdet on the PFD's state flops: {result['skew'] * 1e12:.1f} ps "
              "(UP against upb, DN against dnb, worst)")
    except (OSError, RuntimeError, ValueError, KeyError) as error:
        print(f"lockdet: failed: {error}", flush=True)
        print(f"lockdet: {cpu_seconds() / 60:.2f} CPU-minutes", flush=True)
        return 1

    print(f"lockdet: {cpu_seconds() / 60:.2f} CPU-minutes", flush=True)
    print(f"window_early_ps = {edge(measured['early']) * 1e12:.1f}")
    print(f"window_late_ps = {edge(measured['late']) * 1e12:.1f}")
    print(f"wrong_inside = {wrong['inside']}")
    print(f"wrong_outside = {wrong['outside']}")
    print(f"wrong_missing = {wrong['missing']}")
    print(f"wrong_decisions = {sum(wrong.values())}")
    print(f"inwin_margin_ns = {result['margin'] * 1e9:.2f}")
    print(f"model_error_ps = {difference * 1e12:.2f}")
    print(f"pfd_skew_ps = {result['skew'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
