#!/usr/bin/env python3
"""Logic reset test"""
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/pll_ctrl.sv", "tests/logic/reset_tb.sv")
DONE = "reset test complete"
TIMEOUT_S = 120

FIGURE = re.compile(r"^unknown output ports: (\d+)$")
CHECKS = re.compile(r"^checked cycles: (\d+)$")


def parse(text):
    """Return the unknown output count of a reset test log.

    A log without its completion line, without exactly one figure or with
    no checks raises ValueError."""
    lines = [line.strip() for line in text.splitlines()]
    if DONE not in lines:
        raise ValueError("reset test did not complete")
    figures = [int(m.group(1)) for m in map(FIGURE.match, lines) if m]
    if len(figures) != 1:
        raise ValueError(f"expected one unknown output line, found {len(figures)}")
    checks = [int(m.group(1)) for m in map(CHECKS.match, lines) if m]
    if len(checks) != 1 or checks[0] <= 0:
        raise ValueError("reset test made no checks")
    return figures[0]


def run(work, design=None):
    """Compile and run the reset test in work, on rtl/pll_ctrl.sv or the design
    file given, and return its log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on the PATH")
    image = os.path.join(work, "reset.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    if design is not None:
        sources[0] = design
    subprocess.run(["iverilog", "-g2012", "-o", image] + sources, check=True, timeout=TIMEOUT_S)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def main():
    print("logic reset: compiling and running in Icarus", flush=True)
    status = 0
    try:
        with tempfile.TemporaryDirectory(prefix="logic_reset_", dir=os.environ.get("SIGNOFF_DIR")) as work:
            log = run(work)
        print(log, end="", flush=True)
        print(f"unknown_outputs = {parse(log)}")
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic reset: failed: {error}", file=sys.stderr)
        status = 1

    # report CPU time
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"logic reset: {cpu:.1f} CPU-seconds")
    return status


if __name__ == "__main__":
    sys.exit(main())
