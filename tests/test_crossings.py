"""Crossing configurations"""
import os
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CROSSINGS = os.path.join(ROOT, "benches", "crossings")

# process, supplies, temperature and passives of each crossing of the corner ranges
EXPECTED = {
    "ss_cold": dict(process="ss", vdd=1.71, vdd_logic=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "ff_hot": dict(process="ff", vdd=1.71, vdd_logic=1.14, temp=110, res="bcs", cap="bcs", hbt="bcs"),
    "tt_wcs": dict(process="tt", vdd=1.8, vdd_logic=1.2, temp=27, res="wcs", cap="wcs", hbt=None),
    "tt_bcs": dict(process="tt", vdd=1.8, vdd_logic=1.2, temp=27, res="bcs", cap="bcs", hbt=None),
}


def load(name):
    with open(os.path.join(CROSSINGS, name), "rb") as handle:
        return tomllib.load(handle)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_crossing_corner(name):
    config = load(name + ".toml")
    assert config["include"] == "benches/crossings/blocks.toml"
    (corner,) = config["corner"]
    want = EXPECTED[name]
    print(f"{name}: {corner}")

    # keep the corner's name, which the benches key their first guesses on
    assert corner["name"] == want["process"] == corner["process"]
    assert corner["vdd"] == want["vdd"]
    assert corner["params"]["vdd_logic"] == want["vdd_logic"]
    assert corner["temp"] == want["temp"]
    assert (corner["res"], corner["cap"], corner.get("hbt")) == (want["res"], want["cap"], want["hbt"])


def test_every_crossing_has_a_configuration():
    found = {os.path.splitext(n)[0] for n in os.listdir(CROSSINGS) if n.endswith(".toml") and n != "blocks.toml"}
    assert found == set(EXPECTED)


def test_benches_match_signoff():
    blocks = load("blocks.toml")
    with open(os.path.join(ROOT, "signoff", "tekquad.toml"), "rb") as handle:
        signoff = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    with open(os.path.join(ROOT, "signoff", "ring_core.toml"), "rb") as handle:
        signoff.update({bench["name"]: bench for bench in tomllib.load(handle)["bench"]})

    # run the same commands and decks on the same cells as sign-off does
    for bench in blocks["bench"]:
        print(f"{bench['name']}: {bench.get('command') or bench.get('deck')}")
        for key in ("command", "deck", "post", "cell"):
            assert bench.get(key) == signoff[bench["name"]].get(key)
    assert [c["layout"] for c in blocks["cell"]] == ["build/gds/ring_core.gds"]


def test_makefile_runs_every_crossing_bench():
    blocks = {bench["name"] for bench in load("blocks.toml")["bench"]}
    with open(os.path.join(ROOT, "Makefile")) as handle:
        line = next(line for line in handle if line.startswith("CROSSING_BENCHES ?="))
    print(line.strip())
    assert set(line.split("=", 1)[1].split()) == blocks
