import numpy as np
import pytest

from bench import pfdcp

SUPPLY = 1.2
STEP = 1e-12
PERIOD = 10e-9
RESET = 150e-12


def square(time, spans, edge=20e-12):
    """0 to SUPPLY pulses over (start, end) spans with linear edges."""
    value = np.zeros_like(time)
    for start, end in spans:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((end - time) / edge + 0.5, 0, 1)
        value = np.maximum(value, SUPPLY * np.minimum(rise, fall))
    return value


def ideal_pfd(errors, held, reset=RESET, balance=0.0):
    """Waveforms of an ideal tri-state PFD: each element gets its own error a cycle."""
    cycles = len(errors)
    time = np.arange(0, (cycles + 0.5) * PERIOD, STEP)
    refs = [2e-9 + PERIOD * cycle for cycle in range(cycles)]
    table = {"time": time, "v(ref)": square(time, [(ref, ref + 5e-9) for ref in refs])}
    table["v(hold)"] = square(time, [(ref - 1e-9, ref + 5e-9) for ref, hold in zip(refs, held) if hold])
    for element in range(pfdcp.ELEMENTS):
        fb, up, dn = [], [], []
        for ref, row, hold in zip(refs, errors, held):
            edge = ref + row[element]
            fb.append((edge, edge + 0.6e-9))
            if hold:
                continue
            start_up, start_dn = ref, edge - balance
            end = max(start_up, start_dn) + reset
            up.append((start_up, end))
            dn.append((start_dn, end))
        table[f"v(fb{element})"] = square(time, fb)
        table[f"v(up{element})"] = square(time, up)
        table[f"v(dn{element})"] = square(time, dn)
    return table


SCHEDULE = [[0, 0, 0, 0], [0, 0, 0, 0],
            [-2e-9, -1e-9, -0.1e-9, -0.02e-9], [0, 0.02e-9, 0.05e-9, 0.1e-9],
            [0.5e-9, 1e-9, 2e-9, -0.05e-9], [1e-9, -1e-9, 0.5e-9, -0.5e-9]]
HELD = [False, False, False, False, False, True]


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1e-9, 101)
    value = np.where(time < 0.5e-9, time / 0.5e-9, 2 - time / 0.5e-9)
    assert pfdcp.crossings(time, value, 0.5)[0] == pytest.approx(0.25e-9)
    assert pfdcp.crossings(time, value, 0.5, rising=False)[0] == pytest.approx(0.75e-9)
    assert pfdcp.crossings(time, -value, -0.5).size == 1
    assert pfdcp.crossings(time, -value, -0.5)[0] == pytest.approx(0.75e-9)


def test_pfd_reset_and_transfer():
    figures = pfdcp.pfd_figures(pfdcp.pfd_cycles(ideal_pfd(SCHEDULE, HELD), SUPPLY))
    assert figures["reset_ps"] == pytest.approx(150, abs=2)
    assert figures["reset_ps_min"] == pytest.approx(150, abs=2)
    assert figures["pfd_slope"] == pytest.approx(1.0, abs=0.01)
    assert figures["pfd_slope_small"] == pytest.approx(1.0, abs=0.02)
    assert figures["pfd_balance_ps"] == pytest.approx(0, abs=2)
    assert figures["hold_peak_mv"] < 10
    assert figures["hold_cycles"] == 4


def test_pfd_balance_and_longer_reset():
    figures = pfdcp.pfd_figures(pfdcp.pfd_cycles(ideal_pfd(SCHEDULE, HELD, reset=300e-12, balance=40e-12), SUPPLY))
    assert figures["reset_ps"] == pytest.approx(300, abs=2)
    assert figures["pfd_balance_ps"] == pytest.approx(40, abs=2)


def test_pfd_swapped_outputs_fail():
    table = ideal_pfd(SCHEDULE, HELD)
    for element in range(pfdcp.ELEMENTS):
        table[f"v(up{element})"], table[f"v(dn{element})"] = table[f"v(dn{element})"], table[f"v(up{element})"]
    with pytest.raises(pfdcp.BenchError, match="swapped"):
        pfdcp.pfd_figures(pfdcp.pfd_cycles(table, SUPPLY))


def test_pfd_hold_leak_is_seen():
    table = ideal_pfd(SCHEDULE, [False] * len(SCHEDULE))
    table["v(hold)"] = square(table["time"], [(51e-9, 57e-9)])
    assert pfdcp.pfd_figures(pfdcp.pfd_cycles(table, SUPPLY))["hold_peak_mv"] > 1000


def test_pfd_without_hold_cycles_fails():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.pfd_figures(pfdcp.pfd_cycles(ideal_pfd(SCHEDULE, [False] * len(SCHEDULE)), SUPPLY))


def test_worst_keeps_sign_in_both_orders():
    assert pfdcp.worst([2.0, -4.0]) == -4.0
    assert pfdcp.worst([-4.0, 2.0]) == -4.0
    assert pfdcp.worst([4.0, -2.0]) == 4.0
    with pytest.raises(pfdcp.BenchError):
        pfdcp.worst([])


def write_sweeps(folder, supply, skew):
    """Sweep files of every code and element; skew maps (code, element) to up/dn - 1 at 0.35 V."""
    vctrl = np.round(np.arange(0.2, supply - 0.2 + 1e-9, 0.05), 3)
    for code in range(pfdcp.CODES):
        for element in range(pfdcp.ELEMENTS):
            i_dn = 15e-6 * (code + 1) * np.ones_like(vctrl)
            i_up = i_dn.copy()
            i_up[np.isclose(vctrl, 0.35)] *= 1 + skew.get((code, element), 0.0)
            stem = f"cp_dc_c{code // 2}{code % 2}_e{element}"
            np.savetxt(folder / f"{stem}_both.txt", np.column_stack([vctrl, i_up - i_dn]))
            np.savetxt(folder / f"{stem}_dn.txt", np.column_stack([vctrl, -i_dn]))


@pytest.mark.parametrize("skew", [{(1, 2): 0.03, (3, 1): -0.04}, {(3, 1): -0.04, (1, 2): 0.03}])
def test_pump_worst_mismatch(tmp_path, skew):
    write_sweeps(tmp_path, SUPPLY, skew)
    figures = pfdcp.pump_figures(tmp_path, SUPPLY, 10.0)
    assert figures["mismatch_pct_max"] == pytest.approx(4 / 0.98, rel=1e-3)
    assert figures["i_up_ua"] == pytest.approx(30)
    assert figures["i_dn_ua_c3"] == pytest.approx(60)
    assert figures["mirror_err_pct"] == pytest.approx(0, abs=1e-9)


def test_pump_nominal_follows_bias(tmp_path):
    write_sweeps(tmp_path, SUPPLY, {})
    assert pfdcp.pump_figures(tmp_path, SUPPLY, 5.5)["mirror_err_pct"] == pytest.approx(100 * (10 / 5.5 - 1))


def test_pump_missing_or_garbled_sweep_fails(tmp_path):
    write_sweeps(tmp_path, SUPPLY, {})
    (tmp_path / "cp_dc_c01_e3_dn.txt").unlink()
    with pytest.raises(pfdcp.BenchError, match="missing"):
        pfdcp.pump_figures(tmp_path, SUPPLY, 10.0)
    (tmp_path / "cp_dc_c01_e3_dn.txt").write_text("0.2 -3e-5\n0.25 nonsense\n0.3 -3e-5\n")
    with pytest.raises(pfdcp.BenchError):
        pfdcp.pump_figures(tmp_path, SUPPLY, 10.0)


def test_pump_wrong_sign_fails(tmp_path):
    write_sweeps(tmp_path, SUPPLY, {})
    vctrl = np.round(np.arange(0.2, SUPPLY - 0.2 + 1e-9, 0.05), 3)
    np.savetxt(tmp_path / "cp_dc_c00_e0_dn.txt", np.column_stack([vctrl, 15e-6 * np.ones_like(vctrl)]))
    with pytest.raises(pfdcp.BenchError, match="sign"):
        pfdcp.pump_figures(tmp_path, SUPPLY, 10.0)


def test_read_table_failures(tmp_path):
    with pytest.raises(pfdcp.BenchError, match="missing"):
        pfdcp.read_table(tmp_path / "none.txt", ["time"])
    path = tmp_path / "table.txt"
    path.write_text("time v(ref)\n0 0\n1e-12 0.1\n2e-12 x\n")
    with pytest.raises(pfdcp.BenchError):
        pfdcp.read_table(path, ["time", "v(ref)"])
    path.write_text("time v(ref)\n0 0\n1e-12 0.1\n2e-12 0.2\n")
    with pytest.raises(pfdcp.BenchError, match="lacks"):
        pfdcp.read_table(path, ["time", "v(fb0)"])
    assert pfdcp.read_table(path, ["time", "v(ref)"])["v(ref)"][2] == pytest.approx(0.2)


def test_header_supply():
    assert pfdcp.header_supply("* ss\n.param vdd=1.14\n.param vddh=1.71\n") == pytest.approx(1.14)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.header_supply("* ss\n.param vddh=1.71\n")


def lock_table(sources, starts, up_ua=30.0, dn_ua=30.0, balance=40e-12, ref_delay=50e-12, fb_delay=100e-12):
    """An ideal vector PFD and pump: up from the reference pin, dn from balance before the feedback pin."""
    time = np.arange(0, starts[-1] + 0.7 * PERIOD, STEP)
    sources = np.asarray(sources, dtype=float)
    if sources.ndim == 1:
        sources = np.repeat(sources[:, None], pfdcp.ELEMENTS, axis=1)
    refs = starts + ref_delay
    table = {"time": time, "v(ref)": square(time, [(ref, ref + 5e-9) for ref in refs])}
    current = np.zeros_like(time)
    for element in range(pfdcp.ELEMENTS):
        pins = sources[:, element] + fb_delay
        table[f"v(fb{element})"] = square(time, [(pin, pin + 0.6e-9) for pin in pins])
        for ref, pin in zip(refs, pins):
            late = max(ref, pin - balance) + RESET
            current += 1e-6 * up_ua * ((time >= ref) & (time < late))
            current -= 1e-6 * dn_ua * ((time >= pin - balance) & (time < late))
    table["i(vmeter)"] = current
    table["v(vtune)"] = np.full_like(time, 0.6)
    return table


def sweep_case(**currents):
    starts = pfdcp.cycle_starts(len(pfdcp.SWEEP_PS))
    sources = starts + 1e-12 * (pfdcp.GUESS_PS + np.array(pfdcp.SWEEP_PS))
    return lock_table(sources, starts, **currents), sources, starts


def test_sweep_balance_gain_and_delays():
    table, sources, starts = sweep_case()
    figures = pfdcp.sweep_figures(table, SUPPLY, sources, starts)
    assert figures["balance"] == pytest.approx(90e-12, abs=1e-12)
    assert figures["gain"] == pytest.approx(120e-6, rel=0.01)
    assert figures["ref_delay"] == pytest.approx(50e-12, abs=1e-12)
    assert figures["fb_delay"] == pytest.approx(100e-12, abs=1e-12)
    assert figures["i_up"] == pytest.approx(30e-6, rel=0.01)
    assert figures["i_dn"] == pytest.approx(30e-6, rel=0.01)


def test_sweep_tells_up_from_dn():
    table, sources, starts = sweep_case(up_ua=33.0, dn_ua=27.0)
    figures = pfdcp.sweep_figures(table, SUPPLY, sources, starts)
    assert figures["i_up"] == pytest.approx(33e-6, rel=0.01)
    assert figures["i_dn"] == pytest.approx(27e-6, rel=0.01)


def test_sweep_swapped_pump_fails():
    table, sources, starts = sweep_case()
    table["i(vmeter)"] = -table["i(vmeter)"]
    with pytest.raises(pfdcp.BenchError, match="swapped|wrong sign"):
        pfdcp.sweep_figures(table, SUPPLY, sources, starts)


def test_sweep_missing_feedback_edge_fails():
    table, sources, starts = sweep_case()
    cut = np.abs(table["time"] - starts[4]) < 2e-9
    table["v(fb2)"] = np.where(cut, 0.0, table["v(fb2)"])
    with pytest.raises(pfdcp.BenchError, match="fb2"):
        pfdcp.sweep_figures(table, SUPPLY, sources, starts)


def test_balance_must_be_straddled():
    errors = np.array([100, 120, 140, 160]) * 1e-12
    with pytest.raises(pfdcp.BenchError, match="straddle"):
        pfdcp.balance_fit(errors, 120e-6 * (errors - 50e-12))
    gain, balance, residual = pfdcp.balance_fit(errors, 120e-6 * (errors - 130e-12))
    assert (gain, balance, residual) == pytest.approx((120e-6, 130e-12, 0), abs=1e-18)


def test_pattern_keeps_the_divider_and_lead_lag():
    period = 1 / 2.43e9
    for mode in ("sta", "fallback"):
        pattern, rows, sequence = pfdcp.feedback_pattern(24.3, mode, 30)
        assert rows.mean(axis=1) == pytest.approx(pattern)
        leads = PERIOD * np.arange(30) + period * rows.min(axis=1)
        for index in range(1, 30):
            assert (leads[index] - leads[index - 1]) / period == pytest.approx(sequence[index].divide, abs=1e-6)
        lags = rows - rows.min(axis=1, keepdims=True)
        assert np.all(np.isclose(lags, 0) | np.isclose(lags, 1))
        assert np.all(np.isclose(lags, np.array([cycle.sel for cycle in sequence])))
    _pattern, rows, _sequence = pfdcp.feedback_pattern(24.3, "fallback", 30)
    assert np.ptp(rows, axis=1) == pytest.approx(0)


def test_pattern_period():
    assert pfdcp.pattern_period(pfdcp.feedback_pattern(24.3, "sta", 80)[1]) == 10
    assert pfdcp.pattern_period(pfdcp.feedback_pattern(24.3, "fallback", 80)[1]) == 20
    with pytest.raises(pfdcp.BenchError, match="repeat"):
        pfdcp.pattern_period(np.random.default_rng(1).random((60, 4)))


def control_wave(time, first, second, phase=0.7):
    """vtune with a drift, a slow pattern at 5 MHz steps and two reference harmonics."""
    wave = 0.6 + 2e-3 * time / 200e-9 + 1e-3 * np.sin(2 * np.pi * 5e6 * time) + 4e-4 * np.cos(2 * np.pi * 95e6 * time)
    return wave + first * np.sin(2 * np.pi * 1e8 * time + phase) + second * np.cos(2 * np.pi * 2e8 * time)


def test_tones_of_reference_and_harmonic():
    time = np.arange(0, 240e-9, 5e-12)
    found = pfdcp.tones(time, control_wave(time, 100e-6, 30e-6), 7e-9, 20)
    assert found[0] == pytest.approx(100e-6, rel=0.01)
    assert found[1] == pytest.approx(30e-6, rel=0.02)
    assert found[2] < 2e-6


def test_tones_short_run_fails():
    time = np.arange(0, 200e-9, 5e-12)
    with pytest.raises(pfdcp.BenchError, match="cover"):
        pfdcp.tones(time, control_wave(time, 100e-6, 0.0), 7e-9, 20)


def sideband_dbc(kvco, wave, step, frequency):
    """Sideband at frequency of a carrier whose frequency follows kvco * wave, by direct transform."""
    phase = 2 * np.pi * kvco * np.cumsum(wave - wave.mean()) * step
    carrier = np.exp(1j * phase)
    time = step * np.arange(wave.size)
    return 20 * np.log10(np.abs(np.mean(carrier * np.exp(-2j * np.pi * frequency * time))) / np.abs(np.mean(carrier)))


def test_spur_of_known_fm_index():
    kvco, step = 1.2e9, 5e-12
    time = np.arange(0, 221e-9, step)
    wave = 0.6 + 150e-6 * np.sin(2 * np.pi * 1e8 * time)
    amplitude = pfdcp.tones(time, wave, 0.0, 20)[0]
    expected = sideband_dbc(kvco, wave[time < 200e-9], step, 1e8)
    assert pfdcp.fm_spur_dbc(amplitude, kvco, 1e8) == pytest.approx(expected, abs=0.05)
    assert pfdcp.fm_spur_dbc(150e-6, 1.2e9, 1e8) == pytest.approx(20 * np.log10(0.9e-3), abs=1e-6)
    assert pfdcp.fm_spur_dbc(150e-6, 1.2e9, 2e8) == pytest.approx(20 * np.log10(0.45e-3), abs=1e-6)


def test_spur_rejects_a_missing_tone():
    for amplitude in (0.0, float("nan"), -1e-6):
        with pytest.raises(pfdcp.BenchError):
            pfdcp.fm_spur_dbc(amplitude, 1e9, 1e8)


def test_worst_spur_in_both_orders():
    assert pfdcp.worst_spur({"sta": -70.0, "fallback": -60.0}) == ("fallback", -60.0)
    assert pfdcp.worst_spur({"fallback": -60.0, "sta": -70.0}) == ("fallback", -60.0)
    assert pfdcp.worst_spur({"sta": -50.0, "fallback": -60.0}) == ("sta", -50.0)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.worst_spur({})


def test_pwl_pulses():
    text = pfdcp.pwl_pulses([5e-9, 15e-9])
    assert text.startswith("pwl(0 0 5.00000n 0 5.10000n {vdd} 5.70000n {vdd} 5.80000n 0 15.00000n 0")
    with pytest.raises(pfdcp.BenchError):
        pfdcp.pwl_pulses([5e-9, 5.5e-9])


@pytest.mark.parametrize("away", [-12e-12, 0.0, 15e-12])
def test_mode_balance_moves_toward_the_balance(away):
    period = 1 / 2.43e9
    for mode in ("sta", "fallback"):
        pattern, rows, _sequence = pfdcp.feedback_pattern(24.3, mode, 22)
        starts = pfdcp.cycle_starts(22)
        sources = starts[:, None] + 90e-12 - 100e-12 + away + period * rows
        table = lock_table(sources, starts)
        _refs, feedback, charges = pfdcp.lock_cycles(table, SUPPLY, starts)
        inside = slice(2, 22)
        place, balance = pfdcp.mode_balance(feedback[inside], starts[inside], pattern[inside], charges[inside],
                                            period, 120e-6)
        assert place == pytest.approx(90e-12 + away, abs=0.5e-12)
        assert balance == pytest.approx(90e-12, abs=0.5e-12)


def test_mode_balance_rejects_mismatched_input():
    with pytest.raises(pfdcp.BenchError):
        pfdcp.mode_balance(np.zeros((5, 4)), np.zeros(5), np.zeros(4), np.zeros(5), 4e-10, 120e-6)


@pytest.mark.parametrize("errors_ps, balance_ps", [((100, 120, 140, 160), 40), ((300, 320, 340, 360), 400)])
def test_a_balance_outside_the_sweep_says_where_it_lies(errors_ps, balance_ps):
    errors = np.array(errors_ps) * 1e-12
    charges = 1e-4 * (errors - balance_ps * 1e-12)
    with pytest.raises(pfdcp.OutsideSweep) as outside:
        pfdcp.balance_fit(errors, charges)
    assert outside.value.balance == pytest.approx(balance_ps * 1e-12, abs=1e-15)
    assert outside.value.centre == pytest.approx(np.mean(errors), abs=1e-15)
