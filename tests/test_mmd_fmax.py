import numpy as np
import pytest

from bench import mmd, spicerun

FMAX = 4.34e9


def divider(limit=FMAX, above="miscount", broken=None):
    """A stand-in for simulate(): right up to limit, wrong above it, and a failed run at broken."""
    runs = []

    def simulate(corner, freq, ratios, folder, cycles=None, passives=None, **_):
        runs.append(freq)
        if broken is not None and abs(freq - broken) < 1e6:
            raise broken_error
        figures = {"cycles": cycles - 3, "div16_errors": 0, "cpu_s": 10.0}
        if freq <= limit:
            return figures, [], [16] * 4, [16] * 4
        if above == "miscount":
            return figures, [2], [16, 16, 17, 16], [16] * 4
        if above == "div16":
            return dict(figures, div16_errors=1), [], [16] * 4, [16] * 4
        if above == "short":
            return dict(figures, cycles=2), [], [16] * 2, [16] * 2
        raise mmd.Miscount("only 1 modulus edges")

    broken_error = spicerun.SimulationError("ngspice failed on mmd_run.sp: timestep too small")
    simulate.runs = runs
    return simulate


def fmax_lines(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


@pytest.mark.parametrize("above", ["miscount", "div16", "short", "dead"])
def test_fmax_brackets_the_limit(monkeypatch, capsys, above):
    monkeypatch.setattr(mmd, "simulate", divider(above=above))
    assert mmd.main(["fmax", "--freq", "3e9", "--resolution", "50e6"]) == 0
    found = fmax_lines(capsys)
    assert found["fmax_ghz"] * 1e9 <= FMAX < found["fail_ghz"] * 1e9
    assert found["fail_ghz"] - found["fmax_ghz"] <= 0.05


def test_fmax_of_a_slower_divider(monkeypatch, capsys):
    monkeypatch.setattr(mmd, "simulate", divider(limit=2.2e9))
    assert mmd.main(["fmax", "--freq", "1.8e9", "--resolution", "50e6"]) == 0
    assert fmax_lines(capsys)["fmax_ghz"] == pytest.approx(2.2, abs=0.05)


def test_a_failed_run_fails_the_search(monkeypatch, capsys):
    monkeypatch.setattr(mmd, "simulate", divider(broken=5e9))
    assert mmd.main(["fmax", "--freq", "3e9"]) == 1
    captured = capsys.readouterr()
    assert "fmax_ghz" not in captured.out
    assert "timestep too small" in captured.err


def test_a_failed_run_is_not_a_miscount(monkeypatch):
    monkeypatch.setattr(mmd, "simulate", divider(broken=4e9))
    with pytest.raises(spicerun.SimulationError):
        mmd.divides("tt", 4e9, None)


def test_an_unreadable_run_is_not_a_miscount(monkeypatch):
    def unreadable(*_args, **_kwargs):
        raise mmd.MeasureError("no waveform file mmd_wave.txt")

    monkeypatch.setattr(mmd, "simulate", unreadable)
    with pytest.raises(mmd.MeasureError, match="no waveform"):
        mmd.divides("tt", 4e9, None)


def test_a_dead_modulus_is_a_miscount(monkeypatch):
    monkeypatch.setattr(mmd, "simulate", divider(above="dead"))
    assert mmd.divides("tt", 5e9, None)[0] is False
    assert mmd.divides("tt", 4e9, None)[0] is True


def test_fmax_fails_when_the_start_does_not_divide(monkeypatch, capsys):
    monkeypatch.setattr(mmd, "simulate", divider(limit=2.5e9))
    assert mmd.main(["fmax", "--freq", "3e9"]) == 1
    assert "fmax_ghz" not in capsys.readouterr().out


def test_fmax_refuses_a_resolution_that_is_not_positive(monkeypatch):
    simulate = divider()
    monkeypatch.setattr(mmd, "simulate", simulate)
    assert mmd.main(["fmax", "--freq", "3e9", "--resolution", "0"]) == 1
    assert len(simulate.runs) < 10


def test_a_dead_modulus_raises_a_miscount():
    time = np.arange(0, 20e-9, 2e-12)
    wave = {"time": time, "v(clkp)": 1.6 + 0.2 * np.sin(2 * np.pi * 3e9 * time),
            "v(clkn)": 1.6 - 0.2 * np.sin(2 * np.pi * 3e9 * time),
            "v(modp)": np.full_like(time, 1.8), "v(modn)": np.full_like(time, 1.45),
            "v(div16)": np.zeros_like(time)}
    for pin in mmd.RATIO_PINS:
        wave[pin] = np.zeros_like(time)
    with pytest.raises(mmd.Miscount):
        mmd.analyse(wave, 1.2)
