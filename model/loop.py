"""Sampled loop model"""
import bisect
import cmath
import math

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from model import params

SEGMENT_S = 2.5e-9


class SampledLoop:
    """Charge-pump loop from one reference edge to the next.

    Time runs from reference edge 0 at t = 0, and reference edge k is at k T.
    The phase error of edge k is the time of the fdiv edge paired with it less
    k T, so it is positive when the reference leads. The pump runs while the
    tri-state PFD holds UP or DN, and raising vctrl raises the frequency.
    """

    def __init__(self, p, n, band, code, vctrl, phase_error_s=0.0, freq_offset_hz=0.0):
        self.p = p
        self.n = n
        self.band = band
        self.current = params.pump_current(p, code)
        self.offset_current = p["pump"].get("offset_c", 0.0) * p["ref_hz"]
        self.offset = float(freq_offset_hz)
        self.scale = 1.0
        self.limits = (-math.inf, math.inf)
        self.pump_on = True
        self.forced = None
        self._cached = None
        self.period = 1.0 / p["ref_hz"]
        self.delay = p["divider"]["delay_s"]
        f = p["filter"]
        self.r, self.c1, self.c2 = f["r_ohm"], f["c1_f"], f["c2_f"]
        self.ct = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.ct

        # keep each vtoi decay apart from the filter's, because equal rates make the closed form singular
        self.modes = []
        for pole, residue in params.vtoi_modes(p):
            if abs(pole * self.tau + 1) < 1e-6:
                pole, residue = pole * (1 + 2e-6), residue * (1 + 2e-6)
            self.modes.append((pole, residue))
        self.start(vctrl, phase_error_s)

    # oscillator

    def _curve(self):
        if self._cached != self.band:
            vs, fs = params.band_points(self.p, self.band)
            self._points = (vs.tolist(), fs.tolist(), (np.diff(fs) / np.diff(vs)).tolist())
            self._cached = self.band
        return self._points

    def oscillator_hz(self, ve):
        vs, fs, slopes = self._curve()
        k = min(max(bisect.bisect_right(vs, ve) - 1, 0), len(slopes) - 1)
        return self.scale * (fs[k] + slopes[k] * (ve - vs[k])) + self.offset

    def gain_hz_per_v(self, ve):
        vs, _, slopes = self._curve()
        return self.scale * slopes[min(max(bisect.bisect_right(vs, ve) - 1, 0), len(slopes) - 1)]

    @property
    def frequency_hz(self):
        return self.oscillator_hz(self.ve)

    @property
    def vctrl(self):
        return self.vc

    def start(self, vctrl, phase_error_s):
        """Settle the filter and vtoi at vctrl and place fdiv edge 0 at the phase error."""
        self.vc = self.vz = self.ve = float(vctrl)
        self.vtoi = [-residue / pole * self.ve for pole, residue in self.modes]
        crossing = phase_error_s - self.delay
        self.t = min(0.0, crossing) - 1e-12
        self.phase = self.n - self.frequency_hz * (crossing - self.t)
        self.next_ref = 0
        self.pending = []
        self.state = "idle"
        self.t_up = self.t_dn = None
        self.edges = []
        self.errors = {}
        self.last_error = None
        if self.pump_on:
            self.run_until_error(0)
        self.index = 0
        self.phase_error_s = self.errors.get(0, phase_error_s)

    # continuous part

    def _after(self, h, current):
        """State after h seconds with a constant pump current, f linear in ve over the segment."""
        vc0, vz0, ve0 = self.vc, self.vz, self.ve
        if self.forced is not None:
            vc0 = vz0 = self.forced
            current = 0.0
        ct, tau = self.ct, self.tau

        # filter: the mean voltage integrates the charge and the difference decays with tau
        vm0 = (self.c1 * vz0 + self.c2 * vc0) / ct
        d_end = current * self.r * self.c1 / ct
        d0 = vc0 - vz0
        a = vm0 + d_end * self.c1 / ct
        b = current / ct
        c = (d0 - d_end) * self.c1 / ct
        decay = math.exp(-h / tau)
        vm = vm0 + b * h
        d = d_end + (d0 - d_end) * decay
        vc = vm + d * self.c1 / ct
        vz = vm - d * self.c2 / ct

        # vtoi: each mode driven by vctrl's ramp and decay, its own decay added
        ve = integral = 0.0
        states = []
        for (pole, residue), z0 in zip(self.modes, self.vtoi):
            share = -residue / pole
            ramp = share * b / pole
            g = -c * residue * tau / (1 + pole * tau)
            hh = z0 - (share * a + ramp + g)
            pole_decay = cmath.exp(pole * h)
            z = share * (a + b * h) + ramp + g * decay + hh * pole_decay
            states.append(z)
            ve += z.real
            integral += (share * (a * h + b * h * h / 2) + ramp * h + g * tau * (1 - decay)
                         + hh * (pole_decay - 1) / pole).real

        # oscillator phase in cycles, from the band's segment at the start
        f0 = self.oscillator_hz(ve0)
        k = self.gain_hz_per_v(ve0)
        phase = self.phase + (f0 - k * ve0) * h + k * integral
        return vc, vz, states, ve, phase, f0 + k * (ve - ve0)

    def _pump(self):
        # The PFD's reset pulse turns UP and DN on together, and their equal charges
        # cancel, so only the interval between the two edges moves vctrl. The pump's
        # measured net charge at zero phase error is spread over the cycle.
        if not self.pump_on or self.forced is not None:
            return 0.0
        return {"up": self.current, "dn": -self.current}.get(self.state, 0.0) + self.offset_current

    def _commit(self, h, current):
        self.vc, self.vz, self.vtoi, self.ve, self.phase, _ = self._after(h, current)
        if self.forced is not None:
            self.vc = self.vz = self.forced
        low, high = self.limits
        self.vc = min(max(self.vc, low), high)
        self.t += h

    def _crossing(self, h, current):
        """Time within h at which the phase reaches N, by safeguarded Newton."""
        low, high = 0.0, h
        x = min(max((self.n - self.phase) / max(self.frequency_hz, 1.0), 0.0), h)
        for _ in range(60):
            *_, phase, f = self._after(x, current)
            g = phase - self.n
            if abs(g) < 1e-9 * self.n:
                return x
            if g > 0:
                high = x
            else:
                low = x
            step = x - g / f if f > 0 else (low + high) / 2
            x = step if low < step < high else (low + high) / 2
        return x

    # events

    def _report(self, index, error):
        self.errors[index] = error
        self.last_error = error

    def _ref_edge(self):
        index = self.next_ref
        self.next_ref += 1
        if not self.pump_on:
            return
        if self.state == "dn":
            self._report(index, self.t_dn - self.t)
            self.state = "idle"
        elif self.state == "up":
            # the fdiv edge is a whole cycle late, so the error is at least one period
            self._report(index - 1, self.t - self.t_up)
            self.t_up = self.t
        else:
            self.state = "up"
            self.t_up = self.t

    def _fdiv_edge(self):
        self.edges.append(self.t)
        if not self.pump_on:
            return
        if self.state == "up":
            self._report(self.next_ref - 1, self.t - self.t_up)
            self.state = "idle"
        elif self.state == "idle":
            self.state = "dn"
            self.t_dn = self.t

    def step(self, stop=math.inf):
        """Advance to the next event before stop, or to stop."""
        t_ref = self.next_ref * self.period
        t_next = min(t_ref, self.pending[0] if self.pending else math.inf, self.t + SEGMENT_S, stop)
        h = max(t_next - self.t, 0.0)
        current = self._pump()
        if self.frequency_hz > 0 and self._after(h, current)[4] >= self.n:
            hc = self._crossing(h, current)
            self._commit(hc, current)
            self.phase -= self.n
            self.pending.append(self.t + self.delay)
            return
        self._commit(h, current)
        self.t = t_next
        if self.pending and self.pending[0] <= self.t:
            self.pending.pop(0)
            self._fdiv_edge()
        if t_ref <= self.t < stop:
            self._ref_edge()

    def advance_to(self, stop):
        """Process every event before stop and end at stop."""
        while self.t < stop:
            self.step(stop)

    def run_until_error(self, index):
        for _ in range(100000):
            if index in self.errors:
                return self.errors[index]
            self.step()
        raise RuntimeError(f"no phase error for reference edge {index}")

    def cycle(self):
        """Phase error at the next reference edge, in seconds."""
        self.index += 1
        self.phase_error_s = self.run_until_error(self.index)
        return self.phase_error_s


# small-signal loop

def vtoi_blocks(modes):
    """Real state-space (a, b, c) of a sum of modes: a real pole as one
    state and a complex pair as a 2x2 rotation block, each input scaled by
    the pole's magnitude so that the states sit near the input's size."""
    blocks = []
    for pole, residue in modes:
        size = abs(pole)
        if pole.imag == 0:
            blocks.append((np.array([[pole.real]]), np.array([size]), np.array([residue.real / size])))
        elif pole.imag > 0:
            a = np.array([[pole.real, -pole.imag], [pole.imag, pole.real]])
            blocks.append((a, np.array([size, 0.0]), np.array([2 * residue.real, -2 * residue.imag]) / size))
    order = sum(len(b) for _, b, _ in blocks)
    a, b, c = np.zeros((order, order)), np.zeros(order), np.zeros(order)
    k = 0
    for block_a, block_b, block_c in blocks:
        m = len(block_b)
        a[k:k + m, k:k + m], b[k:k + m], c[k:k + m] = block_a, block_b, block_c
        k += m
    return a, b, c


def _matrices(p, kvco):
    f = p["filter"]
    r, c1, c2 = f["r_ohm"], f["c1_f"], f["c2_f"]
    va, vb, vc = vtoi_blocks(params.vtoi_modes(p))
    m = len(vb)

    # states: vctrl, vz, vtoi's states and the oscillator phase
    a = np.zeros((m + 3, m + 3))
    a[:2, :2] = [[-1 / (r * c2), 1 / (r * c2)], [1 / (r * c1), -1 / (r * c1)]]
    a[2:m + 2, 0] = vb
    a[2:m + 2, 2:m + 2] = va
    a[m + 2, 2:m + 2] = kvco * vc
    b = np.zeros(m + 3)
    b[0] = 1 / c2
    c = np.zeros(m + 3)
    c[-1] = 1.0
    return a, b, c


def sampled_gain(p, n, kvco, current, freq_hz):
    """Open-loop gain of the sampled loop at the given frequencies.

    A pump charge at one reference edge moves the oscillator phase, which the
    dividers pass on at the crossings a loop delay before later edges.
    """
    period = 1 / p["ref_hz"]
    delay = p["divider"]["delay_s"]
    a, b, c = _matrices(p, kvco)
    first = math.floor(delay / period) + 1
    held = c @ expm(a * (first * period - delay))
    transition = expm(a * period)
    z = np.exp(2j * math.pi * np.atleast_1d(np.asarray(freq_hz, float)) * period)
    size = len(b)
    x = np.linalg.solve(z[:, None, None] * np.eye(size) - transition, np.broadcast_to(b, (len(z), size))[..., None])
    return current / (n * p["ref_hz"]) * z ** (1 - first) * (x[..., 0] @ held)


def continuous_gain(p, n, kvco, current, freq_hz, delay=True):
    """Open-loop gain of the continuous-time loop with vtoi's response and the loop delay,

        G(s) = Icp K(0) Z(s) Hvtoi(s) exp(-s td) / (N s)

    with Hvtoi(s) = (df/dvtune Hvtune(s) + df/dvtail Hvtail(s)) / K(0)
    where the parameters hold the ring's sensitivities (params.vtoi_modes)."""
    f = p["filter"]
    r, c1, c2 = f["r_ohm"], f["c1_f"], f["c2_f"]
    s = 2j * math.pi * np.atleast_1d(np.asarray(freq_hz, float))
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    gain = current * kvco * z * params.vtoi_response(p, freq_hz) / (n * s)
    if delay:
        gain = gain * np.exp(-s * p["divider"]["delay_s"])
    return gain


def response(p, n, kvco, current, sampled=True):
    """Crossover, phase margin, closed-loop -3 dB frequency and peaking."""
    nyquist = p["ref_hz"] / 2

    def open_loop(f):
        if sampled:
            return sampled_gain(p, n, kvco, current, f)
        return continuous_gain(p, n, kvco, current, f)

    grid = np.geomspace(1e3, 0.999 * nyquist, 600)
    magnitude = np.abs(open_loop(grid))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or len(below) == 0:
        raise ValueError("open-loop gain has no crossover below half the reference")
    k = below[0]
    crossover = brentq(lambda f: abs(open_loop(f)[0]) - 1, grid[k - 1], grid[k], xtol=1.0)
    margin = 180 + math.degrees(np.angle(open_loop(crossover)[0]))
    margin = (margin + 180) % 360 - 180

    def closed(f):
        gain = open_loop(f)
        return np.abs(gain / (1 + gain))

    shape = closed(grid)
    peak = float(np.max(shape))
    above = np.nonzero(shape < 1 / math.sqrt(2))[0]
    if len(above) == 0:
        raise ValueError("closed-loop response has no -3 dB point below half the reference")
    j = above[0]
    bandwidth = brentq(lambda f: closed(f)[0] - 1 / math.sqrt(2), grid[j - 1], grid[j], xtol=1.0)
    return {"crossover_hz": crossover, "phase_margin_deg": margin, "bandwidth_3db_hz": bandwidth,
            "peaking_db": 20 * math.log10(max(peak, 1.0))}


# trim

def count(p, n, band, vctrl, cycles, scale=1.0):
    """fdiv cycles in a window of reference cycles, as a fraction."""
    return scale * params.frequency(p, band, vctrl) * cycles / (n * p["ref_hz"])


def trim_constant(crossover_hz, cycles, span_v, ref_hz, r_times_unit_v, c1_over_total):
    """Code times the count difference that gives the crossover at any N."""
    return 2 * math.pi * crossover_hz * cycles * span_v / (ref_hz * r_times_unit_v * c1_over_total)


def trim_code(constant, difference, low=1, high=31):
    """Pump code from the difference of the vhi and vlo counts."""
    if difference <= 0:
        raise ValueError(f"count difference {difference} is not positive")
    return int(min(max(math.floor(constant / difference + 0.5), low), high))


def worst(values, key, highest):
    """Entry of values with the greatest (or least) key."""
    if not values:
        raise ValueError("no values to pick a worst from")
    pick = max if highest else min
    return pick(values, key=key)


# comparison with a run

def compare(p, n, band, code, vctrl, phase_error_s, freq_offset_hz, run_errors_s):
    """Worst |model - run| over the run's reference edges, in percent of the step."""
    run = [float(e) for e in run_errors_s]
    if len(run) < 2:
        raise ValueError("a run needs the step and at least one later edge")
    if not all(math.isfinite(e) for e in run) or not math.isfinite(phase_error_s) or phase_error_s == 0:
        raise ValueError("run errors and the step must be finite and the step non-zero")
    loop = SampledLoop(p, n, band, code, vctrl, phase_error_s, freq_offset_hz)
    model = [loop.phase_error_s] + [loop.cycle() for _ in run[1:]]
    return max(abs(m - r) for m, r in zip(model, run)) / abs(phase_error_s) * 100
