import numpy as np
import pytest

from bench import sel_measure as sm
from bench.timing import MeasurementError

STEP = 0.5e-12
EDGE = 20e-12
PERIOD = 1 / 3e9


def wave(time, rises, falls, low=0.0, high=1.2, start_high=False):
    """A trapezoid signal that rises at each time in rises and falls at each time in falls."""
    value = np.full_like(time, high if start_high else low)
    for moment in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        ramp = np.clip((time - moment[0]) / EDGE, 0.0, 1.0)
        target = high if moment[1] else low
        value = np.where(time >= moment[0], value + (target - value) * ramp, value)
    return value


def selector_table(lag_error=0.0, lead_delay=700e-12, events=4, select_moves_late=False):
    """Clock, modulus, lead, lag, selects and four fb outputs with a known spacing error."""
    spacing = 8 * PERIOD
    stop = (events + 1.5) * spacing
    time = np.arange(0.0, stop, STEP)
    table = {"time": time, "clk": 0.3 * np.sin(2 * np.pi * time / PERIOD), "vdd": np.full_like(time, 1.2)}
    starts = spacing * np.arange(1, events + 1) + 15e-12
    captures = PERIOD * np.ceil(starts / PERIOD)
    table["mod"] = wave(time, starts - EDGE / 2, starts + 2 * PERIOD - EDGE / 2, -0.35, 0.35)
    lead = captures + 600e-12
    table["lead"] = wave(time, lead, lead + 2 * PERIOD)
    table["lag"] = wave(time, lead + PERIOD, lead + 3 * PERIOD)
    moves = lead + (2.0 if select_moves_late else 4.5) * PERIOD
    pattern = [[0, 1, 0, 1], [0, 0, 1, 1], [1, 0, 1, 0], [1, 1, 0, 0]]
    for index in range(4):
        chosen = [pattern[index][event % 4] for event in range(events)]
        rises = [moves[event - 1] for event in range(1, events) if chosen[event] and not chosen[event - 1]]
        falls = [moves[event - 1] for event in range(1, events) if chosen[event - 1] and not chosen[event]]
        table[f"sel{index}"] = wave(time, rises, falls, start_high=bool(chosen[0]))
        edges = captures + lead_delay + np.array(chosen) * (PERIOD + lag_error)
        table[f"fb{index}"] = wave(time, edges, edges + 2 * PERIOD)
    return table


def test_spacing_error_has_the_sign_and_size_of_a_late_lag():
    late = sm.selector_figures(selector_table(lag_error=3e-12), PERIOD)
    early = sm.selector_figures(selector_table(lag_error=-3e-12), PERIOD)
    assert late["spacing_err_ps"] == pytest.approx(3.0, abs=0.05)
    assert early["spacing_err_ps"] == pytest.approx(-3.0, abs=0.05)
    assert late["clk_to_fb_ps"] == pytest.approx(700.0 + 3.0 + EDGE / 2 * 1e12, abs=0.05)


def test_clock_to_fb_delay_counts_from_the_capture_edge():
    figures = sm.selector_figures(selector_table(lead_delay=450e-12), PERIOD)
    assert figures["clk_to_fb_ps"] == pytest.approx(450.0 + EDGE / 2 * 1e12, abs=0.05)
    assert figures["spacing_err_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["fb_rise_ps"] == pytest.approx(0.6 * EDGE * 1e12, abs=0.5)


def test_a_select_moving_while_lag_is_high_is_refused():
    with pytest.raises(MeasurementError):
        sm.selector_figures(selector_table(select_moves_late=True), PERIOD)


def test_a_missing_fb_edge_is_refused():
    table = selector_table()
    table["fb2"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        sm.selector_figures(table, PERIOD)


def test_worst_keeps_the_sign_in_either_order():
    assert sm.worst([1.0, -3.0, 2.0]) == -3.0
    assert sm.worst([-3.0, 1.0, 2.0]) == -3.0
    assert sm.worst([3.0, -1.0]) == 3.0
    assert sm.worst([-1.0, 3.0]) == 3.0
    with pytest.raises(MeasurementError):
        sm.worst([])


def test_event_power_scales_the_event_energy_to_the_reference():
    # 1 mW quiet, 2 mW over 4 events in 40 ns: 10 pJ an event, 1 mW more at 100 MHz
    assert sm.event_power(1e-3, 2e-3, 40e-9, 4, 100e6) == pytest.approx(2e-3)
    assert sm.event_power(1e-3, 2e-3, 20e-9, 4, 100e6) == pytest.approx(1.5e-3)
    with pytest.raises(MeasurementError):
        sm.event_power(1e-3, 2e-3, 80e-9, 4, 100e6)


def sweep_table(aperture, step=8e-12, delay=600e-12, pulses=46):
    """A flop with a sampling aperture (start, stop) before the clkp rising edge."""
    spacing = 4 * PERIOD + step
    stop = (pulses + 1) * spacing
    time = np.arange(0.0, stop, STEP)
    table = {"time": time, "clk": 0.3 * np.sin(2 * np.pi * time / PERIOD), "vdd": np.full_like(time, 1.2)}
    starts = spacing * np.arange(1, pulses + 1) + 1e-12
    table["mod"] = wave(time, starts - EDGE / 2, starts + 2 * PERIOD - EDGE / 2, -0.35, 0.35)
    captures = PERIOD * np.ceil(starts / PERIOD)
    before = captures - starts
    late = (before > aperture[0]) & (before < aperture[1])
    lead = captures + delay + np.where(late, 40e-12, 0.0)
    table["lead"] = wave(time, lead, lead + 2 * PERIOD)
    return table


def test_sweep_finds_the_aperture_in_both_margins():
    table = sweep_table((20e-12, 60e-12))
    placement, delay, width = sm.sweep_captures(table, PERIOD)
    push, width_error, failed = sm.classify(delay, width, PERIOD)
    setup, hold = sm.window_margins(placement, failed, PERIOD)
    assert setup == pytest.approx(PERIOD - 60e-12, abs=8.5e-12)
    assert hold == pytest.approx(20e-12, abs=8.5e-12)
    assert push[failed].min() == pytest.approx(40e-12, abs=1e-12)


def test_sweep_margins_swap_with_the_aperture():
    table = sweep_table((80e-12, 120e-12))
    placement, delay, width = sm.sweep_captures(table, PERIOD)
    setup, hold = sm.window_margins(placement, sm.classify(delay, width, PERIOD)[2], PERIOD)
    assert setup == pytest.approx(PERIOD - 120e-12, abs=8.5e-12)
    assert hold == pytest.approx(80e-12, abs=8.5e-12)


def test_a_sweep_without_failures_or_coverage_is_refused():
    table = sweep_table((500e-12, 600e-12))
    placement, delay, width = sm.sweep_captures(table, PERIOD)
    failed = sm.classify(delay, width, PERIOD)[2]
    with pytest.raises(MeasurementError):
        sm.window_margins(placement, failed, PERIOD)
    with pytest.raises(MeasurementError):
        sm.window_margins(placement[:10], np.arange(10) == 3, PERIOD)


def test_read_table_reads_named_columns(tmp_path):
    path = tmp_path / "run"
    path.write_text(" time  clk  lead\n 0.0 -0.3 0.0\n 1e-12 0.3 1.2\n")
    table = sm.read_table(path, ["clk", "lead"])
    assert table["lead"][1] == pytest.approx(1.2)


@pytest.mark.parametrize("text", [
    " time clk\n 0.0 -0.3\n 1e-12 nan\n",
    " time clk\n 0.0 -0.3\n 1e-12 0.3 7\n",
    " time clk\n 1e-12 -0.3\n 0.0 0.3\n",
    " time lead\n 0.0 0.0\n 1e-12 1.2\n",
    "",
])
def test_read_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "run"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        sm.read_table(path, ["clk"])


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        sm.read_table(tmp_path / "absent", ["clk"])


def test_passive_corner_swaps_resistors_and_capacitors_only():
    header = ".lib m/cornerMOSlv.lib mos_ss\n.lib m/cornerRES.lib res_wcs\n.lib m/cornerCAP.lib cap_wcs\n"
    swapped = sm.passive_corner(header, "bcs")
    assert "res_bcs" in swapped and "cap_bcs" in swapped and "mos_ss" in swapped
    assert sm.passive_corner(swapped, "wcs") == header
    with pytest.raises(MeasurementError):
        sm.passive_corner(header, "nokit")
    with pytest.raises(MeasurementError):
        sm.passive_corner(".lib m/cornerMOSlv.lib mos_ss\n", "bcs")
