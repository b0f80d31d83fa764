#!/usr/bin/env python3
"""Mismatch split by device group"""
import argparse
import concurrent.futures
import glob
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402
import phases  # noqa: E402

GROUPS = ("ring_pairs", "ring_loads", "ring_tuning", "ring_tails", "ring_bank",
          "buffer_pairs", "buffer_rest", "buffers_2_4", "rest")

# the kit's nominal values of the instance parameters that carry mismatch
# (area of the npn13G2's VBIC, delvto and factuo of a PSP device, the
# standard-deviation counts of an r3_cmc resistor, whose mean is 1 in the
# mismatch library, and the scale of a MIM capacitor)
NOMINAL = {"npn": {"area": 1.0}, "mos": {"delvto": 0.0, "factuo": 1.0},
           "res": {"nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0}, "cap": {"scale": 1.0}}

# the sections of the kit's corner libraries without mismatch
PLAIN = {"_mismatch": ""}

LISTING = re.compile(r"^\s*\d+\s*:\s*([qnc]\.\S+)\s+(.*)$", re.IGNORECASE)


def kind(line):
    """The mismatch kind of one expanded device line, or None."""
    words = line.lower()
    if words.startswith("q.") and " area=" in words:
        return "npn"
    if words.startswith("n.") and " delvto=" in words:
        return "mos"
    if words.startswith("n.") and " nsmm_rsh=" in words:
        return "res"
    if words.startswith("c.") and " scale=" in words:
        return "cap"
    return None


def devices(listing):
    """Devices that carry mismatch in ngspice's expanded listing: a dict from
    name to (kind, nodes, parameters)."""
    found = {}
    for line in listing.splitlines():
        match = LISTING.match(line)
        if not match:
            continue
        text = f"{match.group(1)} {match.group(2)}"
        what = kind(text)
        if what is None:
            continue
        words = re.sub(r"=\s+", "=", text).split()
        nodes = [word for word in words[1:] if "=" not in word]
        values = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    pass
        found[words[0].lower()] = (what, nodes, values)
    return found


def group(name, what, nodes):
    """Device group of a flattened device name such as
    q.xosc.xring.x12.qnpn13g2, from its place and its gate."""
    parts = name.split(".")
    path = parts[1:-1]
    if len(path) < 2 or path[0] != "xosc":
        return "rest"
    block = path[1]
    if block == "xring":
        if what == "npn":
            return "ring_pairs"
        if what == "res":
            return "ring_loads"
        if what == "mos" and len(nodes) >= 4:
            gate = nodes[1]
            if gate.endswith("vtune"):
                return "ring_tuning"
            if gate.endswith("vtail"):
                return "ring_tails"
        return "ring_bank"
    if block in ("xbuf1", "xbuf3"):
        return "buffer_pairs" if what == "npn" else "buffer_rest"
    if block in ("xbuf2", "xbuf4"):
        return "buffers_2_4"
    return "rest"


def alters(found, nominal, keep):
    """alter lines that set every device outside the groups in keep back to
    nominal. nominal maps a MOS device to its (w, l) without mismatch."""
    lines = []
    for name, (what, nodes, _) in sorted(found.items()):
        if group(name, what, nodes) in keep:
            continue
        values = dict(NOMINAL[what])
        if what == "mos":
            if name not in nominal:
                raise RuntimeError(f"{name} has no nominal size")
            values["w"], values["l"] = nominal[name]
        lines += [f"alter @{name}[{key}]={value:.9g}" for key, value in values.items()]
    return lines


def measuring_deck(folder, prefix):
    """The deck of a sample's last measuring run."""
    decks = [path for path in glob.glob(os.path.join(folder, prefix + "_b*.sp"))
             if os.path.exists(path[:-3] + ".txt")]
    if not decks:
        raise RuntimeError(f"no measured deck {prefix}_b*.sp in {folder}")
    return max(decks, key=lambda path: os.path.getmtime(path[:-3] + ".txt"))


def run(path, cwd):
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
    result = subprocess.run(["ngspice", "-b", path], cwd=cwd, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}: {result.stdout[-400:]}{result.stderr[-400:]}")
    return result.stdout


def listing(deck, header, out, tag):
    """Expanded listing of deck with the given header in place of its own."""
    with open(deck) as handle:
        text = handle.read()
    text = re.sub(r"(?im)^\.include\s+\S*header\.spice\s*$", f".include {os.path.abspath(header)}", text)
    text = re.sub(r"(?is)^\.control.*?^\.endc", ".control\nlisting e\nquit\n.endc", text, flags=re.M)
    path = os.path.join(out, f"{tag}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return run(path, out)


def figures(t, vectors):
    """Signed quadrature errors in degrees (buffers, taps) and duty cycles in percent (ip, qp)."""
    frequency, _ = phases.oscillation(t, vectors["o1p"] - vectors["o1n"], phases.SETTLE)
    period = 1 / frequency
    quad = {}
    for label, (i, q) in (("iq", (("ip", "in"), ("qp", "qn"))), ("taps", (("o1p", "o1n"), ("o3p", "o3n")))):
        lag = measure.phase_deg(t, (vectors[i[0]], vectors[i[1]]), (vectors[q[0]], vectors[q[1]]), period,
                                phases.HYSTERESIS, start=phases.SETTLE)
        quad[label] = float(lag - 90.0)
    duties = phases.duty(t, vectors, (("ip", "in"), ("qp", "qn")))
    return {"iq": quad["iq"], "taps": quad["taps"], "duty_i": duties[0], "duty_q": duties[1]}


def sample(folder, out, prefix, groups):
    """Every group's run of one sample: a dict from group ('all' for the
    whole sample) to its figures.

    The kit draws every device's mismatch from one stream in instance order,
    and mm_ok=0 on one device shifts every later draw. So the sample is drawn
    whole and the other groups are set back to nominal with alter, which
    leaves each group exactly the draws it had in the sample."""
    deck = measuring_deck(folder, prefix)
    header = os.path.join(folder, "header.spice")
    name = os.path.basename(folder.rstrip("/"))
    work = os.path.join(out, name)
    os.makedirs(work, exist_ok=True)

    # the sample's draws, and the sizes without them
    with open(header) as handle:
        plain = handle.read()
    for old, new in PLAIN.items():
        plain = plain.replace(old, new)
    plain_header = os.path.join(work, "plain_header.spice")
    with open(plain_header, "w") as handle:
        handle.write(plain)
    found = devices(listing(deck, header, work, "listing"))
    nominal = {name: (values["w"], values["l"])
               for name, (what, _, values) in devices(listing(deck, plain_header, work, "plain")).items()
               if what == "mos"}
    if not found or set(nominal) != {n for n, (what, _, _) in found.items() if what == "mos"}:
        raise RuntimeError(f"{name}: the listings with and without mismatch do not hold the same devices")

    with open(deck) as handle:
        text = handle.read()
    results = {}
    for keep in ("all",) + tuple(groups):
        wave = os.path.join(work, f"{keep}.txt")
        body = text.replace(re.search(r"wrdata\s+(\S+)", text).group(1), wave)
        extra = [] if keep == "all" else alters(found, nominal, {keep})
        body = re.sub(r"(?im)^\.control\s*$", ".control\n" + "\n".join(extra), body, count=1)
        path = os.path.join(work, f"{keep}.sp")
        with open(path, "w") as handle:
            handle.write(body)
        run(path, work)
        signals = ("o1p", "o1n", "o3p", "o3n", "ip", "in", "qp", "qn")
        t, vectors = measure.read_wrdata(wave, [f"v({s})" for s in signals])
        results[keep] = figures(t, {s: vectors[f"v({s})"] for s in signals})
    return name, results


def table(results, groups):
    """Sample sigma of each figure by group, and the share of the whole
    sample's variance that each group's own variance makes."""
    keys = ("iq", "taps", "duty_i", "duty_q")
    rows = []
    whole = {key: float(np.std([r["all"][key] for r in results.values()], ddof=1)) for key in keys}
    for keep in ("all",) + tuple(groups):
        sigma = {key: float(np.std([r[keep][key] for r in results.values()], ddof=1)) for key in keys}
        share = {key: (sigma[key] / whole[key]) ** 2 if whole[key] > 0 else float("nan") for key in keys}
        rows.append((keep, sigma, share))
    return rows


def main():
    parser = argparse.ArgumentParser(description="Run each mismatch sample again once whole and once for each "
                                     "device group with only that group's draws, and split the I/Q and duty spread.")
    parser.add_argument("samples", help="folder holding one folder a sample, as signoff sim leaves it "
                        "(build/split/iq_tt/spec/iq)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--prefix", default="iq")
    parser.add_argument("-j", type=int, default=1)
    parser.add_argument("--groups", nargs="*", default=list(GROUPS))
    parser.add_argument("--only", nargs="*", help="sample folder names to run, such as tt_sample_24")
    args = parser.parse_args()
    unknown = set(args.groups) - set(GROUPS)
    if unknown:
        parser.error(f"unknown groups {sorted(unknown)}")

    folders = sorted(os.path.abspath(path) for path in glob.glob(os.path.join(args.samples, "*_sample_*")) if os.path.isdir(path))
    if args.only:
        folders = [path for path in folders if os.path.basename(path) in args.only]
    if len(folders) < (1 if args.only else 3):
        sys.exit(f"mismatch_split: {len(folders)} sample folders in {args.samples}")
    args.out = os.path.abspath(args.out)
    os.makedirs(args.out, exist_ok=True)
    print(f"mismatch_split: {len(folders)} samples of {args.samples}, groups {' '.join(args.groups)}", flush=True)

    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.j) as pool:
        jobs = [pool.submit(sample, folder, args.out, args.prefix, args.groups) for folder in folders]
        for job in concurrent.futures.as_completed(jobs):
            name, figures_ = job.result()
            results[name] = figures_
            print(f"{name}: " + "  ".join(f"{keep} {f['iq']:+.3f}/{f['taps']:+.3f} deg {f['duty_i']:.2f}/"
                                          f"{f['duty_q']:.2f} %" for keep, f in figures_.items()), flush=True)

    # sample by sample, worst first
    order = sorted(results, key=lambda name: -abs(results[name]["all"]["iq"]))
    lines = ["| sample | " + " | ".join(("all",) + tuple(args.groups)) + " |",
             "|---" * (len(args.groups) + 2) + "|"]
    for name in order:
        lines.append(f"| {name} | " + " | ".join(f"{results[name][keep]['iq']:+.2f}"
                                                for keep in ("all",) + tuple(args.groups)) + " |")
    if len(results) >= 3:
        lines += ["", "| group | sigma I/Q (deg) | share | sigma taps (deg) | sigma duty I (%) | share | "
                  "sigma duty Q (%) | share |", "|---|---|---|---|---|---|---|---|"]
        for keep, sigma, share in table(results, args.groups):
            lines.append(f"| {keep} | {sigma['iq']:.3f} | {share['iq']:.2f} | {sigma['taps']:.3f} | "
                         f"{sigma['duty_i']:.3f} | {share['duty_i']:.2f} | {sigma['duty_q']:.3f} | "
                         f"{share['duty_q']:.2f} |")
    report = "\n".join(lines)
    print(report)
    with open(os.path.join(args.out, "split.md"), "w") as handle:
        handle.write(report + "\n")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"mismatch_split: {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f} CPU-seconds")


if __name__ == "__main__":
    main()
