#!/usr/bin/env python3
"""Output duty cycle bench"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import phases  # noqa: E402

OUTPUTS = (("ip", "in"), ("qp", "qn"))


def figures(t, vectors, frequency):
    duties = phases.duty(t, vectors, OUTPUTS)
    for (positive, negative), duty in zip(OUTPUTS, duties):
        print(f"buffer: {positive}/{negative} duty {duty:.4f}%", flush=True)
    return {"duty_pct": measure.farthest(duties, 50.0)}


if __name__ == "__main__":
    phases.main("buffer", __doc__, figures)
