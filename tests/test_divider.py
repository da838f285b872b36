from pathlib import Path

import numpy as np
import pytest

from bench import divider
from bench.timing import MeasurementError

PERIOD = 300e-12
VDD = 1.2
STEP = PERIOD / 40
RAMP = 20e-12
MODULUS_TO_LEAD = 2.25
LEAD_TO_FB = 60e-12


def pulses(time, rises, width, low=0.0, high=VDD):
    """Trapezoid pulses of one width starting at each time in rises."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / RAMP + 0.5, 0, 1) - np.clip((time - rise - width) / RAMP + 0.5, 0, 1)
    return low + (high - low) * value


def levels(time, changes, words, bit):
    """A CMOS pin that takes bit of words[k] from changes[k] on."""
    value = np.full(time.shape, VDD * (words[0] >> bit & 1))
    for moment, word in zip(changes[1:], words[1:]):
        ramp = np.clip((time - moment) / RAMP + 0.5, 0, 1)
        value = value + (VDD * (word >> bit & 1) - value) * ramp
    return value


def synthetic(lengths, selects, counted=None, fb_shift=None, late_select=False, asked=None):
    """Wave of a divider and selector that count lengths and take selects, one entry a cycle.

    counted replaces the lengths the divider really makes; fb_shift moves one element's edge
    (element, cycle, periods); late_select moves the selects while lag is still high.
    """
    asked = lengths if asked is None else asked
    counted = lengths if counted is None else counted
    starts = 20 + np.concatenate(([0], np.cumsum(counted[1:])))
    total = starts[-1] + 10
    time = np.arange(0, total * PERIOD, STEP)
    clock = pulses(time, np.arange(total) * PERIOD, PERIOD / 2, -0.3, 0.3)
    modulus = pulses(time, (starts - MODULUS_TO_LEAD) * PERIOD, PERIOD, -0.3, 0.3)
    lead = starts * PERIOD
    wave = {"time": time, "v(clkp)": 1.6 + clock / 2, "v(clkn)": 1.6 - clock / 2,
            "v(modp)": 1.5 + modulus / 2, "v(modn)": 1.5 - modulus / 2,
            "v(lead)": pulses(time, lead, PERIOD), "v(lag)": pulses(time, lead + PERIOD, PERIOD),
            "v(div16)": pulses(time, lead - 3 * PERIOD, 8 * PERIOD)}
    # the ratio for cycle k appears two periods after lead edge k-1; the selects after lag falls
    ratio_changes = np.concatenate(([0.0], lead[:-1] + 2 * PERIOD))
    select_changes = np.concatenate(([0.0], lead[:-1] + (1.5 if late_select else 2.6) * PERIOD))
    for bit in range(4):
        wave[f"v(ratio{bit})"] = levels(time, ratio_changes, [ratio - 16 for ratio in asked], bit)
        words = [(1 << pointer) - 1 for pointer in selects]
        wave[f"v(sel{bit})"] = levels(time, select_changes, words, bit)
    for element in range(4):
        edges = []
        for cycle, moment in enumerate(lead):
            word = (1 << selects[cycle]) - 1
            late = word >> element & 1
            if fb_shift and fb_shift[0] == element and fb_shift[1] == cycle:
                late += fb_shift[2]
            edges.append(moment + LEAD_TO_FB + late * PERIOD)
        wave[f"v(fb{element})"] = pulses(time, edges, PERIOD)
    return wave


LENGTHS = [16, 16, 31, 16, 17, 30, 18, 24]
SELECTS = [0, 0, 1, 3, 0, 2, 2, 3]


def test_a_correct_divider_and_selector_count_nothing():
    figures, miscounts, asked = divider.analyse(synthetic(LENGTHS, SELECTS), VDD)
    assert miscounts == []
    assert figures["miscount"] == 0
    assert figures["period_ps"] == pytest.approx(300, abs=0.5)
    assert figures["lead_to_fb_ps"] == pytest.approx(60, abs=1)
    assert asked == LENGTHS[1:]
    assert figures["ratio_change_periods"] == pytest.approx(MODULUS_TO_LEAD + 2, abs=0.05)


def test_a_cycle_one_period_long_is_a_miscount():
    wrong = list(LENGTHS)
    wrong[4] = 18
    figures, miscounts, _ = divider.analyse(synthetic(LENGTHS, SELECTS, counted=wrong), VDD)
    assert figures["miscount"] == 1
    assert "cycle 4: 18 periods, 17 asked" in miscounts


def test_an_element_on_the_wrong_edge_is_a_miscount_either_way():
    early = divider.analyse(synthetic(LENGTHS, SELECTS, fb_shift=(0, 3, -1)), VDD)[1]
    late = divider.analyse(synthetic(LENGTHS, SELECTS, fb_shift=(2, 5, 1)), VDD)[1]
    assert early == ["element 0 edge 3: 0 periods after lead, 1 asked"]
    assert late == ["element 2 edge 5: 1 periods after lead, 0 asked"]


def test_an_extra_element_edge_between_leads_is_a_miscount():
    wave = synthetic(LENGTHS, SELECTS)
    # lead edges fall at 20, 36, 67 and 83 periods; a glitch at 76 lies between two of them
    wave["v(fb2)"] = np.maximum(wave["v(fb2)"], pulses(wave["time"], [76 * PERIOD], PERIOD))
    figures, miscounts, _ = divider.analyse(wave, VDD)
    assert miscounts == ["element 2: 7 edges for 6 lead edges"]


def test_a_missing_element_edge_is_a_miscount():
    wave = synthetic(LENGTHS, SELECTS)
    wave["v(fb1)"] = np.zeros_like(wave["time"])
    figures, miscounts, _ = divider.analyse(wave, VDD)
    assert figures["miscount"] == len(LENGTHS) - divider.WARM_UP
    assert all(line.startswith("element 1") for line in miscounts)


def test_a_select_moving_while_lag_is_high_is_a_miscount():
    figures, miscounts, _ = divider.analyse(synthetic(LENGTHS, SELECTS, late_select=True), VDD)
    assert figures["miscount"] > 0
    assert any("while lead or lag was high" in line for line in miscounts)


def test_the_margins_are_the_worst_cycle_in_either_order():
    ratio_first = synthetic([16, 16, 31, 16, 17, 24], [0, 0, 1, 2, 3, 0])
    ratio_last = synthetic([16, 16, 17, 24, 31, 16], [0, 0, 3, 0, 1, 2])
    one = divider.analyse(ratio_first, VDD)[0]
    other = divider.analyse(ratio_last, VDD)[0]
    assert one["modulus_setup_ps"] == pytest.approx(other["modulus_setup_ps"], abs=1)
    assert one["modulus_setup_ps"] == pytest.approx(0.25 * PERIOD * 1e12, abs=2)
    assert one["select_after_lag_ps"] == pytest.approx(0.6 * PERIOD * 1e12, abs=2)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasurementError):
        divider.read_wave(tmp_path / "absent.txt")
    path = tmp_path / "wave.txt"
    path.write_text("time v(clkp)\n0 1.6\n1e-12 garbage\n")
    with pytest.raises(MeasurementError):
        divider.read_wave(path)
    wave = synthetic(LENGTHS, SELECTS)
    names = ["time"] + [name for name in divider.COLUMNS if name != "v(lag)"]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{wave[name][row]:.6e}" for name in names)
                                                      for row in range(0, wave["time"].size, 50)))
    with pytest.raises(MeasurementError):
        divider.read_wave(path)


def test_a_ratio_pin_between_levels_fails():
    wave = synthetic(LENGTHS, SELECTS)
    wave["v(ratio2)"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(MeasurementError):
        divider.analyse(wave, VDD)


def test_a_dead_clock_fails():
    wave = synthetic(LENGTHS, SELECTS)
    wave["v(clkp)"] = np.full_like(wave["time"], 1.7)
    wave["v(clkn)"] = np.full_like(wave["time"], 1.5)
    with pytest.raises(MeasurementError):
        divider.analyse(wave, VDD)


def test_the_usable_band_is_the_first_centre_above_3_ghz():
    centres = np.array([1.5, 1.7, 1.9, 2.2, 2.5, 2.9, 3.1, 3.5]) * 1e9
    assert divider.usable_band(centres) == 6
    assert divider.usable_band(centres * 1.2) == 5
    assert divider.usable_band(centres * 0.8) == 7
    with pytest.raises(divider.DividerError):
        divider.usable_band(centres[:7])


def test_the_sequence_holds_every_ratio_and_both_jumps():
    ratios = divider.RATIOS[divider.WARM_UP - 1:]
    assert set(ratios) == set(range(16, 32))
    assert {(16, 31), (31, 16)} <= divider.jumps(ratios)
    assert len(divider.POINTERS) == len(divider.RATIOS)


def test_the_sequencer_refuses_bad_words():
    assert "4'd15; sel_next = 4'b0111;" in divider.sequence_source([16, 31], [0, 3])
    with pytest.raises(divider.DividerError):
        divider.sequence_source([16, 32], [0, 1])
    with pytest.raises(divider.DividerError):
        divider.sequence_source([16, 17], [0, 4])
    with pytest.raises(divider.DividerError):
        divider.sequence_source([16, 17], [0])


def test_the_bias_stand_in_follows_process_and_temperature():
    header = ".lib /x/cornerMOSlv.lib mos_ss\n.temp -40\n"
    assert divider.bias_current(header) == pytest.approx(14.10e-6, rel=1e-6)
    assert divider.bias_current(header.replace("-40", "125")) == pytest.approx(23.91e-6, rel=1e-6)
    with pytest.raises(divider.DividerError):
        divider.bias_current(".lib /x/cornerMOSlv.lib mos_nokit\n.temp 27\n")


def test_no_step_is_longer_than_the_cap(tmp_path, monkeypatch):
    written = {}

    def prepare(folder, header, netlist):
        Path(folder).mkdir(parents=True, exist_ok=True)

    def ngspice(deck, folder):
        written["deck"] = Path(deck).read_text()
        raise divider.spicerun.SimulationError("stand-in")

    monkeypatch.setattr(divider.spicerun, "prepare", prepare)
    monkeypatch.setattr(divider.spicerun, "ngspice", ngspice)
    monkeypatch.setattr(divider, "compile_sequence", lambda *args: None)
    for frequency, step in ((3.0e9, 16.7e-12), (4.3e9, 1 / (16 * 4.3e9))):
        with pytest.raises(divider.spicerun.SimulationError):
            divider.run_deck(tmp_path, "", "", frequency, divider.RATIOS, divider.POINTERS, 20e-6)
        line = next(line for line in written["deck"].splitlines() if line.startswith("tran "))
        assert float(line.split()[4]) == pytest.approx(step, rel=1e-3)
