import pytest

from bench import loop, spicerun


def signoff_environment(monkeypatch, tmp_path, netlist=True):
    (tmp_path / "header.spice").write_text("* corner tt\n")
    if netlist:
        (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "command.log").write_text("")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_a_bench_empties_its_own_folder_not_the_signoff_log(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    header, netlist, folder = spicerun.signoff_inputs()
    assert (header, netlist) == ("* corner tt\n", "* cells\n")
    assert folder.parent == tmp_path
    loop.fresh(folder)
    assert (tmp_path / "command.log").is_file()


def test_a_missing_netlist_fails(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, netlist=False)
    with pytest.raises(spicerun.SimulationError):
        spicerun.signoff_inputs()


def test_a_hand_run_has_no_signoff_inputs(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert spicerun.signoff_inputs() is None
