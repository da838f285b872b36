import re

import pytest

from model import behaviour, boost

PARAMETERS = {"ring_hz": 2.43e9, "kvco_hz_per_v": 0.8e9, "vtune_preset_v": 0.6, "icp_up_a": [32e-6] * 4,
              "icp_dn_a": [32e-6] * 4, "pump_gain_a": 128e-6, "pfd_reset_s": 150e-12, "static_offset_s": 100e-12,
              "selector_delay_s": 600e-12, "r1_ohm": 3.9e3, "c1_f": 94e-12, "c2_f": 1.5e-12, "r3_ohm": 5e3,
              "c3_f": 0.8e-12}
CURVE = [2.2e9, 2.43e9, 2.7e9]
GAINS = [64e-6, 128e-6, 190e-6, 250e-6]


def deck(parameters):
    schedule = behaviour.Schedule(ref_start=5e-9, stop=1e-6, v_start=0.6, step_at=100e-9)
    return behaviour.deck_text("run", parameters, (CURVE, CURVE), (0.3, 0.9), schedule, 1.2, 2.43e9)


def boost_source(text):
    return re.search(r"(?m)^vboost boost 0 pwl\((.*)\)$", text).group(1).split()


def test_the_boost_runs_at_the_top_code_for_half_a_microsecond():
    chosen = boost.boosted(PARAMETERS, GAINS)
    assert chosen["boost_gain"] == pytest.approx(250 / 128)
    assert chosen["boost_s"] == pytest.approx(0.5e-6)
    points = [float(value) for value in boost_source(deck(chosen))]
    assert points[5] == 1.0 and points[7] == 1.0
    assert points[6] - points[4] == pytest.approx(0.5e-6, abs=20e-12)
    assert points[-1] == 0.0


def test_without_the_boost_r1_is_whole_and_the_pump_unscaled():
    text = deck(PARAMETERS)
    assert all(float(value) == 0.0 for value in boost_source(text)[1::2])
    assert "$" not in text
    halves = re.findall(r"(?m)^r1[ab] \S+ \S+ (\S+)$", text)
    assert [float(value) for value in halves] == [pytest.approx(1950.0)] * 2


def test_a_boost_without_the_pump_codes_fails():
    with pytest.raises(behaviour.ModelError):
        boost.boosted(PARAMETERS, [])
    with pytest.raises(behaviour.ModelError):
        boost.boosted(dict(PARAMETERS, pump_gain_a=0.0), GAINS)


def test_a_record_without_its_pump_sweeps_fails(tmp_path):
    (tmp_path / "model.json").write_text("{\"parameters\": {\"pump_gain_a\": 1e-4, \"vtune_preset_v\": 0.6}}")
    assert boost.main([str(tmp_path / "model.json"), "--corner", "tt"]) == 1
