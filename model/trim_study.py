#!/usr/bin/env python3
"""Trim window study"""
import argparse
import copy
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import loop, params, trim  # noqa: E402

LOW_MHZ, HIGH_MHZ = 3.0, 6.0

# each attempt: gain-count cycles, edges counted a cycle, taps, code rounding in code steps
# (None for the logic's own whole codes), vtoi's speed and C2 relative to the fit
ATTEMPTS = [
    ("192-cycle rising counts, taps 0.55 and 1.05 V", dict(cycles=192, edges=1)),
    ("192-cycle rising counts, taps 0.40 and 1.20 V", dict(cycles=192, edges=1, vlo=0.40, vhi=1.20)),
    ("384-cycle rising counts", dict(cycles=384, edges=1)),
    ("both fdiv edges counted, 192 cycles", dict(cycles=192, edges=2)),
    ("half-unit pump step near the trimmed code", dict(cycles=192, edges=1, rounding=0.25)),
    ("both edges, taps 0.45 and 1.15 V", dict(cycles=192, edges=2, vlo=0.45, vhi=1.15)),
    ("both edges, taps 0.45 and 1.15 V, half-unit step",
     dict(cycles=192, edges=2, vlo=0.45, vhi=1.15, rounding=0.25)),
    ("vtoi pole twice as fast", dict(cycles=192, edges=1, pole=2.0)),
    ("C2 of 1.5 pF in place of 2.5 pF", dict(cycles=192, edges=1, c2=0.6)),
    ("both edges, C2 of 1.5 pF", dict(cycles=192, edges=2, c2=0.6)),
]


def variant(p, attempt):
    """A corner's parameters with the attempt's changes to vtoi or the filter."""
    q = copy.deepcopy(p)
    speed = attempt.get("pole", 1.0)
    q["vtoi"]["pole_hz"] *= speed
    for key in params.VTOI_RESPONSES:
        if key in q["vtoi"]:
            scaled = {roots: [[speed * re, speed * im] for re, im in q["vtoi"][key][roots]]
                      for roots in ("poles_hz", "zeros_hz")}
            q["vtoi"][key] = dict(q["vtoi"][key], **scaled)
    q["filter"]["c2_f"] *= attempt.get("c2", 1.0)
    return q


def span(p, attempt):
    taps = dict(p["taps_v"])
    scale = 1.0
    if "vlo" in attempt:
        # the taps are scaled about vmid from the fitted ladder
        design = (attempt["vhi"] - attempt["vlo"]) / 0.5
        middle = taps["vmid"]
        taps = {"vmid": middle, "vlo": middle - (middle - taps["vlo"]) * design,
                "vhi": middle + (taps["vhi"] - middle) * design}
        scale = design
    return taps, scale


def loop_gains(p, n, attempt, constant):
    """Least and greatest pump current times gain left by the trim."""
    taps, scale = span(p, attempt)
    band = trim.band_search(p, n)
    edges = attempt["edges"]
    cases = trim.worst_cases(p, n, band, round(constant * scale * edges * attempt["cycles"] / 192),
                             attempt["cycles"], rounding=attempt.get("rounding"), taps=taps, edges=edges)
    return [(c["current"], c["kvco"]) for c in cases]


def figures(corners, attempt, constant):
    low, high, margin = np.inf, 0.0, np.inf
    for p in (variant(p, attempt) for p in corners):
        for n in trim.DIVIDES:
            (i_low, k_low), (i_high, k_high) = loop_gains(p, n, attempt, constant)
            slow = loop.response(p, n, k_low, i_low)
            fast = loop.response(p, n, k_high, i_high)
            low = min(low, slow["crossover_hz"], slow["bandwidth_3db_hz"])
            high = max(high, fast["crossover_hz"], fast["bandwidth_3db_hz"])
            margin = min(margin, slow["phase_margin_deg"], fast["phase_margin_deg"])
    return low / 1e6, high / 1e6, margin


def best_constant(corners, attempt, constants):
    """Trim constant that leaves the most room to both bandwidth limits."""
    scored = []
    for constant in constants:
        low, high, margin = figures(corners, attempt, constant)
        scored.append((min(low - LOW_MHZ, HIGH_MHZ - high), constant, low, high, margin))
    return max(scored)


def ratios(corners, constant, edges=trim.GAIN_EDGES):
    out = []
    for p in corners:
        for n in trim.DIVIDES:
            band = trim.band_search(p, n)
            case = trim.nominal_case(p, n, band, trim.trimmed_code(p, n, band, constant, edges=edges))
            r = loop.response(p, n, case["kvco"], case["current"])
            out.append((p["corner"], n, r["crossover_hz"], r["bandwidth_3db_hz"]))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="parameter files, one a corner")
    parser.add_argument("--constants", default="340:480:2",
                        help="trim constants to try, start:stop:step, for one edge a cycle in 192 cycles and 0.5 V")
    parser.add_argument("--trim", type=int, default=825, help="the logic's trim constant, both edges counted")
    args = parser.parse_args()
    corners = [params.load(path) for path in args.files]
    start, stop, step = (int(x) for x in args.constants.split(":"))
    constants = range(start, stop + 1, step)

    # ratio of the -3 dB frequency to the crossover at the trimmed code
    for corner, n, crossover, bandwidth in ratios(corners, args.trim):
        print(f"trim_study: {corner} N = {n}: crossover {crossover / 1e6:.3f} MHz, -3 dB {bandwidth / 1e6:.3f} MHz, "
              f"ratio {bandwidth / crossover:.3f}", flush=True)

    # each attempt at its best constant
    for name, attempt in ATTEMPTS:
        room, constant, low, high, margin = best_constant(corners, attempt, constants)
        verdict = "holds" if room > 0 else "misses"
        print(f"trim_study: {name}: best trim {constant} (one edge a cycle in 192 cycles and 0.5 V), "
              f"{constant * attempt['edges'] * attempt['cycles'] // 192} as counted, least {low:.3f} MHz, "
              f"greatest {high:.3f} MHz, phase margin {margin:.1f} deg, room {room:.3f} MHz, {verdict}",
              flush=True)
    # the logic's constant, counted on both edges
    low, high, margin = figures(corners, dict(cycles=192, edges=2), args.trim / 2)
    verdict = "holds" if low > LOW_MHZ and high < HIGH_MHZ else "misses"
    print(f"trim_study: trim {args.trim} on both edges: least {low:.3f} MHz, greatest {high:.3f} MHz, "
          f"phase margin {margin:.1f} deg, {verdict}", flush=True)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"trim_study: {sum(u.ru_utime + u.ru_stime for u in used) / 60:.2f} CPU-minutes")


if __name__ == "__main__":
    main()
