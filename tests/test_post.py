"""Bench post scripts on synthetic records."""

import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 10e-6


def run_post(script, folder, *options):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post" / script), "--dir", str(folder), *options],
        capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return result.returncode, figures


def chop_square(time, amplitude):
    return amplitude * np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)


def write(path, time, *columns):
    pairs = []
    for column in columns:
        pairs += [time, column]
    np.savetxt(path, np.column_stack(pairs))


def cfia_records(folder, gain, offset, stop=30e-6):
    for name, source in (("zero", 0.0), ("positive", 1e-3), ("negative", -1e-3)):
        end = stop + 40e-6 if name == "zero" else stop
        time = np.linspace(0, end, 6001)
        ripple = 0.15 * np.sin(2 * np.pi * time / PERIOD)
        write(folder / f"cfia_{name}.txt", time, gain * (source + offset) + ripple)


@pytest.mark.parametrize("gain, offset", [(100.0, 4e-6), (98.0, -7e-6), (-101.0, 2e-6)])
def test_cfia_tran_known_answer(tmp_path, gain, offset):
    cfia_records(tmp_path, gain, offset)
    status, figures = run_post("cfia_tran.py", tmp_path)
    assert status == 0
    assert figures["gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["vos_uv"] == pytest.approx(offset * 1e6, abs=0.05)


def test_cfia_tran_missing_record_fails(tmp_path):
    cfia_records(tmp_path, 100.0, 0.0)
    (tmp_path / "cfia_negative.txt").unlink()
    status, _ = run_post("cfia_tran.py", tmp_path)
    assert status != 0


def test_cfia_tran_short_record_fails(tmp_path):
    cfia_records(tmp_path, 100.0, 0.0, stop=25e-6)
    status, _ = run_post("cfia_tran.py", tmp_path)
    assert status != 0


def test_cfia_tran_garbled_record_fails(tmp_path):
    cfia_records(tmp_path, 100.0, 0.0)
    (tmp_path / "cfia_zero.txt").write_text("time value\n0 x\n")
    status, _ = run_post("cfia_tran.py", tmp_path)
    assert status != 0


def test_chain_tran_known_answer(tmp_path):
    time = np.linspace(0, 500e-6, 50001)
    settling = -0.012 * (1 - np.exp(-time / 60e-6))
    ripple = 0.4e-3 * np.sin(2 * np.pi * time / PERIOD)
    write(tmp_path / "chain_tran.txt", time, settling + ripple)
    status, figures = run_post("chain_tran.py", tmp_path)
    assert status == 0
    assert figures["offset_mv"] == pytest.approx(-12.0, abs=0.01)
    assert figures["ripple_mvpp"] == pytest.approx(0.8, rel=0.02)


def function_record(first, second, tau, supply):
    time = np.linspace(0, 2.1e-3, 210001)
    release, switch = 20e-6, 1.3e-3
    start = release + 100e-6
    output = np.where(time < start, 0.0, first * (1 - np.exp(-(time - start) / tau)))
    after = time >= switch
    output[after] = second + (output[after][0] - second) * np.exp(-(time[after] - switch) / tau)
    output = output + chop_square(time, 0.2e-3)
    current = np.full_like(time, -supply)
    return time, output, current


@pytest.mark.parametrize("first, second", [(0.1, -0.1), (-0.098, 0.099)])
def test_function_known_answer(tmp_path, first, second):
    tau = 80e-6
    write(tmp_path / "function.txt", *function_record(first, second, tau, 95e-6))
    status, figures = run_post("function.py", tmp_path)
    assert status == 0
    assert figures["gain"] == pytest.approx((first - second) / 2e-3, rel=1e-3)
    expected = 100e-6 + tau * np.log(100)
    assert figures["wake_us"] == pytest.approx(expected * 1e6, abs=2 * PERIOD * 1e6)
    assert figures["idd_ua"] == pytest.approx(95.0, rel=1e-3)


def test_function_unsettled_output_fails(tmp_path):
    write(tmp_path / "function.txt", *function_record(0.1, -0.1, 600e-6, 95e-6))
    status, _ = run_post("function.py", tmp_path)
    assert status != 0


def test_function_missing_column_fails(tmp_path):
    time, output, _ = function_record(0.1, -0.1, 80e-6, 95e-6)
    write(tmp_path / "function.txt", time, output)
    status, _ = run_post("function.py", tmp_path)
    assert status != 0


def transfer_records(folder, zero, positive, negative, stop=300e-6):
    time = np.linspace(0, stop, 3001)
    ripple = 0.3e-3 * np.sin(2 * np.pi * time / PERIOD)
    tail = np.exp(-time / 100e-6)
    for name, level, gain in (("zero", 0.0, 0.0), ("pos", 1e-3, positive), ("neg", -1e-3, negative)):
        output = zero + gain * level + 2e-3 * level / 1e-3 * tail + ripple
        write(folder / f"transfer_{name}.txt", time, output)


@pytest.mark.parametrize("positive, negative", [(101.0, 99.0), (99.0, 101.0), (100.0, 100.0)])
def test_transfer_known_answer(tmp_path, positive, negative):
    transfer_records(tmp_path, 0.4e-3, positive, negative)
    status, figures = run_post("transfer.py", tmp_path)
    assert status == 0
    # The settling tail follows the level, so it adds the same to both gains
    tail = 2 * np.exp(-280e-6 / 100e-6)
    assert figures["gain_pos"] == pytest.approx(positive + tail, rel=2e-3)
    assert figures["gain_neg"] == pytest.approx(negative + tail, rel=2e-3)
    expected = 200 * abs(positive - negative) / (positive + negative + 2 * tail)
    assert figures["gain_asymmetry_pct"] == pytest.approx(expected, abs=0.01)


def test_transfer_missing_record_fails(tmp_path):
    transfer_records(tmp_path, 0.0, 100.0, 100.0)
    (tmp_path / "transfer_neg.txt").unlink()
    status, _ = run_post("transfer.py", tmp_path)
    assert status != 0


def test_transfer_short_record_fails(tmp_path):
    transfer_records(tmp_path, 0.0, 100.0, 100.0, stop=200e-6)
    status, _ = run_post("transfer.py", tmp_path)
    assert status != 0


def test_transfer_inverted_gain_is_reported(tmp_path):
    transfer_records(tmp_path, 0.0, -100.0, -100.0)
    status, figures = run_post("transfer.py", tmp_path)
    assert status == 0
    assert figures["gain_pos"] < 0 and figures["gain_neg"] < 0
