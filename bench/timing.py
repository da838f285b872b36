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


def anchored_error(edges, origin, frequency):
    """Edge k against an ideal clock at frequency whose edge 0 is at origin, positive when late.

    The caller places origin from its own calibration, where the first edge would be if the
    output were exactly in lock with the reference, so an error the loop never removes stays
    in the result.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3:
        raise MeasurementError(f"only {edges.size} edges")
    if not np.all(np.isfinite(edges)) or not np.isfinite(origin):
        raise MeasurementError("the edges and the origin must be finite")
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasurementError("the frequency must be positive")
    period = 1.0 / frequency
    steps = np.diff(edges) / period
    if np.any(np.abs(steps - 1.0) > 0.5):
        index = int(np.argmax(np.abs(steps - 1.0)))
        raise MeasurementError(f"the interval after edge {index} is {steps[index]:.2f} ideal periods: "
                               "edges were missed or doubled")
    return edges - origin - np.arange(edges.size) * period


NOT_MOVING = "does not move"
WRONG_WAY = "moves the wrong way"
NEVER_SETTLES = "never settles"
NEAR_INITIAL = 0.25


class NotSettled(MeasurementError):
    """An error that did not settle, with its case: NOT_MOVING, WRONG_WAY or NEVER_SETTLES."""

    def __init__(self, case, message):
        super().__init__(f"the loop {case}: {message}")
        self.case = case


def settled(edges, error, window, tail, initial):
    """The time of the edge from which on the error stays within +-window of zero to the end.

    At least tail seconds of the run must follow that edge. The time is that of the edge
    itself, so a caller subtracts its own start. A run that does not settle raises NotSettled,
    and the case is decided on the mean error over the last tail seconds against initial, the
    error that the run started with:

    * does not move: that mean is within NEAR_INITIAL x |initial| of initial.
    * moves the wrong way: that mean has the sign of initial and is more than
      (1 + NEAR_INITIAL) x |initial| from zero.
    * never settles: anything else, such as ringing or a residual offset outside the window.

    initial must be larger than the window, and the first edge's error must be near it, because
    a dead loop that starts inside the window, or a clock anchored to the output's own first
    edge, would read as locked.
    """
    edges = np.asarray(edges, dtype=float)
    error = np.asarray(error, dtype=float)
    if edges.ndim != 1 or edges.shape != error.shape:
        raise MeasurementError(f"{edges.size} edges against {error.size} errors")
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} edges")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(error)) and np.isfinite(initial)):
        raise MeasurementError("the edges, errors and initial error must be finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("the edge times do not increase")
    if not (window > 0 and tail > 0):
        raise MeasurementError("window and tail must be positive")
    if tail >= edges[-1] - edges[0]:
        raise MeasurementError(f"the run of {(edges[-1] - edges[0]) * 1e9:.1f} ns is not longer than its tail")
    if abs(initial) <= window:
        raise MeasurementError(f"an initial error of {initial * 1e12:.1f} ps is inside the window")
    if abs(error[0] - initial) > NEAR_INITIAL * abs(initial):
        raise MeasurementError(f"the first edge is {error[0] * 1e12:.1f} ps off, not near the initial "
                               f"{initial * 1e12:.1f} ps: the ideal clock is not anchored where the run starts")

    outside = np.nonzero(np.abs(error) > window)[0]
    start = 0 if outside.size == 0 else outside[-1] + 1
    if start < edges.size and edges[-1] - edges[start] >= tail:
        return float(edges[start])

    final = float(error[edges >= edges[-1] - tail].mean())
    text = (f"{final * 1e12:+.1f} ps over the last {tail * 1e9:g} ns from {initial * 1e12:+.1f} ps, "
            f"window +-{window * 1e12:g} ps")
    if abs(final - initial) <= NEAR_INITIAL * abs(initial):
        raise NotSettled(NOT_MOVING, text)
    if final * np.sign(initial) > (1 + NEAR_INITIAL) * abs(initial):
        raise NotSettled(WRONG_WAY, text)
    raise NotSettled(NEVER_SETTLES, text)
