"""Drift post script on synthetic records."""

import numpy as np
import pytest

from test_post import run_post as run_bench_post

PERIOD = 10e-6
RUNS = [("cold", -40), ("hot", 85), ("cold", -40), ("hot", 85)]


def run_post(folder):
    return run_bench_post("drift.py", folder)


def record(gain, source, offset=3e-6, stop=40e-6):
    """Output with a settling tail and a chop square, as the deck writes it."""
    time = np.linspace(0, stop, 4001)
    tail = -0.02 * np.exp(-time / 2e-6)
    square = 0.15 * np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)
    return time, gain * (source + offset) + tail + square


def write_run(folder, gains, temperatures=(-40, 85, -40, 85), stop=40e-6):
    log = "".join(f"Doing analysis at TEMP = {t:.6f} and TNOM = 27.000000\n"
                  for t in temperatures)
    (folder / "run.log").write_text(log)
    for temperature in ("cold", "hot"):
        for polarity, source in (("positive", 1e-3), ("negative", -1e-3)):
            time, output = record(gains[temperature], source, stop=stop)
            np.savetxt(folder / f"drift_{temperature}_{polarity}.txt",
                       np.column_stack([time, output]))


@pytest.mark.parametrize("cold, hot", [(99.5, 100.2), (100.2, 99.5)])
def test_known_answer_in_both_orders(tmp_path, cold, hot):
    write_run(tmp_path, {"cold": cold, "hot": hot})
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["gain_cold"] == pytest.approx(cold, rel=1e-4)
    assert figures["gain_hot"] == pytest.approx(hot, rel=1e-4)
    assert figures["gain_ppm_per_c"] == pytest.approx(0.7 / 99.85 / 125 * 1e6, rel=1e-3)


def test_swapped_polarity_gives_negative_gains(tmp_path):
    write_run(tmp_path, {"cold": -100.0, "hot": -100.5})
    status, figures = run_post(tmp_path)
    assert status == 0
    assert figures["gain_cold"] == pytest.approx(-100.0, rel=1e-4)
    assert figures["gain_hot"] == pytest.approx(-100.5, rel=1e-4)
    assert figures["gain_ppm_per_c"] == pytest.approx(0.5 / 100.25 / 125 * 1e6, rel=1e-3)


def test_gains_of_opposite_sign_fail(tmp_path):
    write_run(tmp_path, {"cold": 100.0, "hot": -100.0})
    status, _ = run_post(tmp_path)
    assert status != 0


def test_wrong_temperatures_fail(tmp_path):
    write_run(tmp_path, {"cold": 100.0, "hot": 100.5}, temperatures=(27, 27, 27, 27))
    status, _ = run_post(tmp_path)
    assert status != 0


def test_missing_analysis_fails(tmp_path):
    write_run(tmp_path, {"cold": 100.0, "hot": 100.5}, temperatures=(-40, 85, -40))
    status, _ = run_post(tmp_path)
    assert status != 0


def test_missing_record_fails(tmp_path):
    write_run(tmp_path, {"cold": 100.0, "hot": 100.5})
    (tmp_path / "drift_hot_negative.txt").unlink()
    status, _ = run_post(tmp_path)
    assert status != 0


def test_short_record_fails(tmp_path):
    write_run(tmp_path, {"cold": 100.0, "hot": 100.5}, stop=30e-6)
    status, _ = run_post(tmp_path)
    assert status != 0


def test_garbled_record_fails(tmp_path):
    write_run(tmp_path, {"cold": 100.0, "hot": 100.5})
    (tmp_path / "drift_cold_positive.txt").write_text("time value\n0 x\n")
    status, _ = run_post(tmp_path)
    assert status != 0


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, {"cold": 100.0, "hot": 100.5})
    (tmp_path / "run.log").unlink()
    status, _ = run_post(tmp_path)
    assert status != 0
