#!/usr/bin/env python3
"""I/Q phase bench"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import phases  # noqa: E402

OUTPUTS = (("ip", "in"), ("qp", "qn"))
FALLING = (("in", "ip"), ("qn", "qp"))
TAPS = (("o1p", "o1n"), ("o3p", "o3n"))


def figures(t, vectors, frequency):
    # show the ring's share of the error beside the figure
    ring = phases.quadrature(t, vectors, frequency, TAPS)
    print(f"iq: ring taps {ring:.4f} deg from quadrature", flush=True)

    # time both edges, since the strobe uses both and an offset moves them apart
    errors = []
    for edge, ((ip, in_), (qp, qn)) in (("rising", OUTPUTS), ("falling", FALLING)):
        lag = measure.phase_deg(t, (vectors[ip], vectors[in_]), (vectors[qp], vectors[qn]), 1 / frequency,
                                phases.HYSTERESIS, start=phases.SETTLE)
        print(f"iq: Q lags I by {lag:.4f} deg at {edge} edges", flush=True)
        errors.append(phases.quadrature(t, vectors, frequency, ((ip, in_), (qp, qn))))
    return {"phase_error_deg": max(errors)}


if __name__ == "__main__":
    phases.main("iq", __doc__, figures)
