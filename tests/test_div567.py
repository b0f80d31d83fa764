"""div567 bench measurement tests"""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "div567.sp")

NS = 1e-9
PS = 1e-12
VLOGIC = 1.2
RAMP = 20 * PS
STEPS = ((0.0, 70 * NS), (70 * NS, 120 * NS), (120 * NS, 180 * NS))


def control_block():
    with open(DECK) as f:
        text = f.read()
    found = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert found, "benches/div567.sp has no .control block"
    return found.group(0)


def pwl(points):
    pairs = [f"{t:.6e} {v:.4f}" for t, v in points]
    return "\n".join("+ " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def clock_rises(period, stop=180 * NS, start=0.5 * NS):
    count = int((stop - start) / period)
    return [start + k * period for k in range(count)]


def pulse_train(rises, high, stop=180 * NS):
    """Trapezoid pulses whose mid-level crossings are exactly high apart."""
    points = [(0.0, 0.0)]
    for t in rises:
        if t + high + RAMP >= stop:
            break
        points += [(t, 0.0), (t + RAMP, VLOGIC), (t + high, VLOGIC), (t + high + RAMP, 0.0)]
    points.append((stop, 0.0))
    return points


def divided(rises, ratios, delays):
    """Every ratio-th clock rise of each step, moved by that step's delay."""
    out = []
    for (begin, end), ratio, delay in zip(STEPS, ratios, delays):
        inside = [t for t in rises if begin <= t < end]
        out += [t + delay for t in inside[::ratio]]
    return out


def chain(name, period, duty, ratios, delays, fdiv=True):
    rises = clock_rises(period)
    lines = [f"Vck_{name} ck_{name} 0 pwl(", pwl(pulse_train(rises, duty * period)), "+ )"]
    if fdiv:
        edges = divided(rises, ratios, delays)
        lines += [f"Vfdiv_{name} fdiv_{name} 0 pwl(", pwl(pulse_train(edges, 2 * period)), "+ )"]
    return lines


def run(tmp_path, slow=None, fast=None, fdiv_fast=True):
    """Run the bench's own measurement on ideal waveforms and return (code, figures)."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    slow = dict(dict(period=1 / 700e6, duty=0.45, ratios=(5, 6, 7), delays=(0.3 * NS,) * 3), **(slow or {}))
    fast = dict(dict(period=1 / 1.4e9, duty=0.55, ratios=(5, 6, 7), delays=(0.3 * NS,) * 3), **(fast or {}))
    lines = ["div567 measurement test",
             "Vddd vddd 0 1.2",
             "Vdda_slow vdda_slow 0 1.8",
             "Vddd_slow vddd_slow 0 1.2",
             "Rdda_slow vdda_slow 0 1.8k",
             "Rddd_slow vddd_slow 0 1.2k"]
    lines += chain("slow", **slow)
    lines += chain("fast", fdiv=fdiv_fast, **fast)
    lines += [control_block(), ".end"]
    deck = tmp_path / "div567_measure.sp"
    deck.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.match(r"^(div567\.\w+) = (\S*)$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    print(f"div567 measurement: exit {result.returncode}, {len(figures)} figures")
    return result.returncode, figures


# known answers

def test_known_ratios_duty_delay_and_power(tmp_path):
    code, figures = run(tmp_path)
    assert code == 0
    for ratio in (5, 6, 7):
        assert figures[f"div567.ratio_{ratio}"] == pytest.approx(ratio, abs=1e-3)
        assert figures[f"div567.fast_ratio_{ratio}"] == pytest.approx(ratio, abs=1e-3)
    assert figures["div567.duty_c2c_pct"] == pytest.approx(45.0, abs=0.1)
    assert figures["div567.fast_duty_c2c_pct"] == pytest.approx(55.0, abs=0.1)
    assert figures["div567.delay_ns"] == pytest.approx(0.3, abs=0.005)
    assert figures["div567.power_mw"] == pytest.approx(3.0, abs=0.01)


def test_doubled_ratios_read_double(tmp_path):
    code, figures = run(tmp_path, fast=dict(ratios=(10, 12, 14)))
    assert code == 0
    for ratio in (5, 6, 7):
        assert figures[f"div567.ratio_{ratio}"] == pytest.approx(ratio, abs=1e-3)
        assert figures[f"div567.fast_ratio_{ratio}"] == pytest.approx(2 * ratio, abs=1e-3)


@pytest.mark.parametrize("delays", [(0.25, 0.45, 0.3), (0.45, 0.25, 0.3), (0.3, 0.25, 0.45)])
def test_delay_is_the_largest_step(tmp_path, delays):
    code, figures = run(tmp_path, slow=dict(delays=tuple(d * NS for d in delays)))
    assert code == 0
    assert figures["div567.delay_ns"] == pytest.approx(0.45, abs=0.005)


# missing and garbled inputs

def test_missing_fdiv_fails(tmp_path):
    code, figures = run(tmp_path, fdiv_fast=False)
    assert code != 0
    assert not figures


def test_stuck_fdiv_fails(tmp_path):
    code, figures = run(tmp_path, slow=dict(ratios=(5, 6, 1000)))
    assert code != 0
    assert not figures


def test_short_clock_fails(tmp_path):
    code, figures = run(tmp_path, fast=dict(period=12 * NS, ratios=(1, 1, 1)))
    assert code != 0
    assert not figures
