"""Ring phase noise measurements"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import ringnoise  # noqa: E402

PERIOD = 1 / 2.8e9
OFFSETS = PERIOD * np.array([0.0, 0.5, 0.125, 0.625, 0.25, 0.75, 0.375, 0.875])


def edge_train(kicks, advances, cycles=60, period=PERIOD, drift=0.0):
    """Edges of eight types, each kick moving every later edge earlier by its advance."""
    edges = []
    for offset in OFFSETS:
        times = offset + period * np.arange(cycles) + drift * np.arange(cycles) ** 2
        for at, advance in zip(kicks, advances):
            times = np.where(times > at, times - advance, times)
        edges.append(times)
    return edges


def kick_plan(count=24, spacing=2, period=PERIOD):
    first = 5 * period
    return first + np.arange(count) * (spacing + 1 / count) * period


def test_known_shifts_give_gamma_exactly():
    kicks = kick_plan()
    phases = 2 * math.pi * np.mod(kicks / PERIOD, 1)
    truth = 0.8 * np.cos(phases - 0.4) + 0.1
    charge = 1e-15
    qmax = 40e-15
    advances = truth * charge / qmax * PERIOD / (2 * math.pi)
    edges = edge_train(kicks, advances)
    stop = kicks[-1] + 3 * PERIOD
    period, found, measured, residual = ringnoise.kick_response(edges, kicks, 1.003 * PERIOD, 2 * PERIOD, stop,
                                                                0.9 * PERIOD)
    gamma = ringnoise.isf(measured, period, charge) * qmax
    print(f"isf: period {period * 1e12:.4f} ps, residual {residual * 1e15:.2e} fs, "
          f"worst Gamma error {np.max(np.abs(gamma - truth)):.2e}")
    # each kick's phase is taken on the edges as the earlier kicks left them
    moved = np.concatenate([[0.0], np.cumsum(advances)[:-1]])
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(found, np.mod(phases + 2 * math.pi * moved / PERIOD, 2 * math.pi), atol=1e-9)
    assert np.allclose(gamma, truth, atol=1e-6)


def test_delaying_kick_reads_negative():
    kicks = kick_plan(count=4)
    advances = np.array([1e-12, -1e-12, 0.5e-12, -0.5e-12])
    edges = edge_train(kicks, advances)
    _, _, measured, _ = ringnoise.kick_response(edges, kicks, PERIOD, 2 * PERIOD, kicks[-1] + 3 * PERIOD,
                                                0.9 * PERIOD)
    assert np.allclose(measured, advances, atol=1e-18)
    gamma = ringnoise.isf(measured, PERIOD, 1e-15)
    assert gamma[0] > 0 and gamma[1] < 0


def test_swapped_kicks_are_told_apart():
    kicks = kick_plan(count=4)
    one = ringnoise.kick_response(edge_train(kicks, [1e-12, 2e-12, 0, 0]), kicks, PERIOD, 2 * PERIOD,
                                  kicks[-1] + 3 * PERIOD, 0.9 * PERIOD)[2]
    other = ringnoise.kick_response(edge_train(kicks, [2e-12, 1e-12, 0, 0]), kicks, PERIOD, 2 * PERIOD,
                                    kicks[-1] + 3 * PERIOD, 0.9 * PERIOD)[2]
    assert one[0] == pytest.approx(1e-12, abs=1e-18) and other[0] == pytest.approx(2e-12, abs=1e-18)


def test_missing_or_garbled_edges_fail():
    kicks = kick_plan(count=4)
    edges = edge_train(kicks, np.zeros(4))
    stop = kicks[-1] + 3 * PERIOD
    with pytest.raises(ValueError):
        ringnoise.kick_response(edges, [], PERIOD, 2 * PERIOD, stop, 0.9 * PERIOD)
    with pytest.raises(ValueError):
        ringnoise.kick_response(edges, kicks[::-1], PERIOD, 2 * PERIOD, stop, 0.9 * PERIOD)
    with pytest.raises(ValueError):
        ringnoise.kick_response([e[e > kicks[0]] for e in edges], kicks, PERIOD, 2 * PERIOD, stop, 0.9 * PERIOD)
    with pytest.raises(ValueError):
        ringnoise.kick_response([e[e < kicks[1]] for e in edges], kicks, PERIOD, 2 * PERIOD, stop, 0.9 * PERIOD)
    with pytest.raises(ValueError):
        ringnoise.kick_response(edges, kicks, PERIOD, 2 * PERIOD, stop, 1.9 * PERIOD)
    with pytest.raises(ValueError):
        ringnoise.isf([1e-12], 0.0, 1e-15)


def textbook_ssb(gamma_rms, current_density, qmax, offset):
    """L(df) of Hajimiri and Lee's eq. (21), linear, per node."""
    return gamma_rms ** 2 * current_density / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2)


def test_white_noise_gives_the_textbook_number():
    phases = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    qmax = 40e-15
    gamma = 0.7 * np.sin(phases) + 0.2 * np.sin(2 * phases)
    density = 1.6e-23
    h2, h3 = ringnoise.phase_noise(gamma / qmax, density, 0.0, nodes=1)
    offset = 1e6
    ssb = textbook_ssb(math.sqrt(np.mean(gamma ** 2)), density, qmax, offset)
    print(f"phase noise: S_phi/2 {h2 / offset ** 2 / 2:.4e}, textbook L {ssb:.4e} /Hz")
    assert h2 / offset ** 2 == pytest.approx(2 * ssb, rel=0.02)
    assert h2 / offset ** 2 != pytest.approx(ssb, rel=0.2)
    assert h3 == 0


def test_flicker_uses_the_dc_of_gamma():
    phases = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    qmax = 40e-15
    gamma = 0.7 * np.sin(phases) + 0.15
    flicker = 1e-17
    _, h3 = ringnoise.phase_noise(gamma / qmax, 0.0, flicker, nodes=1)
    offset = 1e5
    # L = Gamma_dc^2 (K / f) / (2 qmax^2 w^2), with c0 = 2 Gamma_dc in the paper's eq. (25)
    ssb = 0.15 ** 2 * (flicker / offset) / (2 * qmax ** 2 * (2 * math.pi * offset) ** 2)
    assert h3 / offset ** 3 == pytest.approx(2 * ssb, rel=0.02)


def test_eight_nodes_and_cyclostationary_weighting():
    phases = np.linspace(0, 2 * math.pi, 720, endpoint=False)
    gamma = np.cos(phases)
    on = (np.cos(phases) > 0).astype(float)
    one, _ = ringnoise.phase_noise(gamma, 1.0, 0.0, nodes=1)
    eight, _ = ringnoise.phase_noise(gamma, 1.0, 0.0)
    half, _ = ringnoise.phase_noise(gamma, on, 0.0, nodes=1)
    assert eight == pytest.approx(8 * one)
    assert half == pytest.approx(one / 2, rel=0.01)
    _, h3 = ringnoise.phase_noise(gamma, 0.0, on, nodes=1)
    assert h3 == pytest.approx(1 / (math.pi ** 2 * 4 * math.pi ** 2), rel=0.01)


def test_bad_noise_inputs_fail():
    with pytest.raises(ValueError):
        ringnoise.phase_noise([], 1.0, 0.0)
    with pytest.raises(ValueError):
        ringnoise.phase_noise([1.0, float("nan")], 1.0, 0.0)
    with pytest.raises(ValueError):
        ringnoise.phase_noise([1.0, 1.0], -1.0, 0.0)


def test_white_and_flicker_fit():
    f = np.logspace(3, 9, 25)
    white, flicker = ringnoise.fit_noise(f, 2e-23 + 3e-17 / f, (1e3, 1e8))
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)
    with pytest.raises(ValueError):
        ringnoise.fit_noise(f, -np.ones_like(f), (1e3, 1e8))
    with pytest.raises(ValueError):
        ringnoise.fit_noise(f, np.ones_like(f), (1e10, 1e11))


def test_loop_jitter_of_white_phase_noise():
    h2, bandwidth, band = 1e-2, 3.2e6, (1e4, 5e7)
    exact = h2 / bandwidth * (math.atan(band[1] / bandwidth) - math.atan(band[0] / bandwidth))
    found = ringnoise.loop_jitter(h2, 0.0, bandwidth=bandwidth, band=band, points=4000)
    assert found == pytest.approx(math.sqrt(exact) / (2 * math.pi * 2.8e9), rel=0.01)


RING = """
.subckt stage inp inn outp outn vtune vtail vdda vss
XR outp vdda vss rppd w=1u l=3u
XM outp vtune vdda vdda sg13_hv_pmos w=16u l=0.45u
XQ outn inp tail vss npn13G2 Nx=1
XT tail vtail vss vss sg13_hv_nmos w=96u l=1u
XS bp h vss vss sg13_hv_nmos w=3u l=0.45u
.ends stage
.subckt ring_core vtune vtail o1p o1n vdda vss
X1 o1n o1p o1p o1n vtune vtail vdda vss stage
.ends ring_core
"""

FLAT = """
.subckt ring_core vtune vtail o1p o1n vdda vss
XT7 t_3 vtail vss vss sg13_hv_nmos w=96u l=1u
XL2 o1p vtune vdda vdda sg13_hv_pmos w=16u l=0.45u
.ends ring_core
"""


def test_devices_are_grouped_in_either_netlist():
    top = [("xring", ["vtune", "vtail", "o1p", "o1n", "vdda", "0"], "ring_core", [])]
    for text, tail in ((RING, "xring.x1.xt"), (FLAT, "xring.xt7")):
        found = {d[0]: ringnoise.group_of(*d[:3]) for d in ringnoise.leaves(ringnoise.subcircuits([text]), top)}
        print(f"groups: {found}")
        assert found[tail] == "tails"
        assert "load PMOS" in found.values()
    found = {d[0]: ringnoise.group_of(*d[:3]) for d in ringnoise.leaves(ringnoise.subcircuits([RING]), top)}
    assert found["xring.x1.xq"] == "npn13G2 pairs"
    assert found["xring.x1.xr"] == "rppd loads"
    assert found["xring.x1.xs"] == "band bank"
    with pytest.raises(ValueError):
        ringnoise.leaves(ringnoise.subcircuits([RING]), [("xring", ["vtune"], "ring_core", [])])


def test_device_noise_sums_groups_and_flags_negative_parts():
    devices = [("xring.x1.xr", "rppd", ["o1p", "vdda", "0"], []),
               ("xring.x1.xs", "sg13_hv_nmos", ["bp", "h", "0", "0"], [])]
    f = np.array([1e3, 1e6])
    vectors = {"frequency": f, "inoise_spectrum": np.array([1.0, 1.0]), "onoise_spectrum": np.array([4.0, 4.0]),
               "onoise_n.xring.x1.xr.nr1": np.array([2.0, 2.0]),
               "onoise_n.xring.x1.xr.nr1_body thermal noise": np.array([2.0, 2.0]),
               "onoise_n.xring.x1.xs.nsg13_hv_nmos": np.array([1.0, 1.0]),
               "onoise_n.xring.x1.xs.nsg13_hv_nmos_idid": np.array([-0.5, 1.0])}
    _, groups, problems = ringnoise.device_noise(vectors, devices)
    assert np.allclose(groups["rppd loads"], [0.5, 0.5])
    assert np.allclose(groups["band bank"], [0.25, 0.25])
    assert problems == ["xring.x1.xs"]
    with pytest.raises(ValueError):
        ringnoise.device_noise({"frequency": f}, devices)


def test_garbled_files_fail(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                    "\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e3\n\t1e-18\n 1\t1e4\n")
    with pytest.raises(ValueError):
        ringnoise.read_raw(str(path))
    with pytest.raises(ValueError):
        ringnoise.read_raw(str(tmp_path / "missing.raw"))
    values = tmp_path / "op.values"
    values.write_text("ringnoise: v_vtune = 0.63\nringnoise: v_vtail = nan\n")
    with pytest.raises(ValueError):
        ringnoise.read_values(str(values), ["v_vtune"])
    values.write_text("ringnoise: v_vtune = 0.63\n")
    with pytest.raises(ValueError):
        ringnoise.read_values(str(values), ["v_vtune", "v_vtail"])


def test_density_at_the_carrier():
    f = np.logspace(3, 10, 22)
    assert ringnoise.density_at(f, 4e-24 * (f / 1e6) ** 2, 2.8e9) == pytest.approx(4e-24 * 2800 ** 2, rel=1e-9)
    assert ringnoise.density_at(f, np.zeros_like(f), 2.8e9) == 0.0
    with pytest.raises(ValueError):
        ringnoise.density_at(f, np.ones_like(f), 2e10)


def test_modulation_keeps_the_correlation():
    # one source moves vtune by a and vtail by b, both in phase
    a, b = 2e-9, 1e-9
    tune, tail = np.array([a ** 2]), np.array([b ** 2])
    together = ringnoise.modulation(tune, tail, np.array([(a - b) ** 2]), 1e9, -5e8)
    opposed = ringnoise.modulation(tune, tail, np.array([(a + b) ** 2]), 1e9, -5e8)
    assert together[0] == pytest.approx((1e9 * a - 5e8 * b) ** 2, rel=1e-9)
    assert opposed[0] == pytest.approx((1e9 * a + 5e8 * b) ** 2, rel=1e-9)


def test_grid_wraps_phases_from_any_turn():
    grid = np.linspace(0, 2 * math.pi, 36, endpoint=False)
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    expected = ringnoise.on_grid(phases, np.cos(phases), grid)
    assert np.allclose(ringnoise.on_grid(phases - math.pi, np.cos(phases), grid + math.pi), expected)
    assert np.allclose(ringnoise.on_grid(phases + 2 * math.pi, np.cos(phases), grid), expected)
    assert np.max(np.abs(expected - np.cos(grid))) < 0.01


def test_kick_schedule_walks_once_through_the_cycle():
    for count in (20, 60):
        plan = ringnoise.schedule(PERIOD, count=count)
        kicks = np.array(plan["kicks"])
        assert kicks.size == count
        phases = np.sort(np.mod((kicks - kicks[0]) / PERIOD + 1e-9, 1.0))
        print(f"{count} kicks: phases {phases[:3]} ...")
        assert phases == pytest.approx(np.arange(count) / count, abs=1e-6)
        assert plan["stop"] > plan["quiet"] > kicks[-1] + ringnoise.RECOVERY_CYCLES * PERIOD
    assert len(ringnoise.schedule(PERIOD)["kicks"]) == ringnoise.KICKS == 20
    with pytest.raises(ValueError, match="cannot walk"):
        ringnoise.schedule(PERIOD, count=1)
    # 1.52 cycles apart, 50 kicks land on 25 phases twice
    with pytest.raises(ValueError, match="evenly"):
        ringnoise.schedule(PERIOD, count=50)


# frequency sensitivities

VTUNE, VTAIL, VCTRL = 0.6514, 0.9417, 0.7205
DF_DVTUNE, DF_DVTAIL = -2.66e9, 1.83e9
DVTUNE_DVCTRL, DVTAIL_DVCTRL = -0.3225, 0.0515


def ring_wave(frequency, cycles=12, steps=50, skew=0.0):
    """Eight outputs of a four-stage ring, stage k lagging by k eighths."""
    t = np.arange(int(cycles * steps) + 1) / (steps * frequency)
    wave = {}
    for k in range(ringnoise.STAGES):
        phase = 2 * math.pi * (frequency * t - k / 8 + skew)
        wave[f"o{k + 1}p"] = 1.6 + 0.12 * np.sin(phase)
        wave[f"o{k + 1}n"] = 1.6 - 0.12 * np.sin(phase)
    return t, wave


def synthetic_ring(vtune, vtail):
    return 2.797e9 + DF_DVTUNE * (vtune - VTUNE) + DF_DVTAIL * (vtail - VTAIL) + 4e10 * (vtune - VTUNE) ** 2


def measured(vtune, vtail, skew=0.0):
    t, wave = ring_wave(synthetic_ring(vtune, vtail), skew=skew)
    period = 1 / 2.8e9
    return ringnoise.wave_frequency(t, wave, 3 * period, 9 * period, period)


def test_synthetic_ring_gives_its_sensitivities():
    step = ringnoise.GAIN_STEP_V
    tune = ringnoise.central_slope(measured(VTUNE - step, VTAIL), measured(VTUNE + step, VTAIL, skew=0.3), step)
    tail = ringnoise.central_slope(measured(VTUNE, VTAIL - step, skew=0.7), measured(VTUNE, VTAIL + step), step)
    print(f"gains: df/dvtune {tune / 1e6:.1f} MHz/V, df/dvtail {tail / 1e6:.1f} MHz/V")
    assert tune == pytest.approx(DF_DVTUNE, rel=0.005)
    assert tail == pytest.approx(DF_DVTAIL, rel=0.005)

    # the two paths add up to the oscillator's gain, and a halved or reversed one does not
    oscillator = DVTUNE_DVCTRL * DF_DVTUNE + DVTAIL_DVCTRL * DF_DVTAIL
    control = {"tune": DVTUNE_DVCTRL, "tail": DVTAIL_DVCTRL}
    total, departure = ringnoise.gain_check({"tune": tune, "tail": tail}, control, oscillator)
    print(f"gains: sum {total / 1e6:.1f} MHz/V against {oscillator / 1e6:.1f} MHz/V, {100 * departure:+.2f} %")
    assert abs(departure) < 0.005
    for wrong in ({"tune": tune / 2, "tail": tail}, {"tune": -tune, "tail": tail}, {"tune": tail, "tail": tune},
                  {"tune": tune, "tail": -tail}):
        with pytest.raises(ValueError, match="apart"):
            ringnoise.gain_check(wrong, control, oscillator)


def test_slope_reads_the_order_of_its_points():
    assert ringnoise.central_slope(2.80e9, 2.82e9, 0.01) == pytest.approx(1e9)
    assert ringnoise.central_slope(2.82e9, 2.80e9, 0.01) == pytest.approx(-1e9)


def test_missing_or_garbled_ring_runs_fail():
    t, wave = ring_wave(2.8e9)
    period = 1 / 2.8e9
    with pytest.raises(ValueError, match="no trace"):
        ringnoise.wave_frequency(t, {k: v for k, v in wave.items() if k != "o3n"}, 3 * period, 9 * period, period)
    flat = {k: np.full_like(t, 1.6) for k in wave}
    with pytest.raises(ValueError, match="edge"):
        ringnoise.wave_frequency(t, flat, 3 * period, 9 * period, period)
    with pytest.raises(ValueError):
        ringnoise.wave_frequency(t, wave, 20 * period, 30 * period, period)
    for low, high, step in ((math.nan, 2.8e9, 0.01), (2.8e9, math.inf, 0.01), (2.8e9, 2.81e9, 0.0)):
        with pytest.raises(ValueError):
            ringnoise.central_slope(low, high, step)
    with pytest.raises(ValueError, match="not positive"):
        ringnoise.gain_check({"tune": DF_DVTUNE, "tail": DF_DVTAIL}, {"tune": DVTUNE_DVCTRL, "tail": DVTAIL_DVCTRL},
                             0.0)
