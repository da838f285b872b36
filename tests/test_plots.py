import numpy as np
import pytest

from bench import osc, plots


def table_log(skip=None):
    lines = []
    for band in range(8):
        for suffix, value in (("_low", 1.0), ("", 1.1), ("_high", 1.2)):
            name = f"band{band}{suffix}_ghz"
            if name != skip:
                lines.append(f"{name} = {value * 1.125 ** band:.4f}")
    return "\n".join(lines) + "\n"


def test_tuning_points_keep_band_order_and_window():
    volts, table = plots.tuning_points(table_log(), 1.2)
    assert volts[1] == pytest.approx(0.6)
    assert volts[0] < volts[1] < volts[2]
    assert table.shape == (8, 3)
    assert table[7, 1] == pytest.approx(1.1 * 1.125 ** 7, rel=1e-3)
    assert np.all(table[:, 0] < table[:, 2])


def test_tuning_points_with_a_band_missing_fail():
    with pytest.raises(osc.OscillatorError):
        plots.tuning_points(table_log(skip="band5_high_ghz"), 1.2)


def write_settling_run(folder, start, frequency, early):
    """edges.vcd with a ring on the word that jumps `early` earlier at start, and analog.txt."""
    ideal = np.arange(1, int(120e-9 * frequency)) / frequency
    ring = np.where(ideal < start, ideal, ideal - early)
    lines = ["$timescale 1 fs $end", "$var wire 1 ! ring $end", "$enddefinitions $end", "$dumpvars", "0!", "$end"]
    for rise in ring:
        lines += [f"#{round(rise * 1e15)}", "1!", f"#{round((rise + 0.5 / frequency) * 1e15)}", "0!"]
    (folder / "edges.vcd").write_text("\n".join(lines) + "\n")
    time = np.linspace(0, 120e-9, 200)
    columns = [np.full_like(time, 0.6) for _ in range(6)]
    np.savetxt(folder / "analog.txt", np.column_stack([item for column in columns for item in (time, column)]))


def test_lock_trace_reads_the_ring_against_the_anchored_clock(tmp_path):
    frequency = 24.3 * 1e8
    write_settling_run(tmp_path, 40e-9, frequency, 0.2e-9)
    edges, error, time, control = plots.lock_trace(tmp_path, 24.3, "sta", 40e-9)
    # a loop that moved the ring 0.2 ns at once leaves 0.3 ns of the 0.5 ns error
    assert edges[0] >= 0
    assert np.allclose(error, 0.3e-9, atol=1e-14)
    assert control.size == time.size == 200


def test_lock_trace_without_its_run_fails(tmp_path):
    with pytest.raises(plots.loop_analysis.AnalysisError):
        plots.lock_trace(tmp_path, 24.3, "sta", 40e-9)
