#!/usr/bin/env python3
"""Closed loop on transistors"""
import argparse
import math
import os
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import numpy as np  # noqa: E402

import measure  # noqa: E402
import vco  # noqa: E402
from corner_header import CORNERS  # noqa: E402
from run_deck import ROOT, prepare  # noqa: E402

RATES = {2000: (5, 0, 0), 2400: (6, 1, 0), 2800: (7, 0, 1)}
REF_PERIOD = 10e-9
VMID, VLO, VHI = 0.80, 0.55, 1.05
R_FILTER = 3e3
I_UNIT = 16.5e-6
CROSSOVER = 3.5e6
SETTLE = 30e-9
STROBE_LOAD = "60f"

DECK = """* Tekquad loop {title}
.include {header}
.include {netlist}
{top}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd_logic}

* reference, 100 MHz through 200 Ohm with 50 ps edges
vref refs 0 pulse(0 {vdd_logic} {tref} 50p 50p 4.95n 10n)
rref refs ref 200

* control levels through 1 kOhm
{controls}

* loop enable with a real edge
ven ens 0 pulse(0 {vdd_logic} {t_enable} 100p 100p 1 2)
ren ens loop_en 1k

* strobe-path load on I and Q
cip ip 0 {strobe}
cin in 0 {strobe}
cqp qp 0 {strobe}
cqn qn 0 {strobe}

xtop ref fdiv bias_en loop_en b0 b1 b2 b3 ic0 ic1 ic2 ic3 ic4 nsel0 nsel1
+ force sel0 sel1 ip in qp qn vctrl vdda vddd 0 {top_name}

* preset control voltage and a defined divider state for the operating point
* Without a held state the divider chain sits at its metastable balance, where the
* TSPC counter has no unique operating point and Newton fails.
{initial}

* A 1 TOhm shunt on every node lets the operating point settle the TSPC divider's dynamic nodes.
.options method=trap rshunt=1e12
.save v(ref) v(fdiv) v(vctrl) v(xtop.o2p) v(xtop.o2n) i(vdda) i(vddd)
.tran {step} {stop} 0 {step}

.control
{control}
wrdata {wave} v(ref) v(fdiv) v(vctrl) v(xtop.o2p) v(xtop.o2n) i(vdda) i(vddd)
.endc
.end
"""

# Stop with the loop open, predict the second fdiv edge from the last two, then
# enable the loop 3 ns before it and start the reference the phase error ahead of it.
CLOSE = """stop when time = {pause}
run
meas tran edge0 when v(fdiv)={half} rise=last
let before = edge0 - 1e-9
meas tran edge1 when v(fdiv)={half} rise=last to=$&before
let target = edge0 + 2*(edge0 - edge1)
let t_enable = target - 3e-9
let t_ref = target - {phase_error}
alter @ven[pulse] = [ 0 {vdd_logic} $&t_enable 100p 100p 1 2 ]
alter @vref[pulse] = [ 0 {vdd_logic} $&t_ref 50p 50p 4.95n 10n ]
resume"""

NAMES = ["ref", "fdiv", "vctrl", "o2p", "o2n", "ivdda", "ivddd"]
STAND_INS = ("bias", "pfd", "pump", "vcforce", "divider", "vco")
BEHAVIOURAL_KVCO = 600e6
SEARCH_RANGE = (1.5e9, 6.0e9)
SIGNOFF_CORNERS = ("tt",)


def statements(text):
    """SPICE statements of a netlist, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def bench_top(stand_ins, n, f0, vc0):
    """The top level with some blocks swapped for behavioural stand-ins."""
    with open(os.path.join(ROOT, "spice", "tekquad.sp")) as f:
        lines = statements(f.read())
    dropped = set()
    if "divider" in stand_ins:
        dropped |= {"xdiv1", "xdiv2", "xdummy", "xc2c", "xdiv567"}
    if "vco" in stand_ins:
        dropped |= {"xvtoi", "xring"}
    renamed = {"xbias": ("bias", "bbias"), "xpfd": ("pfd", "bpfd"), "xpump": ("pump", "bpump"),
               "xforce": ("vcforce", "bvcforce")}
    body = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            words[1] = "tekquad_bench"
        elif words[0] in dropped:
            continue
        elif words[0].lower() == ".ends":
            words = [".ends", "tekquad_bench"]
        elif words[0] in renamed and renamed[words[0]][0] in stand_ins:
            words[-1] = renamed[words[0]][1]
        body.append(" ".join(words))
    extra = []
    if "vco" in stand_ins:
        extra.append(f"xbvco vctrl o1p o1n o2p o2n o3p o3n o4p o4n phi vdda vss bvco f0={f0:.6e} "
                     f"kvco={BEHAVIOURAL_KVCO:.6e} vc0={vc0}")
    if "divider" in stand_ins:
        extra.append(f"xbdiv phi fdiv vddd vss bdivider n={n}")
    end = body.index(".ends tekquad_bench")
    body[end:end] = extra
    return "\n".join(body) + "\n"


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


class Loop:
    def __init__(self, corner, rate, run_dir, header, netlist, vdd, vdd_logic, stand_ins=()):
        self.corner = corner
        self.rate = rate
        self.run_dir = run_dir
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.vdd_logic = vdd_logic
        self.divide, self.nsel0, self.nsel1 = RATES[rate]
        self.n = 4 * self.divide
        self.target = rate * 1e6
        self.runs = 0
        search_dir = os.path.join(run_dir, "search")
        os.makedirs(search_dir, exist_ok=True)
        self.oscillator = vco.Bench(search_dir, header, netlist)
        self.stand_ins = tuple(stand_ins)
        if "divider" in self.stand_ins and "vco" not in self.stand_ins:
            raise SystemExit("loop: a behavioural divider needs the behavioural oscillator's phase")
        if self.stand_ins:
            top = os.path.join(run_dir, "top.sp")
            with open(top, "w") as f:
                f.write(bench_top(self.stand_ins, self.n, self.target, VMID))
            self.top = (f".include {os.path.join(ROOT, 'spice', 'ring_core.sp')}\n"
                        f".include {os.path.join(HERE, 'behavioural.sp')}\n.include {top}")
            self.top_name = "tekquad_bench"
        else:
            self.top = (f".include {os.path.join(ROOT, 'spice', 'ring_core.sp')}\n"
                        f".include {os.path.join(ROOT, 'spice', 'tekquad.sp')}")
            self.top_name = "tekquad"

    def controls(self, band, code, force=0, sel=(0, 0)):
        levels = {"bias_en": 1, "force": force, "sel0": sel[0], "sel1": sel[1],
                  "nsel0": self.nsel0, "nsel1": self.nsel1}
        levels.update({f"b{k}": bit for k, bit in enumerate(bits(band, 4))})
        levels.update({f"ic{k}": bit for k, bit in enumerate(bits(code, 5))})
        lines = []
        for name, bit in levels.items():
            lines.append(f"v{name} {name}s 0 {self.vdd_logic * bit:.4f}")
            lines.append(f"r{name} {name}s {name} 1k")
        return "\n".join(lines)

    def initial(self, vctrl):
        nodes = {"vctrl": vctrl, "xtop.vz": vctrl}
        if "vco" in self.stand_ins:
            nodes["xtop.phi"] = 0.3
        if "divider" not in self.stand_ins:
            high, low = self.vdd - 0.2, self.vdd - 0.6
            nodes.update({"xtop.ck": 0, "xtop.d1p": high, "xtop.d1n": low, "xtop.d2p": high, "xtop.d2n": low})
        return ".ic " + " ".join(f"v({node})={value:.4f}" for node, value in nodes.items())

    def simulate(self, name, band, code, vctrl, stop, tref, t_enable, step, control="run"):
        self.runs += 1
        wave = os.path.join(self.run_dir, name + ".txt")
        deck = DECK.format(title=f"{name} at {self.corner}", header=self.header, netlist=self.netlist,
                           root=ROOT, vdd=self.vdd, vdd_logic=self.vdd_logic, initial=self.initial(vctrl),
                           tref=f"{tref:.6e}", t_enable=f"{t_enable:.6e}", controls=self.controls(band, code),
                           strobe=STROBE_LOAD, vctrl=f"{vctrl:.5f}", top=self.top, top_name=self.top_name,
                           step=f"{step:.4e}", stop=f"{stop:.6e}", control=control,
                           wave=wave)
        path = os.path.join(self.run_dir, name + ".sp")
        if os.path.exists(wave):
            os.remove(wave)
        with open(path, "w") as f:
            f.write(deck)
        print(f"loop: {name}: band {band}, code {code}, vctrl {vctrl:.4f} V, {stop * 1e9:.0f} ns", flush=True)
        env = dict(os.environ)
        env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
        result = subprocess.run(["ngspice", "-b", path], cwd=self.run_dir, env=env,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        with open(os.path.join(self.run_dir, name + ".log"), "w") as f:
            f.write(result.stdout)
        if result.returncode != 0 or "Error" in result.stdout or not os.path.exists(wave):
            raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
        t, v = measure.read_wrdata(wave, NAMES)
        if t[-1] < 0.999 * stop:
            raise RuntimeError(f"{name}: the transient ended at {t[-1]:.4e} s of {stop:.4e} s, see {name}.log")
        return t, v

    def find_band(self):
        """Binary band search at vmid on the oscillator bench's circuit, keeping
        the nearer of the two bands that bracket the target."""
        counted = {}
        low, high = 0, 15
        while low <= high:
            band = (low + high) // 2
            counted[band] = self.oscillator.first(band, VMID, *SEARCH_RANGE)
            # band 0 is the fastest, so a band above the target means a higher code
            if counted[band] > self.target:
                low = band + 1
            else:
                high = band - 1
        for band in (high, low):
            if 0 <= band <= 15 and band not in counted:
                counted[band] = self.oscillator.first(band, VMID, *SEARCH_RANGE)
        return min(counted, key=lambda b: abs(counted[b] - self.target)), counted

    def preset(self, band, at_vmid):
        """Control voltage for the target and the gain, from two points of the band."""
        f_low, f_high = self.oscillator.measure(band, [(VLO, at_vmid), (VHI, at_vmid)])
        kvco = (f_high - f_low) / (VHI - VLO)
        if kvco <= 0:
            raise RuntimeError(f"oscillator gain {kvco:.3e} Hz/V is not positive")
        vctrl = VLO + (self.target - f_low) / kvco
        return vctrl, kvco

    def pump_code(self, kvco):
        icp = self.n * 2 * math.pi * CROSSOVER / (kvco * R_FILTER)
        return max(1, min(31, round(icp / I_UNIT)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--rate", type=int, default=2800, choices=sorted(RATES))
    parser.add_argument("--phase-error", type=float, default=1e-9)
    parser.add_argument("--cycles", type=int, default=70)
    parser.add_argument("--run-dir")
    parser.add_argument("--behavioural", default="",
                        help=f"blocks to replace by stand-ins, a comma list of {', '.join(STAND_INS)}")
    args = parser.parse_args()
    stand_ins = [name for name in args.behavioural.split(",") if name]
    for name in stand_ins:
        if name not in STAND_INS:
            raise SystemExit(f"loop: no stand-in for {name}")

    # keep the sign-off run to the typical corner, where the full loop fits the CI budget
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner and corner not in SIGNOFF_CORNERS:
        print(f"loop: the transistor loop is not run at {corner} under sign-off, because one corner "
              f"takes about 70 CPU-minutes. Run `make loop CORNER={corner}` instead.", flush=True)
        sys.exit(1)

    # set up the run folder, header and netlist
    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd_logic = float(os.environ["SIGNOFF_VDD_LOGIC"])
    else:
        label = "_".join([args.corner, str(args.rate)] + stand_ins)
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "loop", label))
        header, netlist = prepare(run_dir, args.corner)
        vdd, vdd_logic = CORNERS[args.corner]["vdd"], CORNERS[args.corner]["vdd_logic"]
    os.makedirs(run_dir, exist_ok=True)
    loop = Loop(args.corner, args.rate, run_dir, header, netlist, vdd, vdd_logic, stand_ins)

    # find the band and control voltage
    if "vco" in stand_ins:
        band, vctrl, kvco = 0, VMID, BEHAVIOURAL_KVCO
    else:
        band, counted = loop.find_band()
        for b in sorted(counted):
            print(f"loop: band {b} at vmid: {counted[b] / 1e9:.4f} GHz", flush=True)
        vctrl, kvco = loop.preset(band, counted[band])
    code = loop.pump_code(kvco)
    print(f"loop: band {band}, preset vctrl {vctrl:.4f} V, gain {kvco / 1e6:.1f} MHz/V, pump code {code}",
          flush=True)
    if not 0.3 <= vctrl <= 1.3:
        raise SystemExit(f"loop: preset vctrl {vctrl:.3f} V is outside the window")

    # close the loop in one run, the reference leading fdiv by the phase error
    step = 1 / (50 * loop.target)
    pause = SETTLE + 12.0037e-9
    stop = pause + 20e-9 + args.cycles * REF_PERIOD
    control = CLOSE.format(pause=f"{pause:.4e}", half=vdd_logic / 2, vdd_logic=vdd_logic,
                           phase_error=f"{args.phase_error:.4e}")
    t, v = loop.simulate("closed", band, code, vctrl, stop, 1.0, 1.0, step, control)
    ref = measure.crossings(t, v["ref"], vdd_logic / 2, "rise")
    fdiv = measure.crossings(t, v["fdiv"], vdd_logic / 2, "rise")
    window = (ref[-21], ref[-1])
    power = measure.average_power(t, [(vdd, v["ivdda"]), (vdd_logic, v["ivddd"])], *window)

    # write the error trace for plots, from the last edge pairing that holds
    for cycles in range(len(ref) - 1, 19, -1):
        try:
            errors = measure.phase_errors(ref, fdiv, cycles=cycles)
            break
        except ValueError:
            continue
    with open(os.path.join(run_dir, "phase_error.csv"), "w") as f:
        f.write("t_ref_s,error_s,vctrl_v\n")
        for edge, error in zip(ref[-len(errors):], errors):
            f.write(f"{edge:.6e},{error:.6e},{float(np.interp(edge, t, v['vctrl'])):.5f}\n")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    first = fdiv[fdiv > ref[0] - REF_PERIOD / 2][0]
    print(f"loop: initial error {(first - ref[0]) * 1e12:.1f} ps, vctrl at the end {float(v['vctrl'][-1]):.4f} V, "
          f"{len(ref)} reference cycles, {(cpu.ru_utime + cpu.ru_stime) / 60:.1f} CPU-minutes")
    print(f"lock_error_ps = {measure.lock_error(ref, fdiv, 20) * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    main()
