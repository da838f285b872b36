import math

import numpy as np
import pytest

from bench import bias
from bench.bias import BenchError


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_read_table(tmp_path):
    write_table(tmp_path / "a.dat", ["time", "v(x)"], [[0.0, 1.0, 2.0], [0.5, 0.25, 0.125]])
    table = bias.read_table(tmp_path / "a.dat", ("time", "x"))
    assert table["x"][1] == 0.25


def test_read_table_missing_and_garbled(tmp_path):
    with pytest.raises(BenchError):
        bias.read_table(tmp_path / "none.dat", ("time", "x"))
    (tmp_path / "b.dat").write_text("time v(x)\n0 1\n1 nan?\n")
    with pytest.raises(BenchError):
        bias.read_table(tmp_path / "b.dat", ("time", "x"))
    write_table(tmp_path / "c.dat", ["time", "v(x)"], [[0.0, 1.0], [1.0, 2.0]])
    with pytest.raises(BenchError):
        bias.read_table(tmp_path / "c.dat", ("time", "x", "y"))


def test_rows():
    text = "noise\nbias_row temp -40 1e-5 2e-5\nbias_row op 1 2\nbias_row temp 27 3e-5 4e-5\n"
    table = bias.rows(text, "temp", 3)
    assert table.shape == (2, 3)
    assert table[1, 2] == 4e-5
    with pytest.raises(BenchError):
        bias.rows(text, "load", 3)
    with pytest.raises(BenchError):
        bias.rows(text, "temp", 4)
    with pytest.raises(BenchError):
        bias.rows("bias_row temp 27 x 1\n", "temp", 3)


def test_first_rise_interpolates_and_ignores_falling_edges():
    time = np.linspace(0.0, 10.0, 11)
    falling = np.clip(1.0 - time / 2.0, 0.0, None)
    rising = np.clip((time - 4.0) / 4.0, 0.0, 1.0)
    signal = falling + rising
    assert bias.first_rise(time, signal, 0.5, after=2.0) == pytest.approx(6.0)
    assert bias.first_rise(time, rising, 0.25) == pytest.approx(5.0)
    assert bias.first_rise(time, rising, 2.0) is None


def test_settle_time_of_a_known_decay():
    time = np.linspace(0.0, 200e-9, 20001)
    tau = 5e-9
    signal = 0.6 - 0.05 * np.exp(-time / tau)
    settle, peak = bias.settle_time(time, signal, 0.0, 200e-9, 5e-3)
    assert settle == pytest.approx(tau * math.log(10.0), rel=0.01)
    assert peak == pytest.approx(0.05, rel=0.01)
    ringing = 0.6 + 0.01 * np.sin(time / 2e-9)
    assert math.isinf(bias.settle_time(time, ringing, 0.0, 200e-9, 5e-3)[0])


def test_worst_and_spread_in_both_orders():
    assert bias.worst([1.0, -3.0, 2.0]) == -3.0
    assert bias.worst([2.0, -3.0, 1.0]) == -3.0
    assert bias.worst([4.0, 9.0], key=lambda value: value) == 9.0
    assert bias.worst([9.0, 4.0], key=lambda value: value) == 9.0
    assert bias.spread_pct(np.array([9.0, 11.0]), 10.0) == pytest.approx(20.0)
    assert bias.spread_pct(np.array([11.0, 9.0]), 10.0) == pytest.approx(20.0)
    with pytest.raises(BenchError):
        bias.worst([])


def test_start_case_reads_vddh_and_share_at_the_rise():
    time = np.linspace(0.0, 10e-6, 1001)
    vddh = np.clip(time / 5e-6, 0.0, 1.0) * 1.8
    ring = 20e-6 * np.clip(time / 2e-6, 0.0, 1.0)
    ok = np.where(time > 6e-6, 1.2, 0.0)
    case = {"vddh": vddh, "vdd": np.full_like(time, 1.2), "ok": ok, "ring": ring, "cp": ring / 2}
    result = bias.start_case(case, time)
    assert result["t_us"] == pytest.approx(6.0, abs=0.02)
    assert result["vddh_v"] == pytest.approx(1.8)
    assert result["share_pct"] == pytest.approx(100.0)
    early = dict(case, ok=np.where(time > 2e-6, 1.2, 0.0))
    result = bias.start_case(early, time)
    assert result["vddh_v"] == pytest.approx(0.72, abs=0.01)
    assert result["share_pct"] == pytest.approx(100.0, abs=1.0)
    never = dict(case, ok=np.zeros_like(time))
    with pytest.raises(BenchError, match="never rises"):
        bias.start_case(never, time)


def test_level_near_averages_trap_ringing():
    time = np.linspace(0.0, 1e-6, 1001)
    signal = 10e-6 + 0.3e-6 * (-1.0) ** np.arange(1001)
    assert bias.level_near(time, signal, 0.5e-6, 10e-9) == pytest.approx(10e-6, rel=0.01)
    assert bias.final_level(time, signal, 10e-9) == pytest.approx(10e-6, rel=0.01)


def test_stress_takes_the_largest_difference():
    case = {"vddh": np.array([1.8, 1.9]), "hm": np.array([0.9, 0.5]), "vth": np.array([0.8, 0.8]),
            "zh": np.array([0.7, 0.7]), "z": np.array([1.3, 1.3])}
    assert bias.stress(case) == pytest.approx(1.4)


def dc_inputs(tmp_path, slope=10.0):
    op = [1.8, 1.2] + [20e-6] * 4 + [10e-6, 0.6, 0.6, 0.6, 1.2, 110e-6, 80e-6, 280e3, 286.0]
    text = "bias_row op " + " ".join(f"{value:g}" for value in op) + "\n"
    for temp in bias.TEMPERATURES:
        kelvin = (temp + 273.15) / 300.15
        resistor = 280e3 * (1 + 170e-6 * (temp - 27))
        ring = 20e-6 * kelvin
        text += f"bias_row temp {temp:g} {ring:.9g} {ring:.9g} {ring:.9g} {ring * 1.01:.9g} {2.8 / resistor:.9g} {resistor:.9g} 0.6\n"
    pins = np.linspace(0.3, 0.9, 13)
    for name in ("ring", "cml0", "cml1", "cml2"):
        write_table(tmp_path / f"bias_dc_{name}.dat", ["v-sweep", "-i(v)"], [pins, 20e-6 * (1 - 0.01 * (pins - 0.3))])
    write_table(tmp_path / "bias_dc_cp.dat", ["v-sweep", "-i(v)"], [pins, np.full_like(pins, 10e-6)])
    load = np.linspace(-50e-6, 50e-6, 11)
    write_table(tmp_path / "bias_dc_load.dat", ["i-sweep", "v(mid)"], [load, 0.6 - slope * load])
    return text


def test_dc_figures(tmp_path):
    figures = bias.dc_figures(dc_inputs(tmp_path), tmp_path)
    assert figures["ibias_cp_norm_ua"] == pytest.approx(11.0)
    assert figures["ptat_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["out_match_pct"] == pytest.approx(1.0 / 1.0025, rel=1e-3)
    assert figures["ibias_ring_125_ua"] / figures["ibias_ring_m40_ua"] == pytest.approx(398.15 / 233.15)
    assert figures["cp_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["out_reg_pct"] == pytest.approx(0.6 / 0.997, rel=1e-3)
    assert figures["vref_rout_ohm"] == pytest.approx(10.0)
    assert figures["power_uw"] == pytest.approx(110e-6 * 1.8 * 1e6 + 80e-6 * 1.2 * 1e6)


def test_dc_figures_fail_on_missing_parts(tmp_path):
    text = dc_inputs(tmp_path)
    short = "\n".join(line for line in text.splitlines() if "temp 125" not in line)
    with pytest.raises(BenchError):
        bias.dc_figures(short, tmp_path)
    (tmp_path / "bias_dc_cp.dat").unlink()
    with pytest.raises(BenchError):
        bias.dc_figures(text, tmp_path)


def test_vmid_figures_pick_the_slowest_edge(tmp_path):
    time = np.linspace(0.0, 1000e-9, 100001)
    open_switch = np.full_like(time, 0.6)
    closed = np.full_like(time, 0.6)
    for start, tau, sign in ((200e-9, 2e-9, -1), (400e-9, 4e-9, 1), (600e-9, 1e-9, 1), (800e-9, 3e-9, -1)):
        after = time >= start
        open_switch[after] += sign * 0.02 * np.exp(-(time[after] - start) / tau) * (time[after] < start + 200e-9)
    write_table(tmp_path / "bias_vmid.dat", ["time", "v(a)", "v(b)"], [time, open_switch, closed])
    figures = bias.vmid_figures("", tmp_path)
    assert figures["vmid_open_settle_ns"] == pytest.approx(4.0 * math.log(4.0), rel=0.02)
    assert figures["vmid_open_peak_mv"] == pytest.approx(20.0, rel=0.01)
    assert figures["vmid_closed_settle_ns"] == 0.0


def test_main_refuses_an_unknown_bench():
    with pytest.raises(SystemExit):
        bias.main(["nonsense"])
