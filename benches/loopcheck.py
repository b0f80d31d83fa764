"""Loop run measurements"""
import numpy as np

import measure

PRESET_TOLERANCE = 2e-3
PERIOD_TOLERANCE = 0.005
# share of the step that the ring's own drift may add over a short run
DRIFT_SHARE = 0.1


def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"{what}: no finite values")
    return values


def check_start(t, vctrl, fdiv_edges, t_close, preset, ref_period,
                preset_tolerance=PRESET_TOLERANCE, period_tolerance=PERIOD_TOLERANCE, period=None):
    """Check a loop run's own start and return (vctrl error in V, relative
    fdiv period error) at loop close.

    vctrl at t_close must lie within preset_tolerance of the preset, and the
    open-loop fdiv period within period_tolerance of the reference period:
    `period` when given (the ring's own, from open_period), else the last
    fdiv period before t_close. Raises ValueError with a plain message
    otherwise, and when the trace does not reach t_close or holds fewer than
    two fdiv edges before it.
    """
    t = _finite(t, "time")
    vctrl = _finite(vctrl, "vctrl")
    if t.shape != vctrl.shape:
        raise ValueError("time and vctrl differ in length")
    if not t[0] <= t_close <= t[-1]:
        raise ValueError(f"loop close at {t_close:.4e} s is outside the trace")
    edges = np.asarray(fdiv_edges, dtype=float)
    edges = edges[edges <= t_close]
    if edges.size < 2:
        raise ValueError(f"{edges.size} fdiv edges before loop close, 2 needed for the open-loop period")

    # vctrl at loop close against its preset
    error = float(np.interp(t_close, t, vctrl)) - preset
    if abs(error) > preset_tolerance:
        raise ValueError(f"vctrl at loop close is {1e3 * error:+.1f} mV from its preset "
                         f"(limit {1e3 * preset_tolerance:.1f} mV), so the run did not start where it was set")

    # open-loop fdiv period against the reference
    if period is None:
        period = float(edges[-1] - edges[-2])
    elif not period > 0:
        raise ValueError(f"open-loop period {period} must be positive")
    offset = period / ref_period - 1
    if abs(offset) > period_tolerance:
        raise ValueError(f"open-loop fdiv period {1e9 * period:.4f} ns is {100 * offset:+.2f} % from the "
                         f"reference period (limit {100 * period_tolerance:.2f} %)")
    return error, offset


def drift_tolerance(step, cycles, ref_period, share=DRIFT_SHARE):
    """Largest relative error of the open-loop fdiv period whose drift over
    `cycles` reference cycles stays within `share` of the step."""
    if not (abs(step) > 0 and cycles > 0 and ref_period > 0 and 0 < share < 1):
        raise ValueError("step, cycles, reference period and share must be positive, the share under one")
    return share * abs(step) / (cycles * ref_period)


def open_period(ring_crossings, t_close, n):
    """The fdiv period that the ring alone gives before loop close: the time
    of its last n cycles before t_close. The dividers' own delay is left out,
    which still settles from a held start."""
    crossings = _finite(ring_crossings, "ring crossings")
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("ring crossings must rise")
    if not (isinstance(n, int) and n > 0):
        raise ValueError(f"division ratio {n!r} must be a positive whole number")
    crossings = crossings[crossings <= t_close]
    if crossings.size < n + 1:
        raise ValueError(f"{crossings.size} ring crossings before loop close, {n + 1} needed")
    return float(crossings[-1] - crossings[-1 - n])


def open_drift(ring_crossings, t_close, ref_period, cycles, n):
    """The ring's own drift in seconds over `cycles` reference cycles, from
    its last n cycles before t_close; positive for a slow ring, whose fdiv
    edges fall later each cycle."""
    if not (ref_period > 0 and cycles > 0):
        raise ValueError("reference period and cycles must be positive")
    return float(cycles * (open_period(ring_crossings, t_close, n) - ref_period))


def preroll_correction(period, ref_period, target, kvco):
    """Change of vctrl in V that moves a ring whose open-loop fdiv period is
    `period` onto the target frequency, at a gain of kvco (Hz/V)."""
    if not (period > 0 and ref_period > 0 and target > 0 and kvco > 0):
        raise ValueError("period, reference period, target and gain must be positive")

    # a long fdiv period is a slow ring, which wants vctrl raised
    return target * (period - ref_period) / period / kvco


def cycle_index(crossings, when):
    """Ring cycles counted from the first crossing to each time in `when`,
    interpolated linearly between the crossings around it."""
    crossings = _finite(crossings, "ring crossings")
    when = np.atleast_1d(np.asarray(when, dtype=float))
    if crossings.size < 2 or np.any(np.diff(crossings) <= 0):
        raise ValueError("ring crossings must be two or more rising times")
    if np.any(when < crossings[0]) or np.any(when > crossings[-1]):
        raise ValueError("a time lies outside the ring crossings")
    return np.interp(when, crossings, np.arange(crossings.size, dtype=float))


def ring_cycles(crossings, start, stop):
    """Ring cycles between two times, with fractional ends."""
    first, last = cycle_index(crossings, [start, stop])
    return float(last - first)


def count_error(crossings, ref_edges, n, cycles=10):
    """Ring cycles between reference edges 1 and 1 + cycles, less cycles x N,
    as a rounded magnitude, with the unrounded difference."""
    ref_edges = _finite(ref_edges, "reference edges")
    if ref_edges.size < cycles + 1:
        raise ValueError(f"{ref_edges.size} reference edges, {cycles + 1} needed")
    difference = ring_cycles(crossings, ref_edges[0], ref_edges[cycles]) - cycles * n
    return int(abs(round(difference))), difference


def correction_pct(errors, start_offset, ref_period, cycles=10):
    """Share in percent of the first edge's phase error removed after
    `cycles` reference cycles, net of the open-loop drift.

    errors are fdiv minus reference at successive reference edges, the first
    being the step. start_offset is the relative open-loop fdiv period error
    (positive for a long period), which alone would move the error by
    start_offset x ref_period every cycle. Negative for a loop that adds to
    the step.
    """
    errors = _finite(errors, "phase errors")
    if errors.size < cycles + 1:
        raise ValueError(f"{errors.size} phase errors, {cycles + 1} needed")
    step = errors[0]
    if abs(step) < 1e-12:
        raise ValueError("the first phase error is under 1 ps, so there is no step to remove")
    open_loop = step + cycles * start_offset * ref_period
    return float(100 * (open_loop - errors[cycles]) / step)


def edge_errors(ref_edges, fdiv_edges, first, count):
    """Phase errors (fdiv minus reference) at `count` reference edges from
    index `first`, each paired with the one fdiv edge within half a period."""
    ref_edges = _finite(ref_edges, "reference edges")
    if ref_edges.size < first + count:
        raise ValueError(f"{ref_edges.size} reference edges, {first + count} needed")
    return measure.phase_errors(ref_edges[:first + count], fdiv_edges, cycles=count)


def open_charge(t, vctrl, ref_edges, errors, c_total, icp, skip, lead=0.5e-9):
    """Net charge a reference cycle into the loop filter with the loop held
    open at a fixed phase error, and that charge carried back to zero phase
    error.

    vctrl is sampled `lead` before each reference edge; after the first `skip`
    edges, while the pump's charge moves from C2 to C1, the samples must rise
    or fall in a straight line, whose slope times c_total (C1 + C2) is the
    charge a cycle. errors are the fixed phase errors (fdiv minus reference,
    positive for a late fdiv, which draws UP charge). Returns (charge at zero
    error, charge at the held error, held error), in C, C and s; the first is
    the held charge less icp times the held error.
    """
    t = _finite(t, "time")
    vctrl = _finite(vctrl, "vctrl")
    if t.shape != vctrl.shape:
        raise ValueError("time and vctrl differ in length")
    ref_edges = _finite(ref_edges, "reference edges")
    errors = _finite(errors, "phase errors")
    if not (c_total > 0 and icp > 0):
        raise ValueError("the filter capacitance and the pump current must be positive")
    if ref_edges.size < skip + 4:
        raise ValueError(f"{ref_edges.size} reference edges, {skip + 4} needed for the slope")
    if np.ptp(errors) > 2e-12:
        raise ValueError(f"the held phase error moved by {1e12 * np.ptp(errors):.1f} ps, so the loop was not open")
    when = ref_edges[skip:] - lead
    if when[0] < t[0] or when[-1] > t[-1]:
        raise ValueError("the reference edges lie outside the trace")
    samples = np.interp(when, t, vctrl)
    cycle = np.arange(samples.size)
    slope, intercept = np.polyfit(cycle, samples, 1)
    residual = np.max(np.abs(samples - (intercept + slope * cycle)))
    if residual > max(20e-6, 0.05 * abs(slope) * cycle[-1]):
        raise ValueError(f"vctrl departs {1e6 * residual:.1f} uV from a straight line, so the charge a cycle "
                         "is not steady")
    held = float(c_total * slope)
    error = float(np.mean(errors))
    return held - icp * error, held, error
