import numpy as np
import pytest

from bench import sel_measure as sm
from bench.timing import MeasurementError


def figures(name, slow, fast):
    return {f"{name}_1p8": slow, f"{name}_3p0": fast}


@pytest.mark.parametrize("slow, fast", [(-3.0, 2.0), (2.0, -3.0)])
def test_signed_worst_keeps_the_larger_magnitude_in_either_order(slow, fast):
    assert sm.worst_over_frequencies(figures("spacing_err_ps", slow, fast), "spacing_err_ps", signed=True) == -3.0


@pytest.mark.parametrize("slow, fast", [(3.0, -2.0), (-2.0, 3.0)])
def test_signed_worst_of_a_positive_error(slow, fast):
    assert sm.worst_over_frequencies(figures("spacing_err_ps", slow, fast), "spacing_err_ps", signed=True) == 3.0


@pytest.mark.parametrize("slow, fast", [(1.31, 1.62), (1.62, 1.31)])
def test_plain_worst_is_the_largest_in_either_order(slow, fast):
    assert sm.worst_over_frequencies(figures("power_mw", slow, fast), "power_mw") == pytest.approx(1.62)


@pytest.mark.parametrize("missing", ["1p8", "3p0"])
def test_a_missing_frequency_fails(missing):
    found = figures("fb_rise_ps", 40.0, 45.0)
    del found[f"fb_rise_ps_{missing}"]
    with pytest.raises(MeasurementError, match=missing):
        sm.worst_over_frequencies(found, "fb_rise_ps")
    with pytest.raises(MeasurementError, match=missing):
        sm.worst_over_frequencies({f"spacing_err_ps_{tag}": 1.0 for tag in sm.FREQUENCIES if tag != missing},
                                  "spacing_err_ps", signed=True)


@pytest.mark.parametrize("slow, fast", [(np.nan, 1.0), (1.0, np.nan), (np.inf, 1.0)])
@pytest.mark.parametrize("signed", [False, True])
def test_a_value_that_is_not_a_number_fails_in_either_place(slow, fast, signed):
    with pytest.raises(MeasurementError):
        sm.worst_over_frequencies(figures("clk_to_fb_ps", slow, fast), "clk_to_fb_ps", signed=signed)


def test_worst_refuses_nan():
    with pytest.raises(MeasurementError):
        sm.worst([1.0, np.nan])
