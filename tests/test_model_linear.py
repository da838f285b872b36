import math

import numpy as np
import pytest

from model import linear

LOOP = {"r1_ohm": 4e3, "c1_f": 100e-12, "c2_f": 1e-18, "r3_ohm": 1e-3, "c3_f": 1e-18,
        "icp_up_a": [30e-6] * 4, "icp_dn_a": [30e-6] * 4, "kvco_hz_per_v": 1e9,
        "pfd_reset_s": 0.0, "static_offset_s": 0.0}


def second_order_margin(current, gain, divide, r1, c1):
    """Crossover and phase margin of Icp Kv (1 + s R1 C1) / (N C1 s^2), solved by hand."""
    a, b = current * gain / (divide * c1), r1 * c1
    omega = math.sqrt((a * a * b * b + math.sqrt(a ** 4 * b ** 4 + 4 * a * a)) / 2)
    return math.degrees(math.atan(omega * b)), omega / (2 * math.pi)


def test_filter_impedance_is_the_sum_of_its_capacitors_at_low_frequency():
    parameters = dict(LOOP, c2_f=3e-12, c3_f=1e-12, r3_ohm=5e3)
    z = linear.impedance(parameters, [10.0])[0]
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 10 * 104e-12), rel=1e-3)


def test_phase_margin_of_a_second_order_loop():
    margin, crossover = linear.phase_margin(LOOP, 24.0, 1e9, delay=0.0)
    expected, at = second_order_margin(120e-6, 1e9, 24.0, 4e3, 100e-12)
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossover == pytest.approx(at, rel=0.01)


def test_the_sampling_delay_takes_its_phase_at_crossover():
    plain, crossover = linear.phase_margin(LOOP, 24.0, 1e9, delay=0.0)
    delayed, _ = linear.phase_margin(LOOP, 24.0, 1e9, delay=5e-9)
    assert plain - delayed == pytest.approx(360 * crossover * 5e-9, abs=0.1)


def test_a_higher_gain_band_moves_the_crossover_up():
    _, low = linear.phase_margin(LOOP, 24.0, 0.5e9)
    _, high = linear.phase_margin(LOOP, 24.0, 1e9)
    assert high > low


def test_pump_gain_sums_the_elements():
    parameters = dict(LOOP, icp_up_a=[10e-6, 20e-6, 30e-6, 40e-6], icp_dn_a=[20e-6] * 4)
    assert linear.pump_gain(parameters) == pytest.approx(90e-6)


def test_a_filter_with_no_capacitor_fails():
    with pytest.raises(linear.LinearError):
        linear.impedance(dict(LOOP, c1_f=0.0), [1e6])
    with pytest.raises(linear.LinearError):
        linear.open_loop(LOOP, [1e6], 0.0, 1e9)


def test_expm_of_a_diagonal_matrix():
    result = linear.expm(np.diag([-3.0, 0.5, 40.0]))
    assert np.allclose(result, np.diag(np.exp([-3.0, 0.5, 40.0])), rtol=1e-9)


def test_a_dead_pump_leaves_the_residual_drift_alone():
    dead = dict(LOOP, icp_up_a=[0.0] * 4, icp_dn_a=[0.0] * 4)
    errors = linear.sampled_step(dead, 2.43e9, 0.5e-9, residual=8e-5, cycles=10)
    assert errors == pytest.approx(0.5e-9 - 8e-5 * 10e-9 * np.arange(11), abs=1e-15)


def test_one_pulse_moves_the_phase_by_its_proportional_and_integral_parts():
    current, width = 100e-6, 0.5e-9
    parameters = dict(LOOP, icp_up_a=[current, 0, 0, 0], icp_dn_a=[0.0] * 4)
    errors = linear.sampled_step(parameters, 2.4e9, width, cycles=1)
    gained = 1e9 * (current * 4e3 * width + current * width ** 2 / (2 * 100e-12)
                    + current * width / 100e-12 * (10e-9 - width))
    assert errors[1] == pytest.approx(width - gained / 2.4e9, abs=0.5e-12)


def test_the_right_sign_settles_on_the_static_offset():
    parameters = dict(LOOP, c2_f=3e-12, c3_f=0.8e-12, r3_ohm=5e3, pfd_reset_s=150e-12, static_offset_s=130e-12)
    errors = linear.sampled_step(parameters, 2.43e9, 0.5e-9, cycles=300)
    assert errors[10] < 0.5e-9
    assert errors[-1] == pytest.approx(130e-12, abs=1e-12)


def test_a_swapped_pump_drives_the_error_away():
    swapped = dict(LOOP, icp_up_a=[-30e-6] * 4, icp_dn_a=[-30e-6] * 4, c2_f=3e-12, c3_f=0.8e-12, r3_ohm=5e3)
    errors = linear.sampled_step(swapped, 2.43e9, 0.5e-9, cycles=10)
    assert errors[-1] > 2 * errors[0]


def test_noise_transfers_meet_their_asymptotes():
    parameters = dict(LOOP, c2_f=3e-12, c3_f=0.8e-12, r3_ohm=5e3)
    low, high = linear.transfers(parameters, [1e3, 1e9], 24.0, 1e9)["pump"], linear.transfers(
        parameters, [1e3, 1e9], 24.0, 1e9)["filter"]
    # in band a pump current i moves the output phase by 2 pi N i / Icp; far out the filter's voltage
    # moves it as the free ring's integral, Kv / f
    assert abs(low[0]) == pytest.approx(2 * math.pi * 24.0 / 120e-6, rel=0.01)
    assert abs(high[1]) == pytest.approx(1e9 / 1e9, rel=0.01)
    paths = linear.transfers(parameters, [1e3], 24.0, 1e9)
    assert abs(paths["reference"][0]) == pytest.approx(24.0, rel=1e-3)
    assert abs(paths["time"][0]) == pytest.approx(2 * math.pi * 2.4e9, rel=1e-3)
    assert abs(paths["ring"][0]) < 1e-3
