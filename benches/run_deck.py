#!/usr/bin/env python3
"""Hand-run deck"""
import argparse
import glob
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corner_header import header  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP_LEVELS = {"tekquad.sp", "ring_core.sp"}


def cell_files():
    return sorted(p for p in glob.glob(os.path.join(ROOT, "spice", "*.sp"))
                  if os.path.basename(p) not in TOP_LEVELS)


def write_netlist(path):
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    with open(path, "w") as out:
        out.write("* cells\n")
        out.write(f".include {stdcells}\n")
        for p in cell_files():
            out.write(f".include {p}\n")
        for name in ("ring_core.sp",):
            out.write(f".include {os.path.join(ROOT, 'spice', name)}\n")


def prepare(run_dir, corner, temp=None, vdd=None, vdd_logic=None, res=None, cap=None, seed=1):
    os.makedirs(run_dir, exist_ok=True)
    head = os.path.join(run_dir, "header.spice")
    net = os.path.join(run_dir, "cells.spice")
    with open(head, "w") as f:
        f.write(header(corner, temp, vdd, vdd_logic, res, cap, seed))
    write_netlist(net)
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
