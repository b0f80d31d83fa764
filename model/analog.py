"""Analog loop for the logic testbench"""
import random

from model import params
from model.loop import SampledLoop

DIVIDES = {0: 20, 1: 24, 2: 28}
TAPS = {0: "vmid", 1: "vlo", 2: "vhi"}

# Oscillator cycles for which fdiv is high, by N. div567's shift register holds fdiv high
# for 2 of 5, 3 of 6 and 3 of 7 of its clocks, each four oscillator cycles long.
HIGH_CYCLES = {20: 8, 24: 12, 28: 12}


class AnalogLoop:
    """The analog half of the PLL, one reference cycle at a time.

    While force is high vctrl sits at the selected tap, and while loop_en is
    high the PFD runs, so with force low the sampled loop carries vctrl on from
    wherever the force left it. The oscillator phase at ring start is drawn
    from the seed, which fixes the phase error at release.
    """

    def __init__(self, p, seed=1):
        self.p = params.validate(p)
        self.window = params.lockdet_window(p)
        self.random = random.Random(seed)
        self.period = 1.0 / p["ref_hz"]
        self.controls = dict(bias_en=0, ring_en=0, loop_en=0, band=0, icp=0, nsel=0, force=0, vsel=0)
        self.limits = (0.3, 1.3)
        self.scale = 1.0
        self.held = self.limits[0]
        self.core = None
        self.origin = 0
        self.cycles = 0
        self.seen = 0
        self.inwin = False
        self.phase_error_s = None

    def set_controls(self, bias_en, ring_en, loop_en, band, icp, nsel, force, vsel):
        """Logic outputs for the next reference cycle."""
        values = dict(bias_en=bias_en, ring_en=ring_en, loop_en=loop_en, band=band, icp=icp, nsel=nsel,
                      force=force, vsel=vsel)
        ranges = dict(bias_en=2, ring_en=2, loop_en=2, band=16, icp=32, nsel=3, force=2, vsel=3)
        for name, value in values.items():
            value = int(value)
            if not 0 <= value < ranges[name]:
                raise ValueError(f"{name} = {value} is out of range")
            values[name] = value
        self.controls = values

    def shift_bands(self, factor):
        """Scale every band's frequency by factor, relative to the fitted bands."""
        if not factor > 0:
            raise ValueError(f"band scale {factor} is not positive")
        self.scale = float(factor)

    def vctrl_limit(self, low=0.3, high=1.3):
        if not low < high:
            raise ValueError(f"vctrl limits {low} and {high} are not ordered")
        self.limits = (float(low), float(high))
        self.held = min(max(self.held, low), high)

    @property
    def vctrl(self):
        return self.core.vctrl if self.core else self.held

    @property
    def frequency_hz(self):
        return self.core.frequency_hz if self.core else 0.0

    @property
    def high_time_s(self):
        """fdiv high time at the present oscillator frequency, 0 with the ring stopped."""
        frequency = self.frequency_hz
        if frequency <= 0:
            return 0.0
        return HIGH_CYCLES[DIVIDES[self.controls["nsel"]]] / frequency

    def reference_pulses(self):
        """Run one reference cycle and return its fdiv pulses as (rise, high time) from its start."""
        rises = self.reference_cycle()
        width = self.high_time_s
        return [(rise, width) for rise in rises]

    def reference_cycle(self):
        """Run one reference cycle and return the fdiv rising edges in it, from its start."""
        c = self.controls
        running = c["bias_en"] and c["ring_en"]
        self.cycles += 1
        self.inwin = False
        self.phase_error_s = None

        # stop the ring, keeping vctrl
        if not running:
            if self.core:
                self.held = self.core.vctrl
                self.core = None
            return []

        # start the ring at a phase drawn from the seed
        if self.core is None:
            self.core = SampledLoop(self.p, DIVIDES[c["nsel"]], c["band"], c["icp"], self.held)
            self.core.pump_on = False
            self.core.start(self.held, self.random.uniform(0.0, self.period))
            self.origin = self.cycles - 1
            self.seen = 0

        # apply the controls
        core = self.core
        core.n = DIVIDES[c["nsel"]]
        core.band = c["band"]
        core.current = params.pump_current(self.p, c["icp"])
        core.scale = self.scale
        core.limits = self.limits
        core.forced = self.p["taps_v"][TAPS[c["vsel"]]] if c["force"] else None
        if bool(c["loop_en"]) != core.pump_on:
            core.pump_on = bool(c["loop_en"])
            core.state = "idle"

        # run the cycle
        index = self.cycles - 1 - self.origin
        start = index * self.period
        core.advance_to(start + self.period)
        edges = [t - start for t in core.edges[self.seen:] if t >= start]
        self.seen = len(core.edges)
        if core.pump_on and index in core.errors:
            self.phase_error_s = core.errors[index]
            self.inwin = params.in_window(self.window, self.phase_error_s)
        return edges
