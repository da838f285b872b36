from pathlib import Path

import pytest

from bench import bias, mmd, osc, outbuf, pfdcp, sel_measure, spicerun
from bench.timing import MeasurementError

HEADER = "* tt\n.temp 27\n.param vdd=1.2\n.param vddh=1.8\n"


@pytest.fixture
def seen(monkeypatch):
    """Stand-ins for the kit and ngspice; records the files in the run folder when ngspice starts."""
    listing = []

    def prepare(folder, header, netlist):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)

    def ngspice(deck, folder, log="run.log"):
        listing.append(sorted(path.name for path in Path(folder).iterdir()))
        return ""

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spicerun, "prepare", prepare)
    monkeypatch.setattr(spicerun, "ngspice", ngspice)
    monkeypatch.setattr(spicerun, "corner_header", lambda *args, **kwargs: HEADER)
    monkeypatch.setattr(spicerun, "built_cells", lambda: "")
    return listing


def stale(folder, *names):
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).write_text("time v(x)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")


def check(seen, names):
    assert seen, "ngspice was not started"
    assert not set(names) & set(seen[0])


def test_osc_runs_delete_their_waves(tmp_path, seen):
    stale(tmp_path / "sweep", "osc_wave.txt")
    with pytest.raises(MeasurementError):
        osc.measure_table(HEADER, "", tmp_path / "sweep")
    check(seen, ["osc_wave.txt"])
    stale(tmp_path / "supply", "osc_supply.txt")
    with pytest.raises((MeasurementError, osc.OscillatorError)):
        osc.measure_supply(HEADER, "", tmp_path / "supply", 3, 0.6)
    check(seen[1:], ["osc_supply.txt"])
    stale(tmp_path / "points", "osc_steps.txt")
    with pytest.raises(MeasurementError):
        osc.measure_points(HEADER, "", tmp_path / "points", [(3, 0.6)], 13e-9, 3e-9, 8e-12)
    check(seen[2:], ["osc_steps.txt"])


@pytest.mark.parametrize("measure, deck, names", [
    (sel_measure.selector, "sel_tran", ["sel_tran_1800", "sel_tran_3000"]),
    (sel_measure.sweep, "sel_sweep", ["sel_sweep_coarse", "sel_sweep_fine"]),
    (outbuf.measure, "outbuf_duty", ["outbuf_1800", "outbuf_3000"]),
])
def test_selector_and_buffer_runs_delete_their_tables(tmp_path, seen, measure, deck, names):
    folder = tmp_path / f"{deck}-tt"
    stale(folder, *names)
    with pytest.raises(MeasurementError):
        measure("tt", folder)
    check(seen, names)


@pytest.mark.parametrize("kind, names", [("pfd", ["pfd_widths.txt"]),
                                         ("pump", ["cp_dc_c01_e3_dn.txt", "cp_dc_c00_e0_both.txt"])])
def test_pfdcp_runs_delete_their_tables(tmp_path, seen, kind, names):
    stale(tmp_path, *names)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.run(kind, folder=tmp_path)
    check(seen, names)


@pytest.mark.parametrize("bench, names", [("start", ["bias_start_fast.dat", "bias_start_slow.dat"]),
                                          ("vmid", ["bias_vmid.dat"]), ("enable", ["bias_enable.dat"])])
def test_bias_runs_delete_their_tables(tmp_path, seen, bench, names):
    stale(tmp_path, *names)
    with pytest.raises(bias.BenchError):
        bias.run(bench, "tt", folder=tmp_path)
    check(seen, names)


def test_divider_run_deletes_its_wave(tmp_path, seen):
    stale(tmp_path, mmd.WAVE)
    with pytest.raises(mmd.MeasureError, match="no waveform"):
        mmd.simulate("tt", 3e9, [16], tmp_path)
    check(seen, [mmd.WAVE])


def test_hand_run_deletes_what_the_deck_names(tmp_path, seen):
    deck = tmp_path / "probe.sp"
    deck.write_text("probe\n.control\ntran 1p 1n\nwrdata probe_wave.txt v(a)\nwrdata $name v(b)\nwrite probe.raw\n"
                    ".endc\n.end\n")
    folder = tmp_path / "run"
    stale(folder, "probe_wave.txt", "probe.raw", "keep.txt")
    assert spicerun.main([str(deck), "--folder", str(folder)]) == 0
    check(seen, ["probe_wave.txt", "probe.raw"])
    assert "keep.txt" in seen[0]


def test_outputs_names_only_literal_files():
    text = ("* wrdata comment.txt\nwrdata a.txt v(x)\n  WRDATA b.dat v(y)\nwrdata sel_tran_$&mhz v(z)\n"
            "wrdata $fname i(v)\nwrite ring.raw\nwrite\n")
    assert spicerun.outputs(text) == ["a.txt", "b.dat", "ring.raw"]
