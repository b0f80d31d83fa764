"""Sweep records and what they read"""
import json
import os
import shutil
import sys
import tomllib

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sweep  # noqa: E402

PHASE_ERRORS = os.path.join(CASES, "sweep_phase_error.csv")
RECORD = os.path.join(CASES, "sweep_record.json")


# settling cycle

def test_settled_cycle_known_answer():
    errors = sweep.read_errors(PHASE_ERRORS)
    print(f"errors {errors}")
    assert errors[:3] == pytest.approx([1000.0, -400.0, 120.0])
    assert errors[6] == pytest.approx(-51.0)
    # the -51 ps at cycle 6 is the last outside 50 ps, whatever its sign
    assert sweep.settled_cycle(errors, 50.0) == 7
    assert sweep.settled_cycle(errors, 25.0) == 7
    assert sweep.settled_cycle(errors, 15.0) == 8
    assert sweep.settled_cycle(errors, 100.0) == 3
    assert sweep.settled_cycle(errors, 1.0) is None


def test_settled_cycle_either_order():
    assert sweep.settled_cycle([100.0, 10.0, 60.0, 10.0], 50.0) == 3
    assert sweep.settled_cycle([10.0, 60.0, 10.0, 100.0], 50.0) is None
    assert sweep.settled_cycle([-60.0, 10.0, 5.0], 50.0) == 1
    assert sweep.settled_cycle([5.0, 10.0, -60.0], 50.0) is None


def test_settled_cycle_needs_finite_errors():
    with pytest.raises(ValueError, match="no phase errors"):
        sweep.settled_cycle([], 50.0)
    with pytest.raises(ValueError, match="not finite"):
        sweep.settled_cycle([10.0, float("nan"), 5.0], 50.0)


def test_phase_error_table_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        sweep.read_errors(str(tmp_path / "phase_error.csv"))
    text = open(PHASE_ERRORS).read()
    cases = {
        "header": text.replace("error_s", "err_s"),
        "number": text.replace("-4.000000e-10", "-4.0O0000e-10"),
        "short": text.replace("1.130000e-07,-5.100000e-11,0.98170", "1.130000e-07"),
        "nan": text.replace("6.000000e-11", "nan"),
        "empty": "t_ref_s,error_s,vctrl_v\n",
    }
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.csv"
        path.write_text(garbled)
        with pytest.raises(ValueError):
            sweep.read_errors(str(path))
        print(f"{name}: fails")


# figures printed by a bench

def test_printed_value():
    log = "loop: whole loop\nlock_error_ps = 12.50\npower_mw = 21.400\n"
    assert sweep.printed(log, "lock_error_ps") == 12.5
    assert sweep.printed(log, "power_mw") == pytest.approx(21.4)
    with pytest.raises(ValueError, match="0 times"):
        sweep.printed(log, "jitter_ps")
    with pytest.raises(ValueError, match="2 times"):
        sweep.printed(log + "lock_error_ps = 13\n", "lock_error_ps")
    with pytest.raises(ValueError, match="not a number"):
        sweep.printed("lock_error_ps = 1.2.3\n", "lock_error_ps")
    with pytest.raises(ValueError, match="not finite"):
        sweep.printed("lock_error_ps = inf\n", "lock_error_ps")


def item_in(tmp_path, kind, **extra):
    item = sweep.Item(f"{kind}-test", kind, "tt", "tt", [["true"]], 1, **extra)
    item.folder = str(tmp_path / item.name)
    return item


def test_loop_figures_and_limit(tmp_path):
    item = item_in(tmp_path, "loop", rate=2800, cycles=10)
    os.makedirs(os.path.join(item.folder, "run"))
    shutil.copy(PHASE_ERRORS, os.path.join(item.folder, "run", "phase_error.csv"))
    figures, problems = sweep.loop_figures(item, "lock_error_ps = 51.00\npower_mw = 21.4\n")
    print(figures, problems)
    assert figures["settled_cycle"] == 7 and figures["cycles"] == 10
    assert figures["every_tenth_ps"] == [1000.0, -4.0]
    assert problems == ["lock error 51.00 ps over the last 20 cycles, limit 50 ps"]
    _, problems = sweep.loop_figures(item, "lock_error_ps = 49.00\npower_mw = 21.4\n")
    assert problems == []


def jitter_log(kicks, value):
    return (f"model: ring noise run at band 3, vctrl 0.721 V, {kicks} kicks, 4.05 CPU-minutes\n"
            f"jitter_ps = {value} ps rms at 2.8 GHz, 10 kHz to 50 MHz, estimate\n")


def test_jitter_figures_and_limit(tmp_path):
    item = item_in(tmp_path, "jitter", kicks=60)
    folder = os.path.join(item.folder, "out", "spec", "jitter", "tt")
    os.makedirs(folder)
    log = os.path.join(folder, "command.log")
    open(log, "w").write(jitter_log(60, 2.7815))
    figures, problems = sweep.jitter_figures(item, "")
    assert figures == {"jitter_ps": 2.7815, "kicks": 60, "band": 3, "stretch_met": True}
    assert problems == []

    # a run with other kicks, over the stretch goal and over the limit
    open(log, "w").write(jitter_log(20, 7.5))
    figures, problems = sweep.jitter_figures(item, "")
    assert not figures["stretch_met"]
    assert problems == ["20 kicks run, 60 asked", "jitter 7.50 ps, limit 7 ps"]

    open(log, "w").write("model: the jitter estimate failed: no edge\n")
    with pytest.raises(ValueError, match="ring noise"):
        sweep.jitter_figures(item, "")
    os.remove(log)
    with pytest.raises(ValueError, match="0 logs"):
        sweep.jitter_figures(item, "")


# worst of several

def test_worst_either_order():
    entries = [("tt", 2.6), ("ss", 3.1), ("ff", 2.4)]
    for ordered in (entries, entries[::-1]):
        assert sweep.worst(ordered, lambda e: e[1]) == ("ss", 3.1)
    duties = [("a", 48.5), ("b", 51.2)]
    for ordered in (duties, duties[::-1]):
        assert sweep.worst(ordered, lambda e: e[1], 50.0) == ("a", 48.5)
    with pytest.raises(ValueError):
        sweep.worst([], lambda e: e)


# records and the document

def test_read_record_known(tmp_path):
    shutil.copy(RECORD, tmp_path / "jitter-ss.json")
    records = sweep.read_records(str(tmp_path))
    assert list(records) == ["jitter-ss"]
    assert records["jitter-ss"]["figures"]["jitter_ps"] == 7.21


def test_read_record_garbled_or_missing_key(tmp_path):
    text = open(RECORD).read()
    (tmp_path / "a.json").write_text(text.replace('"kind": "jitter",', '"kind": "jitter"'))
    with pytest.raises(ValueError, match="not a record"):
        sweep.read_records(str(tmp_path))
    record = json.loads(text)
    del record["status"]
    (tmp_path / "a.json").write_text(json.dumps(record))
    with pytest.raises(ValueError, match="not a record"):
        sweep.read_records(str(tmp_path))
    record = json.loads(text)
    record["kind"] = "plot"
    (tmp_path / "a.json").write_text(json.dumps(record))
    with pytest.raises(ValueError, match="unknown kind"):
        sweep.read_records(str(tmp_path))


def test_document_carries_its_records(tmp_path):
    record = json.load(open(RECORD))
    text = sweep.document({record["item"]: sweep.kept(record)}, sweep.limit_rows())
    print(text)
    assert text.startswith("# Long sweeps\n\nThis file is generated by `make sweep`")
    assert "| ss | 60 | 0 | 7.210 | missed |" in text
    assert "**failed**: jitter 7.21 ps, limit 7 ps" in text
    # every loop point not run is listed with its command
    assert text.count("benches/loop.py --corner") == len(sweep.LOOP_POINTS)
    path = tmp_path / "sweeps.md"
    path.write_text(text)
    assert sweep.carried_records(str(path)) == {record["item"]: sweep.kept(record)}

    path.write_text(text.replace("<!-- sweep records", "<!-- records"))
    with pytest.raises(ValueError, match="no block"):
        sweep.carried_records(str(path))
    path.write_text(text.replace('"kind": "jitter"', '"kind": jitter'))
    with pytest.raises(ValueError, match="not understood"):
        sweep.carried_records(str(path))
    assert sweep.carried_records(str(tmp_path / "none.md")) == {}


def test_limit_rows_from_the_locked_limits(tmp_path):
    rows = sweep.limit_rows()
    assert rows["loop"]["max"] == 50 and rows["jitter"]["max"] == 7 and rows["jitter_stretch"]["max"] == 5
    text = open(sweep.LIMITS).read().replace('figure = "loop.lock_error_ps"', 'figure = "loop.error_ps"')
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(ValueError, match="lock_every_corner"):
        sweep.limit_rows(str(tmp_path / "limits.toml"))


def test_failed_item_is_recorded(tmp_path):
    item = item_in(tmp_path, "jitter", kicks=60)
    item.commands = [[sys.executable, "-c", "print('starting'); raise SystemExit(3)"]]
    record = sweep.run_item(item, str(tmp_path / "records"), "abc1234")
    print(record)
    assert record["status"] == "fail"
    assert record["exits"] == [3]
    assert any("exited with 3" in reason for reason in record["reasons"])
    assert any(reason.startswith("no figures") for reason in record["reasons"])
    assert sweep.read_records(str(tmp_path / "records"))[item.name]["status"] == "fail"


def test_selection():
    every = sweep.items(3)
    assert {i.kind for i in sweep.select(every, "loop,jitter")} == {"loop", "jitter"}
    assert {i.kind for i in every} == {"loop", "jitter"}
    assert [i.name for i in sweep.select(every, "loop-ss-2800")] == ["loop-ss-2800"]
    assert len([i for i in every if i.kind == "jitter"]) == 7
    with pytest.raises(ValueError, match="nokind"):
        sweep.select(every, "nokind")
    (check,) = sweep.items(3, check=True)
    assert check.name == "check-loop-tt-2800" and "--cycles" in check.commands[0]


def test_jitter_configuration_runs_the_model_bench():
    def load(path):
        with open(os.path.join(ROOT, path), "rb") as handle:
            return tomllib.load(handle)

    (bench,) = load(sweep.JITTER_CONFIG)["bench"]
    (model,) = [b for b in load(sweep.SIGNOFF)["bench"] if b["name"] == "model"]
    print(f"{bench['command']} on {bench['cell']}")
    assert bench["cell"] == model["cell"]
    assert bench["command"] == model["command"] + " --kicks $kicks"
    (crossing,) = [b for b in load("benches/crossings/blocks.toml")["bench"] if b["name"] == "model"]
    assert crossing["cell"] == model["cell"]
