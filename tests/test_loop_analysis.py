import numpy as np
import pytest

from bench import loop, timing
from model import lag_domain, loop_analysis


def write_clock(path, frequency, error, stop=1.5e-6, points_per_cycle=50, vdd=1.2):
    """A sine clock whose edge k is late by error(t_k), as ngspice's wrdata writes two vectors."""
    step = 1.0 / (frequency * points_per_cycle)
    time = np.arange(0.0, stop, step)
    phase = frequency * (time - error(time))
    clock = vdd / 2 * (1 + np.sin(2 * np.pi * phase))
    control = np.full_like(time, 0.6)
    np.savetxt(path, np.column_stack([time, clock, time, control]))


def test_known_decay_gives_its_lock_time(tmp_path):
    frequency = 2.43e9
    start = 10e-9
    write_clock(tmp_path / "out.txt", frequency, lambda t: 500e-12 * np.exp(-np.maximum(t - start, 0) / 150e-9))
    lock_s, locked = loop.analyse(tmp_path, frequency, start, 1.2)
    assert locked
    assert lock_s == pytest.approx(150e-9 * np.log(500 / 20), abs=3e-9)


def test_a_slow_decay_is_not_half_as_fast(tmp_path):
    frequency = 2.43e9
    write_clock(tmp_path / "out.txt", frequency, lambda t: 500e-12 * np.exp(-t / 200e-9))
    lock_s, _ = loop.analyse(tmp_path, frequency, 0.0, 1.2)
    assert lock_s == pytest.approx(200e-9 * np.log(25), abs=8e-9)


def test_wrong_frequency_never_locks(tmp_path):
    write_clock(tmp_path / "out.txt", 2.43e9 * 1.001, lambda t: 0 * t)
    _, locked = loop.analyse(tmp_path, 2.43e9, 0.0, 1.2)
    assert not locked


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(timing.MeasurementError):
        loop.analyse(tmp_path, 2.43e9, 0.0, 1.2)


def pulses(time, intervals, vdd=1.2, edge=30e-12):
    """CMOS pulses with linear edges, high over each (start, stop)."""
    value = np.zeros_like(time)
    for begin, end in intervals:
        value = np.maximum(value, vdd * np.clip(np.minimum((time - begin) / edge, (end - time) / edge) + 0.5, 0, 1))
    return value


def free_run(path, word, mode, slip=0, start=5e-9, cycles=14):
    """Calibration-run waveforms as the selector gives them, sel taken `slip` cycles late."""
    integer, fraction = lag_domain.word(word)
    reference = lag_domain.sequence(integer, fraction, mode, cycles + slip + 1)
    period = 1 / (word * 1e8)
    time = np.arange(0, start + cycles * 10.5e-9, period / 50)
    lead, leads, lags, elements = start, [], [], [[] for _ in range(4)]
    for cycle in range(cycles):
        sel = reference[cycle - 1 + slip].sel if cycle else (0, 0, 0, 0)
        leads.append((lead, lead + 2 * period))
        lags.append((lead + period, lead + 3 * period))
        for index, bit in enumerate(sel):
            elements[index].append((lead + bit * period, lead + (bit + 2) * period))
        lead += period * reference[cycle].divide
    columns = [pulses(time, [(2e-9, 1.0)]), pulses(time, lags), pulses(time, leads)]
    columns += [pulses(time, element) for element in elements]
    np.savetxt(path / "edges.txt", np.column_stack([item for column in columns for item in (time, column)]))
    return period


@pytest.mark.parametrize("mode, name", [(lag_domain.AVERAGING, "sta"), (lag_domain.FALLBACK, "fallback")])
def test_reference_start_known_answer(tmp_path, mode, name):
    period = free_run(tmp_path, 24.3, mode)
    start = loop.reference_start(tmp_path, 24.3, name, 1 / period, 1.2)
    assert start == pytest.approx(5e-9 + 3 * 10e-9 - 0.5e-9, abs=1e-12)


def test_reference_start_refuses_a_slipped_selection(tmp_path):
    period = free_run(tmp_path, 24.3, lag_domain.AVERAGING, slip=1)
    with pytest.raises(loop_analysis.AnalysisError):
        loop.reference_start(tmp_path, 24.3, "sta", 1 / period, 1.2)


def test_reference_start_needs_its_waveforms(tmp_path):
    with pytest.raises(timing.MeasurementError):
        loop.reference_start(tmp_path, 24.3, "sta", 2.43e9, 1.2)


RAW = """Title: snapshot
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(xtop.modp)\tvoltage
\t2\tv(xtop.xmmd.q#internal)\tvoltage
\t3\ti(vddh)\tcurrent
Values:
 0\t2.99e-09
\t1.7
\t0.3
\t-0.001
 1\t3.0e-09
\t1.75
\t0.31
\t-0.002
"""


def test_snapshot_takes_the_last_point_of_node_voltages(tmp_path):
    (tmp_path / "s.raw").write_text(RAW)
    state = loop.raw_last_point(tmp_path / "s.raw")
    assert state["xtop.modp"] == pytest.approx(1.75)
    assert "vddh" not in state and len(state) == 2
    lines = loop.seeded(state)
    assert lines == [".ic v(xtop.modp)=1.75"]


def test_snapshot_leaves_bias_filter_ring_and_sources_out():
    state = {"xtop.xbias.xcore.pg": 0.7, "xtop.xfilter.zero": 0.5, "xtop.xvco.a1p": 1.7, "xtop.ibias_mmd": 0.3,
             "vctrl": 0.5, "vddh": 1.8, "xtop.xsel.q": 0.2}
    assert loop.seeded(state) == [".ic v(xtop.xsel.q)=0.2"]


def test_a_cut_raw_file_fails(tmp_path):
    (tmp_path / "s.raw").write_text(RAW[: RAW.rindex("1.75")])
    with pytest.raises(loop.spicerun.SimulationError):
        loop.raw_last_point(tmp_path / "s.raw")


def test_a_log_that_is_not_a_raw_file_fails(tmp_path):
    (tmp_path / "s.raw").write_text("ngspice stopped\n")
    with pytest.raises(loop.spicerun.SimulationError):
        loop.raw_last_point(tmp_path / "s.raw")


def test_bias_state_reads_the_operating_point():
    text = "\n".join(f"xbias.n{k} = {0.1 * k:.6e}" for k in range(12)) + "\nvddh#branch = -1e-4\n"
    lines = loop.bias_state(text)
    assert len(lines) == 12 and lines[3] == ".ic v(xtop.xbias.n3)=0.3"


def test_bias_state_without_the_bias_fails():
    with pytest.raises(loop.spicerun.SimulationError):
        loop.bias_state("op failed\n")


def test_effort_reads_points_and_iterations():
    text = "Transient iterations = 2900\n\nTransient timepoints = 771\npower_w = 1e-2\n"
    assert loop.effort(text) == (771, 2900)


def test_effort_without_rusage_fails():
    with pytest.raises(loop.spicerun.SimulationError):
        loop.effort("power_w = 1e-2\n")
