import pytest

from bench import loop

WORD = 2.43e9
CURVE_GAIN = 1.8e9


class Ring:
    """A ring in place that runs `offset` fast of the oscillator bench's curve, with `slope` times the
    curve's gain, and reads `drift` of the word higher in each calibration run than in a short try,
    plus `flutter` that changes sign from one calibration run to the next."""

    def __init__(self, offset=0.02, slope=1.15, drift=0.0, flutter=0.0):
        self.offset, self.slope, self.drift, self.flutter = offset, slope, drift, flutter
        self.runs = []

    def frequency(self, vtune):
        return WORD * (1 + self.offset) + self.slope * CURVE_GAIN * (vtune - 0.65)

    def band_curve(self, header, netlist, folder, target, points):
        controls = [0.3, 0.65, 0.9]
        return 4, controls, [WORD + CURVE_GAIN * (control - 0.65) for control in controls]

    def ring_in_place(self, folder, header, netlist, logic, band, vtune, step, previous=None, stop=loop.RING_RUN_S):
        self.runs.append(("try", folder.name, vtune, previous, stop))
        return self.frequency(vtune), 1.0, {"after": folder.name}

    def calibration_run(self, folder, header, netlist, logic, band, vtune, step, state):
        sign = (-1) ** sum(run[0] == "calibration" for run in self.runs)
        self.runs.append(("calibration", folder.name, vtune, state, loop.CALIBRATION_S))
        found = self.frequency(vtune) + (self.drift + sign * self.flutter) * WORD
        return found, 10.0, f"setup {vtune}", f"start {folder.name}"


@pytest.fixture
def ring(monkeypatch):
    def make(**kwargs):
        model = Ring(**kwargs)
        monkeypatch.setattr(loop, "band_curve", model.band_curve)
        monkeypatch.setattr(loop, "ring_in_place", model.ring_in_place)
        monkeypatch.setattr(loop, "calibration_run", model.calibration_run)
        return model
    return make


@pytest.mark.parametrize("tries", [[(4, 0.60, 2.40e9), (4, 0.62, 2.44e9), (4, 0.6201, 2.4403e9)],
                                   [(4, 0.6201, 2.4403e9), (4, 0.62, 2.44e9), (4, 0.60, 2.40e9)]])
def test_gain_in_place_comes_from_the_widest_pair_in_either_order(tries):
    # the two close tries alone would give 3 GHz/V
    assert loop.in_place_gain(tries, WORD) == pytest.approx(0.0403e9 / 0.0201, rel=1e-9)


def test_gain_in_place_waits_for_two_tries_far_enough_apart():
    assert loop.in_place_gain([(4, 0.65, 2.48e9)], WORD) is None
    assert loop.in_place_gain([(4, 0.65, 2.4300e9), (4, 0.6501, 2.4302e9)], WORD) is None


def test_gain_in_place_leaves_out_an_earlier_band():
    tries = [(3, 0.60, 2.70e9), (4, 0.60, 2.40e9), (4, 0.62, 2.44e9)]
    assert loop.in_place_gain(tries, WORD) == pytest.approx(2.0e9)


def test_gain_in_place_that_falls_with_vtune_fails():
    with pytest.raises(loop.spicerun.SimulationError):
        loop.in_place_gain([(4, 0.60, 2.44e9), (4, 0.62, 2.40e9)], WORD)


def test_next_control_steps_along_the_curve_then_along_the_gain_in_place():
    assert loop.next_control([(4, 0.65, 2.466e9)], 1.8e9, WORD) == pytest.approx(0.63)
    tries = [(4, 0.65, 2.466e9), (4, 0.63, 2.426e9)]
    assert loop.next_control(tries, 1.8e9, WORD) == pytest.approx(0.632)


def test_next_control_keeps_a_ring_within_tolerance():
    assert loop.next_control([(4, 0.6512, 2.43e9 * (1 - 0.9e-4))], 1.8e9, WORD) == 0.6512


def test_tuning_lands_in_short_tries_and_one_calibration(ring, tmp_path):
    model = ring()
    band, vtune, kvco, log, kinds, tune_cpu, calibration_cpu, place, setup, start = loop.tune_and_calibrate(
        tmp_path, "", "", None, WORD, 1e-12)
    assert band == 4 and kvco == pytest.approx(CURVE_GAIN)
    # the second try comes by a step of 2.3%, so a third one follows before the calibration
    assert kinds == ["try", "try", "try", "calibration"]
    assert [run[4] for run in model.runs] == [loop.RING_FIRST_S, loop.RING_RUN_S, loop.RING_RUN_S,
                                              loop.CALIBRATION_S]
    assert abs(log[-1][2] / WORD - 1) <= loop.RING_TOLERANCE
    # the ring's own line, reached by the step along the gain in place
    assert vtune == pytest.approx(0.65 - 0.02 / (1.15 * CURVE_GAIN / WORD), abs=1e-7)
    assert place == tmp_path / "calibration" and start == "start calibration"
    # the calibration carries on from the last short try
    assert model.runs[-1][3] == {"after": "ring3"}
    assert (tune_cpu, calibration_cpu) == (3.0, 10.0)


def test_a_try_reached_by_a_small_step_goes_to_the_calibration(ring, tmp_path):
    # a first try 0.6% off leaves 0.15% after a step of 0.75%, so the second try is trusted
    model = ring(offset=0.006, slope=1.25)
    *_, kinds, _tune, _calibration, _place, _setup, _start = loop.tune_and_calibrate(
        tmp_path, "", "", None, WORD, 1e-12)
    assert kinds == ["try", "try", "calibration"]
    assert model.runs[-1][3] == {"after": "ring2"}


def test_a_missed_calibration_is_repeated_from_the_last_try(ring, tmp_path):
    model = ring(drift=1.5e-4)
    *_, log, kinds, _tune, calibration_cpu, place, _setup, _start = loop.tune_and_calibrate(
        tmp_path, "", "", None, WORD, 1e-12)
    assert kinds == ["try", "try", "try", "calibration", "calibration"]
    assert place == tmp_path / "calibration1" and calibration_cpu == 20.0
    assert model.runs[-1][3] == model.runs[-2][3] == {"after": "ring3"}
    assert log[-1][1] < log[-2][1]
    assert abs(log[-1][2] / WORD - 1) <= loop.RING_TOLERANCE


def test_a_ring_far_off_takes_more_short_tries_first(ring, tmp_path):
    # a gain in place a quarter of the curve's leaves 3% after the first step
    ring(offset=0.04, slope=0.25)
    *_, kinds, _tune, _calibration, _place, _setup, _start = loop.tune_and_calibrate(
        tmp_path, "", "", None, WORD, 1e-12)
    assert kinds == ["try", "try", "try", "calibration"]


def test_calibrations_that_keep_missing_fail(ring, tmp_path):
    ring(flutter=1.5e-4)
    with pytest.raises(loop.spicerun.SimulationError, match="calibration runs"):
        loop.tune_and_calibrate(tmp_path, "", "", None, WORD, 1e-12)


def test_tune_in_place_keeps_its_tries_short_of_the_calibration(ring, tmp_path):
    model = ring()
    band, vtune, kvco, log, cpu, state = loop.tune_in_place(tmp_path, "", "", None, WORD, 1e-12)
    assert band == 4 and kvco == pytest.approx(CURVE_GAIN)
    assert [run[0] for run in model.runs] == ["try", "try", "try"]
    assert abs(log[-1][2] / WORD - 1) <= loop.RING_TOLERANCE
    assert state == {"after": "ring3"} and cpu == 3.0
