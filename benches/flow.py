#!/usr/bin/env python3
"""Flow bench"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "run.py")
WORK = os.path.join(ROOT, "build", "flow")
DESIGN = ("ihp-sg13g2", "pll_ctrl", "base")
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
DERATE = {"early": 0.95, "late": 1.05}

SECTION = re.compile(r"^==== (\S+) (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
DRC_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
DRC_MARKER = "violation type:"
ROUTED = "[INFO DRT-0198] Complete detail routing."


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error


def corner_slacks(text):
    """Worst slack of each check at each corner, in ns, from the flow's corner report.

    Each of setup and hold at each corner must have exactly one section, with at least one path,
    and every path in it must be of that corner and of that check's delay; anything else raises
    ValueError."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        match = SECTION.match(line)
        if match:
            check, corner = match.groups()
            if check not in CHECKS or corner not in CORNERS:
                raise ValueError(f"line {number}: unknown section {line.strip()!r}")
            if (check, corner) in sections:
                raise ValueError(f"line {number}: second {check} section at {corner}")
            current = {"paths": 0, "corners": [], "types": [], "slacks": []}
            sections[(check, corner)] = current
            continue
        if not line.strip():
            continue
        if current is None:
            raise ValueError(f"line {number}: {line.strip()!r} ahead of the first section")
        if line.startswith("Startpoint:"):
            current["paths"] += 1
        elif line.startswith("Corner:"):
            current["corners"].append(line.split(":", 1)[1].strip())
        elif line.startswith("Path Type:"):
            current["types"].append(line.split(":", 1)[1].strip())
        elif "No paths" in line:
            raise ValueError(f"line {number}: no paths")
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise ValueError(f"line {number}: unparsed slack line {line.strip()!r}")
            if (match.group(2) == "VIOLATED") != match.group(1).startswith("-"):
                raise ValueError(f"line {number}: slack {match.group(1)} marked {match.group(2)}")
            current["slacks"].append(float(match.group(1)))

    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            section = sections.get((check, corner))
            if section is None:
                raise ValueError(f"no {check} section at {corner}")
            count = section["paths"]
            if count == 0:
                raise ValueError(f"{check} at {corner} holds no path")
            if any(len(section[key]) != count for key in ("corners", "types", "slacks")):
                raise ValueError(f"{check} at {corner}: {count} paths, but {len(section['corners'])} corners, "
                                 f"{len(section['types'])} path types and {len(section['slacks'])} slacks")
            if any(name != corner for name in section["corners"]):
                raise ValueError(f"{check} at {corner} holds a path of corner {section['corners']}")
            if any(kind != CHECKS[check] for kind in section["types"]):
                raise ValueError(f"{check} at {corner} holds a path of type {section['types']}")
            worst[(check, corner)] = min(section["slacks"])
    return worst


def route_violations(log, drc):
    """Violations left after detailed routing: the router's last count, which its DRC report must
    match, plus the antenna check's net violations that follow it."""
    if ROUTED not in log:
        raise ValueError("the route log does not reach the end of detailed routing")
    routing, after = log.split(ROUTED, 1)
    totals = [int(match.group(1)) for match in map(DRC_TOTAL.search, routing.splitlines()) if match]
    antennas = [int(match.group(1)) for match in map(ANTENNA_NETS.search, after.splitlines()) if match]
    if not totals:
        raise ValueError("the route log holds no violation count of detailed routing")
    if not antennas:
        raise ValueError("the route log holds no antenna check after detailed routing")

    # count the markers of the DRC report
    markers = 0
    for number, line in enumerate(drc.splitlines(), 1):
        if line.startswith(DRC_MARKER):
            markers += 1
        elif line.strip() and not line[0].isspace():
            raise ValueError(f"DRC report line {number}: unparsed {line.strip()!r}")
    if totals[-1] != markers:
        raise ValueError(f"the route log counts {totals[-1]} violations and the DRC report {markers}")
    return markers + antennas[-1]


def derates(text):
    """Early and late derates of an SDC, which must set both on every delay and nothing else."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            raise ValueError(f"SDC line {number}: derate {line.strip()!r} is not one of the whole design")
        side = words[1][1:]
        if side in found:
            raise ValueError(f"SDC line {number}: second {side} derate")
        try:
            found[side] = float(words[2])
        except ValueError as error:
            raise ValueError(f"SDC line {number}: unparsed derate {words[2]!r}") from error
    for side in DERATE:
        if side not in found:
            raise ValueError(f"the SDC sets no {side} derate")
    return found


def die_size(def_text):
    """Width and height of the DIEAREA of a DEF, in um."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, re.M)
    area = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", def_text, re.M)
    if not units or not area:
        raise ValueError("the DEF holds no units or die area")
    left, bottom, right, top = (int(value) / int(units.group(1)) for value in area.groups())
    return right - left, top - bottom


def read_figures(work):
    reports = os.path.join(work, "reports", *DESIGN)
    logs = os.path.join(work, "logs", *DESIGN)
    results = os.path.join(work, "results", *DESIGN)

    # derate the final report timed with
    found = derates(read(os.path.join(results, "6_1_fill.sdc")))
    for side, value in DERATE.items():
        if abs(found[side] - value) > 1e-9:
            raise ValueError(f"the final SDC derates {side} by {found[side]}, not {value}")

    figures = {"route_violations": route_violations(read(os.path.join(logs, "5_2_route.log")),
                                                    read(os.path.join(reports, "5_route_drc.rpt")))}
    slacks = corner_slacks(read(os.path.join(reports, "6_corner_slack.rpt")))
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[(check, corner)]

    # size, for the record
    width, height = die_size(read(os.path.join(results, "6_final.def")))
    try:
        metrics = json.loads(read(os.path.join(logs, "6_report.json")))
        cells = metrics["finish__design__instance__count__stdcell"]
        registers = metrics["finish__design__instance__count__class:sequential_cell"]
    except (json.JSONDecodeError, KeyError) as error:
        raise ValueError(f"final metrics: {error}") from error
    size = f"die {width:.2f} x {height:.2f} um, {cells} cells without fill, {registers} registers"
    return figures, size


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=WORK, help="folder of the flow's results, logs and reports")
    parser.add_argument("--read-only", action="store_true", help="read the reports of the last run without running")
    args = parser.parse_args()

    status = 0
    start = time.monotonic()
    try:
        if not args.read_only:
            print("flow: pll_ctrl through the stock flow at the slow and fast corners", flush=True)
            if subprocess.run([sys.executable, SCRIPT, "--work", args.work], cwd=ROOT).returncode:
                raise RuntimeError("the flow failed")
        figures, size = read_figures(args.work)
        print(f"flow: {size}")
        for name, value in figures.items():
            print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.3f}")
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        status = 1

    # report CPU time
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"flow: {cpu:.1f} CPU-seconds, {time.monotonic() - start:.0f} s wall")
    return status


if __name__ == "__main__":
    sys.exit(main())
