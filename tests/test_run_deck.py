"""Which ring core a hand run includes"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import run_deck  # noqa: E402

DRAWN = """[[cell]]
name = "ring_core"
layout = "build/gds/ring_core.gds"
schematic = ["spice/ring_core.sp", "spice/ring_stage.sp"]
"""
NOT_DRAWN = """[[cell]]
name = "ring_core"
schematic = ["spice/ring_core.sp", "spice/ring_stage.sp"]
"""


def config(tmp_path, text):
    path = tmp_path / "tekquad.toml"
    path.write_text(text)
    return str(path)


def test_the_project_runs_its_drawn_ring():
    assert "ring_core" in run_deck.drawn_cells()


def test_drawn_ring_takes_its_extraction(tmp_path):
    (tmp_path / "ring_core.spice").write_text("* ring_core, extracted by Magic\n.subckt ring_core a\n.ends\n")
    path, words = run_deck.ring_netlist(config(tmp_path, DRAWN), str(tmp_path))
    assert path == str(tmp_path / "ring_core.spice")
    assert words.startswith("ring_core: extracted by Magic")


def test_ring_not_drawn_takes_the_schematic(tmp_path):
    path, words = run_deck.ring_netlist(config(tmp_path, NOT_DRAWN), str(tmp_path))
    assert path.endswith(os.path.join("spice", "ring_core.sp"))
    assert "bare schematic" in words


def test_drawn_ring_without_extraction_fails(tmp_path):
    with pytest.raises(SystemExit, match="make extracted"):
        run_deck.ring_netlist(config(tmp_path, DRAWN), str(tmp_path))


def test_drawn_ring_with_a_garbled_extraction_fails(tmp_path):
    (tmp_path / "ring_core.spice").write_text(".subckt ring_core a\n.ends\n")
    with pytest.raises(SystemExit, match="extraction title"):
        run_deck.ring_netlist(config(tmp_path, DRAWN), str(tmp_path))


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(OSError):
        run_deck.ring_netlist(str(tmp_path / "nothing.toml"), str(tmp_path))
