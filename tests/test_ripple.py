import numpy as np
import pytest

from bench import ripple, timing

FREQUENCY = 2.43e9
VDD = 1.2
START = 30e-9


def clock(rise_error, fall_error, stop=START + 201e-9, frequency=FREQUENCY, edge=15e-12, missing=None):
    """Samples of a CMOS clock: rising edge k at k/f + rise_error(t), falling half a period later + fall_error(t)."""
    period = 1 / frequency
    count = int(stop * frequency)
    rises = period * np.arange(count) + rise_error(period * np.arange(count))
    falls = rises - rise_error(period * np.arange(count)) + period / 2 + fall_error(period * np.arange(count))
    if missing is not None:
        rises, falls = np.delete(rises, missing), np.delete(falls, missing)
    times, levels = [0.0], [0.0]
    for rise, fall in zip(rises, falls):
        times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    time = np.arange(0, stop, 4e-12)
    return time, np.interp(time, times, levels)


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value, time, np.full_like(time, 0.6)]))


def ripple_error(amplitude):
    return lambda t: amplitude * np.sin(2 * np.pi * ripple.RIPPLE_HZ * (t - START))


def test_known_periodic_error(tmp_path):
    write(tmp_path / "out.txt", *clock(ripple_error(7e-12), lambda t: 0 * t))
    first, second = ripple.read_output(tmp_path, FREQUENCY, START, VDD)
    assert second == pytest.approx(14e-12, abs=0.3e-12)
    assert first == pytest.approx(14e-12, abs=0.3e-12)


def test_second_period_is_read(tmp_path):
    growing = lambda t: np.where(t < START + 100e-9, 3e-12, 8e-12) * np.sin(2 * np.pi * ripple.RIPPLE_HZ * (t - START))
    write(tmp_path / "out.txt", *clock(growing, lambda t: 0 * t))
    first, second = ripple.read_output(tmp_path, FREQUENCY, START, VDD)
    assert first == pytest.approx(6e-12, abs=0.3e-12)
    assert second == pytest.approx(16e-12, abs=0.3e-12)


def test_falling_edges_are_not_used(tmp_path):
    write(tmp_path / "out.txt", *clock(ripple_error(2e-12), ripple_error(20e-12)))
    assert ripple.read_output(tmp_path, FREQUENCY, START, VDD)[1] == pytest.approx(4e-12, abs=0.3e-12)


def test_error_is_against_the_word(tmp_path):
    fast = 1e-4
    write(tmp_path / "out.txt", *clock(lambda t: 0 * t, lambda t: 0 * t, frequency=FREQUENCY * (1 + fast)))
    assert ripple.read_output(tmp_path, FREQUENCY, START, VDD)[1] == pytest.approx(fast * 100e-9, rel=0.05)


def test_missing_edge_fails(tmp_path):
    write(tmp_path / "out.txt", *clock(ripple_error(7e-12), lambda t: 0 * t, missing=400))
    with pytest.raises(timing.MeasurementError):
        ripple.read_output(tmp_path, FREQUENCY, START, VDD)


def test_short_or_garbled_run_fails(tmp_path):
    time, value = clock(ripple_error(7e-12), lambda t: 0 * t)
    keep = time < START + 150e-9
    write(tmp_path / "out.txt", time[keep], value[keep])
    with pytest.raises(timing.MeasurementError, match="before"):
        ripple.read_output(tmp_path, FREQUENCY, START, VDD)
    (tmp_path / "out.txt").write_text("0 0 0 0.6\n1e-12 x 1e-12 0.6\n")
    with pytest.raises(timing.MeasurementError):
        ripple.read_output(tmp_path, FREQUENCY, START, VDD)
    (tmp_path / "out.txt").unlink()
    with pytest.raises(timing.MeasurementError):
        ripple.read_output(tmp_path, FREQUENCY, START, VDD)

