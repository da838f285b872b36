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


def gain_records(gain, balance, errors):
    errors = np.array(errors)
    return np.column_stack([errors, gain * (errors - balance)])


ERRORS = [e * 1e-12 for e in (100, -100, 50, -50, 20, -20, 10, -10, 0, 5, -5, 0)]


def test_gain_and_offset():
    figures = pfdcp.gain_figures(gain_records(120e-6, 30e-12, ERRORS))
    assert figures["gain_ua"] == pytest.approx(120, rel=1e-6)
    assert figures["gain_ua_near"] == pytest.approx(120, rel=1e-6)
    assert figures["offset_ps"] == pytest.approx(30, abs=1e-6)
    assert figures["q0_fc"] == pytest.approx(-3.6, rel=1e-6)
    assert figures["gain_lin_err_fc"] == pytest.approx(0, abs=1e-9)


def test_gain_bump_near_zero_is_seen():
    records = gain_records(120e-6, 0.0, ERRORS)
    records[:, 1] += 1e-15 * np.tanh(records[:, 0] / 20e-12)
    figures = pfdcp.gain_figures(records)
    assert figures["gain_ua_near"] > figures["gain_ua_far"] + 20


def test_gain_sign_and_range_fail():
    with pytest.raises(pfdcp.BenchError, match="swapped"):
        pfdcp.gain_figures(gain_records(-120e-6, 0.0, ERRORS))
    with pytest.raises(pfdcp.BenchError):
        pfdcp.gain_figures(gain_records(120e-6, 0.0, [e for e in ERRORS if e > 0]))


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


def ripple_table(amplitude, drift=1e-3 / 100e-9):
    time = np.arange(0, 110e-9, 5e-12)
    ref = square(time, [(2e-9 + PERIOD * cycle, 7e-9 + PERIOD * cycle) for cycle in range(11)])
    wave = amplitude * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "v(ref)": ref, "v(vctrl)": 0.6 + drift * time + 3 * wave, "v(vtune)": 0.6 + wave}


def test_ripple_tone_and_peak():
    figures = pfdcp.ripple_figures(ripple_table(100e-6), SUPPLY)
    for mode in ("fallback", "averaging"):
        assert figures[f"vtune_ref_uv_{mode}"] == pytest.approx(100, rel=0.01)
        assert figures[f"vtune_pp_uv_{mode}"] == pytest.approx(200, rel=0.01)
        assert figures[f"vctrl_ref_uv_{mode}"] == pytest.approx(300, rel=0.01)


def test_ripple_short_run_fails():
    table = ripple_table(100e-6)
    keep = table["time"] < 80e-9
    with pytest.raises(pfdcp.BenchError):
        pfdcp.ripple_figures({name: values[keep] for name, values in table.items()}, SUPPLY)
