"""Bench core-seconds report."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bench_times  # noqa: E402


def tool_run(folder, name, seconds):
    """Write a command file and a log whose writes lie seconds apart."""
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{name}.cmd"
    log = folder / name
    command.write_text("ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(command, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_sums_each_bench(tmp_path):
    tool_run(tmp_path / "shrewchop/spec/cfia_tran/ss_sample_1", "run.log", 30)
    tool_run(tmp_path / "shrewchop/spec/cfia_tran/ss_sample_2", "run.log", 50)
    tool_run(tmp_path / "shrewchop/spec/cfia_tran/ss_sample_2", "post.log", 2)
    tool_run(tmp_path / "shrewchop/spec/noise/tt", "run.log", 10)
    groups = bench_times.run_seconds(tmp_path)
    assert groups["shrewchop/spec/cfia_tran"] == (2, 82)
    assert groups["shrewchop/spec/noise"] == (1, 10)


def test_skips_nested_signoff_run(tmp_path):
    fault = tmp_path / "shrewchop/faults/feedback_phase"
    tool_run(fault, "run.log", 500)
    tool_run(fault / "run/spec/model/tt", "run.log", 70)
    groups = bench_times.run_seconds(tmp_path)
    assert "shrewchop/faults/feedback_phase" not in groups
    assert groups["shrewchop/faults/feedback_phase/run/spec/model"] == (1, 70)


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "shrewchop/spec/noise/tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with pytest.raises(ValueError):
        bench_times.run_seconds(tmp_path)


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts/bench_times.py"), str(tmp_path)],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "no tool runs" in result.stderr
