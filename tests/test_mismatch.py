import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mismatch_split  # noqa: E402
import mismatch_summary  # noqa: E402


# spread over samples

def write_samples(folder, bench, texts):
    for number, text in texts.items():
        path = folder / "spec" / bench / f"tt_sample_{number}"
        path.mkdir(parents=True)
        (path / "command.log").write_text(text)
    return str(folder / "spec")


def iq_log(lag, falling=None):
    falling = lag if falling is None else falling
    return (f"iq: tt sample 1 in /x\niq: ring taps 0.1 deg from quadrature\n"
            f"iq: Q lags I by {lag} deg at rising edges\niq: Q lags I by {falling} deg at falling edges\n"
            f"phase_error_deg = 1\n")


def buffer_log(ip, qp):
    return f"buffer: ip/in duty {ip}%\nbuffer: qp/qn duty {qp}%\nduty_pct = 1\n"


def test_iq_signed_sigma_and_worst(tmp_path):
    folder = write_samples(tmp_path, "iq", {1: iq_log(91.0, 89.5), 2: iq_log(87.0, 90.5), 3: iq_log(92.0, 90.0)})
    values = mismatch_summary.samples(folder, "iq", 3)
    assert values == {1: [1.0, -0.5], 2: [-3.0, 0.5], 3: [2.0, 0.0]}
    (sample, worst), mean, sigma = mismatch_summary.spread(values, "iq")
    assert (sample, worst) == (2, -3.0)
    assert mean == pytest.approx([0.0, 0.0])
    assert sigma == pytest.approx([np.std([1.0, -3.0, 2.0], ddof=1), 0.5])


def test_iq_worst_either_order_and_edge():
    for values in ({1: [0.5, 0.1], 2: [-4.0, 0.2]}, {1: [-4.0, 0.2], 2: [0.5, 0.1]},
                   {1: [0.5, -4.0], 2: [0.2, 0.1]}):
        (sample, worst), _, _ = mismatch_summary.spread(values, "iq")
        assert worst == -4.0 and -4.0 in values[sample]


def test_buffer_worst_either_side(tmp_path):
    folder = write_samples(tmp_path, "buffer", {1: buffer_log(50.5, 49.0), 2: buffer_log(51.5, 50.2)})
    values = mismatch_summary.samples(folder, "buffer", 2)
    (sample, worst), mean, sigma = mismatch_summary.spread(values, "buffer")
    assert (sample, worst) == (2, 51.5)
    assert mean == pytest.approx([51.0, 49.6])
    assert sigma == pytest.approx([np.std([50.5, 51.5], ddof=1), np.std([49.0, 50.2], ddof=1)])
    (sample, worst), _, _ = mismatch_summary.spread({1: [48.0, 50.0], 2: [51.5, 50.0]}, "buffer")
    assert (sample, worst) == (1, 48.0)


def test_missing_sample_fails(tmp_path):
    folder = write_samples(tmp_path, "iq", {1: iq_log(90.0), 3: iq_log(90.0)})
    with pytest.raises(ValueError, match="samples 1 to 3"):
        mismatch_summary.samples(folder, "iq", 3)


def test_garbled_or_missing_lines_fail(tmp_path):
    with pytest.raises(ValueError, match="unreadable"):
        mismatch_summary.read_iq("iq: Q lags I by 9o.1 deg at rising edges\n")
    with pytest.raises(ValueError, match="rising and falling expected"):
        mismatch_summary.read_iq("iq: failed: no band\n")
    with pytest.raises(ValueError, match="rising and falling expected"):
        mismatch_summary.read_iq("iq: Q lags I by 90.1 deg at rising edges\n")
    with pytest.raises(ValueError, match="second"):
        mismatch_summary.read_iq("iq: Q lags I by 90.1 deg at rising edges\niq: Q lags I by 90.2 deg at rising edges\n")
    with pytest.raises(ValueError, match="ip and qp"):
        mismatch_summary.read_buffer("buffer: ip/in duty 50.1%\n")
    folder = write_samples(tmp_path, "buffer", {1: buffer_log(50.0, 50.0), 2: "buffer: failed\n"})
    with pytest.raises(ValueError, match="tt_sample_2"):
        mismatch_summary.samples(folder, "buffer", 2)


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / "iq" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(ValueError, match="no log"):
        mismatch_summary.samples(str(tmp_path / "spec"), "iq", 1)


# split by device group

LISTING = """\
  135 : q.xosc.xring.x12.qnpn13g2 c b e s t model dtemp= 0.0 m=1 area=  9.3e-01
  510 : n.xosc.xring.x3.nsg13_hv_pmos d xosc.vtune s b model w= 4.0e-06 l= 4.5e-07 delvto= -1.3e-03 factuo= 1.005
  511 : n.xosc.xring.x9.nsg13_hv_nmos d xosc.vtail s b model w= 1.2e-05 l= 1.0e-06 delvto= 2.0e-03 factuo= 0.99
  512 : n.xosc.xring.x4.nsg13_hv_nmos d xosc.xring.h3 s b model w= 6.0e-06 l= 4.5e-07 delvto= 1.0e-03 factuo= 1.0
  888 : n.xosc.xring.x25.nr1 a b c dt model l= 3.6e-06 w= 1.0e-06 nsmm_rsh= 1.59 nsmm_w= 0.96 nsmm_l= 1.6
  900 : c.xosc.xring.x0.c1 a b model l= 2.65e-06 w= 2.65e-06 scale= 1.001
  901 : c.xosc.xring.cw0 a b 1e-17
  950 : q.xosc.xbuf1.xqp1.qnpn13g2 c b e s t model area= 1.1
  951 : n.xosc.xbuf3.xrlp.nr1 a b c dt model nsmm_rsh= 0.2 nsmm_w= 1 nsmm_l= 1
  952 : q.xosc.xbuf2.xqp1.qnpn13g2 c b e s t model area= 0.9
  953 : n.xosc.xvtoi.xmb.nsg13_hv_nmos d g s b model w= 2.0e-05 l= 2.0e-06 delvto= 0 factuo= 1
"""


def test_devices_and_groups():
    found = mismatch_split.devices(LISTING)
    assert "c.xosc.xring.cw0" not in found
    groups = {name: mismatch_split.group(name, what, nodes) for name, (what, nodes, _) in found.items()}
    assert groups == {
        "q.xosc.xring.x12.qnpn13g2": "ring_pairs",
        "n.xosc.xring.x3.nsg13_hv_pmos": "ring_tuning",
        "n.xosc.xring.x9.nsg13_hv_nmos": "ring_tails",
        "n.xosc.xring.x4.nsg13_hv_nmos": "ring_bank",
        "n.xosc.xring.x25.nr1": "ring_loads",
        "c.xosc.xring.x0.c1": "ring_bank",
        "q.xosc.xbuf1.xqp1.qnpn13g2": "buffer_pairs",
        "n.xosc.xbuf3.xrlp.nr1": "buffer_rest",
        "q.xosc.xbuf2.xqp1.qnpn13g2": "buffers_2_4",
        "n.xosc.xvtoi.xmb.nsg13_hv_nmos": "rest",
    }
    assert found["n.xosc.xring.x3.nsg13_hv_pmos"][2]["delvto"] == pytest.approx(-1.3e-3)


def test_alters_keep_one_group():
    found = mismatch_split.devices(LISTING)
    nominal = {name: (1e-6, 1e-6) for name, (what, _, _) in found.items() if what == "mos"}
    lines = mismatch_split.alters(found, nominal, {"ring_pairs"})
    assert not any("x12.qnpn13g2" in line for line in lines)
    assert "alter @q.xosc.xbuf1.xqp1.qnpn13g2[area]=1" in lines
    assert "alter @n.xosc.xring.x25.nr1[nsmm_rsh]=1" in lines
    assert "alter @n.xosc.xring.x3.nsg13_hv_pmos[delvto]=0" in lines
    assert "alter @c.xosc.xring.x0.c1[scale]=1" in lines
    del nominal["n.xosc.xring.x3.nsg13_hv_pmos"]
    with pytest.raises(RuntimeError, match="nominal size"):
        mismatch_split.alters(found, nominal, {"ring_pairs"})


def test_table_shares():
    results = {f"s{k}": {"all": {"iq": a, "taps": a, "duty_i": 50 + a, "duty_q": 50 - a},
                         "ring_pairs": {"iq": b, "taps": b, "duty_i": 50 + b, "duty_q": 50 - b}}
               for k, (a, b) in enumerate(((2.0, 1.0), (-2.0, -1.0), (0.0, 0.0)))}
    rows = dict((keep, (sigma, share)) for keep, sigma, share in mismatch_split.table(results, ["ring_pairs"]))
    assert rows["all"][0]["iq"] == pytest.approx(2.0)
    assert rows["ring_pairs"][0]["iq"] == pytest.approx(1.0)
    assert rows["ring_pairs"][1]["iq"] == pytest.approx(0.25)
