from pathlib import Path

import pytest

from bench import loop, pfdcp, ripple, spicerun, timing

HEADER = "* tt\n.temp 27\n.param vdd=1.2\n.param vddh=1.8\n"
WAVE = "time v(x)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n"


@pytest.fixture
def seen(monkeypatch):
    """ngspice and the kit stood in; each start records the files in its run folder."""
    listing = []

    def prepare(folder, header, netlist):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)

    def ngspice(deck, folder, log="run.log"):
        listing.append((Path(folder), sorted(path.name for path in Path(folder).iterdir())))
        return ""

    monkeypatch.setattr(spicerun, "prepare", prepare)
    monkeypatch.setattr(spicerun, "ngspice", ngspice)
    return listing


def test_spur_run_deletes_its_waves(tmp_path, seen):
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / "pfdcp_lock.txt").write_text(WAVE)
    with pytest.raises(pfdcp.BenchError, match="missing"):
        pfdcp.sweep_run(folder, HEADER, "", 0.6)
    assert seen, "ngspice was not started"
    assert "pfdcp_lock.txt" not in seen[0][1]


def test_spur_pattern_run_deletes_its_waves(tmp_path, seen):
    folder = tmp_path / "sta" / "run0"
    folder.mkdir(parents=True)
    (folder / "pfdcp_lock.txt").write_text(WAVE)
    with pytest.raises(pfdcp.BenchError, match="missing"):
        pfdcp.mode_run(folder, HEADER, "", 0.6, 24.3, "sta", 1 / 2.43e9, 0.0, 120e-6)
    assert "pfdcp_lock.txt" not in seen[0][1]


def test_ripple_clears_every_step_before_it_runs(tmp_path, seen, monkeypatch):
    for part, name in (("tune", "ring.txt"), ("offset", "pfdcp_lock.txt"), ("tune/calibration4", "edges.txt"),
                       ("run", "out.txt")):
        (tmp_path / part).mkdir(parents=True)
        (tmp_path / part / name).write_text(WAVE)
    logic = tmp_path / "logic.vvp"
    logic.write_text("")

    def tune(folder, *args):
        assert not (tmp_path / "tune").exists() and not (tmp_path / "run").exists()
        return 2, 0.55, [(2, 0.55, 2.43e9)], {"folder": folder / "calibration4", "setup": "", "start_ic": "",
                                                "cpu": 0.0}

    def reference_start(folder, *args, **kwargs):
        # the ripple run's own folder gets a stale table after the bench has cleared it
        (tmp_path / "run").mkdir(exist_ok=True)
        (tmp_path / "run" / "out.txt").write_text(WAVE)
        return 30e-9, 0.1e-9

    monkeypatch.setattr(loop, "compile_logic", lambda *args: logic)
    monkeypatch.setattr(ripple, "tune", tune)
    monkeypatch.setattr(ripple, "reference_start", reference_start)
    monkeypatch.setattr(pfdcp, "static_offset", lambda *args: (150e-12, 0.0))
    with pytest.raises(timing.MeasurementError, match="out.txt"):
        ripple.run(HEADER, "", tmp_path)
    runs = {folder.name: names for folder, names in seen}
    assert set(runs) == {"run"}
    assert "out.txt" not in runs["run"]
