import math
from pathlib import Path

import numpy as np
import pytest

from bench import osc, timing


def sine(frequency, stop, step=2e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * math.pi * frequency * time + phase)


def stepped(frequencies, segment, step=2e-12):
    """A ring output whose frequency jumps at each segment, with continuous phase."""
    time = np.arange(0.0, len(frequencies) * segment + step, step)
    rate = np.asarray(frequencies)[np.minimum((time // segment).astype(int), len(frequencies) - 1)]
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * step)])
    return time, np.sin(phase + 0.3)


def test_frequency_of_a_sine():
    time, value = sine(2.5e9, 10e-9)
    assert osc.frequency(time, value, 1e-9, 9e-9) == pytest.approx(2.5e9, rel=1e-5)


def test_frequency_needs_edges():
    time, value = sine(0.2e9, 10e-9)
    with pytest.raises(osc.OscillatorError, match="rising edges"):
        osc.frequency(time, value, 1e-9, 9e-9)


def test_frequency_refuses_a_stalled_ring():
    time, value = sine(2e9, 10e-9)
    value[(time > 4e-9) & (time < 6e-9)] = 0.1
    with pytest.raises(osc.OscillatorError, match="uneven"):
        osc.frequency(time, value, 1e-9, 9.5e-9)


def known_table():
    bands = 1.5e9 * 1.12 ** np.arange(8)
    return np.outer(bands, [0.9, 1.0, 1.1])


def test_table_reads_bands_and_points_in_order():
    expected = known_table()
    time, value = stepped(expected.ravel(), 6e-9)
    found = osc.table(time, value, 6e-9, 2e-9)
    assert found == pytest.approx(expected, rel=1e-4)


def test_table_refuses_a_short_run():
    expected = known_table()
    time, value = stepped(expected.ravel()[:20], 6e-9)
    with pytest.raises(osc.OscillatorError, match="before its last segment"):
        osc.table(time, value, 6e-9, 2e-9)


def test_overlap_of_two_bands():
    # spans 1.0 to 1.2 and 1.1 to 1.4: 0.1 over the narrower 0.2
    assert osc.overlaps([[1.0, 1.1, 1.2], [1.1, 1.25, 1.4]]) == pytest.approx([50.0])


def test_overlap_picks_the_worst_pair_in_either_order():
    tight = [[1.0, 1.1, 1.2], [1.19, 1.3, 1.4], [1.3, 1.45, 1.6]]
    loose = [[1.0, 1.1, 1.2], [1.1, 1.25, 1.4], [1.39, 1.5, 1.6]]
    assert osc.overlaps(tight).min() == pytest.approx(5.0)
    assert osc.overlaps(loose).min() == pytest.approx(100 * 0.01 / 0.21)
    assert osc.overlaps(tight)[0] < osc.overlaps(tight)[1]
    assert osc.overlaps(loose)[0] > osc.overlaps(loose)[1]


def test_a_gap_is_a_negative_overlap():
    assert osc.overlaps([[1.0, 1.1, 1.2], [1.3, 1.4, 1.5]]) == pytest.approx([-50.0])


def test_bands_out_of_order_are_refused():
    with pytest.raises(osc.OscillatorError, match="not above"):
        osc.overlaps([[1.3, 1.4, 1.5], [1.0, 1.1, 1.2]])


def test_gain_and_its_sign():
    slope, relative = osc.gains([[2.0e9, 2.2e9, 2.4e9]], 0.3, 0.9)
    assert slope == pytest.approx([0.4e9 / 0.6])
    assert relative == pytest.approx([0.4 / 0.6 / 2.2])
    with pytest.raises(osc.OscillatorError, match="does not rise"):
        osc.gains([[2.4e9, 2.2e9, 2.0e9]], 0.3, 0.9)


def rippled(centre, deviations, onset=8e-9, stop=68e-9, step=2e-12, phases=(0.4, 1.3)):
    """A ring output that runs at centre until onset, then deviates by deviation * sin at 10 MHz and
    at 20 MHz, with phase lags of their own."""
    time = np.arange(0.0, stop, step)
    after = np.maximum(time - onset, 0.0)
    rate = np.full_like(time, centre)
    for deviation, ripple, phase in zip(deviations, (10e6, 20e6), phases):
        rate += np.where(time > onset, deviation * np.sin(2 * math.pi * ripple * after - phase), 0.0)
    return time, np.sin(2 * math.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * step)]) + 0.2)


RIPPLES = [(10e6, 0.05), (20e6, 0.05)]


@pytest.mark.parametrize("deviations", [(1.5e6, 0.5e6), (0.5e6, 1.5e6)])
def test_supply_gains_of_a_known_modulation_in_either_order(deviations):
    time, value = rippled(2.4e9, deviations)
    gains = osc.supply_gains(time, value, 4e-9, 8e-9, 5e-9, 68e-9, RIPPLES)
    assert gains == pytest.approx([deviation / 0.05 for deviation in deviations], rel=0.03)


def test_supply_gains_of_a_quiet_ring_are_zero():
    time, value = rippled(2.4e9, (0.0, 0.0))
    assert max(osc.supply_gains(time, value, 4e-9, 8e-9, 5e-9, 68e-9, RIPPLES)) < 0.05e6 / 0.05


def test_supply_gains_refuse_a_short_or_garbled_run():
    time, value = rippled(2.4e9, (1e6, 1e6), stop=30e-9)
    with pytest.raises(osc.OscillatorError, match="half a period"):
        osc.supply_gains(time, value, 4e-9, 8e-9, 5e-9, 30e-9, RIPPLES)
    time, value = rippled(2.4e9, (1e6, 1e6))
    with pytest.raises(osc.OscillatorError, match="told apart"):
        osc.supply_gains(time, value, 4e-9, 8e-9, 5e-9, 68e-9, [(10e6, 0.05), (10e6, 0.05)])
    with pytest.raises(osc.OscillatorError, match="too few"):
        osc.supply_gains(time, np.zeros_like(value), 4e-9, 8e-9, 5e-9, 68e-9, RIPPLES)


def test_choose_takes_the_band_nearest_the_centre():
    tuning = [[1.8e9, 2.0e9, 2.2e9], [2.1e9, 2.3e9, 2.5e9]]
    band, vtune, slope = osc.choose(tuning, 0.3, 0.9, 2.12e9)
    assert band == 0
    assert vtune == pytest.approx(0.78)
    assert slope == pytest.approx(0.2e9 / 0.3)
    band, vtune, _ = osc.choose(tuning, 0.3, 0.9, 2.2e9)
    assert band == 1
    assert vtune == pytest.approx(0.45)


def test_choose_refuses_an_unreachable_frequency():
    with pytest.raises(osc.OscillatorError, match="no band"):
        osc.choose([[1.8e9, 2.0e9, 2.2e9]], 0.3, 0.9, 3e9)


def test_deck_params_with_suffixes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param start=15n ripple=10meg amplitude=20m\n.param segment=6.5n\n")
    found = osc.deck_params(deck, ("start", "ripple", "amplitude", "segment"))
    assert found == pytest.approx({"start": 15e-9, "ripple": 10e6, "amplitude": 0.02, "segment": 6.5e-9})
    with pytest.raises(osc.OscillatorError, match="no .param settle"):
        osc.deck_params(deck, ("settle",))


def test_garbled_wave_file_fails(tmp_path):
    wave = tmp_path / "osc_wave.txt"
    wave.write_text("0 1 0 2\n1e-12 nan 1e-12 3\n")
    with pytest.raises(timing.MeasurementError):
        timing.read_columns(wave, 2)


def test_header_value():
    header = "* tt\n.temp 27\n.param vdd=1.2\n.param vddh=1.8\n"
    assert osc.header_value(header, "vddh") == pytest.approx(1.8)
    with pytest.raises(osc.OscillatorError, match="no vdd"):
        osc.header_value("* empty\n", "vdd")


def test_pwl_holds_each_level_for_a_segment():
    text = osc.pwl(["0.3", "0.6", "0.9"], 6.5e-9)
    assert text == ("pwl(0 0.3 6.5000n 0.3 6.6000n 0.6 13.0000n 0.6 13.1000n 0.9 20.5000n 0.9)")


def test_schedule_deck_sets_points_and_conditions():
    text = osc.schedule_deck([(5, 0.45), (2, 0.75)], 13e-9, 3e-9, 8e-12, conditions=(-40.0, 1.71))
    assert "vtune tunesrc 0 pwl(0 0.450000 13.0000n 0.450000 13.1000n 0.750000 27.0000n 0.750000)" in text
    assert "vband0 bandsrc0 0 pwl(0 {vdd} 13.0000n {vdd} 13.1000n 0 27.0000n 0)" in text
    assert "vband1 bandsrc1 0 pwl(0 0 13.0000n 0 13.1000n {vdd} 27.0000n {vdd})" in text
    assert "vband2 bandsrc2 0 pwl(0 {vdd} 13.0000n {vdd} 13.1000n 0 27.0000n 0)" in text
    assert "tran 8.0000p 26.0503n 0 8.0000p" in text
    header, conditions = text.index(".include header.spice"), text.index(".temp -40\n.param vddh=1.71")
    assert header < conditions < text.index(".include cells.spice")
    assert ".temp" not in osc.schedule_deck([(3, 0.6)], 13e-9, 3e-9, 8e-12)


def test_schedule_deck_refuses_a_bad_band():
    with pytest.raises(osc.OscillatorError, match="no band 8"):
        osc.schedule_deck([(8, 0.6)], 13e-9, 3e-9, 8e-12)
    with pytest.raises(osc.OscillatorError, match="empty"):
        osc.schedule_deck([], 13e-9, 3e-9, 8e-12)


class Ring:
    """A tuning curve that counts its runs."""

    def __init__(self, curve):
        self.curve, self.runs = curve, []

    def __call__(self, control):
        self.runs.append(control)
        return self.curve(control)


def test_refine_on_a_straight_line():
    ring = Ring(lambda control: 2.4e9 + 1.0e9 * (control - 0.6))
    control, slope = osc.refine(ring, 2.43e9, 0.5, 0.6e9, (0.3, 0.9))
    assert control == pytest.approx(0.63, abs=1e-6)
    assert slope == pytest.approx(1.0e9, rel=1e-6)
    assert len(ring.runs) == 3


def test_refine_on_a_curve():
    # 35% a volt of relative gain, as in the upper bands
    curve = lambda control: 2.2e9 * math.exp(0.35 * (control - 0.3) + 0.2 * (control - 0.3) ** 2)
    ring = Ring(curve)
    target = 2.5e9
    control, slope = osc.refine(ring, target, 0.3, 1.0e9, (0.3, 0.9))
    assert abs(curve(control) / target - 1) <= osc.TUNE_TOLERANCE
    derivative = (curve(control + 1e-6) - curve(control - 1e-6)) / 2e-6
    assert slope == pytest.approx(derivative, rel=0.03)
    assert len(ring.runs) <= 4


def test_refine_measures_a_slope_when_the_start_is_on_target():
    ring = Ring(lambda control: 2.0e9 + 0.8e9 * control)
    control, slope = osc.refine(ring, 2.0e9 + 0.8e9 * 0.9, 0.9, 0.8e9, (0.3, 0.9))
    assert control == pytest.approx(0.9)
    assert ring.runs == pytest.approx([0.9, 0.9 - osc.TUNE_PROBE])
    assert slope == pytest.approx(0.8e9)


def test_refine_refuses_a_target_beyond_the_window():
    ring = Ring(lambda control: 2.0e9 + 0.5e9 * control)
    with pytest.raises(osc.OscillatorError, match="beyond the window"):
        osc.refine(ring, 2.6e9, 0.6, 0.5e9, (0.3, 0.9))
    with pytest.raises(osc.OscillatorError, match="beyond the window"):
        osc.refine(Ring(lambda control: 2.0e9 + 0.5e9 * control), 2.0e9, 0.6, 0.5e9, (0.3, 0.9))


def test_refine_refuses_a_falling_curve():
    with pytest.raises(osc.OscillatorError, match="does not rise"):
        osc.refine(Ring(lambda control: 3.0e9 - 0.5e9 * control), 2.7e9, 0.5, 0.5e9, (0.3, 0.9))


def test_refine_gives_up_after_its_runs():
    # a curve that jumps between runs never settles on the target
    values = iter([2.0e9, 2.6e9] * 10)
    with pytest.raises(osc.OscillatorError, match="no closer"):
        osc.refine(lambda control: next(values), 2.3e9, 0.6, 1e9, (0.3, 0.9), runs=4)


def band_model(points, _precise, centres=1.5e9 * 1.15 ** np.arange(8), gain=0.35):
    """Eight bands, each rising by gain per volt around its centre at 0.6 V, with some bend."""
    return np.array([centres[band] * math.exp(gain * (control - 0.6) + 0.1 * (control - 0.6) ** 2)
                     for band, control in points])


def test_tune_points_takes_the_nearest_band_and_refines():
    calls = []

    def measure(points, precise):
        calls.append((len(points), precise))
        return band_model(points, precise)

    target = 2.43e9
    band, control, slope, found = osc.tune_points(measure, target, (0.3, 0.9))
    assert band == 3
    assert abs(found / target - 1) <= osc.TUNE_TOLERANCE
    assert found == pytest.approx(band_model([(band, control)], True)[0])
    derivative = found * (0.35 + 0.2 * (control - 0.6))
    assert slope == pytest.approx(derivative, rel=0.02)
    assert calls[:2] == [(8, False), (2, False)]
    assert all(size == 1 and precise for size, precise in calls[2:])


def test_tune_points_takes_the_neighbour_when_the_nearest_band_falls_short():
    centres = 1.5e9 * 1.15 ** np.arange(8)

    def measure(points, precise):
        found = band_model(points, precise)
        for index, (band, control) in enumerate(points):
            if band == 3 and control > 0.6:
                found[index] = centres[3] * (1 + 0.01 * (control - 0.6))
        return found

    band, _control, _slope, found = osc.tune_points(measure, centres[3] * 1.05, (0.3, 0.9))
    assert band == 4
    assert found == pytest.approx(centres[3] * 1.05, rel=osc.TUNE_TOLERANCE)


@pytest.mark.parametrize("target", [0.9e9, 1.2e9, 5.0e9, 9.0e9])
def test_tune_points_refuses_a_target_outside_every_band(target):
    with pytest.raises(osc.OscillatorError, match="no band reaches"):
        osc.tune_points(band_model, target, (0.3, 0.9))


def test_spans_are_half_the_range_over_the_centre():
    assert osc.spans([[0.9, 1.0, 1.1], [1.8, 2.0, 2.4]]) == pytest.approx([10.0, 15.0])
    with pytest.raises(osc.OscillatorError):
        osc.spans([[0.9, 1.0]])


def drift_pair():
    """Three bands at one pair (GHz), and the same bands 3% slower at another."""
    calibrated = np.array([[1.7, 2.0, 2.3], [2.1, 2.5, 2.9], [2.7, 3.1, 3.5]]) * 1e9
    return calibrated, 0.97 * calibrated


def test_usable_bands_stop_after_the_first_centre_above_the_top():
    assert osc.usable_bands([2.0e9, 2.9e9, 3.1e9, 3.5e9]) == 3
    assert osc.usable_bands([2.0e9, 3.05e9, 3.1e9]) == 2
    assert osc.usable_bands([1.5e9, 2.0e9, 2.9e9]) == 3


def test_choice_ranges_split_at_the_midpoints_and_widen_by_a_count():
    calibrated, _slower = drift_pair()
    assert osc.choice_ranges(calibrated[:, 1], count=0.0) == [(0, 1.8e9, 2.25e9), (1, 2.25e9, 2.8e9),
                                                              (2, 2.8e9, 3.0e9)]
    widened = osc.choice_ranges(calibrated[:, 1])
    assert widened[1][1:] == pytest.approx((2.25e9 - 6.25e6, 2.8e9 + 6.25e6))


def test_drift_margins_of_a_known_shift():
    calibrated, slower = drift_pair()
    margins = osc.drift_margins([calibrated, slower], count=0.0)
    # band 0 serves 1.8 to 2.25 GHz at the first pair; at the second it tops out at 0.97 * 2.3
    assert margins[0, 1, 0] == pytest.approx(100 * (0.97 * 2.3 - 2.25) / 2.25)
    assert margins[0, 0, 0] == pytest.approx(100 * (2.3 - 2.25) / 2.25)
    assert margins[0, 1, 2] == pytest.approx(100 * (2.8 - 0.97 * 2.7) / 2.8)
    # the second pair's midpoint between bands 1 and 2 is 0.97 * 2.8
    assert margins[1, 0, 2] == pytest.approx(100 * (0.97 * 2.8 - 2.7) / (0.97 * 2.8))


def test_drift_room_takes_the_worst_pair_in_either_order():
    calibrated, slower = drift_pair()
    margin, band, chosen, running = osc.drift_room([calibrated, slower], count=0.0)
    assert margin == pytest.approx(100 * (0.97 * 2.3 - 2.25) / 2.25)
    assert (band, chosen, running) == (0, 0, 1)
    margin, band, chosen, running = osc.drift_room([slower, calibrated], count=0.0)
    assert margin == pytest.approx(100 * (0.97 * 2.3 - 2.25) / 2.25)
    assert (band, chosen, running) == (0, 1, 0)


def test_drift_room_sees_a_faster_pair_from_below():
    calibrated, _slower = drift_pair()
    faster = 1.04 * calibrated
    margin, band, chosen, running = osc.drift_room([calibrated, faster], count=0.0)
    # band 0 chosen at the faster pair serves words up to 1.04 * 2.25 GHz, and tops out at 2.3 GHz
    # at the first
    assert margin == pytest.approx(100 * (2.3 - 1.04 * 2.25) / (1.04 * 2.25))
    assert (band, chosen, running) == (0, 1, 0)
    # band 2 chosen at the first pair from 2.8 GHz starts at 1.04 * 2.7 at the faster one
    assert osc.drift_margins([calibrated, faster], count=0.0)[0, 1, 2] == pytest.approx(100 * (2.8 - 1.04 * 2.7) / 2.8)


def test_a_word_out_of_reach_is_a_negative_margin():
    calibrated, _slower = drift_pair()
    gap = calibrated.copy()
    gap[0, 2] = 2.1e9
    margin, band, _chosen, _running = osc.drift_room([calibrated, gap], count=0.0)
    assert band == 0
    assert margin == pytest.approx(100 * (2.1 - 2.25) / 2.25)


def test_drift_refuses_garbled_tables():
    calibrated, slower = drift_pair()
    garbled = slower.copy()
    garbled[1, 1] = float("nan")
    with pytest.raises(osc.OscillatorError, match="positive number"):
        osc.drift_room([calibrated, garbled])
    with pytest.raises(osc.OscillatorError, match="do not rise with the band"):
        osc.drift_room([calibrated[::-1], slower])
    with pytest.raises(osc.OscillatorError, match="does not rise with vtune"):
        osc.drift_room([calibrated, slower[:, ::-1]])
    with pytest.raises(osc.OscillatorError, match="low, centre and high"):
        osc.drift_room([calibrated, slower[:, :2]])
    with pytest.raises(osc.OscillatorError, match="no drift tables"):
        osc.drift_room([])


def test_drift_refuses_a_short_table():
    calibrated, slower = drift_pair()
    top_cut, bottom_cut = calibrated.copy(), slower.copy()
    top_cut[2], bottom_cut[0] = np.nan, np.nan
    # bands left out above, with no centre past 3.0 GHz, leave the search's choice unknown
    with pytest.raises(osc.OscillatorError, match="below the search's top"):
        osc.drift_room([top_cut, slower])
    # band 1 starts at 2.4 GHz, so the left-out band 0 could serve a word
    with pytest.raises(osc.OscillatorError, match="above the lowest word"):
        osc.drift_room([bottom_cut, calibrated])
    shifted = np.vstack([calibrated[1:], [[3.2e9, 3.6e9, 4.0e9]]])
    shifted[0] = np.nan
    with pytest.raises(osc.OscillatorError, match="has no band 0"):
        osc.drift_room([calibrated, shifted])
    gap = calibrated.copy()
    gap[1] = np.nan
    with pytest.raises(osc.OscillatorError, match="between measured ones"):
        osc.drift_room([calibrated, gap])


def test_drift_accepts_bands_left_out_below_the_words():
    calibrated, _slower = drift_pair()
    low = np.vstack([[[1.2e9, 1.4e9, 1.6e9], [1.5e9, 1.75e9, 2.0e9]], calibrated])
    cut = low.copy()
    cut[0] = np.nan
    assert osc.drift_room([low, 0.97 * low], count=0.0) == pytest.approx(osc.drift_room([cut, 0.97 * cut], count=0.0))


def test_step_cost_reads_rusage():
    text = "Transient analysis time = 12.5\nTransient timepoints = 2500\nTransient iterations = 9000\n"
    assert osc.step_cost(text) == pytest.approx((5.0, 3.6))
    with pytest.raises(osc.OscillatorError, match="no iterations"):
        osc.step_cost("Transient analysis time = 12.5\nTransient timepoints = 2500\n")


def test_read_wave_drops_repeated_time_points(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 1 0 5\n1e-12 2 1e-12 6\n1e-12 2 1e-12 6\n2e-12 3 2e-12 7\n")
    time, (first, second) = osc.read_wave(wave, 2)
    assert time == pytest.approx([0, 1e-12, 2e-12])
    assert second == pytest.approx([5, 6, 7])


def test_read_wave_refuses_time_that_runs_back_or_garbage(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 1\n2e-12 2\n1e-12 3\n")
    with pytest.raises(timing.MeasurementError, match="runs back"):
        osc.read_wave(wave, 1)
    wave.write_text("0 1\n1e-12 nan\n")
    with pytest.raises(timing.MeasurementError, match="not numbers"):
        osc.read_wave(wave, 1)
    with pytest.raises(timing.MeasurementError):
        osc.read_wave(tmp_path / "missing.txt", 1)


@pytest.mark.parametrize("frequency", [1.1e9, 3.7e9])
def test_cycle_frequency_times_whole_periods(frequency):
    time, value = sine(frequency, 4e-9)
    # a duty cycle of 40% must not move the result
    value = np.sin(2 * math.pi * frequency * time + 0.3) + 0.31
    assert osc.cycle_frequency(time, value, 0.5e-9, 0.5e-9 + 2.6 / frequency) == pytest.approx(frequency, rel=2e-4)


def test_cycle_frequency_needs_crossings():
    time, value = sine(1e9, 4e-9)
    with pytest.raises(osc.OscillatorError, match="crossings"):
        osc.cycle_frequency(time, value, 0.5e-9, 1.6e-9)


def test_table_points_sweep_up_down_up_with_two_moves_of_the_control():
    points = osc.table_points((0.3, 0.9), range(2, 5))
    assert points == [(2, 0.3), (3, 0.3), (4, 0.3), (4, 0.6), (3, 0.6), (2, 0.6), (2, 0.9), (3, 0.9), (4, 0.9)]
    with pytest.raises(osc.OscillatorError, match="in order"):
        osc.table_points((0.3, 0.9), [3, 2])
    with pytest.raises(osc.OscillatorError, match="empty"):
        osc.table_points((0.9, 0.3))


def test_table_windows_settle_longer_at_the_start_and_hold_one_control_voltage():
    points = [(0, 0.6), (1, 0.6), (2, 0.6)]
    guess = np.full(osc.BANDS, 2e9)
    windows = osc.table_windows(points, guess, start=2e-9, band=0.4e-9)
    measure = osc.MEASURE_PERIODS / 2e9
    assert windows[:, 1] - windows[:, 0] == pytest.approx([2e-9, 0.4e-9, 0.4e-9])
    assert windows[:, 2] - windows[:, 1] == pytest.approx([measure] * 3)
    assert windows[1:, 0] == pytest.approx(windows[:-1, 2])
    slow = guess.copy()
    slow[1] = 1e9
    windows = osc.table_windows(points, slow)
    assert windows[1, 2] - windows[1, 1] == pytest.approx(2 * measure)
    assert windows[2, 2] - windows[2, 1] == pytest.approx(measure)
    with pytest.raises(osc.OscillatorError, match="one control voltage"):
        osc.table_windows([(0, 0.3), (0, 0.6)], guess)
    with pytest.raises(osc.OscillatorError, match="positive"):
        osc.table_windows(points, np.full((osc.BANDS, 3), 2e9))


def test_tabulate_places_a_snake_schedule_and_leaves_out_unscheduled_bands():
    points = osc.table_points((0.3, 0.9), range(1, 3))
    measured = [100 * band + 10 * index for index, (band, _control) in enumerate(points)]
    table = osc.tabulate(points, measured)
    assert np.all(np.isnan(table[[0, 3, 7]]))
    assert table[1] == pytest.approx([100, 130, 140])
    assert table[2] == pytest.approx([210, 220, 250])
    with pytest.raises(osc.OscillatorError, match="three control points"):
        osc.tabulate(points[:3], measured[:3])


def test_pair_bands_cover_the_words_with_room_for_drift():
    centres = 1.4e9 * 1.15 ** np.arange(osc.BANDS)
    tuning = np.outer(centres, [0.9, 1.0, 1.1])
    # 1.12, 1.29, 1.48, 1.70 ... 2.98 GHz: 1.48 is the last at or below 1.8 * 0.88, and none is
    # above 3.0 * 1.12
    assert list(osc.pair_bands(tuning * 0.8)) == [2, 3, 4, 5, 6, 7]
    # 1.82 ... 3.18, 3.66 GHz: none is at or below 1.584, and 3.66 is the first above 3.36
    assert list(osc.pair_bands(tuning * 1.3)) == [0, 1, 2, 3, 4, 5]


def test_corner_conditions_read_the_header():
    header = "* ss\n.temp 125\n.param vdd=1.14\n.param vddh=1.71\n"
    assert osc.corner_conditions(header) == pytest.approx((125.0, 1.71, 1.14))
    with pytest.raises(osc.OscillatorError, match="temperature"):
        osc.corner_conditions(".param vdd=1.14\n.param vddh=1.71\n")


@pytest.mark.parametrize("deck", [osc.SWEEP, osc.STEPS, osc.SUPPLY])
def test_decks_take_the_bias_lines_from_the_bias_block(deck):
    lines = [line.split() for line in deck.read_text().lower().splitlines() if line.strip() and line[0] not in "*."]
    bias = [line for line in lines if line[-1] == "ptat_bias"]
    assert len(bias) == 1
    assert {"ibias", "ibias_mmd", "ibias_sel", "ibias_buf", "ibias_flat"} <= set(bias[0])
    driving = [line for line in lines if line[0][0] in "bgi" and any("ibias" in node for node in line[1:3])]
    assert driving == []


def test_a_seeded_table_deck_keeps_the_deck_options():
    own = [line for line in osc.SWEEP.read_text().splitlines() if line.startswith(".options")]
    assert own == [osc.SWEEP_OPTIONS]
    windows = np.array([[0.0, 10e-9, 12e-9]])
    text = osc.table_deck([(3, 0.6)], windows, osc.TABLE_STEP, seed={"outp": 1.6, "xvco.vmain": 0.7})
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [osc.SWEEP_OPTIONS]
    assert ".nodeset v(outp)=1.6 v(xvco.vmain)=0.7" in text


def drift_stubs(monkeypatch, failing, message="ngspice failed: Transient op failed, timestep too small"):
    """measure_drift with its operating point and tables stubbed; tables fail where failing says."""
    calls = []

    def table(header, netlist, folder, conditions, step, bands, guess, seed=None):
        calls.append((Path(folder).name, seed is not None))
        if failing(Path(folder).name, seed is not None):
            raise osc.spicerun.SimulationError(message)
        return np.full((osc.BANDS, 3), conditions[0]), None, None, None, None

    monkeypatch.setattr(osc, "operating_point", lambda *args, **kwargs: {"a": 1.0})
    monkeypatch.setattr(osc, "measure_table", table)
    monkeypatch.setattr(osc, "corner_conditions", lambda header: (27.0, 1.8, 1.2))
    return calls


def test_drift_runs_a_pair_again_unseeded_when_its_seeded_run_fails(monkeypatch, tmp_path):
    calls = drift_stubs(monkeypatch, lambda name, seeded: name == "t-40-h1.89-v1.26" and seeded)
    tuning = np.tile(np.linspace(1.0e9, 4.0e9, osc.BANDS)[:, None], (1, 3))
    tables = osc.measure_drift("", "", tmp_path, tuning)
    assert len(tables) == 4
    assert ("t-40-h1.89-v1.26-unseeded", False) in calls
    assert [seeded for name, seeded in calls if name != "t-40-h1.89-v1.26-unseeded"] == [True] * 4
    assert tables[1][0, 0] == -40.0


def test_drift_fails_when_the_unseeded_run_fails_too(monkeypatch, tmp_path):
    drift_stubs(monkeypatch, lambda name, seeded: name.startswith("t125-h1.71"))
    tuning = np.tile(np.linspace(1.0e9, 4.0e9, osc.BANDS)[:, None], (1, 3))
    with pytest.raises(osc.spicerun.SimulationError):
        osc.measure_drift("", "", tmp_path, tuning)


def test_drift_does_not_rerun_a_pair_whose_run_failed_past_its_operating_point(monkeypatch, tmp_path):
    calls = drift_stubs(monkeypatch, lambda name, seeded: name == "t-40-h1.89-v1.26",
                        message="ngspice failed: the run ends before its last segment")
    tuning = np.tile(np.linspace(1.0e9, 4.0e9, osc.BANDS)[:, None], (1, 3))
    with pytest.raises(osc.spicerun.SimulationError):
        osc.measure_drift("", "", tmp_path, tuning)
    assert not any(name.endswith("-unseeded") for name, _seeded in calls)
