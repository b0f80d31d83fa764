#!/usr/bin/env python3
"""Loop model plots"""
import argparse
import os
import resource
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import loop, params, trim  # noqa: E402

STEP_S = 1e-9
CYCLES = 150


def loop_at(p, n, constant):
    band = trim.band_search(p, n)
    code = trim.trimmed_code(p, n, band, constant)
    case = trim.nominal_case(p, n, band, code)
    return band, code, case


def bode(p, constant, label, path):
    """Open-loop gain and closed-loop response of the sampled loop at each N."""
    freq = np.geomspace(1e5, 0.99 * p["ref_hz"] / 2, 400)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 8), sharex=True)
    for n in trim.DIVIDES:
        band, code, case = loop_at(p, n, constant)
        sampled = loop.sampled_gain(p, n, case["kvco"], case["current"], freq)
        continuous = loop.continuous_gain(p, n, case["kvco"], case["current"], freq)
        closed = sampled / (1 + sampled)
        r = loop.response(p, n, case["kvco"], case["current"])
        name = f"N = {n}, band {band}, code {code}"
        top.semilogx(freq / 1e6, 20 * np.log10(np.abs(sampled)), label=name)
        top.semilogx(freq / 1e6, 20 * np.log10(np.abs(continuous)), ":", color="grey")
        middle.semilogx(freq / 1e6, np.degrees(np.unwrap(np.angle(sampled))),
                        label=f"N = {n}: margin {r['phase_margin_deg']:.1f} deg")
        bottom.semilogx(freq / 1e6, 20 * np.log10(np.abs(closed)),
                        label=f"N = {n}: -3 dB {r['bandwidth_3db_hz'] / 1e6:.2f} MHz")
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("open loop (dB)")
    top.legend(fontsize=7)
    middle.axhline(-180, color="black", linewidth=0.5)
    middle.set_ylabel("open-loop phase (deg)")
    middle.legend(fontsize=7)
    bottom.axhline(-3, color="black", linewidth=0.5)
    bottom.set_ylim(-20, 6)
    bottom.set_ylabel("closed loop (dB)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.legend(fontsize=7)
    top.set_title(f"Sampled loop model, {label}\n(dotted: continuous-time loop)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def step(p, constant, label, path):
    """Phase error after a 1 ns step at the lock point."""
    figure, axis = plt.subplots(figsize=(7, 4))
    for n in trim.DIVIDES:
        band, code, case = loop_at(p, n, constant)
        sampled = loop.SampledLoop(p, n, band, code, case["vctrl"], STEP_S)
        errors = [sampled.phase_error_s] + [sampled.cycle() for _ in range(CYCLES)]
        axis.plot(np.arange(len(errors)) / p["ref_hz"] * 1e6, np.array(errors) * 1e12, label=f"N = {n}")
    for bound in (-50, 50):
        axis.axhline(bound, color="grey", linewidth=0.5)
    axis.set_xlabel("time from the step (us)")
    axis.set_ylabel("phase error (ps)")
    axis.set_title(f"Sampled loop model, {label}\n(1 ns phase step)", fontsize=9)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="parameter file of one corner")
    parser.add_argument("--trim", type=int, required=True, help="trim constant of the logic")
    parser.add_argument("--run", required=True, help="name of the run that wrote the parameters")
    parser.add_argument("--out", default=".")
    args = parser.parse_args()
    p = params.load(args.params)
    label = f"{p['corner']}, {p['source']} parameters from {args.run}"
    os.makedirs(args.out, exist_ok=True)
    for name, plot in (("bode", bode), ("step", step)):
        path = os.path.join(args.out, f"model_{name}_{p['corner']}.png")
        plot(p, args.trim, label, path)
        print(f"figures: wrote {path}", flush=True)
    used = resource.getrusage(resource.RUSAGE_SELF)
    print(f"figures: {(used.ru_utime + used.ru_stime) / 60:.2f} CPU-minutes")


if __name__ == "__main__":
    main()
