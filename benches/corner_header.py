#!/usr/bin/env python3
"""Corner header"""
import argparse
import os
import sys

CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=1.8, vdd_logic=1.2, temp=27),
    "ss": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=1.71, vdd_logic=1.14, temp=110),
    "ff": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=1.89, vdd_logic=1.26, temp=-40),
}


def header(corner, temp=None, vdd=None, vdd_logic=None, res=None, cap=None, seed=1):
    if corner not in CORNERS:
        raise SystemExit(f"corner_header: unknown corner {corner!r}")
    c = dict(CORNERS[corner])
    if res:
        c["res"] = "res_" + res
    if cap:
        c["cap"] = "cap_" + cap
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    lines = [f"* {corner}"]
    lines += [f".lib {models}/cornerMOSlv.lib {c['mos']}",
              f".lib {models}/cornerMOShv.lib {c['mos']}",
              f".lib {models}/cornerRES.lib {c['res']}",
              f".lib {models}/cornerCAP.lib {c['cap']}",
              f".lib {models}/cornerHBT.lib {c['hbt']}",
              f".lib {models}/cornerDIO.lib {c['dio']}",
              f".option seed={seed}",
              f".temp {temp if temp is not None else c['temp']}",
              f".param vdd={vdd if vdd is not None else c['vdd']}",
              f".param vdd_logic={vdd_logic if vdd_logic is not None else c['vdd_logic']}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vdd-logic", type=float)
    parser.add_argument("--res", choices=["typ", "wcs", "bcs"])
    parser.add_argument("--cap", choices=["typ", "wcs", "bcs"])
    args = parser.parse_args()
    sys.stdout.write(header(args.corner, args.temp, args.vdd, args.vdd_logic, args.res, args.cap))


if __name__ == "__main__":
    main()
