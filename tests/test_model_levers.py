import numpy as np
import pytest

from model import fit, levers

LOOP = {"r1_ohm": 3.9e3, "c1_f": 94e-12, "c2_f": 3.1e-12, "r3_ohm": 5e3, "c3_f": 0.82e-12,
        "icp_up_a": [32e-6] * 4, "icp_dn_a": [32e-6] * 4, "pump_gain_a": 128e-6, "kvco_hz_per_v": 1e9,
        "vtune_preset_v": 0.6, "pfd_reset_s": 165e-12, "static_offset_s": 130e-12, "selector_delay_s": 690e-12}


def record(gain_per_hz=0.4):
    centres = np.linspace(1.8e9, 3.1e9, 8)
    table = [[centre * (1 - 0.12 * gain_per_hz / 0.4), centre, centre * (1 + 0.12 * gain_per_hz / 0.4)]
             for centre in centres]
    frequency = np.logspace(3, 9, 31)
    return {"parameters": dict(LOOP), "table_hz": table, "window_v": [0.3, 0.9],
            "devices": {"pump_on": [1e-16, 1e-22], "reference_jitter_s": 60e-15,
                        "filter_hz": frequency.tolist(), "filter_v2_per_hz": [1e-17] * frequency.size},
            "ring": {"frequency_hz": 2.43e9, "flicker": [2e11] * 16, "white": [1e5] * 16}}


GAINS = [64e-6, 128e-6, 192e-6, 256e-6]


def test_band_codes_read_band_zero_first():
    assert levers.parse_codes("01231111") == [0, 1, 2, 3, 1, 1, 1, 1]


@pytest.mark.parametrize("text", ["0111111", "011111111", "01111114", "0111111x", ""])
def test_garbled_band_codes_fail(text):
    with pytest.raises(levers.LeverError):
        levers.parse_codes(text)


def test_filter_scales_need_a_known_part_and_a_positive_factor():
    assert levers.parse_filter(["c2_f=0.5", "r1_ohm=1.2"]) == {"c2_f": 0.5, "r1_ohm": 1.2}
    for item in ("c4_f=0.5", "c2_f", "c2_f=-1", "c2_f=0"):
        with pytest.raises(levers.LeverError):
            levers.parse_filter([item])


def test_a_code_scales_every_element_with_the_charge_gain():
    changed = fit.with_code(LOOP, 64e-6)
    assert changed["icp_up_a"] == pytest.approx([16e-6] * 4)
    assert changed["icp_dn_a"] == pytest.approx([16e-6] * 4)
    assert changed["pump_gain_a"] == 64e-6


def test_half_the_pump_current_moves_every_band_down_and_only_its_own():
    plain, _ = levers.evaluate(record(), GAINS, [1] * 8, {})
    halved, _ = levers.evaluate(record(), GAINS, [0, 0, 0, 1, 1, 1, 1, 1], {})
    for band in range(3):
        assert 0.45 < halved[band][1] / plain[band][1] < 0.7
    for band in range(3, 8):
        assert halved[band] == plain[band]


def test_a_smaller_c2_raises_the_margin_of_an_overdriven_loop():
    plain, _ = levers.evaluate(record(), GAINS, [1] * 8, {})
    smaller, _ = levers.evaluate(record(), GAINS, [1] * 8, {"c2_f": 0.5})
    assert min(entry[0] for entry in smaller) > min(entry[0] for entry in plain) + 3


def test_a_wider_loop_lowers_the_ring_share_of_the_jitter():
    _, narrow = levers.evaluate(record(), GAINS, [0] * 8, {})
    _, wide = levers.evaluate(record(), GAINS, [2] * 8, {})
    for key in narrow:
        assert wide[key][1] < narrow[key][1]
    assert all(narrow[(fcw, True)][0] > narrow[(fcw, False)][0] for fcw, _ in narrow)


def test_a_record_without_its_pump_sweeps_fails(tmp_path):
    (tmp_path / "model.json").write_text("{}")
    assert levers.main([str(tmp_path / "model.json")]) == 1
    (tmp_path / "model.json").write_text("{\"parameters\": {\"pump_gain_a\": 1e-4, \"vtune_preset_v\": 0.6}}")
    assert levers.main([str(tmp_path / "model.json")]) == 1
