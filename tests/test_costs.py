"""docs/costs.py: wall time of sign-off bench runs from their folders' file times."""
import importlib.util
import os
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("costs", Path(__file__).resolve().parents[1] / "docs" / "costs.py")
costs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(costs)


def make_run(folder, start, end, deck=True, extra=None):
    """A run folder whose .cmd file is written at `start` and whose log at `end` (seconds)."""
    folder.mkdir(parents=True)
    cmd = folder / ("run.log.cmd" if deck else "command.log.cmd")
    log = folder / ("run.log" if deck else "command.log")
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text("x = 1\n")
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))
    if extra is not None:
        p = folder / "sub" / "out.txt"
        p.parent.mkdir()
        p.write_text("1\n")
        os.utime(p, (extra, extra))


def test_one_run_is_its_log_time_less_its_command_time(tmp_path):
    make_run(tmp_path / "r", 1000.0, 1090.0)
    assert costs.run_seconds(tmp_path / "r") == pytest.approx(90.0)


def test_a_later_file_in_a_subfolder_ends_the_run(tmp_path):
    make_run(tmp_path / "r", 1000.0, 1090.0, deck=False, extra=1300.0)
    assert costs.run_seconds(tmp_path / "r") == pytest.approx(300.0)


def test_benches_corners_samples_and_other_folders(tmp_path):
    root = tmp_path / "lane"
    make_run(root / "spec" / "ctle" / "slow", 0.0, 60.0)
    make_run(root / "spec" / "lane" / "tt", 0.0, 1200.0, deck=False)
    make_run(root / "spec" / "lane" / "fast", 0.0, 600.0, deck=False)
    make_run(root / "spec" / "offset" / "tt" / "s1", 0.0, 30.0)
    make_run(root / "spec" / "offset" / "tt" / "s2", 0.0, 90.0)
    make_run(root / "faults" / "f1", 0.0, 100.0)
    make_run(root / "faults" / "f1" / "run" / "spec" / "ber" / "tt", 10.0, 120.0, deck=False)
    got = costs.collect(root)
    assert got[("lane", "tt")] == [pytest.approx(1200.0)]
    assert got[("lane", "fast")] == [pytest.approx(600.0)]
    assert sorted(got[("offset", "tt")]) == [pytest.approx(30.0), pytest.approx(90.0)]
    assert got[("faults", "f1")] == [pytest.approx(120.0)]      # its inner run ends it, counted once
    assert len(got) == 5
    text = costs.table({"lane": got})
    assert "| lane | lane | tt | 1 | 20.0 |" in text
    assert "| lane | offset | tt | 2 | 2.0 |" in text
    assert text.rstrip().endswith("| all | | | | 35.0 |")


def test_a_run_without_its_log_fails(tmp_path):
    f = tmp_path / "r"
    f.mkdir()
    (f / "run.log.cmd").write_text("x\n")
    with pytest.raises(costs.CostError):
        costs.run_seconds(f)


def test_a_log_older_than_its_command_fails(tmp_path):
    make_run(tmp_path / "r", 2000.0, 1000.0)
    with pytest.raises(costs.CostError):
        costs.run_seconds(tmp_path / "r")


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(costs.CostError):
        costs.collect(tmp_path / "nothing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(costs.CostError):
        costs.collect(tmp_path / "empty")
    assert costs.main([str(tmp_path / "empty")]) == 1


def test_queue_table_orders_by_first_start_across_configurations(tmp_path):
    lane, tap1 = tmp_path / "lane", tmp_path / "tap1"
    make_run(lane / "spec" / "flow" / "tt", 1000.0 + 600.0, 1000.0 + 1500.0, deck=False)
    make_run(lane / "spec" / "offset" / "tt" / "s1", 1000.0 + 120.0, 1000.0 + 240.0)
    make_run(lane / "spec" / "offset" / "tt" / "s2", 1000.0 + 60.0, 1000.0 + 300.0)
    make_run(tap1 / "spec" / "tap1" / "slow", 1000.0, 1000.0 + 1200.0, deck=False)
    sp = {"lane": costs.spans(lane), "tap1": costs.spans(tap1)}
    assert sp["lane"][("offset", "tt")] == (pytest.approx(1060.0), pytest.approx(1300.0))
    rows = [ln for ln in costs.queue_table(sp).splitlines() if ln.startswith("| lane") or ln.startswith("| tap1")]
    assert rows == ["| tap1 | tap1 | slow | 0.0 | 20.0 |",
                    "| lane | offset | tt | 1.0 | 5.0 |",
                    "| lane | flow | tt | 10.0 | 25.0 |"]


def test_spans_of_an_empty_folder_fail(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(costs.CostError):
        costs.spans(tmp_path / "empty")
