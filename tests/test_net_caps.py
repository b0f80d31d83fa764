"""Output net capacitance tests"""
import itertools
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "net_caps.py")
CASE = os.path.join(ROOT, "tests", "cases", "net_caps_unequal.spice")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import net_caps  # noqa: E402

# Sums of tests/cases/net_caps_unequal.spice in fF, worked by hand
EXPECTED = {"o1p": 2.25, "o1n": 1.5, "o2p": 3.75, "o2n": 1.05, "o3p": 4.5, "o3n": 1.25, "o4p": 2.2, "o4n": 1.3}


def variant(tmp_path, old, new):
    text = open(CASE).read()
    assert old in text
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return str(path)


def test_sums_per_output():
    totals = net_caps.read(CASE)
    assert list(totals) == list(EXPECTED)
    for net, value in EXPECTED.items():
        assert totals[net] == pytest.approx(value, rel=1e-12, abs=1e-12), net


def test_line_order_does_not_change_sums(tmp_path):
    lines = open(CASE).read().splitlines()
    body = [line for line in lines if line.startswith("C")]
    others = [line for line in lines if not line.startswith("C")]
    path = tmp_path / "reversed.spice"
    path.write_text("\n".join(others[:-1] + body[::-1] + others[-1:]) + "\n")
    assert net_caps.read(str(path)) == pytest.approx(net_caps.read(CASE))


@pytest.mark.parametrize("order", list(itertools.permutations(range(4))))
def test_spread_picks_extremes_in_any_order(order):
    names = list(EXPECTED)
    # shuffle whole pairs so that the extremes land first, last and in between
    nets = [name for stage in order for name in names[2 * stage:2 * stage + 2]]
    for arrangement in (nets, nets[::-1]):
        largest, smallest, difference = net_caps.spread({net: EXPECTED[net] for net in arrangement})
        assert (largest, smallest) == ("o3p", "o2n")
        assert difference == pytest.approx(3.45, rel=1e-12)


def test_script_prints_each_output_and_spread():
    result = subprocess.run([sys.executable, SCRIPT, CASE], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for net, value in EXPECTED.items():
        assert f"{net:4s} {value:8.3f} fF" in result.stdout
    assert "spread 3.450 fF, largest o3p, smallest o2n" in result.stdout


def test_missing_file_fails(tmp_path):
    missing = str(tmp_path / "absent.spice")
    with pytest.raises(SystemExit, match="cannot read"):
        net_caps.read(missing)
    result = subprocess.run([sys.executable, SCRIPT, missing], capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.spice" in result.stderr


def test_missing_output_net_fails(tmp_path):
    path = variant(tmp_path, "Cw7 o4p vss 2.2e-15", "Cw7 x4_bp0 vss 2.2e-15")
    with pytest.raises(SystemExit, match="no capacitor on o4p"):
        net_caps.read(path)


@pytest.mark.parametrize("garbled", [
    "Cw5 o3p vss 4.0e-15x",
    "Cw5 o3p vss",
    "Cw5 o3p vss 4.0e-15 m=2",
    "Cw5 o3p",
    "4.0e-15 o3p vss",
])
def test_garbled_line_fails(tmp_path, garbled):
    path = variant(tmp_path, "Cw5 o3p vss 4.0e-15", garbled)
    with pytest.raises(SystemExit, match=":10: "):
        net_caps.read(path)
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    assert result.returncode != 0
    assert "variant.spice:10" in result.stderr
