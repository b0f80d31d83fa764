#!/usr/bin/env python3
"""vtoi's response to vctrl"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from run_deck import ROOT, prepare  # noqa: E402

POINTS = ("0.3 V", "vlo", "vmid", "vhi", "1.3 V")
NODES = ("vtune", "vtail", "xvtoi.n")
FLAT_HZ = 35e6
LAG_HZ = 3.3e6
SWEEP = (1e5, 1e9, 40)

# the replica's copy of the V-to-I current, as drawn and in the two isolation runs
COPY = re.compile(r"^XMv2 k gp vdda vdda .*$", re.M)
SLOPE = re.compile(r"^XRv n vss .*$", re.M)
DEVICE = re.compile(r"^XMv n gp vdda vdda .*$", re.M)
VARIANTS = {
    "drawn": "the copy device XMv2, as drawn",
    "resistor": "an ideal copy of the slope resistor's current alone, no charging current",
    "device": "an ideal copy of the slope device's whole drain current, charging current included",
}

DECK = """vtoi response to vctrl
.include {header}
.include {netlist}

* supplies and bias, as in the vtoi bench
Vdda vdda 0 {{vdd}}
Ven ens 0 {{vdd_logic}}
Ren ens en 1k
Xbias en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda 0 bias
{loads}

* vtoi into the ring core in band 4
Vctrl vctrl 0 dc 0.8 ac 1
* filter bypass open, low through 1 kOhm
Vbypass bypasss 0 0
Rbypass bypasss bypass 1k
Xvtoi vctrl vswing ib_vtoi bypass vtune vtail vdda 0 vtoi
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {{vdd_logic}}
Vb3 b3 0 0
Xring vtune vtail b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n o4p o4n vdda 0 ring_core

.control
set wr_singlescale
set wr_vecnames
op
setplot const
let taps = vector(5)
let taps[0] = 0.3
let taps[1] = op1.v(vlo)
let taps[2] = op1.v(vmid)
let taps[3] = op1.v(vhi)
let taps[4] = 1.3
let k = 0
while k < 5
  setplot const
  let value = taps[k]
  alter vctrl dc = $&value
  set idx = "$&k"
  ac dec {points} {start:g} {stop:g}
  wrdata response_{{$idx}}.txt {vectors}
  setplot const
  let k = k + 1
end
.endc
.end
"""
UNUSED = ("ib_ring", "ib_buf1", "ib_buf2", "ib_buf3", "ib_buf4", "ib_div1", "ib_div2", "ib_c2c", "ib_cp")


def variant(text, name):
    """vtoi's netlist with the replica's copy made as the variant says."""
    if name == "drawn":
        return text
    for pattern, what in ((COPY, "the copy device XMv2"), (SLOPE, "the slope resistor XRv"),
                          (DEVICE, "the slope device XMv")):
        if len(pattern.findall(text)) != 1:
            raise ValueError(f"vtoi's netlist does not hold {what} exactly once")
    if name == "resistor":
        text = SLOPE.sub(lambda m: "Vcopy n nr 0\n" + m.group(0).replace("XRv n ", "XRv nr ", 1), text)
    elif name == "device":
        text = DEVICE.sub(lambda m: "Vcopy nd n 0\n" + m.group(0).replace("XMv n ", "XMv nd ", 1), text)
    else:
        raise ValueError(f"no variant {name!r}")
    return COPY.sub("Fcopy vdda k Vcopy 1", text)


def flatness(frequency, response, top=FLAT_HZ):
    """Greatest rise and fall of |response| over its lowest-frequency value,
    in dB, up to top."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise ValueError("the response needs two or more points, one a frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ValueError("the response holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the frequencies must be positive and rising")
    if frequency[0] > top / 100 or frequency[-1] < top:
        raise ValueError(f"the sweep must run from below {top / 100:.3g} Hz to {top:.3g} Hz")
    if response[0] == 0:
        raise ValueError("the response is zero at its lowest frequency")
    level = 20 * np.log10(np.abs(response / response[0]))
    # take the top itself too, since it falls between two points of the sweep
    inside = np.append(level[frequency <= top], np.interp(math.log(top), np.log(frequency), level))
    return float(inside.max()), float(inside.min())


def lag(frequency, response, at=LAG_HZ):
    """Phase lag in degrees at one frequency, from the lowest frequency's phase."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3g} Hz is outside the sweep")
    phase = np.degrees(np.unwrap(np.angle(response / response[0])))
    return -float(np.interp(at, frequency, phase))


def run(run_dir, corner, name, vtoi=None):
    """Run one variant at one corner, with vtoi's netlist from the project or
    from the file vtoi, and return {point: {node: (f, h)}}."""
    os.makedirs(run_dir, exist_ok=True)
    header, netlist = prepare(run_dir, corner)
    source = os.path.join(ROOT, "spice", "vtoi.sp")
    with open(vtoi or source) as f:
        text = variant(f.read(), name)
    changed = os.path.join(run_dir, "vtoi.sp")
    with open(changed, "w") as f:
        f.write(text)
    with open(netlist) as f:
        cells = f.read()
    line = f".include {source}\n"
    if cells.count(line) != 1:
        raise ValueError(f"{netlist} does not include vtoi's netlist once")
    with open(netlist, "w") as f:
        f.write(cells.replace(line, f".include {changed}\n"))

    start, stop, points = SWEEP
    vectors = " ".join(f"real(v({n})) imag(v({n}))" for n in NODES)
    loads = "\n".join(f"XL{n} {n} {n} 0 0 sg13_hv_nmos w=10u l=1u ng=2" for n in UNUSED)
    deck = os.path.join(run_dir, "response.sp")
    with open(deck, "w") as f:
        f.write(DECK.format(header=header, netlist=netlist, loads=loads, points=points, start=start, stop=stop,
                            vectors=vectors))
    for k in range(len(POINTS)):
        stale = os.path.join(run_dir, f"response_{k}.txt")
        if os.path.exists(stale):
            os.remove(stale)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(ROOT, "benches", "spiceinit"), ROOT=ROOT)
    result = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, env=env, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(run_dir, "run.log"), "w") as f:
        f.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice stopped with {result.returncode}, see {run_dir}/run.log")

    found = {}
    for k, point in enumerate(POINTS):
        frequency, values = measure.read_wrdata(os.path.join(run_dir, f"response_{k}.txt"))
        found[point] = {}
        for node in NODES:
            try:
                h = values[f"real(v({node}))"] + 1j * values[f"imag(v({node}))"]
            except KeyError:
                raise ValueError(f"point {point}: no v({node}) in the run") from None
            found[point][node] = (frequency, h)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="drawn")
    parser.add_argument("--vtoi", help="vtoi netlist to use in place of spice/vtoi.sp, such as an older commit's")
    parser.add_argument("--run-dir")
    args = parser.parse_args()
    run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "benches", "vtoi_response",
                                                           f"{args.corner}-{args.variant}"))
    print(f"vtoi_response: {args.corner}, vtoi from {args.vtoi or 'spice/vtoi.sp'}, replica copy from "
          f"{VARIANTS[args.variant]}", flush=True)

    # each point of the control window
    worst_rise, worst_fall = -math.inf, math.inf
    for point, nodes in run(run_dir, args.corner, args.variant, args.vtoi).items():
        words = []
        for node in NODES:
            frequency, h = nodes[node]
            rise, fall = flatness(frequency, h)
            words.append(f"{node} {rise:+.2f}/{fall:+.2f} dB, lag {lag(frequency, h):.2f} deg at "
                         f"{LAG_HZ / 1e6:g} MHz")
            if node == "vtune":
                worst_rise, worst_fall = max(worst_rise, rise), min(worst_fall, fall)
        print(f"vtoi_response: vctrl {point}: " + "; ".join(words), flush=True)
    print(f"vtoi_response: vtune within {worst_rise:+.2f} and {worst_fall:+.2f} dB of its DC value up to "
          f"{FLAT_HZ / 1e6:g} MHz over the control window", flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vtoi_response: {(used.ru_utime + used.ru_stime) / 60:.2f} CPU-minutes", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, OSError) as error:
        print(f"vtoi_response: failed: {error}", flush=True)
        sys.exit(1)
