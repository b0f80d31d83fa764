#!/usr/bin/env python3
"""vtoi's loop margins

The vtoi deck breaks each loop at its probe: a 0 V source in series, from
the driving side a to the loaded side b, and a 0 A source into b. With the
voltage source driven, Tv = -v(a)/v(b); with the current source driven,
the probe's current i flows from a into b, so the driving side takes -i
and the loaded side 1 + i, and Ti = -i/(1 + i). The loop gain, with the
loading of both sides kept, is Middlebrook's

    T = (Tv Ti - 1) / (Tv + Ti + 2)

and a loop's phase margin at each frequency where |T| crosses one is
180 degrees plus the phase of T, unwrapped from its DC value near zero.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

LOOPS = (("amp", "error amplifier on the slope resistor", "xvtoi.n", "xvtoi.nf", "v.xvtoi.vla"),
         ("tune", "vtune common-gate loop", "vtune", "xvtoi.tf", "v.xvtoi.vlt"),
         ("tail", "vtail loop", "vtail", "xvtoi.af", "v.xvtoi.vlv"))
POINTS = ("0.3 V", "vlo", "vmid", "vhi", "1.3 V")
# a loop whose DC phase is further than this from zero is not a negative feedback loop
DC_PHASE_LIMIT = 45.0


def loop_gain(va, vb, i):
    """Middlebrook's loop gain from the voltage run's two sides and the
    current run's probe current."""
    va, vb, i = (np.asarray(x, dtype=complex) for x in (va, vb, i))
    if not (va.shape == vb.shape == i.shape) or va.size == 0:
        raise ValueError("the probe's vectors are empty or differ in length")
    if np.any(vb == 0) or np.any(1 + i == 0):
        raise ValueError("the probe's loaded side carries no signal")
    tv = -va / vb
    ti = -i / (1 + i)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """(unity-gain frequency, phase margin in degrees) at every crossing of
    |T| through one, from a loop gain sampled on rising frequencies."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != gain.shape:
        raise ValueError("the loop gain needs three or more points, one a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequencies must be positive and rising")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > DC_PHASE_LIMIT:
        raise ValueError(f"the loop gain's phase at {frequency[0]:.3g} Hz is {phase[0]:.1f} degrees, "
                         "so the loop is not broken as a negative feedback loop")
    level = np.log(np.abs(gain))
    if level[0] <= 0:
        raise ValueError(f"the loop gain is {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, under one")
    if level[-1] >= 0:
        raise ValueError(f"the loop gain is still {abs(gain[-1]):.3g} at {frequency[-1]:.3g} Hz")
    found = []
    for k in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[k] / (level[k] - level[k + 1])
        ugf = math.exp(math.log(frequency[k]) + share * (math.log(frequency[k + 1]) - math.log(frequency[k])))
        found.append((ugf, 180.0 + phase[k] + share * (phase[k + 1] - phase[k])))
    return found


def least(results):
    """The entry with the least phase margin, from (name, ugf, margin) rows."""
    rows = list(results)
    if not rows:
        raise ValueError("no margins to judge")
    return min(rows, key=lambda row: row[2])


def read_point(run_dir, name, index, driving, loaded, probe):
    f_v, v = measure.read_wrdata(os.path.join(run_dir, f"{name}_{index}_v.txt"))
    f_i, i = measure.read_wrdata(os.path.join(run_dir, f"{name}_{index}_i.txt"))
    if f_v.shape != f_i.shape or np.any(f_v != f_i):
        raise ValueError(f"{name} point {index}: the two runs have different frequencies")

    def complex_vector(values, node):
        try:
            return values[f"real({node})"] + 1j * values[f"imag({node})"]
        except KeyError:
            raise ValueError(f"{name} point {index}: no {node} in the run") from None
    return (f_v, complex_vector(v, f"v({driving})"), complex_vector(v, f"v({loaded})"),
            complex_vector(i, f"i({probe})"))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    rows = []
    for name, words, driving, loaded, probe in LOOPS:
        per_loop = []
        for index, point in enumerate(POINTS):
            frequency, va, vb, i = read_point(run_dir, name, index, driving, loaded, probe)
            found = margins(frequency, loop_gain(va, vb, i))
            dc = abs(loop_gain(va[:1], vb[:1], i[:1])[0])
            for ugf, margin in found:
                per_loop.append((f"{words} at {point}", ugf, margin))
            print(f"vtoi: {words} at vctrl {point}: DC loop gain {dc:.1f}, "
                  + ", ".join(f"unity gain at {ugf / 1e6:.1f} MHz with {margin:.1f} deg" for ugf, margin in found),
                  flush=True)
        where, ugf, margin = least(per_loop)
        print(f"vtoi: least margin of the {words}: {margin:.1f} deg at {ugf / 1e6:.1f} MHz, {where}", flush=True)
        rows += per_loop
    where, ugf, margin = least(rows)
    print(f"vtoi: least margin of the three loops: {where}, {margin:.1f} deg at {ugf / 1e6:.1f} MHz", flush=True)
    print(f"vtoi_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"vtoi: failed: {error}", flush=True)
        sys.exit(1)
