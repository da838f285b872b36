from pathlib import Path

import numpy as np
import pytest

from bench import hold_path, spicerun

SUPPLY = 1.2
MID = 0.6
STEP = 10e-12


def square(time, starts, width=0.6e-9, edge=50e-12):
    value = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start) / edge + 0.5, 0, 1)
        fall = np.clip((start + width - time) / edge + 0.5, 0, 1)
        value = np.maximum(value, SUPPLY * np.minimum(rise, fall))
    return value


def held_table(plan, start, tau, release_step=0.0, kicks=(), gap=0.0):
    """A run in which vctrl and C1's node relax from start to MID with time constant tau during the hold."""
    time = np.arange(0, plan["end"] + STEP / 2, STEP)
    hold = (time >= plan["hold_on"]) & (time < plan["hold_off"])
    after = time >= plan["hold_off"]
    vctrl = np.full_like(time, start)
    elapsed = np.clip(time - plan["hold_on"], 0, plan["hold_off"] - plan["hold_on"])
    vctrl = np.where(time >= plan["hold_on"], MID + (start - MID) * np.exp(-elapsed / tau), vctrl)
    vctrl = vctrl + np.where(after, release_step, 0.0)
    zero = vctrl.copy()
    refs = hold_path.FIRST_REF + hold_path.PERIOD * np.arange(int(plan["end"] / hold_path.PERIOD) + 1)
    refs = refs[refs < plan["end"] - 1e-9]
    for moment, size in kicks:
        vctrl = vctrl + np.where(time >= moment, size, 0.0)
    pfd_hold = np.where(hold | (time < 2e-9), SUPPLY, 0.0)
    fbs = [point[0] for point in plan["feedback"] if point[1] == 0 and point[0] > 0][::2]
    return {"time": time, "v(ref)": square(time, refs, 4.9e-9), "v(fb0)": square(time, fbs),
            "v(pfd_hold)": pfd_hold, "v(vctrl)": vctrl, "v(xfilter.zero)": zero,
            "v(xcp.dummy)": vctrl + gap, "v(vref_mid)": np.full_like(time, MID)}


def test_schedules_have_increasing_times():
    for kind in ("search", "low", "high"):
        plan = hold_path.schedule(kind, SUPPLY)
        for name in ("hold", "pfd_hold", "feedback"):
            times = [point[0] for point in plan[name]]
            assert np.all(np.diff(times) > 0), (kind, name)
        assert plan["hold_off"] - plan["hold_on"] == pytest.approx(
            hold_path.SEARCH if kind == "search" else hold_path.RETARGET)


def test_unknown_run_fails():
    with pytest.raises(hold_path.BenchError):
        hold_path.schedule("sideways", SUPPLY)


def test_hold_error_and_settling():
    plan = hold_path.schedule("low", SUPPLY)
    table = held_table(plan, 0.35, 4e-9, release_step=2e-3)
    figures = hold_path.hold_figures(table, plan, SUPPLY)
    expected = -250 * np.exp(-(hold_path.RETARGET - 0.1e-9) / 4e-9)
    assert figures["vctrl_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["release_mv"] == pytest.approx(2.0, abs=0.05)
    assert figures["settle_ns"] * 1e9 == pytest.approx(4 * np.log(250 / 5), abs=0.1)


def test_hold_that_does_not_settle():
    plan = hold_path.schedule("high", SUPPLY)
    table = held_table(plan, 0.85, 40e-9)
    figures = hold_path.hold_figures(table, plan, SUPPLY)
    assert figures["settle_ns"] is None
    assert figures["vctrl_mv"] == pytest.approx(250 * np.exp(-19.9 / 40), rel=0.02)


def test_first_step_sign_and_lead():
    plan = hold_path.schedule("low", SUPPLY)
    first = hold_path.FIRST_REF + 5 * hold_path.PERIOD
    for size in (10e-3, -7e-3):
        table = held_table(plan, 0.6, 1e-9, kicks=[(first + 1e-9, size)])
        step = hold_path.first_step(table, SUPPLY, plan["hold_off"])
        assert step["step_mv"] == pytest.approx(1e3 * size, abs=0.05)
        assert step["lead_ps"] == pytest.approx(500, abs=5)


def test_gap_at_edges_picks_the_largest_magnitude():
    plan = hold_path.schedule("low", SUPPLY)
    table = held_table(plan, 0.6, 1e-9)
    table["v(xcp.dummy)"] = table["v(vctrl)"] + np.where(table["time"] < 30e-9, 3e-3, -8e-3)
    assert hold_path.gap_at_edges(table, SUPPLY) == pytest.approx(-8.0, abs=0.01)
    table["v(xcp.dummy)"] = table["v(vctrl)"] + np.where(table["time"] < 30e-9, -8e-3, 3e-3)
    assert hold_path.gap_at_edges(table, SUPPLY) == pytest.approx(-8.0, abs=0.01)


def test_gap_without_running_edges_fails():
    plan = hold_path.schedule("low", SUPPLY)
    table = held_table(plan, 0.6, 1e-9)
    table["v(pfd_hold)"] = np.full_like(table["time"], SUPPLY)
    with pytest.raises(hold_path.BenchError):
        hold_path.gap_at_edges(table, SUPPLY)


def test_worst_in_both_orders():
    assert hold_path.worst([3.0, -5.0]) == -5.0
    assert hold_path.worst([-5.0, 3.0]) == -5.0
    with pytest.raises(hold_path.BenchError):
        hold_path.worst([])


def summary_inputs(low_step, high_step, search_tau=50e-9):
    results = {}
    for kind, start, step in (("search", 0.35, 0.0), ("low", 0.35, low_step), ("high", 0.85, high_step)):
        plan = hold_path.schedule(kind, SUPPLY)
        tau = search_tau if kind == "search" else 3e-9
        kicks = []
        if kind != "search":
            kicks = [(hold_path.FIRST_REF + 5 * hold_path.PERIOD + 1e-9, step)]
        results[kind] = (held_table(plan, start, tau, kicks=kicks, gap=2e-3), plan)
    return results


def test_summary_takes_the_smaller_first_step_in_both_orders():
    figures = hold_path.summary(summary_inputs(12e-3, 4e-3), SUPPLY)
    assert figures["retarget_first_step_mv"] == pytest.approx(4.0, abs=0.05)
    figures = hold_path.summary(summary_inputs(4e-3, 12e-3), SUPPLY)
    assert figures["retarget_first_step_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["dummy_gap_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["retarget_vctrl_err_mv"] < 1.0


def test_vref_mid_kick_and_end_offset_in_both_orders():
    for kick, offset in ((-40e-3, 3e-3), (25e-3, -6e-3)):
        results = summary_inputs(4e-3, 4e-3)
        for kind in ("low", "high"):
            table, plan = results[kind]
            time = table["time"]
            kicked = (time >= plan["hold_on"] + 1e-9) & (time < plan["hold_on"] + 2e-9)
            settled = (time >= plan["hold_on"] + 2e-9) & (time < plan["hold_off"] + 1e-9)
            table["v(vref_mid)"] = MID + np.where(kicked, kick, 0.0) + np.where(settled, offset, 0.0)
        figures = hold_path.summary(results, SUPPLY)
        assert figures["vref_mid_pull_mv"] == pytest.approx(1e3 * abs(kick), abs=0.01)
        assert figures["vref_mid_end_mv"] == pytest.approx(1e3 * abs(offset), abs=0.01)


def test_summary_fails_when_the_search_hold_does_not_settle():
    with pytest.raises(hold_path.BenchError):
        hold_path.summary(summary_inputs(4e-3, 4e-3, search_tau=1e-6), SUPPLY)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(hold_path.BenchError):
        hold_path.read_table(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vctrl)\n0 0.6\n1e-9 zero\n2e-9 0.6\n")
    with pytest.raises(hold_path.BenchError):
        hold_path.read_table(garbled, ["time", "v(vctrl)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(vctrl)\n0 0.6\n1e-9 0.6\n2e-9 0.6\n")
    with pytest.raises(hold_path.BenchError):
        hold_path.read_table(short, ["time", "v(vctrl)", "v(xcp.dummy)"])


def test_header_without_supply_fails():
    with pytest.raises(hold_path.BenchError):
        hold_path.header_supply("* tt\n.temp 27\n")
    assert hold_path.header_supply(".param vdd=1.14\n") == pytest.approx(1.14)


def dc_table(offset_low, offset_high):
    vctrl = np.arange(0.2, SUPPLY - 0.2 + 1e-9, 0.01)
    slope = (offset_high - offset_low) / (vctrl[-1] - vctrl[0])
    gap = offset_low + slope * (vctrl - vctrl[0])
    return {"v-sweep": vctrl, "v(xcp.dummy)": vctrl + gap, "v(xcp.rep)": vctrl + 0.015}


def test_dummy_gap_only_inside_the_window_and_both_orders():
    figures = hold_path.dummy_figures({0: dc_table(5e-3, -2e-3), 1: dc_table(-2e-3, 5e-3)}, SUPPLY)
    inside = 5e-3 - 7e-3 * 0.1 / 0.8
    assert figures["dummy_dc_mv_c0"] == pytest.approx(1e3 * inside, abs=0.01)
    assert figures["dummy_dc_mv_c1"] == pytest.approx(1e3 * inside, abs=0.01)
    assert figures["dummy_dc_gap_mv"] == pytest.approx(1e3 * inside, abs=0.01)
    assert figures["rep_dc_mv_c0"] == pytest.approx(15.0, abs=0.01)


def test_dummy_sweep_outside_the_window_fails():
    table = dc_table(0, 0)
    short = {name: values[:8] for name, values in table.items()}
    with pytest.raises(hold_path.BenchError):
        hold_path.dummy_figures({0: short}, SUPPLY)


HEADER = """* ss
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_wcs
.param vdd=1.14
"""


def test_passive_crossing_rewrites_the_three_passive_sections():
    header = hold_path.with_passives(HEADER, "bcs")
    assert "res_bcs" in header and "cap_bcs" in header and "hbt_bcs" in header
    assert "mos_ss" in header and "wcs" not in header


def test_passive_crossing_fails_on_a_bad_corner_or_header():
    with pytest.raises(hold_path.BenchError):
        hold_path.with_passives(HEADER, "nokit")
    with pytest.raises(hold_path.BenchError):
        hold_path.with_passives(HEADER.replace("cornerHBT", "cornerXYZ"), "bcs")


DRIVER_TEXT = """offset_zero_mv = -0.42
offset_vctrl_mv = 1.7
held_supply_ma = 6.1
"""


def leak_table(zero, vctrl):
    return {"v-sweep": np.array([0.3, 0.6, 0.9]), "i(vleakz)": np.array(zero), "i(vleakv)": np.array(vctrl)}


def test_driver_figures_and_worst_leakage_in_both_orders():
    for zero, vctrl in (([-2e-9, 5e-9, 1e-9], [1e-10, -3e-10, 0.0]), ([1e-9, 5e-9, -2e-9], [0.0, -3e-10, 1e-10])):
        figures = hold_path.driver_figures(DRIVER_TEXT, leak_table(zero, vctrl))
        assert figures["leak_zero_na"] == pytest.approx(5.0)
        assert figures["leak_vctrl_na"] == pytest.approx(-0.3)
    assert figures["hold_offset_zero_mv"] == pytest.approx(-0.42)
    assert figures["hold_offset_vctrl_mv"] == pytest.approx(1.7)
    assert figures["hold_supply_ma"] == pytest.approx(6.1)


def test_driver_figures_fail_without_a_print_or_a_sweep():
    with pytest.raises(hold_path.BenchError):
        hold_path.driver_figures(DRIVER_TEXT.replace("offset_vctrl_mv", "offset_vctrl"), leak_table([0, 0, 0], [0, 0, 0]))
    short = {name: values[:2] for name, values in leak_table([0, 0, 0], [0, 0, 0]).items()}
    with pytest.raises(hold_path.BenchError):
        hold_path.driver_figures(DRIVER_TEXT, short)


def test_runs_delete_stale_tables_before_ngspice(tmp_path, monkeypatch):
    listing = []

    def prepare(folder, header, netlist):
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)

    def ngspice(deck, folder, log="run.log"):
        listing.append(sorted(path.name for path in Path(folder).iterdir()))
        return ""

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spicerun, "ROOT", tmp_path)
    monkeypatch.setattr(spicerun, "prepare", prepare)
    monkeypatch.setattr(spicerun, "ngspice", ngspice)
    monkeypatch.setattr(spicerun, "corner_header", lambda *args, **kwargs: ".param vdd=1.2\n")
    monkeypatch.setattr(spicerun, "built_cells", lambda: "")
    folders = {hold_path.driver_run: tmp_path / "build/run/hold_path_dc-tt",
               hold_path.dummy_run: tmp_path / "build/run/dummy_dc-tt",
               hold_path.boost_run: tmp_path / "build/run/hold_path_boost-tt/switch"}
    for run, folder in folders.items():
        folder.mkdir(parents=True)
        for name in ("hold_path_leak.txt", "dummy_dc_c0.txt", "hold_path_switch.txt"):
            (folder / name).write_text("v-sweep i(vleakz)\n0.3 0\n0.6 0\n0.9 0\n")
        listing.clear()
        with pytest.raises(hold_path.BenchError):
            run("tt")
        assert listing and not [name for name in listing[0] if name.endswith(".txt")]


def switch_table(ron, half=2350.0, near_vctrl=2400.0):
    """Currents into C1's node and vctrl of the switch deck for a switch of ron (ohm) at each level."""
    level = np.arange(0.3, SUPPLY - 0.3 + 1e-9, 0.05)
    ron = np.broadcast_to(np.asarray(ron, dtype=float), level.shape)
    step = hold_path.SWITCH_STEP
    return {"v-sweep": level, "i(vzeroon)": -step * (1 / half + 1 / ron), "i(vvctrlon)": np.full_like(level, -step / near_vctrl),
            "i(vzerooff)": np.full_like(level, -step / half), "i(vvctrloff)": np.full_like(level, -step / near_vctrl)}


def test_switch_figures_known_answer_and_worst_in_both_orders():
    level = np.arange(0.3, SUPPLY - 0.3 + 1e-9, 0.05)
    hump = 20.0 + 60.0 * np.exp(-((level - 0.6) / 0.1) ** 2)
    for ron in (hump + 40.0 * (level < 0.32), hump + 40.0 * (level > 0.88)):
        figures = hold_path.switch_figures(switch_table(ron), SUPPLY)
        assert figures["boost_ron_max_ohm"] == pytest.approx(max(ron), rel=1e-6)
        assert figures["boost_ron_mid_ohm"] == pytest.approx(80.0, rel=1e-6)
        assert figures["r1_half_c1_ohm"] == pytest.approx(2350.0)
        assert figures["r1_half_vctrl_ohm"] == pytest.approx(2400.0)


def test_switch_that_conducts_less_when_on_fails():
    table = switch_table(100.0)
    table["i(vzeroon)"], table["i(vzerooff)"] = table["i(vzerooff)"], table["i(vzeroon)"]
    with pytest.raises(hold_path.BenchError):
        hold_path.switch_figures(table, SUPPLY)
    short = {name: values[:3] for name, values in switch_table(100.0).items()}
    with pytest.raises(hold_path.BenchError):
        hold_path.switch_figures(short, SUPPLY)


def boost_table(on_kick, off_kick, net=0.0, tau=10e-9, start=0.6):
    """vctrl with a decaying kick after each boost edge and a net step left after boost off."""
    time = np.arange(0, hold_path.BOOST_END + STEP / 2, STEP)
    vctrl = np.full_like(time, start)
    for edge, kick in ((hold_path.BOOST_ON, on_kick), (hold_path.BOOST_OFF, off_kick)):
        after = time >= edge
        vctrl = vctrl + np.where(after, kick * np.exp(-(time - edge) / tau), 0.0)
    vctrl = vctrl + np.where(time >= hold_path.BOOST_OFF, net * (1 - np.exp(-(time - hold_path.BOOST_OFF) / tau)), 0.0)
    boost = np.where((time >= hold_path.BOOST_ON) & (time < hold_path.BOOST_OFF), SUPPLY, 0.0)
    return {"time": time, "v(boost)": boost, "v(vctrl)": vctrl, "v(xfilter.zero)": np.full_like(time, start)}


def test_boost_steps_known_answer_with_both_signs():
    figures = hold_path.boost_steps(boost_table(3e-3, -2e-3, net=0.5e-3))
    assert figures["on_peak_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["off_peak_mv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["on_step_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["off_step_mv"] == pytest.approx(0.5, abs=1e-3)
    assert figures["on_area_mv_ns"] == pytest.approx(30.0, rel=0.02)
    assert figures["off_area_mv_ns"] == pytest.approx(-20.0 - 5.0, rel=0.02)
    figures = hold_path.boost_steps(boost_table(-3e-3, 2e-3))
    assert figures["on_peak_mv"] == pytest.approx(-3.0, abs=0.01)
    assert figures["off_peak_mv"] == pytest.approx(2.0, abs=0.01)


def test_boost_run_that_stops_early_fails():
    table = boost_table(1e-3, 1e-3)
    short = {name: values[table["time"] < hold_path.BOOST_OFF] for name, values in table.items()}
    with pytest.raises(hold_path.BenchError):
        hold_path.boost_steps(short)
