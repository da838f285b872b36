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


FREQUENCY = 2.43e9
PERIOD = 1 / FREQUENCY
WINDOW = 20e-12
TAIL = 200e-9


def output_edges(error, origin=35e-9, cycles=3645):
    """Output edges that stand error(t) late against the anchored ideal clock."""
    ideal = origin + np.arange(cycles) * PERIOD
    return ideal + error(ideal - origin)


def test_anchored_error_of_an_exact_clock_is_zero():
    edges = output_edges(lambda t: 0 * t)
    assert np.max(np.abs(timing.anchored_error(edges, 35e-9, FREQUENCY))) < 1e-18


def test_anchored_error_keeps_a_constant_offset_and_its_sign():
    late = timing.anchored_error(output_edges(lambda t: 0 * t + 0.5e-9), 35e-9, FREQUENCY)
    early = timing.anchored_error(output_edges(lambda t: 0 * t - 0.5e-9), 35e-9, FREQUENCY)
    assert late == pytest.approx(np.full(late.size, 0.5e-9), abs=1e-15)
    assert early == pytest.approx(np.full(early.size, -0.5e-9), abs=1e-15)
    assert np.max(np.abs(timing.time_error(output_edges(lambda t: 0 * t + 0.5e-9), FREQUENCY))) < 1e-15


def test_anchored_error_of_a_slow_clock_grows_at_its_rate():
    edges = 35e-9 + np.arange(400) / 2.4e9
    error = timing.anchored_error(edges, 35e-9, FREQUENCY)
    assert error[-1] == pytest.approx(399 * (1 / 2.4e9 - PERIOD), rel=1e-9)


@pytest.mark.parametrize("change", ["missed", "doubled"])
def test_anchored_error_refuses_a_missed_or_doubled_edge(change):
    edges = output_edges(lambda t: 0 * t, cycles=100)
    edges = np.delete(edges, 40) if change == "missed" else np.insert(edges, 40, edges[39] + PERIOD / 2)
    with pytest.raises(timing.MeasurementError, match="missed or doubled"):
        timing.anchored_error(edges, 35e-9, FREQUENCY)


@pytest.mark.parametrize("edges, origin, frequency", [
    (np.array([1e-9, 1.4e-9]), 0.0, FREQUENCY),
    (np.array([1e-9, np.nan, 1.8e-9]), 0.0, FREQUENCY),
    (np.array([1e-9, 1.4e-9, 1.8e-9]), np.inf, FREQUENCY),
    (np.array([1e-9, 1.4e-9, 1.8e-9]), 0.0, 0.0),
    (np.array([1e-9, 1.4e-9, 1.8e-9]), 0.0, np.nan),
])
def test_anchored_error_refuses_garbled_inputs(edges, origin, frequency):
    with pytest.raises(timing.MeasurementError):
        timing.anchored_error(edges, origin, frequency)


@pytest.mark.parametrize("initial", [0.5e-9, -0.5e-9])
@pytest.mark.parametrize("tau", [100e-9, 200e-9])
def test_settled_after_an_exponential_decay(initial, tau):
    edges = output_edges(lambda t: initial * np.exp(-t / tau))
    error = timing.anchored_error(edges, 35e-9, FREQUENCY)
    locked_at = timing.settled(edges, error, WINDOW, TAIL, initial)
    expected = 35e-9 + tau * np.log(abs(initial) / WINDOW)
    assert expected <= locked_at <= expected + PERIOD


def settle_case(error, initial=0.5e-9, cycles=3645):
    edges = output_edges(error, cycles=cycles)
    with pytest.raises(timing.NotSettled) as caught:
        timing.settled(edges, timing.anchored_error(edges, 35e-9, FREQUENCY), WINDOW, TAIL, initial)
    assert isinstance(caught.value, timing.MeasurementError)
    return caught.value


@pytest.mark.parametrize("initial", [0.5e-9, -0.5e-9])
def test_a_dead_loop_does_not_move(initial):
    failure = settle_case(lambda t: 0 * t + initial, initial)
    assert failure.case == timing.NOT_MOVING
    assert "does not move" in str(failure)


@pytest.mark.parametrize("initial", [0.5e-9, -0.5e-9])
def test_a_wrong_sign_moves_the_wrong_way(initial):
    failure = settle_case(lambda t: initial * np.exp(t / 500e-9), initial)
    assert failure.case == timing.WRONG_WAY
    assert "wrong way" in str(failure)


def test_a_ringing_loop_never_settles():
    failure = settle_case(lambda t: 0.5e-9 * np.cos(2 * np.pi * t / 300e-9))
    assert failure.case == timing.NEVER_SETTLES


@pytest.mark.parametrize("initial", [0.5e-9, -0.5e-9])
def test_a_30_ps_offset_is_not_locked_within_20_ps(initial):
    offset = 30e-12 * np.sign(initial)
    error = lambda t: (initial - offset) * np.exp(-t / 100e-9) + offset
    failure = settle_case(error, initial)
    assert failure.case == timing.NEVER_SETTLES
    edges = output_edges(error)
    locked_at = timing.settled(edges, timing.anchored_error(edges, 35e-9, FREQUENCY), 40e-12, TAIL, initial)
    assert locked_at == pytest.approx(35e-9 + 100e-9 * np.log(470 / 10), abs=PERIOD)


def test_a_late_settling_needs_its_tail():
    # settles 1.35 us into a 1.5 us run, so 200 ns do not follow
    failure = settle_case(lambda t: 0.5e-9 * np.exp(-t / 420e-9))
    assert failure.case == timing.NEVER_SETTLES


def test_settled_takes_the_last_excursion_in_either_order():
    edges = 1e-9 * np.arange(1000)
    error = np.zeros(1000)
    error[0] = 0.5e-9
    error[100], error[400] = 60e-12, -25e-12
    assert timing.settled(edges, error, WINDOW, TAIL, 0.5e-9) == pytest.approx(401e-9)
    error[100], error[400] = -25e-12, 60e-12
    assert timing.settled(edges, error, WINDOW, TAIL, 0.5e-9) == pytest.approx(401e-9)


@pytest.mark.parametrize("edges, error, window, tail, initial", [
    (1e-9 * np.arange(1000), np.zeros(999), WINDOW, TAIL, 0.5e-9),
    (1e-9 * np.arange(2), np.zeros(2), WINDOW, 0.5e-9, 0.5e-9),
    (1e-9 * np.arange(1000), np.where(np.arange(1000) == 500, np.nan, 0.0), WINDOW, TAIL, 0.5e-9),
    (np.where(np.arange(1000) == 500, np.inf, 1e-9 * np.arange(1000)), np.zeros(1000), WINDOW, TAIL, 0.5e-9),
    (1e-9 * np.arange(1000)[::-1], np.zeros(1000), WINDOW, TAIL, 0.5e-9),
    (1e-9 * np.arange(1000), np.zeros(1000), 0.0, TAIL, 0.5e-9),
    (1e-9 * np.arange(1000), np.zeros(1000), WINDOW, 0.0, 0.5e-9),
    (1e-9 * np.arange(1000), np.zeros(1000), WINDOW, 2e-6, 0.5e-9),
    (1e-9 * np.arange(1000), np.zeros(1000), WINDOW, TAIL, 10e-12),
    (1e-9 * np.arange(1000), np.zeros(1000), WINDOW, TAIL, np.nan),
    (1e-9 * np.arange(1000), np.zeros(1000), WINDOW, TAIL, 0.5e-9),
])
def test_settled_refuses_garbled_inputs(edges, error, window, tail, initial):
    with pytest.raises(timing.MeasurementError) as caught:
        timing.settled(edges, error, window, tail, initial)
    assert not isinstance(caught.value, timing.NotSettled)


def test_a_clock_anchored_to_the_output_itself_is_refused():
    edges = output_edges(lambda t: 0 * t + 0.5e-9)
    error = timing.anchored_error(edges, edges[0], FREQUENCY)
    with pytest.raises(timing.MeasurementError, match="not anchored"):
        timing.settled(edges, error, WINDOW, TAIL, 0.5e-9)


@pytest.mark.xfail(strict=True, reason="lock_time() measures against the output's own first edge and final "
                                       "mean, so a dead loop reads locked; the logic's tests still call it")
def test_the_old_lock_time_refuses_a_dead_loop():
    edges = output_edges(lambda t: 0 * t + 0.5e-9)
    _, _, locked = timing.lock_time(edges, timing.time_error(edges, FREQUENCY), WINDOW, TAIL)
    assert not locked
