"""Ring and buffer phase bench tests"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import buffer  # noqa: E402
import iq  # noqa: E402
import phases  # noqa: E402
import ringosc  # noqa: E402

FREQUENCY = 2.8e9
BLOCKS = ("ring_core", "vtoi", "bias", "cmlbuf", "div2", "div2_dummy")


def stub(tmp_path, names, name="cells.spice", extra=""):
    path = tmp_path / name
    text = "* stub cells\n" + extra
    text += "".join(f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n" for cell in names)
    path.write_text(text)
    return str(path)


def wave(t, frequency=FREQUENCY, lag_deg=0.0, duty=50.0, gain=3.0):
    """A CML-like differential pair, lag_deg behind a sine of phase zero,
    high for duty percent of each cycle."""
    offset = math.sin(math.pi * (duty - 50.0) / 100.0)
    v = 0.25 * np.tanh(gain * (np.sin(2 * math.pi * frequency * t - math.radians(lag_deg)) + offset))
    return 0.9 + v, 0.9 - v


def trace(taps_lag=90.0, outputs_lag=90.0, i_duty=50.0, q_duty=50.0, steps=100, frequency=FREQUENCY):
    t = (np.arange(int((phases.SETTLE * frequency + 6) * steps)) + 0.3) / (frequency * steps)
    vectors = {}
    for (p, n), lag, duty in ((("o1p", "o1n"), 0.0, 50.0), (("o3p", "o3n"), taps_lag, 50.0),
                              (("ip", "in"), 0.0, i_duty), (("qp", "qn"), outputs_lag, q_duty)):
        vectors[p], vectors[n] = wave(t, frequency, lag, duty)
    return t, vectors


# schematics taken from spice/

def test_includes_add_the_ring_core_to_the_top_level_cells(tmp_path):
    netlist = stub(tmp_path, ["ring_stage", "vtoi", "cmlbuf", "div2", "div2_dummy", "bias"])
    found = phases.includes(netlist, BLOCKS)
    print(f"includes: {found}")
    assert found == [os.path.join(ROOT, "spice", "ring_core.sp")]


def test_includes_keep_the_netlist_ring_core(tmp_path):
    netlist = stub(tmp_path, ["ring_core"])
    found = [os.path.basename(path) for path in phases.includes(netlist, BLOCKS)]
    assert found == ["vtoi.sp", "bias.sp", "cmlbuf.sp", "div2.sp", "div2_dummy.sp"]


def test_includes_add_the_stage_under_a_schematic_ring_core(tmp_path):
    netlist = stub(tmp_path, ["vtoi", "cmlbuf", "div2", "div2_dummy", "bias"])
    found = [os.path.basename(path) for path in phases.includes(netlist, BLOCKS)]
    assert found == ["ring_core.sp", "ring_stage.sp"]


def test_includes_follow_include_lines(tmp_path):
    inner = stub(tmp_path, list(BLOCKS), name="inner.spice")
    netlist = stub(tmp_path, [], extra=f".include {inner}\n")
    assert phases.includes(netlist, BLOCKS) == []
    netlist = stub(tmp_path, [], name="relative.spice", extra=".include 'inner.spice'\n")
    assert phases.includes(netlist, BLOCKS) == []


def test_includes_fail_on_missing_cells(tmp_path):
    with pytest.raises(RuntimeError, match="no netlist"):
        phases.includes(str(tmp_path / "absent.spice"), BLOCKS)
    netlist = stub(tmp_path, ["ring_core"])
    folder = tmp_path / "spice"
    folder.mkdir()
    with pytest.raises(RuntimeError, match="neither"):
        phases.includes(netlist, BLOCKS, str(folder))
    (folder / "vtoi.sp").write_text("* no subcircuit\n")
    with pytest.raises(RuntimeError, match="does not define"):
        phases.includes(netlist, ["vtoi"], str(folder))


def test_cut_brings_out_stage_3(tmp_path):
    text = open(phases.phases_top(str(tmp_path / "top.sp"))).read()
    print(text)
    assert ".subckt tekquad_phases " + phases.PORTS in text
    for line in ("xring vtune vtail b0 b1 b2 b3 o1p o1n o2p o2n o3p o3n o4p o4n vdda vss ring_core",
                 "xbuf1 o1p o1n ip in ib_buf1 vdda vss cmlbuf", "xbuf3 o3p o3n qp qn ib_buf3 vdda vss cmlbuf",
                 "xdiv1 c2p c2n d1p d1n ib_div1 vdda vss div2", "xdummy c4p c4n ib_ring vdda vss div2_dummy",
                 "xload2 d1p d1n ib_div2 vdda vss div2_dummy"):
        assert line in text


# search for the target frequency

def test_next_point_moves_the_control_voltage():
    assert phases.next_point(4, 0.8, 2.9e9, kvco=0.8e9) == (4, pytest.approx(0.675))
    assert phases.next_point(4, 0.8, 2.7e9, kvco=0.8e9) == (4, pytest.approx(0.925))
    band, vctrl = phases.next_point(4, 0.8, 2.9e9)
    assert band == 4 and vctrl == pytest.approx(0.8 - 0.1 / (phases.KVCO_SHARE * 2.9))


def test_next_point_moves_the_band_out_of_the_window():
    # a higher band is slower
    assert phases.next_point(4, 0.8, 3.2e9) == (6, phases.VSTART)
    assert phases.next_point(4, 0.8, 2.3e9) == (1, phases.VSTART)
    assert phases.next_point(4, 0.45, 2.9e9, kvco=0.8e9) == (5, phases.VSTART)
    assert phases.next_point(4, 1.15, 2.7e9, kvco=0.8e9) == (3, phases.VSTART)


def test_next_point_rejects_bad_input():
    for frequency in (0.0, -1e9, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            phases.next_point(4, 0.8, frequency)
    with pytest.raises(ValueError):
        phases.next_point(4, 0.8, 2.7e9, kvco=-1e9)


def test_next_point_stops_at_the_last_bands():
    assert phases.next_point(2, 0.8, 2.0e9) == (0, phases.VSTART)
    assert phases.next_point(13, 0.8, 3.6e9) == (15, phases.VSTART)
    with pytest.raises(ValueError, match="no band left"):
        phases.next_point(0, 0.8, 2.0e9)
    with pytest.raises(ValueError, match="no band left"):
        phases.next_point(15, 0.8, 3.6e9)


class Ring:
    """Stands in for ngspice: a frequency of band and control voltage."""

    def __init__(self, gain=0.8e9, base=2.82e9, band_step=0.06):
        self.gain, self.base, self.band_step, self.points = gain, base, band_step, []

    def frequency(self, band, vctrl):
        first_band, first_vctrl = phases.FIRST_GUESS["tt"]
        return self.base / (1 + self.band_step * (band - first_band)) + self.gain * (vctrl - first_vctrl)

    def simulate(self, bench, band, vctrl, expected, steps, settle, cycles, signals):
        self.points.append((band, vctrl))
        bench.seconds = 0.0
        frequency = self.frequency(band, vctrl)
        t, vectors = trace(taps_lag=91.0, frequency=frequency)
        return t, vectors, "stub.log"


def ring_bench(tmp_path, monkeypatch, ring, corner="tt"):
    netlist = stub(tmp_path, list(BLOCKS))
    bench = phases.Bench("test", str(tmp_path / "run"), str(tmp_path / "header.spice"), netlist, corner)
    monkeypatch.setattr(bench, "simulate", lambda *args: ring.simulate(bench, *args))
    return bench


def test_search_takes_one_run_at_a_good_guess(tmp_path, monkeypatch):
    ring = Ring()
    bench = ring_bench(tmp_path, monkeypatch, ring)
    t, vectors, frequency, point = bench.run()
    assert ring.points == [phases.FIRST_GUESS["tt"]]
    assert frequency == pytest.approx(ring.frequency(*point), rel=1e-3)
    assert phases.quadrature(t, vectors, frequency, ringosc.TAPS) == pytest.approx(1.0, abs=0.02)


def test_search_reaches_the_target_from_a_poor_guess(tmp_path, monkeypatch):
    for ring in (Ring(base=3.05e9), Ring(base=2.55e9), Ring(base=3.5e9, gain=1.0e9), Ring(base=2.2e9, gain=0.6e9)):
        bench = ring_bench(tmp_path, monkeypatch, ring)
        _, _, frequency, point = bench.run()
        print(f"search: {len(ring.points)} runs to {point}, {frequency / 1e9:.4f} GHz")
        assert abs(frequency / phases.TARGET - 1) <= phases.TOLERANCE
        assert len(ring.points) <= 3


def test_search_fails_out_of_range(tmp_path, monkeypatch):
    ring = Ring(base=1.0e9, gain=0.1e9)
    bench = ring_bench(tmp_path, monkeypatch, ring)
    with pytest.raises(RuntimeError):
        bench.run()


def test_search_fails_on_a_dead_ring(tmp_path, monkeypatch):
    bench = ring_bench(tmp_path, monkeypatch, Ring())

    def dead(band, vctrl, expected, steps, settle, cycles, signals):
        t, vectors = trace()
        return t, {name: np.full_like(t, 0.9) for name in vectors}, "stub.log"
    monkeypatch.setattr(bench, "simulate", dead)
    with pytest.raises(RuntimeError, match="swing"):
        bench.run()


# frequency and swing

def test_oscillation_of_a_known_wave():
    t, vectors = trace()
    frequency, swing = phases.oscillation(t, vectors["o1p"] - vectors["o1n"], phases.SETTLE)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert swing == pytest.approx(2 * 0.5 * math.tanh(3.0), rel=1e-2)


def test_oscillation_fails_on_bad_traces():
    t, vectors = trace()
    v = vectors["o1p"] - vectors["o1n"]
    with pytest.raises(ValueError, match="swing"):
        phases.oscillation(t, 0.2 * v, phases.SETTLE)
    with pytest.raises(ValueError, match="swing"):
        phases.oscillation(t, v, t[-1] + 1e-9)
    with pytest.raises(ValueError):
        phases.oscillation(t, v[:-1], phases.SETTLE)
    with pytest.raises(ValueError):
        phases.oscillation(t, np.where(t < t[-1] - 0.5 / FREQUENCY, 0.0, v), 0.0)


# figures of the three benches

def test_each_bench_reads_its_own_pairs():
    t, vectors = trace(taps_lag=93.0, outputs_lag=88.5)
    ring = ringosc.figures(t, vectors, FREQUENCY)["quadrature_error_deg"]
    outputs = iq.figures(t, vectors, FREQUENCY)["phase_error_deg"]
    print(f"figures: taps {ring:.4f} deg, outputs {outputs:.4f} deg")
    assert ring == pytest.approx(3.0, abs=0.05)
    assert outputs == pytest.approx(1.5, abs=0.05)


def test_iq_takes_the_worse_edge():
    # a delay moves both edges, a duty error only one way each
    t, vectors = trace(outputs_lag=92.0)
    assert iq.figures(t, vectors, FREQUENCY)["phase_error_deg"] == pytest.approx(2.0, abs=0.05)
    for q_duty, i_duty in ((52.0, 50.0), (48.0, 50.0), (50.0, 52.0)):
        t, vectors = trace(i_duty=i_duty, q_duty=q_duty)
        assert iq.figures(t, vectors, FREQUENCY)["phase_error_deg"] == pytest.approx(3.6, abs=0.05)
    t, vectors = trace(outputs_lag=91.0, q_duty=52.0)
    assert iq.figures(t, vectors, FREQUENCY)["phase_error_deg"] == pytest.approx(4.6, abs=0.05)
    t, vectors = trace(outputs_lag=89.0, q_duty=52.0)
    assert iq.figures(t, vectors, FREQUENCY)["phase_error_deg"] == pytest.approx(4.6, abs=0.05)


def test_leading_q_reads_far_from_quadrature():
    t, vectors = trace(outputs_lag=-90.0)
    assert iq.figures(t, vectors, FREQUENCY)["phase_error_deg"] == pytest.approx(180.0, abs=0.05)


def test_buffer_takes_the_duty_farthest_from_half():
    for i_duty, q_duty, worst in ((51.0, 48.5, 48.5), (48.5, 51.0, 48.5), (50.4, 51.2, 51.2), (51.2, 50.4, 51.2)):
        t, vectors = trace(i_duty=i_duty, q_duty=q_duty)
        found = buffer.figures(t, vectors, FREQUENCY)["duty_pct"]
        assert found == pytest.approx(worst, abs=0.02)


def test_duty_of_a_sampled_wave_is_within_a_hundredth_of_a_percent():
    for steps in (97, 100):
        for duty in (46.0, 50.0, 52.5):
            t, vectors = trace(i_duty=duty, steps=steps)
            assert phases.duty(t, vectors, [("ip", "in")])[0] == pytest.approx(duty, abs=0.01)


def test_figures_fail_without_a_signal():
    t, vectors = trace()
    del vectors["qn"]
    with pytest.raises(KeyError):
        iq.figures(t, vectors, FREQUENCY)
    t, vectors = trace()
    vectors["qp"] = np.full_like(t, 0.9)
    vectors["qn"] = np.full_like(t, 0.9)
    with pytest.raises(ValueError):
        buffer.figures(t, vectors, FREQUENCY)
    with pytest.raises(ValueError):
        iq.figures(t, vectors, FREQUENCY)


# the scripts

@pytest.mark.parametrize("script", ["ringosc", "iq", "buffer"])
def test_script_fails_without_its_netlist(tmp_path, script):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "absent.spice"),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script + ".py")], env=env,
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout)
    assert result.returncode == 1
    assert f"{script}: failed: no netlist" in result.stdout
    assert " = " not in result.stdout
