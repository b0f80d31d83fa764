#!/usr/bin/env python3
"""Band frequencies at the bias taps"""
import argparse
import json
import os
import resource
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit, params  # noqa: E402

import vco  # noqa: E402
from run_deck import prepare  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--params", required=True, help="parameter file written by model/fit.py")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # take the taps and the window ends from the fit
    p = params.load(args.params)
    if p["corner"] != args.corner:
        raise SystemExit(f"fit_taps: {args.params} is for {p['corner']}, not {args.corner}")
    taps = [p["taps_v"][name] for name in ("vlo", "vmid", "vhi")]
    codes = params.band_codes(p)
    ranges = [(params.frequency(p, band, vco.VLOW), params.frequency(p, band, vco.VHIGH)) for band in codes]
    bands = [codes[k] for k in fit.tap_bands(ranges, p["taps_v"]["vmid"])]
    print(f"fit_taps: bands {bands} at {', '.join(f'{v:.4f}' for v in taps)} V", flush=True)

    # run every tap in those bands
    run_dir = os.path.join(ROOT, "build", "fit_taps", args.corner)
    header, netlist = prepare(run_dir, args.corner)
    bench = vco.Bench(run_dir, header, netlist)
    points = []
    for band in bands:
        guesses = [(round(v, 4), params.frequency(p, band, v)) for v in taps]
        for (vctrl, predicted), measured in zip(guesses, bench.measure(band, guesses)):
            points.append({"band": band, "vctrl_v": vctrl, "freq_hz": measured, "predicted_hz": predicted})
            print(f"fit_taps: band {band} at {vctrl:.4f} V: fit off by {100 * (predicted / measured - 1):+.3f}%",
                  flush=True)

    # write the table
    with open(args.out, "w") as handle:
        json.dump({"generator": f"python3 benches/fit_taps.py --corner {args.corner} --params {args.params} "
                                f"--out {args.out}", "corner": args.corner, "points": points}, handle, indent=1)
        handle.write("\n")
    worst = max(abs(row["predicted_hz"] / row["freq_hz"] - 1) for row in points)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"fit_taps: worst {100 * worst:.3f}% over {len(points)} points, {bench.runs} runs, "
          f"{(used.ru_utime + used.ru_stime) / 60:.2f} CPU-minutes", flush=True)


if __name__ == "__main__":
    main()
