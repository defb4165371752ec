import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("run_time", ROOT / "bench" / "run_time.py")
run_time = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_time)


def command_run(spec, bench, name, text):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sums_command_benches_and_times_decks(tmp_path):
    spec = tmp_path / "spec"
    command_run(spec, "model", "tt_sample_1", "sndr_db = 59\ncpu_s = 30.5\n")
    command_run(spec, "model", "tt_sample_2", "cpu_s = 12.0\nsndr_db = 58\ncpu_s = 20.0\n")
    command_run(spec, "trimsearch", "tt", "cpu_s = 5\n")
    deck = spec / "supply" / "tt"
    deck.mkdir(parents=True)
    (deck / "run.log.cmd").write_text("ngspice")
    (deck / "run.log").write_text("current_ua = 10")
    os.utime(deck / "run.log.cmd", (1000, 1000))
    os.utime(deck / "run.log", (1090, 1090))
    found = run_time.by_bench(spec)
    assert found["model"][:2] == [50.5, 2]
    assert found["trimsearch"][:2] == [5.0, 1]
    assert found["supply"] == [90.0, 1, {"wall"}]


def test_command_without_cpu_line_is_timed_by_wall(tmp_path):
    command_run(tmp_path, "flow", "tt", "slack_slow_ns = 0.7\n")
    folder = tmp_path / "flow" / "tt"
    (folder / "command.log.cmd").write_text("bash flow/run_flow.sh")
    os.utime(folder / "command.log.cmd", (2000, 2000))
    os.utime(folder / "command.log", (2082, 2082))
    assert run_time.by_bench(tmp_path)["flow"] == [82.0, 1, {"wall"}]


def test_missing_cpu_line_and_start_fails(tmp_path):
    command_run(tmp_path, "model", "tt", "sndr_db = 59\n")
    with pytest.raises(ValueError, match="cpu_s"):
        run_time.by_bench(tmp_path)


def test_garbled_cpu_line_fails(tmp_path):
    command_run(tmp_path, "model", "tt", "cpu_s = lots\n")
    with pytest.raises(ValueError, match="cpu_s"):
        run_time.by_bench(tmp_path)


def test_empty_spec_fails(tmp_path):
    with pytest.raises(ValueError, match="no run folders"):
        run_time.by_bench(tmp_path)
    (tmp_path / "codes" / "tt").mkdir(parents=True)
    with pytest.raises(ValueError, match="neither"):
        run_time.by_bench(tmp_path)
