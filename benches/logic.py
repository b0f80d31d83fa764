#!/usr/bin/env python3
"""Logic bench"""
import argparse
import json
import os
import resource
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
import run_cocotb  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import logic_reset  # noqa: E402
import logic_cases  # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases")
CORNERS = ("tt", "ss", "ff")


def expected_cases():
    return [name for name, _ in logic_cases.CASES]


def failures(results, expected):
    """Count the failed cases of a results dict and list every case's verdict.

    Every expected case must appear exactly once with a boolean verdict, and
    no other case may appear; anything else raises ValueError."""
    if not isinstance(results, dict) or not isinstance(results.get("cases"), list):
        raise ValueError("results hold no case list")
    verdicts = {}
    for entry in results["cases"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise ValueError(f"case entry {entry!r} has no name")
        if not isinstance(entry.get("passed"), bool):
            raise ValueError(f"case {entry['name']} has no verdict")
        if entry["name"] in verdicts:
            raise ValueError(f"case {entry['name']} appears twice")
        verdicts[entry["name"]] = entry["passed"]
    missing = [name for name in expected if name not in verdicts]
    if missing:
        raise ValueError(f"cases without a result: {', '.join(missing)}")
    unknown = [name for name in verdicts if name not in expected]
    if unknown:
        raise ValueError(f"cases not in the bench: {', '.join(unknown)}")
    return sum(not passed for passed in verdicts.values())


def read_results(path, expected):
    try:
        with open(path) as handle:
            results = json.load(handle)
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from error
    return results, failures(results, expected)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=PARAMS, help="folder of params_tt.json, params_ss.json, params_ff.json")
    args = parser.parse_args()

    status = 0
    try:
        # check the parameter files first
        for corner in CORNERS:
            path = os.path.join(args.params, f"params_{corner}.json")
            if not os.path.isfile(path):
                raise ValueError(f"{path}: no such file")
        expected = expected_cases()
        print(f"logic: {len(expected)} cases against the model with {args.params}", flush=True)

        with tempfile.TemporaryDirectory(prefix="logic_bench_", dir=os.environ.get("SIGNOFF_DIR")) as work:
            path = os.path.join(work, "results.json")
            run_cocotb.run_cases(args.params, path, work=work)
            results, count = read_results(path, expected)

        # list every case
        for entry in results["cases"]:
            verdict = "pass" if entry["passed"] else "FAIL"
            detail = "; ".join(entry.get("problems", []))
            print(f"  {entry['name']:32s} {verdict} {detail}")
        print(f"failures = {count}")

        # reset test, whose figure the same bench prints
        with tempfile.TemporaryDirectory(prefix="logic_reset_", dir=os.environ.get("SIGNOFF_DIR")) as work:
            log = logic_reset.run(work)
        print(log, end="", flush=True)
        print(f"unknown_outputs = {logic_reset.parse(log)}")
    except (OSError, RuntimeError, ValueError, subprocess.SubprocessError) as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        status = 1

    # report CPU time
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"logic: {cpu:.1f} CPU-seconds")
    return status


if __name__ == "__main__":
    sys.exit(main())
