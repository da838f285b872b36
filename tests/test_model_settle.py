import math
import re

import numpy as np
import pytest

from model import behaviour, boost, linear

FREQUENCY = 2.67e9
STEP_AT = 0.1e-6
TAU = 200e-9
AVERAGE = 160e-9
PARAMETERS = {"ring_hz": 2.43e9, "kvco_hz_per_v": 0.8e9, "vtune_preset_v": 0.6, "icp_up_a": [18e-6] * 4,
              "icp_dn_a": [18e-6] * 4, "pump_gain_a": 72e-6, "pfd_reset_s": 170e-12, "static_offset_s": 160e-12,
              "selector_delay_s": 520e-12, "r1_ohm": 4.7e3, "c1_f": 94e-12, "c2_f": 1.3e-12, "r3_ohm": 5e3,
              "c3_f": 0.8e-12}
GAINS = [72e-6, 141e-6, 210e-6, 275e-6]
CURVE = [2.2e9, 2.43e9, 2.7e9]


def decay(t):
    """Cycles gained by a frequency error of 1e-2 exp(-t / TAU) after the step."""
    return 1e-2 * FREQUENCY * TAU * (1 - np.exp(-np.maximum(t - STEP_AT, 0) / TAU))


def pattern(t):
    """A modulator-like phase pattern in cycles: a 20 MHz tone and a quarter-cycle move at 2.5 us."""
    return 0.05 * np.sin(2 * math.pi * 20e6 * t) + 0.125 * (1 + np.tanh((t - 2.5e-6) / 50e-9))


def run(change, stop=3.3e-6, step=0.5e-9):
    time = np.arange(0.0, stop, step)
    return {"time": time, "v(cycles)": FREQUENCY * time + change(time)}


def decay_answer():
    # the 160 ns average of the decay falls to 1e-4 at t - 80 ns + tau ln(...) about
    return TAU * math.log(1e-2 * TAU * (math.exp(AVERAGE / TAU) - 1) / AVERAGE / 1e-4)


def test_the_locked_run_takes_the_pattern_out():
    step = run(lambda t: decay(t) + pattern(t - STEP_AT))
    locked = run(lambda t: pattern(t - STEP_AT))
    elapsed, settled = behaviour.settle_time(step, STEP_AT, FREQUENCY, locked=locked)
    assert settled
    assert elapsed == pytest.approx(decay_answer(), abs=3e-9)


def test_against_the_word_alone_the_pattern_holds_the_reading_late():
    step = run(lambda t: decay(t) + pattern(t - STEP_AT))
    elapsed, _ = behaviour.settle_time(step, STEP_AT, FREQUENCY)
    assert elapsed > 2.3e-6


def test_a_pattern_of_the_other_sign_is_not_taken_out():
    step = run(lambda t: decay(t) + pattern(t - STEP_AT))
    locked = run(lambda t: -pattern(t - STEP_AT))
    elapsed, _ = behaviour.settle_time(step, STEP_AT, FREQUENCY, locked=locked)
    assert elapsed > 2.3e-6


@pytest.mark.parametrize("delay", [30e-9, -30e-9])
def test_the_locked_run_is_read_at_the_same_divider_cycle(delay):
    step = run(lambda t: decay(t) + pattern(t - STEP_AT))
    locked = run(lambda t: pattern(t - STEP_AT - delay))
    aligned, _ = behaviour.settle_time(step, STEP_AT, FREQUENCY, locked=locked, shift=delay)
    assert aligned == pytest.approx(decay_answer(), abs=3e-9)
    unaligned, _ = behaviour.settle_time(step, STEP_AT, FREQUENCY, locked=locked)
    assert unaligned > 2.3e-6


def test_an_unsettled_step_stays_unsettled_against_the_locked_run():
    step = run(lambda t: 3e-4 * FREQUENCY * t + pattern(t - STEP_AT))
    locked = run(lambda t: pattern(t - STEP_AT))
    _, settled = behaviour.settle_time(step, STEP_AT, FREQUENCY, locked=locked)
    assert not settled


def test_a_locked_run_that_starts_late_or_ends_early_fails():
    step = run(decay)
    with pytest.raises(behaviour.ModelError):
        behaviour.settle_time(step, STEP_AT, FREQUENCY, locked=run(pattern, stop=0.2e-6))
    late = run(pattern)
    late["time"] = late["time"] + 0.2e-6
    with pytest.raises(behaviour.ModelError):
        behaviour.settle_time(step, STEP_AT, FREQUENCY, locked=late)


def lag(times):
    return {"lag": {"rise": np.asarray(times), "fall": np.asarray(times) + 5e-9}}


@pytest.mark.parametrize("delay", [30e-9, -20e-9])
def test_lock_shift_matches_the_lag_edges_after_each_step(delay):
    ours = 50e-9 + 10e-9 * np.arange(300)
    theirs = ours + delay
    # edges before each run's own step are not counted
    shift = behaviour.lock_shift(lag(ours), STEP_AT, lag(theirs), STEP_AT + delay)
    assert shift == pytest.approx(delay, abs=1e-15)


def test_lock_shift_without_lag_edges_fails():
    with pytest.raises(behaviour.ModelError):
        behaviour.lock_shift(lag([1e-7, 2e-7]), 0.0, lag(10e-9 * np.arange(300)), 0.0)
    with pytest.raises(KeyError):
        behaviour.lock_shift({"lead": {"rise": []}}, 0.0, lag(10e-9 * np.arange(300)), 0.0)


def test_ideal_start_leads_the_divider_edge():
    edges = {"ifb": {"rise": 0.52e-9 + 10e-9 * np.arange(16), "fall": []}}
    assert behaviour.ideal_start(edges, 0.16e-9) == pytest.approx(30.36e-9, abs=1e-15)


def test_ideal_start_refuses_missing_or_uneven_edges():
    with pytest.raises(behaviour.ModelError):
        behaviour.ideal_start({"ref": {"rise": 10e-9 * np.arange(16)}}, 0.0)
    uneven = 10e-9 * np.arange(16)
    uneven[9] += 0.3e-9
    with pytest.raises(behaviour.ModelError):
        behaviour.ideal_start({"ifb": {"rise": uneven}}, 0.0)


def deck(parameters, **options):
    schedule = behaviour.Schedule(ref_start=5e-9, stop=1e-6, v_start=0.6, step_at=100e-9, **options)
    return behaviour.deck_text("run", parameters, (CURVE, CURVE), (0.3, 0.9), schedule, 1.2, 2.43e9)


def source(text, name):
    return [float(value) for value in re.search(rf"(?m)^{name} \S+ 0 pwl\((.*)\)$", text).group(1).split()]


def test_the_boost_starts_when_the_hold_ends_and_lasts_fifty_cycles():
    points = source(deck(boost.boosted(PARAMETERS, GAINS)), "vboost")
    assert points[2] == pytest.approx(120e-9) and points[3] == 0.0
    assert points[5] == 1.0 and points[7] == 1.0
    assert points[6] == pytest.approx(620e-9)
    assert points[-1] == 0.0
    hold = source(deck(PARAMETERS), "vretarget")
    assert hold[6] == pytest.approx(points[2])


def test_the_boost_switch_defaults_to_a_twentieth_of_the_half_it_shorts():
    text = deck(boost.boosted(PARAMETERS, GAINS))
    assert float(re.search(r"switch_boost sw .* ron=(\S+)", text).group(1)) == pytest.approx(117.5)
    text = deck(boost.boosted(PARAMETERS, GAINS, ron_ohm=300.0))
    assert float(re.search(r"switch_boost sw .* ron=(\S+)", text).group(1)) == pytest.approx(300.0)
    with pytest.raises(behaviour.ModelError):
        boost.boosted(PARAMETERS, GAINS, ron_ohm=0.0)


def pfd_hold(text):
    return re.search(r"(?m)^vhold holdin 0 pwl\((.*)\)$", text).group(1).replace("{vdd}", "1.2").split()


def test_the_pfds_are_held_through_the_retarget_hold():
    points = [float(value) for value in pfd_hold(deck(PARAMETERS))]
    assert points[6:] == pytest.approx([100e-9, 0.0, 100.01e-9, 1.2, 120e-9, 1.2, 120.01e-9, 0.0])
    assert len(pfd_hold(deck(PARAMETERS, retarget=False))) == 6


def test_a_locked_run_has_neither_hold_nor_boost():
    text = deck(boost.boosted(PARAMETERS, GAINS), retarget=False)
    assert all(value == 0.0 for value in source(text, "vretarget")[1::2])
    assert all(value == 0.0 for value in source(text, "vboost")[1::2])


def test_the_unquantised_divider_feeds_every_pfd():
    text = deck(PARAMETERS, ideal_ratios=(24.3, 26.7))
    assert re.findall(r"(?m)^xpfd\d ref_pfd (\S+)", text) == ["ifb"] * 4
    assert "ratio_a=24.3 ratio_b=26.7" in text
    plain = deck(PARAMETERS)
    assert re.findall(r"(?m)^xpfd\d ref_pfd (\S+)", plain) == ["fb0", "fb1", "fb2", "fb3"]
    with pytest.raises(behaviour.ModelError):
        deck(PARAMETERS, ideal_ratios=(24.3, 0.0))


def test_the_margin_row_is_taken_outside_the_boost():
    chosen = boost.boosted(PARAMETERS, GAINS)
    assert linear.phase_margin(chosen, 26.7, 1.6e9) == linear.phase_margin(PARAMETERS, 26.7, 1.6e9)
    state = boost.boost_state(chosen)
    assert state["r1_ohm"] == pytest.approx(2350 + 2350 * 117.5 / (2350 + 117.5))
    assert state["pump_gain_a"] == pytest.approx(275e-6)
    _, plain_crossover = linear.phase_margin(PARAMETERS, 26.7, 1.6e9)
    _, boosted_crossover = linear.phase_margin(state, 26.7, 1.6e9)
    assert 1.5 < boosted_crossover / plain_crossover < 3.0
    with pytest.raises(behaviour.ModelError):
        boost.boost_state(PARAMETERS)
