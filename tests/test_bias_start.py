import numpy as np
import pytest

from bench import bias
from bench.bias import BenchError

RUNS = {"fast": (20e-6, 1e-6), "slow": (1.1e-3, 1e-3)}


def start_case(time, ramp, rise, ring=20e-6, full=None, fall=None, hm=0.9, first="vddh"):
    """One supply order: the later supply ramps over ramp, bias_ok rises at rise (and falls at fall)."""
    later = np.clip(time / ramp, 0.0, 1.0)
    early = np.where(time > 1e-9, 1.0, 0.0)
    vddh, vdd = (1.8 * later, 1.2 * early) if first == "vdd" else (1.8 * early, 1.2 * later)
    ok = np.where(time >= rise, 1.2, 0.0)
    if fall is not None:
        ok = np.where(time >= fall, 0.0, ok)
    current = ring * np.clip(time / (full or 0.5 * rise), 0.0, 1.0)
    return {"vddh": vddh, "vdd": vdd, "ok": ok, "ring": current, "cp": current / 2, "mid": 0.5 * vdd,
            "hm": np.full_like(time, hm), "vth": np.full_like(time, 0.7), "zh": np.full_like(time, 0.6),
            "z": np.full_like(time, 1.0)}


def write_start(folder, speed, a, b, points=2001):
    """bias_start_SPEED.dat with case a (vdd first, vddh ramps) and case b (vddh first)."""
    stop, ramp = RUNS[speed]
    time = np.linspace(0.0, stop, points)
    first = start_case(time, ramp, **dict(a, first="vdd"))
    second = start_case(time, ramp, **dict(b, first="vddh"))
    names = ["time"] + [f"v({column}_{suffix})" for suffix in "ab" for column in bias.START_COLUMNS]
    columns = [time] + [first[column] for column in bias.START_COLUMNS] + [second[column] for column in bias.START_COLUMNS]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / f"bias_start_{speed}.dat").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def good(folder, fast_trip=0.9, slow_trip=0.95, rings=(20e-6, 21e-6, 22e-6, 23e-6), hms=(0.9, 0.9, 0.9, 0.9)):
    """Both runs; case a trips when vddh reaches fast_trip or slow_trip of its final value."""
    for index, (speed, trip) in enumerate((("fast", fast_trip), ("slow", slow_trip))):
        _stop, ramp = RUNS[speed]
        write_start(folder, speed, dict(rise=trip * ramp, ring=rings[2 * index], hm=hms[2 * index]),
                    dict(rise=0.5 * ramp, ring=rings[2 * index + 1], full=0.4 * ramp, hm=hms[2 * index + 1]))


def test_start_figures_of_known_runs(tmp_path):
    good(tmp_path)
    figures = bias.start_figures("", tmp_path)
    assert figures["start_fast_vddh_t_us"] == pytest.approx(0.9, abs=0.01)
    assert figures["start_fast_vddh_vddh_v"] == pytest.approx(0.9 * 1.8, abs=0.01)
    assert figures["start_slow_vddh_t_us"] == pytest.approx(950, abs=0.5)
    assert figures["start_fast_vdd_t_us"] == pytest.approx(0.5, abs=0.01)
    assert figures["start_fast_vddh_share_pct"] == pytest.approx(100, abs=0.5)
    assert figures["start_vddh_min_v"] == pytest.approx(0.9 * 1.8, abs=0.01)
    assert figures["start_ring_min_ua"] == pytest.approx(20, abs=0.01)
    assert figures["lv_stress_v"] == pytest.approx(0.9, abs=1e-6)


@pytest.mark.parametrize("fast, slow", [(0.85, 0.95), (0.95, 0.85)])
def test_start_takes_the_lowest_trip_in_either_order(tmp_path, fast, slow):
    good(tmp_path, fast_trip=fast, slow_trip=slow)
    assert bias.start_figures("", tmp_path)["start_vddh_min_v"] == pytest.approx(0.85 * 1.8, abs=0.01)


@pytest.mark.parametrize("rings", [(20e-6, 24e-6, 22e-6, 12e-6), (12e-6, 24e-6, 22e-6, 20e-6)])
def test_start_takes_the_weakest_ring_in_either_order(tmp_path, rings):
    good(tmp_path, rings=rings)
    assert bias.start_figures("", tmp_path)["start_ring_min_ua"] == pytest.approx(12, abs=0.01)


@pytest.mark.parametrize("hms", [(0.9, 1.25, 0.9, 0.9), (0.9, 0.9, 0.9, 1.25)])
def test_start_takes_the_largest_stress_in_either_order(tmp_path, hms):
    good(tmp_path, hms=hms)
    assert bias.start_figures("", tmp_path)["lv_stress_v"] == pytest.approx(1.25, abs=1e-6)


@pytest.mark.parametrize("speed, suffix", [("fast", "a"), ("slow", "b")])
def test_a_bias_ok_that_never_rises_fails(tmp_path, speed, suffix):
    good(tmp_path)
    stop, ramp = RUNS[speed]
    cases = {"a": dict(rise=0.9 * ramp), "b": dict(rise=0.5 * ramp)}
    cases[suffix] = dict(rise=2 * stop, full=0.5 * ramp)
    write_start(tmp_path, speed, cases["a"], cases["b"])
    with pytest.raises(BenchError, match=f"start_{speed}_.*never rises"):
        bias.start_figures("", tmp_path)


def test_a_bias_ok_that_drops_again_fails(tmp_path):
    good(tmp_path)
    _stop, ramp = RUNS["fast"]
    write_start(tmp_path, "fast", dict(rise=0.9 * ramp, fall=5e-6), dict(rise=0.5 * ramp))
    with pytest.raises(BenchError, match="falls"):
        bias.start_figures("", tmp_path)


def test_a_dead_ring_current_fails(tmp_path):
    good(tmp_path, rings=(20e-6, 0.0, 22e-6, 23e-6))
    with pytest.raises(BenchError, match="ring"):
        bias.start_figures("", tmp_path)


def test_a_missing_or_garbled_run_fails(tmp_path):
    good(tmp_path)
    (tmp_path / "bias_start_slow.dat").unlink()
    with pytest.raises(BenchError, match="missing"):
        bias.start_figures("", tmp_path)
    good(tmp_path)
    path = tmp_path / "bias_start_fast.dat"
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(lines[200].split()[4], "inf", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        bias.start_figures("", tmp_path)
    good(tmp_path)
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BenchError):
        bias.start_figures("", tmp_path)


def test_first_rise_needs_a_crossing_from_below():
    time = np.linspace(0.0, 10.0, 11)
    high = np.ones_like(time)
    assert bias.first_rise(time, high, 0.5) is None
    assert bias.first_rise(time, high, 0.5, after=3.0) is None
    step = np.where(time >= 4.0, 1.0, 0.0)
    assert bias.first_rise(time, step, 0.5) == pytest.approx(3.5)
    assert bias.first_rise(time, step, 0.5, after=5.0) is None
    dip = np.where((time >= 5.0) & (time < 7.0), 0.0, 1.0)
    assert bias.first_rise(time, dip, 0.5, after=2.0) == pytest.approx(6.5)


@pytest.mark.parametrize("word", ["inf", "-inf", "nan", "1e400"])
def test_rows_refuse_values_that_are_not_finite(word):
    with pytest.raises(BenchError, match="not finite"):
        bias.rows(f"bias_row temp 27 1e-5 {word}\n", "temp", 3)


@pytest.mark.parametrize("word", ["inf", "-inf", "nan"])
def test_read_table_refuses_values_that_are_not_finite(tmp_path, word):
    path = tmp_path / "run.dat"
    path.write_text(f"time v(x)\n0 1\n1e-9 {word}\n2e-9 1\n")
    with pytest.raises(BenchError):
        bias.read_table(path, ("time", "x"))


def write_enable(folder, restart):
    """bias_enable.dat: en low from 5.5 to 15 us, bias_ok following it back at restart (None: never)."""
    time = np.linspace(0.0, 25e-6, 2501)
    en = np.where((time >= 5.5e-6) & (time < 15e-6), 0.0, 1.2)
    ok = np.where(time < 5.6e-6, np.where(time >= 1e-6, 1.2, 0.0), 0.0)
    if restart is not None:
        ok = np.where(time >= restart, 1.2, ok)
    ring = np.where(ok > 0, 20e-6, 0.0)
    columns = [time, en, ok, ring, ring / 2, 0.6 * ok / 1.2, 1e-4 * ok, np.full_like(time, 1.8),
               np.full_like(time, 0.9), np.full_like(time, 0.7), np.full_like(time, 0.6), np.full_like(time, 1.0)]
    names = ["time"] + [f"v({name})" for name in bias.ENABLE_COLUMNS[1:]]
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    (folder / "bias_enable.dat").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_enable_restart_of_a_known_run(tmp_path):
    write_enable(tmp_path, 16.5e-6)
    figures = bias.enable_figures("", tmp_path)
    assert figures["en_restart_us"] == pytest.approx(1.5, abs=0.02)
    assert figures["en_off_ok_max_v"] == pytest.approx(0.0)


@pytest.mark.xfail(strict=True, reason="enable_figures() prints en_restart_us = inf and a share of 0 when "
                                       "bias_ok never comes back, where the bench should fail")
def test_a_bias_that_never_restarts_fails(tmp_path):
    write_enable(tmp_path, None)
    with pytest.raises(BenchError):
        bias.enable_figures("", tmp_path)
