import numpy as np
import pytest

from bench import loop, timing
from model import lag_domain, loop_analysis


def test_power_counts_both_rails_with_the_delivering_sign():
    found = {"idd_h": -4.0e-3, "vdd_h": 1.8, "idd_a": -2.5e-3, "vdd_a": 1.2}
    assert loop.power_mw(found) == pytest.approx(10.2)


def test_power_of_rails_that_sink_current_fails():
    with pytest.raises(loop.spicerun.SimulationError):
        loop.power_mw({"idd_h": 4.0e-3, "vdd_h": 1.8, "idd_a": 2.5e-3, "vdd_a": 1.2})


def test_power_without_a_rail_fails():
    with pytest.raises(loop.spicerun.SimulationError):
        loop.power_mw({"idd_h": -4.0e-3, "vdd_h": 1.8, "vdd_a": 1.2})


def clock(frequency, late, start=0.0, stop=200e-9):
    """Edges of a clock at frequency, edge k late by late(t) against edges at start + k / frequency."""
    ideal = start + np.arange(0, (stop - start) * frequency) / frequency
    return ideal + late(ideal)


@pytest.mark.parametrize("early", [0.5e-9, -0.5e-9])
def test_anchored_trace_starts_at_the_phase_error(early):
    frequency = 2.43e9
    start = 30e-9
    # free run on the word until the reference, then a loop that removes the error over 40 ns
    edges = clock(frequency, lambda t: np.where(t < start, 0.0, -early * (1 - np.exp(-(t - start) / 40e-9))))
    after, error = loop.anchored_trace(edges, start, frequency, early)
    assert after[0] >= start
    assert error[0] == pytest.approx(early, abs=2e-12)
    ideal = after - error + early
    assert np.allclose(error, early * np.exp(-(ideal - start) / 40e-9), rtol=0, atol=1e-14)


def test_anchored_trace_keeps_a_dead_loop_at_its_error():
    frequency = 2.43e9
    edges = clock(frequency, lambda t: 0 * t, start=0.123e-9)
    after, error = loop.anchored_trace(edges, 30e-9, frequency, 0.5e-9)
    assert np.allclose(error, 0.5e-9, atol=1e-13)


def test_anchored_trace_follows_a_residual_frequency_error():
    frequency = 2.43e9
    edges = clock(frequency * (1 + 1e-4), lambda t: 0 * t)
    after, error = loop.anchored_trace(edges, 30e-9, frequency, 0.5e-9)
    # a ring fast by 1e-4 gains 1 ps a reference cycle on the ideal clock
    assert error[0] - error[-1] == pytest.approx(1e-4 * (after[-1] - after[0]), rel=0.02)


def test_anchored_trace_needs_a_free_run_before_the_reference():
    edges = clock(2.43e9, lambda t: 0 * t, start=29e-9)
    with pytest.raises(timing.MeasurementError):
        loop.anchored_trace(edges, 30e-9, 2.43e9, 0.5e-9)


def test_correction_reads_the_error_ten_cycles_on():
    frequency = 2.43e9
    start = 30e-9
    edges = clock(frequency, lambda t: np.where(t < start, 0.0, -0.5e-9 * (1 - np.exp(-(t - start) / 50e-9))),
                  stop=140e-9)
    after, error = loop.anchored_trace(edges, start, frequency, 0.5e-9)
    # after 100 ns the error is exp(-2) of 0.5 ns
    assert loop.correction_pct(after, error, start) == pytest.approx(100 * (1 - np.exp(-2)), abs=0.5)


def test_correction_of_the_wrong_sign_is_negative():
    frequency = 2.43e9
    start = 30e-9
    edges = clock(frequency, lambda t: np.where(t < start, 0.0, 0.25e-9 * (t - start) / 100e-9), stop=140e-9)
    after, error = loop.anchored_trace(edges, start, frequency, 0.5e-9)
    assert loop.correction_pct(after, error, start) == pytest.approx(-50.0, abs=0.5)


def test_correction_past_the_run_fails():
    frequency = 2.43e9
    edges = clock(frequency, lambda t: 0 * t, stop=100e-9)
    after, error = loop.anchored_trace(edges, 30e-9, frequency, 0.5e-9)
    with pytest.raises(timing.MeasurementError):
        loop.correction_pct(after, error, 30e-9)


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
    # the reference from 5 ns on, 150 ps late at the PFDs
    references = loop.CALIBRATION_REFERENCE_S + 150e-12 + 10e-9 * np.arange(int(time[-1] / 10e-9))
    columns.append(pulses(time, [(edge, edge + 5e-9) for edge in references]))
    np.savetxt(path / "edges.txt", np.column_stack([item for column in columns for item in (time, column)]))
    return period


@pytest.mark.parametrize("mode, name", [(lag_domain.AVERAGING, "sta"), (lag_domain.FALLBACK, "fallback")])
def test_count_errors_finds_none_in_a_clean_run(tmp_path, mode, name):
    period = free_run(tmp_path, 24.3, mode)
    edges = loop.analog_edges(tmp_path, 1.2)
    errors, cycles = loop.count_errors(edges, period, 24.3, name, 0.0, 1.0)
    assert (errors, cycles) == (0, 13)


def test_count_errors_counts_each_element_taken_late(tmp_path):
    period = free_run(tmp_path, 24.3, lag_domain.AVERAGING, slip=1)
    edges = loop.analog_edges(tmp_path, 1.2)
    integer, fraction = lag_domain.word(24.3)
    reference = lag_domain.sequence(integer, fraction, lag_domain.AVERAGING, 16)
    wrong = sum(a != b for cycle in range(1, 14) for a, b in zip(reference[cycle].sel, reference[cycle - 1].sel))
    errors, _ = loop.count_errors(edges, period, 24.3, "sta", 0.0, 1.0)
    assert errors == wrong > 0


def test_count_errors_counts_a_cycle_one_period_long(tmp_path):
    period = free_run(tmp_path, 24.3, lag_domain.AVERAGING)
    edges = loop.analog_edges(tmp_path, 1.2)
    # every edge from the sixth lead on comes one ring period late
    cut = edges["lead"]["rise"][5] - 0.3 * period
    for name in ("lead", "lag", "fb0", "fb1", "fb2", "fb3"):
        for kind in ("rise", "fall"):
            times = edges[name][kind]
            edges[name][kind] = np.where(times > cut, times + period, times)
    errors, _ = loop.count_errors(edges, period, 24.3, "sta", 0.0, 1.0)
    assert errors == 1


def test_reference_delay_of_the_buffer_and_ramp():
    crossings = 5e-9 + 155e-12 + 10e-9 * np.arange(6) + np.array([0, 3, -3, 2, -2, 0]) * 1e-12
    assert loop.reference_delay(crossings, 5e-9) == pytest.approx(155e-12, abs=0.1e-12)


@pytest.mark.parametrize("crossings", [[], [5.155e-9], [5.155e-9, 15.255e-9, 25.155e-9]])
def test_reference_delay_refuses_missing_or_scattered_edges(crossings):
    with pytest.raises(timing.MeasurementError):
        loop.reference_delay(crossings, 5e-9)


def test_count_errors_without_cycles_fails(tmp_path):
    period = free_run(tmp_path, 24.3, lag_domain.AVERAGING, cycles=3)
    with pytest.raises(timing.MeasurementError):
        loop.count_errors(loop.analog_edges(tmp_path, 1.2), period, 24.3, "sta", 0.0, 1.0)


@pytest.mark.parametrize("mode, name", [(lag_domain.AVERAGING, "sta"), (lag_domain.FALLBACK, "fallback")])
def test_reference_start_known_answer(tmp_path, mode, name):
    period = free_run(tmp_path, 24.3, mode)
    # the pumps balance 30 ps after the reference reaches the PFDs
    start, delay = loop.reference_start(tmp_path, 24.3, name, 1 / period, 1.2, 180e-12)
    assert delay == pytest.approx(150e-12, abs=1e-12)
    assert start == pytest.approx(5e-9 + 2 * 10e-9 - 0.5e-9 - 180e-12, abs=1e-12)


def test_reference_start_refuses_a_slipped_selection(tmp_path):
    period = free_run(tmp_path, 24.3, lag_domain.AVERAGING, slip=1)
    with pytest.raises(loop_analysis.AnalysisError):
        loop.reference_start(tmp_path, 24.3, "sta", 1 / period, 1.2, 130e-12)


def test_reference_start_needs_its_waveforms(tmp_path):
    with pytest.raises(timing.MeasurementError):
        loop.reference_start(tmp_path, 24.3, "sta", 2.43e9, 1.2, 130e-12)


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


def binary_raw(names, rows):
    header = ["Title: state", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()


def test_binary_raw_gives_its_last_point(tmp_path):
    names = ["time", "v(vctrl)", "v(xtop.xvco.a1p)"]
    (tmp_path / "s.raw").write_bytes(binary_raw(names, [[0.0, 0.5, 1.6], [6e-9, 0.52, 1.7]]))
    assert loop.raw_last_point(tmp_path / "s.raw") == {"vctrl": 0.52, "xtop.xvco.a1p": 1.7}


def test_a_cut_binary_raw_fails(tmp_path):
    names = ["time", "v(vctrl)", "v(xtop.xvco.a1p)"]
    (tmp_path / "s.raw").write_bytes(binary_raw(names, [[0.0, 0.5, 1.6], [6e-9, 0.52, 1.7]])[:-4])
    with pytest.raises(loop.spicerun.SimulationError):
        loop.raw_last_point(tmp_path / "s.raw")


def test_a_run_carries_on_from_every_net_but_the_preset_and_the_sources():
    state = {"vctrl": 0.52, "vtune": 0.52, "xtop.xfilter.zero": 0.52, "xtop.xfilter.holdb": 1.2,
             "xtop.xvco.a1p": 1.7, "xtop.clkp": 1.6, "vddh": 1.8, "ref": 0.0, "xtop.xmmd.q#internal": 0.2}
    pump = [".ic v(xtop.xfilter.holdb)=1.1"]
    assert loop.continued(state, pump).split("\n")[:-1] == [
        ".ic v(xtop.clkp)=1.6", ".ic v(xtop.xvco.a1p)=1.7", ".ic v(xtop.xfilter.holdb)=1.1"]


def test_a_run_leaves_the_v_to_i_to_its_operating_point():
    state = {"xtop.xvco.a1p": 1.7, "xtop.xvco.vcas": 0.73, "xtop.xvco.vmain": 0.44, "xtop.xvco.vlatch": 0.45,
             "xtop.xvco.xvtoi.vmid": 0.63, "xtop.xvco.unit3": 1.2, "xtop.xvco.xs1.tail": 0.3}
    assert loop.continued(state, []).split("\n")[:-1] == [
        ".ic v(xtop.xvco.a1p)=1.7", ".ic v(xtop.xvco.unit3)=1.2", ".ic v(xtop.xvco.xs1.tail)=0.3"]


def test_a_state_without_the_oscillator_fails():
    with pytest.raises(loop.spicerun.SimulationError):
        loop.continued({"vctrl": 0.5, "xtop.xsel.q": 0.2}, [])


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


PUMP_OP = "\n".join([f"xcp.xamp.n{k} = {0.1 * k:.6e}" for k in range(12)]
                    + ["xbias.xcore.pg = 7.000000e-01", "up0 = 0.000000e+00", "upb3 = 1.200000e+00",
                       "xfilter.zero = 5.000000e-01", "vctrl = 5.000000e-01", "ibias_ring = 4.9e-01",
                       "fb0 = 0.0", "vddh#branch = -1e-4"]) + "\n"


def test_pump_lines_take_the_pumps_pfds_bias_and_filter():
    lines = loop.pump_lines(PUMP_OP)
    assert ".ic v(xtop.xcp.xamp.n3)=0.3" in lines
    assert {".ic v(xtop.xbias.xcore.pg)=0.7", ".ic v(xtop.up0)=0", ".ic v(xtop.upb3)=1.2"} <= set(lines)
    # the preset, the other blocks' bias lines and the feedback inputs are the loop deck's own
    assert not any(name in line for line in lines for name in ("zero", "vctrl", "ibias_ring", "fb0", "#"))


def test_pump_lines_without_the_pumps_fail():
    with pytest.raises(loop.spicerun.SimulationError):
        loop.pump_lines("xbias.xcore.pg = 0.7\nop failed\n")


def test_effort_reads_points_and_iterations():
    text = "Transient iterations = 2900\n\nTransient timepoints = 771\npower_w = 1e-2\n"
    assert loop.effort(text) == (771, 2900)


def test_effort_without_rusage_fails():
    with pytest.raises(loop.spicerun.SimulationError):
        loop.effort("power_w = 1e-2\n")


def ring_outputs(frequency, stop=12.5e-9, step=2e-12):
    time = np.arange(0.0, stop, step)
    positive = np.sin(2 * np.pi * frequency * time)
    return time, positive, -positive


@pytest.mark.parametrize("frequency", [2.43e9, 1.215e9])
def test_ring_frequency_known_answer(frequency):
    time, positive, negative = ring_outputs(frequency)
    assert loop.ring_frequency(time, positive, negative, 1.5e-9) == pytest.approx(frequency, rel=2e-5)


def test_ring_frequency_of_a_stopped_ring_fails():
    time, positive, negative = ring_outputs(2.43e9, stop=2.5e-9)
    with pytest.raises(loop.spicerun.SimulationError):
        loop.ring_frequency(time, positive, negative, 1.5e-9)
