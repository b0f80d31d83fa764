"""Starts of a fit deck whose operating point fails"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import fit  # noqa: E402

DECK = "fit divider\n.options method=trap\n.nodeset v(xosc.xbias.xq1.t)=0 v(xosc.xring.xq2.t)=0\ntran 1p 1n\n.end\n"
STEPPED = "Warning: gmin stepping failed\nWarning: source stepping failed\n"


def fake_ngspice(monkeypatch, outcomes):
    """Replace the ngspice run by one that writes each outcome's log in turn
    and fails on every outcome but "ok"."""
    texts = []

    def run_once(run_dir, name, text):
        texts.append(text)
        outcome = outcomes[len(texts) - 1]
        with open(os.path.join(run_dir, name + ".log"), "w") as handle:
            handle.write(STEPPED if outcome == "stepped" else outcome)
        if outcome != "ok":
            raise RuntimeError(f"{name}: ngspice failed")
        return "done"

    monkeypatch.setattr(fit, "run_once", run_once)
    return texts


def test_third_start_takes_klu_after_two_stepped_failures(tmp_path, monkeypatch):
    texts = fake_ngspice(monkeypatch, ["stepped", "stepped", "ok"])
    assert fit.run_spice(str(tmp_path), "divider", DECK) == "done"
    for number, text in enumerate(texts):
        print(f"start {number + 1}: {text.splitlines()[1]}")
    assert len(texts) == 3
    assert "=0.5" in texts[1] and ".options klu" not in texts[1]
    assert texts[2].splitlines()[:2] == ["fit divider", ".options klu"]
    assert os.path.exists(tmp_path / "divider_first_start.log")
    assert os.path.exists(tmp_path / "divider_second_start.log")


def test_second_start_that_converges_takes_no_klu(tmp_path, monkeypatch):
    texts = fake_ngspice(monkeypatch, ["stepped", "ok"])
    fit.run_spice(str(tmp_path), "divider", DECK)
    assert len(texts) == 2 and all(".options klu" not in text for text in texts)


def test_noise_deck_and_other_errors_fail_without_klu(tmp_path, monkeypatch):
    texts = fake_ngspice(monkeypatch, ["stepped", "stepped", "ok"])
    with pytest.raises(RuntimeError):
        fit.run_spice(str(tmp_path), "noise", DECK.replace(".options method=trap", ".options sparse"))
    assert len(texts) == 2

    texts = fake_ngspice(monkeypatch, ["stepped", "Error: unknown subckt", "ok"])
    with pytest.raises(RuntimeError):
        fit.run_spice(str(tmp_path), "divider", DECK)
    assert len(texts) == 2

    texts = fake_ngspice(monkeypatch, ["stepped", "stepped", "stepped"])
    with pytest.raises(RuntimeError):
        fit.run_spice(str(tmp_path), "divider", DECK)
    assert len(texts) == 3
