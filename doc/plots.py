#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import json
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "plots")
CORNERS = ("tt", "ss", "ff")


def rows(path, *columns):
    """Columns of a CSV file as lists of floats; a missing file or column fails."""
    if not os.path.isfile(path):
        raise SystemExit(f"plots: {path} is missing")
    found = {name: [] for name in columns}
    with open(path) as f:
        for row in csv.DictReader(f):
            for name in columns:
                if name not in row:
                    raise SystemExit(f"plots: {path} has no column {name}")
                found[name].append(float(row[name]))
    if not found[columns[0]]:
        raise SystemExit(f"plots: no rows in {path}")
    return found


def save(figure, name, source):
    figure.text(0.01, 0.005, source, fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path = os.path.join(OUT, name)
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: wrote {path}")


def tuning(run, corner, source):
    path = os.path.join(run, "vco", corner, "vco.csv")
    bands = {}
    with open(path) as f:
        for row in csv.DictReader(f):
            bands.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(bands.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=str(band))
    for rate in (2.0, 2.4, 2.8):
        axes.axhline(rate, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves at {corner}, oscillator bench")
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    axes.grid(alpha=0.3)
    save(figure, f"tuning_{corner}.png", source)


def lock(run, source):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in CORNERS:
        data = rows(os.path.join(run, "loop", corner, "phase_error.csv"), "t_ref_s", "error_s", "vctrl_v")
        start = data["t_ref_s"][0]
        times = [(t - start) * 1e6 for t in data["t_ref_s"]]
        top.plot(times, [e * 1e12 for e in data["error_s"]], marker=".", markersize=2, label=corner)
        bottom.plot(times, data["vctrl_v"], label=corner)
    top.axhspan(-50, 50, color="green", alpha=0.1)
    top.set_ylabel("fdiv - ref (ps)")
    top.set_title("Settling run from a 1 ns phase error, 2.8 GHz", fontsize=10)
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.set_xlabel("time from the first reference edge (us)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(alpha=0.3)
    save(figure, "lock.png", source)


def step(run, source):
    figure, axes = plt.subplots(2, 3, figsize=(9, 5), dpi=100)
    for column, corner in enumerate(CORNERS):
        for line, (name, title) in enumerate((("settling_model.csv", "settling run"),
                                              ("ten_model.csv", "ten transistor cycles"))):
            data = rows(os.path.join(run, "loop", corner, name), "t_ref_s", "run_error_s", "model_error_s")
            edges = range(len(data["t_ref_s"]))
            ax = axes[line][column]
            ax.plot(edges, [e * 1e12 for e in data["run_error_s"]], marker=".", markersize=3, label="run")
            ax.plot(edges, [e * 1e12 for e in data["model_error_s"]], linestyle="--", label="model")
            ax.set_title(f"{title}, {corner}", fontsize=9)
            ax.set_xlabel("reference edge", fontsize=8)
            ax.set_ylabel("fdiv - ref (ps)", fontsize=8)
            ax.tick_params(labelsize=7)
            ax.grid(alpha=0.3)
            ax.legend(fontsize=7)
    save(figure, "step.png", source)


def phase_noise(path, source):
    """Closed-loop phase noise by source from the model bench's record."""
    if not os.path.isfile(path):
        raise SystemExit(f"plots: {path} is missing")
    with open(path) as f:
        record = json.load(f)
    for key in ("run", "corner", "source", "f0_hz", "kind", "assumption", "frequency_hz", "l_dbc_hz",
                "total_l_dbc_hz", "jitter_ps", "alone_ps"):
        if key not in record:
            raise SystemExit(f"plots: {path} has no {key}")
    frequency = [f / 1e6 for f in record["frequency_hz"]]
    figure, axes = plt.subplots(figsize=(7, 5.5), dpi=100)
    colours = plt.get_cmap("tab20").colors
    ranked = sorted(record["l_dbc_hz"].items(), key=lambda item: -record["alone_ps"][item[0]])
    for number, (name, level) in enumerate(ranked):
        if len(level) != len(frequency):
            raise SystemExit(f"plots: {path}: {name} has {len(level)} points, not {len(frequency)}")
        axes.semilogx(frequency, level, linewidth=1, color=colours[number % len(colours)],
                      linestyle="-" if number < len(colours) else "--",
                      label=f"{name}, {record['alone_ps'][name]:.2f} ps")
    axes.semilogx(frequency, record["total_l_dbc_hz"], color="black", linewidth=2,
                  label=f"sum, {record['jitter_ps']:.2f} ps rms")
    top = max(record["total_l_dbc_hz"])
    axes.set_ylim(top - 80, top + 5)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    run = os.path.relpath(record["run"], ROOT) if os.path.isabs(record["run"]) else record["run"]
    axes.set_title(f"Phase noise by source at {record['f0_hz'] / 1e9:.1f} GHz, {record['corner']}, closed loop, "
                   f"model fitted at that corner\n{record['kind']}\n{record['assumption']}",
                   fontsize=8)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    save(figure, "phase_noise.png", source)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=os.path.join(ROOT, "build", "signoff", "tekquad", "spec"),
                        help="sign-off's spec folder, with a folder a bench and a corner")
    parser.add_argument("--source", required=True, help="the run that made the data, printed on every plot")
    parser.add_argument("--phase-noise", help="the model bench's phase_noise.json, by default that of tt in --run")
    args = parser.parse_args()
    os.makedirs(OUT, exist_ok=True)
    tuning(args.run, "tt", args.source)
    lock(args.run, args.source)
    step(args.run, args.source)
    phase_noise(args.phase_noise or os.path.join(args.run, "model", "tt", "phase_noise.json"), args.source)


if __name__ == "__main__":
    main()
