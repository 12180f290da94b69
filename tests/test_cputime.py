"""Tests of model/cputime.py on run folders with set file times."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import cputime  # noqa: E402


def step(folder, name, start, end):
    folder.mkdir(parents=True, exist_ok=True)
    for suffix, instant in ((".log.cmd", start), (".log", end)):
        path = folder / f"{name}{suffix}"
        path.write_text("x\n")
        os.utime(path, (instant, instant))


def test_sums_corners_seeds_and_faults(tmp_path):
    step(tmp_path / "spec/auto_step/tt", "run", 1000, 1600)
    step(tmp_path / "spec/auto_step/tt", "post", 1600, 1606)
    step(tmp_path / "spec/auto_step/ss_cold", "run", 1000, 1900)
    step(tmp_path / "spec/step_hi/tt_sample_1", "run", 1000, 1060)
    step(tmp_path / "spec/detect_catch/tt", "command", 1000, 1120)
    step(tmp_path / "faults/bypass/run/spec/auto_step/tt", "run", 2000, 2300)
    step(tmp_path / "faults/hold", "command", 3000, 3090)
    runs = cputime.bench_runs(tmp_path)
    assert ("auto_step", "bypass:tt", 300) in runs
    lines = cputime.table(runs).splitlines()
    assert lines[1].split() == ["auto_step", "3", "30.1"]
    assert lines[2].split() == ["detect_catch", "1", "2.0"]
    assert lines[3].split() == ["fault", "hold", "1", "1.5"]
    assert lines[4].split() == ["step_hi", "1", "1.0"]
    assert lines[-1].split() == ["total", "6", "34.6"]


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "spec/auto_step/tt"
    step(folder, "run", 1000, 1600)
    (folder / "run.log").unlink()
    with pytest.raises(cputime.TimeError, match="never ended"):
        cputime.bench_runs(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cputime.TimeError, match="no bench runs"):
        cputime.bench_runs(tmp_path)
    assert cputime.main([str(tmp_path)]) == 1
