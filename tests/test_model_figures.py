"""Loop model plots"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from model import params  # noqa: E402
from test_params import planning_params  # noqa: E402


def test_plots_are_written(tmp_path):
    path = tmp_path / "params.json"
    params.dump(planning_params("ff"), str(path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "figures.py"), str(path), "--trim", "856",
                             "--run", "planning numbers", "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for name in ("model_bode_ff.png", "model_step_ff.png"):
        assert (tmp_path / name).stat().st_size > 10000


def test_plots_refuse_a_garbled_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{\"corner\": ")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "figures.py"), str(path), "--trim", "856",
                             "--run", "none", "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert not list(tmp_path.glob("*.png"))
