#!/usr/bin/env python3
"""Run pll_ctrl in cocotb"""
import argparse
import json
import os
import resource
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SOURCES = ("rtl/pll_ctrl.sv", "tests/logic/tb_pll_ctrl.sv")
TOP = "tb_pll_ctrl"
MODULE = "logic_cases"

# the runner hands sys.path to the simulator's Python
for folder in (HERE, ROOT):
    if folder not in sys.path:
        sys.path.insert(0, folder)


def _simulate(testcase, environment, work):
    """Build the testbench in work and run one cocotb test with the environment given."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = os.path.join(work, "sim_build")
    runner.build(sources=[os.path.join(ROOT, source) for source in SOURCES], hdl_toplevel=TOP,
                 build_dir=build, timescale=("1ps", "1ps"), always=True)
    quiet = {"COCOTB_LOG_LEVEL": "WARNING", "GPI_LOG_LEVEL": "WARNING"}
    runner.test(test_module=MODULE, hdl_toplevel=TOP, testcase=testcase, build_dir=build, test_dir=work,
                extra_env=dict(quiet, **environment), results_xml=os.path.join(work, "results.xml"))


def run_cases(params_dir, out_path, cases=None, work=None):
    """Run the self-checking cases against the parameter files params_{tt,ss,ff}.json
    in params_dir and write their results to out_path. Returns the results dict."""
    environment = {"LOGIC_PARAMS": os.path.abspath(params_dir), "LOGIC_OUT": os.path.abspath(out_path)}
    if cases:
        environment["LOGIC_CASES"] = ",".join(cases)
    with tempfile.TemporaryDirectory(prefix="logic_cocotb_", dir=work) as scratch:
        _simulate("cases", environment, scratch)
    with open(out_path) as handle:
        return json.load(handle)


def record(params_path, out_path=None, work=None):
    """Lock pll_ctrl at N = 20, 24 and 28 around the analog model of one parameter file.

    Returns {"params": path, "rates": [a dict for each N]}. Each dict holds n, band, icp,
    count_vlo, count_vhi, cal_fail, locked, problems and times_us. problems lists the
    logic bench's lock-case checks that failed, apart from the 15 us lock time, and is
    empty when none did. times_us gives the time from enable to the end of each step
    (bias, ring, search, band_zero when band 0 was counted, gain_vlo, gain_vhi, trim) and
    to lock, in us; a step not reached is absent. The dict is also written to out_path as
    JSON when given, and work is the folder for scratch files (default TMPDIR). Raises
    ValueError for a bad parameter file and RuntimeError when the simulation gives no
    result.
    """
    from model import params

    params_path = os.path.abspath(params_path)
    params.load(params_path)
    with tempfile.TemporaryDirectory(prefix="logic_record_", dir=work) as scratch:
        result_path = os.path.join(scratch, "record.json")
        _simulate("record", {"LOGIC_PARAMS": params_path, "LOGIC_OUT": result_path}, scratch)
        try:
            with open(result_path) as handle:
                result = json.load(handle)
        except (OSError, ValueError) as error:
            raise RuntimeError(f"cocotb gave no record: {error}") from error
    if [entry.get("n") for entry in result.get("rates", [])] != [20, 24, 28]:
        raise RuntimeError("cocotb record does not hold N = 20, 24 and 28")
    if out_path:
        os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
        with open(out_path, "w") as handle:
            json.dump(result, handle, indent=1)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="parameter file of one corner")
    parser.add_argument("--out", required=True, help="JSON file for what the logic chose")
    args = parser.parse_args()

    print(f"cocotb: recording pll_ctrl with {args.params}", flush=True)
    status = 0
    try:
        result = record(args.params, args.out)
        for entry in result["rates"]:
            print(f"N = {entry['n']}: band {entry['band']}, icp {entry['icp']}, counts {entry['count_vlo']} and "
                  f"{entry['count_vhi']}, cal_fail {entry['cal_fail']}, lock at {entry['times_us'].get('lock')} us")
        print(f"cocotb: wrote {args.out}")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"cocotb: failed: {error}", file=sys.stderr)
        status = 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cocotb: {cpu:.1f} CPU-seconds")
    return status


if __name__ == "__main__":
    sys.exit(main())
