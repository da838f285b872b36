import numpy as np
import pytest

from bench import pfdcp

SUPPLY = 1.2
PERIOD = 10e-9
RESET = 150e-12
ERRORS = [0.0, 0.0, -2e-9, -0.5e-9, -0.1e-9, -0.02e-9, 0.0, 0.03e-9, 0.1e-9, 0.5e-9, 2e-9, 0.0]
HELD = [False] * 10 + [True, False]


def trapezoid(time, spans, edge=20e-12):
    value = np.zeros_like(time)
    for start, end in spans:
        value = np.maximum(value, SUPPLY * np.clip(np.minimum(time - start, end - time) / edge + 0.5, 0, 1))
    return value


def pfd_table(drop=None, errors=ERRORS, held=HELD, reset=RESET):
    """An ideal tri-state PFD with every element at the same error; drop = (signal, cycle) leaves a pulse out."""
    time = np.arange(0, (len(errors) + 0.5) * PERIOD, 2e-12)
    refs = 2e-9 + PERIOD * np.arange(len(errors))
    table = {"time": time, "v(ref)": trapezoid(time, [(ref, ref + 5e-9) for ref in refs]),
             "v(hold)": trapezoid(time, [(ref - 1e-9, ref + 5e-9) for ref, hold in zip(refs, held) if hold])}
    for element in range(pfdcp.ELEMENTS):
        spans = {"fb": [], "up": [], "dn": []}
        for cycle, (ref, error, hold) in enumerate(zip(refs, errors, held)):
            feedback = ref + error
            spans["fb"].append((feedback, feedback + 0.6e-9))
            if hold:
                continue
            end = max(ref, feedback) + reset
            for name, start in (("up", ref), ("dn", feedback)):
                if drop != (name, cycle):
                    spans[name].append((start, end))
        for name, pulses in spans.items():
            table[f"v({name}{element})"] = trapezoid(time, pulses)
    return table


def test_pulses_of_a_known_train():
    time = np.arange(0, 20e-9, 2e-12)
    value = trapezoid(time, [(1e-9, 1.5e-9), (4e-9, 7e-9), (19.5e-9, 30e-9)])
    found = pfdcp.pulses(time, value, SUPPLY / 2)
    assert len(found) == 2
    assert found[0] == pytest.approx((1e-9, 1.5e-9), abs=1e-13)
    assert found[1] == pytest.approx((4e-9, 7e-9), abs=1e-13)


def test_pulse_in_takes_the_widest_in_either_order():
    narrow, wide = (1.0e-9, 1.1e-9), (1.2e-9, 1.6e-9)
    assert pfdcp.pulse_in([narrow, wide], 0.9e-9, 2e-9) == wide
    assert pfdcp.pulse_in([wide, narrow], 0.9e-9, 2e-9) == wide
    assert pfdcp.pulse_in([narrow, wide], 1.15e-9, 2e-9) == wide
    assert pfdcp.pulse_in([narrow, wide], 2e-9, 3e-9) is None


def test_widths_follow_the_error_with_its_sign():
    records = pfdcp.pfd_cycles(pfd_table(), SUPPLY)
    running = [record for record in records if not record["hold"]]
    for record in running:
        expected_up = max(0.0, record["error"]) + RESET
        expected_dn = max(0.0, -record["error"]) + RESET
        assert record["up"] == pytest.approx(expected_up, abs=2e-12)
        assert record["dn"] == pytest.approx(expected_dn, abs=2e-12)
        assert record["overlap"] == pytest.approx(RESET, abs=2e-12)
    assert [record["cycle"] for record in running if record["element"] == 0] == [2, 3, 4, 5, 6, 7, 8, 9, 11]
    figures = pfdcp.pfd_figures(records)
    assert figures["reset_ps"] == pytest.approx(150, abs=2)
    assert figures["pfd_slope"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("drop", [("up", 4), ("dn", 8), ("dn", 11), ("up", 2)])
def test_a_missing_pulse_fails(drop):
    with pytest.raises(pfdcp.BenchError, match=f"no {drop[0]} pulse"):
        pfdcp.pfd_cycles(pfd_table(drop=drop), SUPPLY)


def test_no_pulse_under_hold_is_expected():
    records = pfdcp.pfd_cycles(pfd_table(drop=("up", 10)), SUPPLY)
    held = [record for record in records if record["hold"]]
    assert len(held) == pfdcp.ELEMENTS
    assert all(record["peak"] < 0.01 for record in held)


def test_an_output_stuck_high_fails():
    table = pfd_table()
    table["v(dn2)"] = np.full_like(table["time"], SUPPLY)
    with pytest.raises(pfdcp.BenchError, match="element 2"):
        pfdcp.pfd_cycles(table, SUPPLY)


def test_a_dead_reference_fails():
    table = pfd_table()
    table["v(ref)"] = np.zeros_like(table["time"])
    with pytest.raises(pfdcp.BenchError, match="reference edges"):
        pfdcp.pfd_cycles(table, SUPPLY)
