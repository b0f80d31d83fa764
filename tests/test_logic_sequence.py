"""Logic testbench rule tests"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
import sequence  # noqa: E402
from model import params  # noqa: E402

SPACING = 0.939
TOP = 3.79e9
SLOPE = 0.29


def grid():
    """Sixteen linear bands, band 0 fastest, spaced by SPACING at vmid."""
    bands = []
    for band in range(16):
        centre = TOP * SPACING ** band
        volts = [0.3, 0.8, 1.3]
        bands.append({"band": band, "vctrl_v": volts, "freq_hz": [centre * (1 + SLOPE * (v - 0.8)) for v in volts]})
    return params.validate({
        "generator": "tests/test_logic_sequence.py", "corner": "tt", "source": "schematic",
        "ref_hz": 1e8, "vdd": 1.8, "vdd_logic": 1.2, "taps_v": {"vmid": 0.8, "vlo": 0.55, "vhi": 1.05},
        "bands": bands, "pump": {"code": [1, 31], "current_a": [16.5e-6, 511.5e-6]},
        "filter": {"r_ohm": 3e3, "c1_f": 75e-12, "c2_f": 2.5e-12}, "vtoi": {"pole_hz": 60e6},
        "divider": {"delay_s": 0.6e-9}, "pfd": {"reset_s": 0.15e-9}})


# status word and edges

def test_decode_fields():
    word = 0
    for name, width in reversed(sequence.FIELDS):
        value = {"state": 9, "phase": 1, "lock": 1, "band": 5, "icp": 15, "nsel": 2, "vsel": 0}.get(name, 0)
        word = (word << width) | value
    s = sequence.decode(word)
    assert (s["state"], s["phase"], s["lock"], s["band"], s["icp"], s["nsel"]) == ("LOCKED", "COUNT", 1, 5, 15, 2)
    assert s["lol"] == 0 and s["loop_en"] == 0


@pytest.mark.parametrize("word", [1 << sequence.STATUS_BITS, 15 << (sequence.STATUS_BITS - 4), -1])
def test_decode_rejects_bad_words(word):
    with pytest.raises(ValueError):
        sequence.decode(word)


def test_pack_edges():
    assert sequence.pack_edges([4.5e-9, 1e-9]) == (2 << 64) | 1000 | (4500 << 16)
    assert sequence.pack_edges([]) == 0


@pytest.mark.parametrize("edges", [[1e-9, 2e-9, 3e-9, 4e-9, 5e-9], [12e-9], [-5e-9]])
def test_pack_edges_rejects(edges):
    with pytest.raises(ValueError):
        sequence.pack_edges(edges)


def test_pack_pulses_keeps_widths_with_their_rises():
    edges, widths = sequence.pack_pulses([(6e-9, 4.3e-9), (1e-9, 3.9e-9)])
    assert edges == (2 << 64) | 1000 | (6000 << 16)
    assert widths == 3900 | (4300 << 16)


@pytest.mark.parametrize("pulses", [[(1e-9, 0.0)], [(1e-9, -1e-9)], [(1e-9, 25e-9)], [(12e-9, 1e-9)]])
def test_pack_pulses_rejects(pulses):
    with pytest.raises(ValueError):
        sequence.pack_pulses(pulses)


# trim rule

@pytest.mark.parametrize("difference, code", [(52, 16), (53, 16), (54, 15), (55, 15), (27, 31), (28, 29), (29, 28), (825, 1), (2000, 1),
                                              (0, 31)])
def test_pump_code(difference, code):
    assert sequence.TRIM == 825
    assert sequence.pump_code(difference) == code


def test_pump_code_rounds_half_up():
    assert sequence.pump_code(4, trim=10) == 3
    assert sequence.pump_code(4, trim=9) == 2


# band choice

def test_expected_count():
    p = grid()
    assert sequence.expected_count(p, 5, "vmid", 28, 64) == pytest.approx(64 * TOP * SPACING ** 5 / 2.8e9)
    assert sequence.expected_count(p, 5, "vhi", 28, 192) == pytest.approx(
        192 * TOP * SPACING ** 5 * (1 + SLOPE * 0.25) / 2.8e9)
    assert sequence.expected_count(p, 5, "vhi", 28, 192, edges=2) == pytest.approx(
        2 * 192 * TOP * SPACING ** 5 * (1 + SLOPE * 0.25) / 2.8e9)


def test_nearer_slow_band():
    choice = sequence.expected_band(grid(), 28)
    assert choice["bracket"] == [4, 5]
    assert choice["nearer"] == 5 and choice["acceptable"] == [5]


def test_nearer_fast_band():
    scale = 2.81e9 / (TOP * SPACING ** 4)
    choice = sequence.expected_band(grid(), 28, scale)
    assert choice["bracket"] == [4, 5]
    assert choice["nearer"] == 4 and choice["acceptable"] == [4]


def test_near_tie_accepts_both():
    # band 4 and band 5 equally far from the target
    scale = 2 * 2.8e9 / (TOP * SPACING ** 4 * (1 + SPACING))
    choice = sequence.expected_band(grid(), 28, scale)
    assert choice["acceptable"] == [4, 5]


def test_target_outside_grid():
    assert sequence.expected_band(grid(), 28, 0.5)["acceptable"] == [0]
    assert sequence.expected_band(grid(), 28, 3.0)["acceptable"] == [15]


def test_grid_shift_spans_one_spacing():
    p = grid()
    assert sequence.grid_shift(p, 28, 0.0) == pytest.approx(1.0)
    assert sequence.grid_shift(p, 28, 1.0) == pytest.approx(1 / SPACING)
    assert sequence.grid_shift(p, 28, 0.5) == pytest.approx(SPACING ** -0.5)


def test_two_bands():
    q = sequence.two_bands(grid(), 3.09e9, 2.75e9)
    assert params.frequency(q, 0, 0.8) == pytest.approx(3.09e9)
    assert params.frequency(q, 1, 0.8) == pytest.approx(2.75e9)
    assert params.frequency(q, 2, 0.8) == pytest.approx(2.75e9 * SPACING)
    assert sequence.expected_band(q, 28)["nearer"] == 1


def test_out_of_range():
    p = grid()
    slow = sequence.out_of_range(p, 28, "slow")
    fast = sequence.out_of_range(p, 28, "fast")
    assert slow * params.frequency(p, 0, 1.3) == pytest.approx(0.8 * 2.8e9)
    assert fast * params.frequency(p, 15, 0.3) == pytest.approx(1.25 * 2.8e9)
    with pytest.raises(ValueError):
        sequence.out_of_range(p, 28, "sideways")


# count errors and step times

def status(state, phase="COUNT", lock=0, bypass=0, force=0, vsel=0):
    return {"state": state, "phase": phase, "lock": lock, "filter_bypass": bypass, "force": force, "vsel": vsel}


@pytest.mark.parametrize("errors, low, high", [((2, -2), 2, 0), ((-2, 2), 0, 2)])
def test_count_error_hook(errors, low, high):
    hook = sequence.CountError(errors)
    pulses = [(2e-9, 4.3e-9)]
    seen = {"GAIN_LOW": [], "GAIN_HIGH": []}
    for state in ("GAIN_LOW", "GAIN_HIGH"):
        for _ in range(150):
            seen[state].append(hook(None, status(state), pulses))
    assert len(seen["GAIN_LOW"][sequence.CountError.START - 1]) == low
    assert len(seen["GAIN_HIGH"][sequence.CountError.START - 1]) == high
    edges = sum(2 * len(p) for p in seen["GAIN_LOW"] + seen["GAIN_HIGH"])
    assert edges == 600 + errors[0] + errors[1]

    # the added pulse sits in the low time, clear of the 2 to 6.3 ns pulse
    added = [p for p in seen["GAIN_LOW"] + seen["GAIN_HIGH"] if len(p) == 2][0]
    rise, width = sorted(added)[1]
    assert round(rise * 1e12) >= 6300 + sequence.EDGE_GAP_PS and width == pytest.approx(0.7e-9)


@pytest.mark.parametrize("errors", [(1, -1), (3, 0)])
def test_count_error_needs_whole_pulses(errors):
    with pytest.raises(ValueError):
        sequence.CountError(errors)


def test_free_spot_keeps_clear_of_pulses():
    gap = sequence.EDGE_GAP_PS
    assert sequence._free_spot([(2000, 6300)]) == 6300 + gap
    assert sequence._free_spot([(-3000, 1200)]) == 1200 + gap
    assert sequence._free_spot([(500, 4000), (5000, 9800)]) is None
    spot = sequence._free_spot([(-6000, -2000), (1000, 5000), (8000, 12000)])
    assert spot >= 5000 + gap and spot + sequence.ADDED_WIDTH_PS + gap <= 8000


def test_first_gate_cycles():
    assert sequence.FIRST_GATE_CYCLES == 168


def test_bypass_errors():
    trace = [(0, status("IDLE", "SETTLE")), (1, status("BIAS", "SETTLE", bypass=1)),
             (51, status("RING", "SETTLE", bypass=1)), (101, status("SEARCH", "SETTLE"))]
    assert sequence.bypass_errors(trace) == []
    late = trace[:3] + [(101, status("SEARCH", "SETTLE", bypass=1)), (102, status("SEARCH", "SETTLE"))]
    assert sequence.bypass_errors(late) == [101]
    missing = [(0, status("IDLE", "SETTLE")), (1, status("BIAS", "SETTLE")), (51, status("RING", "SETTLE", bypass=1)),
               (800, status("LOCKED", lock=1, bypass=1))]
    assert sequence.bypass_errors(missing) == [1, 800]


def test_force_errors():
    trace = [(0, status("IDLE", "SETTLE")), (1, status("BIAS", "SETTLE", bypass=1)),
             (51, status("RING", "SETTLE", bypass=1, force=1)), (101, status("SEARCH", "SETTLE", force=1)),
             (449, status("GAIN_LOW", "SETTLE", force=1, vsel=1)), (664, status("GAIN_HIGH", "SETTLE", force=1, vsel=2)),
             (879, status("TRIM", "SETTLE", force=1)), (896, status("ACQUIRE", "SETTLE"))]
    assert sequence.force_errors(trace) == []
    print(f"sequence: force high from RING to TRIM in a trace of {len(trace)} changes")

    # force that starts only with the search, or already in BIAS
    late = [(1, status("BIAS", "SETTLE")), (51, status("RING", "SETTLE")), (101, status("SEARCH", "SETTLE", force=1))]
    assert sequence.force_errors(late) == [51]
    early = [(1, status("BIAS", "SETTLE", force=1)), (51, status("RING", "SETTLE", force=1))]
    assert sequence.force_errors(early) == [1]

    # a wrong tap in RING, and the gain taps swapped
    assert sequence.force_errors([(51, status("RING", "SETTLE", force=1, vsel=2))]) == [51]
    swapped = [(449, status("GAIN_LOW", force=1, vsel=2)), (664, status("GAIN_HIGH", force=1, vsel=1))]
    assert sequence.force_errors(swapped) == [449, 664]

    # force left high after release or after cal_fail
    assert sequence.force_errors([(896, status("ACQUIRE", force=1)), (900, status("FAILED", force=1))]) == [896, 900]


def test_step_ends():
    trace = [(1, status("BIAS", "SETTLE")), (51, status("RING", "SETTLE")), (101, status("SEARCH", "SETTLE")),
             (449, status("GAIN_LOW", "SETTLE")), (664, status("GAIN_HIGH", "SETTLE")),
             (879, status("TRIM", "SETTLE")), (896, status("ACQUIRE", "SETTLE")),
             (957, status("LOCKED", "SETTLE", lock=1)), (990, status("SEARCH", "SETTLE"))]
    ends = sequence.step_ends(trace)
    assert ends == {"bias": 51, "ring": 101, "search": 449, "gain_vlo": 664, "gain_vhi": 879, "trim": 896,
                    "lock": 957}
