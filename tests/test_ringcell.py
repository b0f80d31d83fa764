"""Ring cell deck"""
import os
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "ringcell.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "ringcell_standin.sp")

sys.path.insert(0, os.path.join(ROOT, "benches"))
from corner_header import header  # noqa: E402


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def pwl(lines, name):
    """Breakpoints of the behavioural source NAME, whose value is pwl(v(path), ...)."""
    found = [line for line in lines if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines define {name}")
    match = re.search(r"pwl\(\s*v\(path\)\s*,([^)]*)\)", found[0])
    if not match:
        raise ValueError(f"{name} is not a pwl of v(path)")
    values = [float(word) for word in match.group(1).replace(",", " ").split()]
    if len(values) < 4 or len(values) % 2:
        raise ValueError(f"{name} has {len(values)} numbers, pairs expected")
    x, y = np.array(values[0::2]), np.array(values[1::2])
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} breakpoints do not rise")
    return x, y


def path(text):
    """Control voltage and half input at every sweep point, the gain levels and the check indices."""
    lines = joined_lines(text)
    ctrl, half = pwl(lines, "Bctrl"), pwl(lines, "Bhalf")
    sweep = re.search(r"^dc Vpath (\d+) (\d+) 1$", text, re.M)
    levels = re.search(r"^foreach level ([\d. ]+)$", text, re.M)
    ends = re.search(r"^let ends = vector\((\d+)\) \* (\d+) \+ (\d+)$", text, re.M)
    if not (sweep and levels and ends):
        raise ValueError("sweep, gain levels or check indices not found")
    points = np.arange(int(sweep.group(1)), int(sweep.group(2)) + 1)
    count, stride, offset = (int(ends.group(k)) for k in (1, 2, 3))
    return (np.interp(points, *ctrl), np.interp(points, *half), [float(v) for v in levels.group(1).split()],
            offset + stride * np.arange(count))


def check_indices(ctrl, half, levels, indices):
    """Each check index must sit at zero input at its gain level, after that level's swing."""
    if len(indices) != len(levels):
        raise ValueError(f"{len(indices)} check indices for {len(levels)} gain levels")
    for index, level in zip(indices, levels):
        if not 0 <= index < len(ctrl):
            raise ValueError(f"check index {index} is outside the sweep")
        if abs(ctrl[index] - level) > 1e-9 or abs(half[index]) > 1e-9:
            raise ValueError(f"check index {index} sits at {ctrl[index]:.4f} V, input {half[index]:+.4f} V")
        swing = half[(ctrl == level) & (np.arange(len(ctrl)) < index)]
        if swing.max(initial=0) < 0.175 or swing.min(initial=0) > -0.175:
            raise ValueError(f"check index {index} comes before the full swing at {level} V")


def test_check_points_close_each_level():
    with open(DECK) as handle:
        ctrl, half, levels, indices = path(handle.read())
    print(f"ringcell path: {len(ctrl)} points, checks at {[int(i) for i in indices]}, levels {levels}")
    assert levels == [0.3, 0.55, 0.8, 1.05, 1.3]
    check_indices(ctrl, half, levels, indices)


def test_input_steps_are_small():
    with open(DECK) as handle:
        ctrl, half, _, _ = path(handle.read())
    # the differential input is twice the half input
    steps = np.abs(np.diff(2 * half))
    print(f"ringcell path: largest input step {1000 * steps.max():.2f} mV")
    assert steps.max() == pytest.approx(0.0125, rel=1e-6)
    assert np.abs(np.diff(ctrl)).max() == pytest.approx(0.05, rel=1e-6)


def test_check_index_off_by_one_fails():
    with open(DECK) as handle:
        ctrl, half, levels, indices = path(handle.read())
    with pytest.raises(ValueError, match="sits at"):
        check_indices(ctrl, half, levels, indices - 1)
    with pytest.raises(ValueError, match="sits at"):
        check_indices(ctrl, half, levels, indices + 1)


def test_swapped_levels_fail():
    with open(DECK) as handle:
        ctrl, half, levels, indices = path(handle.read())
    with pytest.raises(ValueError, match="sits at"):
        check_indices(ctrl, half, levels[::-1], indices)


def test_check_before_the_swing_fails():
    with open(DECK) as handle:
        ctrl, half, levels, indices = path(handle.read())
    # the first point of each level is at zero input too, but before its swing
    with pytest.raises(ValueError, match="before the full swing"):
        check_indices(ctrl, half, levels, indices - 112)


def test_missing_source_fails():
    with open(DECK) as handle:
        text = handle.read()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("Bhalf"))
    with pytest.raises(ValueError, match="Bhalf"):
        path(garbled)


def test_garbled_breakpoints_fail():
    with open(DECK) as handle:
        text = handle.read()
    with pytest.raises(ValueError, match="pairs expected"):
        path(text.replace("580, 1.3)", "580)"))
    with pytest.raises(ValueError, match="not found"):
        path(text.replace("let ends", "let last"))


def run_standin(folder, rtail, latch, drop=None):
    """Run the deck on the stand-in cells at tt and return its exit code and figures."""
    with open(DECK) as handle:
        lines = handle.read().splitlines()
    body = [line for line in lines[1:] if not (drop and line.startswith(drop))]
    deck = [lines[0], header("tt"), f".include {STANDIN}", f".param rtail={rtail} latch={latch}"] + body
    path = os.path.join(folder, "ringcell.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(ROOT, "benches", "spiceinit"))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=300)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(dc_gain|tail_margin_mv) = (\S+)$", result.stdout, re.M))
    print(f"ringcell stand-in rtail={rtail} latch={latch}: exit {result.returncode}, {figures}")
    return result.returncode, figures, result.stdout


def test_standin_gain_and_margin(tmp_path):
    code, figures, _ = run_standin(str(tmp_path), 500, 0)
    assert code == 0
    assert figures["dc_gain"] == pytest.approx(4.0, rel=1e-3)
    assert figures["tail_margin_mv"] > 300


def test_standin_tail_in_triode_reads_negative(tmp_path):
    code, figures, _ = run_standin(str(tmp_path), "20k", 0)
    assert code == 0
    assert figures["tail_margin_mv"] < -100
    assert figures["dc_gain"] == pytest.approx(4.0, rel=1e-3)


def test_standin_point_off_the_sweep_withholds_gain(tmp_path):
    code, figures, output = run_standin(str(tmp_path), 500, 1)
    assert code == 0
    assert "gain withheld" in output
    assert "dc_gain" not in figures
    assert "tail_margin_mv" in figures


def test_standin_without_input_source_fails(tmp_path):
    code, figures, _ = run_standin(str(tmp_path), 500, 0, drop="Bhalf")
    assert code != 0 or not figures
    assert "dc_gain" not in figures
