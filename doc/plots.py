#!/usr/bin/env python3
"""Datasheet plots"""
import argparse
import csv
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "doc", "plots")


def tuning(path, corner):
    rows = {}
    with open(path) as f:
        for row in csv.DictReader(f):
            rows.setdefault(int(row["band"]), []).append((float(row["vctrl_v"]), float(row["frequency_ghz"])))
    if not rows:
        raise SystemExit(f"plots: no rows in {path}")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(rows.items()):
        points.sort()
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=str(band))
    axes.axhline(2.8, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Tuning curves, schematic, vco bench at {corner}")
    axes.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    name = os.path.join(OUT, f"tuning_{corner}.png")
    figure.savefig(name)
    print(f"plots: wrote {name}")


def lock(path, corner):
    times, errors, vctrl = [], [], []
    with open(path) as f:
        for row in csv.DictReader(f):
            times.append(float(row["t_ref_s"]) * 1e6)
            errors.append(float(row["error_s"]) * 1e12)
            vctrl.append(float(row["vctrl_v"]))
    if not times:
        raise SystemExit(f"plots: no rows in {path}")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(times, errors, marker=".", markersize=3)
    top.axhspan(-50, 50, color="green", alpha=0.1)
    top.set_ylabel("fdiv - ref (ps)")
    top.set_title(f"Lock from a 1 ns phase error, schematic, loop bench, {corner}, 2.8 GHz", fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(times, vctrl)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    name = os.path.join(OUT, f"lock_{corner}.png")
    figure.savefig(name)
    print(f"plots: wrote {name}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vco", default=None, help="vco.csv of the vco bench")
    parser.add_argument("--loop", default=None, help="phase_error.csv of the loop bench")
    args = parser.parse_args()
    os.makedirs(OUT, exist_ok=True)
    tuning(args.vco or os.path.join(ROOT, "build", "vco", args.corner, "vco.csv"), args.corner)
    lock(args.loop or os.path.join(ROOT, "build", "loop", f"{args.corner}_2800", "phase_error.csv"), args.corner)


if __name__ == "__main__":
    main()
