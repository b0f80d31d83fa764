#!/usr/bin/env python3
"""Ring phase noise"""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import measure  # noqa: E402
import thermal  # noqa: E402

STAGES = 4
NODES = 2 * STAGES
TARGET = 2.8e9
STEPS_PER_CYCLE = 200
SETTLE_STEPS_PER_CYCLE = 25
SETTLE_RUN_CYCLES = 32
SETTLE_KEPT_CYCLES = 4
SETTLE_CYCLES = 2
CLEAN_CYCLES = 2
KICKS = 20
KICK_CYCLES = 1.5
RECOVERY_CYCLES = 0.6
KICK_CHARGE = 1e-15
KICK_RISE = 2e-12
KICK_FLAT = 2e-12
GAIN_STEP_V = 0.01
CONTROL_STEP_V = 0.02
GAIN_STEPS_PER_CYCLE = 50
GAIN_SETTLE_CYCLES = 3
GAIN_WINDOW_CYCLES = 5
GAIN_AGREEMENT = 0.10
CARRY_TOLERANCE_V = 0.001
HYSTERESIS = 0.05
BIAS_POINTS = 8
NOISE_SWEEP = (3, 1e3, 1e10)
NODE_FIT_BAND = (1e3, 1e8)
FM_FIT_BAND = (1e3, 1e7)

# top-level blocks of the oscillator, wired as in spice/tekquad.sp
BLOCKS = ("xbias", "xvtoi", "xring", "xbuf1", "xbuf2", "xbuf3", "xbuf4", "xdiv1", "xdummy")
STROBE_LOAD = ("ip", "in", "qp", "qn")
# blocks that load o1p, the node whose noise is simulated
NOISE_BLOCKS = ("xring", "xbuf1")
# stage 1 takes stage 4 crossed, so its positive input is o4n
DUT_INPUT = ("o4n", "o4p")
DUT_OUTPUT = ("o1p", "o1n")
OUTPUTS = [f"o{k}{side}" for k in range(1, STAGES + 1) for side in "pn"]

RING_GROUPS = ("tails", "load PMOS", "rppd loads", "npn13G2 pairs", "band bank", "buffer inputs")
FM_GROUPS = ("vtoi", "bias via vtoi")
# groups whose noise follows the stage output rather than its input
OUTPUT_CONTROLLED = ("load PMOS", "rppd loads")


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(u.ru_utime + u.ru_stime for u in used)


# netlist reading

def statements(text):
    """Logical lines of a SPICE text: continuations joined, comments dropped,
    and spaces round '=' removed."""
    return [re.sub(r"\s*=\s*", "=", line) for line in thermal.logical_lines(text)]


def instance(words):
    """(name, nodes, cell, parameters) of an X line."""
    names = [w for w in words[1:] if "=" not in w]
    if len(names) < 2:
        raise ValueError(f"instance without nodes and a cell: {' '.join(words)}")
    return (words[0].lower(), [n.lower() for n in names[:-1]], names[-1].lower(),
            [w for w in words[1:] if "=" in w])


def subcircuits(texts):
    """Each subcircuit's ports and X instances. ngspice keeps the first
    definition of a name, so later ones are skipped."""
    table = {}
    current = None
    for text in texts:
        for line in statements(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                current = None if name in table else name
                if current:
                    table[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                table[current][1].append(instance(words))
    return table


def leaves(table, top):
    """Kit devices under top-level instances, each as (path, cell, nets,
    parameters) with nets named as ngspice names them."""
    found = []

    def walk(name, nodes, cell, parameters, prefix, nets):
        path = f"{prefix}.{name}" if prefix else name
        actual = [nets.get(n, n) for n in nodes]
        if cell not in table:
            found.append((path, cell, actual, parameters))
            return
        ports, body = table[cell]
        if len(ports) != len(actual):
            raise ValueError(f"{path}: {len(actual)} nodes on {cell}, which has {len(ports)} ports")
        inner = dict(zip(ports, actual))
        for child, child_nodes, child_cell, child_parameters in body:
            local = {n: inner.get(n, "0" if n in ("0", "gnd") else f"{path}.{n}") for n in child_nodes}
            walk(child, child_nodes, child_cell, child_parameters, path, local)

    for name, nodes, cell, parameters in top:
        walk(name, nodes, cell, parameters, "", {n: n for n in nodes})
    return found


def group_of(path, cell, nets):
    """Noise group of one kit device, or None for devices left out."""
    block = path.split(".")[0]
    if block.startswith("xprobe"):
        return "tail probe"
    if block == "xvtoi":
        return "vtoi"
    if block == "xbias":
        return "bias via vtoi"
    if block == "xbuf1":
        return "buffer inputs"
    if block != "xring":
        return None
    if cell.startswith("npn"):
        return "npn13G2 pairs"
    if cell.startswith("rppd"):
        return "rppd loads"
    if re.match(r"sg13_(hv|lv)_pmos", cell):
        return "load PMOS" if nets[1] == "vtune" else "band bank"
    if re.match(r"sg13_(hv|lv)_nmos", cell):
        return "tails" if nets[1] == "vtail" else "band bank"
    return "other"


def defines(texts, name):
    return name.lower() in subcircuits(texts)


# decks

def top_blocks(path=os.path.join(ROOT, "spice", "tekquad.sp")):
    """The kept top-level instance lines of spice/tekquad.sp, with vss as ground."""
    with open(path) as handle:
        lines = statements(handle.read())
    found = {}
    for line in lines:
        words = line.split()
        if words[0].lower() in BLOCKS:
            name, nodes, cell, parameters = instance(words)
            found[name] = (name, ["0" if n == "vss" else n for n in nodes], cell, parameters)
    missing = [b for b in BLOCKS if b not in found]
    if missing:
        raise RuntimeError(f"{path} has no {', '.join(missing)}")
    return [found[b] for b in BLOCKS]


def bias_outputs(blocks):
    """Nets that the bias block drives into the kept blocks: currents (ib_*)
    and voltages."""
    bias = next(b for b in blocks if b[0] == "xbias")
    used = {n for b in blocks if b[0] != "xbias" for n in b[1]}
    outputs = [n for n in bias[1] if n in used and n not in ("vdda", "0")]
    return [n for n in outputs if n.startswith("ib_")], [n for n in outputs if not n.startswith("ib_")]


def line_of(block, rename=None):
    name, nodes, cell, parameters = block
    rename = rename or {}
    return " ".join([name] + [rename.get(n, n) for n in nodes] + [cell] + parameters)


class Circuit:
    """The oscillator of the model's 2.8 GHz point: ring_core, vtoi, bias,
    the four buffers, div2 on stage 2 and div2_dummy on stage 4, 60 fF a
    side on I and Q."""

    def __init__(self, run_dir, header, netlist, band, vctrl, vdd, vdd_logic):
        self.run_dir = os.path.abspath(run_dir)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.band, self.vctrl, self.vdd, self.vdd_logic = band, vctrl, vdd, vdd_logic
        os.makedirs(run_dir, exist_ok=True)

        # take ring_core from the netlist when it is there (the extracted ring)
        self.texts = thermal.read_with_includes(self.netlist)
        self.includes = [self.netlist]
        if not defines(self.texts, "ring_core"):
            core = os.path.join(ROOT, "spice", "ring_core.sp")
            self.includes.append(core)
            self.texts += thermal.read_with_includes(core)
        self.blocks = top_blocks()
        self.currents, self.voltages = bias_outputs(self.blocks)
        table = subcircuits(self.texts)
        for name, _, cell, _ in self.blocks:
            if cell not in table:
                raise RuntimeError(f"{name}: subcircuit {cell} is not in the netlist")
        self.devices = leaves(table, self.blocks)
        self.tails = [d for d in self.devices if group_of(d[0], d[1], d[2]) == "tails"]
        if len(self.tails) < STAGES:
            raise RuntimeError(f"{len(self.tails)} ring devices with their gate on vtail, {STAGES} or more expected")

        self.thermal = {name: thermal.thermal_nodes(self.texts, cell, name) for name, _, cell, _ in self.blocks}

    def nodeset(self, blocks=BLOCKS):
        """Zero temperature rise as the first guess of every npn13G2 in blocks."""
        nodes = [n for b in blocks for n in self.thermal[b]]
        return ".nodeset " + " ".join(f"v({n})=0" for n in nodes) if nodes else "* no npn13G2"

    def common(self, title):
        levels = [("bias_en", 1), ("bypass", 0)] + [(f"b{k}", (self.band >> k) & 1) for k in range(4)]
        lines = [title, f".include {self.header}"] + [f".include {p}" for p in self.includes]
        lines += [".options method=trap rshunt=1e12", f"Vdda vdda 0 {self.vdd}",
                  f"Vctrl vctrl 0 dc {self.vctrl:.5f} ac 1"]
        for name, level in levels:
            lines += [f"V{name} {name}s 0 {self.vdd_logic * level}", f"R{name} {name}s {name} 1k"]
        lines += [f"C{n} {n} 0 60f" for n in STROBE_LOAD]
        return lines

    def with_bias(self, title):
        """Deck lines with the bias block, each current output through a
        0 V source so that its current can be read."""
        lines = self.common(title)
        for block in self.blocks:
            if block[0] == "xbias":
                lines.append(line_of(block, {n: n + "_b" for n in self.currents}))
                lines += [f"Vsense_{n} {n}_b {n} 0" for n in self.currents]
            else:
                lines.append(line_of(block))
        lines += [f".nodeset v(d1p)={self.vdd - 0.2} v(d1n)={self.vdd - 0.6}", self.nodeset()]
        return lines

    def run(self, name, lines, control):
        text = "\n".join(lines + [".control", "set noaskquit", control, ".endc", ".end"]) + "\n"
        path = os.path.join(self.run_dir, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        env = dict(os.environ)
        env.setdefault("SPICE_USERINIT_DIR", os.path.join(HERE, "spiceinit"))
        log = os.path.join(self.run_dir, name + ".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.run_dir, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT)
        with open(log) as handle:
            output = handle.read()
        if result.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
            raise RuntimeError(f"{name}: ngspice failed, see {log}")
        return output

    def fresh(self, name):
        path = os.path.join(self.run_dir, name)
        if os.path.exists(path):
            os.remove(path)
        return path

    # operating point

    def operating_point(self, name="op", noise=True):
        """Bias block outputs, vtune, vtail and the tail nodes with the ring
        balanced, and with noise the noise of vtune, vtail and their
        difference for the frequency noise from vtoi and the bias block."""
        values = self.fresh(name + ".values")
        probes = {f"i_{n}": f"i(Vsense_{n})" for n in self.currents}
        probes.update({f"v_{n}": f"v({n})" for n in self.voltages + ["vtune", "vtail"]})
        # an extracted finger may have its source and drain swapped
        for number, (_, _, nets, _) in enumerate(self.tails):
            probes[f"tail{number}"] = f"v({nets[0] if nets[0] != '0' else nets[2]})"
        control = ["op"] + [f'echo "ringnoise: {k} = $&{v}" >> {values}' for k, v in probes.items()]
        control += ["set sqrnoise", "set filetype=ascii"]
        files = {}
        outputs = (("tune", "v(vtune)"), ("tail", "v(vtail)"), ("difference", "v(vtune,vtail)")) if noise else ()
        for key, output in outputs:
            files[key] = self.fresh(f"{name}_{key}.raw")
            control += [f"noise {output} Vctrl {sweep()}", "setplot noise1", f"write {files[key]}", "destroy all"]
        self.run(name, self.with_bias("ringnoise operating point"), "\n".join(control))
        return read_values(values, list(probes)), files

    # transient

    def ideal_bias(self, title, bias, vtoi=True, kept=None):
        """Deck lines with the bias block replaced by its operating point and
        vtoi's outputs renamed for a step source to the ring, or without
        vtoi, vtune and vtail held at their operating point. kept limits
        the other blocks."""
        lines = self.common(title)
        blocks = [b for b in self.blocks if b[0] != "xbias" and (kept is None or b[0] in kept or b[0] == "xvtoi")]
        if not vtoi:
            blocks = [b for b in blocks if b[0] != "xvtoi"]
            lines += [f"Vvtune vtune 0 dc {bias['v_vtune']:.6f}", f"Vvtail vtail 0 dc {bias['v_vtail']:.6f}"]
        used = {n for b in blocks for n in b[1]}
        lines += [f"I{n} vdda {n} dc {bias['i_' + n]:.6e}" for n in self.currents if n in used]
        lines += [f"V{n} {n} 0 dc {bias['v_' + n]:.6f}" for n in self.voltages if n in used]
        for block in blocks:
            if block[0] == "xvtoi":
                lines.append(line_of(block, {"vtune": "vtune_v", "vtail": "vtail_v"}))
            else:
                lines.append(line_of(block))
        return lines

    def warm_start(self, bias, period, name="settle"):
        """State of every node at the end of a coarse run, and the period
        there. vtoi's vtail loop takes some 30 cycles to settle after the
        ring starts, which at the fine step would cost more than the kicks."""
        lines = self.ideal_bias("ringnoise settling", bias)
        lines += ["Vstep_vtune vtune vtune_v 0", "Vstep_vtail vtail vtail_v 0",
                  f"Istart {DUT_OUTPUT[1]} {DUT_OUTPUT[0]} pulse(0 1m 0 10p 10p 20p 1)",
                  f".ic v(d1p)={self.vdd - 0.2} v(d1n)={self.vdd - 0.6}", self.nodeset()]
        step = period / SETTLE_STEPS_PER_CYCLE
        stop = SETTLE_RUN_CYCLES * period
        raw = self.fresh(name + ".raw")
        control = (f"set filetype=ascii\ntran {step:.4e} {stop:.6e} {stop - SETTLE_KEPT_CYCLES * period:.6e} "
                   f"{step:.4e}\nwrite {raw}")
        self.run(name, lines, control)
        vectors = {re.sub(r"^v\((.*)\)$", r"\1", n): v for n, v in read_raw(raw).items()}
        t = vectors.get("time")
        if t is None or t[-1] < 0.999 * stop:
            raise RuntimeError(f"{name}: the transient did not reach {stop:.3e} s")
        edges = measure.crossings(t, vectors[DUT_OUTPUT[0]] - vectors[DUT_OUTPUT[1]], 0.0, "rise", HYSTERESIS)
        if edges.size < 3:
            raise RuntimeError(f"{name}: the ring does not oscillate at the end of the coarse run")
        fixed = {"vdda", "vctrl", "vswing", "0"} | {w.split()[1] for w in lines if w[:1] in "Vv" and " " in w}
        state = {n: float(v[-1]) for n, v in vectors.items()
                 if n != "time" and "#" not in n and n not in fixed and not n.startswith("i(")}
        return state, float((edges[-1] - edges[0]) / (edges.size - 1))

    def transient(self, bias, period, plan, state, name="isf", node=DUT_OUTPUT[0]):
        lines = self.ideal_bias("ringnoise impulse sensitivity", bias)

        lines += ["Vstep_vtune vtune vtune_v 0", "Vstep_vtail vtail vtail_v 0"]

        # charge kicks into o1p, each a trapezoid centred on its time
        current = plan["charge"] / (KICK_RISE + KICK_FLAT)
        points = ["0 0"]
        for centre in plan["kicks"]:
            start = centre - KICK_RISE - KICK_FLAT / 2
            points += [f"{start:.6e} 0", f"{start + KICK_RISE:.6e} {current:.6e}",
                       f"{start + KICK_RISE + KICK_FLAT:.6e} {current:.6e}",
                       f"{start + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
        lines.append(f"Ikick 0 {node} pwl({' '.join(points)})")

        # start from the settled state
        values = [f"v({n})={v:.9g}" for n, v in sorted(state.items())]
        lines += [".ic " + " ".join(values[k:k + 6]) for k in range(0, len(values), 6)]
        saved = OUTPUTS + ["vtune", "vtail"]
        lines.append(".save " + " ".join(f"v({n})" for n in saved))

        step = period / STEPS_PER_CYCLE
        wave = self.fresh(name + ".txt")
        control = (f"set wr_singlescale\nset wr_vecnames\ntran {step:.4e} {plan['stop']:.6e} 0 {step:.4e}\n"
                   f"wrdata {wave} " + " ".join(f"v({n})" for n in saved))
        self.run(name, lines, control)
        t, vectors = measure.read_wrdata(wave, [f"v({n})" for n in saved])
        if t[-1] < 0.999 * plan["stop"]:
            raise RuntimeError(f"{name}: the transient ended at {t[-1]:.3e} s of {plan['stop']:.3e} s")
        return t, {n: vectors[f"v({n})"] for n in saved}

    # frequency sensitivities

    def control_gains(self, step=CONTROL_STEP_V, name="control"):
        """vtune and vtail at operating points a step either side of vctrl."""
        values = self.fresh(name + ".values")
        control = []
        for label, level in (("low", self.vctrl - step), ("high", self.vctrl + step)):
            control += [f"alter Vctrl dc={level:.6f}", "op"]
            control += [f'echo "ringnoise: {net}_{label} = $&v({net})" >> {values}' for net in ("vtune", "vtail")]
        self.run(name, self.with_bias("ringnoise vtoi gains"), "\n".join(control))
        found = read_values(values, [f"{net}_{label}" for net in ("vtune", "vtail") for label in ("low", "high")])
        return {net[1:]: central_slope(found[f"{net}_low"], found[f"{net}_high"], step) for net in ("vtune", "vtail")}

    def frequencies(self, name, lines, settings, period):
        """Frequency after each setting, a list of alter commands, each run
        from its own operating point with the ring kicked off balance."""
        step = period / GAIN_STEPS_PER_CYCLE
        settle = GAIN_SETTLE_CYCLES * period
        stop = settle + GAIN_WINDOW_CYCLES * period
        lines = lines + [f"Istart {DUT_OUTPUT[1]} {DUT_OUTPUT[0]} pulse(0 1m 0 10p 10p 20p 1)",
                         ".save " + " ".join(f"v({n})" for n in OUTPUTS)]
        control = ["set wr_singlescale", "set wr_vecnames"]
        waves = []
        for number, alters in enumerate(settings):
            waves.append(self.fresh(f"{name}{number}.txt"))
            control += list(alters) + [f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                                       f"wrdata {waves[-1]} " + " ".join(f"v({n})" for n in OUTPUTS), "destroy all"]
        self.run(name, lines, "\n".join(control))
        found = []
        for wave, alters in zip(waves, settings):
            t, vectors = measure.read_wrdata(wave, [f"v({n})" for n in OUTPUTS])
            if t[-1] < 0.999 * stop:
                raise RuntimeError(f"{name}: the transient after {' '.join(alters)} ended at {t[-1]:.3e} s")
            found.append(wave_frequency(t, {n: vectors[f"v({n})"] for n in OUTPUTS}, settle, stop, period))
        return found

    def held(self, bias):
        """Deck lines with vtune and vtail held at their operating point by
        ideal sources, vtoi left out."""
        lines = self.ideal_bias("ringnoise ring held", bias, vtoi=False)
        kept = [b[0] for b in self.blocks if b[0] not in ("xbias", "xvtoi")]
        return lines + [f".ic v(d1p)={self.vdd - 0.2} v(d1n)={self.vdd - 0.6}", self.nodeset(kept)]

    def driven(self):
        """Deck lines of the whole oscillator, vtoi driving the ring, as the
        oscillator bench runs it."""
        return self.with_bias("ringnoise oscillator")

    # noise

    def noise(self, bias, points, name="noise"):
        """.noise at o1p for each (o4p, o4n) point with stage 4's outputs
        held, and the ring tails' noise referred to their gates. The bias
        block and vtoi are left out, so every operating point is quick."""
        lines = self.ideal_bias("ringnoise device noise", bias, vtoi=False, kept=NOISE_BLOCKS)
        lines += [f"Vforce_p {DUT_INPUT[1]} 0 dc {points[0][0]:.6f}",
                  f"Vforce_n {DUT_INPUT[0]} 0 dc {points[0][1]:.6f}",
                  f"Iin 0 {DUT_OUTPUT[0]} dc 0 ac 1", self.nodeset(NOISE_BLOCKS)]

        # copies of the ring tails on vtail's value, drains summed into 1 Ohm
        drain = float(np.mean([bias[f"tail{k}"] for k in range(len(self.tails))]))
        lines += [f"Vpg probe_g 0 dc {bias['v_vtail']:.6f} ac 1", f"Vpd probe_s 0 dc {drain:.6f}",
                  "Rpd probe_d probe_s 1"]
        for number, (_, cell, _, parameters) in enumerate(self.tails):
            lines.append(" ".join([f"Xprobe{number} probe_d probe_g 0 0 {cell}"] + parameters))

        files = {}
        control = ["set sqrnoise", "set filetype=ascii"]
        for number, (positive, negative) in enumerate(points):
            files[f"node{number}"] = self.fresh(f"{name}_node{number}.raw")
            control += [f"alter Vforce_p dc={positive:.6f}", f"alter Vforce_n dc={negative:.6f}",
                        f"noise v({DUT_OUTPUT[0]}) Iin {sweep()}", "setplot noise1",
                        f"write {files[f'node{number}']}", "destroy all"]
        files["probe"] = self.fresh(f"{name}_probe.raw")
        control += [f"noise v(probe_d) Vpg {sweep()}", "setplot noise1", f"write {files['probe']}"]
        self.run(name, lines, "\n".join(control))
        return files


def central_slope(low, high, step):
    """Slope of a figure measured a step either side of a point."""
    if not step > 0:
        raise ValueError(f"step {step!r} is not positive")
    if not (math.isfinite(low) and math.isfinite(high)):
        raise ValueError(f"figures {low!r} and {high!r} are not both finite")
    return (high - low) / (2 * step)


def wave_frequency(t, wave, start, stop, period_guess):
    """Ring frequency from every output's crossings between start and stop."""
    missing = [n for n in OUTPUTS if n not in wave]
    if missing:
        raise ValueError(f"no trace of {', '.join(missing)}")
    period = window_period(differential_edges(t, wave), start, stop, period_guess)
    if not period > 0:
        raise ValueError(f"period {period:.3e} s is not positive")
    return 1 / period


def gain_check(ring, control, oscillator, tolerance=GAIN_AGREEMENT):
    """Oscillator gain that the ring's sensitivities and vtoi's DC gains
    add up to, dvtune/dvctrl df/dvtune + dvtail/dvctrl df/dvtail, and its
    departure from the oscillator's own as a fraction. Raises where they
    differ by more than tolerance, since the jitter shares through vtune
    and vtail rest on them."""
    if not oscillator > 0:
        raise ValueError(f"oscillator gain {oscillator!r} Hz/V is not positive")
    total = control["tune"] * ring["tune"] + control["tail"] * ring["tail"]
    departure = (total - oscillator) / oscillator
    if not abs(departure) <= tolerance:
        raise ValueError(f"the ring's sensitivities give {total / 1e6:.1f} MHz/V, the oscillator "
                         f"{oscillator / 1e6:.1f} MHz/V, {100 * departure:+.1f} % apart")
    return total, departure


def ring_gains(circuit, bias, period, log=print):
    """df/dvtune and df/dvtail with the ring held by ideal sources, vtoi's DC
    gains, and the oscillator's gain with vtoi driving the ring, each from
    points a step either side of the operating point, and their check."""
    vtune, vtail = bias["v_vtune"], bias["v_vtail"]
    held = [[f"alter Vvtune dc={vtune + sign * GAIN_STEP_V:.6f}", f"alter Vvtail dc={vtail:.6f}"]
            for sign in (-1, 1)]
    held += [[f"alter Vvtune dc={vtune:.6f}", f"alter Vvtail dc={vtail + sign * GAIN_STEP_V:.6f}"]
             for sign in (-1, 1)]
    tune_low, tune_high, tail_low, tail_high = circuit.frequencies("held", circuit.held(bias), held, period)
    ring = {"tune": central_slope(tune_low, tune_high, GAIN_STEP_V),
            "tail": central_slope(tail_low, tail_high, GAIN_STEP_V)}
    control = circuit.control_gains()
    driven = [[f"alter Vctrl dc={circuit.vctrl + sign * CONTROL_STEP_V:.6f}"] for sign in (-1, 1)]
    low, high = circuit.frequencies("driven", circuit.driven(), driven, period)
    oscillator = central_slope(low, high, CONTROL_STEP_V)
    log(f"df/dvtune {ring['tune'] / 1e6:.1f} MHz/V, df/dvtail {ring['tail'] / 1e6:.1f} MHz/V, ring held, "
        f"{1e3 * GAIN_STEP_V:g} mV either side; dvtune/dvctrl {control['tune']:+.4f}, "
        f"dvtail/dvctrl {control['tail']:+.4f}")
    total, departure = gain_check(ring, control, oscillator)
    log(f"check: {control['tune']:+.4f} df/dvtune {control['tail']:+.4f} df/dvtail = {total / 1e6:.1f} MHz/V "
        f"against the oscillator's {oscillator / 1e6:.1f} MHz/V (vctrl {1e3 * CONTROL_STEP_V:g} mV either side, "
        f"vtoi driving the ring), {100 * departure:+.1f} %, within {100 * GAIN_AGREEMENT:.0f} %")
    return {"ring": ring, "control": control, "oscillator": oscillator, "sum": total,
            "frequency_hz": (tune_low + tune_high + tail_low + tail_high) / 4}


def sweep():
    count, start, stop = NOISE_SWEEP
    return f"dec {count} {start:g} {stop:g} 1"


def schedule(period, charge=KICK_CHARGE, count=KICKS):
    """Kick centres, KICK_CYCLES and a count-th of a period apart so that
    they walk once through the cycle, and the end of the quiet window after
    the last."""
    if count < 2:
        raise ValueError(f"{count} kicks cannot walk through the cycle")
    phases = np.sort(np.mod(np.arange(count) * (KICK_CYCLES + 1 / count) + 0.25 / count, 1.0))
    if np.max(np.abs(phases - (np.arange(count) + 0.25) / count)) > 0.1 / count:
        raise ValueError(f"{count} kicks {KICK_CYCLES + 1 / count:.4f} cycles apart do not fall evenly "
                         "through the cycle")
    first = (SETTLE_CYCLES + CLEAN_CYCLES) * period
    kicks = [first + k * (KICK_CYCLES + 1 / count) * period for k in range(count)]
    quiet = kicks[-1] + (RECOVERY_CYCLES + CLEAN_CYCLES) * period
    return {"kicks": kicks, "charge": charge, "start": SETTLE_CYCLES * period, "quiet": quiet,
            "stop": quiet + 0.1 * period}


def read_values(path, names):
    """Values printed as 'ringnoise: NAME = NUMBER', each exactly once and finite."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("ringnoise: "):
                continue
            key, sep, value = line[11:].partition(" = ")
            if not sep:
                raise ValueError(f"{path}: line not understood: {line.strip()!r}")
            number = float(value)
            if not math.isfinite(number):
                raise ValueError(f"{path}: {key} = {value.strip()} is not finite")
            if key.strip() in found:
                raise ValueError(f"{path}: {key.strip()} is printed twice")
            found[key.strip()] = number
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real data, by name."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise ValueError(f"{path}: variable line not understood: {line!r}")
        names.append(fields[2])
    # each point is its index followed by one value a vector
    words = " ".join(lines[values_at:]).split()
    if len(words) != (count + 1) * points:
        raise ValueError(f"{path}: {len(words)} numbers for {count} vectors of {points} points")
    try:
        numbers = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    return {name: numbers[:, k] for k, name in enumerate(names)}


def device_noise(vectors, devices, output="onoise_spectrum", refer=True):
    """Per-device noise of a .noise run, summed by group, referred to the
    input source when refer is set. Returns (frequency, {group: array},
    problems), problems listing devices whose noise or a part of it reads
    negative or NaN; those parts count as zero."""
    frequency = vectors.get("frequency")
    if frequency is None or output not in vectors or "inoise_spectrum" not in vectors:
        raise ValueError("the noise run has no frequency, output or input spectrum")
    gain = vectors[output] / vectors["inoise_spectrum"] if refer else np.ones_like(frequency)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise ValueError("the noise run's gain is not finite and positive")
    paths = sorted((d[0] for d in devices), key=len, reverse=True)
    groups = {}
    problems = set()
    names = [n for n in vectors if n.startswith("onoise_") and n != output]
    known = set(names)
    parts = {n for n in names if any(n[:k] in known for k in range(len(n)) if n[k] == "_")}
    for name in names:
        values = vectors[name]
        body = name[len("onoise_"):].split(".", 1)[-1]
        owner = next((p for p in paths if body.startswith(p + ".")), None)
        if owner is None:
            continue
        if np.any(~np.isfinite(values)) or np.any(values < 0):
            problems.add(owner)
        if name in parts:
            continue
        device = next(d for d in devices if d[0] == owner)
        group = group_of(*device[:3])
        if group is None:
            continue
        clean = np.where(np.isfinite(values) & (values > 0), values, 0.0)
        groups[group] = groups.get(group, 0.0) + clean / gain
    return frequency, groups, sorted(problems)


def fit_noise(frequency, density, band):
    """White level and flicker coefficient of density = white + flicker / f
    over band, by least squares on the relative error."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three noise points in the fit band")
    f, s = frequency[inside], density[inside]
    if not np.all(np.isfinite(s)) or np.any(s < 0):
        raise ValueError("the noise density is negative or not finite")
    if np.all(s == 0):
        return 0.0, 0.0
    weight = 1 / np.maximum(s, 1e-30)
    matrix = np.column_stack([weight, weight / f])
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    return float(max(white, 0.0)), float(max(flicker, 0.0))


# impulse sensitivity

def edge_offsets(edges, windows, period_guess, drift=False):
    """Fit every edge to t = a[type] + n T + s[window], s[0] = 0, and with
    drift a term n^2 D for a period that changes steadily.

    edges is a list of arrays, one per edge type (each node's rising and
    falling crossings); windows a list of (start, stop). Returns (T, a, s,
    rms residual)."""
    if period_guess <= 0 or not windows:
        raise ValueError("a positive period guess and one or more windows are needed")
    rows, times = [], []
    types = len(edges)
    first = []
    for kind, found in enumerate(edges):
        found = np.asarray(found, dtype=float)
        inside = found[(found >= windows[0][0]) & (found <= windows[0][1])]
        if inside.size == 0:
            raise ValueError(f"edge type {kind} has no edge in the first window")
        first.append(inside[0])
    for number, (start, stop) in enumerate(windows):
        count = 0
        for kind, found in enumerate(edges):
            found = np.asarray(found, dtype=float)
            for t in found[(found >= start) & (found <= stop)]:
                row = np.zeros(types + len(windows) + int(drift))
                row[0] = round((t - first[kind]) / period_guess)
                if drift:
                    row[-1] = row[0] ** 2
                row[1 + kind] = 1.0
                if number:
                    row[types + number] = 1.0
                rows.append(row)
                times.append(t)
                count += 1
        if count < 2:
            raise ValueError(f"window {number} holds {count} edges, two or more needed")
    matrix = np.array(rows)
    times = np.array(times)
    # centre the unknowns on the guess, since the edge times are large next to the shifts
    base = matrix[:, 0] * period_guess + matrix[:, 1:1 + types] @ np.array(first)
    solution, *_ = np.linalg.lstsq(matrix, times - base, rcond=None)
    residual = times - base - matrix @ solution
    period = period_guess + solution[0]
    offsets = np.array(first) + solution[1:1 + types]
    shifts = np.concatenate([[0.0], solution[1 + types:types + len(windows)]])
    return float(period), offsets, shifts, float(np.sqrt(np.mean(residual ** 2)))


def kick_response(edges, kicks, period_guess, start, stop, recovery, drift=False):
    """Phase of each kick on the reference edge type 0 and the advance it
    gave, from the edge windows between kicks.

    kicks are the kick centres; the windows run from start (or recovery
    after a kick) to the next kick. Returns (period, phases in rad in
    [0, 2 pi), advances in s, rms residual in s); a positive advance means
    that the edges after the kick came earlier.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise ValueError("kick times must be given and rise")
    bounds = [start] + list(kicks + recovery)
    ends = list(kicks - 0.5 * recovery) + [stop]
    windows = list(zip(bounds, ends))
    if any(b >= e for b, e in windows):
        raise ValueError("kicks are too close together for their recovery time")
    period, offsets, shifts, residual = edge_offsets(edges, windows, period_guess, drift)
    advances = shifts[:-1] - shifts[1:]
    phases = 2 * math.pi * np.mod((kicks - offsets[0] - shifts[:-1]) / period, 1.0)
    return period, phases, advances, residual


def isf(advances, period, charge):
    """Phase shift per unit charge, dphi/dq = 2 pi dt / (T q), in rad/C.
    Multiplied by qmax it is Hajimiri's Gamma."""
    if not period > 0 or charge == 0:
        raise ValueError("period must be positive and charge non-zero")
    return 2 * math.pi * np.asarray(advances, dtype=float) / (period * charge)


def window_period(edges, start, stop, period_guess):
    period, _, _, _ = edge_offsets(edges, [(start, stop)], period_guess)
    return period


# phase noise

def phase_noise(sensitivity, white, flicker, nodes=NODES):
    """h2 and h3 in S_phi(f) = h2 / f**2 + h3 / f**3 (rad^2/Hz, single-sided)
    of a noise current at each of `nodes` equal nodes.

    From A. Hajimiri and T. H. Lee, "A general theory of phase noise in
    electrical oscillators", IEEE JSSC 33(2), 1998, eq. (21) and its
    flicker form: L(df) = Gamma_rms^2 (i_n^2/df) / (2 qmax^2 w^2) with
    w = 2 pi f, and L = S_phi / 2 for the single-sided phase spectrum, so

        S_phi(f) = Gamma_rms^2 (i_n^2/df) / (qmax^2 (2 pi f)^2)

    and for flicker i_n^2/df = K / f with Gamma_dc in place of Gamma_rms.
    The source is cyclostationary: sensitivity is Gamma(phi) / qmax
    sampled uniformly over a cycle, white(phi) and flicker(phi) the
    single-sided noise current density (A^2/Hz) and flicker coefficient
    (A^2) of the bias at that phase, so Gamma_rms^2 i_n^2 becomes the
    cycle mean of Gamma^2 i_n^2(phi) and Gamma_dc the cycle mean of
    Gamma(phi) sqrt(K(phi)).
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.broadcast_to(np.asarray(white, dtype=float), sensitivity.shape)
    flicker = np.broadcast_to(np.asarray(flicker, dtype=float), sensitivity.shape)
    if sensitivity.size == 0 or not np.all(np.isfinite(sensitivity)):
        raise ValueError("the sensitivity is empty or not finite")
    if np.any(white < 0) or np.any(flicker < 0) or not (np.all(np.isfinite(white)) and np.all(np.isfinite(flicker))):
        raise ValueError("noise densities must be finite and not negative")
    h2 = nodes * np.mean(sensitivity ** 2 * white) / (2 * math.pi) ** 2
    h3 = nodes * np.mean(sensitivity * np.sqrt(flicker)) ** 2 / (2 * math.pi) ** 2
    return float(h2), float(h3)


def frequency_noise(white, flicker):
    """h2 and h3 of phase from frequency noise S_f = white + flicker / f
    (Hz^2/Hz): phase is 2 pi times the integral of frequency, so
    S_phi = S_f / f^2."""
    return float(white), float(flicker)


def modulation(tune, tail, difference, gain_tune, gain_tail):
    """Frequency noise density in Hz^2/Hz of sources that move vtune and
    vtail together, from the densities of vtune, vtail and vtune - vtail.
    The cross term Re(a b*) = (|a|^2 + |b|^2 - |a - b|^2) / 2 keeps the
    correlation of each source's two paths."""
    tune, tail, difference = (np.asarray(x, dtype=float) for x in (tune, tail, difference))
    cross = (tune + tail - difference) / 2
    return np.maximum(gain_tune ** 2 * tune + gain_tail ** 2 * tail + 2 * gain_tune * gain_tail * cross, 0.0)


def density_at(frequency, density, at):
    """Noise density at one frequency, interpolated on log scales. The
    white part is taken at the carrier, because a source behind a
    capacitor (a band-bank switch) is far louder there than below 100 MHz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3e} Hz is outside the noise sweep")
    if np.all(density == 0):
        return 0.0
    floor = np.maximum(density, 1e-300)
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(floor))))


def on_grid(phases, values, grid):
    """Periodic linear interpolation of samples at phases onto grid (rad)."""
    wrapped = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    order = np.argsort(wrapped)
    p = wrapped[order]
    v = np.asarray(values, dtype=float)[order]
    p = np.concatenate([p[-1:] - 2 * math.pi, p, p[:1] + 2 * math.pi])
    v = np.concatenate([v[-1:], v, v[:1]])
    return np.interp(np.mod(grid, 2 * math.pi), p, v)


def loop_jitter(h2, h3, carrier=TARGET, bandwidth=3.2e6, band=(1e4, 5e7), points=400):
    """Rough rms jitter in s of open-loop phase noise h2/f^2 + h3/f^3 under
    a first-order highpass at the loop bandwidth, integrated over band."""
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    s = (h2 / f ** 2 + h3 / f ** 3) * f ** 2 / (f ** 2 + bandwidth ** 2)
    variance = np.trapezoid(s, f) if hasattr(np, "trapezoid") else np.trapz(s, f)
    return math.sqrt(variance) / (2 * math.pi * carrier)


# the whole measurement

def differential_edges(t, wave, names=OUTPUTS):
    edges = []
    for k in range(0, len(names), 2):
        signal = wave[names[k]] - wave[names[k + 1]]
        edges.append(measure.crossings(t, signal, 0.0, "rise", HYSTERESIS))
        edges.append(measure.crossings(t, signal, 0.0, "fall", HYSTERESIS))
    return edges


def carried_gains(group, band, vctrl, log=print):
    """ring_gains' figures from a parameter file's vtoi.sensitivity group
    measured at the same band and vctrl, checked again."""
    if group["band"] != band or abs(group["vctrl_v"] - vctrl) > CARRY_TOLERANCE_V:
        raise ValueError(f"the sensitivities were measured in band {group['band']} at {group['vctrl_v']:.4f} V, "
                         f"not in band {band} at {vctrl:.4f} V")
    ring = {"tune": group["dfdvtune_hz_per_v"], "tail": group["dfdvtail_hz_per_v"]}
    control = {"tune": group["dvtune_dvctrl"], "tail": group["dvtail_dvctrl"]}
    total, departure = gain_check(ring, control, group["oscillator_hz_per_v"])
    log(f"df/dvtune {ring['tune'] / 1e6:.1f} MHz/V, df/dvtail {ring['tail'] / 1e6:.1f} MHz/V, from the fit's runs "
        f"in band {band} at {group['vctrl_v']:.4f} V; {control['tune']:+.4f} df/dvtune {control['tail']:+.4f} "
        f"df/dvtail = {total / 1e6:.1f} MHz/V against the oscillator's {group['oscillator_hz_per_v'] / 1e6:.1f} "
        f"MHz/V, {100 * departure:+.1f} %, within {100 * GAIN_AGREEMENT:.0f} %")
    return {"ring": ring, "control": control, "oscillator": group["oscillator_hz_per_v"], "sum": total}


def ring_noise(run_dir, header, netlist, band, vctrl, corner, vdd=None, vdd_logic=None,
               charge=KICK_CHARGE, kicks=KICKS, sensitivity=None, log=print):
    """Free-running phase noise of the ring by source group.

    header and netlist are the paths of $SIGNOFF_HEADER and $SIGNOFF_NETLIST
    (or of run_deck.prepare's files); ring_core is taken from the netlist
    when it defines one, otherwise from spice/ring_core.sp. The result's
    "groups" holds {"white": h2, "flicker": h3} for each of RING_GROUPS
    and FM_GROUPS, with S_phi(f) = h2/f^2 + h3/f^3 in rad^2/Hz,
    single-sided, at offset f from the carrier at the ring's output.

    The ISF is kicked on o1p alone, and every output node is taken to have
    the same ISF on its own phase, with the same device noise, and the eight
    nodes' sources as uncorrelated. Gamma is positive where a positive
    charge into the node makes the later edges earlier, and its phase is
    taken from the rising crossing of o1p - o1n. White noise is each
    group's density at the carrier, flicker its 1/f fit below 100 MHz.
    Flicker of the tails and all noise of vtoi and of the bias block
    reach the ring as frequency modulation through the measured df/dvtail
    and df/dvtune, taken with vtune and vtail held by ideal sources, or
    from sensitivity, a parameter file's vtoi.sensitivity group of the same
    point. The transients replace the bias block by its operating point,
    which holds the same currents and vswing.
    """
    from corner_header import CORNERS
    began = cpu_seconds()
    # supplies from signoff when it runs the bench, else the corner's own
    if vdd is None:
        vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[corner]["vdd"]))
    if vdd_logic is None:
        vdd_logic = float(os.environ.get("SIGNOFF_VDD_LOGIC", CORNERS[corner]["vdd_logic"]))
    circuit = Circuit(run_dir, header, netlist, band, vctrl, vdd, vdd_logic)

    def progress(text):
        log(f"ringnoise: {text}, {(cpu_seconds() - began) / 60:.2f} CPU-minutes")

    # operating point with the bias block
    bias, control_noise = circuit.operating_point()
    progress(f"{corner} band {band} at {vctrl:.4f} V: vtune {bias['v_vtune']:.4f} V, vtail {bias['v_vtail']:.4f} V")

    # settle coarsely, then the frequency sensitivities and one transient of kicks
    state, period_guess = circuit.warm_start(bias, 1 / TARGET)
    progress(f"settled at {1e-9 / period_guess:.4f} GHz on the coarse step")
    if sensitivity is None:
        gains = ring_gains(circuit, bias, period_guess, log=progress)
    else:
        gains = carried_gains(sensitivity, band, vctrl, log=progress)
    plan = schedule(period_guess, charge, kicks)
    t, wave = circuit.transient(bias, period_guess, plan, state)
    edges = differential_edges(t, wave)
    recovery = RECOVERY_CYCLES * period_guess
    period, phases, advances, residual = kick_response(edges, plan["kicks"], period_guess, plan["start"],
                                                       plan["quiet"], recovery, drift=True)
    frequency = 1 / period
    sensitivity = isf(advances, period, charge)
    progress(f"{frequency / 1e9:.4f} GHz, {len(phases)} kicks of {charge * 1e15:.2f} fC, "
             f"edge fit residual {residual * 1e15:.1f} fs")

    # node capacitance from the voltage step of each kick, against the cycle before
    node = wave[DUT_OUTPUT[0]]
    after = np.array(plan["kicks"]) + KICK_RISE + KICK_FLAT / 2
    steps = np.interp(after, t, node) - np.interp(after - period, t, node)
    capacitance = float(np.median(charge / steps))
    window = (t >= plan["kicks"][-1] + recovery) & (t <= plan["quiet"])
    swing = float(np.ptp(node[window]))
    qmax = capacitance * swing
    gamma = sensitivity * qmax


    # bias points over one cycle, on the reference edge's phase
    rises = edges[0][(edges[0] >= plan["kicks"][-1] + recovery) & (edges[0] <= plan["quiet"] - period)]
    if rises.size == 0:
        raise RuntimeError("no rising edge of stage 1 in the last quiet window")
    rise = rises[0]
    bias_phases = 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = rise + bias_phases / (2 * math.pi) * period
    points = [(float(np.interp(at, t, wave[DUT_INPUT[1]])), float(np.interp(at, t, wave[DUT_INPUT[0]])))
              for at in times]

    # stage delay from the input's rising crossing to the output's
    inputs = measure.crossings(t, wave[DUT_INPUT[0]] - wave[DUT_INPUT[1]], 0.0, "rise", HYSTERESIS)
    earlier = inputs[inputs < rise]
    delay = float(rise - earlier[-1]) if earlier.size else period / NODES
    if not 0 < delay < period / 2:
        raise RuntimeError(f"stage delay {delay * 1e12:.1f} ps is not within half a period")

    # device noise
    files = circuit.noise(bias, points)
    progress(f".noise at {len(points)} bias points and of the tails done")
    grid = np.linspace(0, 2 * math.pi, 360, endpoint=False)
    profile = on_grid(phases, sensitivity, grid)
    samples = {g: ([], []) for g in RING_GROUPS}
    problems = set()
    for number in range(len(points)):
        f, groups, bad = device_noise(read_raw(files[f"node{number}"]), circuit.devices)
        problems.update(bad)
        for g in RING_GROUPS:
            density = groups.get(g, np.zeros_like(f))
            _, flicker = fit_noise(f, density, NODE_FIT_BAND)
            white = density_at(f, density, frequency)
            samples[g][0].append(white)
            samples[g][1].append(flicker)

    results = {}
    for g in RING_GROUPS:
        lag = 2 * math.pi * delay / period if g in OUTPUT_CONTROLLED else 0.0
        white = on_grid(bias_phases + lag, samples[g][0], grid)
        flicker = on_grid(bias_phases + lag, samples[g][1], grid)
        h2, h3 = phase_noise(profile, white, flicker)
        # tail flicker is taken as frequency modulation below
        results[g] = {"white": h2, "flicker": 0.0 if g == "tails" else h3}

    # vtoi and bias through vtune and vtail
    densities = {}
    for key, raw in control_noise.items():
        f, densities[key], bad = device_noise(read_raw(raw), circuit.devices, refer=False)
        problems.update(bad)
    for g in FM_GROUPS:
        tune, tail, difference = (densities[k].get(g, np.zeros_like(f)) for k in ("tune", "tail", "difference"))
        density = modulation(tune, tail, difference, gains["ring"]["tune"], gains["ring"]["tail"])
        results[g] = dict(zip(("white", "flicker"), frequency_noise(*fit_noise(f, density, FM_FIT_BAND))))

    # tails through vtail: gate-referred noise of all tails in parallel, times df/dvtail
    probes = [(f"xprobe{k}", d[1], ["probe_d", "probe_g", "0", "0"], d[3]) for k, d in enumerate(circuit.tails)]
    f, groups, bad = device_noise(read_raw(files["probe"]), probes)
    gate = groups.get("tail probe")
    if gate is None:
        raise RuntimeError("the tail probe run lists no noise of the tail copies")
    white, flicker = fit_noise(f, gate, NODE_FIT_BAND)
    results["tails"]["flicker"] = gains["ring"]["tail"] ** 2 * flicker

    cpu = cpu_seconds() - began
    figures = {
        "groups": results,
        "frequency_hz": frequency,
        "gamma_rms": float(np.sqrt(np.mean(on_grid(phases, gamma, grid) ** 2))),
        "gamma_dc": float(np.mean(on_grid(phases, gamma, grid))),
        "qmax_c": qmax,
        "node_capacitance_f": capacitance,
        "swing_v": swing,
        "kick_fraction": charge / qmax,
        "kicks": len(phases),
        "isf": {"phase_rad": [float(p) for p in phases], "gamma": [float(g) for g in gamma]},
        "edge_residual_s": residual,
        "dfdvtune_hz_per_v": gains["ring"]["tune"],
        "dfdvtail_hz_per_v": gains["ring"]["tail"],
        "dvtune_dvctrl": gains["control"]["tune"],
        "dvtail_dvctrl": gains["control"]["tail"],
        "oscillator_hz_per_v": gains["oscillator"],
        "sensitivity_sum_hz_per_v": gains["sum"],
        "tails_fm_white_h2": gains["ring"]["tail"] ** 2 * white,
        "stage_delay_s": delay,
        "negative_noise": sorted(problems),
        "cpu_s": cpu,
        "convention": "single-sided S_phi at the ring output, sum of the eight nodes, "
                      "by symmetry from the ISF of o1p",
    }
    with open(os.path.join(circuit.run_dir, "ringnoise.json"), "w") as handle:
        json.dump(figures, handle, indent=1)
    progress(f"done, figures in {os.path.join(circuit.run_dir, 'ringnoise.json')}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--band", type=int, help="band at 2.8 GHz (default: from --params)")
    parser.add_argument("--vctrl", type=float, help="control voltage at 2.8 GHz (default: from --params)")
    parser.add_argument("--params", help="fitted parameter file that gives band and vctrl")
    parser.add_argument("--charge", type=float, default=KICK_CHARGE, help="kick charge in C")
    parser.add_argument("--kicks", type=int, default=KICKS, help="charge kicks through the cycle")
    parser.add_argument("--run-dir")
    args = parser.parse_args()

    # find the 2.8 GHz point
    band, vctrl = args.band, args.vctrl
    if band is None or vctrl is None:
        if not args.params:
            raise SystemExit("ringnoise: give --band and --vctrl, or --params")
        sys.path.insert(0, ROOT)
        from model import fit, params
        band, vctrl = fit.operating_point(params.load(args.params), TARGET)

    # take the corner from signoff, or build it by hand
    if os.environ.get("SIGNOFF_HEADER"):
        run_dir = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    else:
        from run_deck import prepare
        run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "ringnoise", args.corner))
        header, netlist = prepare(run_dir, args.corner)
    print(f"ringnoise: {args.corner} in {run_dir}", flush=True)

    try:
        figures = ring_noise(run_dir, header, netlist, band, vctrl, args.corner, charge=args.charge,
                             kicks=args.kicks, log=lambda text: print(text, flush=True))
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"ringnoise: failed: {error}")
    total2 = total3 = 0.0
    for name, value in figures["groups"].items():
        print(f"ringnoise: {name:>14}: h2 {value['white']:.3e} rad^2 Hz, h3 {value['flicker']:.3e} rad^2 Hz^2, "
              f"jitter {loop_jitter(value['white'], value['flicker']) * 1e12:.3f} ps", flush=True)
        total2 += value["white"]
        total3 += value["flicker"]
    print(f"ringnoise: total h2 {total2:.3e}, h3 {total3:.3e}, "
          f"jitter {loop_jitter(total2, total3) * 1e12:.3f} ps rms under a 3.2 MHz highpass, 10 kHz to 50 MHz",
          flush=True)
    for key in ("frequency_hz", "gamma_rms", "gamma_dc", "qmax_c", "node_capacitance_f", "swing_v",
                "kick_fraction", "edge_residual_s", "dfdvtune_hz_per_v", "dfdvtail_hz_per_v", "dvtune_dvctrl",
                "dvtail_dvctrl", "oscillator_hz_per_v", "sensitivity_sum_hz_per_v", "stage_delay_s",
                "tails_fm_white_h2"):
        print(f"ringnoise: {key} {figures[key]:.5g}", flush=True)
    isf_points = sorted(zip(figures["isf"]["phase_rad"], figures["isf"]["gamma"]))
    print("ringnoise: Gamma of o1p by phase (rad): " + ", ".join(f"{p:.2f} {g:+.3f}" for p, g in isf_points), flush=True)
    if figures["negative_noise"]:
        print(f"ringnoise: negative or NaN noise in {', '.join(figures['negative_noise'])}", flush=True)
    else:
        print("ringnoise: no device gave negative or NaN noise", flush=True)
    print(f"ringnoise: {figures['cpu_s'] / 60:.2f} CPU-minutes", flush=True)


if __name__ == "__main__":
    main()
