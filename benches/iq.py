#!/usr/bin/env python3
"""I/Q phase bench"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phases  # noqa: E402

OUTPUTS = (("ip", "in"), ("qp", "qn"))
TAPS = (("o1p", "o1n"), ("o3p", "o3n"))


def figures(t, vectors, frequency):
    # show the ring's share of the error beside the figure
    ring = phases.quadrature(t, vectors, frequency, TAPS)
    print(f"iq: ring taps {ring:.4f} deg from quadrature", flush=True)
    return {"phase_error_deg": phases.quadrature(t, vectors, frequency, OUTPUTS)}


if __name__ == "__main__":
    phases.main("iq", __doc__, figures)
