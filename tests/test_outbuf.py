import numpy as np
import pytest

from bench import outbuf
from bench.timing import MeasurementError

STEP = 0.5e-12
EDGE = 20e-12


def clock(time, period, high_share, start_high=False):
    """A 0 to 1.2 V clock with 20 ps ramps, high for high_share of each period."""
    phase = np.mod(time, period) / period
    value = np.where(phase < high_share, 1.2, 0.0)
    if start_high:
        value = 1.2 - value
    kernel = np.ones(int(EDGE / STEP)) / int(EDGE / STEP)
    return np.convolve(value, kernel, mode="same")


def table(frequency, high_share, periods=40, power=1e-3):
    time = np.arange(0.0, periods / frequency, STEP)
    vdd = np.full_like(time, 1.2)
    return {"time": time, "out": clock(time, 1 / frequency, high_share), "vdd": vdd,
            "vddh": np.full_like(time, 1.8), "ivdd": np.full_like(time, -power / 1.2),
            "ivddh": np.zeros_like(time)}


def test_duty_cycle_of_a_known_clock_in_both_polarities():
    period = 1 / 2.4e9
    time = np.arange(0.0, 30 * period, STEP)
    assert outbuf.duty_cycle(time, clock(time, period, 0.4), 0.6, 5 * period) == pytest.approx(0.40, abs=0.002)
    assert outbuf.duty_cycle(time, 1.2 - clock(time, period, 0.4), 0.6, 5 * period) == pytest.approx(0.60, abs=0.002)
    assert outbuf.duty_cycle(time, clock(time, period, 0.4, True), 0.6, 5 * period) == pytest.approx(0.60, abs=0.002)


def test_duty_cycle_needs_edges():
    time = np.arange(0.0, 10e-9, STEP)
    with pytest.raises(MeasurementError):
        outbuf.duty_cycle(time, np.zeros_like(time), 0.6, 0.0)


def test_run_figures_read_duty_and_power():
    duty, power = outbuf.run_figures(table(3e9, 0.47, power=1.5e-3), 3e9)
    assert duty == pytest.approx(47.0, abs=0.2)
    assert power == pytest.approx(1.5, abs=1e-6)


def test_a_clock_at_half_the_frequency_is_refused():
    with pytest.raises(MeasurementError):
        outbuf.run_figures(table(1.5e9, 0.5), 3e9)


def write(folder, name, run):
    names = outbuf.COLUMNS
    lines = ["time " + " ".join(names)]
    for row in range(run["time"].size):
        lines.append(" ".join(f"{run[key][row]:.9e}" for key in ["time"] + names))
    (folder / name).write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("slow, fast, worst", [(0.53, 0.46, -4.0), (0.46, 0.53, -4.0), (0.55, 0.48, 5.0)])
def test_the_worst_duty_error_keeps_its_sign_in_either_order(tmp_path, slow, fast, worst):
    write(tmp_path, outbuf.FILES["1p8"], table(1.8e9, slow))
    write(tmp_path, outbuf.FILES["3p0"], table(3.0e9, fast))
    figures = outbuf.figures_of(tmp_path)
    assert figures["duty_err_pct"] == pytest.approx(worst, abs=0.3)


def test_a_missing_run_fails_and_keeps_the_other(tmp_path):
    write(tmp_path, outbuf.FILES["1p8"], table(1.8e9, 0.5))
    with pytest.raises(MeasurementError) as caught:
        outbuf.figures_of(tmp_path)
    assert "3p0" in caught.value.args[0]
    assert caught.value.args[1]["duty_pct_1p8"] == pytest.approx(50.0, abs=0.3)


def test_a_garbled_run_fails(tmp_path):
    write(tmp_path, outbuf.FILES["1p8"], table(1.8e9, 0.5))
    (tmp_path / outbuf.FILES["3p0"]).write_text("time out vdd vddh ivdd ivddh\n0 0 1.2 1.8 0 x\n")
    with pytest.raises(MeasurementError):
        outbuf.figures_of(tmp_path)
