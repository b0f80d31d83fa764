#!/usr/bin/env python3
"""Schematic against extracted ring"""
import argparse
import csv
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import table_runs  # noqa: E402

RUNS = os.path.join(ROOT, "build", "comparison")
DOC = os.path.join(ROOT, "doc", "comparison.md")
SCRIPT = "benches/comparison_table.py"
NETLISTS = ("schematic", "extracted")
# each run's configuration
CONFIGS = {"tekquad": "signoff/tekquad.toml", "ring_core": "signoff/ring_core.toml"}
RING_CORE_LIMITS = os.path.join(ROOT, "signoff", "ring_core.limits.toml")
BENCHES = "vtoi vco iq buffer pump model loop"


def read_values(path):
    """Rows of a values.csv: {(row, where): value}; a garbled line fails."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: not a values table")
    found = {}
    for line in lines[1:]:
        if len(line) != 5:
            raise ValueError(f"{path}: line not understood: {','.join(line)}")
        row, where, value, _, _ = line
        if (row, where) in found:
            raise ValueError(f"{path}: {row} at {where} twice")
        found[(row, where)] = table_runs.number(value, f"{path} {row} {where}")
    return found


def worst(entries, row):
    """The (where, value) that sits nearest its limit or past it: the least
    for a min row, the greatest for a max row, the farthest from the middle
    for a range."""
    if not entries:
        raise ValueError("nothing to pick a worst from")
    if row["min"] is not None and row["max"] is not None:
        middle = (row["min"] + row["max"]) / 2
        return max(entries, key=lambda entry: abs(entry[1] - middle))
    if row["min"] is not None:
        return min(entries, key=lambda entry: entry[1])
    return max(entries, key=lambda entry: entry[1])


def expected_rows(benches, limits):
    """Every row, by name, whose bench is among those run."""
    rows = []
    for figure, figure_rows in limits.items():
        bench = figure.split(".", 1)[0]
        if bench in benches:
            rows += [(row["name"], figure, row) for row in figure_rows if row["min"] is not None
                     or row["max"] is not None]
    return sorted(rows, key=lambda item: (benches.index(item[1].split(".", 1)[0]), item[0]))


def build(runs=RUNS, benches_text=BENCHES, limits_paths=table_runs.LIMITS):
    benches = benches_text.replace(",", " ").split()
    limits = table_runs.limit_rows(limits_paths)
    ring_limits = table_runs.limit_rows([RING_CORE_LIMITS])
    records, values = {}, {}
    for netlist in NETLISTS:
        for config in CONFIGS:
            folder = os.path.join(runs, netlist, config)
            records[(netlist, config)] = table_runs.read_record(folder)
            values[(netlist, config)] = read_values(os.path.join(folder, "sim", "spec", "values.csv"))
            used = table_runs.ring_netlist(os.path.join(folder, "sim"))
            if used != netlist:
                raise ValueError(f"{folder}: the run simulated the {used} ring, the {netlist} ring expected")
    commit = table_runs.one_commit(records.values())

    wanted = [("ring_core", name, figure, row) for name, figure, row in expected_rows(["ringosc"], ring_limits)]
    wanted += [("tekquad", name, figure, row) for name, figure, row in expected_rows(benches, limits)]
    problems = [f"{netlist} {config}: the run exited {record['exit']}"
                for (netlist, config), record in records.items() if record["exit"]]
    body = []
    for config, name, figure, row in wanted:
        cells = []
        for netlist in NETLISTS:
            entries = [(where, value) for (row, where), value in values[(netlist, config)].items() if row == name]
            if not entries:
                problems.append(f"{netlist}: row {name} ({figure}) is missing")
                cells.append("**missing**")
                continue
            where, value = worst(entries, row)
            verdict = table_runs.judge(value, row)
            shown = verdict if verdict in ("met", "goal met") else f"**{verdict}**"
            cells.append(f"{table_runs.value_text(value)} ({where}), {shown}")
        body.append([f"{figure} ({name}{', stretch' if row['stretch'] else ''})", table_runs.limit_text(row)] + cells)

    lines = ["# Schematic against extracted ring", ""]
    lines += table_runs.header(SCRIPT, commit, "the `make comparison` runs in build/comparison/")
    lines += ["Each ring-dependent row runs twice through `signoff sim`, as sign-off runs it: once on the bare "
              "schematic of the drawn ring core (`--schematic`) and once on sign-off's extraction of its layout "
              "(capacitance only). The other blocks are schematics with estimated wire loads in both runs. "
              "The bare schematic of the drawn ring carries no wire load at all, because a drawn block loses "
              "its estimated wire loads, so its column answers a lighter circuit than the one that is built. "
              "Each cell gives the worst figure over the row's corners and samples, where it fell, and "
              "whether the row is met.", ""]
    lines += table_runs.table(["Figure (row)", "Limit", "Bare schematic", "Extracted ring"], body)
    lines += ["", "The runs:", ""]
    lines += table_runs.table(["Ring", "Command", "Exit", "CPU-minutes", "Wall minutes"],
                              [[netlist, f"`{record['command']}`", record["exit"],
                                f"{record['cpu_seconds'] / 60:.1f}", f"{record.get('wall_seconds', 0) / 60:.1f}"]
                               for (netlist, _), record in records.items()])
    cpu = sum(record["cpu_seconds"] for record in records.values()) / 60
    lines += ["", f"The runs took {cpu:.1f} CPU-minutes in all. They ran ringosc and {', '.join(benches)}."]
    left = [bench for bench in BENCHES.split() if bench not in benches]
    if left:
        lines.append(f"They did not run {', '.join(left)}, so this is not the whole table of `make comparison`.")
    lines += ["", "## Missed and missing", ""]
    lines += [f"- {problem}" for problem in problems] or ["Every row is there and met on both."]
    lines.append("")
    return "\n".join(lines), problems


def main():
    parser = argparse.ArgumentParser(description="Write the schematic against extracted ring table from the runs "
                                                 "of make comparison.")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--benches", default=BENCHES, help="the benches of signoff/tekquad.toml that were run")
    parser.add_argument("--out", default=DOC)
    args = parser.parse_args()
    try:
        text, problems = build(args.runs, args.benches)
    except (OSError, ValueError) as error:
        print(f"comparison_table: {error}", flush=True)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"comparison_table: wrote {os.path.relpath(os.path.abspath(args.out), ROOT)}", flush=True)
    for problem in problems:
        print(f"comparison_table: {problem}", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
