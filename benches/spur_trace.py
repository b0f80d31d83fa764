#!/usr/bin/env python3
"""Lock offset trace"""
import argparse
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
# the model package first, because the bench folder holds a model.py of its own
sys.path.insert(0, ROOT)
from model import fit  # noqa: E402, I001

import numpy as np  # noqa: E402

import measure  # noqa: E402
import spur  # noqa: E402
import thermal  # noqa: E402
from corner_header import CORNERS  # noqa: E402
from run_deck import prepare  # noqa: E402

# supplies and bias with the diode loads, exactly as the pump bench's lock deck has them
FRONT = spur.LOCK_DECK.split("* pump code {code}")[0]
FORCE_LINE = "xforce forcec forcez vmid vlo vhi 0 0 0 vdda 0 vcforce"
LOCKDET_LINES = ("xlockdet qup qdn ref inwin vddd 0 lockdet", ".ic v(xlockdet.xcapture.net6)={vdd_logic}")
LOCK_WAVE = "wrdata {wave} v(vctrl) v(vz) i(vpump) i(vforcec) i(vforcez) v(ref) v(fb)"
EXTRA_NAMES = ["v(up)", "v(upb)", "v(dn)", "v(dnb)"]
PUMP_LINE = "xcp up upb dn dnb ic0 ic1 ic2 ic3 ic4 vddd ib_cp pout vdda vddd 0 cpump"
FOLLOWER_LINE = "xfol vctrl dump dump ibias vbp vdda vss cpump_ota"

SWEEP = (0.5, 1.3, 0.05)
STATES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0), "both": (1, 0, 1, 0), "off": (0, 1, 0, 1)}
WIDTHS = (0.4e-9, 0.8e-9, 1.6e-9)
SIDES = {"both": ("up", "upb", "dn", "dnb"), "up": ("up", "upb"), "dn": ("dn", "dnb")}
PULSE_START = 2e-9
PULSE_EDGE = 50e-12
PULSE_CYCLES = 6
PULSE_MEASURED = 3
# the pulse window of a cycle opens this long before the reference edge and closes this long after it
PULSE_LEAD = 0.3e-9
PULSE_TAIL = 2.5e-9


# measurements

def split_cycles(t, current, edges, period, lead=PULSE_LEAD, tail=PULSE_TAIL):
    """Charge of each whole cycle, [edge - lead, edge - lead + period),
    split into the pulse window [edge - lead, edge + tail] and the quiet
    rest, with the quiet window's mean current. Returns rows of
    (edge, total, pulse, quiet, quiet current). A cycle that is not
    wholly inside the trace raises."""
    t, current = measure._trace(t, current)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("no reference edges to split the cycles at")
    if not (math.isfinite(period) and period > lead + tail):
        raise ValueError(f"period {period} must be longer than the pulse window")
    rows = []
    for edge in edges:
        start, stop = edge - lead, edge - lead + period
        pulse = spur.window_charge(t, current, start, edge + tail)
        quiet = spur.window_charge(t, current, edge + tail, stop)
        rows.append((float(edge), pulse + quiet, pulse, quiet, quiet / (stop - edge - tail)))
    return rows


def high_widths(t, v, level, edges, reach=2e-9):
    """Width of the high pulse of v that starts within reach after each edge."""
    found = fit.pulses(t, v, level)
    widths = []
    for edge in edges:
        near = [width for start, width in found if edge - 0.2e-9 <= start <= edge + reach]
        if len(near) != 1:
            raise ValueError(f"{len(near)} pulses near the edge at {edge:.4e} s, one expected")
        widths.append(near[0])
    return widths


def charge_line(widths, charges):
    """Straight line through (width, charge) points of equal UP and DN
    pulses: the slope is the net current UP minus DN while both are on,
    the intercept the charge of the switching edges."""
    widths = np.asarray(widths, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if widths.shape != charges.shape or widths.size < 2:
        raise ValueError("the charge line needs two or more (width, charge) points")
    if not (np.all(np.isfinite(widths)) and np.all(np.isfinite(charges))):
        raise ValueError("a width or charge is not a finite number")
    if np.ptp(widths) <= 0:
        raise ValueError("the widths must not all be equal")
    slope, intercept = np.polyfit(widths, charges, 1)
    return float(slope), float(intercept)


def offset_for(charge, current):
    """Static offset (s) that cancels a net charge a cycle with the pump's
    current: positive is fdiv late, which adds UP charge."""
    if not (math.isfinite(charge) and math.isfinite(current) and current > 0):
        raise ValueError(f"charge {charge} and current {current} must be finite, the current positive")
    return -charge / current


# decks

# one side's steering pair parked, its current to the dump node; up_half also halves the PMOS pair
PARKED = {
    "up": (("xsnv vctrl gdn sn vss", "xsnv vctrl vss sn vss"), ("xsnd dump gdnd sn vss", "xsnd dump vddd sn vss")),
    "dn": (("xspv vctrl gup sp sp", "xspv vctrl vddd sp sp"), ("xspd dump gupd sp sp", "xspd dump vss sp sp")),
}
PARKED["up_half"] = PARKED["up"] + (
    ("xspv vctrl gup sp sp sg13_hv_pmos w=120u l=0.45u ng=8", "xspv vctrl gup sp sp sg13_hv_pmos w=60u l=0.45u ng=4"),
    ("xspd dump gupd sp sp sg13_hv_pmos w=120u l=0.45u ng=8", "xspd dump gupd sp sp sg13_hv_pmos w=60u l=0.45u ng=4"))
VARIANTS = ("both",) + tuple(PARKED)
HELD_DECK = """{front}
{code_levels}

* release the phase detector after the operating point
ven ens 0 pulse(0 {vdd_logic} 0.5n {edge} {edge} 1 2)
ren ens en 200

* reference and fdiv together every 10 ns
vref refs 0 pulse(0 {vdd_logic} {first} {edge} {edge} {high} {period})
rref refs ref 200
vfb fbs 0 pulse(0 {vdd_logic} {first} {edge} {edge} {high} {period})
rfb fbs fb 200

xpfd ref fb en up upb dn dnb qup qdn vddd 0 pfd
xlockdet qup qdn ref inwin vddd 0 lockdet
{pump}
vpump pout vctrl 0
vhold vctrl 0 {vctrl}
.ic v(xlockdet.xcapture.net6)={vdd_logic}
{thermal}
.options method=trap reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""


def pump_copy(name, replace):
    """spice/cpump.sp as a subcircuit of another name, with lines replaced."""
    with open(os.path.join(ROOT, "spice", "cpump.sp")) as handle:
        pump = handle.read()
    for old, new in replace:
        if old not in pump:
            raise RuntimeError(f"spice/cpump.sp no longer holds '{old}'")
        pump = pump.replace(old, new)
    return pump.replace(".subckt cpump ", f".subckt {name} ").replace(".ends cpump", f".ends {name}")


def held(run_dir, header, netlist, vdd, vdd_logic, code, vctrls, side="both", cycles=PULSE_CYCLES):
    """Net charge a cycle into a held vctrl with the PFD's own pulses at
    zero offset, on both sides or on one, the other side's steering pair
    parked (its current to the dump node, its drivers still switching).
    Returns the mean of the last measured cycles at each vctrl."""
    if side not in VARIANTS:
        raise ValueError(f"side {side!r} is not one of {', '.join(VARIANTS)}")
    stop = spur.FIRST_EDGE - spur.CYCLE_LEAD + cycles * spur.REF_PERIOD
    pump = PUMP_LINE
    if side != "both":
        pump = pump_copy("cpump_" + side, PARKED[side]) + "\n" + PUMP_LINE.replace(" cpump", " cpump_" + side)
    runs, waves = [], []
    for vctrl in vctrls:
        wave = fit.fresh(run_dir, f"held_{side}_{vctrl:.4f}.txt")
        waves.append(wave)
        runs += [f"alter vhold dc = {vctrl:.5f}", f"tran 10p {stop:.4e} 0 20p", f"wrdata {wave} i(vpump)", "destroy all"]
    text = HELD_DECK.format(front=front(f"pump held, code {code}", header, netlist, vdd, vdd_logic),
                            code_levels=code_levels(code, vdd_logic), vdd_logic=vdd_logic, edge=f"{spur.EDGE:.3e}",
                            first=f"{spur.FIRST_EDGE:.4e}", high=f"{spur.HIGH:.4e}", period=f"{spur.REF_PERIOD:.4e}",
                            pump=pump, vctrl=f"{vctrls[0]:.5f}", thermal=bias_nodeset(netlist), runs="\n".join(runs))
    spur.run(run_dir, f"held_{side}", text)
    edges = spur.FIRST_EDGE + spur.REF_PERIOD * np.arange(cycles)
    charges = []
    for wave in waves:
        t, vectors = measure.read_wrdata(wave, ["i(vpump)"])
        rows = split_cycles(t, vectors["i(vpump)"], edges, spur.REF_PERIOD, lead=spur.CYCLE_LEAD)
        if len(rows) < PULSE_MEASURED:
            raise RuntimeError(f"{wave}: {len(rows)} whole cycles, {PULSE_MEASURED} needed")
        charges.append(float(np.mean([row[1] for row in rows[-PULSE_MEASURED:]])))
    return charges


def ideal_follower(deck):
    """The deck with its pump replaced by a copy whose dump node is an ideal
    copy of vctrl, which takes out the follower's offset and its recovery."""
    with open(os.path.join(ROOT, "spice", "cpump.sp")) as handle:
        pump = handle.read()
    for line in (".subckt cpump ", FOLLOWER_LINE, ".ends cpump"):
        if line not in pump:
            raise RuntimeError(f"spice/cpump.sp no longer holds '{line.strip()}'")
    if PUMP_LINE not in deck:
        raise RuntimeError("the deck no longer holds the pump line this variant replaces")
    pump = pump.replace(".subckt cpump ", ".subckt cpump_ideal ").replace(".ends cpump", ".ends cpump_ideal")
    pump = pump.replace(FOLLOWER_LINE, "efol dump vss vctrl vss 1")
    deck = deck.replace(PUMP_LINE, PUMP_LINE.replace(" cpump", " cpump_ideal"))
    return deck.replace("\n.end\n", "\n" + pump + "\n.end\n")


def front(title, header, netlist, vdd, vdd_logic):
    return FRONT.format(title=title, header=header, netlist=netlist, vdd=vdd, vdd_logic=vdd_logic)


def code_levels(code, vdd_logic):
    return "\n".join(f"vic{k} ic{k} 0 {vdd_logic * ((code >> k) & 1):.4f}" for k in range(5))


def bias_nodeset(netlist):
    return thermal.nodeset(thermal.read_with_includes(netlist), "bias", "xbias")


def currents(run_dir, header, netlist, vdd, vdd_logic, code, vctrl, sweep=SWEEP):
    """The pump's current into a held vctrl, swept over the window, in each
    static state of its steering gates, and the loop filter's own DC
    current at vctrl. Returns (vctrl, {state: current}, {state: dump less
    vctrl}, filter current)."""
    start, stop, step = sweep
    values = fit.fresh(run_dir, "currents.values")
    lines = [front(f"pump currents, code {code}", header, netlist, vdd, vdd_logic), code_levels(code, vdd_logic)]
    lines += [f"v{pin} {pin} 0 0" for pin in ("up", "upb", "dn", "dnb")]
    lines += ["xcp up upb dn dnb ic0 ic1 ic2 ic3 ic4 vddd ib_cp vctrl vdda vddd 0 cpump",
              f"vhold vctrl 0 {start}", f"vfilter fctrl 0 {vctrl:.5f}", "xfilter fctrl fz 0 lfilter",
              bias_nodeset(netlist), ".control", "set wr_singlescale", "set wr_vecnames",
              "op", f'echo "fit: filter = $&i(vfilter)" >> {values}', "destroy all"]
    waves = {}
    for state, levels in STATES.items():
        waves[state] = fit.fresh(run_dir, f"currents_{state}.txt")
        lines += [f"alter v{pin} dc = {vdd_logic * level:.4f}" for pin, level in zip(("up", "upb", "dn", "dnb"), levels)]
        lines += [f"dc vhold {start} {stop} {step}", f"wrdata {waves[state]} i(vhold) v(xcp.dump)", "destroy all"]
    lines += [".endc", ".end"]
    spur.run(run_dir, "currents", "\n".join(lines))
    found, dump, scale = {}, {}, None
    for state, wave in waves.items():
        swept, vectors = measure.read_wrdata(wave, ["i(vhold)", "v(xcp.dump)"])
        if scale is not None and not np.allclose(swept, scale):
            raise RuntimeError(f"{wave}: the sweep differs from the first state's")
        scale = swept
        found[state] = vectors["i(vhold)"]
        dump[state] = vectors["v(xcp.dump)"] - swept
    return scale, found, dump, fit.read_values(fit.read_text(values), ["filter"])["filter"]


def pulses(run_dir, header, netlist, vdd, vdd_logic, code, vctrl, widths=WIDTHS, ideal=False, side="both"):
    """Net charge a cycle into a held vctrl from ideal pulses of each width
    on UP and DN together or on one side alone (the other held off), the
    mean of the last measured cycles."""
    if side not in SIDES:
        raise ValueError(f"side {side!r} is not one of {', '.join(SIDES)}")
    period = spur.REF_PERIOD
    stop = PULSE_START + PULSE_CYCLES * period - PULSE_LEAD
    lines = [front(f"pump pulses, code {code}", header, netlist, vdd, vdd_logic), code_levels(code, vdd_logic)]
    high, low = f"{vdd_logic:.4f}", "0"
    levels = (("up", (high, low)), ("upb", (low, high)), ("dn", (high, low)), ("dnb", (low, high)))
    for pin, (on, off) in levels:
        if pin in SIDES[side]:
            lines.append(f"v{pin} {pin} 0 pulse({off} {on} {PULSE_START:.4e} {PULSE_EDGE:.3e} {PULSE_EDGE:.3e} "
                         f"{widths[0]:.4e} {period:.4e})")
        else:
            lines.append(f"v{pin} {pin} 0 {off}")
    lines += [PUMP_LINE, "vpump pout vctrl 0",
              f"vhold vctrl 0 {vctrl:.5f}", bias_nodeset(netlist), ".options method=trap reltol=1e-4",
              ".control", "set wr_singlescale", "set wr_vecnames"]
    waves = []
    for width in widths:
        wave = fit.fresh(run_dir, f"pulses_{vctrl:.4f}_{side}_{width * 1e12:.0f}" + ("_ideal" if ideal else "") + ".txt")
        waves.append(wave)
        for pin, (on, off) in [(pin, level) for pin, level in levels if pin in SIDES[side]]:
            lines.append(f"alter @v{pin}[pulse] = [ {off} {on} {PULSE_START:.4e} {PULSE_EDGE:.3e} {PULSE_EDGE:.3e} "
                         f"{width:.4e} {period:.4e} ]")
        lines += [f"tran 10p {stop:.4e} 0 20p", f"wrdata {wave} i(vpump)", "destroy all"]
    lines += [".endc", ".end"]
    text = "\n".join(lines) + "\n"
    tag = f"{vctrl:.4f}_{side}" + ("_ideal" if ideal else "")
    spur.run(run_dir, f"pulses_{tag}", ideal_follower(text) if ideal else text)
    charges = []
    edges = PULSE_START + period * np.arange(PULSE_CYCLES)
    for wave in waves:
        t, vectors = measure.read_wrdata(wave, ["i(vpump)"])
        rows = split_cycles(t, vectors["i(vpump)"], edges, period)
        if len(rows) < PULSE_MEASURED:
            raise RuntimeError(f"{wave}: {len(rows)} whole cycles, {PULSE_MEASURED} needed")
        charges.append(float(np.mean([row[1] for row in rows[-PULSE_MEASURED:]])))
    return charges


def lock_text(header, netlist, vdd, vdd_logic, code, vctrl, vtoi_input, wave, force=True, ideal=False,
              lockdet=True):
    """The pump bench's lock deck at a given start vctrl, with or without
    the idle vcforce or lockdet, with UP and DN written out as well."""
    levels = code_levels(code, vdd_logic)
    stop = spur.FIRST_EDGE - spur.CYCLE_LEAD + spur.MAX_CYCLES * spur.REF_PERIOD
    text = spur.LOCK_DECK.format(
        title=f"code {code}", header=header, netlist=netlist, vdd=vdd, vdd_logic=vdd_logic, code=code,
        code_levels=levels, edge=f"{spur.EDGE:.3e}", first=f"{spur.FIRST_EDGE:.4e}", high=f"{spur.HIGH:.4e}",
        period=f"{spur.REF_PERIOD:.4e}", vtoi_input=f"{vtoi_input:.4e}", vctrl=f"{vctrl:.5f}",
        thermal=bias_nodeset(netlist), stop=f"{stop + 0.1e-9:.6e}", max_step=f"{spur.MAX_STEP:.3e}",
        control=spur.lock_control(vdd_logic, spur.SLOPE_PER_CODE * code, wave))
    written = LOCK_WAVE.format(wave=wave)
    if written not in text:
        raise RuntimeError("the pump bench's lock deck no longer writes the trace this run extends")
    text = text.replace(written, written + " " + " ".join(EXTRA_NAMES))
    if not force:
        if FORCE_LINE not in text:
            raise RuntimeError("the pump bench's lock deck no longer holds the idle vcforce line")
        text = text.replace(FORCE_LINE, "* vcforce left out")
    if ideal:
        text = ideal_follower(text)
    if not lockdet:
        for line in LOCKDET_LINES:
            line = line.format(vdd_logic=vdd_logic)
            if line not in text:
                raise RuntimeError(f"the pump bench's lock deck no longer holds '{line}'")
            text = text.replace(line, "* lockdet left out")
    return text


def lock_variant(run_dir, header, netlist, vdd, vdd_logic, code, vctrl, vtoi_input, force=True, ideal=False,
                 lockdet=True, name="lock"):
    """The lock run of lock_text, its search's trail and the bench's own
    check of the held cycles, with each cycle's charge split, the charge
    that vcforce delivers into vctrl and vz in the last cycle and the UP and
    DN widths of the last cycle."""
    wave = fit.fresh(run_dir, name + ".txt")
    text = lock_text(header, netlist, vdd, vdd_logic, code, vctrl, vtoi_input, wave, force, ideal, lockdet)
    output = spur.run(run_dir, name, text)
    trail = spur.lock_trail(output)
    t, vectors = measure.read_wrdata(wave, spur.LOCK_NAMES + EXTRA_NAMES)
    locked = spur.locked_cycles(t, vectors, trail, vdd_logic)
    edges = spur.FIRST_EDGE + spur.REF_PERIOD * np.arange(len(trail))
    rows = split_cycles(t, vectors["i(vpump)"], edges, spur.REF_PERIOD, lead=spur.CYCLE_LEAD)
    last = edges[-1:]
    locked.update(
        trail=trail, rows=rows,
        force=-spur.window_charge(t, vectors["i(vforcec)"] + vectors["i(vforcez)"], edges[-1] - spur.CYCLE_LEAD,
                                  edges[-1] - spur.CYCLE_LEAD + spur.REF_PERIOD),
        up=high_widths(t, vectors["v(up)"], vdd_logic / 2, last)[0],
        dn=high_widths(t, vectors["v(dn)"], vdd_logic / 2, last)[0])
    return locked


# reports

def report_currents(scale, found, dump):
    print("trace: vctrl (V)  UP (uA)  DN (uA)  both on (uA)  off (nA)  UP-DN (%)  dump-vctrl off, UP, DN (mV)",
          flush=True)
    for k, volts in enumerate(scale):
        up, dn = found["up"][k], -found["dn"][k]
        print(f"trace: {volts:.3f}  {up * 1e6:8.3f}  {dn * 1e6:8.3f}  {found['both'][k] * 1e6:+8.3f}  "
              f"{found['off'][k] * 1e9:+8.3f}  {200 * (up - dn) / (up + dn):+6.2f}  "
              f"{dump['off'][k] * 1e3:+7.2f} {dump['up'][k] * 1e3:+7.2f} {dump['dn'][k] * 1e3:+7.2f}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("what", choices=["currents", "pulses", "held", "lock"])
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--code", type=int, default=15)
    parser.add_argument("--vctrl", type=float, nargs="+", default=[0.92679])
    parser.add_argument("--vtoi-input", type=float, default=74.96e-15, help="F, the pump bench's vtoi AC run at ss on commit 398bffc")
    parser.add_argument("--kvco-eff", type=float, default=242.02e6, help="Hz/V, the pump bench's at ss on commit 398bffc (403 MHz/V with the whole-load replica)")
    parser.add_argument("--no-force", action="store_true")
    parser.add_argument("--ideal-follower", action="store_true")
    parser.add_argument("--no-lockdet", action="store_true")
    parser.add_argument("--side", choices=VARIANTS, default="both")
    parser.add_argument("--widths", type=float, nargs="+", default=list(WIDTHS), help="s")
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "spur_trace", args.corner))
    header, netlist = prepare(run_dir, args.corner)
    vdd, vdd_logic = CORNERS[args.corner]["vdd"], CORNERS[args.corner]["vdd_logic"]
    print(f"trace: {args.what} at {args.corner}, code {args.code}, in {run_dir}", flush=True)

    try:
        if args.what == "currents":
            scale, found, dump, filtered = currents(run_dir, header, netlist, vdd, vdd_logic, args.code, args.vctrl[0])
            print(f"trace: the loop filter alone draws {-filtered * 1e12:+.3f} pA at {args.vctrl[0]:.4f} V", flush=True)
            report_currents(scale, found, dump)
            for vctrl in args.vctrl:
                at = {state: float(np.interp(vctrl, scale, values)) for state, values in found.items()}
                up, dn = at["up"], -at["dn"]
                print(f"trace: at {vctrl:.4f} V UP {up * 1e6:.3f} uA, DN {dn * 1e6:.3f} uA, both on "
                      f"{at['both'] * 1e6:+.3f} uA, off {at['off'] * 1e9:+.3f} nA", flush=True)
        elif args.what == "pulses":
            for vctrl in args.vctrl:
                charges = pulses(run_dir, header, netlist, vdd, vdd_logic, args.code, vctrl, args.widths,
                                 ideal=args.ideal_follower, side=args.side)
                slope, intercept = charge_line(args.widths, charges)
                print(f"trace: at {vctrl:.4f} V, {args.side} pulses of "
                      f"{', '.join(f'{w * 1e12:.0f}' for w in args.widths)} ps give "
                      f"{', '.join(f'{q * 1e15:+.3f}' for q in charges)} fC, so {slope * 1e6:+.3f} uA "
                      f"while on and {intercept * 1e15:+.3f} fC from the edges", flush=True)
        elif args.what == "held":
            charges = held(run_dir, header, netlist, vdd, vdd_logic, args.code, args.vctrl, args.side)
            for vctrl, charge in zip(args.vctrl, charges):
                print(f"trace: PFD at zero offset, pump {args.side}, vctrl held at "
                      f"{vctrl:.4f} V: {charge * 1e15:+.3f} fC a cycle", flush=True)
        else:
            for vctrl in args.vctrl:
                name = f"lock_{vctrl:.4f}" + ("_noforce" if args.no_force else "") + \
                    ("_ideal" if args.ideal_follower else "") + ("_nolockdet" if args.no_lockdet else "")
                locked = lock_variant(run_dir, header, netlist, vdd, vdd_logic, args.code, vctrl, args.vtoi_input,
                                      force=not args.no_force, ideal=args.ideal_follower, lockdet=not args.no_lockdet,
                                      name=name)
                zero = [charge for _, offset, charge in locked["trail"] if offset == 0]
                if not zero:
                    raise RuntimeError(f"{name}: the search held no cycle at zero offset")
                for edge, total, pulse, quiet, leak in locked["rows"]:
                    print(f"trace: cycle at {edge * 1e9:6.2f} ns: {total * 1e15:+.3f} fC, pulse {pulse * 1e15:+.3f}, "
                          f"quiet {quiet * 1e15:+.4f} fC ({leak * 1e9:+.3f} nA)", flush=True)
                spur_dbc = spur.spur_dbc(args.kvco_eff, locked["ripple"])
                print(f"trace: {name}: offset {locked['offset'] * 1e12:+.2f} ps, zero-offset charge "
                      f"{np.mean(zero) * 1e15:+.3f} fC, vctrl {locked['mean']:.4f} V, UP {locked['up'] * 1e12:.1f} ps, "
                      f"DN {locked['dn'] * 1e12:.1f} ps, vcforce {locked['force'] * 1e15:+.4f} fC a cycle into vctrl and vz, ripple "
                      f"{locked['ripple'] * 1e6:.1f} uV, spur {spur_dbc:.2f} dBc at {args.kvco_eff / 1e6:.2f} MHz/V",
                      flush=True)
    except (RuntimeError, ValueError) as error:
        print(f"trace: failed: {error}", flush=True)
        print(f"trace: {spur.cpu_minutes():.2f} CPU-minutes", flush=True)
        sys.exit(1)
    print(f"trace: {spur.cpu_minutes():.2f} CPU-minutes", flush=True)


if __name__ == "__main__":
    main()
