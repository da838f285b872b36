import numpy as np
import pytest

from bench import loop, osc, settling, timing

FREQUENCY = 2.43e9
START = 40e-9


def ring(late, stop=1.5e-6):
    """Ring edges on the word until the first reference edge, then late by late(t - START)."""
    ideal = np.arange(0, stop * FREQUENCY) / FREQUENCY + 0.1e-9
    return ideal + np.where(ideal < START, 0.0, late(np.maximum(ideal - START, 0.0)))


def test_a_known_decay_locks_when_it_enters_the_window():
    # the output moves 0.5 ns earlier over a 150 ns time constant
    lock_s, _, error = loop.lock_time(ring(lambda t: -0.5e-9 * (1 - np.exp(-t / 150e-9))), START, FREQUENCY)
    assert error[0] == pytest.approx(0.5e-9, abs=1e-12)
    assert lock_s == pytest.approx(150e-9 * np.log(500 / 20), abs=1e-9)


def test_a_faster_decay_locks_sooner_in_proportion():
    lock_s, _, _ = loop.lock_time(ring(lambda t: -0.5e-9 * (1 - np.exp(-t / 75e-9))), START, FREQUENCY)
    assert lock_s == pytest.approx(75e-9 * np.log(500 / 20), abs=1e-9)


def test_a_loop_that_does_not_move_has_no_lock_time():
    with pytest.raises(timing.NotSettled, match="not move"):
        loop.lock_time(ring(lambda t: 0 * t), START, FREQUENCY)


def test_a_loop_that_moves_the_wrong_way_has_no_lock_time():
    with pytest.raises(timing.NotSettled, match="wrong way"):
        loop.lock_time(ring(lambda t: 0.3e-9 * (1 - np.exp(-t / 150e-9))), START, FREQUENCY)


def test_a_loop_that_never_settles_has_no_lock_time():
    # pulled in, but left swinging 100 ps about the ideal clock
    def late(t):
        return -0.5e-9 * (1 - np.exp(-t / 50e-9)) + 0.1e-9 * np.sin(2 * np.pi * t / 300e-9)

    with pytest.raises(timing.NotSettled, match="never settles"):
        loop.lock_time(ring(late), START, FREQUENCY)


def test_a_loop_that_settles_off_the_reference_has_no_lock_time():
    # the output settles 30 ps off the ideal clock, outside the 20 ps window
    with pytest.raises(timing.NotSettled):
        loop.lock_time(ring(lambda t: -0.47e-9 * (1 - np.exp(-t / 100e-9))), START, FREQUENCY)


def test_curve_point_interpolates_the_curve_and_gives_its_slope():
    controls = [0.3, 0.6, 0.9]
    frequencies = [2.0e9, 2.4e9, 3.0e9]
    assert loop.curve_point(controls, frequencies, 2.2e9) == pytest.approx((0.45, 0.4e9 / 0.3))
    assert loop.curve_point(controls, frequencies, 2.7e9) == pytest.approx((0.75, 0.6e9 / 0.3))


@pytest.mark.parametrize("target", [1.9e9, 3.1e9])
def test_curve_point_outside_the_band_fails(target):
    with pytest.raises(osc.OscillatorError):
        loop.curve_point([0.3, 0.6, 0.9], [2.0e9, 2.4e9, 3.0e9], target)


@pytest.mark.parametrize("frequencies", [[2.4e9, 2.0e9, 3.0e9], [2.0e9, 2.4e9]])
def test_a_garbled_curve_fails(frequencies):
    with pytest.raises(osc.OscillatorError):
        loop.curve_point([0.3, 0.6, 0.9], frequencies, 2.2e9)


def write_analog(path, reference_delay, feedback_delay, digital, vdd=1.2, stop=60e-9, step=5e-12):
    """analog.txt as the deck writes it: the reference at the pfds and four feedback inputs."""
    time = np.arange(0, stop, step)

    def pulses(starts):
        value = np.zeros_like(time)
        for begin in starts:
            value = np.maximum(value, vdd * np.clip(np.minimum((time - begin) / 40e-12,
                                                                (begin + 2e-9 - time) / 40e-12) + 0.5, 0, 1))
        return value

    references = 20e-9 + reference_delay + 10e-9 * np.arange(4)
    columns = [pulses(references)] + [pulses(digital + feedback_delay) for _ in range(4)] + [np.full_like(time, 0.6)]
    np.savetxt(path / "analog.txt", np.column_stack([item for column in columns for item in (time, column)]))


def test_analog_delay_reads_both_paths(tmp_path):
    digital = np.array([21e-9, 31e-9, 41e-9, 51e-9])
    write_analog(tmp_path, 150e-12, 80e-12, digital)
    edges = {f"fb{index}_d": {"rise": digital} for index in range(4)}
    feedback, reference = settling.analog_delay(tmp_path, edges, 1.2, 20e-9)
    assert feedback == pytest.approx(80e-12, abs=1e-12)
    assert reference == pytest.approx(150e-12, abs=1e-12)


def test_analog_delay_without_its_file_fails(tmp_path):
    with pytest.raises(timing.MeasurementError):
        settling.analog_delay(tmp_path, {}, 1.2, 20e-9)


def test_a_lead_edge_near_the_end_is_left_out():
    period = 1 / FREQUENCY
    edges = {"lead": {"rise": np.array([100e-9, 160e-9 - 3 * period, 160e-9 - 1.5 * period])}}
    kept = loop.whole_cycles(edges, 160e-9, FREQUENCY)["lead"]["rise"]
    assert kept == pytest.approx([100e-9, 160e-9 - 3 * period])


def test_a_later_stop_keeps_every_lead_edge():
    period = 1 / FREQUENCY
    edges = {"lead": {"rise": np.array([100e-9, 160e-9 - 1.5 * period])}}
    assert loop.whole_cycles(edges, 161e-9, FREQUENCY)["lead"]["rise"].size == 2
