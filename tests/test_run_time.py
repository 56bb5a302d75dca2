import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import run_time  # noqa: E402


def make_run(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.log.cmd"
    log = folder / f"{name}.log"
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_sums_every_run(tmp_path, capsys):
    make_run(tmp_path / "nowel" / "spec" / "trip" / "tt", "run", 1000, 1030)
    make_run(tmp_path / "nowel" / "cells" / "nowel_core", "netgen", 1000, 1090)
    make_run(tmp_path / "nowel_core" / "spec" / "core" / "tt", "run", 2000, 2060)
    assert run_time.main([str(tmp_path / "nowel"), str(tmp_path / "nowel_core")]) == 0
    out = capsys.readouterr().out
    assert "nowel: 2 runs, 2.0 core-minutes" in out
    assert "nowel_core: 1 runs, 1.0 core-minutes" in out
    assert "all: 3 runs, 3.0 core-minutes" in out


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path / "spec", "run", 1000, 1030)
    (tmp_path / "spec" / "other.log.cmd").write_text("ngspice\n")
    assert run_time.main([str(tmp_path)]) == 1


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path / "spec", "run", 1030, 1000)
    assert run_time.main([str(tmp_path)]) == 1


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    assert run_time.main([str(tmp_path / "empty")]) == 1
    assert run_time.main([str(tmp_path / "missing")]) == 1
