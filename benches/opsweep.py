#!/usr/bin/env python3
"""Loop operating points"""
import argparse
import concurrent.futures
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import loop  # noqa: E402
import thermal  # noqa: E402
from corner_header import CORNERS  # noqa: E402
from run_deck import ROOT, prepare  # noqa: E402

# Take the transient's own operating point, which holds the .ic nodes as a loop run does,
# and print the held nodes, so a solution that ignored .ic shows as well as a failed one.
CONTROL = """tran 1e-12 2e-12
let vctrl_op = v(vctrl)[0]
echo "op: vctrl $&vctrl_op"
"""


def operating_point(sweep, name, deck, vctrl):
    """Run an operating point as the loop runs start it: alone, and once
    more from the failed run's thermal nodes when stepping fails. Return
    (reason or None, starts), None when it converged without stepping and
    held vctrl."""
    reason, log = one_point(sweep, name, deck, vctrl)
    if reason not in loop.OP_STEPPING:
        return reason, 1
    lines = [line for line in deck.splitlines() if line.startswith(".nodeset ")]
    if len(lines) != 1:
        return reason, 1
    try:
        retry = deck.replace(lines[0], thermal.fallback_nodeset(log, lines[0]))
    except ValueError as error:
        return f"{reason}, and no second start: {error}", 1
    reason, _ = one_point(sweep, name + "_retry", retry, vctrl)
    return reason, 2


def one_point(sweep, name, deck, vctrl):
    deck = deck.replace("wrdata {wave}", "* no waveform:")
    path = os.path.join(sweep.run_dir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
    result = subprocess.run(["ngspice", "-b", path], cwd=sweep.run_dir, env=env, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(sweep.run_dir, name + ".log"), "w") as f:
        f.write(result.stdout)
    lowered = result.stdout.lower()
    for failure in loop.OP_FAILURES:
        if failure in lowered:
            return failure, result.stdout
    if result.returncode != 0:
        return f"ngspice exit {result.returncode}", result.stdout
    for line in result.stdout.splitlines():
        if line.startswith("op: vctrl"):
            words = line.split()
            held = float(words[2])
            if abs(held - vctrl) > loop.loopcheck.PRESET_TOLERANCE:
                return f"vctrl {held:.4f} V, not {vctrl:.4f} V", result.stdout
            return None, result.stdout
    return "no operating point printed", result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss,ff")
    parser.add_argument("--rates", default=",".join(str(rate) for rate in sorted(loop.RATES)),
                        help="rates in MHz, a comma list")
    parser.add_argument("--vctrl", type=float, default=loop.VMID)
    parser.add_argument("--jobs", type=int, default=1, help="operating points run at once, one ngspice thread each")
    args = parser.parse_args()
    rates = sorted(int(rate) for rate in args.rates.split(","))
    unknown = [rate for rate in rates if rate not in loop.RATES]
    if unknown:
        parser.error(f"no rate {', '.join(map(str, unknown))} MHz, only {', '.join(map(str, sorted(loop.RATES)))}")
    failures = 0
    for corner in args.corners.split(","):
        run_dir = os.path.join(ROOT, "build", "opsweep", corner)
        header, netlist = prepare(run_dir, corner)
        vdd, vdd_logic = CORNERS[corner]["vdd"], CORNERS[corner]["vdd_logic"]
        for rate in rates:
            sweep = loop.Loop(corner, rate, run_dir, header, netlist, vdd, vdd_logic)
            decks = [sweep.whole_deck("operating point", band, 15, args.vctrl, 1e-9, CONTROL, 1e-11)[0]
                     for band in range(16)]
            with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
                results = list(pool.map(lambda band: operating_point(sweep, f"op_{rate}_b{band}", decks[band],
                                                                     args.vctrl), range(16)))
            # a point that needs the second start counts as failed, since that start may have nothing to start from
            bad = [f"band {b}: {r}" for b, (r, _) in enumerate(results) if r]
            second = [str(b) for b, (r, starts) in enumerate(results) if starts == 2 and r is None]
            failures += len(bad) + len(second)
            print(f"opsweep: {corner}, {rate} MHz, transistor loop: {16 - len(bad) - len(second)} of 16 bands "
                  "converged at the first start"
                  + (f", band {', '.join(second)} only at the second start" if second else "")
                  + (f"; {'; '.join(bad)}" if bad else ""), flush=True)

        # the settling run's deck has no ring or dividers, so one point serves every band and rate
        sweep = loop.Loop(corner, 2800, run_dir, header, netlist, vdd, vdd_logic)
        top = (f".include {os.path.join(HERE, 'behavioural.sp')}\n"
               + loop.settling_top(sweep.n, (args.vctrl, sweep.target, 8e8, 0.0), 2.6e-9, 5e-9))
        deck = loop.DECK.format(title="settling operating point", header=header, netlist=netlist, top=top,
                                top_name="tekquad_settling", vdd=vdd, vdd_logic=vdd_logic, tref=1.0, t_enable=1.0,
                                controls=sweep.controls(4, 15), strobe=loop.STROBE_LOAD,
                                initial=sweep.initial(args.vctrl, False),
                                thermal=sweep.thermal_nodeset(top, "tekquad_settling"), saves=loop.SAVES_SETTLING,
                                step="1e-11", stop="1e-9", max_step="1e-11", control=CONTROL)
        reason, starts = operating_point(sweep, "op_settling", deck, args.vctrl)
        failures += reason is not None or starts == 2
        print(f"opsweep: {corner}, settling run: {'converged' if reason is None else reason}", flush=True)
    print(f"opsweep: {loop.cpu_minutes():.1f} CPU-minutes")
    print(f"failures = {failures}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
