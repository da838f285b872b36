import numpy as np
import pytest

from bench import loop, ripple, spicerun, timing

WORD = 2.43e9
GAIN = 1.67e9


class Ring:
    """A ring in place that runs `offset` fast of WORD at 0.65 V with a gain of `slope` times the
    curve's, a drift that alternates in sign from one try to the next, and a calibration run that
    reads `pulled` faster than a short try."""

    def __init__(self, slope=1.2, drift=0.0, offset=0.018, pulled=0.0):
        self.slope, self.drift, self.offset, self.pulled = slope, drift, offset, pulled
        self.runs = []

    def frequency(self, vtune):
        sign = (-1) ** len(self.runs)
        return WORD * (1 + self.offset) + self.slope * GAIN * (vtune - 0.65) + sign * self.drift * WORD

    def band_curve(self, header, netlist, folder, target, points):
        controls = [0.55, 0.65, 0.75]
        return 4, controls, [WORD + GAIN * (control - 0.65) for control in controls]

    def ring_in_place(self, folder, header, netlist, logic, band, vtune, step, previous=None):
        found = self.frequency(vtune)
        self.runs.append(("try", folder.name, vtune, previous))
        return found, 0.0, {"state": len(self.runs)}

    def calibration_try(self, folder, header, netlist, logic, band, vtune, step, state):
        found = self.frequency(vtune) + self.pulled * WORD
        self.runs.append(("calibration", folder.name, vtune, state))
        return found, {"folder": folder, "vtune": vtune}


@pytest.fixture
def ring(monkeypatch):
    def make(**kwargs):
        model = Ring(**kwargs)
        monkeypatch.setattr(loop, "band_curve", model.band_curve)
        monkeypatch.setattr(loop, "ring_in_place", model.ring_in_place)
        monkeypatch.setattr(ripple, "calibration_try", model.calibration_try)
        return model
    return make


def test_secant_lands_on_the_word_and_calibrates_last(tmp_path, ring):
    model = ring()
    band, vtune, tries, calibration = ripple.tune(tmp_path, "", "", None, WORD, 1e-12)
    assert band == 4
    assert abs(tries[-1][2] / WORD - 1) <= loop.RING_TOLERANCE
    assert model.runs[-1][0] == "calibration" and [run[0] for run in model.runs].count("calibration") == 1
    assert calibration["vtune"] == vtune
    # the curve's step leaves 20% of the error, and the calibration run takes the secant's step
    assert len(tries) == 3
    assert vtune == pytest.approx(0.65 - 0.018 * WORD / (1.2 * GAIN), abs=1e-6)


def test_calibration_carries_on_from_the_last_try(tmp_path, ring):
    model = ring()
    ripple.tune(tmp_path, "", "", None, WORD, 1e-12)
    assert model.runs[0][3] is None
    assert model.runs[-1][3] == {"state": len(model.runs) - 1}


def test_gain_from_tries_in_either_order():
    rising = [(4, 0.60, 2.40e9), (4, 0.62, 2.44e9)]
    assert ripple.in_place_gain(rising, 1.67e9) == pytest.approx(2.0e9)
    assert ripple.in_place_gain(rising[::-1], 1.67e9) == pytest.approx(2.0e9)


def test_gain_not_taken_from_drift_or_another_band():
    assert ripple.in_place_gain([(4, 0.60, 2.4300e9), (4, 0.6001, 2.4302e9)], 1.67e9) == 1.67e9
    assert ripple.in_place_gain([(3, 0.60, 2.40e9), (4, 0.62, 2.44e9)], 1.67e9) == 1.67e9
    assert ripple.in_place_gain([(4, 0.60, 2.44e9), (4, 0.62, 2.40e9)], 1.67e9) == 1.67e9
    assert ripple.in_place_gain([(4, 0.60, 2.40e9)], 1.67e9) == 1.67e9


def test_missed_calibration_is_run_again(tmp_path, ring):
    model = ring(pulled=1.5e-4)
    _band, vtune, tries, calibration = ripple.tune(tmp_path, "", "", None, WORD, 1e-12)
    assert abs(tries[-1][2] / WORD - 1) <= loop.RING_TOLERANCE
    assert [run[0] for run in model.runs][-2:] == ["calibration", "calibration"]
    assert calibration["vtune"] == vtune < tries[-2][1]


def test_ring_that_never_settles_fails(tmp_path, ring):
    ring(drift=3e-4)
    with pytest.raises(spicerun.SimulationError, match="off in place"):
        ripple.tune(tmp_path, "", "", None, WORD, 1e-12)


def test_calibration_reads_the_ring_over_the_run(tmp_path, monkeypatch):
    ring_hz = 2.4301e9
    time = np.arange(0, ripple.CALIBRATION_S, 2e-12)
    positive = 0.9 + 0.2 * np.sin(2 * np.pi * ring_hz * time)
    columns = [time, np.zeros_like(time)] * len(loop.PROBES) + [time, positive, time, 1.8 - positive]

    def simulate(folder, header, netlist, logic, setup, start, **values):
        assert values["probes"].split()[-2:] == ["v(xtop.clkp)", "v(xtop.clkn)"]
        assert values["tref"] == loop.CALIBRATION_REFERENCE_S and float(values["tstop"]) == ripple.CALIBRATION_S
        np.savetxt(folder / values["waves"], np.column_stack(columns))
        return "", 12.0

    monkeypatch.setattr(loop, "pump_state", lambda *args: [".ic v(xtop.xcp.a)=0.6"])
    monkeypatch.setattr(loop, "simulate", simulate)
    found, calibration = ripple.calibration_try(tmp_path, "", "", None, 4, 0.65, 1e-12,
                                                {"xtop.xvco.a": 0.9})
    assert found == pytest.approx(ring_hz, rel=2e-6)
    assert "v(xtop.xvco.a)=0.9" in calibration["start_ic"] and "xtop.xcp.a" in calibration["start_ic"]
    assert "vctrl)=0.650000" in calibration["setup"] and calibration["cpu"] == 12.0


def test_calibration_without_the_ring_fails(tmp_path, monkeypatch):
    def simulate(folder, header, netlist, logic, setup, start, **values):
        np.savetxt(folder / values["waves"], np.zeros((10, 2 * len(loop.PROBES))))
        return "", 1.0

    monkeypatch.setattr(loop, "pump_state", lambda *args: [])
    monkeypatch.setattr(loop, "simulate", simulate)
    with pytest.raises(timing.MeasurementError, match="columns"):
        ripple.calibration_try(tmp_path, "", "", None, 4, 0.65, 1e-12, {"xtop.xvco.a": 0.9})
