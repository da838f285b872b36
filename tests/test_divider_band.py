import math
from pathlib import Path

import numpy as np
import pytest

from bench import osc, osc_points, spicerun
from bench.timing import MeasurementError

HEADER = "* tt\n.temp 27\n.param vdd=1.2\n.param vddh=1.8\n"


def ring_wave(path, frequency, stop, step=2e-12):
    """A table deck's wave file: the ring's differential output and six other columns."""
    time = np.arange(0.0, stop, step)
    ring = np.sin(2 * math.pi * frequency * time + 0.3)
    columns = [ring, np.cos(2 * math.pi * frequency * time)] + [np.zeros_like(time)] * 5
    rows = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, rows)


@pytest.fixture
def deck_runs(monkeypatch):
    """ngspice stood in: each start records the run folder's files and writes the wave it is given."""
    runs = {"seen": [], "wave": None}

    def prepare(folder, header, netlist):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)

    def ngspice(deck, folder, log="run.log"):
        runs["seen"].append(sorted(path.name for path in Path(folder).iterdir()))
        if runs["wave"]:
            ring_wave(Path(folder) / "osc_wave.txt", *runs["wave"])
        return ""

    monkeypatch.setattr(spicerun, "prepare", prepare)
    monkeypatch.setattr(spicerun, "ngspice", ngspice)
    return runs


def test_points_are_timed_in_their_own_windows(tmp_path, deck_runs):
    deck_runs["wave"] = (2.43e9, 8e-9)
    found = osc_points.run(HEADER, "", tmp_path, [(4, 0.6)], [(0.0, 3e-9, 5e-9)], 8e-12)
    assert found == pytest.approx([2.43e9], rel=1e-5)


def test_point_runs_delete_their_waves(tmp_path, deck_runs):
    (tmp_path / "osc_wave.txt").write_text("0 0\n")
    with pytest.raises(MeasurementError):
        osc_points.run(HEADER, "", tmp_path, [(4, 0.6)], [(0.0, 3e-9, 5e-9)], 8e-12)
    assert "osc_wave.txt" not in deck_runs["seen"][0]


def test_a_run_that_stops_early_fails(tmp_path, deck_runs):
    deck_runs["wave"] = (2.43e9, 4e-9)
    with pytest.raises(osc_points.PointError, match="before its last window"):
        osc_points.run(HEADER, "", tmp_path, [(4, 0.6)], [(0.0, 3e-9, 5e-9)], 8e-12)


def test_every_point_needs_a_window(tmp_path, deck_runs):
    with pytest.raises(osc_points.PointError, match="one window"):
        osc_points.run(HEADER, "", tmp_path, [(4, 0.6), (5, 0.6)], [(0.0, 3e-9, 5e-9)], 8e-12)
    assert deck_runs["seen"] == []


def test_a_stalled_ring_fails(tmp_path, deck_runs):
    deck_runs["wave"] = (0.2e9, 8e-9)
    with pytest.raises(osc.OscillatorError, match="crossings"):
        osc_points.run(HEADER, "", tmp_path, [(4, 0.6)], [(0.0, 3e-9, 5e-9)], 8e-12)
