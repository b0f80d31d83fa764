"""Band search and the bands the fit runs"""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "logic"))
from model import fit, loop, params, trim  # noqa: E402

import sequence  # noqa: E402
import vco  # noqa: E402
from test_params import planning_params  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def table(counts):
    return lambda band: [counts[band]]


# the logic's search

def test_search_keeps_the_fast_band_when_nearer():
    counts = [80 - 3 * band for band in range(16)]
    kept, read = trim.search(table(counts))
    print(f"search: reads {read}, keeps {kept}")
    assert read == [8, 4, 6, 5]
    assert kept == {5}


def test_search_keeps_the_slow_band_when_nearer():
    counts = [99, 95, 90, 85, 80, 67, 62, 58, 56, 50, 48, 46, 44, 42, 40, 38]
    kept, read = trim.search(table(counts))
    assert read == [8, 4, 6, 5]
    assert kept == {6}

    # a tie keeps the fast band, as the logic's comparison does
    counts[5], counts[6] = 66, 62
    assert trim.search(table(counts))[0] == {5}


def test_search_ends_on_a_slow_odd_band():
    counts = [99, 95, 90, 85, 80, 76, 70, 66, 65, 63, 50, 46, 44, 42, 40, 38]
    kept, read = trim.search(table(counts))
    assert read == [8, 12, 10, 9]
    assert kept == {8}
    counts[8] = 66
    assert trim.search(table(counts))[0] == {9}


def test_search_counts_band_zero_only_when_every_band_is_slow():
    slow = [60 - band for band in range(16)]
    kept, read = trim.search(table(slow))
    assert read == [8, 4, 2, 1, 0]
    assert kept == {0}

    # band 0 fast: the nearer of bands 0 and 1 is kept
    counts = [70] + slow[1:]
    counts[1] = 63
    assert trim.search(table(counts)) == ({1}, [8, 4, 2, 1, 0])
    counts[1] = 57
    assert trim.search(table(counts))[0] == {0}

    # band 1 slow after a fast band: band 0 is never read
    counts = [90, 63, 66] + slow[3:]
    kept, read = trim.search(table(counts))
    assert 0 not in read
    assert kept == {2}


def test_search_of_every_band_fast_keeps_band_15():
    kept, read = trim.search(table([100 - band for band in range(16)]))
    assert read == [8, 12, 14, 15]
    assert kept == {15}


def test_search_follows_both_readings_of_a_count():
    counts = {band: [80 - 3 * band] for band in range(16)}
    counts[8] = [63, 64]
    kept, read = trim.search(lambda band: counts[band])
    assert read[0] == 8
    assert {4, 12} <= set(read)
    assert len(kept) == 2


def test_whole_counts_within_one_edge():
    assert trim.whole_counts(62.27, 1.0) == [62, 63]
    assert trim.whole_counts(63.0, 1.0) == [63]
    assert trim.whole_counts(63.5, 2.0) == [62, 63, 64, 65]


def test_band_search_takes_the_nearer_bracketing_band_of_whole_counts():
    # the nearer band of the two that bracket the target, read from every band's whole count
    files = [planning_params(corner) for corner in ("tt", "ss", "ff")]
    files += [params.load(os.path.join(CASES, f"params_{corner}.json")) for corner in ("tt", "ss", "ff")]
    checked = 0
    for p in files:
        for n in trim.DIVIDES:
            for scale in [0.6 + 0.01 * k for k in range(101)]:
                counts = [math.floor(loop.count(p, n, band, p["taps_v"]["vmid"], 64, scale)) for band in range(16)]
                fast = [band for band in range(16) if counts[band] >= 64]
                if not fast:
                    expected = 0
                elif fast[-1] == 15:
                    expected = 15
                else:
                    low = fast[-1]
                    expected = low if counts[low] - 64 <= 64 - counts[low + 1] else low + 1
                assert trim.band_search(p, n, scale) == expected
                checked += 1
    print(f"search: {checked} grids agree")


# the bands the fit runs

class Oscillator:
    """Stands in for the oscillator bench: every band's frequency at each
    end, with each run's guess recorded."""

    def __init__(self, low=2.9e9, high=4.0e9, step=0.1):
        self.truth = {}
        for band in range(16):
            self.truth[(band, vco.VLOW)] = low / (1 + step * band)
            self.truth[(band, vco.VHIGH)] = high / (1 + step * band)
        self.results = {}
        self.runs = 0
        self.calls = []

    def first(self, band, vctrl, low, high):
        self.calls.append((band, vctrl, None))
        self.runs += 1
        self.results[(band, round(vctrl, 4))] = self.truth[(band, vctrl)]
        return self.results[(band, round(vctrl, 4))]

    def measure(self, band, points):
        found = []
        for vctrl, guess in points:
            self.calls.append((band, vctrl, guess))
            self.runs += 1
            self.results[(band, round(vctrl, 4))] = self.truth[(band, vctrl)]
            found.append(self.truth[(band, vctrl)])
        return found


def test_bands_run_in_parts_as_in_one_sweep():
    whole = Oscillator()
    vco.measure_bands(whole, 11)
    parts = Oscillator()
    vco.measure_bands(parts, 4)
    assert sorted(band for band, _ in parts.results) == sorted(list(range(5)) * 2)
    vco.measure_bands(parts, 2)
    vco.measure_bands(parts, 11)
    assert sorted(parts.calls, key=str) == sorted(whole.calls, key=str)
    assert parts.results == whole.results
    assert parts.runs == 24


def fitted(monkeypatch, tmp_path, oscillator, taps=None):
    monkeypatch.setattr(vco, "Bench", lambda *args: oscillator)
    taps = taps or {"vmid": 0.8, "vlo": 0.55, "vhi": 1.05}
    return fit.fit_bands(str(tmp_path), "header", "netlist", 1.8, 1.2, taps)


def test_fit_runs_bands_up_to_the_highest_that_the_search_reads(monkeypatch, tmp_path):
    oscillator = Oscillator()
    bands, _ = fitted(monkeypatch, tmp_path, oscillator)
    p = {"ref_hz": fit.REF_HZ, "taps_v": {"vmid": 0.8}, "bands": bands}
    reads = set()
    for n in trim.DIVIDES:
        reads |= set(trim.search(lambda band: [math.floor(loop.count(p, n, band, 0.8, 64))])[1])
    print(f"fit: bands {params.band_codes(p)}, the search reads {sorted(reads)}")
    assert params.band_codes(p) == list(range(max(reads) + 1))
    assert max(reads) < 15
    for entry in bands:
        assert entry["vctrl_v"] == [vco.VLOW, vco.VHIGH]
        assert entry["freq_hz"] == [oscillator.truth[(entry["band"], v)] for v in (vco.VLOW, vco.VHIGH)]


def test_fit_follows_a_count_on_the_edge_both_ways(monkeypatch, tmp_path):
    # band 8 at vmid gives exactly 63.5 of 64 cycles at N = 20, which the logic may read either way
    oscillator = Oscillator()
    scale = 63.5 / loop.count({"ref_hz": fit.REF_HZ, "bands": [
        {"band": 8, "vctrl_v": [vco.VLOW, vco.VHIGH],
         "freq_hz": [oscillator.truth[(8, vco.VLOW)], oscillator.truth[(8, vco.VHIGH)]]}]}, 20, 8, 0.8, 64)
    oscillator.truth = {key: value * scale for key, value in oscillator.truth.items()}
    bands, _ = fitted(monkeypatch, tmp_path, oscillator)
    codes = [entry["band"] for entry in bands]
    print(f"fit: bands {codes}")
    assert codes == list(range(13))

    # read one way only, the search would have stopped at band 8
    p = {"ref_hz": fit.REF_HZ, "taps_v": {"vmid": 0.8}, "bands": bands}
    assert trim.search(lambda band: [math.floor(loop.count(p, 20, band, 0.8, 64))])[1] == [8, 4, 6, 7]


def test_every_band_fits_sixteen(monkeypatch, tmp_path):
    oscillator = Oscillator()
    monkeypatch.setattr(vco, "Bench", lambda *args: oscillator)
    bands, _ = fit.fit_bands(str(tmp_path), "header", "netlist", 1.8, 1.2, {"vmid": 0.8}, every=True)
    assert [entry["band"] for entry in bands] == list(range(16))


# consumers of a file with some bands

def first_bands(p, top):
    q = dict(p)
    q["bands"] = [entry for entry in p["bands"] if entry["band"] <= top]
    return params.validate(q)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_expected_band_from_the_bands_searched(corner):
    p = params.load(os.path.join(CASES, f"params_{corner}.json"))
    for rate in trim.DIVIDES:
        read = trim.search(lambda band: [math.floor(loop.count(p, rate, band, p["taps_v"]["vmid"], 64))])[1]
        part = first_bands(p, max(read))
        assert sequence.expected_band(part, rate) == sequence.expected_band(p, rate)


def test_expected_band_fails_without_the_slow_neighbour():
    p = params.load(os.path.join(CASES, "params_tt.json"))
    low = sequence.expected_band(p, 28)["bracket"][0]
    with pytest.raises(ValueError, match=f"no band {low + 1}"):
        sequence.expected_band(first_bands(p, low), 28)


def test_operating_point_among_the_bands_held():
    p = params.load(os.path.join(CASES, "params_tt.json"))
    band, vctrl = fit.operating_point(p, 2.8e9)
    assert fit.operating_point(first_bands(p, band + 1), 2.8e9) == (band, vctrl)
