import math

import numpy as np
import pytest

from bench import osc
from model import noise, ring_flicker

VCO = """.subckt vco vtune band0 band1 band2 ibias_ring outp outn outq outqb vddh vdd vss
xvtoi vtune ibias_ring vmain vlatch vcas vddh vdd vss vtoi
xs1 outn outp a1p a1n vmain vlatch vcas u2 u4 u6 vss vddh vss ring_stage
xs2 a1p a1n outq outqb vmain vlatch vcas u1 u3 u5 u7 vddh vss ring_stage
xs3 outq outqb a3p a3n vmain vlatch vcas u2 u4 u6 vss vddh vss ring_stage
xs4 a3p a3n outp outn vmain vlatch vcas u1 u3 u5 u7 vddh vss ring_stage
.ends vco
"""


def stepped_ring(frequencies, segment=noise.LINE_SEGMENT, step=2e-12):
    """A sine whose frequency changes at each segment boundary, phase continuous."""
    time = np.arange(0, len(frequencies) * segment, step)
    rate = np.array(frequencies)[np.minimum((time / segment).astype(int), len(frequencies) - 1)]
    cycles = np.concatenate([[0.0], np.cumsum(rate[:-1] * step)])
    return time, np.sin(2 * math.pi * cycles)


def test_bias_lines_are_the_inner_nets_of_the_converter_and_every_stage():
    assert noise.bias_lines(VCO) == ["vmain", "vlatch", "vcas"]


def test_an_oscillator_without_a_converter_fails():
    with pytest.raises(noise.NoiseError):
        noise.bias_lines(VCO.replace(" vtoi\n", " other\n"))


def test_probe_in_series_moves_the_line_from_the_converter():
    text = noise.probe_vco(["vmain"], {"vmain": "dc 2m"}, VCO)
    assert "xvtoi vtune ibias_ring vmain_vtoi vlatch vcas vddh vdd vss vtoi" in text
    assert "vprobe_vmain vmain vmain_vtoi dc 2m" in text
    assert text.count("vmain vlatch vcas") == 4


def test_a_held_line_is_driven_from_ground():
    text = noise.probe_vco(["vmain", "vcas"], {"vmain": "dc 0.46", "vcas": "dc 0.87"}, VCO, held=True)
    assert "vprobe_vmain vmain 0 dc 0.46" in text
    assert "vprobe_vcas vcas 0 dc 0.87" in text
    assert "vcas_vtoi" in text and "vlatch_vtoi" not in text


def test_a_deck_without_the_oscillator_include_fails():
    with pytest.raises(noise.NoiseError):
        noise.with_probe("title\n.include cells.spice\n.end\n", VCO)


def test_line_gains_read_each_segment_against_the_rest():
    deltas = {"vmain": 2e-3, "vlatch": 5e-3}
    time, ring = stepped_ring([2.43e9, 2.43e9 + 24e6, 2.43e9 - 40e6])
    gains, rest = noise.line_gains(time, ring, ["vmain", "vlatch"], deltas)
    assert rest == pytest.approx(2.43e9, rel=1e-5)
    assert gains["vmain"] == pytest.approx(12e9, rel=0.01)
    assert gains["vlatch"] == pytest.approx(-8e9, rel=0.01)


def test_line_gains_in_the_other_order_keep_their_signs():
    deltas = {"vmain": 2e-3, "vlatch": 5e-3}
    time, ring = stepped_ring([2.43e9, 2.43e9 - 24e6, 2.43e9 + 40e6])
    gains, _ = noise.line_gains(time, ring, ["vmain", "vlatch"], deltas)
    assert gains["vmain"] == pytest.approx(-12e9, rel=0.01)
    assert gains["vlatch"] == pytest.approx(8e9, rel=0.01)


def test_a_ring_that_stops_in_a_segment_fails():
    time, ring = stepped_ring([2.43e9, 2.43e9])
    ring[time > 1.2 * noise.LINE_SEGMENT] = 0.3
    with pytest.raises(osc.OscillatorError):
        noise.line_gains(time, ring, ["vmain"], {"vmain": 2e-3})


def test_printed_lines_need_every_line():
    text = "v(xvco.vmain) = 4.593075e-01\nv(xvco.vcas) = 8.750748e-01\n"
    assert noise.printed_lines(text, ["vmain", "vcas"]) == {"vmain": pytest.approx(0.4593075),
                                                             "vcas": pytest.approx(0.8750748)}
    with pytest.raises(noise.NoiseError):
        noise.printed_lines(text, ["vmain", "vlatch"])


def test_frequency_noise_of_the_lines_becomes_phase_noise_over_f_squared():
    ring = {"frequency_hz": 2.4e9, "flicker": [0.0] * 4, "white": [0.0] * 4,
            "fm_hz": [1e3, 1e9], "fm_hz2_per_hz": [100.0, 100.0]}
    density = noise.ring_density(ring, 4.8e9)
    assert density(1e6) == pytest.approx(4 * 100.0 / 1e12, rel=1e-6)
    assert density(1e5) / density(1e6) == pytest.approx(100.0, rel=1e-6)


def test_the_lower_bound_keeps_the_lines_but_drops_the_held_flicker():
    ring = {"frequency_hz": 2.4e9, "flicker": [1e12] * 4, "white": [0.0] * 4,
            "fm_hz": [1e3, 1e9], "fm_hz2_per_hz": [100.0, 100.0]}
    assert noise.ring_density(ring, 2.4e9, flicker=False)(1e6) == pytest.approx(100.0 / 1e12, rel=1e-6)
    assert noise.ring_density(ring, 2.4e9)(1e6) > 10 * noise.ring_density(ring, 2.4e9, flicker=False)(1e6)


def test_line_flicker_is_the_phase_rate_of_the_fm():
    frequency = np.logspace(3, 9, 31)
    ring = {"fm_hz": frequency.tolist(), "fm_hz2_per_hz": (2.6e10 / frequency + 1e4).tolist()}
    assert ring_flicker.line_flicker_rate(ring) == pytest.approx((2 * math.pi) ** 2 * 2.6e10, rel=0.01)


def test_held_flicker_is_averaged_in_amplitude():
    assert ring_flicker.flicker_rate({"flicker": [1e12, 9e12]}) == pytest.approx(4e12)
