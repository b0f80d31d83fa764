#!/usr/bin/env python3
"""Loop filter bench"""
import argparse
import importlib.util
import math
import os
import resource
import sys

# hold numpy to one thread, the bench's share of the machine
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# keep the project root ahead of benches/, whose model.py would hide the package
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
from model import fit, loop, params, trim  # noqa: E402

# vtoi is run in the fastest band, which carries 2.8 GHz at ss
VTOI_BAND = 0
# The margin depends on I Kvco / N alone, so one N serves every rate.
MARGIN_N = 28


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used) / 60


def logic_constants():
    """Trim constant and gain count length, as the logic resets them."""
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "model.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.rtl_parameter("TRIM_RESET"), 4 * bench.rtl_parameter("GAIN_LEN_RESET")


def aimed_gains(p, constant, cycles, edges=trim.GAIN_EDGES):
    """Loop gain I Kvco / N in A Hz/V that the trim aims for at each code of
    the pump table. The logic keeps code c when the counts at vhi and vlo
    differ by constant / c, and that difference is edges cycles Kvco
    (vhi - vlo) / (N f_ref), with Kvco the band's chord between the taps."""
    span = p["taps_v"]["vhi"] - p["taps_v"]["vlo"]
    if not span > 0:
        raise ValueError(f"vhi - vlo is {span:.4f} V, not positive")
    if not (constant > 0 and cycles > 0 and edges > 0):
        raise ValueError(f"trim constant {constant}, {cycles} cycles and {edges} edges must be positive")
    gains = {}
    for code, current in zip(p["pump"]["code"], p["pump"]["current_a"]):
        if not 1 <= code <= trim.CODES[1]:
            raise ValueError(f"pump code {code} is not one the trim can pick")
        if not current > 0:
            raise ValueError(f"code {code}: pump current {current:.3e} A is not positive")
        gains[code] = current * constant * p["ref_hz"] / (code * edges * cycles * span)
    if not gains:
        raise ValueError("the pump table holds no code")
    return gains


def margins(p, gains, n=MARGIN_N):
    """The sampled loop's response at each code's aimed loop gain."""
    found = {}
    for code, gain in gains.items():
        current = params.pump_current(p, code)
        found[code] = loop.response(p, n, gain * n / current, current)
    return found


def least_margin(found):
    """Code and response with the least phase margin."""
    if not found:
        raise ValueError("no response to take the least margin of")
    return loop.worst(list(found.items()), lambda item: item[1]["phase_margin_deg"], False)


def fit_blocks(run_dir, header, netlist, vdd, vdd_logic):
    """Taps, pump, filter and vtoi of this corner, as the model bench fits them."""
    taps = fit.fit_taps(run_dir, header, netlist, vdd, vdd_logic)
    print(f"filter: taps vlo {taps['vlo']:.4f} V, vmid {taps['vmid']:.4f} V, vhi {taps['vhi']:.4f} V", flush=True)
    codes, currents = fit.fit_pump(run_dir, header, netlist, vdd, vdd_logic, taps["vmid"])
    r, c1, c2 = fit.fit_filter(run_dir, header, netlist, vdd, vdd_logic, taps["vmid"])
    print(f"filter: R {r:.1f} Ohm, C1 {c1 * 1e12:.2f} pF, C2 {c2 * 1e12:.3f} pF, zero at "
          f"{1 / (2 * math.pi * r * c1) / 1e3:.0f} kHz, third pole at "
          f"{(c1 + c2) / (2 * math.pi * r * c1 * c2) / 1e6:.2f} MHz", flush=True)
    vtoi = fit.fit_vtoi(run_dir, header, netlist, vdd, vdd_logic, taps["vmid"], VTOI_BAND)
    print(f"filter: vtoi in band {VTOI_BAND} at vmid, one pole equivalent {vtoi['pole_hz'] / 1e6:.1f} MHz",
          flush=True)

    # The loop delay is left out: the divider's run alone took 59 CPU-seconds at tt, and its
    # 0.5 ns costs some 0.6 degrees at 3.3 MHz, which the model bench's rows carry.
    return {"ref_hz": fit.REF_HZ, "taps_v": taps, "pump": {"code": codes, "current_a": currents},
            "filter": {"r_ohm": r, "c1_f": c1, "c2_f": c2}, "vtoi": vtoi, "divider": {"delay_s": 0.0}}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--run-dir")
    args = parser.parse_args()

    # take the corner from signoff, or build it by hand
    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vdd_logic = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_LOGIC"])
    else:
        from corner_header import CORNERS
        from run_deck import prepare
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "filter", args.corner))
        header, netlist = prepare(run_dir, args.corner)
        vdd, vdd_logic = CORNERS[args.corner]["vdd"], CORNERS[args.corner]["vdd_logic"]
    os.makedirs(run_dir, exist_ok=True)
    print(f"filter: {args.corner} in {run_dir}, {fit.netlist_source(netlist)}", flush=True)

    try:
        constant, cycles = logic_constants()
        p = fit_blocks(run_dir, header, netlist, vdd, vdd_logic)

        # margin at each code's aimed gain
        found = margins(p, aimed_gains(p, constant, cycles))
        for code, r in found.items():
            print(f"filter: code {code:2d}: crossover {r['crossover_hz'] / 1e6:.3f} MHz, -3 dB "
                  f"{r['bandwidth_3db_hz'] / 1e6:.3f} MHz, phase margin {r['phase_margin_deg']:.2f} deg, "
                  f"peaking {r['peaking_db']:.2f} dB", flush=True)
        code, worst = least_margin(found)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"filter: failed: {error}", flush=True)
        print(f"filter: {cpu_minutes():.2f} CPU-minutes", flush=True)
        return 1

    print(f"filter: trim {constant}, {cycles}-cycle counts of both edges, least margin at code {code}", flush=True)
    print(f"filter: {cpu_minutes():.2f} CPU-minutes", flush=True)
    margin = worst["phase_margin_deg"]
    if not math.isfinite(margin):
        print("filter: the phase margin is not finite", flush=True)
        return 1
    print(f"aimed_margin_deg = {margin:.4f}")
    print(f"aimed_crossover_mhz = {worst['crossover_hz'] / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
