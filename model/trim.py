"""Pump trim and its worst combination"""
import math

import numpy as np
from scipy.optimize import brentq

from model import loop, params
from model.analog import HIGH_CYCLES

GAIN_CYCLES = 192
GAIN_EDGES = 2
SEARCH_CYCLES = 64
DIVIDES = (20, 24, 28)
CODES = (1, 31)


def rtl_code(constant, difference):
    """Pump code exactly as the logic divides: floor((2 trim + d) / 2d), clipped to 1..31."""
    constant, difference = int(constant), int(difference)
    if difference <= 0:
        raise ValueError(f"count difference {difference} is not positive")
    return min(max((2 * constant + difference) // (2 * difference), CODES[0]), CODES[1])


def edge_error(n, edges=GAIN_EDGES):
    """Largest error of one gain count, in counted edges, short of which it always stays.

    A rising count is off by less than one edge. A count of both edges with fdiv high
    for a fraction d of its period is off by less than 2 max(d, 1 - d) edges, which is
    one edge only at a 50 % duty.
    """
    if edges == 1:
        return 1.0
    if edges != 2:
        raise ValueError(f"{edges} edges a cycle is neither 1 nor 2")
    if n not in HIGH_CYCLES:
        raise ValueError(f"no fdiv duty for N = {n}")
    duty = HIGH_CYCLES[n] / n
    return 2 * max(duty, 1 - duty)


def lock_vctrl(p, n, band, scale=1.0):
    """Control voltage at which a band gives N times the reference."""
    target = n * p["ref_hz"]

    def error(v):
        return scale * params.frequency(p, band, v) - target

    if error(-1.0) * error(3.0) > 0:
        raise ValueError(f"band {band} does not reach {target / 1e9:.3f} GHz")
    return brentq(error, -1.0, 3.0, xtol=1e-7)


def nearer_fast(fast, slow, cycles=SEARCH_CYCLES):
    """Whether the fast band of a bracketing pair is at least as near the target as the slow one."""
    return fast - cycles <= cycles - slow


def search(readings, cycles=SEARCH_CYCLES):
    """Bands that pll_ctrl's search keeps and the bands that it reads.

    readings(band) gives the whole counts that a band may read at vmid, and
    every one is followed. As in the logic, the search is a successive
    approximation from band 8 (a count of cycles or more keeps the bit),
    then the nearer of the last fast and last slow band, which are always
    neighbours. Band 0 is counted only when band 1 is slow and no fast band
    was found.
    """
    kept, read = set(), []

    def counts(band):
        if band not in read:
            read.append(band)
        return readings(band)

    def step(band, mask, fast, slow):
        for count in counts(band):
            is_fast = count >= cycles
            last_fast, last_slow = ((band, count), slow) if is_fast else (fast, (band, count))
            if mask != 1:
                step((band if is_fast else band & ~mask) | (mask >> 1), mask >> 1, last_fast, last_slow)
            elif is_fast:
                kept.add(band + 1 if last_slow and not nearer_fast(count, last_slow[1], cycles) else band)
            elif band == 1 and last_fast is None:
                for zero in counts(0):
                    kept.add(1 if zero >= cycles and not nearer_fast(zero, count, cycles) else 0)
            else:
                kept.add(last_fast[0] if nearer_fast(last_fast[1], count, cycles) else band)

    step(8, 8, None, None)
    return kept, read


def band_search(p, n, scale=1.0, cycles=SEARCH_CYCLES):
    """Band that the logic's search keeps with the model's whole counts at vmid."""
    vmid = p["taps_v"]["vmid"]
    kept, _ = search(lambda band: [math.floor(loop.count(p, n, band, vmid, cycles, scale))], cycles)
    return kept.pop()


def whole_counts(exact, error):
    """Whole counts less than error away from an exact count."""
    return list(range(math.floor(exact - error) + 1, math.ceil(exact + error)))


def gain_counts(p, n, band, cycles=GAIN_CYCLES, scale=1.0, taps=None, edges=GAIN_EDGES):
    """Exact (fractional) counts of fdiv edges at vlo and vhi, edges a cycle."""
    taps = taps or p["taps_v"]
    return (edges * loop.count(p, n, band, taps["vlo"], cycles, scale),
            edges * loop.count(p, n, band, taps["vhi"], cycles, scale))


def gain_window(p, band, taps=None, scale=1.0, points=101):
    """Least and greatest local gain between vlo and vhi."""
    taps = taps or p["taps_v"]
    vs = np.linspace(taps["vlo"], taps["vhi"], points)
    slopes = scale * np.asarray(params.gain(p, band, vs))
    vertices, _ = params.band_points(p, band)
    inside = [v for v in vertices if taps["vlo"] <= v <= taps["vhi"]]
    if inside:
        slopes = np.concatenate([slopes, scale * np.asarray(params.gain(p, band, np.array(inside)))])
    return float(slopes.min()), float(slopes.max())


def worst_cases(p, n, band, constant, cycles=GAIN_CYCLES, count_error=None, rounding=None, scale=1.0,
                taps=None, edges=GAIN_EDGES):
    """Lowest and highest loop gain that the trim can leave.

    Each gain count may read up to count_error off (edge_error by default), and
    the oscillator may sit anywhere between vlo and vhi. With rounding None the
    code is the logic's own, from the largest and smallest whole difference the
    counts can give; otherwise the code may round by up to rounding steps. The
    loop gain is the pump current times the local gain, so its two ends bound
    the crossover and the -3 dB frequency, and the phase margin, which has one
    maximum in between, is least at one of them.
    """
    if count_error is None:
        count_error = edge_error(n, edges)
    c_lo, c_hi = gain_counts(p, n, band, cycles, scale, taps, edges)
    difference = c_hi - c_lo
    if difference <= 2 * count_error + 1:
        raise ValueError(f"gain counts {c_lo:.1f} and {c_hi:.1f} are too close to trim from")
    k_low, k_high = gain_window(p, band, taps, scale)
    if rounding is None:
        # whole differences strictly inside the error bound
        widest = math.ceil(difference + 2 * count_error) - 1
        narrowest = math.floor(difference - 2 * count_error) + 1
        code_low = rtl_code(constant, widest)
        code_high = rtl_code(constant, narrowest)
    else:
        x_low = constant / (difference + 2 * count_error) - rounding
        x_high = constant / (difference - 2 * count_error) + rounding
        code_low = min(max(x_low, CODES[0]), CODES[1])
        code_high = min(max(x_high, CODES[0]), CODES[1])
    return [
        {"case": "low", "code": code_low, "current": params.pump_current(p, code_low), "kvco": k_low},
        {"case": "high", "code": code_high, "current": params.pump_current(p, code_high), "kvco": k_high},
    ]


def nominal_case(p, n, band, code, scale=1.0):
    """Loop at the trimmed code and the local gain at the lock point."""
    v = lock_vctrl(p, n, band, scale)
    return {"case": "nominal", "code": code, "current": params.pump_current(p, code),
            "kvco": scale * params.gain(p, band, v), "vctrl": v}


def trimmed_code(p, n, band, constant, cycles=GAIN_CYCLES, scale=1.0, edges=GAIN_EDGES):
    """Code from whole counts, as the logic reads them."""
    c_lo, c_hi = gain_counts(p, n, band, cycles, scale, edges=edges)
    return rtl_code(constant, math.floor(c_hi) - math.floor(c_lo))
