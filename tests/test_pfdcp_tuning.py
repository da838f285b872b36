import numpy as np
import pytest

from bench import pfdcp

WINDOW = (0.3, 0.9)
def test_two_point_gain_and_control():
    # 1.7 GHz/V through 2.40 GHz at 0.57 V
    controls = (0.57, 0.63)
    found = (2.40e9, 2.40e9 + 1.7e9 * 0.06)
    vtune, gain = pfdcp.two_point(2.43e9, controls, found, WINDOW)
    assert gain == pytest.approx(1.7e9, rel=1e-9)
    assert vtune == pytest.approx(0.57 + 0.03e9 / 1.7e9, abs=1e-9)


def test_two_point_refuses_a_falling_or_flat_curve():
    with pytest.raises(pfdcp.BenchError, match="does not rise"):
        pfdcp.two_point(2.43e9, (0.57, 0.63), (2.5e9, 2.4e9), WINDOW)
    with pytest.raises(pfdcp.BenchError, match="does not rise"):
        pfdcp.two_point(2.43e9, (0.57, 0.63), (2.4e9, 2.4e9), WINDOW)
    with pytest.raises(pfdcp.BenchError, match="not in order"):
        pfdcp.two_point(2.43e9, (0.63, 0.57), (2.4e9, 2.5e9), WINDOW)


def test_two_point_refuses_a_far_target():
    with pytest.raises(pfdcp.OutsideWindow, match="outside the window"):
        pfdcp.two_point(3.5e9, (0.57, 0.63), (2.40e9, 2.50e9), WINDOW)
    with pytest.raises(pfdcp.OutsideWindow, match="too far"):
        pfdcp.two_point(2.55e9, (0.57, 0.63), (2.40e9, 2.41e9), (0.0, 10.0))


@pytest.mark.parametrize("centre, side", [(2.30e9, 1), (2.56e9, -1)])
def test_points_straddle_the_estimate_on_the_right_side(centre, side):
    first, second = pfdcp.point_controls(2.43e9, centre, WINDOW)
    assert second - first == pytest.approx(2 * pfdcp.POINT_SPAN)
    middle = 0.5 * (first + second)
    assert np.sign(middle - 0.6) == side
    assert abs(middle - 0.6) == pytest.approx(abs(np.log(2.43e9 / centre)) / pfdcp.GAIN_GUESS, rel=1e-9)


def test_points_stay_inside_the_window():
    first, second = pfdcp.point_controls(2.43e9, 1.5e9, WINDOW)
    assert second == pytest.approx(WINDOW[1])
    with pytest.raises(pfdcp.BenchError, match="no target"):
        pfdcp.point_controls(2.43e9, 0.0, WINDOW)


def mode(offset_ps, place_ps, tone_uv):
    return {"offset": offset_ps * 1e-12, "place": place_ps * 1e-12, "tones": np.array([tone_uv, tone_uv / 4]) * 1e-6}


def test_a_run_on_its_balance_is_kept():
    assert not pfdcp.needs_repeat("sta", mode(141.3, 144.0, 500), {"fallback": mode(146.8, 146.0, 60)}, 2e9)


@pytest.mark.parametrize("averaging, fallback, expected", [(20, 60, False), (60, 20, True)])
def test_an_averaging_run_off_balance_is_repeated_only_if_it_could_be_worst(averaging, fallback, expected):
    found = mode(141.3, 157.9, averaging)
    assert pfdcp.needs_repeat("sta", found, {"fallback": mode(146.8, 146.0, fallback)}, 2e9) is expected


def test_a_mode_alone_off_balance_is_repeated():
    assert pfdcp.needs_repeat("fallback", mode(146.8, 157.9, 60), {}, 2e9)
    assert not pfdcp.needs_repeat("fallback", mode(146.8, 150.0, 60), {}, 2e9)


def test_mode_spurs_follow_the_harmonic():
    spurs = pfdcp.mode_spurs("sta", [100e-6, 100e-6], 2e9)
    assert spurs["ref_spur_sta_h1_dbc"] == pytest.approx(20 * np.log10(2e9 * 100e-6 / 2 / 100e6))
    assert spurs["ref_spur_sta_h1_dbc"] - spurs["ref_spur_sta_h2_dbc"] == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(pfdcp.BenchError):
        pfdcp.mode_spurs("sta", [0.0], 2e9)


@pytest.mark.parametrize("averaging_uv, repeated", [(20, False), (200, True)])
def test_spur_runs_repeat_the_averaging_mode_only_when_it_could_be_worst(monkeypatch, tmp_path, averaging_uv,
                                                                          repeated):
    calls = []

    def sweep_run(folder, header, netlist, vtune, code):
        return {"balance": 157.9e-12, "fb_delay": 150e-12, "gain": 70e-6}

    def mode_in_lock(folder, header, netlist, vtune, word, name, ring_period, sweep, place, repeat=True, code=1):
        calls.append((name, round(place * 1e12, 1), repeat))
        if name == "fallback":
            return dict(mode(146.4, place * 1e12, 100), runs=1, cpu=1.0)
        return dict(mode(141.0, place * 1e12, averaging_uv), runs=1, cpu=1.0)

    monkeypatch.setattr(pfdcp, "sweep_run", sweep_run)
    monkeypatch.setattr(pfdcp, "mode_in_lock", mode_in_lock)
    _sweep, modes = pfdcp.spur_runs(tmp_path, "", "", 0.6, 24.3, 2e9)
    assert calls[:2] == [("sta", 157.9, False), ("fallback", 141.0, True)]
    assert (len(calls) == 3) is repeated
    assert modes["sta"]["runs"] == (2 if repeated else 1)
    if repeated:
        assert calls[2] == ("sta", 141.0, False)
