import numpy as np
import pytest

from bench import timing


def square(frequency, stop, step, delay=0.0, level=1.2):
    time = np.arange(0.0, stop, step)
    phase = (time - delay) * frequency
    return time, np.where(np.mod(phase, 1.0) < 0.5, level, 0.0)


def test_crossings_of_a_known_clock():
    time = np.linspace(0, 10e-9, 10001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rising = timing.crossings(time, value, 0.0, rising=True)
    falling = timing.crossings(time, value, 0.0, rising=False)
    assert rising[0] == pytest.approx(1e-9, abs=1e-13)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-13)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, 1e-9), abs=1e-13)


def test_time_error_of_an_exact_clock_is_zero():
    edges = 2e-9 + np.arange(100) / 2.43e9
    assert np.max(np.abs(timing.time_error(edges, 2.43e9))) < 1e-18


def test_time_error_has_the_sign_of_a_late_edge():
    edges = np.arange(50) / 2e9
    edges[30:] += 7e-12
    error = timing.time_error(edges, 2e9)
    assert error[29] == pytest.approx(0.0, abs=1e-18)
    assert error[30] == pytest.approx(7e-12, rel=1e-6)


def test_time_error_of_a_slow_clock_grows():
    edges = np.arange(200) / 2.4e9
    error = timing.time_error(edges, 2.43e9)
    assert error[-1] == pytest.approx(199 * (1 / 2.4e9 - 1 / 2.43e9), rel=1e-9)
    assert error[-1] > 0


def test_half_frequency_is_refused():
    edges = np.arange(50) / 1.215e9
    with pytest.raises(timing.MeasurementError):
        timing.time_error(edges, 2.43e9)


def test_lock_time_of_a_decaying_error():
    frequency = 2.5e9
    edges = np.arange(3750) / frequency
    error = 500e-12 * np.exp(-edges / 100e-9) + 3e-12
    locked_at, offset, locked = timing.lock_time(edges, error, 20e-12, 200e-9)
    expected = 100e-9 * np.log(500 / 20)
    assert locked
    assert offset == pytest.approx(3e-12, abs=1e-14)
    assert locked_at == pytest.approx(expected, abs=1 / frequency)


def test_lock_time_takes_the_last_excursion():
    edges = np.arange(1000) * 1e-9
    error = np.zeros(1000)
    error[100] = 30e-12
    error[400] = -25e-12
    locked_at, _, locked = timing.lock_time(edges, error, 20e-12, 100e-9)
    assert locked and locked_at == pytest.approx(401e-9)
    error[400], error[100] = 30e-12, -25e-12
    assert timing.lock_time(edges, error, 20e-12, 100e-9)[0] == pytest.approx(401e-9)


def test_lock_time_reports_a_run_that_never_settles():
    edges = np.arange(1000) * 1e-9
    error = 50e-12 * np.sin(edges * 2 * np.pi / 50e-9)
    _, _, locked = timing.lock_time(edges, error, 20e-12, 100e-9)
    assert not locked


def test_lock_time_refuses_bad_windows():
    edges = np.arange(10) * 1e-9
    with pytest.raises(timing.MeasurementError):
        timing.lock_time(edges, np.zeros(10), 0.0, 3e-9)
    with pytest.raises(timing.MeasurementError):
        timing.lock_time(edges, np.zeros(9), 20e-12, 3e-9)


def test_read_columns_refuses_garbled_and_missing_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    time, (value,) = timing.read_columns(good, 1)
    assert value[-1] == pytest.approx(0.3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-12 nonsense\n")
    with pytest.raises(timing.MeasurementError):
        timing.read_columns(garbled, 1)
    with pytest.raises(timing.MeasurementError):
        timing.read_columns(tmp_path / "missing.txt", 1)
    with pytest.raises(timing.MeasurementError):
        timing.read_columns(good, 2)


def test_square_wave_edges_and_error():
    time, value = square(2.43e9, 50e-9, 1e-12, delay=0.1e-9)
    edges = timing.crossings(time, value, 0.6)
    error = timing.time_error(edges, 2.43e9)
    assert edges[0] == pytest.approx(0.1e-9, abs=1.1e-12)
    assert np.max(np.abs(error)) < 2e-12
