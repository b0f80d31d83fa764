"""Lock offset trace measurements on known signals"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import spur_trace  # noqa: E402

PERIOD = 10e-9
EDGES = (2e-9, 12e-9, 22e-9)
LEAK = -2e-9


def box(t, start, width, level):
    """A current of level between start and start + width, with 1 ps ramps."""
    return level * np.clip(np.minimum(t - start, start + width - t) / 1e-12 + 0.5, 0, 1)


def pump_trace(up=100e-6, dn=-50e-6, step=1e-12):
    """Three cycles, each with a 100 ps pulse of up at 0.5 ns and of dn at
    1.0 ns after its edge, over a constant leak."""
    t = np.arange(0, 30e-9 + step / 2, step)
    current = np.full_like(t, LEAK)
    for edge in EDGES:
        current += box(t, edge + 0.5e-9, 100e-12, up) + box(t, edge + 1.0e-9, 100e-12, dn)
    return t, current


# cycle charges

def test_cycles_split_into_pulse_and_quiet():
    t, current = pump_trace()
    rows = spur_trace.split_cycles(t, current, EDGES[:2], PERIOD, lead=0.3e-9, tail=2.5e-9)
    for edge, total, pulse, quiet, leak in rows:
        print(f"cycle at {edge * 1e9:.0f} ns: {total * 1e15:+.4f} fC, pulse {pulse * 1e15:+.4f}, "
              f"quiet {quiet * 1e15:+.4f} fC, {leak * 1e9:+.3f} nA")
        assert total == pytest.approx(10e-15 - 5e-15 + LEAK * PERIOD, abs=1e-19)
        assert pulse == pytest.approx(5e-15 + LEAK * 2.8e-9, abs=1e-19)
        assert quiet == pytest.approx(LEAK * 7.2e-9, abs=1e-19)
        assert leak == pytest.approx(LEAK, rel=1e-6)


def test_cycles_keep_the_sign_of_each_side():
    t, current = pump_trace(up=50e-6, dn=-100e-6)
    rows = spur_trace.split_cycles(t, current, EDGES[:1], PERIOD, lead=0.3e-9)
    print(f"DN-heavy cycle: {rows[0][1] * 1e15:+.4f} fC")
    assert rows[0][1] == pytest.approx(-5e-15 + LEAK * PERIOD, abs=1e-19)


def test_a_cycle_past_the_trace_fails():
    t, current = pump_trace()
    with pytest.raises(ValueError, match="not inside the trace"):
        spur_trace.split_cycles(t, current, EDGES, PERIOD, lead=0.3e-9)


def test_cycles_need_edges_and_a_clean_trace():
    t, current = pump_trace()
    with pytest.raises(ValueError, match="no reference edges"):
        spur_trace.split_cycles(t, current, [], PERIOD)
    with pytest.raises(ValueError, match="longer than the pulse window"):
        spur_trace.split_cycles(t, current, EDGES[:1], 2e-9)
    current[500] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        spur_trace.split_cycles(t, current, EDGES[:1], PERIOD)


# pulse widths

def test_widths_of_up_and_dn_pulses():
    t = np.arange(0, 30e-9, 1e-12)
    up = sum(box(t, edge + 0.5e-9, 816e-12, 1.2) for edge in EDGES)
    dn = sum(box(t, edge + 0.508e-9, 808e-12, 1.2) for edge in EDGES)
    widths_up = spur_trace.high_widths(t, up, 0.6, EDGES)
    widths_dn = spur_trace.high_widths(t, dn, 0.6, EDGES)
    print(f"UP {widths_up[0] * 1e12:.2f} ps, DN {widths_dn[0] * 1e12:.2f} ps")
    assert widths_up == pytest.approx([816e-12] * 3, abs=0.1e-12)
    assert widths_dn == pytest.approx([808e-12] * 3, abs=0.1e-12)


def test_a_missing_or_doubled_pulse_fails():
    t = np.arange(0, 30e-9, 1e-12)
    single = box(t, 2.5e-9, 800e-12, 1.2)
    with pytest.raises(ValueError, match="0 pulses"):
        spur_trace.high_widths(t, single, 0.6, [12e-9])
    double = single + box(t, 3.6e-9, 200e-12, 1.2)
    with pytest.raises(ValueError, match="2 pulses"):
        spur_trace.high_widths(t, double, 0.6, [2e-9])


# charge line and offset

def test_charge_line_gives_current_and_edge_charge():
    widths = [0.4e-9, 0.8e-9, 1.6e-9]
    charges = [-2.4e-15 + 4.86e-6 * w for w in widths]
    for order in (slice(None), slice(None, None, -1)):
        slope, intercept = spur_trace.charge_line(np.array(widths)[order], np.array(charges)[order])
        print(f"{slope * 1e6:+.3f} uA, {intercept * 1e15:+.3f} fC")
        assert slope == pytest.approx(4.86e-6, rel=1e-9)
        assert intercept == pytest.approx(-2.4e-15, rel=1e-9)


def test_charge_line_refuses_bad_points():
    with pytest.raises(ValueError, match="two or more"):
        spur_trace.charge_line([0.8e-9], [1e-15])
    with pytest.raises(ValueError, match="two or more"):
        spur_trace.charge_line([0.4e-9, 0.8e-9], [1e-15])
    with pytest.raises(ValueError, match="not all be equal"):
        spur_trace.charge_line([0.8e-9, 0.8e-9], [1e-15, 2e-15])
    with pytest.raises(ValueError, match="finite"):
        spur_trace.charge_line([0.4e-9, 0.8e-9], [1e-15, math.nan])


def test_offset_cancels_the_charge():
    late = spur_trace.offset_for(-1.26e-15, 175.9e-6)
    early = spur_trace.offset_for(+3.93e-15, 175.9e-6)
    print(f"-1.26 fC: {late * 1e12:+.2f} ps, +3.93 fC: {early * 1e12:+.2f} ps")
    assert late == pytest.approx(7.163e-12, rel=1e-3)
    assert early == pytest.approx(-22.34e-12, rel=1e-3)
    for current in (0.0, -175.9e-6, math.nan):
        with pytest.raises(ValueError, match="positive"):
            spur_trace.offset_for(-1.26e-15, current)


# deck variants

def test_lock_deck_variants_take_out_what_they_name(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.include {os.path.join(ROOT, 'spice', 'bias.sp')}\n")
    kept = spur_trace.lock_text("h.spice", str(netlist), 1.71, 1.14, 15, 0.92679, 75e-15, "w.txt")
    bare = spur_trace.lock_text("h.spice", str(netlist), 1.71, 1.14, 15, 0.92679, 75e-15, "w.txt",
                                force=False, ideal=True, lockdet=False)
    print("lock deck variants built")
    assert ".nodeset v(xbias." in kept
    assert spur_trace.FORCE_LINE in kept and spur_trace.FORCE_LINE not in bare
    assert "xlockdet" in kept and "xlockdet" not in bare
    assert " v(up) v(upb) v(dn) v(dnb)" in kept
    assert ".subckt cpump_ideal" in bare and "efol dump vss vctrl vss 1" in bare
    assert spur_trace.FOLLOWER_LINE not in bare.split(".subckt cpump_ideal")[1]
    assert bare.rstrip().endswith(".end")


def test_parked_pump_copies():
    for side, parked in spur_trace.PARKED.items():
        pump = spur_trace.pump_copy("cpump_" + side, parked)
        print(f"{side}: {len(parked)} lines replaced")
        assert pump.startswith("* Charge pump") and f".subckt cpump_{side} " in pump
        for old, new in parked:
            assert old not in pump and new in pump
    with pytest.raises(RuntimeError, match="no longer holds"):
        spur_trace.pump_copy("cpump_x", [("xnone vctrl nokit", "")])
