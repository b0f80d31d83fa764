"""Tests of the thermal-node nodeset on small hand-written hierarchies."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import thermal  # noqa: E402

CELLS = """* two levels, a redefinition and a kit cell
.subckt pair a b vdd vss
XQ1 a b t1 vss npn13G2 Nx=1 ; comment with npn13G2l in it
XQ2 b a
+ t1 vss npn13G2v Nx = 2
XR1 vdd a vss rppd w=1u l=2u
.ends pair
.subckt top vdd vss
X1 n1 n2 vdd vss pair
X2 n3 n4 vdd vss pair
XQ5 vdd n1 n5 vss n6 npn13G2_5t
XM1 n5 n1 vss vss sg13_hv_nmos w=1u l=1u
.ends top
.subckt pair a b vdd vss
XQ9 a b t1 vss npn13G2
.ends pair
"""


def test_every_internal_thermal_node_is_named_once():
    nodes = thermal.thermal_nodes([CELLS], "top", "xtop")
    assert nodes == ["xtop.x1.xq1.t", "xtop.x1.xq2.t", "xtop.x2.xq1.t", "xtop.x2.xq2.t"]


def test_nodeset_line_sets_zero_rise():
    line = thermal.nodeset([CELLS], "top", "xtop")
    assert line == ".nodeset " + " ".join(
        f"v(xtop.x{i}.xq{j}.t)=0" for i in (1, 2) for j in (1, 2))


def test_hierarchy_without_hbt_gives_a_comment():
    text = ".subckt r a b\nXR1 a b b rppd w=1u l=1u\n.ends r\n"
    assert thermal.nodeset([text], "r", "xtop").startswith("*")


def test_missing_top_fails():
    with pytest.raises(ValueError):
        thermal.thermal_nodes([CELLS], "nokit_top", "xtop")


def test_garbled_instance_fails():
    with pytest.raises(ValueError):
        thermal.thermal_nodes([".subckt t a\nXbroken\n.ends t\n"], "t", "xtop")


def test_dangling_continuation_fails():
    with pytest.raises(ValueError):
        thermal.thermal_nodes(["+ a b\n"], "t", "xtop")


def test_includes_are_followed_and_missing_ones_fail(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(CELLS)
    net = tmp_path / "net.spice"
    net.write_text(f".include {cells}\n")
    line = thermal.nodeset_deck(str(net), ".subckt wrap vdd vss\nX0 vdd vss top\n.ends wrap\n", "wrap", "xtop")
    assert line.count("=0") == 4 and "v(xtop.x0.x2.xq2.t)=0" in line
    net.write_text(f".include {tmp_path / 'absent.spice'}\n")
    with pytest.raises(FileNotFoundError):
        thermal.nodeset_deck(str(net), "", "top", "xtop")


LOG = """Warning: Dynamic gmin stepping failed
Note: Transient op started

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdda                                      1.89
xtop.x1.xq1.t                        0.0310863
xtop.x1.xq2.t                         3.6384
xtop.x2.xq1.t                       0.00297231
xtop.x2.xq2.t                                0
"""

LINE = ".nodeset v(xtop.x1.xq1.t)=0 v(xtop.x1.xq2.t)=0 v(xtop.x2.xq1.t)=0 v(xtop.x2.xq2.t)=0"


def test_fallback_takes_each_node_from_the_table():
    line = thermal.fallback_nodeset(LOG, LINE)
    assert line == (".nodeset v(xtop.x1.xq1.t)=0.0310863 v(xtop.x1.xq2.t)=3.6384 "
                    "v(xtop.x2.xq1.t)=0.00297231 v(xtop.x2.xq2.t)=0")


def test_fallback_fails_on_a_missing_node_a_nan_or_no_table():
    with pytest.raises(ValueError):
        thermal.fallback_nodeset(LOG.replace("xtop.x2.xq1.t", "xtop.x2.xq9.t"), LINE)
    with pytest.raises(ValueError):
        thermal.fallback_nodeset(LOG.replace("3.6384", "nan"), LINE)
    with pytest.raises(ValueError):
        thermal.fallback_nodeset(LOG.split("Initial")[0], LINE)
    with pytest.raises(ValueError):
        thermal.fallback_nodeset(LOG, "* no npn13G2 thermal nodes")


def test_thermal_lines_take_only_thermal_nodesets():
    text = "\n".join([".nodeset v(xosc.d1p)=1.6 v(xosc.d1n)=1.2",
                      ".nodeset v(xosc.xring.x1_xqp.t)=0 v(xosc.xbuf1.xqp1.t)=0",
                      "* .nodeset v(x.t)=0"])
    assert thermal.thermal_lines(text) == [".nodeset v(xosc.xring.x1_xqp.t)=0 v(xosc.xbuf1.xqp1.t)=0"]
    assert thermal.thermal_lines("") == []


def test_raised_nodeset_sets_every_node_to_the_rise():
    line = ".nodeset v(a.t)=0 v(b.t)=0"
    assert thermal.raised_nodeset(line, 0.5) == ".nodeset v(a.t)=0.5 v(b.t)=0.5"
    with pytest.raises(ValueError):
        thermal.raised_nodeset(line, float("nan"))
    with pytest.raises(ValueError):
        thermal.raised_nodeset("* no nodes", 0.5)
