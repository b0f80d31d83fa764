"""Sampled loop model"""
import json
import math
import os
import sys

import numpy as np
import pytest
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import loop, params, trim  # noqa: E402
from test_params import planning_params  # noqa: E402


def linear_params(kvco=800e6, f0=2.8e9, r=3e3, c1=75e-12, c2=2.5e-12, pole=1e13, delay=0.0, ref=1e8):
    """Straight-line bands, so the gain is the same everywhere."""
    p = planning_params("tt")
    for entry in p["bands"]:
        entry["vctrl_v"] = [0.0, 2.0]
        entry["freq_hz"] = [f0 - 0.8 * kvco, f0 + 1.2 * kvco]
    p["filter"] = {"r_ohm": r, "c1_f": c1, "c2_f": c2}
    p["vtoi"] = {"pole_hz": pole}
    p["divider"] = {"delay_s": delay}
    p["ref_hz"] = ref
    return params.validate(p)


def test_second_order_textbook():
    # C2 and the vtoi pole out of the way leave I K (1 + s R C1) / (N C1 s^2)
    current, kvco, n, r, c1 = 200e-6, 800e6, 28, 3e3, 75e-12
    p = linear_params(kvco=kvco, r=r, c1=c1, c2=1e-18)
    wn = math.sqrt(current * kvco / (n * c1))
    zeta = r * c1 * wn / 2
    x = math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    crossover = x * wn / (2 * math.pi)
    margin = math.degrees(math.atan(2 * zeta * x))
    a = 1 + 2 * zeta ** 2
    bandwidth = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    got = loop.response(p, n, kvco, current, sampled=False)
    print(f"model: textbook crossover {crossover / 1e6:.3f} MHz, model {got['crossover_hz'] / 1e6:.3f} MHz")
    assert got["crossover_hz"] == pytest.approx(crossover, rel=0.005)
    assert got["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert got["bandwidth_3db_hz"] == pytest.approx(bandwidth, rel=0.005)
    assert got["peaking_db"] > 0


def test_third_order_margin_and_delay():
    current, kvco, n, r, c1, c2 = 240e-6, 800e6, 28, 3e3, 75e-12, 2.5e-12
    p = linear_params(kvco=kvco, r=r, c1=c1, c2=c2)
    got = loop.response(p, n, kvco, current, sampled=False)
    w = 2 * math.pi * got["crossover_hz"]
    wz = 1 / (r * c1)
    wp3 = (c1 + c2) / (r * c1 * c2)
    magnitude = current * kvco / (n * (c1 + c2) * w * w) * math.hypot(1, w / wz) / math.hypot(1, w / wp3)
    assert magnitude == pytest.approx(1, rel=0.002)
    assert got["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(w / wz) - math.atan(w / wp3)), abs=0.2)

    # a loop delay costs w D of margin and leaves the crossover
    delayed = loop.response(linear_params(kvco=kvco, r=r, c1=c1, c2=c2, delay=2e-9), n, kvco, current, sampled=False)
    assert delayed["crossover_hz"] == pytest.approx(got["crossover_hz"], rel=1e-3)
    assert delayed["phase_margin_deg"] == pytest.approx(got["phase_margin_deg"] - math.degrees(w * 2e-9), abs=0.1)


def test_sampled_approaches_continuous():
    p = linear_params(pole=60e6, delay=0.6e-9, ref=1e10)
    continuous = loop.response(p, 28, 800e6, 240e-6, sampled=False)
    sampled = loop.response(p, 28, 800e6, 240e-6, sampled=True)
    assert sampled["crossover_hz"] == pytest.approx(continuous["crossover_hz"], rel=0.01)
    assert sampled["phase_margin_deg"] == pytest.approx(continuous["phase_margin_deg"], abs=0.5)

    # at 100 MHz the sampling costs a few degrees and no more
    p = linear_params(pole=60e6, delay=0.6e-9)
    continuous = loop.response(p, 28, 800e6, 240e-6, sampled=False)
    sampled = loop.response(p, 28, 800e6, 240e-6, sampled=True)
    print(f"model: sampled margin {sampled['phase_margin_deg']:.2f}, continuous {continuous['phase_margin_deg']:.2f}")
    assert abs(sampled["phase_margin_deg"] - continuous["phase_margin_deg"]) < 4


def test_step_response_first_cycles():
    # a charge I e at each edge; vctrl then relaxes from Q/C2 towards Q/(C1 + C2) with tau
    kvco, n, r, c1, c2, step = 800e6, 28, 3e3, 75e-12, 2.5e-12, 10e-12
    p = linear_params(kvco=kvco, r=r, c1=c1, c2=c2)
    current = params.pump_current(p, 15)
    period, ct = 1e-8, c1 + c2
    tau = r * c1 * c2 / ct
    f0 = n / period

    def excess(t):
        return t / ct + c1 / (c2 * ct) * tau * (1 - math.exp(-t / tau))

    expected = [step]
    for k in range(1, 6):
        kick = sum(current * e * excess((k - j) * period) for j, e in enumerate(expected))
        expected.append(step - kvco * kick / f0)
    sampled = loop.SampledLoop(p, n, 4, 15, 0.8, step, 0.0)
    got = [sampled.phase_error_s] + [sampled.cycle() for _ in range(5)]
    print("model: hand", [f"{e * 1e12:.3f}" for e in expected], "model", [f"{e * 1e12:.3f}" for e in got])
    for e, g in zip(expected, got):
        assert g == pytest.approx(e, abs=0.005 * step)
    assert got[1] < step and sampled.vctrl > 0.8


def test_frequency_offset_drifts_open_loop():
    p = linear_params()
    sampled = loop.SampledLoop(p, 28, 4, 0, 0.8, 0.0, 1e6)
    errors = [sampled.cycle() for _ in range(3)]
    # 1 MHz fast at 2.8 GHz brings each fdiv edge 3.57 ps earlier
    assert errors[2] == pytest.approx(-3 * 1e6 * 28 / 2.8e9 / 2.8e9, rel=1e-3)


def test_code_steps_at_ff():
    p = planning_params("ff")
    n = 28
    band = trim.band_search(p, n)
    code = trim.trimmed_code(p, n, band, 856)
    v = trim.lock_vctrl(p, n, band)
    kvco = params.gain(p, band, v)
    results = [loop.response(p, n, kvco, params.pump_current(p, c)) for c in range(code - 2, code + 3)]
    for low, high in zip(results, results[1:]):
        assert high["crossover_hz"] > low["crossover_hz"]
        assert high["bandwidth_3db_hz"] > low["bandwidth_3db_hz"]

    # the margin moves as the continuous phase slope at the crossover says
    f = results[2]["crossover_hz"]
    phase = np.unwrap(np.angle(loop.continuous_gain(p, n, kvco, params.pump_current(p, code), [0.98 * f, 1.02 * f])))
    rising = phase[1] > phase[0]
    for low, high in zip(results, results[1:]):
        assert (high["phase_margin_deg"] > low["phase_margin_deg"]) == rising
    print("model: ff codes", code - 2, "to", code + 2, "margins",
          [f"{r['phase_margin_deg']:.2f}" for r in results])


def test_worst_in_both_orders():
    values = [{"x": 3.1}, {"x": 2.9}, {"x": 3.4}]
    assert loop.worst(values, lambda v: v["x"], False)["x"] == 2.9
    assert loop.worst(list(reversed(values)), lambda v: v["x"], False)["x"] == 2.9
    assert loop.worst(values, lambda v: v["x"], True)["x"] == 3.4
    assert loop.worst(list(reversed(values)), lambda v: v["x"], True)["x"] == 3.4
    with pytest.raises(ValueError):
        loop.worst([], lambda v: v, True)


def test_worst_cases_bound_the_trim():
    p = linear_params(kvco=800e6)
    n, band, constant = 28, 4, 856
    difference = 2 * 192 * 800e6 * 0.5 / (n * 1e8)
    error = 2 * 16 / 28

    # whole differences 53 to 57 lie strictly inside 54.86 +- 2.29
    assert math.floor(difference - 2 * error) + 1 == 53 and math.ceil(difference + 2 * error) - 1 == 57
    cases = {c["case"]: c for c in trim.worst_cases(p, n, band, constant)}
    assert cases["low"]["code"] == (2 * constant + 57) // (2 * 57) == 15
    assert cases["high"]["code"] == (2 * constant + 53) // (2 * 53) == 16
    assert cases["low"]["kvco"] == pytest.approx(800e6) and cases["high"]["kvco"] == pytest.approx(800e6)

    # rising edges alone: one count off, half the difference and half the constant
    cases = {c["case"]: c for c in trim.worst_cases(p, n, band, 428, edges=1, rounding=0.5)}
    assert cases["low"]["code"] == pytest.approx(428 / (difference / 2 + 2) - 0.5)
    assert cases["high"]["code"] == pytest.approx(428 / (difference / 2 - 2) + 0.5)

    # a gain falling across the window puts its least value in the low case
    p["bands"][band] = {"band": band, "vctrl_v": [0.3, 0.8, 1.3], "freq_hz": [2.4e9, 2.8e9, 3.1e9]}
    cases = {c["case"]: c for c in trim.worst_cases(p, n, band, constant)}
    assert cases["low"]["kvco"] == pytest.approx(600e6) and cases["high"]["kvco"] == pytest.approx(800e6)


def test_gain_counts_take_both_edges():
    p = linear_params(kvco=800e6)
    rising = trim.gain_counts(p, 28, 4, edges=1)
    both = trim.gain_counts(p, 28, 4)
    assert both == pytest.approx((2 * rising[0], 2 * rising[1]))
    assert rising[1] - rising[0] == pytest.approx(192 * 800e6 * 0.5 / 2.8e9)


def test_edge_error_follows_the_duty():
    # fdiv high for 2 of 5, 3 of 6 and 3 of 7 divider clocks
    assert trim.edge_error(20) == pytest.approx(1.2)
    assert trim.edge_error(24) == pytest.approx(1.0)
    assert trim.edge_error(28) == pytest.approx(8 / 7)
    assert trim.edge_error(28, edges=1) == 1.0
    with pytest.raises(ValueError):
        trim.edge_error(22)
    with pytest.raises(ValueError):
        trim.edge_error(28, edges=3)


@pytest.mark.parametrize("difference, code", [(55, 16), (57, 15), (29, 30), (27, 31), (856, 1), (2000, 1)])
def test_rtl_code_rounds_and_clips(difference, code):
    assert trim.rtl_code(856, difference) == code


def test_rtl_code_breaks_exact_halves_upward():
    assert trim.rtl_code(10, 4) == 3 and trim.rtl_code(9, 4) == 2
    with pytest.raises(ValueError):
        trim.rtl_code(856, 0)


def test_trim_code_rounds_like_the_logic():
    assert loop.trim_code(403, 27) == 15
    assert loop.trim_code(403, 28) == 14
    assert loop.trim_code(390, 26) == 15
    assert loop.trim_code(4000, 2) == 31 and loop.trim_code(1, 100) == 1
    with pytest.raises(ValueError):
        loop.trim_code(403, 0)


def test_compare_edge_by_edge():
    p = planning_params("tt")
    v = trim.lock_vctrl(p, 28, 4)
    sampled = loop.SampledLoop(p, 28, 4, 15, v, 100e-12)
    run = [sampled.phase_error_s] + [sampled.cycle() for _ in range(10)]
    assert loop.compare(p, 28, 4, 15, v, 100e-12, 0.0, run) == pytest.approx(0, abs=0.01)
    shifted = list(run)
    shifted[6] += 12e-12
    assert loop.compare(p, 28, 4, 15, v, 100e-12, 0.0, shifted) == pytest.approx(12, rel=1e-3)
    flipped = [-e for e in run]
    assert loop.compare(p, 28, 4, 15, v, 100e-12, 0.0, flipped) == pytest.approx(200, rel=1e-3)
    with pytest.raises(ValueError):
        loop.compare(p, 28, 4, 15, v, 100e-12, 0.0, run[:1])
    with pytest.raises(ValueError):
        loop.compare(p, 28, 4, 15, v, 100e-12, 0.0, run[:3] + [float("nan")])


def test_pump_offset_charge_settles_as_a_static_phase_offset():
    p = params.load(os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "params_tt.json"))
    code = 15
    current = params.pump_current(p, code)
    band, vctrl = 4, 0.78
    settled = {}
    for charge in (0.0, 5e-15, -5e-15):
        q = dict(p, pump=dict(p["pump"], offset_c=charge))
        sampled = loop.SampledLoop(q, 28, band, code, vctrl, 0.0)
        for _ in range(400):
            error = sampled.cycle()
        settled[charge] = error
    # an UP-like charge is balanced by fdiv leading, by the charge over the pump current
    assert settled[5e-15] - settled[0.0] == pytest.approx(-5e-15 / current, rel=0.05)
    assert settled[-5e-15] - settled[0.0] == pytest.approx(5e-15 / current, rel=0.05)


# vtoi's rational response

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def peaking_vtoi(peak_hz=90e6, zeta=0.3, zero_hz=200e6):
    """A vtune fit of two complex poles and a zero, as fit_vtoi stores it."""
    re, im = -zeta * peak_hz, peak_hz * math.sqrt(1 - zeta ** 2)
    return {"poles_hz": [[re, im], [re, -im]], "zeros_hz": [[-zero_hz, 0.0]], "dc": 0.4}


def rational_params(**kwargs):
    p = linear_params(**kwargs)
    p["vtoi"] = {"pole_hz": 60e6, "vtune": peaking_vtoi(), "vtail": peaking_vtoi(70e6, 0.4, 300e6)}
    return params.validate(p)


def transfer(group):
    zeros = [2 * math.pi * complex(*pair) for pair in group["zeros_hz"]]
    poles = [2 * math.pi * complex(*pair) for pair in group["poles_hz"]]
    gain = np.prod([-pole for pole in poles]).real / np.prod([-zero for zero in zeros]).real
    return signal.ZerosPolesGain(zeros, poles, gain)


def test_vtoi_step_matches_scipy():
    # vctrl held 10 mV up from the start, so vtoi's output follows its step response
    p = rational_params()
    sampled = loop.SampledLoop(p, 28, 4, 0, 0.8, 0.0)
    sampled.forced = 0.81
    times = np.linspace(0, 40e-9, 81)
    _, expected = signal.step(transfer(p["vtoi"]["vtune"]), T=times)
    got = np.array([sampled._after(h, 0.0)[3] for h in times])
    print(f"model: vtoi step peaks at {(got.max() - 0.8) / 0.01:.3f}, scipy {expected.max():.3f}")
    assert np.max(np.abs((got - 0.8) / 0.01 - expected)) < 1e-6
    assert expected.max() > 1.2

    # the phase takes the integral of the same step
    kvco = params.gain(p, 4, 0.8)
    start = sampled.phase
    phases = np.array([sampled._after(h, 0.0)[4] for h in times]) - start - sampled.oscillator_hz(0.8) * times
    fine = np.linspace(0, 40e-9, 40001)
    _, step = signal.step(transfer(p["vtoi"]["vtune"]), T=fine)
    area = np.interp(times, fine, np.concatenate([[0], np.cumsum((step[1:] + step[:-1]) / 2 * np.diff(fine))]))
    assert np.max(np.abs(phases - kvco * 0.01 * area)) < 1e-6 * kvco * 0.01 * 40e-9


def test_pump_segment_matches_the_state_space():
    # one constant pump current from rest: the closed form against lsim of _matrices
    p = rational_params()
    kvco = params.gain(p, 4, 0.8)
    current = 100e-6
    sampled = loop.SampledLoop(p, 28, 4, 0, 0.8, 0.0)
    sampled.pump_on = False
    times = np.linspace(0, 20e-9, 41)
    start = sampled.phase
    got = np.array([sampled._after(h, current)[4] for h in times]) - start - sampled.oscillator_hz(0.8) * times
    a, b, c = loop._matrices(p, kvco)
    _, expected, _ = signal.lsim((a, b[:, None] * current, c[None, :], 0.0), np.ones(times.size), times)
    print(f"model: phase after 20 ns {got[-1]:.6e} cycles, lsim {expected[-1]:.6e}")
    assert np.max(np.abs(got - expected)) < 1e-6 * np.max(np.abs(expected))


def test_one_pole_reproduces_the_earlier_model():
    # edge errors and margins the one-pole model gave at ss before vtoi took a rational response
    with open(os.path.join(CASES, "loop_one_pole_ss.json")) as handle:
        before = json.load(handle)
    p = params.load(os.path.join(CASES, "params_ss.json"))
    n, band, code, vctrl = before["n"], before["band"], before["code"], before["vctrl_start_v"]
    sampled = loop.SampledLoop(p, n, band, code, vctrl, 100e-12)
    errors = [sampled.phase_error_s] + [sampled.cycle() for _ in before["errors_s"][1:]]
    worst = max(abs(e - b) for e, b in zip(errors, before["errors_s"])) / max(abs(b) for b in before["errors_s"])
    print(f"model: one pole against the earlier model, worst {worst:.2e} of the step")
    assert worst < 1e-9
    assert sampled.frequency_hz == pytest.approx(before["frequency_hz"], rel=1e-12)
    current = float(params.pump_current(p, code))
    for kind in ("sampled", "continuous"):
        got = loop.response(p, n, before["kvco"], current, kind == "sampled")
        for key, value in before[kind].items():
            assert got[key] == pytest.approx(value, rel=1e-9), (kind, key)

    # the same pole given as a one-pole vtune fit
    q = json.loads(json.dumps(p))
    q["vtoi"]["vtune"] = {"poles_hz": [[-p["vtoi"]["pole_hz"], 0.0]], "zeros_hz": [], "dc": 0.3}
    q["vtoi"]["vtail"] = q["vtoi"]["vtune"]
    again = loop.SampledLoop(q, n, band, code, vctrl, 100e-12)
    assert [again.phase_error_s] + [again.cycle() for _ in range(10)] == pytest.approx(errors[:11], rel=1e-9)


def test_continuous_gain_takes_the_rational_response():
    p = rational_params()
    ideal = json.loads(json.dumps(p))
    del ideal["vtoi"]["vtune"], ideal["vtoi"]["vtail"]
    ideal["vtoi"]["pole_hz"] = 1e15
    freq = np.geomspace(1e5, 3e8, 50)
    ratio = loop.continuous_gain(p, 28, 800e6, 240e-6, freq) / loop.continuous_gain(ideal, 28, 800e6, 240e-6, freq)
    _, expected = signal.freqresp(transfer(p["vtoi"]["vtune"]), 2 * math.pi * freq)
    print(f"model: vtoi peaks at {np.max(np.abs(ratio)):.3f} in the open loop, scipy {np.max(np.abs(expected)):.3f}")
    assert np.max(np.abs(ratio / expected - 1)) < 1e-6


def test_sampled_takes_the_rational_response():
    p = rational_params(delay=0.6e-9, ref=1e10)
    continuous = loop.response(p, 28, 800e6, 240e-6, sampled=False)
    sampled = loop.response(p, 28, 800e6, 240e-6, sampled=True)
    print(f"model: rational vtoi, sampled margin {sampled['phase_margin_deg']:.2f}, "
          f"continuous {continuous['phase_margin_deg']:.2f}")
    assert sampled["crossover_hz"] == pytest.approx(continuous["crossover_hz"], rel=0.01)
    assert sampled["phase_margin_deg"] == pytest.approx(continuous["phase_margin_deg"], abs=0.5)


def test_vtail_weighted_into_both_loops():
    p = rational_params(delay=0.6e-9, ref=1e10)
    p["vtoi"]["sensitivity"] = {"band": 4, "vctrl_v": 0.8, "dfdvtune_hz_per_v": -2.0e9, "dfdvtail_hz_per_v": 2.0e9,
                                "dvtune_dvctrl": -0.4, "dvtail_dvctrl": 0.4, "oscillator_hz_per_v": 1.6e9}
    params.validate(p)
    ideal = json.loads(json.dumps(p))
    del ideal["vtoi"]["vtune"], ideal["vtoi"]["vtail"], ideal["vtoi"]["sensitivity"]
    ideal["vtoi"]["pole_hz"] = 1e15

    # vtune and vtail each carry 0.8 GHz/V at DC, so their responses count alike
    freq = np.geomspace(1e5, 3e8, 50)
    ratio = loop.continuous_gain(p, 28, 800e6, 240e-6, freq) / loop.continuous_gain(ideal, 28, 800e6, 240e-6, freq)
    _, tune = signal.freqresp(transfer(p["vtoi"]["vtune"]), 2 * math.pi * freq)
    _, tail = signal.freqresp(transfer(p["vtoi"]["vtail"]), 2 * math.pi * freq)
    print(f"model: weighted vtoi peaks at {np.max(np.abs(ratio)):.3f}, vtune alone {np.max(np.abs(tune)):.3f}")
    assert np.max(np.abs(ratio / ((tune + tail) / 2) - 1)) < 1e-6

    # the sampled loop's state space takes the same modes
    continuous = loop.response(p, 28, 800e6, 240e-6, sampled=False)
    sampled = loop.response(p, 28, 800e6, 240e-6, sampled=True)
    assert sampled["crossover_hz"] == pytest.approx(continuous["crossover_hz"], rel=0.01)
    assert sampled["phase_margin_deg"] == pytest.approx(continuous["phase_margin_deg"], abs=0.5)
