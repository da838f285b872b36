import math

import numpy as np
import pytest

from bench import spicerun
from model import behaviour, linear

PARAMETERS = {"ring_hz": 2.43e9, "kvco_hz_per_v": 0.8e9, "vtune_preset_v": 0.6, "icp_up_a": [32e-6] * 4,
              "icp_dn_a": [32e-6] * 4, "pfd_reset_s": 165e-12, "static_offset_s": 130e-12, "r1_ohm": 3.9e3,
              "c1_f": 94e-12, "c2_f": 3.1e-12, "r3_ohm": 5e3, "c3_f": 0.82e-12, "selector_delay_s": 690e-12}
TABLE = [[1.3e9, 1.5e9, 1.7e9], [1.6e9, 1.8e9, 2.0e9], [1.9e9, 2.1e9, 2.4e9], [2.2e9, 2.43e9, 2.7e9],
         [2.5e9, 2.84e9, 3.2e9], [2.9e9, 3.2e9, 3.6e9], [3.3e9, 3.7e9, 4.1e9], [3.7e9, 4.0e9, 4.4e9]]
WINDOW = (0.3, 0.9)


def run_data(frequency, stop=3e-6, step=0.5e-9, change=None):
    """Cycle counts of a ring at frequency, with change(t) added in cycles."""
    time = np.arange(0.0, stop, step)
    cycles = frequency * time + (change(time) if change else 0.0)
    return {"time": time, "v(cycles)": cycles}


def test_time_error_of_a_fast_ring_drifts_early():
    data = run_data(2.43e9 * (1 + 8e-5))
    edges = 40e-9 + 10e-9 * np.arange(11)
    errors = behaviour.time_error(data, edges, 2.43e9, 0.5e-9)
    assert errors == pytest.approx(0.5e-9 - 8e-5 * 10e-9 * np.arange(11), abs=1e-16)


def test_a_late_output_reads_positive():
    data = run_data(2.43e9, change=lambda t: -2.43e9 * 100e-12 * (t > 60e-9))
    errors = behaviour.time_error(data, [40e-9, 50e-9, 70e-9], 2.43e9, 0.0)
    assert errors[-1] == pytest.approx(100e-12, abs=1e-15)


def test_settle_time_of_a_decaying_frequency_error():
    frequency, tau = 2.67e9, 200e-9
    # frequency error 1e-2 exp(-t / tau) after the step at 0.1 us, integrated into cycles
    change = lambda t: 1e-2 * frequency * tau * (1 - np.exp(-np.maximum(t - 0.1e-6, 0) / tau))
    elapsed, settled = behaviour.settle_time(run_data(frequency, change=change), 0.1e-6, frequency)
    # the 160 ns average of the decay falls to 1e-4 at t - 80 ns + tau ln(...) about
    window = 160e-9
    expected = tau * math.log(1e-2 * tau * (math.exp(window / tau) - 1) / window / 1e-4)
    assert settled
    assert elapsed == pytest.approx(expected, abs=3e-9)


def test_settle_time_without_settling():
    data = run_data(2.67e9 * (1 + 3e-4))
    elapsed, settled = behaviour.settle_time(data, 0.1e-6, 2.67e9)
    assert not settled and elapsed == pytest.approx(data["time"][-1] - 0.1e-6, abs=2e-9)


def test_spur_reads_a_known_tone():
    frequency = 2.4e9
    tone = lambda t: 0.02 * np.sin(2 * math.pi * 4e6 * t) / (2 * math.pi)
    level, offset = behaviour.spur(run_data(frequency, change=tone), 0.5e-6, 2.5e-6, frequency)
    assert level == pytest.approx(20 * math.log10(0.01), abs=0.3)
    assert offset == pytest.approx(4e6, abs=0.5e6)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_spur_picks_the_larger_of_two_tones(first, second):
    tones = lambda t: (first * np.sin(2 * math.pi * 4e6 * t) + second * np.sin(2 * math.pi * 12e6 * t)) / (2 * math.pi)
    level, offset = behaviour.spur(run_data(2.4e9, change=tones), 0.5e-6, 2.5e-6, 2.4e9)
    assert level == pytest.approx(20 * math.log10(0.01), abs=0.3)
    assert offset == pytest.approx(4e6 if first > second else 12e6, abs=0.5e6)


def test_band_choice_and_control_voltage():
    assert behaviour.usable_bands(TABLE) == [0, 1, 2, 3, 4, 5]
    assert behaviour.band_for(TABLE, 2.67e9) == 4
    assert behaviour.band_for(TABLE, 4.3e9) == 5
    assert behaviour.control_for(TABLE[3], WINDOW, 2.43e9) == pytest.approx(0.6, abs=1e-4)
    assert behaviour.curve_value(TABLE[3], WINDOW, 0.9) == pytest.approx(2.7e9)
    with pytest.raises(behaviour.ModelError):
        behaviour.control_for(TABLE[3], WINDOW, 2.9e9)


def test_the_curve_goes_on_straight_beyond_the_window():
    slope = (0.5 * 2.2e9 - 2 * 2.43e9 + 1.5 * 2.7e9) / 0.3
    assert behaviour.curve_value(TABLE[3], WINDOW, 1.0) == pytest.approx(2.7e9 + 0.1 * slope)


def test_missing_or_garbled_parameters_fail():
    with pytest.raises(behaviour.ModelError, match="r1_ohm"):
        behaviour.check({key: value for key, value in PARAMETERS.items() if key != "r1_ohm"})
    with pytest.raises(behaviour.ModelError):
        behaviour.check(dict(PARAMETERS, icp_up_a=[30e-6] * 3))
    with pytest.raises(behaviour.ModelError):
        behaviour.check(dict(PARAMETERS, c1_f=float("nan")))
    with pytest.raises(behaviour.ModelError):
        behaviour.mode_of("averaging")


@pytest.fixture(scope="module")
def header():
    return spicerun.corner_header("tt")


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    # one folder for every run, so that the selector's Verilator build is made once
    return tmp_path_factory.mktemp("model")


def test_ten_cycles_with_a_dead_pump_keeps_its_error(folder, header):
    dead = dict(PARAMETERS, icp_up_a=[0.0] * 4, icp_dn_a=[0.0] * 4)
    edges, errors = behaviour.ten_cycles(folder, header, dead, 24.3, "sta", 0.5e-9, 8e-5)
    assert edges.size == 11 and errors[0] == pytest.approx(0.5e-9)
    assert errors == pytest.approx(0.5e-9 - 8e-5 * 10e-9 * np.arange(11), abs=0.2e-12)


def test_ten_cycles_with_a_swapped_pump_grows(folder, header):
    swapped = dict(PARAMETERS, icp_up_a=[-32e-6] * 4, icp_dn_a=[-32e-6] * 4)
    _, errors = behaviour.ten_cycles(folder, header, swapped, 24.3, "sta", 0.5e-9, 0.0)
    assert np.all(np.diff(errors[1:]) > 0) and errors[-1] > 2 * errors[0]


# the fallback mode's quantization pattern moves the edges by whole periods, so it is held to an
# integer word, where the linearised loop is the whole answer
@pytest.mark.parametrize("mode, fcw", [("sta", 24.3), ("fallback", 24.0)])
def test_ten_cycles_follow_the_linearised_loop(folder, header, mode, fcw):
    _, errors = behaviour.ten_cycles(folder, header, PARAMETERS, fcw, mode, 0.5e-9, 8e-5)
    expected = linear.sampled_step(PARAMETERS, fcw * 1e8, 0.5e-9, 8e-5, 10)
    assert errors[-1] < 0.5 * errors[0]
    assert np.max(np.abs(errors - expected)) < 0.04 * 0.5e-9
