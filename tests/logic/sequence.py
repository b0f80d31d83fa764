"""pll_ctrl sequence rules for the testbench"""
import copy

from model import params

STATES = ("IDLE", "BIAS", "RING", "SEARCH", "ZERO", "GAIN_LOW", "GAIN_HIGH", "TRIM",
          "ACQUIRE", "LOCKED", "LOST", "FAILED")
PHASES = ("SETTLE", "COUNT", "HOLD", "JUDGE")
NSEL = {20: 0, 24: 1, 28: 2}
BIAS_CYCLES = 100
RING_CYCLES = 50
SETTLE_CYCLES = 16
SEARCH_CYCLES = 64
GAIN_CYCLES = 192
GAIN_EDGES = 2

# Both-edge counts sit within 2 max(d, 1 - d) edges of the model for fdiv's duty d (1.2 at
# N = 20), where twice a rising count can be 2 off.
GAIN_TOLERANCE = 1.25
TRIM = 825
CODES = (1, 31)
ACQUIRE_LIMIT = 1000
MAX_EDGES = 4
PERIOD_PS = 10000
WIDTH_LIMIT_PS = 2 * PERIOD_PS
ADDED_WIDTH_PS = 700
EDGE_GAP_PS = 500

# reference cycles from bias_en rising to the first band count's gate opening
FIRST_GATE_CYCLES = BIAS_CYCLES + RING_CYCLES + SETTLE_CYCLES + 2

# register address and value after reset
RESET_VALUES = {0x0: 0x02, 0x1: 0x00, 0x2: 0x08, 0x3: 0x01, 0x4: 0x00, 0x5: 0x00, 0x6: 0x00, 0x7: 0x00,
                0x8: SEARCH_CYCLES, 0x9: GAIN_CYCLES // 4, 0xA: TRIM & 0xFF, 0xB: TRIM >> 8, 0xC: SETTLE_CYCLES}

# writable registers and their bits
WRITABLE = {0x0: 0x03, 0x8: 0xFF, 0x9: 0xFF, 0xA: 0xFF, 0xB: 0x0F, 0xC: 0xFF}

# status word fields from the least significant bit
FIELDS = (("nsel", 2), ("icp", 5), ("band", 4), ("vsel", 2), ("force", 1), ("loop_en", 1), ("filter_bypass", 1),
          ("ring_en", 1), ("bias_en", 1), ("cal_fail", 1), ("lol", 1), ("lock", 1), ("phase", 2), ("state", 4))
STATUS_BITS = sum(width for _, width in FIELDS)

# sequence steps timed from enable, by the state that ends them
STEPS = (("bias", "BIAS"), ("ring", "RING"), ("search", "SEARCH"), ("band_zero", "ZERO"),
         ("gain_vlo", "GAIN_LOW"), ("gain_vhi", "GAIN_HIGH"), ("trim", "TRIM"))


def decode(word):
    """Split the testbench status word into named fields."""
    if not 0 <= word < 1 << STATUS_BITS:
        raise ValueError(f"status word {word:#x} is wider than {STATUS_BITS} bits")
    fields = {}
    for name, width in FIELDS:
        fields[name] = word & ((1 << width) - 1)
        word >>= width
    if fields["state"] >= len(STATES):
        raise ValueError(f"state code {fields['state']} is not a state")
    fields["state"] = STATES[fields["state"]]
    fields["phase"] = PHASES[fields["phase"]]
    return fields


def pack_edges(edges_s):
    """Pack one cycle's fdiv edge times (s from the cycle start) for the testbench."""
    if len(edges_s) > MAX_EDGES:
        raise ValueError(f"{len(edges_s)} fdiv edges in one reference cycle, at most {MAX_EDGES}")
    word = len(edges_s) << 64
    for index, edge in enumerate(sorted(edges_s)):
        picoseconds = int(round(edge * 1e12))
        if not -1 <= picoseconds <= PERIOD_PS:
            raise ValueError(f"fdiv edge at {edge:.3e} s is outside the cycle")
        word |= min(max(picoseconds, 0), PERIOD_PS - 1) << (16 * index)
    return word


def pack_pulses(pulses_s):
    """Pack one cycle's fdiv pulses, (rise, high time) in s, as the testbench's edge and width words."""
    ordered = sorted(pulses_s)
    widths = 0
    for index, (_, width) in enumerate(ordered):
        picoseconds = int(round(width * 1e12))
        if not 0 < picoseconds <= WIDTH_LIMIT_PS:
            raise ValueError(f"fdiv high time {width:.3e} s is not between 0 and {WIDTH_LIMIT_PS} ps")
        widths |= picoseconds << (16 * index)
    return pack_edges([rise for rise, _ in ordered]), widths


def pump_code(difference, trim=TRIM):
    """Pump code of the trim rule: trim / difference rounded to nearest, clipped."""
    if difference <= 0:
        return CODES[1]
    return min(max((2 * trim + difference) // (2 * difference), CODES[0]), CODES[1])


def expected_count(p, band, tap, rate, cycles, scale=1.0, edges=1):
    """fdiv cycles in a window of reference cycles with vctrl forced to a tap, times the
    edges counted a cycle (2 for the gain counts)."""
    return edges * scale * params.frequency(p, band, p["taps_v"][tap]) * cycles / (rate * p["ref_hz"])


def expected_band(p, rate, scale=1.0, tolerance=2.0):
    """Bands that bracket the target at vmid, the nearer one, and the bands a
    search with one-count errors may keep (within `tolerance` counts of a tie)."""
    # take the bands that the file holds, since the fit stops at the highest band that the search reads
    codes = params.band_codes(p)
    counts = {band: expected_count(p, band, "vmid", rate, SEARCH_CYCLES, scale) for band in codes}
    fast = [band for band in codes if counts[band] >= SEARCH_CYCLES]
    if not fast:
        return {"bracket": [None, 0], "nearer": 0, "acceptable": [0]}
    low = max(fast)
    if low == 15:
        return {"bracket": [15, None], "nearer": 15, "acceptable": [15]}
    above = counts[low] - SEARCH_CYCLES
    below = SEARCH_CYCLES - expected_count(p, low + 1, "vmid", rate, SEARCH_CYCLES, scale)
    nearer = low if above <= below else low + 1
    acceptable = [low, low + 1] if abs(above - below) < tolerance else [nearer]
    return {"bracket": [low, low + 1], "nearer": nearer, "acceptable": acceptable}


def grid_shift(p, rate, fraction):
    """Band scale that moves the grid up by a fraction of the spacing at the target."""
    bracket = expected_band(p, rate)["bracket"]
    if None in bracket:
        raise ValueError(f"target of N = {rate} is outside the band grid")
    vmid = p["taps_v"]["vmid"]
    ratio = params.frequency(p, bracket[0], vmid) / params.frequency(p, bracket[1], vmid)
    return ratio ** fraction


def two_bands(p, band_zero_hz, band_one_hz):
    """Copy of p with bands 0 and 1 moved to the given frequencies at vmid,
    and bands 2 to 15 keeping their ratios to band 1."""
    vmid = p["taps_v"]["vmid"]
    old_zero = params.frequency(p, 0, vmid)
    old_one = params.frequency(p, 1, vmid)
    q = copy.deepcopy(p)
    for entry in q["bands"]:
        scale = band_zero_hz / old_zero if entry["band"] == 0 else band_one_hz / old_one
        entry["freq_hz"] = [f * scale for f in entry["freq_hz"]]
    q["generator"] = p["generator"] + f" (bands 0 and 1 moved to {band_zero_hz:.4g} and {band_one_hz:.4g} Hz)"
    return params.validate(q)


def out_of_range(p, rate, side):
    """Band scale that leaves the target below every band ('fast') or above every band ('slow')."""
    target = rate * p["ref_hz"]
    if side == "slow":
        return 0.8 * target / params.frequency(p, 0, 1.3)
    if side == "fast":
        return 1.25 * target / params.frequency(p, 15, 0.3)
    raise ValueError(f"side {side!r} is neither slow nor fast")


def _free_spot(busy_ps, width=ADDED_WIDTH_PS, gap=EDGE_GAP_PS):
    """Start of a pulse of the given width inside the cycle that keeps gap clear of every
    busy (start, end) interval, or None."""
    for spot in range(1000, PERIOD_PS - 1000 - width + 1, 100):
        if all(spot + width + gap <= start or spot >= end + gap for start, end in busy_ps):
            return spot
    return None


class CountError:
    """Testbench hook that adds or removes one fdiv pulse (two edges) inside each gain count window."""

    START = 100

    def __init__(self, errors):
        if any(abs(error) not in (0, GAIN_EDGES) for error in errors):
            raise ValueError(f"count errors {errors} are not whole pulses of {GAIN_EDGES} edges")
        self.errors = dict(zip(("GAIN_LOW", "GAIN_HIGH"), errors))
        self.window = {}
        self.done = set()
        self.previous = []

    def __call__(self, bench, status, pulses):
        pulses = self._change(status, pulses)
        self.previous = [(rise - PERIOD_PS * 1e-12, width) for rise, width in pulses]
        return pulses

    def _change(self, status, pulses):
        state = status["state"]
        if state not in self.errors or status["phase"] != "COUNT":
            self.window.pop(state, None)
            if state not in self.errors:
                self.done.clear()
            return pulses
        self.window[state] = self.window.get(state, 0) + 1
        if state in self.done or self.window[state] < self.START:
            return pulses
        error = self.errors[state]
        if error < 0 and pulses:
            self.done.add(state)
            return sorted(pulses)[1:]
        if error > 0:
            # keep the added pulse in fdiv's low time, clear of pulses still high from the last cycle
            busy = [(round(rise * 1e12), round((rise + width) * 1e12)) for rise, width in self.previous + pulses]
            spot = _free_spot(busy)
            if spot is not None:
                self.done.add(state)
                return sorted(list(pulses) + [(spot * 1e-12, ADDED_WIDTH_PS * 1e-12)])
        return pulses


def bypass_errors(trace):
    """Cycles of a trace of (cycle, status) changes at which filter_bypass is not high exactly in BIAS and RING."""
    return [cycle for cycle, status in trace if status["filter_bypass"] != (status["state"] in ("BIAS", "RING"))]


# states in which the force holds vctrl, and the tap that each selects
FORCED = {"RING": 0, "SEARCH": 0, "ZERO": 0, "GAIN_LOW": 1, "GAIN_HIGH": 2, "TRIM": 0}


def force_errors(trace):
    """Cycles of a trace of (cycle, status) changes at which force is not high exactly from RING to TRIM, or
    vsel is not the tap of a forced state."""
    wrong = []
    for cycle, status in trace:
        forced = status["state"] in FORCED
        if status["force"] != forced or (forced and status["vsel"] != FORCED[status["state"]]):
            wrong.append(cycle)
    return wrong


def step_ends(trace):
    """Cycle at which each step first ended and lock first rose, from a trace of
    (cycle, status) changes."""
    ends = {}
    previous = None
    for cycle, status in trace:
        state = status["state"]
        if previous is not None and state != previous:
            for step, name in STEPS:
                if previous == name and step not in ends:
                    ends[step] = cycle
        if status["lock"] and "lock" not in ends:
            ends["lock"] = cycle
        previous = state
    return ends
