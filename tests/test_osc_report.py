import numpy as np
import pytest

from bench import osc

WINDOW = (0.3, 0.9)
CENTRES = 1.5e9 * 1.125 ** np.arange(osc.BANDS)


def known_table():
    """Eight bands 1.125 apart, each from 0.92 to 1.08 of its centre."""
    return np.outer(CENTRES, [0.92, 1.0, 1.08])


def printed(capsys, tuning, window=WINDOW):
    osc.report(tuning, window, (0.3, 0.4), 5e-3)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_report_of_a_known_table(capsys):
    found = printed(capsys, known_table())
    assert found["f_min_ghz"] == pytest.approx(1.38, abs=1e-4)
    assert found["f_max_ghz"] == pytest.approx(1.5 * 1.125 ** 7 * 1.08, abs=1e-4)
    assert found["band0_centre_ghz"] == pytest.approx(1.5, abs=1e-4)
    assert found["band7_centre_ghz"] == pytest.approx(1.5 * 1.125 ** 7, abs=1e-4)
    # 1.08 against 1.125 x 0.92 = 1.035, over the lower band's span of 0.16
    assert found["overlap_min_pct"] == pytest.approx(100 * 0.045 / 0.16, abs=0.01)
    assert found["span_min_pct"] == pytest.approx(8.0, abs=0.01)
    assert found["step_max"] == pytest.approx(1.125, abs=1e-4)
    assert found["kvco_rel_min_per_v"] == pytest.approx(0.16 / 0.6, abs=1e-4)
    assert found["band3_kvco_mhz_v"] == pytest.approx(0.16 * CENTRES[3] / 0.6 / 1e6, abs=0.1)
    assert found["band5_low_ghz"] == pytest.approx(0.92 * CENTRES[5] / 1e9, abs=1e-4)


def test_report_takes_the_band_centres_not_the_band_ends(capsys):
    tuning = known_table()
    tuning[0, 1] *= 1.01
    tuning[-1, 1] *= 0.99
    found = printed(capsys, tuning)
    assert found["band0_centre_ghz"] == pytest.approx(1.515, abs=1e-4)
    assert found["band7_centre_ghz"] == pytest.approx(0.99 * CENTRES[-1] / 1e9, abs=1e-4)
    assert found["f_min_ghz"] == pytest.approx(1.38, abs=1e-4)


@pytest.mark.parametrize("tight, loose", [(1, 5), (5, 1)])
def test_report_picks_the_smallest_overlap_in_either_order(capsys, tight, loose):
    tuning = known_table()
    tuning[tight + 1, 0] = 0.99 * tuning[tight, 2]
    tuning[loose + 1, 0] = 0.98 * tuning[loose, 2]
    # 0.0108 of the tight band's centre over its neighbour's span of 1.215 - 1.0692
    assert printed(capsys, tuning)["overlap_min_pct"] == pytest.approx(100 * 0.0108 / 0.1458, abs=0.01)


@pytest.mark.parametrize("narrow, wide", [(2, 6), (6, 2)])
def test_report_picks_the_extreme_spans_and_gains_in_either_order(capsys, narrow, wide):
    tuning = known_table()
    tuning[narrow, 0] = 0.97 * CENTRES[narrow]
    tuning[wide, 0] = 0.95 * CENTRES[wide]
    tuning[wide, 2] = 1.12 * CENTRES[wide]
    found = printed(capsys, tuning)
    assert found["span_min_pct"] == pytest.approx(50 * 0.11, abs=0.01)
    assert found["kvco_rel_min_per_v"] == pytest.approx(0.11 / 0.6, abs=1e-4)
    assert found["kvco_rel_max_per_v"] == pytest.approx(0.17 / 0.6, abs=1e-4)


@pytest.mark.parametrize("lowest, highest", [((0, 0), (7, 2)), ((1, 0), (6, 2))])
def test_range_ends_are_the_table_extremes_in_any_band(capsys, lowest, highest):
    tuning = known_table()
    tuning[lowest] = 1.30e9
    tuning[highest] = 6.0e9
    found = printed(capsys, tuning)
    assert found["f_min_ghz"] == pytest.approx(1.30, abs=1e-4)
    assert found["f_max_ghz"] == pytest.approx(6.0, abs=1e-4)


def refused(capsys, tuning, window=WINDOW):
    with pytest.raises(osc.OscillatorError):
        osc.report(tuning, window, (0.3, 0.4), 5e-3)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("band", [0, 4, 7])
def test_a_band_that_does_not_tune_is_refused(capsys, band):
    tuning = known_table()
    tuning[band] = CENTRES[band]
    refused(capsys, tuning)


def test_a_band_that_tunes_backwards_is_refused(capsys):
    tuning = known_table()
    tuning[3] = tuning[3, ::-1]
    refused(capsys, tuning)


@pytest.mark.parametrize("order", [[1, 0, 2, 3, 4, 5, 6, 7], [0, 1, 2, 3, 4, 5, 7, 6], list(range(7, -1, -1))])
def test_bands_out_of_order_are_refused(capsys, order):
    refused(capsys, known_table()[order])


@pytest.mark.parametrize("value", [np.nan, np.inf, -1.0, 0.0])
def test_a_garbled_entry_is_refused(capsys, value):
    tuning = known_table()
    tuning[2, 1] = value
    refused(capsys, tuning)


@pytest.mark.parametrize("tuning", [known_table()[:7], known_table()[:, :2], known_table().ravel(),
                                    np.vstack([known_table(), 1.2 * known_table()[-1:]])])
def test_a_table_of_the_wrong_shape_is_refused(capsys, tuning):
    refused(capsys, tuning)


def test_an_empty_window_is_refused(capsys):
    refused(capsys, known_table(), (0.9, 0.3))


def test_overlaps_gains_and_spans_refuse_garbled_tables():
    garbled = known_table()
    garbled[5, 2] = np.nan
    for measure in (osc.overlaps, osc.spans, lambda table: osc.gains(table, *WINDOW)):
        with pytest.raises(osc.OscillatorError):
            measure(garbled)
        with pytest.raises(osc.OscillatorError):
            measure(known_table()[0])


def test_overlap_of_a_band_inside_its_neighbour():
    # the upper band's whole span lies inside the lower band's
    assert osc.overlaps([[1.0, 1.15, 1.3], [1.1, 1.18, 1.25]]) == pytest.approx([100.0])
