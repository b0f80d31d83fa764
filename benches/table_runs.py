#!/usr/bin/env python3
"""Recorded runs for the generated tables"""
import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
RECORD = "run.json"
LOG = "run.log"
LIMITS = (os.path.join(ROOT, "signoff", "tekquad.limits.toml"), os.path.join(ROOT, "signoff", "tekquad.toml"))
# a bench's figure as it prints it, and as signoff sim sums it up for one run
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)")
SUMMARY = re.compile(r"^([a-z][a-z0-9_]*) ([a-z][a-z0-9_]*): (.*)$")
PAIR = re.compile(r"^([a-z][a-z0-9_]*)=(\S+)$")


# the tree the runs were made from

def commit(root=ROOT):
    """Short commit of the tree, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError("git cannot name the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


# one recorded run

def run(folder, command, label):
    """Run a command into folder/run.log and record its commit, exit status,
    CPU time (children included) and wall time in folder/run.json."""
    os.makedirs(folder, exist_ok=True)
    record = {"label": label, "command": " ".join(command), "commit": commit(),
              "started": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}
    began = time.monotonic()
    with open(os.path.join(folder, LOG), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            log.write(line)
        _, status, usage = os.wait4(process.pid, 0)
    record.update(exit=os.waitstatus_to_exitcode(status), cpu_seconds=round(usage.ru_utime + usage.ru_stime, 1),
                  wall_seconds=round(time.monotonic() - began, 1))
    with open(os.path.join(folder, RECORD), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"table_runs: {label} exited {record['exit']}, {record['cpu_seconds'] / 60:.2f} CPU-minutes, "
          f"{record['wall_seconds'] / 60:.2f} minutes, commit {record['commit']}", flush=True)
    return record


def read_record(folder):
    """The record of one run; a missing or garbled one fails."""
    path = os.path.join(folder, RECORD)
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no record of a run")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except ValueError as error:
        raise ValueError(f"{path}: not a record: {error}") from None
    for key, kind in (("commit", str), ("command", str), ("exit", int), ("cpu_seconds", (int, float))):
        if not isinstance(record.get(key), kind):
            raise ValueError(f"{path}: no {key}")
    return record


def one_commit(records):
    """The commit that every record names; runs of different trees fail."""
    commits = sorted({record["commit"] for record in records})
    if len(commits) != 1:
        raise ValueError(f"the runs come from {len(commits)} trees ({', '.join(commits) or 'none'}), one expected")
    return commits[0]


# the ring a run simulated

def ring_netlist(folder):
    """Which ring a signoff sim run simulated, from the netlists it wrote:
    extracted when it holds sign-off's extraction of ring_core, schematic
    when it holds the schematic alone."""
    extracted = os.path.join(folder, "netlists", "ring_core.spice")
    if os.path.isfile(extracted):
        with open(extracted) as handle:
            first = handle.readline()
        if "extracted by Magic" not in first:
            raise ValueError(f"{extracted}: not an extraction ({first.strip()})")
        return "extracted"
    if os.path.isfile(os.path.join(folder, "netlists", "ring_core.schematic.spice")):
        return "schematic"
    raise ValueError(f"{folder}: no ring_core netlist")


# figures

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def summaries(text):
    """Figures of every bench run that signoff sim summed up in its output,
    as {(bench, where): {figure: value}}. A summary whose pairs do not all
    read as numbers fails."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match or "=" not in match.group(3):
            continue
        key = (match.group(1), match.group(2))
        if key in found:
            raise ValueError(f"{key[0]} {key[1]} is summed up twice")
        figures = {}
        for part in match.group(3).split(", "):
            pair = PAIR.match(part.strip())
            if not pair:
                raise ValueError(f"{key[0]} {key[1]}: {part!r} is not name=number")
            figures[pair.group(1)] = number(pair.group(2), f"{key[0]} {key[1]} {pair.group(1)}")
        found[key] = figures
    return found


def printed(text, where):
    """Every 'name = number' line of one bench log, once each."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match.group(1) in figures:
            raise ValueError(f"{where}: {match.group(1)} is printed twice")
        figures[match.group(1)] = number(match.group(2), f"{where} {match.group(1)}")
    return figures


# limits

def limit_rows(paths=LIMITS):
    """Every [[spec]] row of the locked limits and of the project's own
    configuration, by figure: a list of rows, each with its name, min, max,
    unit, stretch, corners, samples and at."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                row = {key: spec.get(key) for key in ("name", "min", "max", "unit", "about", "corners", "samples",
                                                      "at")}
                row["stretch"] = bool(spec.get("stretch"))
                rows.setdefault(spec["figure"], []).append(row)
    return rows


def judge(value, row):
    """met, missed, or for a stretch row met or missed as a goal."""
    met = (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])
    if row["stretch"]:
        return "goal met" if met else "goal missed"
    return "met" if met else "missed"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["max"] is not None:
        return f"at most {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    return "reported"


def value_text(value):
    return f"{value:.4g}" if abs(value) < 1e4 else f"{value:.0f}"


def header(script, commit_name, what):
    """First lines of a generated file."""
    return [f"This file is generated by {script} from {what} of commit {commit_name}. Do not edit it by hand: "
            f"`.venv/bin/python {script}` writes it again from the runs without running anything.", ""]


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run one command and record its commit and CPU time.")
    parser.add_argument("--out", required=True, help="folder for run.log and run.json")
    parser.add_argument("--label", required=True)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command")
    sys.exit(1 if run(args.out, command, args.label)["exit"] else 0)


if __name__ == "__main__":
    main()
