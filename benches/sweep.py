#!/usr/bin/env python3
"""Long sweeps"""
import argparse
import csv
import datetime
import glob
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import ringnoise  # noqa: E402

BUILD = os.path.join(ROOT, "build", "sweep")
RECORDS = os.path.join(BUILD, "records")
CHECKS = os.path.join(BUILD, "checks")
DOC = os.path.join(ROOT, "doc", "sweeps.md")
LIMITS = os.path.join(ROOT, "signoff", "tekquad.limits.toml")
SIGNOFF = "signoff/tekquad.toml"
JITTER_CONFIG = "benches/jitter_kicks.toml"
CROSSINGS = os.path.join(ROOT, "benches", "crossings")
MAKE = "make sweep"

KINDS = ("loop", "jitter")
# corner, rate in MHz and reference cycles of each whole loop; ss settles about twice as slowly
LOOP_POINTS = (("tt", 2800, 70), ("ss", 2800, 140), ("ff", 2800, 70), ("tt", 2000, 70), ("tt", 2400, 70))
CHECK_CYCLES = 20
JITTER_CORNERS = ("tt", "ss", "ff")
KICKS = 60
# specification rows that judge each kind, with the figure each must hold
ROWS = {
    "loop": ("lock_every_corner", "loop.lock_error_ps"),
    "jitter": ("jitter", "model.jitter_ps"),
    "jitter_stretch": ("jitter_stretch", "model.jitter_ps"),
}
SOURCES = {
    "loop": "extracted ring, every other block a schematic, all on transistors (whole loop)",
    "jitter": "model, from the impulse sensitivity of the extracted ring and the blocks' .noise",
}
RECORDS_MARK = "sweep records"


# items

class Item:
    def __init__(self, name, kind, corner, label, commands, cores, **extra):
        self.name, self.kind, self.corner, self.label = name, kind, corner, label
        self.commands, self.cores, self.extra = commands, cores, extra
        self.folder = os.path.join(BUILD, name)


def python():
    return os.path.relpath(sys.executable, ROOT) if sys.executable.startswith(ROOT) else sys.executable


def crossing_configs(folder=CROSSINGS):
    """Each crossing's name, configuration, corner name and conditions."""
    found = []
    for path in sorted(glob.glob(os.path.join(folder, "*.toml"))):
        if os.path.basename(path) == "blocks.toml":
            continue
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
        if len(corners) != 1:
            raise ValueError(f"{path}: {len(corners)} corners, one expected")
        corner = corners[0]
        label = (f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} °C, "
                 f"{corner.get('res', 'typ')} passives")
        found.append((os.path.splitext(os.path.basename(path))[0], os.path.relpath(path, ROOT), corner["name"],
                      label))
    return found


def items(jobs, kicks=KICKS, check=False):
    """Every item of the sweep, the widest first, or with check only the
    short loop check."""
    found = []
    for corner, rate, cycles in LOOP_POINTS:
        if check and (corner, rate) != ("tt", 2800):
            continue
        cycles = CHECK_CYCLES if check else cycles
        name = f"{'check-' if check else ''}loop-{corner}-{rate}"
        run = os.path.relpath(os.path.join(BUILD, name, "run"), ROOT)
        command = [python(), "benches/loop.py", "--corner", corner, "--rate", str(rate), "--run", "whole",
                   "--cycles", str(cycles), "--run-dir", run]
        found.append(Item(name, "loop", corner, f"{corner}, {rate / 1000:.1f} GHz", [command], 1,
                          rate=rate, cycles=cycles))
    if check:
        return found

    wide = []
    # the model bench runs two ngspice at once in its band sweep
    points = [(corner, SIGNOFF, corner, corner) for corner in JITTER_CORNERS]
    points += crossing_configs()
    for point, config, corner, label in points:
        name = f"jitter-{point}"
        out = os.path.relpath(os.path.join(BUILD, name, "out"), ROOT)
        command = ["signoff", "sim", JITTER_CONFIG, "jitter", "-D", f"config={config}", "-D", f"kicks={kicks}",
                   "--corner", corner, "--out", out]
        wide.append(Item(name, "jitter", corner, label, [command], min(2, jobs), config=config, kicks=kicks))
    return wide + found


def select(all_items, only):
    """Items named by kind or by item name in a comma list."""
    if not only:
        return all_items
    wanted = [w.strip() for w in only.split(",") if w.strip()]
    known = set(KINDS) | {i.name for i in all_items}
    unknown = [w for w in wanted if w not in known]
    if unknown:
        raise ValueError(f"no sweep item or kind {', '.join(unknown)}; kinds are {', '.join(KINDS)}")
    return [i for i in all_items if i.kind in wanted or i.name in wanted]


# reading what a run left

def printed(text, name):
    """The one value printed as 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)", text, re.M)
    if len(found) != 1:
        raise ValueError(f"{name} is printed {len(found)} times, once expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[0]} is not finite")
    return value


def read_errors(path):
    """Phase error in ps at every reference edge of a whole-loop run's
    phase_error.csv, edge 0 being the step."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0][:2] != ["t_ref_s", "error_s"]:
        raise ValueError(f"{path}: not a phase error table")
    errors = []
    for row in rows[1:]:
        try:
            value = float(row[1]) * 1e12
        except (IndexError, ValueError):
            raise ValueError(f"{path}: row not understood: {','.join(row)}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: error {row[1]} is not finite")
        errors.append(value)
    if not errors:
        raise ValueError(f"{path}: no reference edge")
    return errors


def settled_cycle(errors, limit):
    """First reference cycle from which every error stays under limit, or
    None when the last one is not under it."""
    if not errors:
        raise ValueError("no phase errors")
    if not all(math.isfinite(e) for e in errors):
        raise ValueError("a phase error is not finite")
    cycle = None
    for number in range(len(errors) - 1, -1, -1):
        if abs(errors[number]) >= limit:
            break
        cycle = number
    return cycle


def worst(entries, key, target=0.0):
    """The entry whose figure lies farthest from target."""
    if not entries:
        raise ValueError("nothing to pick a worst from")
    return max(entries, key=lambda entry: abs(key(entry) - target))


def ring_of(netlist):
    """Words naming the ring in a netlist, and a short hash of the netlist."""
    if not os.path.isfile(netlist):
        raise ValueError(f"{netlist}: no such file")
    with open(netlist, "rb") as handle:
        data = handle.read()
    first = data.split(b"\n", 1)[0].decode(errors="replace")
    kind = "extracted ring" if "extracted by Magic" in first else "ring schematic"
    return kind, hashlib.sha256(data).hexdigest()[:10]


def limit_rows(path=LIMITS):
    """Each kind's row from the locked limits, checked against its figure."""
    with open(path, "rb") as handle:
        specs = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    rows = {}
    for kind, (name, figure) in ROWS.items():
        row = specs.get(name)
        if row is None or row.get("figure") != figure:
            raise ValueError(f"{path}: no row {name} on {figure}")
        rows[kind] = {"row": name, "min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", "")}
    return rows


def within(value, row):
    return (row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])


def loop_figures(item, log):
    """Lock error, power and the settling of one whole-loop run."""
    errors = read_errors(os.path.join(item.folder, "run", "phase_error.csv"))
    row = limit_rows()["loop"]
    cycle = settled_cycle(errors, row["max"])
    figures = {"lock_error_ps": printed(log, "lock_error_ps"), "power_mw": printed(log, "power_mw"),
               "cycles": len(errors) - 1, "settled_cycle": cycle,
               "every_tenth_ps": [round(e, 1) for e in errors[::10]], "last_ps": round(errors[-1], 1)}
    problems = []
    if not within(figures["lock_error_ps"], row):
        problems.append(f"lock error {figures['lock_error_ps']:.2f} ps over the last 20 cycles, "
                        f"limit {row['max']:g} ps")
    if cycle is None:
        problems.append(f"the error is not under {row['max']:g} ps at the last cycle")
    return figures, problems


def jitter_figures(item, log):
    logs = glob.glob(os.path.join(item.folder, "out", "spec", "jitter", "*", "command.log"))
    if len(logs) != 1:
        raise ValueError(f"{len(logs)} logs of the jitter bench in {item.folder}/out, one expected")
    with open(logs[0]) as handle:
        text = handle.read()
    kicks = re.findall(r"^model: ring noise run at band (\d+), vctrl \S+ V, (\d+) kicks", text, re.M)
    if len(kicks) != 1:
        raise ValueError(f"{logs[0]}: no single ring noise run line")
    figures = {"jitter_ps": printed(text, "jitter_ps"), "kicks": int(kicks[0][1]), "band": int(kicks[0][0])}
    rows = limit_rows()
    problems = []
    if figures["kicks"] != item.extra["kicks"]:
        problems.append(f"{figures['kicks']} kicks run, {item.extra['kicks']} asked")
    if not within(figures["jitter_ps"], rows["jitter"]):
        problems.append(f"jitter {figures['jitter_ps']:.2f} ps, limit {rows['jitter']['max']:g} ps")
    figures["stretch_met"] = within(figures["jitter_ps"], rows["jitter_stretch"])
    return figures, problems


FIGURES = {"loop": loop_figures, "jitter": jitter_figures}


def ring_used(item, log):
    if item.kind == "loop":
        first = log.splitlines()[0] if log else ""
        if not first.startswith("ring_core:"):
            raise ValueError("the loop log does not name its ring on its first line")
        return ring_of(os.path.join(ROOT, "build", "extracted", "netlists", "ring_core.spice")) \
            if "extracted" in first else ("ring schematic", "")
    return ring_of(os.path.join(item.folder, "out", "netlists", "ring_core.spice"))


# running

def commit():
    """Short commit of the tree, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RuntimeError("git cannot name the commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def run_command(command, log):
    """Run one command into the log; its exit status and CPU seconds,
    children included."""
    process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def write_record(folder, record):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, record["item"] + ".json")
    with open(path + ".part", "w") as handle:
        json.dump(record, handle, indent=1, allow_nan=False)
    os.replace(path + ".part", path)


def run_item(item, folder, tree):
    """Run an item's commands and record it, failed or not."""
    record = {"item": item.name, "kind": item.kind, "corner": item.corner, "label": item.label,
              "commands": [" ".join(c) for c in item.commands], "commit": tree, "status": "running",
              "started": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds"),
              "extra": item.extra, "source": SOURCES[item.kind]}
    write_record(folder, record)
    shutil.rmtree(item.folder, ignore_errors=True)
    os.makedirs(item.folder)
    log_path = os.path.join(item.folder, "sweep.log")
    began = time.monotonic()
    cpu, exits = 0.0, []
    with open(log_path, "w") as log:
        for command in item.commands:
            log.write(f"$ {' '.join(command)}\n")
            log.flush()
            try:
                code, used = run_command(command, log)
            except OSError as error:
                code, used = 127, 0.0
                log.write(f"sweep: {command[0]}: {error}\n")
            exits.append(code)
            cpu += used
    with open(log_path) as handle:
        text = "".join(line for line in handle if not line.startswith("$ "))

    problems = [f"`{record['commands'][k]}` exited with {code}" for k, code in enumerate(exits) if code]
    figures = {}
    try:
        figures, missed = FIGURES[item.kind](item, text)
        problems += missed
    except (OSError, ValueError) as error:
        problems.append(f"no figures: {error}")
    try:
        record["ring"], record["netlist_hash"] = ring_used(item, text)
    except (OSError, ValueError) as error:
        record["ring"], record["netlist_hash"] = "not known", ""
        problems.append(f"ring not known: {error}")
    record.update(status="fail" if problems else "pass", reasons=problems, figures=figures, exits=exits,
                  cpu_minutes=round(cpu / 60, 2), wall_minutes=round((time.monotonic() - began) / 60, 2),
                  log=os.path.relpath(log_path, ROOT))
    record["ended"] = datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    write_record(folder, record)
    return record


def run_all(chosen, jobs, folder):
    """Start each item when its cores are free, in order, letting a later
    item that fits go first."""
    tree = commit()
    free = [jobs]
    lock = threading.Condition()
    results = []

    def worker(item, cores):
        try:
            record = run_item(item, folder, tree)
        except Exception as error:
            # keep the item as a failure rather than leave its record running
            record = {"item": item.name, "kind": item.kind, "corner": item.corner, "label": item.label,
                      "commands": [" ".join(c) for c in item.commands], "commit": tree, "status": "fail",
                      "reasons": [f"the sweep failed: {error!r}"], "extra": item.extra,
                      "cpu_minutes": 0.0, "wall_minutes": 0.0}
            write_record(folder, record)
        with lock:
            results.append(record)
            free[0] += cores
            reason = "" if record["status"] == "pass" else ": " + "; ".join(record["reasons"])
            print(f"sweep: {item.name} {record['status']}, {record['cpu_minutes']:.1f} CPU-minutes, "
                  f"{record['wall_minutes']:.1f} minutes{reason}", flush=True)
            lock.notify_all()

    pending = list(chosen)
    threads = []
    with lock:
        while pending:
            ready = next((i for i in pending if min(i.cores, jobs) <= free[0]), None)
            if ready is None:
                lock.wait()
                continue
            pending.remove(ready)
            cores = min(ready.cores, jobs)
            free[0] -= cores
            print(f"sweep: {ready.name} started on {cores} of {jobs} cores: "
                  f"{' && '.join(' '.join(c) for c in ready.commands)}", flush=True)
            thread = threading.Thread(target=worker, args=(ready, cores))
            thread.start()
            threads.append(thread)
    for thread in threads:
        thread.join()
    return results


# the document

def read_records(folder=RECORDS):
    """Every record in the folder, by item name; a garbled one fails."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.json"))):
        try:
            with open(path) as handle:
                record = json.load(handle)
        except ValueError as error:
            raise ValueError(f"{path}: not a record: {error}") from None
        if not isinstance(record, dict) or any(k not in record for k in ("item", "kind", "status", "commands")):
            raise ValueError(f"{path}: not a record")
        if record["kind"] not in KINDS:
            raise ValueError(f"{path}: unknown kind {record['kind']!r}")
        found[record["item"]] = record
    return found


def carried_records(path=DOC):
    """The records that the document already holds, so that parts run at
    other times and places are kept."""
    if not os.path.isfile(path):
        return {}
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"<!-- {RECORDS_MARK}\n(.*?)\n-->", text, re.S)
    if not match:
        raise ValueError(f"{path}: no block of {RECORDS_MARK}")
    found = {}
    for line in match.group(1).splitlines():
        try:
            record = json.loads(line)
        except ValueError:
            raise ValueError(f"{path}: record line not understood: {line[:60]}") from None
        if not isinstance(record, dict) or record.get("kind") not in KINDS or "item" not in record:
            raise ValueError(f"{path}: not a record: {line[:60]}")
        found[record["item"]] = record
    return found


def kept(record):
    """What the document carries of a record."""
    keys = ("item", "kind", "corner", "label", "commands", "commit", "status", "reasons", "figures", "extra",
            "source", "ring", "netlist_hash", "cpu_minutes", "wall_minutes", "exits")
    return {k: record[k] for k in keys if k in record}


def result_cell(record):
    if record["status"] == "running":
        return "no result (still running when this file was written, or the sweep stopped during it)"
    if record["status"] == "pass":
        return "met"
    return "**failed**: " + "; ".join(record.get("reasons", []))


def common_cells(record):
    ring = record.get("ring", "not known")
    if record.get("netlist_hash"):
        ring += f" ({record['netlist_hash']})"
    return [f"`{' && '.join(record['commands'])}`", record.get("commit", ""), ring, record.get("source", ""),
            f"{record.get('cpu_minutes', 0):.1f}", f"{record.get('wall_minutes', 0):.1f}"]


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c).replace("|", "\\|") for c in row) + " |" for row in rows]
    return lines


def loop_section(records, rows):
    limit = rows["loop"]["max"]
    lines = ["## Whole transistor loop", "",
             f"Each run starts from the preset band and control voltage with a 1 ns phase error. The lock "
             f"error is the largest error over the last 20 reference cycles, against the specification's "
             f"{limit:g} ps. The settling cycle is the first from which the error stays under {limit:g} ps "
             f"to the end of the run.", ""]
    done = [r for r in records if r["kind"] == "loop"]
    if done:
        body = []
        for r in done:
            f = r.get("figures", {})
            every = ", ".join(f"{e:g}" for e in f.get("every_tenth_ps", []))
            settled = "not settled" if f.get("settled_cycle") is None else str(f["settled_cycle"])
            lock = f"{f['lock_error_ps']:.2f}" if "lock_error_ps" in f else "none"
            body.append([r["label"], f.get("cycles", ""), lock, settled, every,
                         f"{f['power_mw']:.2f}" if "power_mw" in f else ""] + common_cells(r) + [result_cell(r)])
        head = ["Point", "Cycles run", "Lock error (ps)", "Settled from cycle", "Error every tenth cycle (ps)",
                "Power (mW)", "Command", "Commit", "Ring", "Source", "CPU-minutes", "Wall minutes", "Result"]
        lines += table(head, body)
        lines.append("")
    missing = [i for i in items(1) if i.kind == "loop" and i.name not in {r["item"] for r in done}]
    if missing:
        lines += [f"These points have not been run. `{MAKE} ONLY=loop` runs and records them all, each with the "
                  "command shown:", ""]
        lines += [f"- {i.label}, {i.extra['cycles']} cycles: `{' '.join(i.commands[0])}`" for i in missing]
        lines.append("")
    return lines


def jitter_section(records, rows):
    lines = ["## Jitter with more kicks", "",
             "The model bench runs as sign-off runs it, on sign-off's header and netlist for the corner or the "
             f"crossing, but its ring impulse sensitivity run takes more charge kicks than the {ringnoise.KICKS} "
             "that sign-off runs. The figure is an "
             "estimate from simulated sensitivities and device noise at 2.8 GHz from 10 kHz to 50 MHz, with "
             "the reference taken as a 100 MHz source with a -150 dBc/Hz floor. The specification's limit is "
             f"{rows['jitter']['max']:g} ps and its stretch goal {rows['jitter_stretch']['max']:g} ps.", ""]
    done = [r for r in records if r["kind"] == "jitter"]
    if done:
        body = []
        for r in done:
            f = r.get("figures", {})
            value = f"{f['jitter_ps']:.3f}" if "jitter_ps" in f else "none"
            stretch = "" if "stretch_met" not in f else ("met" if f["stretch_met"] else "missed")
            body.append([r["label"], f.get("kicks", ""), f.get("band", ""), value, stretch] + common_cells(r)
                        + [result_cell(r)])
        lines += table(["Point", "Kicks", "Band", "Jitter (ps rms)", "Stretch", "Command", "Commit", "Ring",
                        "Source", "CPU-minutes", "Wall minutes", "Result"], body)
        with_figure = [r for r in done if "jitter_ps" in r.get("figures", {})]
        if with_figure:
            top = worst(with_figure, lambda r: r["figures"]["jitter_ps"])
            lines += ["", f"The worst point is {top['label']} at {top['figures']['jitter_ps']:.3f} ps rms."]
        lines.append("")
    return lines


def document(records, rows):
    labels = {i.name: i.label for i in items(1)}
    ordered = [dict(r, label=labels.get(r["item"], r.get("label", r["item"])))
               for r in sorted(records.values(), key=lambda r: order_key(r["item"]))]
    failed = [r for r in ordered if r["status"] != "pass"]
    cpu = sum(r.get("cpu_minutes", 0) for r in ordered)
    lines = ["# Long sweeps", "",
             f"This file is generated by `{MAKE}` (benches/sweep.py) from the records in build/sweep/records/ "
             "and those that it already carries at its end. Do not edit it by hand: "
             "`.venv/bin/python benches/sweep.py --doc` writes it again without running anything.", "",
             "The sweeps run what CI cannot fit in its time: the whole transistor loop at every corner and "
             "rate, and the jitter estimate with a finer impulse sensitivity at the corners and at the "
             "crossings of the corner ranges. The mismatch runs are `make mismatch-tables` (doc/mismatch.md). "
             "Every item simulates the extracted ring core, named in each table with a hash of its netlist, and the other "
             "blocks as schematics with estimated wire loads. Each item runs in its own folder under "
             "build/sweep/ with one ngspice thread a core and fixed seeds, and its CPU time counts its own "
             "processes and their children.", "",
             f"You run every item with `{MAKE} JOBS=3`, one kind with `{MAKE} JOBS=3 ONLY=loop` (loop or "
             f"jitter), or single items with `{MAKE} ONLY=loop-ss-2800`. A new record replaces only the "
             "item of the same name, so parts run at different times merge here. An item that fails or stops "
             "is kept as a failure with its reason.", ""]
    lines += loop_section(ordered, rows) + jitter_section(ordered, rows)
    lines += ["## Failures", ""]
    if failed:
        lines += [f"- {r['item']}: {result_cell(r)}" for r in failed]
    else:
        lines.append("None of the recorded items failed.")
    lines += ["", f"The recorded items took {cpu:.1f} CPU-minutes in all.", "",
              f"<!-- {RECORDS_MARK}"]
    lines += [json.dumps(kept(r), sort_keys=True, allow_nan=False) for r in ordered]
    lines += ["-->", ""]
    return "\n".join(lines)


def order_key(name):
    known = [i.name for i in items(1)]
    return (known.index(name), name) if name in known else (len(known), name)


def write_document(path=DOC, folder=RECORDS):
    records = carried_records(path)
    records.update({name: kept(r) for name, r in read_records(folder).items()})
    with open(path, "w") as handle:
        handle.write(document(records, limit_rows()))
    print(f"sweep: {os.path.relpath(path, ROOT)} written from {len(records)} records", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="cores, one ngspice thread each")
    parser.add_argument("--only", help="kinds (loop, jitter) or items, with commas between them")
    parser.add_argument("--kicks", type=int, default=KICKS, help="charge kicks of each jitter run")
    parser.add_argument("--check", action="store_true",
                        help=f"a {CHECK_CYCLES}-cycle whole loop at tt, recorded in build/sweep/checks only")
    parser.add_argument("--list", action="store_true", help="print the items and their commands")
    parser.add_argument("--doc", action="store_true", help="write the document from the records, run nothing")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        if args.doc:
            write_document()
            return
        chosen = select(items(args.jobs, args.kicks, args.check), args.only)
        limit_rows()
        ringnoise.schedule(1.0, count=args.kicks)
    except (OSError, ValueError) as error:
        raise SystemExit(f"sweep: {error}")
    if args.list:
        for item in chosen:
            print(f"{item.name}: {' && '.join(' '.join(c) for c in item.commands)}")
        return

    folder = CHECKS if args.check else RECORDS
    print(f"sweep: {len(chosen)} items on {args.jobs} cores, records in {os.path.relpath(folder, ROOT)}",
          flush=True)
    began = time.monotonic()
    results = run_all(chosen, args.jobs, folder)
    failed = [r["item"] for r in results if r["status"] != "pass"]
    cpu = sum(r.get("cpu_minutes", 0) for r in results)
    print(f"sweep: {len(results) - len(failed)} of {len(results)} items met, {cpu:.1f} CPU-minutes, "
          f"{(time.monotonic() - began) / 60:.1f} minutes", flush=True)
    if failed:
        print(f"sweep: failed: {', '.join(failed)}", flush=True)
    if not args.check:
        try:
            write_document()
        except (OSError, ValueError) as error:
            raise SystemExit(f"sweep: the document was not written: {error}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
