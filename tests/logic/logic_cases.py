"""pll_ctrl cocotb cases"""
import json
import os
import sys
import time

import cocotb
from cocotb.triggers import FallingEdge, Timer

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, ROOT)
sys.path.insert(0, HERE)
from model import params  # noqa: E402
from model.analog import AnalogLoop  # noqa: E402
import sequence  # noqa: E402

PERIOD_S = 10e-9
LOCK_LIMIT_US = 15.0
HOLD_CYCLES = 200
RUN_LIMIT = 2500
SEED = 1
RATES = (20, 24, 28)
CORNERS = ("tt", "ss", "ff")
GRID_STEPS = 4


class Bench:
    """The DUT with the analog model closed around it, one reference cycle a step."""

    def __init__(self, dut):
        self.dut = dut
        self.loop = None
        self.cycle = 0
        self.pending_inwin = 0
        self.writes = []
        self.trace = []
        self.status = None
        self.hook = None
        self.inwin_override = None
        self.edge_counts = {}

    async def reset(self):
        dut = self.dut
        dut.enable.value = 0
        dut.sel.value = 0
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.inwin.value = 0
        dut.edges.value = 0
        dut.widths.value = 0
        dut.rst_n.value = 0
        for _ in range(3):
            await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        for _ in range(3):
            await FallingEdge(dut.clk)

    def start(self, loop, rate):
        """Queue the rate write and enable, and count cycles from enable."""
        self.loop = loop
        self.cycle = 0
        self.trace = []
        self.status = None
        self.pending_inwin = 0
        self.writes = [(0x0, sequence.NSEL[rate])]
        self.dut.enable.value = 1

    def write(self, address, value):
        self.writes.append((address, value))

    async def step(self):
        dut = self.dut
        await FallingEdge(dut.clk)
        self.cycle += 1

        # drive the bus
        if self.writes:
            address, value = self.writes.pop(0)
            dut.sel.value = 1
            dut.we.value = 1
            dut.addr.value = address
            dut.wdata.value = value
        else:
            dut.sel.value = 0
            dut.we.value = 0

        # read the outputs
        s = sequence.decode(int(dut.status.value))
        if self.status is None or s != self.status:
            self.trace.append((self.cycle, s))
        self.status = s

        # rising and falling counts as the gain step judges them
        if s["state"] in ("GAIN_LOW", "GAIN_HIGH") and s["phase"] == "JUDGE":
            ctrl = dut.ctrl
            self.edge_counts[s["state"]] = (int(ctrl.fdiv_count.value), int(ctrl.fdiv_count_fall.value))

        # inwin of the cycle being replayed now
        inwin = self.pending_inwin
        if self.inwin_override is not None:
            inwin = self.inwin_override(s, inwin)
        dut.inwin.value = int(inwin)

        # run the model for the next cycle
        loop = self.loop
        loop.set_controls(s["bias_en"], s["ring_en"], s["loop_en"], s["band"], s["icp"], s["nsel"],
                          s["force"], s["vsel"])
        pulses = loop.reference_pulses()
        if self.hook is not None:
            pulses = self.hook(self, s, pulses)
        dut.edges.value, dut.widths.value = sequence.pack_pulses(pulses)
        self.pending_inwin = int(loop.inwin)
        return s

    async def run_until(self, stop, limit):
        """Step until stop(status) or limit cycles from enable, and return the status."""
        s = self.status
        while self.cycle < limit:
            s = await self.step()
            if stop(s):
                break
        return s

    def counts(self):
        ctrl = self.dut.ctrl
        return int(ctrl.count_low.value), int(ctrl.count_high.value)

    def first(self, predicate, after=0):
        """First cycle at or after `after` whose status meets predicate, or None."""
        before = [s for cycle, s in self.trace if cycle <= after]
        if before and predicate(before[-1]):
            return after
        return next((cycle for cycle, s in self.trace if cycle > after and predicate(s)), None)


# results

class Case:
    def __init__(self, name):
        self.name = name
        self.problems = []
        self.facts = {}

    def check(self, condition, text):
        if not condition:
            self.problems.append(text)
        return condition

    def result(self):
        return {"name": self.name, "passed": not self.problems, "problems": self.problems, "facts": self.facts}


def load(corner):
    return params.load(os.path.join(os.environ["LOGIC_PARAMS"], f"params_{corner}.json"))


def us(cycles):
    return None if cycles is None else round(cycles * PERIOD_S * 1e6, 3)


async def lock_run(bench, p, rate, case, scale=1.0, loop=None, expect_lock=True, count_errors=(0, 0),
                   time_limit=True):
    """Enable, run to lock and hold, and check the choices against the model."""
    loop = loop or AnalogLoop(p, seed=SEED)
    if scale != 1.0:
        loop.shift_bands(scale)
    await bench.reset()
    bench.start(loop, rate)
    s = await bench.run_until(lambda s: s["lock"] or s["cal_fail"], RUN_LIMIT)
    locked = s["lock"]
    if locked:
        hold_end = bench.cycle + HOLD_CYCLES
        await bench.run_until(lambda s: not s["lock"], hold_end)
    s = bench.status
    low, high = bench.counts()
    lock_cycle = bench.first(lambda s: s["lock"])
    case.facts.update(band=s["band"], icp=s["icp"], count_vlo=low, count_vhi=high, cal_fail=s["cal_fail"],
                      lock_us=us(lock_cycle))
    if not expect_lock:
        return s

    # status
    case.check(not s["cal_fail"], "cal_fail set")
    case.check(lock_cycle is not None, f"no lock within {us(RUN_LIMIT):.1f} us")
    if lock_cycle is not None:
        if time_limit:
            case.check(us(lock_cycle) <= LOCK_LIMIT_US, f"lock at {us(lock_cycle):.2f} us, over {LOCK_LIMIT_US} us")
        case.check(s["lock"] and not s["lol"], f"lock not held for {HOLD_CYCLES} cycles")
    early = [c for c, t in bench.trace if t["lock"] and not t["loop_en"]]
    case.check(not early, f"lock high with loop_en low at cycle {early[:1]}")
    wrong = sequence.bypass_errors(bench.trace)
    case.check(not wrong, f"filter_bypass not high exactly in BIAS and RING at cycle {wrong[:1]}")
    wrong = sequence.force_errors(bench.trace)
    case.check(not wrong, f"force or vsel wrong for the state at cycle {wrong[:1]}")

    # band choice, counts and pump code
    if s["cal_fail"]:
        return s
    choice = sequence.expected_band(p, rate, scale)
    case.facts["bracket"] = choice["bracket"]
    case.check(s["band"] in choice["acceptable"],
               f"band {s['band']} chosen, nearer band is {choice['nearer']} (bracket {choice['bracket']})")
    expect_low = sequence.expected_count(p, s["band"], "vlo", rate, sequence.GAIN_CYCLES, scale,
                                         sequence.GAIN_EDGES)
    expect_high = sequence.expected_count(p, s["band"], "vhi", rate, sequence.GAIN_CYCLES, scale,
                                          sequence.GAIN_EDGES)
    expect_low += count_errors[0]
    expect_high += count_errors[1]
    tolerance = sequence.GAIN_TOLERANCE
    case.check(abs(low - expect_low) <= tolerance, f"vlo count {low}, model gives {expect_low:.2f}")
    case.check(abs(high - expect_high) <= tolerance, f"vhi count {high}, model gives {expect_high:.2f}")
    for state, total in (("GAIN_LOW", low), ("GAIN_HIGH", high)):
        rising, falling = bench.edge_counts.get(state, (None, None))
        case.facts[f"{state.lower()}_edges"] = [rising, falling]
        if count_errors == (0, 0):
            case.check(rising is not None and rising + falling == total and abs(rising - falling) <= 1,
                       f"{state} rising {rising} and falling {falling} do not make the count {total}")
    case.check(s["icp"] == sequence.pump_code(high - low),
               f"icp {s['icp']}, rule gives {sequence.pump_code(high - low)} from {high} - {low}")
    return s


def make_cases():
    """Every case as (name, coroutine function)."""
    cases = []

    # lock at each corner and rate
    for corner in CORNERS:
        for rate in RATES:
            async def lock(bench, case, corner=corner, rate=rate):
                await lock_run(bench, load(corner), rate, case)
            cases.append((f"lock_{corner}_n{rate}", lock))

    # band grid shifted across one spacing
    for rate in RATES:
        for k in range(GRID_STEPS):
            async def grid(bench, case, rate=rate, k=k):
                p = load("tt")
                scale = sequence.grid_shift(p, rate, k / GRID_STEPS)
                case.facts["scale"] = scale
                await lock_run(bench, p, rate, case, scale)
            cases.append((f"grid_n{rate}_step{k}", grid))

    # band 1 at 2.75 GHz and band 0 at 3.09 GHz at vmid
    async def band_zero(bench, case):
        p = sequence.two_bands(load("tt"), 3.09e9, 2.75e9)
        await lock_run(bench, p, 28, case)
        case.check(bench.status["band"] == 1, f"band {bench.status['band']} kept, band 1 is nearer")
    cases.append(("r1_band_zero_counted", band_zero))

    # band 0 nearer than band 1
    async def band_zero_nearer(bench, case):
        p = sequence.two_bands(load("tt"), 2.86e9, 2.62e9)
        await lock_run(bench, p, 28, case)
        case.check(bench.status["band"] == 0, f"band {bench.status['band']} kept, band 0 is nearer")
    cases.append(("r1_band_zero_kept", band_zero_nearer))

    # calibration that cannot succeed
    for name, side in (("cal_fail_too_slow", "slow"), ("cal_fail_too_fast", "fast")):
        async def cal_fail(bench, case, side=side):
            p = load("tt")
            scale = sequence.out_of_range(p, 28, side)
            case.facts["scale"] = scale
            s = await lock_run(bench, p, 28, case, scale, expect_lock=False)
            fail_cycle = bench.first(lambda s: s["cal_fail"])
            case.check(fail_cycle is not None, "cal_fail never set")
            if fail_cycle is None:
                return
            await bench.run_until(lambda s: False, bench.cycle + 100)
            s = bench.status
            case.check(s["cal_fail"] and s["state"] == "FAILED", f"sequence left the failed state ({s['state']})")
            case.check(not s["loop_en"] and not s["force"], "loop_en or force high after cal_fail")
            case.check(not any(t["lock"] for _, t in bench.trace), "lock asserted")
            case.facts["cal_fail_us"] = us(fail_cycle)
        cases.append((name, cal_fail))

    # output 0.5 % slow with vctrl at its limit after lock
    async def slip(bench, case):
        p = load("tt")
        loop = AnalogLoop(p, seed=SEED)
        s = await lock_run(bench, p, 28, case, loop=loop)
        if not s["lock"]:
            case.check(False, "no lock before the slip")
            return
        shift = bench.cycle
        loop.vctrl_limit(0.3, loop.vctrl)
        loop.shift_bands(0.995)
        await bench.run_until(lambda s: s["lol"], shift + 400)
        lol_cycle = bench.first(lambda s: s["lol"], shift)
        case.check(lol_cycle is not None, "lol not set within 4 us of the slip")
        if lol_cycle is None:
            return
        case.facts["lol_after_us"] = us(lol_cycle - shift)
        case.check(not bench.status["lock"], "lock still high with lol")
        await bench.run_until(lambda s: s["state"] == "SEARCH", lol_cycle + 100)
        restart = bench.first(lambda s: s["state"] == "SEARCH", lol_cycle)
        case.check(restart is not None, "no restart at the band search after the loss of lock")
        case.check(all(t["bias_en"] for c, t in bench.trace if c >= shift), "bias dropped at the restart")
        case.check(not any(t["filter_bypass"] for c, t in bench.trace if c >= shift),
                   "filter_bypass high at the restart")
    cases.append(("r2_slip_sets_lol", slip))

    # output 4 % slow with vctrl at its limit from release
    async def no_lock(bench, case):
        p = load("tt")
        loop = AnalogLoop(p, seed=SEED)
        await bench.reset()
        bench.start(loop, 28)
        s = await bench.run_until(lambda s: s["loop_en"] or s["cal_fail"], RUN_LIMIT)
        if not s["loop_en"]:
            case.check(False, "no release")
            return
        release = bench.cycle

        # cap vctrl at vmid, where the force left it, since the first pump cycle may already have moved it up
        loop.vctrl_limit(0.3, p["taps_v"]["vmid"])
        loop.shift_bands(0.96)
        limit = release + sequence.ACQUIRE_LIMIT + 20
        await bench.run_until(lambda s: s["lol"], limit)
        lol_cycle = bench.first(lambda s: s["lol"], release)
        case.check(lol_cycle is not None, f"lol not set within {sequence.ACQUIRE_LIMIT + 20} cycles of release")
        case.check(not any(t["lock"] for _, t in bench.trace), "lock asserted")
        if lol_cycle is None:
            return
        case.facts["lol_after_release_us"] = us(lol_cycle - release)
        case.check(lol_cycle - release >= sequence.ACQUIRE_LIMIT - 5,
                   f"lol {lol_cycle - release} cycles after release, before the acquisition limit")
        await bench.run_until(lambda s: False, lol_cycle + 5)
        case.check(bench.status["state"] == "SEARCH" and bench.status["bias_en"],
                   f"state {bench.status['state']} after the acquisition limit, expected a restart at the band search")
    cases.append(("acquire_limit_sets_lol", no_lock))

    # rate write from N = 20 to 28
    async def rate_write(bench, case):
        p = load("tt")
        s = await lock_run(bench, p, 20, case)
        if not s["lock"]:
            case.check(False, "no lock at N = 20")
            return
        write = bench.cycle
        bench.write(0x0, sequence.NSEL[28])
        await bench.run_until(lambda s: s["lock"] and s["nsel"] == sequence.NSEL[28], write + RUN_LIMIT)
        drop = bench.first(lambda s: not s["lock"], write)
        relock = bench.first(lambda s: s["lock"] and s["nsel"] == sequence.NSEL[28], write)
        case.check(drop is not None and drop - write <= 3, f"lock did not drop at the rate write ({drop})")
        case.check(relock is not None, "no lock at N = 28 after the write")
        if relock is not None:
            case.facts["relock_us"] = us(relock - write)
            case.check(us(relock - write) <= LOCK_LIMIT_US, f"relock {us(relock - write):.2f} us after the write")
        case.check(all(t["bias_en"] for c, t in bench.trace if c >= write), "bias dropped at the rate write")
        calibrating = [c for c, t in bench.trace if c > write and t["lock"] and not t["loop_en"]]
        case.check(not calibrating, "lock high during recalibration")
    cases.append(("dr8_rate_write", rate_write))

    # one fdiv pulse added to one gain count and removed from the other
    pulse = sequence.GAIN_EDGES
    for name, errors in (("dr7_count_error_low_up", (pulse, -pulse)), ("dr7_count_error_low_down", (-pulse, pulse))):
        async def count_error(bench, case, errors=errors):
            p = load("ff")
            reference = Case("reference")
            await lock_run(bench, p, 28, reference)
            base_low, base_high = bench.counts()
            bench.hook = sequence.CountError(errors)
            await lock_run(bench, p, 28, case, count_errors=errors)
            bench.hook = None
            low, high = bench.counts()
            case.check((low - base_low, high - base_high) == errors,
                       f"counts {low}, {high} against {base_low}, {base_high} without the error")
            case.facts.update(reference_counts=[base_low, base_high])
        cases.append((name, count_error))

    # a window that reads inside while the loop is open must not lock
    async def open_window(bench, case):
        p = load("tt")
        bench.inwin_override = lambda s, inwin: 1 if not s["loop_en"] else inwin
        await lock_run(bench, p, 24, case)
        bench.inwin_override = None
        release = bench.first(lambda s: s["loop_en"])
        lock = bench.first(lambda s: s["lock"])
        case.check(release is not None and lock is not None and lock > release + 30,
                   f"lock at cycle {lock}, release at {release}")
    cases.append(("dr21_lock_low_in_calibration", open_window))

    # vtoi's filter bypass and the force through start-up, a restart, enable low and a reset
    async def filter_bypass(bench, case):
        dut = bench.dut
        p = load("tt")
        await bench.reset()
        case.check(int(dut.filter_bypass.value) == 0, "filter_bypass not low after reset")
        case.check(int(dut.force_out.value) == 0, "force not low after reset")

        # idle with enable low
        for _ in range(10):
            await FallingEdge(dut.clk)
            case.check(int(dut.filter_bypass.value) == 0, "filter_bypass high in IDLE")
            case.check(int(dut.force_out.value) == 0, "force high in IDLE")

        # start-up to lock, noting when the gate first opens
        bench.start(AnalogLoop(p, seed=SEED), 28)
        gate_cycle = None
        while bench.cycle < RUN_LIMIT:
            s = await bench.step()
            if gate_cycle is None and int(dut.ctrl.gate.value):
                gate_cycle = bench.cycle
            if s["lock"] or s["cal_fail"]:
                break
        case.check(bench.status["lock"], "no lock after start-up")
        bias_rise = bench.first(lambda s: s["bias_en"])
        bypass_rise = bench.first(lambda s: s["filter_bypass"])
        search = bench.first(lambda s: s["state"] == "SEARCH")
        case.check(bias_rise is not None and bypass_rise == bias_rise,
                   f"filter_bypass rose at cycle {bypass_rise}, bias_en at {bias_rise}")
        ring = [c for c, t in bench.trace if t["state"] == "RING"]
        case.check(bool(ring) and bench.first(lambda s: not s["filter_bypass"], ring[0]) == search,
                   f"filter_bypass did not fall as SEARCH began at cycle {search}")
        settling = [t for c, t in bench.trace if t["state"] == "SEARCH" and t["phase"] == "SETTLE"]
        case.check(bool(settling) and not settling[0]["filter_bypass"], "filter_bypass high in the first settling")
        wrong = sequence.bypass_errors(bench.trace)
        case.check(not wrong, f"filter_bypass not high exactly in BIAS and RING at cycle {wrong[:1]}")

        # force from the first cycle of RING, at vmid, and never in BIAS
        force_rise = bench.first(lambda s: s["force"])
        case.check(bool(ring) and force_rise == ring[0],
                   f"force rose at cycle {force_rise}, RING began at {ring[:1]}")
        case.check(not any(t["force"] for c, t in bench.trace if t["state"] in ("IDLE", "BIAS")),
                   "force high in IDLE or BIAS")
        case.check(all(t["force"] and t["vsel"] == 0 for c, t in bench.trace if t["state"] == "RING"),
                   "force low or vsel not 00 in RING")
        wrong = sequence.force_errors(bench.trace)
        case.check(not wrong, f"force or vsel wrong for the state at cycle {wrong[:1]}")
        if bias_rise is not None and gate_cycle is not None:
            case.facts["first_gate_cycles"] = gate_cycle - bias_rise
            case.check(gate_cycle - bias_rise == sequence.FIRST_GATE_CYCLES,
                       f"first gate {gate_cycle - bias_rise} cycles after bias_en, "
                       f"expected {sequence.FIRST_GATE_CYCLES}")
        else:
            case.check(False, "bias_en or the first gate never rose")

        # restart by a rate write
        write = bench.cycle
        bench.write(0x0, sequence.NSEL[20])
        await bench.run_until(lambda s: s["lock"] and s["nsel"] == sequence.NSEL[20], write + RUN_LIMIT)
        case.check(bench.first(lambda s: s["state"] == "SEARCH", write) is not None, "no restart after the rate write")
        case.check(bench.status["lock"], "no lock after the rate write")
        case.check(not any(t["filter_bypass"] for c, t in bench.trace if c >= write),
                   "filter_bypass high after the rate write")
        case.check(not any(t["state"] == "RING" for c, t in bench.trace if c >= write), "RING again after the rate write")
        wrong = sequence.force_errors([(c, t) for c, t in bench.trace if c >= write])
        case.check(not wrong, f"force or vsel wrong for the state after the rate write at cycle {wrong[:1]}")

        # enable low, then again in RING
        dut.enable.value = 0
        low = bench.cycle
        await bench.run_until(lambda s: False, low + 20)
        case.check(bench.status["state"] == "IDLE", f"state {bench.status['state']} with enable low")
        case.check(not any(t["filter_bypass"] for c, t in bench.trace if c > low),
                   "filter_bypass high with enable low")
        dut.enable.value = 1
        s = await bench.run_until(lambda s: s["state"] == "RING", bench.cycle + 200)
        case.check(s["filter_bypass"], "filter_bypass low in RING after enable")
        case.check(s["force"] and s["vsel"] == 0, "force low or vsel not 00 in RING after enable")
        dut.enable.value = 0
        s = await bench.step()
        case.check(s["state"] == "IDLE" and not s["filter_bypass"],
                   "filter_bypass still high after enable fell in RING")
        case.check(not s["force"], "force still high after enable fell in RING")

        # reset in RING with enable high
        dut.enable.value = 1
        s = await bench.run_until(lambda s: s["state"] == "RING", bench.cycle + 200)
        case.check(s["filter_bypass"], "filter_bypass low in RING after enable")
        dut.rst_n.value = 0
        await Timer(1, "ns")
        case.check(int(dut.filter_bypass.value) == 0, "filter_bypass still high 1 ns into reset")
        case.check(int(dut.force_out.value) == 0, "force still high 1 ns into reset")
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        dut.enable.value = 0
        await FallingEdge(dut.clk)
        case.check(int(dut.filter_bypass.value) == 0, "filter_bypass high after reset")
        case.check(int(dut.force_out.value) == 0, "force high after reset")
        wrong = sequence.bypass_errors(bench.trace)
        case.check(not wrong, f"filter_bypass not high exactly in BIAS and RING at cycle {wrong[:1]}")
    cases.append(("dr59_filter_bypass", filter_bypass))

    return cases


CASES = make_cases()


async def registers(bench, case):
    """Reset values, write and read back through the bus."""
    dut = bench.dut
    await bench.reset()

    async def access(address, value=None):
        await FallingEdge(dut.clk)
        dut.sel.value = 1
        dut.addr.value = address
        dut.we.value = int(value is not None)
        if value is not None:
            dut.wdata.value = value
        await Timer(1, "ns")
        data = int(dut.rdata.value)
        await FallingEdge(dut.clk)
        dut.sel.value = 0
        dut.we.value = 0
        return data

    for address, reset in sequence.RESET_VALUES.items():
        data = await access(address)
        case.check(data == reset, f"register {address:#x} reads {data:#x} after reset, expected {reset:#x}")
    for address, reset in sequence.RESET_VALUES.items():
        if address == 0x0:
            continue
        await access(address, 0x5A)
        data = await access(address)
        expected = reset if address not in sequence.WRITABLE else 0x5A & sequence.WRITABLE[address]
        case.check(data == expected, f"register {address:#x} reads {data:#x} after writing 0x5a, expected {expected:#x}")
    await access(0x0, 0x1)
    await access(0x0, 0x3)
    data = await access(0x0)
    case.check(data == 0x1, f"rate reads {data:#x} after a write of 3, expected it ignored")
    dut.sel.value = 0


CASES.insert(0, ("registers", registers))


@cocotb.test()
async def cases(dut):
    """Run every selected case and write the results."""
    wanted = os.environ.get("LOGIC_CASES")
    wanted = set(wanted.split(",")) if wanted else None
    results = []
    for name, function in CASES:
        if wanted is not None and name not in wanted:
            continue
        bench = Bench(dut)
        case = Case(name)
        started = time.process_time()
        try:
            await function(bench, case)
        except Exception as error:  # a crashed case is a failed case
            case.problems.append(f"{type(error).__name__}: {error}")
        result = case.result()
        result["cpu_s"] = round(time.process_time() - started, 2)
        results.append(result)
        verdict = "pass" if result["passed"] else "FAIL"
        print(f"logic case {name}: {verdict} ({result['cpu_s']} CPU-s) {'; '.join(case.problems)}", flush=True)
    with open(os.environ["LOGIC_OUT"], "w") as handle:
        json.dump({"cases": results}, handle, indent=1)


@cocotb.test()
async def record(dut):
    """Lock at every rate with one parameter file and write what the logic chose."""
    p = params.load(os.environ["LOGIC_PARAMS"])
    rates = []
    for rate in RATES:
        bench = Bench(dut)
        case = Case(f"n{rate}")
        # the lock time is the model bench's figure, so it is not judged here
        await lock_run(bench, p, rate, case, time_limit=False)
        ends = sequence.step_ends(bench.trace)
        s = bench.status
        low, high = bench.counts()
        rates.append({
            "n": rate, "band": s["band"], "icp": s["icp"], "count_vlo": low, "count_vhi": high,
            "cal_fail": bool(s["cal_fail"]), "locked": case.facts["lock_us"] is not None,
            "times_us": {step: us(cycle) for step, cycle in ends.items()},
            "problems": case.problems,
        })
        print(f"record N = {rate}: band {s['band']} icp {s['icp']} counts {low} {high} "
              f"lock {case.facts['lock_us']} us", flush=True)
    with open(os.environ["LOGIC_OUT"], "w") as handle:
        json.dump({"params": os.environ["LOGIC_PARAMS"], "rates": rates}, handle, indent=1)
