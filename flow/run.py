#!/usr/bin/env python3
"""pll_ctrl through the OpenROAD flow"""
import argparse
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
WORK = os.path.join(ROOT, "build", "flow")
FOLDERS = ("logs", "objects", "reports", "results")


def command(flow_home, work):
    return ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", "finish"]


def run(work=WORK):
    """Run the stock flow from synthesis to the final report in work, and return make's exit code."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isabs(flow_home) or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise RuntimeError(f"FLOW_HOME={flow_home!r} holds no OpenROAD-flow-scripts Makefile")
    if not os.path.isdir(os.environ.get("PDK_ROOT", "")):
        raise RuntimeError("PDK_ROOT is not set to the kit's folder")

    # Clear the last run's folders, so that make rebuilds every stage and no stale report is read
    for folder in FOLDERS:
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    log_path = os.path.join(work, "flow.log")
    print(f"flow: {' '.join(command(flow_home, work))}", flush=True)
    print(f"flow: log in {log_path}", flush=True)

    # Keep the whole log, and echo each stage as it starts
    with open(log_path, "w") as log:
        process = subprocess.Popen(command(flow_home, work), cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or "Error" in line or "ERROR" in line:
                print(f"flow: {line.rstrip()}", flush=True)
        status = process.wait()
    if status:
        print(f"flow: make stopped with exit code {status}", flush=True)
    return status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=WORK, help="folder for the flow's results, logs and reports")
    args = parser.parse_args()
    try:
        return 1 if run(os.path.abspath(args.work)) else 0
    except (OSError, RuntimeError) as error:
        print(f"flow: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
