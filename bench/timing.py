"""Edge times, time error and lock time of a clock waveform."""

import numpy as np


class MeasurementError(ValueError):
    pass


def read_columns(path, columns):
    """Read an ngspice wrdata file: pairs of (time, value) columns, one pair per vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasurementError(f"{path}: expected {2 * columns} columns, found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return time, [data[:, 2 * index + 1] for index in range(columns)]


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal-length arrays of two or more samples")
    before, after = value[:-1], value[1:]
    hits = np.nonzero((before < 0) & (after >= 0))[0] if rising else np.nonzero((before > 0) & (after <= 0))[0]
    share = before[hits] / (before[hits] - after[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def time_error(edges, frequency):
    """Edge k against an ideal clock at frequency that shares edge 0."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} edges")
    if frequency <= 0:
        raise MeasurementError("the frequency must be positive")
    period = 1.0 / frequency
    steps = np.diff(edges) / period
    if np.any(np.abs(steps - 1.0) > 0.5):
        worst = steps[np.argmax(np.abs(steps - 1.0))]
        raise MeasurementError(f"an edge interval is {worst:.2f} ideal periods: edges were missed or doubled")
    return edges - edges[0] - np.arange(edges.size) * period


def lock_time(edges, error, window, tail):
    """The time after which error stays within +-window of its mean over the last tail seconds.

    Returns (lock time, offset, locked). When the error leaves the window inside the tail
    itself, the run never settled and locked is False.
    """
    edges = np.asarray(edges, dtype=float)
    error = np.asarray(error, dtype=float)
    if edges.size != error.size or edges.size < 3:
        raise MeasurementError("edges and errors must match and hold three or more values")
    if window <= 0 or tail <= 0:
        raise MeasurementError("window and tail must be positive")
    in_tail = edges >= edges[-1] - tail
    if in_tail.sum() < 2 or in_tail.all():
        raise MeasurementError("the tail must hold some edges but not all of them")
    offset = error[in_tail].mean()
    outside = np.nonzero(np.abs(error - offset) > window)[0]
    if outside.size == 0:
        return edges[0], offset, True
    last = outside[-1]
    if in_tail[last] or last + 1 >= edges.size:
        return edges[-1], offset, False
    return edges[last + 1], offset, True
