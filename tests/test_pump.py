"""Pump and force bench measurements"""
import math
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from corner_header import header  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FIGURE = re.compile(r"^([a-z0-9_]+\.[a-z0-9_]+) = (\S+)\s*$")

# model the cells with known behaviour
PUMP_STUB = """
.subckt cpump up upb dn dnb ic0 ic1 ic2 ic3 ic4 en ibias vctrl vdda vddd vss
bup vss vctrl i = {iup} * v(up) / v(vddd)
bdn vctrl vss i = ({idn0} + {idn_slope} * (v(vctrl) - 0.3)) * v(dn) / v(vddd)
ileak vss vctrl dc {ileak}
iripple vss vctrl sin(0 {iripple} 100meg)
rload vdda vss {rload}
rib ibias vss 40k
.ends cpump
"""

FORCE_IDLE_STUB = """
.subckt vcforce vctrl vz vmid vlo vhi force sel0 sel1 vdda vss
ridle vctrl vss 1e12
.ends vcforce
"""

PFD_STUB = """
.subckt pfd ref fb en up upb dn dnb qup qdn vddd vss
bup up vss v = v(ref)
bdn dn vss v = v(fb)
bupb upb vss v = v(vddd) - v(ref)
bdnb dnb vss v = v(vddd) - v(fb)
bqup qup vss v = v(ref)
bqdn qdn vss v = v(fb)
.ends pfd
"""

# lockdet's input load alone, since these decks test the pump benches' measurements
LOCKDET_STUB = """
.subckt lockdet up dn ref inwin vddd vss
cup up vss 3f
cdn dn vss 3f
cref ref vss 3f
rinwin inwin vss 1meg
.ends lockdet
"""

FORCE_STUB = """
.subckt vcforce vctrl vz vmid vlo vhi force sel0 sel1 vdda vss
btarget target vss v = v(sel0) > 0.6 ? v(vlo) : (v(sel1) > 0.6 ? v(vhi) : v(vmid))
bc vctrl vss i = (v(force) > 0.6 ? 1 : 0) * (v(vctrl) - v(target) - {offset_c})
bz vz vss i = (v(force) > 0.6 ? 1 : 0) * (v(vz) - v(target) - {offset_z})
rleak vctrl lref 1e9
vlref lref vss {leak_ref}
rleakz vz lzref 1e9
vlzref lzref vss {leak_ref_z}
bsupply vdda vss i = 1u + (v(force) > 0.6 ? 100u : 0)
.ends vcforce
"""


def cell(path):
    with open(os.path.join(ROOT, "spice", path)) as f:
        return f.read()


def run(name, deck_path, cells, tmp_path, edit=None):
    """Run a bench deck on stand-in cells at tt and return its exit code and figures"""
    with open(os.path.join(ROOT, deck_path)) as f:
        lines = f.read().splitlines()
    if edit:
        lines = edit(lines)
    run_dir = tmp_path / name
    run_dir.mkdir()
    (run_dir / "header.spice").write_text(header("tt"))
    (run_dir / "cells.spice").write_text(cells)
    deck = [lines[0], f".include {run_dir / 'header.spice'}", f".include {run_dir / 'cells.spice'}"] + lines[1:]
    (run_dir / "deck.sp").write_text("\n".join(deck) + "\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(ROOT, "benches", "spiceinit"))
    print(f"{name}: running ngspice in {run_dir}", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (run_dir / "run.log").write_text(result.stdout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    print(f"{name}: exit {result.returncode}, {len(figures)} figures", flush=True)
    return result.returncode, figures


def pump_cells(pfd, iup, idn0, idn_slope, ileak=1e-6, iripple=20e-6, rload=1.8e3):
    stub = PUMP_STUB.format(iup=iup, idn0=idn0, idn_slope=idn_slope, ileak=ileak, iripple=iripple, rload=rload)
    stdcells = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    return (f"* stand-ins\n.include {stdcells}\n{pfd}\n{cell('lfilter.sp')}\n{LOCKDET_STUB}\n{stub}\n"
            f"{FORCE_IDLE_STUB}\n")


def filter_impedance(tmp_path):
    """Impedance of the loop filter and the bench's wire load at 100 MHz, from an AC run"""
    run_dir = tmp_path / "filter_ac"
    run_dir.mkdir()
    (run_dir / "header.spice").write_text(header("tt"))
    (run_dir / "cells.spice").write_text(cell("lfilter.sp"))
    deck = f"""filter impedance
.include {run_dir / 'header.spice'}
.include {run_dir / 'cells.spice'}
xfilt vctrl vz 0 lfilter
xwvc vctrl 0 cparasitic c=30f
iac 0 vctrl dc 0 ac 1
.control
ac lin 1 100meg 100meg
let z = mag(v(vctrl))
echo "filter.z_ohm = $&z"
.endc
.end
"""
    (run_dir / "deck.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=os.path.join(ROOT, "benches", "spiceinit"))
    print("filter_ac: running ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    match = re.search(r"^filter\.z_ohm = (\S+)$", result.stdout, re.M)
    assert result.returncode == 0 and match
    return float(match.group(1))


def test_pump_known_currents(tmp_path):
    # drive UP at 400 uA, DN at 380, 400 and 420 uA for 0.3, 0.8 and 1.3 V, a 1 uA leak and 20 uA at 100 MHz
    cells = pump_cells(cell("pfd.sp"), 400e-6, 380e-6, 40e-6)
    code, fig = run("pump_known", "benches/pump.sp", cells, tmp_path)
    assert code == 0
    # The real pfd lengthens its pulses by the 2 ns shift only to within 10 ps, so allow 0.4 points.
    assert fig["pump.up_minus_dn_pct_0v3"] == pytest.approx(200 * 20 / 780, abs=0.4)
    assert fig["pump.up_minus_dn_pct_0v8"] == pytest.approx(0, abs=0.4)
    assert fig["pump.up_minus_dn_pct_1v3"] == pytest.approx(-200 * 20 / 820, abs=0.4)
    assert fig["pump.mismatch_pct"] == pytest.approx(200 * 20 / 780, abs=0.4)
    assert fig["pump.icp_ua"] == pytest.approx(400, abs=2)
    assert fig["pump.charge_fc"] == pytest.approx(10, abs=1.5)
    amplitude = 1e3 * 20e-6 * filter_impedance(tmp_path)
    assert fig["pump.ripple_100mhz_mv"] == pytest.approx(amplitude, rel=0.015)
    assert fig["pump.ripple_mv"] == pytest.approx(2 * amplitude, rel=0.03)
    assert 1.8 <= fig["pump.power_mw"] <= 1.95


def test_pump_worst_in_other_order(tmp_path):
    # turn the DN slope round, so the larger mismatch sits at 1.3 V with the other sign
    cells = pump_cells(cell("pfd.sp"), 400e-6, 420e-6, -40e-6)
    code, fig = run("pump_reversed", "benches/pump.sp", cells, tmp_path)
    assert code == 0
    assert fig["pump.up_minus_dn_pct_0v3"] == pytest.approx(-200 * 20 / 820, abs=0.4)
    assert fig["pump.up_minus_dn_pct_1v3"] == pytest.approx(200 * 20 / 780, abs=0.4)
    assert fig["pump.mismatch_pct"] == pytest.approx(200 * 20 / 780, abs=0.4)


def test_pump_dead_fails(tmp_path):
    cells = pump_cells(PFD_STUB, 0, 0, 0)
    code, fig = run("pump_dead", "benches/pump.sp", cells, tmp_path)
    assert code != 0
    assert "pump.mismatch_pct" not in fig


def test_pump_stuck_feedback_fails(tmp_path):
    def stick(lines):
        start = next(i for i, line in enumerate(lines) if line.startswith("vfb "))
        end = start + 1
        while lines[end].startswith("+"):
            end += 1
        return lines[:start] + ["vfb fbs 0 0"] + lines[end:]

    cells = pump_cells(PFD_STUB, 400e-6, 400e-6, 0)
    code, fig = run("pump_stuck", "benches/pump.sp", cells, tmp_path, edit=stick)
    assert code != 0
    assert "pump.mismatch_pct" not in fig


def test_pump_short_run_fails(tmp_path):
    def shorten(lines):
        return [".tran 10p 30n 0 50p" if line.startswith(".tran") else line for line in lines]

    cells = pump_cells(PFD_STUB, 400e-6, 400e-6, 0)
    code, fig = run("pump_short", "benches/pump.sp", cells, tmp_path, edit=shorten)
    assert code != 0
    assert "pump.mismatch_pct" not in fig


def force_cells(offset_c, offset_z, leak_ref=1.0, leak_ref_z=1.0):
    stub = FORCE_STUB.format(offset_c=offset_c, offset_z=offset_z, leak_ref=leak_ref, leak_ref_z=leak_ref_z)
    return f"* stand-ins\n{cell('lfilter.sp')}\n{stub}\n"


def test_force_known_errors(tmp_path):
    # hold vctrl 1 mV and vz -2 mV off the tap, leak through 1 GOhm to 1.0 V, draw 1 uA idle and 101 uA forced
    code, fig = run("force_known", "benches/vcforce.sp", force_cells(1e-3, -2e-3), tmp_path)
    assert code == 0
    assert fig["vcforce.error_mv_lo"] == pytest.approx(2.0, abs=0.05)
    assert fig["vcforce.error_mv_hi"] == pytest.approx(2.0, abs=0.05)
    assert fig["vcforce.leak_na"] == pytest.approx(0.7, abs=0.01)
    assert fig["vcforce.leak_vz_na"] == pytest.approx(0.7, abs=0.01)
    assert fig["vcforce.idle_ua"] == pytest.approx(1.0, abs=0.01)
    assert fig["vcforce.on_ua"] == pytest.approx(101, abs=0.5)


def test_force_worst_in_other_order(tmp_path):
    # move the larger error to vctrl and the worst leak to the top of the window
    code, fig = run("force_reversed", "benches/vcforce.sp", force_cells(3e-3, 1e-3, 0.6, 0.6), tmp_path)
    assert code == 0
    assert fig["vcforce.error_mv_lo"] == pytest.approx(3.0, abs=0.05)
    assert fig["vcforce.error_mv_hi"] == pytest.approx(3.0, abs=0.05)
    assert fig["vcforce.leak_na"] == pytest.approx(0.7, abs=0.01)
    assert fig["vcforce.leak_vz_na"] == pytest.approx(0.7, abs=0.01)


def test_force_short_run_fails(tmp_path):
    def shorten(lines):
        return [".tran 1n 900n 0 2n" if line.startswith(".tran") else line for line in lines]

    code, fig = run("force_short", "benches/vcforce.sp", force_cells(0, 0), tmp_path, edit=shorten)
    assert code != 0
    assert "vcforce.error_mv_lo" not in fig


BIAS_STUB = """
.subckt bias en ib_ring ib_vtoi ib_buf1 ib_buf2 ib_buf3 ib_buf4 ib_div1 ib_div2 ib_c2c ib_cp
+ vswing vmid vlo vhi vdda vss
iring vdda ib_ring dc 20u
ivtoi vdda ib_vtoi dc 20u
ibuf1 vdda ib_buf1 dc 20u
ibuf2 vdda ib_buf2 dc 20u
ibuf3 vdda ib_buf3 dc 20u
ibuf4 vdda ib_buf4 dc 20u
idiv1 vdda ib_div1 dc 20u
idiv2 vdda ib_div2 dc 20u
ic2c vdda ib_c2c dc 20u
icp vdda ib_cp dc 20u
vswing vswing vss 1.45
vmid vmid vss 0.80
vlo vlo vss 0.55
vhi vhi vss 1.05
.ends bias
"""

# C2 alone, so the slope of vctrl gives the current into it
FILTER_C2_STUB = """
.subckt lfilter vctrl vz vss
c2 vctrl vss 2.5p
rz vz vss 1g
cz vz vss 1p
.ends lfilter
"""

# the zero resistor onto a C1 large enough to hold vz
FILTER_R_STUB = """
.subckt lfilter vctrl vz vss
r vctrl vz 3k
c1 vz vss 1u
c2 vctrl vss 2.5p
.ends lfilter
"""

FORCE_CURRENT_STUB = """
.subckt vcforce vctrl vz vmid vlo vhi force sel0 sel1 vdda vss
ic vss vctrl dc {iforce}
iz vss vz dc {iforce_z}
.ends vcforce
"""


def lock_cells(filter_stub, iup, idn, ileak, iforce=0.0, iforce_z=0.0, iripple=0.0, pfd=None):
    pump = PUMP_STUB.format(iup=iup, idn0=idn, idn_slope=0, ileak=ileak, iripple=iripple, rload=1e6)
    force = FORCE_CURRENT_STUB.format(iforce=iforce, iforce_z=iforce_z)
    stdcells = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    return (f"* stand-ins\n.include {stdcells}\n{pfd or cell('pfd.sp')}\n{LOCKDET_STUB}\n{BIAS_STUB}\n"
            f"{filter_stub}\n{pump}\n{force}\n")


def test_lock_known_currents(tmp_path):
    # 100 uA each way, 1 uA leak into vctrl, 50 nA from the force into vctrl and 70 nA into vz
    cells = lock_cells(FILTER_C2_STUB, 100e-6, 100e-6, 1e-6, 50e-9, 70e-9)
    code, fig = run("lock_known", "benches/pump_lock.sp", cells, tmp_path)
    assert code == 0
    assert fig["pump_lock.icp_ua"] == pytest.approx(100, abs=2)
    # The real pfd's UP and DN pulses differ by a few ps, so allow 0.7 fC at 100 uA.
    assert fig["pump_lock.charge_fc"] == pytest.approx(10, abs=0.7)
    assert fig["pump_lock.offset_ps"] == pytest.approx(100, abs=8)
    assert fig["pump_lock.drift_fc"] == pytest.approx(0, abs=0.2)
    assert fig["pump_lock.quiet_ua"] == pytest.approx(1.0, abs=0.01)
    assert fig["pump_lock.force_na"] == pytest.approx(50, abs=0.5)
    assert fig["pump_lock.force_vz_na"] == pytest.approx(70, abs=0.5)
    # C2 and the 30 fF route carry all of the 1.05 uA, which the bench scales by its 2.555 pF
    assert fig["pump_lock.slope_ua"] == pytest.approx(1.05 * 2.555 / 2.53, rel=0.01)


def test_lock_resistor_current(tmp_path):
    # a 2 uA leak out of vctrl, which settles 6 mV under vz across the 3 kOhm
    cells = lock_cells(FILTER_R_STUB, 100e-6, 100e-6, -2e-6)
    code, fig = run("lock_resistor", "benches/pump_lock.sp", cells, tmp_path)
    assert code == 0
    assert fig["pump_lock.charge_fc"] == pytest.approx(-20, abs=0.7)
    assert fig["pump_lock.offset_ps"] == pytest.approx(-200, abs=10)
    assert fig["pump_lock.quiet_ua"] == pytest.approx(-2.0, abs=0.02)
    assert fig["pump_lock.above_vz_mv"] == pytest.approx(-6.0, abs=0.1)
    assert fig["pump_lock.slope_ua"] == pytest.approx(0, abs=0.03)


def test_lock_ripple(tmp_path):
    # 20 uA at 100 MHz into R, C2 and the 30 fF route
    cells = lock_cells(FILTER_R_STUB, 100e-6, 100e-6, 0, iripple=20e-6)
    code, fig = run("lock_ripple", "benches/pump_lock.sp", cells, tmp_path)
    assert code == 0
    admittance = math.hypot(1 / 3e3, 2 * math.pi * 1e8 * 2.53e-12)
    amplitude = 1e3 * 20e-6 / admittance
    assert fig["pump_lock.ripple_100mhz_mv"] == pytest.approx(amplitude, rel=0.02)
    assert fig["pump_lock.ripple_mv"] == pytest.approx(2 * amplitude, rel=0.03)
    assert fig["pump_lock.charge_fc"] == pytest.approx(0, abs=0.7)


def test_lock_dead_pump_fails(tmp_path):
    cells = lock_cells(FILTER_R_STUB, 0, 0, 0)
    code, fig = run("lock_dead", "benches/pump_lock.sp", cells, tmp_path)
    assert code != 0
    assert "pump_lock.charge_fc" not in fig


def test_lock_stuck_feedback_fails(tmp_path):
    def stick(lines):
        return ["vfb fbs 0 0" if line.startswith("vfb ") else
                "vfbl fbl 0 0" if line.startswith("vfbl ") else line for line in lines]

    cells = lock_cells(FILTER_R_STUB, 100e-6, 100e-6, 0)
    code, fig = run("lock_stuck", "benches/pump_lock.sp", cells, tmp_path, edit=stick)
    assert code != 0
    assert "pump_lock.charge_fc" not in fig


def test_lock_short_run_fails(tmp_path):
    def shorten(lines):
        return [".tran 10p 30n 0 10p" if line.startswith(".tran") else line for line in lines]

    cells = lock_cells(FILTER_R_STUB, 100e-6, 100e-6, 0)
    code, fig = run("lock_short", "benches/pump_lock.sp", cells, tmp_path, edit=shorten)
    assert code != 0
    assert "pump_lock.charge_fc" not in fig
