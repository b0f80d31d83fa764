#!/usr/bin/env python3
"""Hand-run deck"""
import argparse
import glob
import os
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corner_header import header  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_LEVELS = {"tekquad.sp", "ring_core.sp"}
# sign-off's configuration, whose [[cell]] entries with a layout key are the drawn blocks
CONFIG = os.path.join(ROOT, "signoff", "tekquad.toml")
# where `make extracted` leaves sign-off's extraction of each drawn block
EXTRACTED = os.path.join(ROOT, "build", "extracted", "netlists")


def drawn_cells(config=CONFIG):
    """Names of the blocks that sign-off simulates from their layout."""
    with open(config, "rb") as f:
        cells = tomllib.load(f).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


def ring_netlist(config=CONFIG, extracted=EXTRACTED):
    """The ring core that a hand run includes, and the words that name it:
    its extraction once the ring is drawn, as sign-off simulates it, and the
    bare schematic only while it is not drawn. A drawn ring with no
    extraction in build/ is an error, never a quiet fall back to the
    schematic, which carries no wire load."""
    if "ring_core" not in drawn_cells(config):
        return os.path.join(ROOT, "spice", "ring_core.sp"), "ring_core: bare schematic (not drawn)"
    path = os.path.join(extracted, "ring_core.spice")
    if not os.path.exists(path):
        raise SystemExit(f"run_deck: the ring core is drawn but {path} does not exist; "
                         "`make extracted` writes it through signoff sim")
    with open(path) as f:
        if "extracted by Magic" not in f.readline():
            raise SystemExit(f"run_deck: {path} does not start with sign-off's extraction title")
    return path, f"ring_core: extracted by Magic from the drawn layout ({os.path.relpath(path, ROOT)})"


def cell_files():
    return sorted(p for p in glob.glob(os.path.join(ROOT, "spice", "*.sp"))
                  if os.path.basename(p) not in TOP_LEVELS)


def write_netlist(path):
    ring, source = ring_netlist()
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(path, "w") as out:
        out.write("* cells\n")
        out.write(f".include {stdcells}\n")
        for p in cell_files():
            out.write(f".include {p}\n")
        out.write(f"* {source}\n")
        out.write(f".include {ring}\n")
    return source


def prepare(run_dir, corner, temp=None, vdd=None, vdd_logic=None, res=None, cap=None, seed=1):
    os.makedirs(run_dir, exist_ok=True)
    head = os.path.join(run_dir, "header.spice")
    net = os.path.join(run_dir, "cells.spice")
    with open(head, "w") as f:
        f.write(header(corner, temp, vdd, vdd_logic, res, cap, seed))
    # every hand run names the ring it simulates first
    print(write_netlist(net), flush=True)
    return head, net


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vdd-logic", type=float)
    parser.add_argument("--res", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--cap", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--run-dir")
    args = parser.parse_args()

    name = os.path.splitext(os.path.basename(args.deck))[0]
    run_dir = os.path.abspath(args.run_dir or os.path.join(ROOT, "build", "benches", name, args.corner))
    head, net = prepare(run_dir, args.corner, args.temp, args.vdd, args.vdd_logic, args.res, args.cap)

    # splice the deck body under header and cells, keeping its title line first
    with open(args.deck) as f:
        lines = f.read().splitlines()
    deck = [lines[0], f".include {head}", f".include {net}"] + lines[1:]
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n")

    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(ROOT, "benches", "spiceinit"), ROOT=ROOT)
    print(f"run_deck: {name} at {args.corner} in {run_dir}", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=run_dir, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(run_dir, "run.log"), "w") as f:
        f.write(result.stdout)
    sys.stdout.write(result.stdout)
    sys.exit(1 if result.returncode != 0 else 0)


if __name__ == "__main__":
    main()
