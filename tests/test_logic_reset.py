"""Logic reset test tests"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic_reset  # noqa: E402

LOG = """checked cycles: 620
rdata 0 bias_en 1 ring_en 0 filter_bypass 0 loop_en 0 band 0 icp 1 nsel 0 force 0 vsel 0 lock 0 lol 0 cal_fail 0
unknown output ports: 2
reset test complete
"""


def test_parse_known_answer():
    assert logic_reset.parse(LOG) == 2
    assert logic_reset.parse(LOG.replace("ports: 2", "ports: 0")) == 0


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("reset test complete\n", ""),
    LOG.replace("unknown output ports: 2\n", ""),
    LOG + "unknown output ports: 0\n",
    LOG.replace("ports: 2", "ports: x"),
    LOG.replace("checked cycles: 620", "checked cycles: 0"),
    LOG.replace("checked cycles: 620\n", ""),
])
def test_parse_incomplete_log_raises(log):
    with pytest.raises(ValueError):
        logic_reset.parse(log)


def test_design_has_no_unknown_output(tmp_path):
    assert logic_reset.parse(logic_reset.run(str(tmp_path))) == 0


def test_unreset_register_is_caught(tmp_path):
    # drop the reset of the pump code, which drives icp and a register read
    with open(os.path.join(ROOT, "rtl", "pll_ctrl.sv")) as handle:
        text = handle.read()
    line = "            icp         <= 5'd1;\n"
    assert text.count(line) == 1
    design = tmp_path / "pll_ctrl.sv"
    design.write_text(text.replace(line, ""))
    assert logic_reset.parse(logic_reset.run(str(tmp_path), str(design))) == 2
