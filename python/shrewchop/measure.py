"""Waveform measurements for shrewchop benches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def load_wrdata(path, columns):
    """Read an ngspice wrdata file and return time and the value columns.

    wrdata writes a scale column before every vector, so a file of n vectors
    has 2n columns. The scale columns must agree.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(
            f"{path}: expected {2 * columns} columns and two rows or more, "
            f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    for index in range(1, columns):
        if not np.allclose(data[:, 2 * index], time, rtol=0, atol=1e-15):
            raise MeasureError(f"{path}: scale column {index} differs from time")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    values = [data[:, 2 * index + 1] for index in range(columns)]
    return time, values


def _check_window(time, start, stop):
    if not stop > start:
        raise MeasureError(f"empty window {start} to {stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(
            f"window {start} to {stop} lies outside the record "
            f"{time[0]} to {time[-1]}")


def _integral_to(time, value, moment):
    """Trapezoidal integral of value from the record's start to moment."""
    cumulative = np.concatenate(
        ([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    index = np.searchsorted(time, moment, side="right") - 1
    index = np.clip(index, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    fraction = np.where(step > 0, (moment - time[index]) / np.where(step > 0, step, 1), 0.0)
    at_moment = value[index] + fraction * (value[index + 1] - value[index])
    return cumulative[index] + (moment - time[index]) * (value[index] + at_moment) / 2


def window_mean(time, value, start, stop):
    """Time-weighted mean of value over [start, stop]."""
    _check_window(time, start, stop)
    area = _integral_to(time, value, np.array([start, stop]))
    return float((area[1] - area[0]) / (stop - start))


def period_means(time, value, period, start, stop):
    """Running mean over one period, sampled on the record's points in [start, stop]."""
    _check_window(time, start - period, stop)
    chosen = (time >= start) & (time <= stop)
    moments = time[chosen]
    means = (_integral_to(time, value, moments)
             - _integral_to(time, value, moments - period)) / period
    return moments, means


def settling_time(time, value, period, start, stop, final, band):
    """Time from start until the one-period mean stays within final +- band.

    The mean over one whole period removes the chop square. The record up to
    stop must end inside the band, or the output has not settled.
    """
    if band <= 0:
        raise MeasureError("settling band must be positive")
    moments, means = period_means(time, value, period, start + period, stop)
    outside = np.abs(means - final) > band
    if outside[-1]:
        raise MeasureError(
            f"not settled: one-period mean {means[-1]:.6g} at {moments[-1]:.6g} s "
            f"against {final:.6g} +- {band:.3g}")
    if not np.any(outside):
        return float(moments[0] - start)
    last = np.nonzero(outside)[0][-1]
    return float(moments[last + 1] - start)


def peak_to_peak(time, value, start, stop, period=None):
    """Peak-to-peak value over [start, stop].

    With a period, the straight line through the first and last one-period
    means is taken off first, so a slow settling tail does not count as
    ripple while the ripple itself is left whole.
    """
    _check_window(time, start, stop)
    chosen = (time >= start) & (time <= stop)
    if np.count_nonzero(chosen) < 3:
        raise MeasureError(f"too few points between {start} and {stop}")
    moments = time[chosen]
    samples = value[chosen]
    if period is not None:
        # Allow for rounding in a window computed as stop - 2 * period
        if stop - start < 2 * period * (1 - 1e-9):
            raise MeasureError("ripple window shorter than two periods")
        first = window_mean(time, value, start, start + period)
        last = window_mean(time, value, stop - period, stop)
        slope = (last - first) / (stop - start - period)
        samples = samples - slope * (moments - start)
    return float(np.max(samples) - np.min(samples))


def drift(time, value, period, start, stop):
    """Change of the one-period mean from the start to the end of a window."""
    first = window_mean(time, value, start, start + period)
    last = window_mean(time, value, stop - period, stop)
    return last - first


def finite(name, number):
    """Return number, or fail when it is not a finite figure."""
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number
