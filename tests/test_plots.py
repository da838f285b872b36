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
