import math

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


def frequency_modulated(center, deviation, ripple, stop, step=2e-12):
    time = np.arange(0.0, stop, step)
    phase = 2 * math.pi * center * time - deviation / ripple * np.cos(2 * math.pi * ripple * time)
    return time, np.sin(phase)


@pytest.mark.parametrize("deviation", [1e6, 2e6])
def test_supply_gain_of_a_known_modulation(deviation):
    time, value = frequency_modulated(3e9, deviation, 10e6, 160e-9)
    gain = osc.supply_gain(time, value, 10e-9, 160e-9, 10e6, 0.02)
    assert gain == pytest.approx(deviation / 0.02, rel=0.02)


def test_supply_gain_ignores_a_drift():
    time, value = frequency_modulated(3e9, 0.0, 10e6, 160e-9)
    drift = np.sin(2 * math.pi * (3e9 * time + 0.5 * 5e6 / 160e-9 * time ** 2))
    assert osc.supply_gain(time, drift, 10e-9, 160e-9, 10e6, 0.02) < 2e6


def test_supply_gain_needs_a_full_period():
    time, value = frequency_modulated(3e9, 1e6, 10e6, 60e-9)
    with pytest.raises(osc.OscillatorError, match="ripple period"):
        osc.supply_gain(time, value, 10e-9, 60e-9, 10e6, 0.02)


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
    assert text == ("pwl(0 0.3 6.5000n 0.3 6.6000n 0.6 13.0000n 0.6 13.1000n 0.9 19.5000n 0.9)")


def test_schedule_deck_sets_points_and_conditions():
    text = osc.schedule_deck([(5, 0.45), (2, 0.75)], 13e-9, 3e-9, 8e-12, conditions=(-40.0, 1.71))
    assert "vtune tunesrc 0 pwl(0 0.450000 13.0000n 0.450000 13.1000n 0.750000 26.0000n 0.750000)" in text
    assert "vband0 bandsrc0 0 pwl(0 {vdd} 13.0000n {vdd} 13.1000n 0 26.0000n 0)" in text
    assert "vband1 bandsrc1 0 pwl(0 0 13.0000n 0 13.1000n {vdd} 26.0000n {vdd})" in text
    assert "vband2 bandsrc2 0 pwl(0 {vdd} 13.0000n {vdd} 13.1000n 0 26.0000n 0)" in text
    assert "tran 8.0000p 26.0000n 0 8.0000p" in text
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


def drift_tables():
    centres = 1.21 ** np.arange(4)
    cold = np.outer(centres, [0.85, 1.0, 1.15])
    return cold, 0.97 * cold


def test_drift_margins_of_a_known_shift():
    # half step 10%: the hot band must reach 1.1 and 0.9 of the cold centre
    cold, hot = drift_tables()
    margins = osc.drift_margins(cold, hot)
    assert margins[:, 1] == pytest.approx(100 * (0.97 * 1.15 - 1.1))
    assert margins[:, 0] == pytest.approx(100 * (0.9 - 0.97 * 0.85))
    back = osc.drift_margins(hot, cold)
    assert back[:, 1] == pytest.approx(100 * (1.15 - 0.97 * 1.1) / 0.97)
    assert back[:, 0] == pytest.approx(100 * (0.97 * 0.9 - 0.85) / 0.97)


def test_drift_margins_use_each_side_step():
    cold = np.array([[0.9, 1.0, 1.1], [1.1, 1.21, 1.33], [1.3, 1.44, 1.58]])
    margins = osc.drift_margins(cold, cold)
    # band 1: 1.1 below, 1.44 / 1.21 above; the end bands reuse their one step
    assert margins[1, 0] == pytest.approx(100 * (1.21 * (2 - math.sqrt(1.21)) - 1.1) / 1.21)
    assert margins[1, 1] == pytest.approx(100 * (1.33 - math.sqrt(1.21 * 1.44)) / 1.21)
    assert margins[0, 0] == pytest.approx(100 * ((2 - 1.1) - 0.9))
    assert margins[2, 1] == pytest.approx(100 * (1.58 - 1.44 * math.sqrt(1.44 / 1.21)) / 1.44)


def test_drift_room_takes_the_worst_direction_in_either_order():
    cold, hot = drift_tables()
    margin, _band, side, direction = osc.drift_room(cold, hot)
    assert margin == pytest.approx(100 * (0.97 * 1.15 - 1.1))
    assert (side, direction) == ("up", "cold to hot")
    margin, _band, side, direction = osc.drift_room(hot, cold)
    assert margin == pytest.approx(100 * (0.97 * 1.15 - 1.1))
    assert (side, direction) == ("up", "hot to cold")


def test_drift_room_finds_the_one_bad_band():
    cold, hot = drift_tables()
    hot = hot.copy()
    hot[2, 0] = 1.0 * cold[2, 1]
    margin, band, side, _direction = osc.drift_room(cold, hot)
    assert (band, side) == (2, "down")
    assert margin == pytest.approx(100 * (0.9 - 1.0))


def test_drift_refuses_mismatched_or_garbled_tables():
    cold, hot = drift_tables()
    with pytest.raises(osc.OscillatorError, match="same shape"):
        osc.drift_margins(cold, hot[:3])
    with pytest.raises(osc.OscillatorError, match="do not rise"):
        osc.drift_margins(cold[::-1], hot)
    garbled = hot.copy()
    garbled[1, 1] = float("nan")
    with pytest.raises(osc.OscillatorError):
        osc.drift_margins(cold, garbled)


def test_step_cost_reads_rusage():
    text = "Transient analysis time = 12.5\nTransient timepoints = 2500\nTransient iterations = 9000\n"
    assert osc.step_cost(text) == pytest.approx((5.0, 3.6))
    with pytest.raises(osc.OscillatorError, match="no iterations"):
        osc.step_cost("Transient analysis time = 12.5\nTransient timepoints = 2500\n")
