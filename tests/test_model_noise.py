import math

import numpy as np
import pytest

from model import lag_domain, noise

VCO = """.subckt vco vtune band0 band1 band2 ibias_ring outp outn outq outqb vddh vdd vss
xs1 outn outp a1p a1n vmain vlatch vcas u2 u4 u6 vss vddh vss ring_stage
xs2 a1p a1n outq outqb vmain vlatch vcas u1 u3 u5 u7 vddh vss ring_stage
xs3 outq outqb a3p a3n vmain vlatch vcas u2 u4 u6 vss vddh vss ring_stage
xs4 a3p a3n outp outn vmain vlatch vcas u1 u3 u5 u7 vddh vss ring_stage
.ends vco
"""


def kicked_ring(frequency, kicks, shifts, step=2e-12, stop=None):
    """A sine ring whose phase jumps by shifts[k] cycles at kicks[k]."""
    stop = stop or kicks[-1] + 5 / frequency
    time = np.arange(0, stop, step)
    cycles = frequency * time
    for kick, shift in zip(kicks, shifts):
        cycles = cycles + shift * (time > kick)
    return time, np.sin(2 * math.pi * cycles)


def test_kick_shifts_recover_a_known_sensitivity():
    frequency = 2.4e9
    kicks = noise.kick_times(frequency)
    sensitivity = lambda phase: 2e13 * np.sin(2 * math.pi * phase) + 5e12
    phases, shifts = [], []
    for kick in kicks:
        phases.append((kick * frequency + sum(shifts)) % 1.0)
        shifts.append(sensitivity(phases[-1]) * noise.KICK_CHARGE / (2 * math.pi))
    phases = np.array(phases)
    time, ring = kicked_ring(frequency, kicks, shifts)
    found_phases, found, period = noise.kick_shifts(time, ring, kicks, frequency)
    assert period == pytest.approx(1 / frequency, rel=1e-6)
    assert np.allclose(found_phases, phases, atol=1e-3)
    assert np.allclose(found, sensitivity(phases), atol=0.02 * 2e13)


def test_a_kick_that_delays_the_edges_reads_negative():
    frequency = 2.4e9
    kicks = noise.kick_times(frequency)
    time, ring = kicked_ring(frequency, kicks, [-0.001] * len(kicks))
    _, found, _ = noise.kick_shifts(time, ring, kicks, frequency)
    assert np.allclose(found, -2 * math.pi * 0.001 / noise.KICK_CHARGE, rtol=0.02)


def test_kicks_on_a_ring_at_another_frequency_fail():
    kicks = noise.kick_times(2.4e9)
    time, ring = kicked_ring(1.2e9, kicks, [0.0] * len(kicks))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(time, ring, kicks, 2.4e9)


def test_periodic_interpolation_wraps_round_the_cycle():
    function = noise.periodic([0.1, 0.4, 0.6, 0.9], [1.0, 4.0, 6.0, 9.0])
    assert function(0.0) == pytest.approx(5.0)
    assert function(1.25) == pytest.approx(2.5)
    assert function(-0.5) == pytest.approx(5.0)


def test_flicker_and_white_parts_are_recovered():
    frequency = np.logspace(3, 9, 31)
    flicker, white = noise.flicker_white(frequency, 3e-16 / frequency + 2e-22)
    assert flicker == pytest.approx(3e-16, rel=0.01)
    assert white == pytest.approx(2e-22, rel=0.01)


def test_white_phase_rate_noise_gives_a_twenty_db_a_decade_phase_noise():
    density = noise.ring_phase_noise([0.0, 0.0], [1e6, 3e6], np.array([1e6, 1e7]))
    assert density[0] == pytest.approx(2e6 / (2 * math.pi * 1e6) ** 2)
    assert density[0] / density[1] == pytest.approx(100.0)


def test_flicker_is_averaged_in_amplitude_over_the_cycle():
    density = noise.ring_phase_noise([1e12, 9e12], [0.0, 0.0], np.array([1e5]))
    assert density[0] == pytest.approx(4e12 / 1e5 / (2 * math.pi * 1e5) ** 2)


def test_welch_of_white_noise_reads_its_variance():
    sequence = np.random.default_rng(7).normal(0.0, 1e-12, 1 << 16)
    frequency, density = noise.welch(sequence, 100e6)
    assert np.mean(density[10:-10]) == pytest.approx(2e-24 / 100e6, rel=0.05)


@pytest.mark.parametrize("mode, step", [(lag_domain.FALLBACK, 1.0), (lag_domain.STA, 0.25)])
def test_quantization_follows_the_third_order_shaping(mode, step):
    fcw, rate = 24.3, 100e6
    frequency = np.linspace(5e6, 20e6, 40)
    density, _ = noise.quantization(fcw, mode, frequency)
    period = 1 / (fcw * rate)
    shaped = (period * step) ** 2 / 12 * (2 * np.sin(np.pi * frequency / rate)) ** 4 * 2 / rate
    assert np.mean(density) / np.mean(shaped) == pytest.approx(1.0, abs=0.3)


def test_an_integer_word_has_no_quantization_noise():
    density, width = noise.quantization(24.0, lag_domain.FALLBACK, np.array([1e6, 1e7]))
    assert np.all(density < 1e-40) and width == 0.0


def test_integrate_a_flat_density():
    frequency = np.logspace(4, math.log10(50e6), 200)
    assert noise.integrate(frequency, np.full_like(frequency, 2.0)) == pytest.approx(2 * (50e6 - 1e4), rel=1e-6)


def test_integrate_needs_the_whole_band():
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.logspace(5, 7, 10), np.ones(10))


def test_ring_nodes_follow_the_stages():
    pins, stages = noise.ring_nodes(VCO)
    assert pins[5:9] == ["outp", "outn", "outq", "outqb"]
    assert stages == [["a1p", "a1n"], ["outq", "outqb"], ["a3p", "a3n"], ["outp", "outn"]]


def test_a_ring_that_does_not_close_fails():
    with pytest.raises(noise.NoiseError):
        noise.ring_nodes(VCO.replace("xs3 outq outqb", "xs3 outq other"))


def test_a_spectrum_file_without_its_column_fails(tmp_path):
    (tmp_path / "s.txt").write_text("frequency other\n1e3 1\n1e4 2\n1e5 3\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "s.txt")
    with pytest.raises(noise.loop_analysis.AnalysisError):
        noise.read_spectrum(tmp_path / "absent.txt")


def test_a_spectrum_file_reads_as_power(tmp_path):
    (tmp_path / "s.txt").write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 2e-9\n1e5 1e-9\n")
    frequency, density = noise.read_spectrum(tmp_path / "s.txt")
    assert density == pytest.approx([4e-18, 4e-18, 1e-18])
