import numpy as np
import pytest

from bench import mmd

PERIOD = 333e-12
VDD = 1.2


def square(time, edges_up, edges_down, ramp=20e-12):
    """0/1 waveform with linear ramps from sorted rising and falling edge times."""
    value = np.zeros_like(time)
    for up in edges_up:
        value += np.clip((time - up) / ramp + 0.5, 0, 1)
    for down in edges_down:
        value -= np.clip((time - down) / ramp + 0.5, 0, 1)
    return value


def synthetic(lengths, delay=0.3, width=1.0, change=2.0, asked=None, start=20):
    """Wave of a divider that counts lengths, its modulus rising delay periods after a clock fall."""
    asked = lengths if asked is None else asked
    total = start + sum(lengths) + 5
    time = np.arange(0, total * PERIOD, PERIOD / 50)
    clock = square(time, np.arange(total) * PERIOD, (np.arange(total) + 0.5) * PERIOD)
    rises = start + np.concatenate(([0], np.cumsum(lengths))) + 0.5 + delay
    modulus = square(time, rises * PERIOD, (rises + width) * PERIOD)
    wave = {"time": time, "v(clkp)": 1.6 + 0.35 * clock, "v(clkn)": 1.95 - 0.35 * clock,
            "v(modp)": 1.45 + 0.35 * modulus, "v(modn)": 1.8 - 0.35 * modulus}
    # the ratio for the cycle that starts at rises[j] appears change periods after it
    word = np.full(time.shape, asked[0] - 16)
    for rise, ratio in zip(rises, asked):
        word = np.where(time >= (rise + change) * PERIOD, ratio - 16, word)
    for bit in range(4):
        wave[f"v(ratio{bit})"] = VDD * ((word >> bit) & 1)
    divider = square(time, (rises - 0.2) * PERIOD, (rises + 8) * PERIOD)
    wave["v(div16)"] = VDD * divider
    return wave


def test_counts_a_correct_divider():
    lengths = [16, 16, 31, 16, 17, 30, 24]
    figures, errors, counts, asked = mmd.analyse(synthetic(lengths), VDD, skip=1)
    assert errors == []
    assert counts == lengths
    assert figures["ratio_errors"] == 0
    assert figures["div16_errors"] == 0
    assert figures["cycles"] == len(lengths) - 1
    assert figures["period_ps"] == pytest.approx(333, abs=0.5)


def test_start_up_edges_are_not_counted():
    lengths = [37, 4, 16, 16, 16, 16, 16]
    asked = [16] * 7
    figures, errors, _, _ = mmd.analyse(synthetic(lengths, asked=asked), VDD, skip=1)
    assert figures["ratio_errors"] == 1
    settled, errors, _, _ = mmd.analyse(synthetic(lengths, asked=asked), VDD, skip=1, settle=(20 + 41.5) * PERIOD)
    assert settled["ratio_errors"] == 0
    assert settled["cycles"] == 4


def test_catches_a_wrong_count():
    lengths = [16, 16, 31, 16, 17, 30, 24]
    wrong = [16, 16, 31, 17, 17, 30, 24]
    figures, errors, counts, _ = mmd.analyse(synthetic(wrong, asked=lengths), VDD, skip=1)
    assert figures["ratio_errors"] == 1
    assert errors == [3]
    assert counts[3] == 17


def test_divider_one_cycle_late_fails():
    asked = [16, 31, 16, 31, 16, 31, 16]
    late = [16, 16, 31, 16, 31, 16, 31]
    figures, _, _, _ = mmd.analyse(synthetic(late, asked=asked), VDD, skip=1)
    assert figures["ratio_errors"] == 6


def test_modulus_timing_follows_the_falling_clock_edge():
    figures, _, _, _ = mmd.analyse(synthetic([16] * 6, delay=0.3, width=1.0), VDD)
    assert figures["modout_delay_ps"] == pytest.approx(0.3 * 333, abs=2)
    assert figures["modout_width_periods"] == pytest.approx(1.0, abs=0.01)
    wide, _, _, _ = mmd.analyse(synthetic([16] * 6, delay=0.1, width=2.0), VDD)
    assert wide["modout_delay_ps"] == pytest.approx(0.1 * 333, abs=2)
    assert wide["modout_width_periods"] == pytest.approx(2.0, abs=0.01)


def test_modulus_swing_is_single_ended():
    figures, _, _, _ = mmd.analyse(synthetic([16] * 6), VDD)
    assert figures["modout_swing_mv"] == pytest.approx(350, abs=5)


def test_change_window_picks_both_ends():
    lengths = [16, 20, 24, 28, 31, 16]
    early, _, _, _ = mmd.analyse(synthetic(lengths, change=1.2), VDD, skip=1)
    late, _, _, _ = mmd.analyse(synthetic(lengths, change=2.9), VDD, skip=1)
    assert early["change_min_periods"] == pytest.approx(1.2, abs=0.05)
    assert late["change_max_periods"] == pytest.approx(2.9, abs=0.05)
    assert early["change_max_periods"] < late["change_min_periods"]


def test_div16_is_compared_at_its_own_phase():
    assert mmd.div16_mismatch([16, 31, 17, 30, 18], [31, 17, 30, 18, 16]) == 0
    assert mmd.div16_mismatch([16, 31, 17, 30, 18], [31, 17, 29, 18, 16]) == 1
    assert mmd.div16_mismatch([16] * 8, [8] * 8) == 6
    with pytest.raises(mmd.MeasureError):
        mmd.div16_mismatch([16, 16], [])


def test_state_table_holds_complements_and_wraps():
    text = mmd.state_table([16, 31, 17])
    lines = text.splitlines()
    assert lines[0] == "0 1s 1s 1s 1s 1 -> 1"
    assert lines[2] == "1 0s 0s 0s 0s 1 -> 2"
    assert lines[4] == "2 0s 1s 1s 1s 1 -> 0"


def test_state_table_refuses_a_ratio_out_of_range():
    with pytest.raises(mmd.MeasureError):
        mmd.state_table([16, 32])
    with pytest.raises(mmd.MeasureError):
        mmd.state_table([])


def test_missing_file_fails(tmp_path):
    with pytest.raises(mmd.MeasureError):
        mmd.read_wave(tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(clkp)\n0 1.6\n1e-12 garbage\n")
    with pytest.raises(mmd.MeasureError):
        mmd.read_wave(path)
    path.write_text("")
    with pytest.raises(mmd.MeasureError):
        mmd.read_wave(path)


def test_missing_vector_fails():
    wave = synthetic([16] * 5)
    del wave["v(ratio2)"]
    with pytest.raises(mmd.MeasureError):
        mmd.analyse(wave, VDD)


def test_dead_modulus_fails():
    wave = synthetic([16] * 5)
    wave["v(modp)"] = np.full_like(wave["time"], 1.8)
    wave["v(modn)"] = np.full_like(wave["time"], 1.45)
    with pytest.raises(mmd.MeasureError):
        mmd.analyse(wave, VDD)


def test_ratio_pin_between_levels_fails():
    wave = synthetic([16] * 6)
    wave["v(ratio1)"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(mmd.MeasureError):
        mmd.analyse(wave, VDD)


NETLIST = """
.subckt inner a b vdd vss
XM1 a b vss vss sg13_lv_nmos w=1u l=0.13u
XM2 a b vdd vdd sg13_lv_pmos w=1u l=0.13u
XM3 vdd b n1 vss sg13_hv_nmos w=1u l=0.5u
XQ1 vdd b n1 vss npn13G2 Nx=1
.ends
.subckt outer in out vdd vss
xi1 in mid vdd vss inner
xi2 mid out vdd vss inner
.ends
"""
TOP = [("xo", "outer", ["x", "y", "vddh", "0"])]


def test_thin_oxide_devices_follow_the_hierarchy():
    devices = dict(mmd.thin_oxide_devices(NETLIST, TOP))
    assert sorted(devices) == ["xo.xi1.xm1", "xo.xi1.xm2", "xo.xi2.xm1", "xo.xi2.xm2"]
    assert devices["xo.xi1.xm1"] == ["x", "xo.mid", "0", "0"]
    assert devices["xo.xi2.xm2"] == ["xo.mid", "y", "vddh", "vddh"]


def test_thin_oxide_stress_is_the_largest_terminal_difference_worst_first():
    devices = mmd.thin_oxide_devices(NETLIST, TOP)
    low = {"0": 0.0, "x": 0.2, "y": 1.4, "xo.mid": 0.5, "vddh": 1.8}
    stress = mmd.thin_oxide_stress(devices, low)
    assert stress[0][1] == "xo.xi1.xm2"
    assert stress[0][0] == pytest.approx(1.6)
    assert dict((name, value) for value, name in stress)["xo.xi1.xm1"] == pytest.approx(0.5)
    reordered = mmd.thin_oxide_stress(list(reversed(devices)), low)
    assert reordered[0][0] == stress[0][0]
    with pytest.raises(mmd.MeasureError):
        mmd.thin_oxide_stress(devices, {"0": 0.0, "x": 0.2})


def test_a_missing_subcircuit_or_a_wrong_port_count_fails():
    with pytest.raises(mmd.MeasureError):
        mmd.thin_oxide_devices(NETLIST, [("xo", "absent", ["x"])])
    with pytest.raises(mmd.MeasureError):
        mmd.thin_oxide_devices(NETLIST, [("xo", "outer", ["x", "y"])])


def raw(path, points):
    lines = ["Title: t", "Plotname: Transient Analysis", "Flags: real", "No. Variables: 3",
             f"No. Points: {len(points)}", "Variables:", "\t0\ttime\ttime", "\t1\tv(a)\tvoltage",
             "\t2\ti(v1)\tcurrent", "Values:"]
    for index, (time, a, i) in enumerate(points):
        lines += [f" {index}\t{time}", f"\t{a}", f"\t{i}"]
    path.write_text("\n".join(lines) + "\n")


def test_node_voltages_take_the_last_point(tmp_path):
    raw(tmp_path / "r.raw", [(0, 0.1, 1e-3), (1e-9, 1.25, 2e-3)])
    voltages = mmd.node_voltages(tmp_path / "r.raw")
    assert voltages == {"0": 0.0, "a": 1.25}


def test_node_voltages_refuse_a_missing_or_cut_file(tmp_path):
    with pytest.raises(mmd.MeasureError):
        mmd.node_voltages(tmp_path / "absent.raw")
    raw(tmp_path / "r.raw", [(0, 0.1, 1e-3), (1e-9, 1.25, 2e-3)])
    text = (tmp_path / "r.raw").read_text().rsplit("\n", 3)[0]
    (tmp_path / "r.raw").write_text(text)
    with pytest.raises(mmd.MeasureError):
        mmd.node_voltages(tmp_path / "r.raw")
