"""Power by block in the loop decks"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop  # noqa: E402

TOP = """* two blocks
.subckt pair a b vdda vddd vss
xone a n1 vdda vss one
xtwo n1 b vdda vddd vss two
+ 
.ends pair
"""


def test_every_supply_pin_gets_its_own_meter():
    text, meters = loop.metered_top(TOP, "pair_metered")
    assert meters == [("xone", "vdda", "vm_vdda_xone"), ("xtwo", "vdda", "vm_vdda_xtwo"),
                      ("xtwo", "vddd", "vm_vddd_xtwo")]
    lines = text.splitlines()
    assert lines[0] == ".subckt pair_metered a b vdda vddd vss"
    assert "xone a n1 vdda_xone vss one" in lines
    assert "xtwo n1 b vdda_xtwo vddd_xtwo vss two" in lines
    assert "vm_vddd_xtwo vddd vddd_xtwo 0" in lines
    assert lines[-1] == ".ends pair_metered"


def test_the_top_level_meters_every_block():
    with open(os.path.join(ROOT, "spice", "tekquad.sp")) as f:
        text, meters = loop.metered_top(f.read())
    blocks = {block for block, _, _ in meters}
    assert {"xbias", "xring", "xvtoi", "xbuf1", "xdiv1", "xpfd", "xpump", "xforce"} <= blocks
    assert ("xpump", "vddd", "vm_vddd_xpump") in meters and ("xpump", "vdda", "vm_vdda_xpump") in meters
    # the subcircuit name is not a node
    assert not any(line.endswith("_xbias") for line in text.splitlines() if line.startswith("xbias"))


def test_a_subcircuit_named_like_a_supply_is_left_alone():
    text, meters = loop.metered_top(".subckt t vdda vss\nxa vdda vss vdda\n.ends t\n", "m")
    assert "xa vdda_xa vss vdda" in text.splitlines()
    assert meters == [("xa", "vdda", "vm_vdda_xa")]


def test_power_of_known_currents():
    t = np.linspace(0, 10e-9, 1001)
    v = {"vm_vdda_xone": np.full_like(t, 2e-3), "vm_vdda_xtwo": 1e-3 + 1e-3 * np.sin(2 * np.pi * t / 1e-9),
         "vm_vddd_xtwo": np.full_like(t, 0.5e-3)}
    meters = [("xone", "vdda", "vm_vdda_xone"), ("xtwo", "vdda", "vm_vdda_xtwo"), ("xtwo", "vddd", "vm_vddd_xtwo")]
    power = loop.block_power(t, v, meters, {"vdda": 1.8, "vddd": 1.2}, 0, 10e-9)
    assert power["xone"] == pytest.approx(3.6e-3, rel=1e-3)
    assert power["xtwo"] == pytest.approx(1.8e-3 + 0.6e-3, rel=1e-3)


def test_a_missing_meter_current_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(KeyError):
        loop.block_power(t, {}, [("xone", "vdda", "vm_vdda_xone")], {"vdda": 1.8}, 0, 1e-9)


def test_an_instance_with_parameters_or_no_end_fails():
    with pytest.raises(ValueError):
        loop.metered_top(".subckt t vdda vss\nxa vdda vss cell w=1\n.ends t\n")
    with pytest.raises(ValueError):
        loop.metered_top(".subckt t vdda vss\nxa vdda vss cell\n")


def test_the_meters_read_the_right_sign_in_ngspice(tmp_path):
    text, meters = loop.metered_top(".subckt t a vdda vss\nxload a vdda vss load\n.ends t\n")
    deck = f"""* meter sign
.subckt load a vdda vss
r1 vdda vss 1.8k
.ends load
{text}
vdda vdda 0 1.8
xtop a vdda 0 tekquad_metered
.tran 10p 1n
.control
run
wrdata {tmp_path / 'out.txt'} i(vdda) i(v.xtop.vm_vdda_xload)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "out.txt")
    v = {"vm_vdda_xload": data[:, 3]}
    power = loop.block_power(data[:, 0], v, meters, {"vdda": 1.8}, 0, 1e-9)
    assert power["xload"] == pytest.approx(1.8e-3, rel=1e-3)
    assert data[:, 1] == pytest.approx(-1e-3, rel=1e-3)
