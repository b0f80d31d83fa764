"""Loop at the far temperature end"""
import copy
import math

from model import params

ENDS_C = (-40.0, 110.0)
WINDOW_V = (0.3, 1.3)
PAIR_HALF_V = 0.1


class NoLock(ValueError):
    """The loop cannot hold lock at the far end in the calibrated band."""


def far_ends(near_c, ends=ENDS_C):
    """The far ends for a near end: the other end from one end, both ends from inside."""
    if near_c is None or not math.isfinite(near_c):
        raise ValueError(f"near-end temperature {near_c!r} is not a number")
    low, high = ends
    if not low <= near_c <= high:
        raise ValueError(f"near-end temperature {near_c:g} C is outside {low:g} to {high:g} C")
    return tuple(end for end in ends if end != near_c)


def _curve(points):
    """Measured (vctrl, frequency) points in rising vctrl, checked."""
    if not points or len(points) < 2:
        raise ValueError("a far-end curve needs two or more points")
    curve = sorted((float(v), float(f)) for v, f in points)
    for v, f in curve:
        if not (math.isfinite(v) and math.isfinite(f)) or f <= 0:
            raise ValueError(f"point ({v!r}, {f!r}) is not a finite, positive frequency")
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if v1 <= v0:
            raise ValueError(f"vctrl {v0:.4f} V is measured twice")
        if f1 <= f0:
            raise ValueError(f"frequency does not rise from {v0:.3f} to {v1:.3f} V")
    return curve


def lock_point(points, target_hz, window=WINDOW_V):
    """vctrl at which a band's measured far-end points give the target and
    the gain there, the slope of the segment that holds it. Outside the
    measured points the end segment is extended, and bracketed is False."""
    curve = _curve(points)
    segment = next((k for k in range(len(curve) - 1) if curve[k][1] <= target_hz <= curve[k + 1][1]), None)
    bracketed = segment is not None
    if not bracketed:
        segment = 0 if target_hz < curve[0][1] else len(curve) - 2
    (v0, f0), (v1, f1) = curve[segment], curve[segment + 1]
    gain = (f1 - f0) / (v1 - v0)
    vctrl = v0 + (target_hz - f0) / gain
    return {"vctrl": vctrl, "gain": gain, "bracketed": bracketed,
            "inside": window[0] <= vctrl <= window[1], "segment": (v0, v1)}


def next_runs(points, target_hz, step=PAIR_HALF_V, window=WINDOW_V):
    """Control voltages to run next, or None once the points bracket the
    target or the window's end has been run without reaching it. The one
    new point sits a step past the estimated lock point, away from the
    points run so far, so that it brackets the lock point with the nearest."""
    if not points:
        raise ValueError("the first pair comes from the near end's lock point")
    found = lock_point(points, target_hz, window)
    if found["bracketed"]:
        return None
    beyond = found["vctrl"] > max(v for v, _ in points)
    v = found["vctrl"] + (step if beyond else -step)
    v = round(min(max(v, window[0]), window[1]), 4)
    if v in {round(u, 4) for u, _ in points}:
        return None
    return (v,)


def first_pair(vctrl, half=PAIR_HALF_V, window=WINDOW_V):
    """Two control voltages about the near end's lock point, inside the window."""
    low = min(max(vctrl - half, window[0]), window[1] - 2 * half)
    return (round(low, 4), round(low + 2 * half, 4))


def far_parameters(p, filter_far, pump_far):
    """The near end's parameters with the far end's filter and pump table."""
    far = copy.deepcopy(p)
    far["filter"] = dict(filter_far)
    far["pump"] = {"code": list(pump_far["code"]), "current_a": list(pump_far["current_a"])}
    if "offset_c" in p["pump"]:
        far["pump"]["offset_c"] = p["pump"]["offset_c"]
    return params.validate(far)


def zero_hz(p):
    """Loop filter zero, 1 / (2 pi R C1)."""
    f = p["filter"]
    return 1 / (2 * math.pi * f["r_ohm"] * f["c1_f"])


def scaling(near, far, code):
    """How R, the pump current of a code, their product and the zero move from near to far."""
    current_near, current_far = params.pump_current(near, code), params.pump_current(far, code)
    if not current_near > 0:
        raise ValueError(f"code {code} gives no pump current at the near end")
    r_ratio = far["filter"]["r_ohm"] / near["filter"]["r_ohm"]
    current_ratio = current_far / current_near
    return {"r": r_ratio, "current": current_ratio, "product": r_ratio * current_ratio,
            "zero": zero_hz(far) / zero_hz(near)}


def worst(results):
    """Least phase margin and the bandwidth span over every far end and N.
    A result that could not lock raises NoLock, so no margin is given."""
    if not results:
        raise ValueError("no far-end results")
    unlocked = [r for r in results if not r.get("locked")]
    if unlocked:
        raise NoLock("; ".join(f"N = {r['n']} at {r['temp_c']:g} C: {r.get('reason', 'no lock')}"
                               for r in unlocked))
    for r in results:
        for key in ("phase_margin_deg", "crossover_hz", "bandwidth_3db_hz"):
            if key not in r or not math.isfinite(r[key]):
                raise ValueError(f"N = {r.get('n')} at {r.get('temp_c')} C: no finite {key}")
    least = min(results, key=lambda r: r["phase_margin_deg"])
    return {"phase_margin_deg": least["phase_margin_deg"], "n": least["n"], "temp_c": least["temp_c"],
            "bandwidth_min_hz": min(min(r["crossover_hz"], r["bandwidth_3db_hz"]) for r in results),
            "bandwidth_max_hz": max(max(r["crossover_hz"], r["bandwidth_3db_hz"]) for r in results)}


def analysis_temperatures(log):
    """Temperatures of every analysis that an ngspice log reports."""
    found = []
    for line in log.splitlines():
        if line.startswith("Doing analysis at TEMP = "):
            try:
                found.append(float(line.split("=")[1].split()[0]))
            except (IndexError, ValueError):
                raise ValueError(f"line not understood: {line!r}") from None
    return found


def check_temperature(log, temp_c, where="run"):
    """Every analysis of a log at temp_c, and at least one."""
    found = analysis_temperatures(log)
    if not found:
        raise ValueError(f"{where}: the log reports no analysis temperature")
    wrong = sorted({t for t in found if abs(t - temp_c) > 1e-6})
    if wrong:
        raise ValueError(f"{where}: analyses at {', '.join(f'{t:g}' for t in wrong)} C, not {temp_c:g} C")
    return len(found)
