#!/usr/bin/env python3
"""Loop model bench"""
import argparse
import glob
import importlib.util
import json
import math
import os
import re
import resource
import sys

# hold numpy to one thread, the bench's share of the machine
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
# keep the project root ahead of benches/, whose model.py would hide the package
sys.path.insert(0, HERE)
sys.path.insert(0, ROOT)
from model import farend, loop, noise, params, trim  # noqa: E402

RTL = os.path.join(ROOT, "rtl", "pll_ctrl.sv")
COCOTB = os.path.join(ROOT, "tests", "logic", "run_cocotb.py")
SETTLE_STEP_S = 1e-9
SETTLE_WITHIN_S = 50e-12
SETTLE_CYCLES = 600
JITTER_N = 28
FAR_CYCLES = 4
FAR_WIDE = (0.8, 1.25)
FAR_NARROW = (0.9, 1.1)
FAR_ROUNDS = 4


def cpu_minutes():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used) / 60


def rtl_parameter(name, path=RTL):
    """Reset value of one of pll_ctrl's parameters."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    found = re.findall(rf"parameter\s+(?:logic\s*\[[^\]]*\]|int)?\s*{name}\s*=\s*(?:\d+'d)?(\d+)", text)
    if len(found) != 1:
        raise ValueError(f"{path}: parameter {name} not found exactly once")
    return int(found[0])


def settle_time(p, n, band, code, vctrl, step=SETTLE_STEP_S, within=SETTLE_WITHIN_S, cycles=SETTLE_CYCLES):
    """Time after a phase step until the error stays within the bound."""
    sampled = loop.SampledLoop(p, n, band, code, vctrl, step)
    errors = [sampled.phase_error_s] + [sampled.cycle() for _ in range(cycles)]
    outside = [k for k, e in enumerate(errors) if abs(e) > within]
    if not outside:
        return 0.0
    if outside[-1] >= cycles - 20:
        return None
    return (outside[-1] + 1) / p["ref_hz"]


def logic_results(params_path, run_dir):
    """Codes, counts and lock time that pll_ctrl chose in cocotb, by N."""
    spec = importlib.util.spec_from_file_location("run_cocotb", COCOTB)
    if spec is None or not os.path.exists(COCOTB):
        raise SystemExit(f"model: {COCOTB} is missing, so the logic cannot run")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return chosen_codes(module.record(params_path, os.path.join(run_dir, "cocotb.json"), run_dir))


def chosen_codes(record):
    """Band, code, counts and lock time of each N from a cocotb record."""
    if sorted(entry.get("n") for entry in record.get("rates", [])) != list(trim.DIVIDES):
        raise ValueError("the cocotb record does not hold N = 20, 24 and 28")
    chosen = {}
    for entry in record["rates"]:
        n = entry["n"]
        locked = entry.get("locked") and not entry.get("cal_fail") and "lock" in entry.get("times_us", {})
        if entry.get("problems") or not locked:
            print(f"model: N = {n}: no lock in cocotb (cal_fail {entry.get('cal_fail')}, "
                  f"problems {entry.get('problems')}), so no lock time", flush=True)
        chosen[n] = {"band": entry["band"], "icp": entry["icp"], "count_vlo": entry["count_vlo"],
                     "count_vhi": entry["count_vhi"],
                     "lock_time_s": entry["times_us"]["lock"] * 1e-6 if locked and not entry.get("problems") else None}
    return chosen


def corner_rows(p, constant, cycles, chosen):
    """Model figures of each N and the rows over N."""
    per_n = {}
    for n in trim.DIVIDES:
        band, code = chosen[n]["band"], chosen[n]["icp"]
        nominal = trim.nominal_case(p, n, band, code)
        cases = [nominal] + trim.worst_cases(p, n, band, constant, cycles, edges=trim.GAIN_EDGES)
        for case in cases:
            case.update(loop.response(p, n, case["kvco"], case["current"]))
        worst = cases
        per_n[n] = {
            "band": band, "code": code, "vctrl": nominal["vctrl"], "cases": cases,
            "bandwidth_min_hz": min(min(c["crossover_hz"], c["bandwidth_3db_hz"]) for c in worst),
            "bandwidth_max_hz": max(max(c["crossover_hz"], c["bandwidth_3db_hz"]) for c in worst),
            "phase_margin_deg": min(c["phase_margin_deg"] for c in worst),
            "settle_s": settle_time(p, n, band, code, nominal["vctrl"]),
            "lock_time_s": chosen[n].get("lock_time_s"),
        }
    return per_n, over_n(per_n)


def over_n(per_n):
    """Rows: the worst of each figure over N."""
    results = list(per_n.values())
    rows = {
        "bandwidth_min_mhz": loop.worst(results, lambda r: r["bandwidth_min_hz"], False)["bandwidth_min_hz"] / 1e6,
        "bandwidth_max_mhz": loop.worst(results, lambda r: r["bandwidth_max_hz"], True)["bandwidth_max_hz"] / 1e6,
        "phase_margin_deg": loop.worst(results, lambda r: r["phase_margin_deg"], False)["phase_margin_deg"],
    }
    if all(r["lock_time_s"] is not None for r in results):
        rows["lock_time_us"] = loop.worst(results, lambda r: r["lock_time_s"], True)["lock_time_s"] * 1e6
    return rows


def report(per_n):
    for n, r in per_n.items():
        nominal = r["cases"][0]
        print(f"model: N = {n}: band {r['band']}, code {r['code']}, lock vctrl {r['vctrl']:.3f} V, "
              f"gain {nominal['kvco'] / 1e6:.0f} MHz/V", flush=True)
        for case in r["cases"]:
            print(f"model: N = {n} {case['case']:>7}: code {case['code']:6.2f}, "
                  f"gain {case['kvco'] / 1e6:5.0f} MHz/V, crossover {case['crossover_hz'] / 1e6:.3f} MHz, "
                  f"-3 dB {case['bandwidth_3db_hz'] / 1e6:.3f} MHz "
                  f"({case['bandwidth_3db_hz'] / case['crossover_hz']:.3f} x), "
                  f"phase margin {case['phase_margin_deg']:.1f} deg, peaking {case['peaking_db']:.2f} dB",
                  flush=True)
        if r["settle_s"] is None:
            print(f"model: N = {n}: does not settle within {SETTLE_WITHIN_S * 1e12:.0f} ps in {SETTLE_CYCLES} "
                  f"cycles after a {SETTLE_STEP_S * 1e9:.0f} ns step", flush=True)
        else:
            print(f"model: N = {n}: settles within {SETTLE_WITHIN_S * 1e12:.0f} ps {r['settle_s'] * 1e6:.3f} us "
                  f"after a {SETTLE_STEP_S * 1e9:.0f} ns step", flush=True)
        if r["lock_time_s"] is not None:
            print(f"model: N = {n}: enable to lock {r['lock_time_s'] * 1e6:.2f} us", flush=True)


def temperature_header(folder, header, temp):
    """The corner's header followed by a .temp line, which wins over its own."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as f:
        f.write(f"* the corner at {temp:g} C\n.include {header}\n.temp {temp:g}\n")
    return path


def far_ring(bench, p, band, divides, ratio=None):
    """Measured (vctrl, frequency) points of one band at the far end, a pair
    about each N's lock point and then one point at a time until the points
    bracket it or the window's end falls short of it, and the far end's frequency over the
    near end's at the last point. ratio, that of an earlier band, places
    the first pair; without it the first pair sits at the near end's lock
    point and its runs allow a wide range."""
    import vco

    points = {}

    def scale(v):
        if not points:
            return ratio or 1.0
        nearest = min(points, key=lambda u: abs(u - v))
        return points[nearest] / params.frequency(p, band, nearest)

    # one step for the runs of one deck, so that they differ by vctrl alone
    def run(voltages):
        guesses = [(v, scale(v) * params.frequency(p, band, v)) for v in voltages if round(v, 4) not in points]
        if not guesses:
            return
        low, high = FAR_WIDE if ratio is None and not points else FAR_NARROW
        step = 1 / (vco.STEPS_PER_CYCLE * high * max(g for _, g in guesses))
        todo = [(v, low * g, high * g) for v, g in guesses]
        for (v, least, most), (frequency, swing) in zip(todo, bench.simulate(band, todo, timing=(step, FAR_CYCLES))):
            if not least <= frequency <= most:
                raise RuntimeError(f"band {band} at {v:.3f} V: {frequency / 1e9:.4f} GHz is outside "
                                   f"{least / 1e9:.3f} to {most / 1e9:.3f} GHz")
            points[round(v, 4)] = frequency
            print(f"model: far end: band {band} at {v:.3f} V: {frequency / 1e9:.4f} GHz, swing {swing:.3f} V",
                  flush=True)

    for n in divides:
        target = n * p["ref_hz"]
        voltages = farend.first_pair(trim.lock_vctrl(p, n, band, scale(trim.lock_vctrl(p, n, band))))
        for _ in range(FAR_ROUNDS):
            run(voltages)
            voltages = farend.next_runs(list(points.items()), target)
            if voltages is None:
                break
        else:
            raise RuntimeError(f"band {band}: {FAR_ROUNDS} runs do not bracket {target / 1e9:.3f} GHz")
    lock = farend.lock_point(list(points.items()), divides[-1] * p["ref_hz"])["vctrl"]
    return list(points.items()), scale(lock)


def far_end_case(p, chosen, run_dir, header, netlist, vdd, vdd_logic, near_temp, temp):
    """The loop at one far end: near end's band and code, far end's ring,
    pump, filter and vtoi, each measured at that temperature."""
    import vco
    from model import fit

    folder = os.path.join(run_dir, f"far_end_{temp:+.0f}C")
    shifted = temperature_header(folder, header, temp)
    print(f"model: far end {temp:g} C, near end {near_temp:g} C, runs in {folder}", flush=True)

    # ring in each chosen band about the far end's lock points
    bench = vco.Bench(os.path.join(folder, "ring"), shifted, netlist)
    curves, ratio = {}, None
    for band in sorted({chosen[n]["band"] for n in trim.DIVIDES}):
        curves[band], ratio = far_ring(bench, p, band, [n for n in trim.DIVIDES if chosen[n]["band"] == band], ratio)
    found = {n: farend.lock_point(curves[chosen[n]["band"]], n * p["ref_hz"]) for n in trim.DIVIDES}

    # vtoi at N = 28's far lock point, the ring's sensitivities kept from the near end
    high = found[max(trim.DIVIDES)]
    vctrl = min(max(high["vctrl"], farend.WINDOW_V[0]), farend.WINDOW_V[1])
    vtoi = fit.fit_vtoi(folder, shifted, netlist, vdd, vdd_logic, vctrl, chosen[max(trim.DIVIDES)]["band"])
    if "sensitivity" in p["vtoi"]:
        vtoi["sensitivity"] = dict(p["vtoi"]["sensitivity"])

    # pump and filter at the near end's vmid
    vmid = p["taps_v"]["vmid"]
    codes, currents = fit.fit_pump(folder, shifted, netlist, vdd, vdd_logic, vmid)
    r, c1, c2 = fit.fit_filter(folder, shifted, netlist, vdd, vdd_logic, vmid)
    far = farend.far_parameters(p, {"r_ohm": r, "c1_f": c1, "c2_f": c2}, {"code": codes, "current_a": currents})
    far["vtoi"] = vtoi
    far = params.validate(far)
    logs = sorted(glob.glob(os.path.join(folder, "**", "*.log"), recursive=True))
    analyses = sum(farend.check_temperature(fit.read_text(log), temp, os.path.relpath(log, run_dir)) for log in logs)
    print(f"model: far end {temp:g} C: {analyses} analyses in {len(logs)} ngspice logs, all at {temp:g} C", flush=True)

    # what moved from the near end
    f_near, f_far = p["filter"], far["filter"]
    print(f"model: far end {temp:g} C: filter R {f_far['r_ohm']:.1f} Ohm ({f_near['r_ohm']:.1f} near), "
          f"C1 {f_far['c1_f'] * 1e12:.2f} pF ({f_near['c1_f'] * 1e12:.2f}), C2 {f_far['c2_f'] * 1e12:.3f} pF "
          f"({f_near['c2_f'] * 1e12:.3f}), zero {farend.zero_hz(far) / 1e3:.0f} kHz ({farend.zero_hz(p) / 1e3:.0f})",
          flush=True)
    text = (f"model: far end {temp:g} C: vtoi refitted in band {chosen[max(trim.DIVIDES)]['band']} at {vctrl:.3f} V, "
            f"vtune's DC gain {-vtoi['vtune']['dc']:+.4f}, vtail's {vtoi['vtail']['dc']:+.4f}")
    if "sensitivity" in far["vtoi"]:
        tune, tail = params.vtoi_weights(far)
        near_tune, near_tail = params.vtoi_weights(p)
        text += (f", {100 * tune:.1f} and {100 * tail:.1f} % of the gain by the near end's df/dvtune and "
                 f"df/dvtail ({100 * near_tune:.1f} and {100 * near_tail:.1f} % near)")
    print(text, flush=True)
    print(f"model: far end {temp:g} C: divider delay {p['divider']['delay_s'] * 1e12:.1f} ps kept from the near end",
          flush=True)

    # loop at each N
    results = []
    for n in trim.DIVIDES:
        band, code, lock = chosen[n]["band"], chosen[n]["icp"], found[n]
        moved = farend.scaling(p, far, code)
        entry = {"n": n, "temp_c": temp, "band": band, "code": code, "vctrl": lock["vctrl"], "gain": lock["gain"],
                 "current": params.pump_current(far, code), "scaling": moved, "bracketed": lock["bracketed"]}
        if not lock["inside"]:
            how = "measured" if lock["bracketed"] else "extended from the last two points"
            entry.update(locked=False, reason=f"band {band} needs {lock['vctrl']:.3f} V ({how}), outside "
                                              f"{farend.WINDOW_V[0]} to {farend.WINDOW_V[1]} V")
        else:
            entry.update(locked=True, **loop.response(far, n, lock["gain"], entry["current"]))
        results.append(entry)
    return results


def report_far_end(p, results):
    for r in results:
        near = trim.nominal_case(p, r["n"], r["band"], r["code"])
        moved = r["scaling"]
        print(f"model: far end {r['temp_c']:g} C, N = {r['n']}: band {r['band']}, code {r['code']}, vctrl "
              f"{r['vctrl']:.3f} V ({near['vctrl']:.3f} near), gain {r['gain'] / 1e6:.0f} MHz/V "
              f"({near['kvco'] / 1e6:.0f} near, {100 * (r['gain'] / near['kvco'] - 1):+.1f} %), pump "
              f"{r['current'] * 1e6:.1f} uA, R x {moved['r']:.3f}, current x {moved['current']:.3f}, "
              f"product x {moved['product']:.3f}", flush=True)
        if r["locked"]:
            print(f"model: far end {r['temp_c']:g} C, N = {r['n']}: crossover {r['crossover_hz'] / 1e6:.3f} MHz, "
                  f"-3 dB {r['bandwidth_3db_hz'] / 1e6:.3f} MHz, phase margin {r['phase_margin_deg']:.1f} deg, "
                  f"peaking {r['peaking_db']:.2f} dB", flush=True)
        else:
            print(f"model: far end {r['temp_c']:g} C, N = {r['n']}: no lock, {r['reason']}, so no phase margin",
                  flush=True)


def far_end_lines(results):
    """The far-end figures, or where a far end cannot lock, only the reason.
    The bench then prints no far_end_margin_deg and exits as usual, because
    sign-off fails a row whose figure is missing while a bench that exits
    non-zero would void every other row of the corner too."""
    try:
        far = farend.worst(results)
    except farend.NoLock as error:
        return [f"model: the loop cannot hold lock at the far end in the calibrated band ({error}), so there is "
                "no far-end phase margin, far_end_margin_deg is not printed and the far_end_margin row fails"]
    return [f"model: far end: least phase margin at N = {far['n']} and {far['temp_c']:g} C",
            f"far_end_margin_deg = {far['phase_margin_deg']:.4f}",
            f"far_end_bandwidth_min_mhz = {far['bandwidth_min_hz'] / 1e6:.4f}",
            f"far_end_bandwidth_max_mhz = {far['bandwidth_max_hz'] / 1e6:.4f}"]


def jitter_estimate(p, r, run_dir, header, netlist, corner, n=JITTER_N, kicks=None):
    """Jitter at N from the ring's noise run and the fitted noise of the
    other blocks, or None where the parameters hold no noise fit."""
    if "noise" not in p:
        print("model: the parameters hold no noise fit, so no jitter estimate", flush=True)
        return None
    from ringnoise import CARRY_TOLERANCE_V, GAIN_AGREEMENT, KICKS, ring_noise
    if header is None:
        from run_deck import prepare
        header, netlist = prepare(run_dir, corner)

    # ring at the lock point of N, with the fit's sensitivities where they were measured there
    nominal = r["cases"][0]
    start = cpu_minutes()
    sensitivity = p["vtoi"].get("sensitivity")
    if sensitivity and (sensitivity["band"] != r["band"] or abs(sensitivity["vctrl_v"] - r["vctrl"]) > CARRY_TOLERANCE_V):
        sensitivity = None
    ring = ring_noise(os.path.join(run_dir, "ringnoise"), header, netlist, r["band"], r["vctrl"], corner,
                      kicks=kicks or KICKS, sensitivity=sensitivity)
    print(f"model: ring noise run at band {r['band']}, vctrl {r['vctrl']:.3f} V, {ring['kicks']} kicks, "
          f"{cpu_minutes() - start:.2f} CPU-minutes", flush=True)

    # check the ring's sensitivities against the oscillator bench's gain at the lock point
    total = ring["dvtune_dvctrl"] * ring["dfdvtune_hz_per_v"] + ring["dvtail_dvctrl"] * ring["dfdvtail_hz_per_v"]
    departure = total / nominal["kvco"] - 1
    verdict = "within" if abs(departure) <= GAIN_AGREEMENT else "outside"
    print(f"model: check: {ring['dvtune_dvctrl']:+.4f} df/dvtune {ring['dvtail_dvctrl']:+.4f} df/dvtail = "
          f"{total / 1e6:.1f} MHz/V against the oscillator bench's {nominal['kvco'] / 1e6:.1f} MHz/V in band "
          f"{r['band']} at {r['vctrl']:.4f} V, {100 * departure:+.1f} %, {verdict} {100 * GAIN_AGREEMENT:.0f} %",
          flush=True)

    # every source through the closed loop
    result = noise.estimate(p, n, r["code"], nominal["kvco"], ring)
    f0 = n * p["ref_hz"]
    fitted = p["noise"]
    if fitted["band"] != r["band"]:
        print(f"model: the noise fit ran in band {fitted['band']} at {fitted['vctrl_v']:.3f} V, "
              f"the logic chose band {r['band']}", flush=True)
    print(f"model: phase noise at {f0 / 1e9:.1f} GHz, {noise.ESTIMATE}, {noise.ASSUMPTION}, "
          f"code {r['code']}, gain {nominal['kvco'] / 1e6:.0f} MHz/V", flush=True)
    print("model: the bias block's noise is taken through the pump from the fit and through vtoi "
          "(vtune and vtail) from the ring run", flush=True)
    for name, alone in sorted(result["alone_s"].items(), key=lambda item: -item[1]):
        print(f"jitter share: {name} {100 * result['share'][name]:.1f} % of the variance, "
              f"{alone * 1e12:.3f} ps alone ({result['sources'][name]['group']}), {noise.ESTIMATE}", flush=True)
    for frequency in (1e5, 1e6, 1e7):
        level = noise.l_dbc(np.interp(frequency, result["frequency_hz"], result["total"]))
        print(f"model: phase noise {level:.1f} dBc/Hz at {frequency / 1e6:g} MHz offset, {noise.ESTIMATE}",
              flush=True)

    # check the ring run's vtoi groups, printed and not added
    # The fitted noise at vtune checks only vtune's path of those groups, which also carry
    # vtail, at the ring run's df/dvtune.
    freq = result["frequency_hz"]
    vco = np.abs(noise.loop_transfers(p, n, nominal["kvco"], params.pump_current(p, r["code"]), freq)["vco"]) ** 2
    checks = {}
    tune = ring.get("dfdvtune_hz_per_v")
    for name, key in (("vtoi", "vtoi_v2_hz"), ("bias", "bias_v2_hz")):
        if tune is None:
            print(f"model: the ring run gives no df/dvtune, so the fitted {name} noise at vtune is not checked",
                  flush=True)
            continue
        spectrum = noise.resample(freq, fitted["frequency_hz"], fitted["vtune"][key])
        checks[f"fitted {name} noise at vtune"] = noise.free_running(tune, freq, spectrum)
    for name, free in checks.items():
        print(f"model: check, not added: {name} alone gives "
              f"{noise.integrated_jitter(freq, vco * free, f0) * 1e12:.3f} ps, {noise.ESTIMATE}", flush=True)

    # phase noise by source for the plot
    path = os.path.join(run_dir, "phase_noise.json")
    with open(path, "w") as f:
        json.dump(noise.record(result, n, f0, corner, run_dir, p["source"]), f, indent=1, allow_nan=False)
    print(f"model: phase noise by source written to {path}", flush=True)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--params", help="parameter file to use in place of the fit (not under sign-off)")
    parser.add_argument("--run-dir")
    parser.add_argument("--codes", help="cocotb record of `make cocotb` to use in place of a cocotb run "
                        "(not under sign-off)")
    parser.add_argument("--kicks", type=int, help="charge kicks of the ring's impulse sensitivity run "
                        "(default: ringnoise's own count, as sign-off runs it)")
    parser.add_argument("--python-trim", action="store_true",
                        help="take band and code from the trim rule in Python instead of cocotb (not under sign-off)")
    parser.add_argument("--no-far-end", action="store_true",
                        help="leave out the loop at the far temperature end (not under sign-off)")
    args = parser.parse_args()
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    if signoff and (args.params or args.python_trim or args.codes or args.no_far_end):
        raise SystemExit("model: under sign-off the parameters come from this corner's fit and the codes from cocotb")

    # set up the run folder
    if signoff:
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, vdd_logic = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD_LOGIC"])
    else:
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "model", args.corner))
        header = netlist = None
        vdd = vdd_logic = None
    os.makedirs(run_dir, exist_ok=True)
    params_path = os.path.join(run_dir, "params.json")
    print(f"model: {args.corner} in {run_dir}", flush=True)

    # fit the blocks at this corner
    if args.params:
        p = params.load(args.params)
        params.dump(p, params_path)
        print(f"model: parameters from {args.params} ({p['generator']})", flush=True)
    else:
        if not signoff:
            from run_deck import prepare
            from corner_header import CORNERS
            header, netlist = prepare(run_dir, args.corner)
            vdd, vdd_logic = CORNERS[args.corner]["vdd"], CORNERS[args.corner]["vdd_logic"]
        try:
            from model import fit
        except ImportError as error:
            raise SystemExit(f"model: the fit cannot run ({error})")
        try:
            p = params.validate(fit.fit_corner(run_dir, header, netlist, vdd, vdd_logic, args.corner))
        except (RuntimeError, ValueError) as error:
            raise SystemExit(f"model: the fit failed: {error}")
        params.dump(p, params_path)
        print(f"model: fit written to {params_path}, {cpu_minutes():.2f} CPU-minutes so far", flush=True)
    if p["corner"] != args.corner:
        raise SystemExit(f"model: parameters are for {p['corner']}, not {args.corner}")

    # codes and lock time from the logic
    try:
        constant = rtl_parameter("TRIM_RESET")
        cycles = 4 * rtl_parameter("GAIN_LEN_RESET")
    except ValueError as error:
        raise SystemExit(f"model: {error}")
    if args.python_trim:
        chosen = {}
        for n in trim.DIVIDES:
            band = trim.band_search(p, n)
            chosen[n] = {"band": band, "icp": trim.trimmed_code(p, n, band, constant, cycles, edges=trim.GAIN_EDGES)}
            print(f"model: N = {n}: band {band} and code {chosen[n]['icp']} from the trim rule in Python "
                  f"(trim {constant}, {cycles}-cycle counts of both edges), no lock time", flush=True)
    else:
        if args.codes:
            try:
                with open(args.codes) as f:
                    chosen = chosen_codes(json.load(f))
            except (OSError, ValueError) as error:
                raise SystemExit(f"model: cannot read {args.codes}: {error}")
        else:
            chosen = logic_results(params_path, run_dir)
        for n, r in chosen.items():
            lock = "no lock" if r["lock_time_s"] is None else f"lock {r['lock_time_s'] * 1e6:.2f} us"
            print(f"model: N = {n}: cocotb chose band {r['band']}, code {r['icp']} from counts "
                  f"{r['count_vlo']} and {r['count_vhi']}, {lock}", flush=True)
        print(f"model: cocotb done, {cpu_minutes():.2f} CPU-minutes so far", flush=True)
    with open(os.path.join(run_dir, "codes.json"), "w") as f:
        json.dump({str(n): r for n, r in chosen.items()}, f, indent=1)

    # model rows
    print(f"model: trim {constant}, {cycles}-cycle gain counts of both fdiv edges, worst case "
          f"{', '.join(f'{trim.edge_error(n):.2f}' for n in trim.DIVIDES)} edges off each count at N = "
          f"{', '.join(str(n) for n in trim.DIVIDES)}", flush=True)
    per_n, rows = corner_rows(p, constant, cycles, chosen)
    report(per_n)
    print(f"model: loop model done, {cpu_minutes():.2f} CPU-minutes so far", flush=True)
    for name, value in rows.items():
        if not math.isfinite(value):
            raise SystemExit(f"model: {name} is not finite")
        print(f"{name} = {value:.4f}", flush=True)

    # jitter at 2.8 GHz
    try:
        jitter = jitter_estimate(p, per_n[JITTER_N], run_dir, header, netlist, args.corner, kicks=args.kicks)
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"model: the jitter estimate failed: {error}")
    print(f"model: {cpu_minutes():.2f} CPU-minutes", flush=True)
    if jitter is not None:
        value = jitter["jitter_s"] * 1e12
        if not math.isfinite(value):
            raise SystemExit("model: jitter_ps is not finite")
        print(f"jitter_ps = {value:.4f} ps rms at {JITTER_N * p['ref_hz'] / 1e9:.1f} GHz, 10 kHz to 50 MHz, "
              f"{noise.ESTIMATE}, {noise.ASSUMPTION}")

    # loop at the far temperature end with the near end's band and code
    if args.no_far_end:
        print("model: the far-end case is left out (--no-far-end), so no far-end figures", flush=True)
        return
    near_temp = float(os.environ.get("SIGNOFF_TEMP", "nan")) if signoff else None
    if not signoff:
        from corner_header import CORNERS
        near_temp = float(CORNERS[args.corner]["temp"])
        if header is None:
            from run_deck import prepare
            header, netlist = prepare(run_dir, args.corner)
        vdd, vdd_logic = p["vdd"], p["vdd_logic"]
    start = cpu_minutes()
    results = []
    try:
        for temp in farend.far_ends(near_temp):
            results += far_end_case(p, chosen, run_dir, header, netlist, vdd, vdd_logic, near_temp, temp)
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"model: the far-end case failed: {error}")
    report_far_end(p, results)
    print(f"model: far end {cpu_minutes() - start:.2f} CPU-minutes, {cpu_minutes():.2f} CPU-minutes in all",
          flush=True)
    for line in far_end_lines(results):
        print(line, flush=True)


if __name__ == "__main__":
    main()
