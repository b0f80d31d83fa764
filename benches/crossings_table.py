#!/usr/bin/env python3
"""Crossings table"""
import argparse
import glob
import os
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import table_runs  # noqa: E402

RUNS = os.path.join(ROOT, "build", "crossings")
CONFIGS = os.path.join(ROOT, "benches", "crossings")
DOC = os.path.join(ROOT, "doc", "crossings.md")
SCRIPT = "benches/crossings_table.py"
# the crossings in the table's order, and the benches that make crossings runs at each
ORDER = ("ss_cold", "ff_hot", "tt_wcs", "tt_bcs")
BENCHES = "ringcell vtoi vco ringosc iq buffer pump filter model lockdet"
PENDING = os.path.join(ROOT, "signoff", "pending")
# figures printed at the crossings but not held to their row there, with the reason
NOT_JUDGED = {
    "lockdet.model_error_ps": "the logic's model holds the window of the crossing's process corner at its own "
                              "temperature and supplies, so the difference is no check of the circuit",
}
LIMITS = table_runs.LIMITS + (os.path.join(ROOT, "signoff", "ring_core.limits.toml"),)


def crossings(folder=CONFIGS):
    """Each crossing's name, corner name and a label of its conditions."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.toml"))):
        name = os.path.splitext(os.path.basename(path))[0]
        if name == "blocks":
            continue
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
        if len(corners) != 1:
            raise ValueError(f"{path}: {len(corners)} corners, one expected")
        corner = corners[0]
        logic = corner.get("params", {}).get("vdd_logic")
        label = (f"{corner['process']}, {corner['temp']:g} °C, {corner['vdd']:g} V and {logic:g} V, "
                 f"{corner.get('res', 'typical')} passives")
        found[name] = {"corner": corner["name"], "label": label}
    if sorted(found) != sorted(ORDER):
        raise ValueError(f"crossings {', '.join(sorted(found))} in {folder}, {', '.join(sorted(ORDER))} expected")
    return {name: found[name] for name in ORDER}


def pending_rows(path=PENDING):
    """Names of the rows that stand on the pending list."""
    names = set()
    if os.path.isfile(path):
        with open(path) as handle:
            for line in handle:
                key = line.split(maxsplit=1)[0] if line.strip() else ""
                if key.startswith("tekquad:spec:"):
                    names.add(key.split(":", 2)[2])
    return names


def read_crossing(folder, corner):
    """The record and the figures of each bench of one crossing's run."""
    record = table_runs.read_record(folder)
    used = table_runs.ring_netlist(os.path.join(folder, "sim"))
    if used != "extracted":
        raise ValueError(f"{folder}: the run simulated the {used} ring, the extracted ring expected")
    with open(os.path.join(folder, table_runs.LOG)) as handle:
        summed = table_runs.summaries(handle.read())
    figures = {}
    for (bench, where), values in summed.items():
        if where != corner:
            raise ValueError(f"{folder}: {bench} ran at {where}, the crossing's corner is {corner}")
        figures[bench] = values
    return record, figures


def rows_for(bench, figures_seen, limits):
    """(figure, row or None) in order: every limit row of the bench, a row on
    mismatch only where the figure has no other, then every other figure
    printed at some crossing, reported."""
    chosen = []
    names = sorted({f.split(".", 1)[1] for f in limits if f.startswith(bench + ".")})
    for name in names:
        rows = limits[f"{bench}.{name}"]
        plain = [row for row in rows if not row["samples"]]
        for row in plain or rows:
            chosen.append((name, row))
    chosen = [(name, None if f"{bench}.{name}" in NOT_JUDGED else row) for name, row in chosen]
    limited = {name for name, _ in chosen}
    chosen += [(name, None) for name in sorted(figures_seen - limited)]
    return chosen


def cell(value, row):
    if value is None:
        return "**missing**"
    if row is None:
        return table_runs.value_text(value)
    verdict = table_runs.judge(value, row)
    shown = verdict if verdict in ("met", "goal met") else f"**{verdict}**"
    return f"{table_runs.value_text(value)}, {shown}"


def build(runs=RUNS, benches_text=BENCHES, configs=CONFIGS, limits_paths=LIMITS,
          pending_path=PENDING):
    """The document's text and its problems: every missing figure, missed
    row and failed run."""
    benches = benches_text.replace(",", " ").split()
    points = crossings(configs)
    limits = table_runs.limit_rows(limits_paths)
    pending = pending_rows(pending_path)
    records, figures = {}, {}
    for name, point in points.items():
        records[name], figures[name] = read_crossing(os.path.join(runs, name), point["corner"])
    commit = table_runs.one_commit(records.values())

    problems = [f"{name}: the run exited {records[name]['exit']}" for name in points if records[name]["exit"]]
    body = []
    for bench in benches:
        seen = set()
        for name in points:
            seen |= set(figures[name].get(bench, {}))
        for figure, row in rows_for(bench, seen, limits):
            cells = []
            for name in points:
                value = figures[name].get(bench, {}).get(figure)
                cells.append(cell(value, row))
                if value is None:
                    on_list = row is not None and row["name"] in pending
                    problems.append(f"{name}: {bench}.{figure} is missing"
                                    + (f" (row {row['name']} is on signoff/pending)" if on_list else ""))
                elif row is not None and table_runs.judge(value, row) == "missed":
                    problems.append(f"{name}: {bench}.{figure} = {value:g} misses row {row['name']} "
                                    f"({table_runs.limit_text(row)})")
            if row is None:
                label, limit = f"{bench}.{figure}", "not held here" if f"{bench}.{figure}" in NOT_JUDGED else "reported"
            else:
                label = f"{bench}.{figure} ({row['name']}{', stretch' if row['stretch'] else ''})"
                limit = table_runs.limit_text(row)
            body.append([label, limit] + cells)

    cpu = sum(record["cpu_seconds"] for record in records.values()) / 60
    lines = ["# Crossings of the corner ranges", ""]
    lines += table_runs.header(SCRIPT, commit, "the `make crossings` runs in build/crossings/")
    lines += ["Each block's shortest bench runs once, outside CI, at each crossing that the specification's "
              "ranges allow, through `signoff sim` on the configurations in benches/crossings/. They share "
              "sign-off's benches and cells: the extracted ring core and the other blocks' schematics with "
              "estimated wire loads. No mismatch is applied. Every figure is held to the row of the same "
              "figure at every crossing, even where the row states one corner (the reference spur at ss). "
              "The ringcell deck runs at the crossing's own temperature in place of the row's -40 and 110 °C. "
              "Model figures come from the loop model fitted to the blocks at that crossing.", ""]
    lines += table_runs.table(["Crossing", "Conditions", "Command", "Exit", "CPU-minutes", "Wall minutes"],
                              [[name, points[name]["label"], f"`{records[name]['command']}`",
                                records[name]["exit"], f"{records[name]['cpu_seconds'] / 60:.1f}",
                                f"{records[name].get('wall_seconds', 0) / 60:.1f}"] for name in points])
    lines += ["", f"The four runs took {cpu:.1f} CPU-minutes in all. They ran {', '.join(benches)}."]
    left = [bench for bench in BENCHES.split() if bench not in benches]
    if left:
        lines.append(f"They did not run {', '.join(left)}, so this is not the whole table of `make crossings`.")
    lines.append("")
    lines += table_runs.table(["Figure (row)", "Limit"] + [points[name]["label"] for name in points], body)
    shown = [f"{figure} is not held to its row here, because {reason}." for figure, reason in NOT_JUDGED.items()
             if figure.split(".", 1)[0] in benches]
    if shown:
        lines += [""] + shown
    lines += ["", "## Missed and missing", ""]
    lines += [f"- {problem}" for problem in problems] or ["Every figure is there and every row is met."]
    lines.append("")
    return "\n".join(lines), problems


def main():
    parser = argparse.ArgumentParser(description="Write the crossings table from the runs of make crossings.")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--benches", default=BENCHES, help="the benches that the runs hold")
    parser.add_argument("--out", default=DOC)
    args = parser.parse_args()
    try:
        text, problems = build(args.runs, args.benches)
    except (OSError, ValueError) as error:
        print(f"crossings_table: {error}", flush=True)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"crossings_table: wrote {os.path.relpath(os.path.abspath(args.out), ROOT)}", flush=True)
    for problem in problems:
        print(f"crossings_table: {problem}", flush=True)
    missing = [p for p in problems if "missing" in p or "exited" in p]
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
