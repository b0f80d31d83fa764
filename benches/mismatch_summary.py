#!/usr/bin/env python3
"""Mismatch run spread"""
import argparse
import glob
import os
import re
import sys

import numpy as np

LAG = re.compile(r"^iq: Q lags I by (\S+) deg at (rising|falling) edges$")
DUTY = re.compile(r"^buffer: (\w+)/(\w+) duty (\S+)%$")
FOLDER = re.compile(r"^(\w+)_sample_(\d+)$")


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"unreadable number in: {line}") from None
    if not np.isfinite(value):
        raise ValueError(f"not a finite number in: {line}")
    return value


def read_iq(text):
    """Signed quadrature errors in degrees at the rising and the falling
    edges from one iq log."""
    lags = {}
    for line in text.splitlines():
        match = LAG.match(line.strip())
        if match:
            if match.group(2) in lags:
                raise ValueError(f"a second {match.group(2)} lag line: {line}")
            lags[match.group(2)] = number(match.group(1), line)
    if sorted(lags) != ["falling", "rising"]:
        raise ValueError(f"lag lines for {sorted(lags)}, rising and falling expected")
    return [lags["rising"] - 90.0, lags["falling"] - 90.0]


def read_buffer(text):
    """Duty cycles in percent of ip/in and qp/qn from one buffer log."""
    duties = {}
    for line in text.splitlines():
        match = DUTY.match(line.strip())
        if match:
            duties[match.group(1)] = number(match.group(3), line)
    if sorted(duties) != ["ip", "qp"]:
        raise ValueError(f"duty lines for {sorted(duties)}, ip and qp expected")
    return [duties["ip"], duties["qp"]]


def samples(folder, bench, expected):
    """A dict from sample number to that sample's figures, read from every
    sample folder of the bench. Fails unless exactly the samples 1 to
    expected are there and every log reads."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, bench, "*_sample_*"))):
        match = FOLDER.match(os.path.basename(path))
        if not match:
            continue
        log = os.path.join(path, "command.log")
        if not os.path.isfile(log):
            raise ValueError(f"no log in {path}")
        with open(log) as handle:
            text = handle.read()
        try:
            found[int(match.group(2))] = read_iq(text) if bench == "iq" else read_buffer(text)
        except ValueError as error:
            raise ValueError(f"{log}: {error}") from None
    if sorted(found) != list(range(1, expected + 1)):
        raise ValueError(f"{len(found)} samples of {bench} in {folder}, samples 1 to {expected} expected")
    return found


def spread(values, bench):
    """Worst (sample, value) over both figures of every sample, and the mean
    and sample sigma of each figure. The worst is the value farthest from the
    target: 0 for an I/Q error, 50 % for a duty cycle."""
    target = 0.0 if bench == "iq" else 50.0
    items = [(sample, value) for sample, pair in values.items() for value in pair]
    worst = max(items, key=lambda item: abs(item[1] - target))
    columns = np.array([values[sample] for sample in sorted(values)])
    return worst, columns.mean(axis=0).tolist(), columns.std(axis=0, ddof=1).tolist()


def main():
    parser = argparse.ArgumentParser(description="The worst sample of the iq and buffer benches beside the "
                                     "sample mean and sigma, at each edge or output.")
    parser.add_argument("folder", help="the spec folder of a signoff sim run (build/mismatch/tt/spec)")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--benches", nargs="+", default=["iq", "buffer"])
    args = parser.parse_args()
    if args.samples < 2:
        parser.error("at least two samples give a sigma")

    try:
        for bench in args.benches:
            if bench not in ("iq", "buffer"):
                raise ValueError(f"unknown bench {bench}")
            values = samples(args.folder, bench, args.samples)
            (sample, worst), mean, sigma = spread(values, bench)
            if bench == "iq":
                print(f"iq: {args.samples} samples, worst {abs(worst):.3f} deg at sample {sample}, "
                      f"signed mean {mean[0]:+.3f} and {mean[1]:+.3f} deg, sigma {sigma[0]:.3f} and "
                      f"{sigma[1]:.3f} deg at the rising and falling edges")
            else:
                low = min(min(duties) for duties in values.values())
                high = max(max(duties) for duties in values.values())
                print(f"buffer: {args.samples} samples, duty {low:.3f} to {high:.3f} %, worst {worst:.3f} % "
                      f"at sample {sample}, mean {mean[0]:.3f} and {mean[1]:.3f} %, sigma {sigma[0]:.3f} and "
                      f"{sigma[1]:.3f} % at I and Q")
    except ValueError as error:
        print(f"mismatch_summary: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
