"""Waveform measurements against signals with known answers."""

import numpy as np
import pytest

from shrewchop.measure import (MeasureError, load_wrdata, peak_to_peak,
                               settling_time, window_mean)

PERIOD = 10e-6


def chop_square(time, amplitude):
    return amplitude * np.where((time % PERIOD) < PERIOD / 2, 1.0, -1.0)


def test_window_mean_removes_whole_chop_periods():
    time = np.linspace(0, 100e-6, 20001)
    value = 0.25 + chop_square(time, 0.15)
    assert window_mean(time, value, 30e-6, 70e-6) == pytest.approx(0.25, abs=1e-4)


def test_window_mean_of_half_period_keeps_the_square():
    time = np.linspace(0, 100e-6, 20001)
    value = chop_square(time, 0.15)
    assert window_mean(time, value, 30e-6, 35e-6) == pytest.approx(0.15, rel=0.01)


def test_window_mean_of_ramp_between_samples():
    time = np.linspace(0, 1, 11)
    assert window_mean(time, time, 0.23, 0.77) == pytest.approx(0.5, abs=1e-12)


def test_window_outside_record_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5, 1.5)


def test_settling_time_of_first_order_step():
    time = np.linspace(0, 1e-3, 100001)
    tau = 100e-6
    value = 0.1 * (1 - np.exp(-time / tau)) + chop_square(time, 0.05)
    settle = settling_time(time, value, PERIOD, 0.0, 1e-3, 0.1, 0.001)
    assert settle == pytest.approx(tau * np.log(100), abs=2 * PERIOD)


def test_settling_time_from_later_start():
    time = np.linspace(0, 1e-3, 100001)
    tau = 50e-6
    start = 200e-6
    value = np.where(time < start, 0.0, 0.1 * (1 - np.exp(-(time - start) / tau)))
    settle = settling_time(time, value, PERIOD, start, 1e-3, 0.1, 0.001)
    assert settle == pytest.approx(tau * np.log(100), abs=2 * PERIOD)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 1e-3, 10001)
    value = 0.1 * time / 1e-3
    with pytest.raises(MeasureError):
        settling_time(time, value, PERIOD, 0.0, 1e-3, 0.2, 0.001)


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_peak_to_peak_in_both_orders(phase):
    time = np.linspace(0, 20e-6, 4001)
    value = 0.3 + 2e-4 * np.sin(2 * np.pi * time / PERIOD + phase) + 50 * time
    assert peak_to_peak(time, value, 0, 20e-6, PERIOD) == pytest.approx(4e-4, rel=0.01)


def test_peak_to_peak_needs_two_periods():
    time = np.linspace(0, 20e-6, 4001)
    with pytest.raises(MeasureError):
        peak_to_peak(time, time, 5e-6, 20e-6, PERIOD)


def test_load_wrdata_reads_pairs(tmp_path):
    path = tmp_path / "data.txt"
    time = np.linspace(0, 1e-6, 5)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    read_time, (first, second) = load_wrdata(path, 2)
    assert np.allclose(read_time, time)
    assert np.allclose(first, time * 2)
    assert np.allclose(second, time * 3)


def test_load_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "absent.txt", 1)


def test_load_wrdata_garbled_file_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1\n1e-6 garbage\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, 1)


def test_load_wrdata_wrong_columns_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1\n1e-6 2\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, 2)


def test_load_wrdata_nan_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("0 1\n1e-6 nan\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, 1)
