#!/usr/bin/env python3
"""Ring core quadrature bench"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import phases  # noqa: E402

TAPS = (("o1p", "o1n"), ("o3p", "o3n"))


def figures(t, vectors, frequency):
    return {"quadrature_error_deg": phases.quadrature(t, vectors, frequency, TAPS)}


if __name__ == "__main__":
    phases.main("ringosc", __doc__, figures)
