#!/usr/bin/env python3
"""Mismatch table"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import mismatch_summary  # noqa: E402
import table_runs  # noqa: E402

RUNS = os.path.join(ROOT, "build", "mismatch-tables")
DOC = os.path.join(ROOT, "doc", "mismatch.md")
SCRIPT = "benches/mismatch_table.py"
POINTS = "tt:200 ss:30 ff:30"
# the row that holds each bench's worst sample
ROWS = {"iq": ("iq_error", "iq.phase_error_deg"), "buffer": ("duty_cycle_mismatch", "buffer.duty_pct")}


def parse_points(text):
    """[(corner, samples)] from 'tt:200,ss:30' or 'tt:200 ss:30'."""
    points = []
    for part in text.replace(",", " ").split() or [""]:
        corner, _, count = part.strip().partition(":")
        if not corner or not count.isdigit() or int(count) < 2:
            raise ValueError(f"point {part!r} is not CORNER:SAMPLES with at least two samples")
        points.append((corner, int(count)))
    if len({corner for corner, _ in points}) != len(points):
        raise ValueError(f"a corner is named twice in {text}")
    return points


def row_of(bench, limits):
    name, figure = ROWS[bench]
    for row in limits.get(figure, []):
        if row["name"] == name:
            return row
    raise ValueError(f"no row {name} on {figure} in the limits")


def bench_figures(folder, bench, samples):
    """Worst sample and value, mean and sigma of each edge or output, and the
    lowest and highest duty cycle, from every sample of one bench."""
    values = mismatch_summary.samples(folder, bench, samples)
    (sample, worst), mean, sigma = mismatch_summary.spread(values, bench)
    figures = {"worst_sample": sample, "worst": worst, "mean": mean, "sigma": sigma}
    if bench == "buffer":
        every = [value for pair in values.values() for value in pair]
        figures.update(low=min(every), high=max(every))
    return figures


def verdict(bench, figures, row):
    judged = [abs(figures["worst"])] if bench == "iq" else [figures["low"], figures["high"]]
    missed = [value for value in judged if table_runs.judge(value, row) != "met"]
    return "met" if not missed else "**missed**"


def build(runs=RUNS, points_text=POINTS, limits_paths=table_runs.LIMITS):
    """The document's text and its problems."""
    points = parse_points(points_text)
    limits = table_runs.limit_rows(limits_paths)
    records, rows, problems = {}, [], []
    for corner, samples in points:
        folder = os.path.join(runs, corner)
        record = table_runs.read_record(folder)
        records[corner] = record
        if record["exit"]:
            problems.append(f"{corner}: the run exited {record['exit']}")
        used = table_runs.ring_netlist(os.path.join(folder, "sim"))
        if used != "extracted":
            raise ValueError(f"{folder}: the run simulated the {used} ring, the extracted ring expected")
        words = record["command"].split()
        if "--samples" not in words or words[words.index("--samples") + 1:][:1] != [str(samples)]:
            raise ValueError(f"{folder}: the run was not of {samples} samples: {record['command']}")
        for bench in ("iq", "buffer"):
            row = row_of(bench, limits)
            try:
                f = bench_figures(os.path.join(folder, "sim", "spec"), bench, samples)
            except (OSError, ValueError) as error:
                problems.append(f"{corner}: {bench} is missing: {error}")
                rows.append([bench, corner, samples] + ["**missing**"] * 5)
                continue
            if bench == "iq":
                worst = f"{abs(f['worst']):.3f}° (sample {f['worst_sample']})"
                mean = f"{f['mean'][0]:+.3f}°, {f['mean'][1]:+.3f}°"
                sigma = f"{f['sigma'][0]:.3f}°, {f['sigma'][1]:.3f}°"
            else:
                worst = f"{f['worst']:.3f} % (sample {f['worst_sample']}), range {f['low']:.3f} to {f['high']:.3f} %"
                mean = f"{f['mean'][0]:.3f} %, {f['mean'][1]:.3f} %"
                sigma = f"{f['sigma'][0]:.3f} %, {f['sigma'][1]:.3f} %"
            judged = verdict(bench, f, row)
            if judged != "met":
                problems.append(f"{corner}: {bench} misses row {row['name']} ({table_runs.limit_text(row)})")
            rows.append([bench, corner, samples, worst, mean, sigma, table_runs.limit_text(row), judged])
    commit = table_runs.one_commit(records.values())

    lines = ["# I/Q and duty cycle under mismatch", ""]
    lines += table_runs.header(SCRIPT, commit, "the `make mismatch-tables` runs in build/mismatch-tables/")
    lines += ["The iq and buffer benches run as sign-off runs them, on the extracted ring core and the other "
              "blocks' schematics with estimated wire loads, over fixed-seed samples of the kit's mismatch "
              "models. The I/Q error is the deviation of the Q-to-I delay from 90° at the rising and the "
              "falling edges, and the duty cycle is that of the I and Q outputs. The worst sample is the one "
              "farthest from 0° or 50 %. Means and sigmas are given for the rising and falling edges, or for "
              "I and Q, and the sigma is the sample sigma.", ""]
    lines += table_runs.table(["Bench", "Corner", "Samples", "Worst", "Mean", "Sigma", "Limit", "Result"],
                              [row[:6] + ["", ""] if row[3] == "**missing**" else row for row in rows])
    lines += ["", "Each corner is one `signoff sim` run of both benches:", ""]
    lines += table_runs.table(["Corner", "Command", "Exit", "CPU-minutes", "CPU-seconds a sample", "Wall minutes"],
                              [[corner, f"`{records[corner]['command']}`", records[corner]["exit"],
                                f"{records[corner]['cpu_seconds'] / 60:.1f}",
                                f"{records[corner]['cpu_seconds'] / samples:.1f}",
                                f"{records[corner].get('wall_seconds', 0) / 60:.1f}"] for corner, samples in points])
    if points != parse_points(POINTS):
        lines += ["", f"These runs are not those of a whole `make mismatch-tables`, which takes "
                      f"{', '.join(f'{count} samples at {corner}' for corner, count in parse_points(POINTS))}."]
    lines += ["", "## Missed and missing", ""]
    lines += [f"- {problem}" for problem in problems] or ["Every sample is there and every row is met."]
    lines.append("")
    return "\n".join(lines), problems


def main():
    parser = argparse.ArgumentParser(description="Write the mismatch table from the runs of make mismatch-tables.")
    parser.add_argument("--runs", default=RUNS)
    parser.add_argument("--points", default=POINTS, help="corners and samples, as tt:200 ss:30 ff:30")
    parser.add_argument("--out", default=DOC)
    args = parser.parse_args()
    try:
        text, problems = build(args.runs, args.points)
    except (OSError, ValueError) as error:
        print(f"mismatch_table: {error}", flush=True)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"mismatch_table: wrote {os.path.relpath(os.path.abspath(args.out), ROOT)}", flush=True)
    for problem in problems:
        print(f"mismatch_table: {problem}", flush=True)
    return 1 if any("missing" in p or "exited" in p for p in problems) else 0


if __name__ == "__main__":
    sys.exit(main())
