import numpy as np
import pytest

from bench import pfdcp
from model import bench, fit

FILTER = """** sch_path: loop_filter.sch
.subckt loop_filter vctrl vtune hold vref_mid vdd vss boost
XR1 vctrl r1mid sub! rppd w=2e-6 l=18e-6 m=1 b=0
XR4 r1mid zero sub! rppd w=2e-6 l=18e-6 m=1 b=0
XC1 zero vss cap_cmim w=50e-6 l=50e-6 m=25
XC2 vctrl vss cap_cmim w=29e-6 l=29e-6 m=1
XR3 vctrl vtune sub! rppd w=1e-6 l=19.2e-6 m=1 b=0
XC3 vtune vss cap_cmim w=23e-6 l=23e-6 m=1
XC4 vctrl vss cparasitic C=40f
XC5 vtune vss cparasitic C=20f
XR2 rtop nref sub! rppd w=1e-6 l=56e-6 m=1 b=0
XM15 zero za vdd vdd sg13_lv_pmos w=225u l=0.2u ng=45 m=1
XM40 r1mid ngate zero vss sg13_lv_nmos w=200u l=0.13u ng=20 m=1
XM41 zero pgate r1mid zero sg13_lv_pmos w=200u l=0.13u ng=20 m=1
.ends
"""

SINGLE_FILTER = """** sch_path: loop_filter.sch
.subckt loop_filter vctrl vtune hold vref_mid vdd vss
XR1 vctrl zero sub! rppd w=2e-6 l=30e-6 m=1 b=0
XC1 zero vss cap_cmim w=50e-6 l=50e-6 m=25
XC2 vctrl vss cap_cmim w=45e-6 l=45e-6 m=1
XR3 vctrl vtune sub! rppd w=1e-6 l=19.2e-6 m=1 b=0
XC3 vtune vss cap_cmim w=23e-6 l=23e-6 m=1
XM1 zero hold vref_mid vss sg13_lv_nmos w=40u l=0.15u ng=8 m=1
XC4 vctrl vss cparasitic C=40f
XC5 vtune vss cparasitic C=20f
.ends
"""

HEADER = ".lib models mos_tt\n.temp 27\n.param vdd=1.2\n.param vddh=1.8\n"


def records(gain, offset, errors, overlap=160e-12):
    return [(error, gain * (error - offset), overlap) for error in errors]


def test_pfd_figures_known_answer():
    found = fit.pfd_figures(records(130e-6, 135e-12, [-100e-12, 0.0, 100e-12, 200e-12, 300e-12]))
    assert found["pump_gain_a"] == pytest.approx(130e-6)
    assert found["static_offset_s"] == pytest.approx(135e-12)
    assert found["pfd_reset_s"] == pytest.approx(160e-12)


def test_pfd_overlap_is_taken_nearest_the_balance_in_either_order():
    rows = records(130e-6, 100e-12, [-100e-12, 80e-12, 120e-12, 300e-12])
    rows = [(error, charge, 150e-12 if abs(error - 100e-12) < 30e-12 else 400e-12) for error, charge, _ in rows]
    assert fit.pfd_figures(rows)["pfd_reset_s"] == pytest.approx(150e-12)
    assert fit.pfd_figures(rows[::-1])["pfd_reset_s"] == pytest.approx(150e-12)


def test_swapped_pumps_fail():
    with pytest.raises(fit.FitError, match="swapped"):
        fit.pfd_figures(records(-130e-6, 135e-12, [-100e-12, 0.0, 100e-12, 200e-12]))


def test_a_balance_outside_the_run_fails():
    with pytest.raises(fit.FitError):
        fit.pfd_figures(records(130e-6, 600e-12, [-100e-12, 0.0, 100e-12, 200e-12]))


def test_too_few_or_garbled_records_fail():
    with pytest.raises(fit.FitError):
        fit.pfd_figures(records(130e-6, 100e-12, [0.0, 200e-12]))
    with pytest.raises(fit.FitError):
        fit.pfd_figures([(0.0, 1.0, 1.0), (1e-10, float("nan"), 1.0), (2e-10, 1.0, 1.0)])


def test_switch_resistances_from_the_held_cell():
    r1, vctrl, c1 = 3900.0, 384.0, 96.0
    conductance = np.array([[1 / vctrl + 1 / r1, -1 / r1], [-1 / r1, 1 / c1 + 1 / r1]])
    assert fit.switches(np.linalg.inv(conductance)) == pytest.approx((vctrl, c1))
    assert fit.switches(np.linalg.inv(conductance[::-1, ::-1])) == pytest.approx((c1, vctrl))


def test_filter_parts_by_role():
    roles, node = fit.filter_parts(FILTER)
    assert node == "zero"
    assert [name for name, _, _ in roles["r1"]] == ["XR1", "XR4"]
    assert [name for name, _, _ in roles["c2"]] == ["XC2", "XC4"]
    assert [name for name, _, _ in roles["r3"]] == ["XR3"]
    assert fit.boost_nodes(roles, node) == ("r1mid", "zero")


def test_filter_parts_of_the_single_r1_cell():
    roles, node = fit.filter_parts(SINGLE_FILTER)
    assert node == "zero"
    assert [name for name, _, _ in roles["r1"]] == ["XR1"]
    with pytest.raises(fit.FitError, match="one piece"):
        fit.boost_nodes(roles, node)
    with pytest.raises(fit.FitError, match="no boost"):
        fit.filter_deck(SINGLE_FILTER, 1.2)


def test_a_chain_of_three_pieces_in_any_order():
    text = FILTER.replace("XR4 r1mid zero", "XR4 r1low zero").replace(
        "XR3 vctrl vtune", "XR5 r1low r1mid sub! rppd w=2e-6 l=6e-6 m=1 b=0\nXR3 vctrl vtune")
    roles, node = fit.filter_parts(text)
    assert node == "zero"
    assert [name for name, _, _ in roles["r1"]] == ["XR1", "XR5", "XR4"]
    assert fit.boost_nodes(roles, node) == ("r1low", "zero")
    assert fit.sheet_values(text)["r1_ohm"] == pytest.approx(260.0 * 21)


def test_a_capacitor_on_the_middle_of_r1_fails():
    with pytest.raises(fit.FitError, match="XC1 sits on zero"):
        fit.filter_parts(FILTER.replace("XC5 vtune", "XC6 r1mid vss cparasitic C=10f\nXC5 vtune"))


def test_a_broken_or_branching_chain_fails():
    with pytest.raises(fit.FitError, match="towards C1"):
        fit.filter_parts(FILTER.replace("XR4 r1mid zero", "XR4 r1other zero"))
    with pytest.raises(fit.FitError, match="towards C1"):
        fit.filter_parts(FILTER.replace("XR2 rtop nref", "XR2 r1mid nref"))


def test_the_deck_ties_hold_and_boost_in_every_cell():
    text, _ = fit.filter_deck(FILTER, 1.2)
    cells = {line.split()[0]: line.split()[1:-1] for line in text.splitlines() if line.startswith("xcell")
             or line.startswith("xboost")}
    assert cells["xcell"][2] == "cell_hold" and cells["xcell"][6] == "0"
    assert cells["xboost_on"][2] == "0" and cells["xboost_on"][6] == "cell_vdd"
    assert cells["xboost_off"][2] == "0" and cells["xboost_off"][6] == "0"
    assert "von_middle xboost_on.r1mid 0 0.605" in text
    assert "von_c1 xboost_on.zero 0 0.595" in text


def boost_currents(ron, near_c1=2361.0, near_vctrl=2361.0, step=fit.BOOST_STEP):
    return {"boost_on_c1": step / near_c1 + step / ron, "boost_on_vctrl": step / near_vctrl,
            "boost_off_c1": step / near_c1, "boost_off_vctrl": step / near_vctrl}


def test_boost_switch_known_answer():
    found = fit.boost_switch(boost_currents(18.3, near_c1=2300.0, near_vctrl=2400.0))
    assert found["ron_boost_ohm"] == pytest.approx(18.3)
    assert found["r1_c1_ohm"] == pytest.approx(2300.0)
    assert found["r1_vctrl_ohm"] == pytest.approx(2400.0)


def test_boost_switch_swapped_states_fail():
    printed = boost_currents(18.3)
    swapped = dict(printed, boost_on_c1=printed["boost_off_c1"], boost_off_c1=printed["boost_on_c1"])
    with pytest.raises(fit.FitError, match="wrong way"):
        fit.boost_switch(swapped)


def test_boost_switch_missing_or_garbled_fails():
    printed = boost_currents(18.3)
    del printed["boost_off_c1"]
    with pytest.raises(fit.FitError, match="boost_off_c1"):
        fit.boost_switch(printed)
    with pytest.raises(fit.FitError, match="not numbers"):
        fit.boost_switch(dict(boost_currents(18.3), boost_on_c1=float("nan")))


def test_the_bench_takes_the_fitted_switch_only_across_half_of_r1():
    parameters = {"r1_ohm": 4722.0, "r1_c1_ohm": 2361.0, "ron_boost_ohm": 17.9}
    assert bench.boost_half(parameters) == pytest.approx(17.9)
    for piece in (2000.0, 2700.0):
        with pytest.raises(fit.FitError, match="half of R1"):
            bench.boost_half(dict(parameters, r1_c1_ohm=piece))
    with pytest.raises(fit.FitError, match="no boost switch"):
        bench.boost_half({"r1_ohm": 4722.0, "r1_c1_ohm": 2361.0})


def test_sheet_values_of_the_drawn_filter():
    values = fit.sheet_values(FILTER)
    assert values["r1_ohm"] == pytest.approx(260.0 * 18)
    assert values["c1_f"] == pytest.approx(93.75e-12)
    assert values["c2_f"] == pytest.approx(1.5e-3 * 29 * 29 * 1e-12 + 40e-15)
    assert fit.sheet_values(FILTER, "wcs")["r3_ohm"] == pytest.approx(286 * 19.2)
    assert fit.sheet_values(SINGLE_FILTER)["r1_ohm"] == pytest.approx(3900.0)


def test_a_filter_without_its_series_resistor_fails():
    with pytest.raises(fit.FitError):
        fit.filter_parts(FILTER.replace("XR3 vctrl vtune", "XR3 vctrl other"))
    with pytest.raises(fit.FitError):
        fit.filter_parts(FILTER.replace(".subckt loop_filter", ".subckt other_filter"))


def test_selector_deck_runs_one_frequency_and_fewer_events():
    text = fit.selector_deck(2.43e9, events=4)
    assert "foreach frequency 2.43e+09" in text
    assert "let tstop = 1n + 6*8*period" in text


def test_feedback_source_places_each_pulse():
    source = fit.feedback_source([0, 150])
    assert "2.0000n 0 2.1000n {vdd}" in source
    assert "12.1500n 0 12.2500n {vdd}" in source


def test_pump_at_interpolates_and_refuses_outside_the_sweep():
    pump = {"pump_vctrl_v": [0.2, 0.6, 1.0], "pump_up_a": [[10e-6, 20e-6, 30e-6]] * 4,
            "pump_dn_a": [[30e-6, 20e-6, 10e-6]] * 4}
    up, dn = fit.pump_at(pump, 0.4)
    assert up == pytest.approx([15e-6] * 4) and dn == pytest.approx([25e-6] * 4)
    with pytest.raises(fit.FitError):
        fit.pump_at(pump, 1.1)


def test_header_values_and_their_absence():
    assert fit.header_value(HEADER, "vddh") == pytest.approx(1.8)
    assert fit.header_temperature(HEADER) == pytest.approx(27.0)
    with pytest.raises(fit.FitError):
        fit.header_value(HEADER, "vbias")


def test_parameters_scale_the_pumps_to_the_charge_gain():
    pump = {"pump_vctrl_v": [0.2, 1.0], "pump_up_a": [[30e-6, 30e-6]] * 4, "pump_dn_a": [[30e-6, 30e-6]] * 4}
    pfd = {"pump_gain_a": 132e-6, "pfd_reset_s": 160e-12, "static_offset_s": 130e-12}
    chosen = fit.parameters(pump, pfd, {"r1_ohm": 3.9e3}, {"selector_delay_s": 6.9e-10}, 2.43e9, 8e8, 0.6)
    assert sum(chosen["icp_up_a"]) == pytest.approx(132e-6)
    assert chosen["r1_ohm"] == pytest.approx(3.9e3) and "divider_delay_s" not in chosen


def test_band_codes_take_two_bits_a_band_from_band_zero():
    text = "module atrova_digital #(\n  parameter logic [15:0] BAND_CP_CODES = 16'h00e4\n) ();\n"
    assert fit.band_codes(text) == [0, 1, 2, 3, 0, 0, 0, 0]
    assert fit.band_codes(text.replace("16'h00e4", "16'hc000")) == [0] * 7 + [3]


def test_band_codes_without_a_single_table_fail():
    for text in ("module m; endmodule\n", "BAND_CP_CODES = 16'h5555\nBAND_CP_CODES = 16'h0000\n",
                 "BAND_CP_CODES = 16'h55\n"):
        with pytest.raises(fit.FitError):
            fit.band_codes(text)


def test_the_logic_top_gives_eight_codes():
    assert len(fit.band_codes()) == 8


def pump_sweeps(folder, unit):
    vctrl = np.linspace(0.2, 1.0, 9)
    for code in range(4):
        for element in range(4):
            current = unit(code) * np.ones_like(vctrl)
            name = f"cp_dc_c{code // 2}{code % 2}_e{element}"
            np.savetxt(folder / f"{name}_both.txt", np.column_stack([vctrl, 0.0 * vctrl]))
            np.savetxt(folder / f"{name}_dn.txt", np.column_stack([vctrl, -current]))


def test_code_gains_scale_the_fitted_gain_by_the_sweeps(tmp_path):
    pump_sweeps(tmp_path, lambda code: 15e-6 * (1 + code))
    gains = fit.code_gains(tmp_path, {"pump_gain_a": 130e-6, "vtune_preset_v": 0.6})
    assert gains == pytest.approx([65e-6, 130e-6, 195e-6, 260e-6])


def test_code_gains_keep_a_falling_table_in_its_order(tmp_path):
    pump_sweeps(tmp_path, lambda code: 15e-6 * (4 - code))
    gains = fit.code_gains(tmp_path, {"pump_gain_a": 130e-6, "vtune_preset_v": 0.6})
    assert gains == pytest.approx([173.33e-6, 130e-6, 86.67e-6, 43.33e-6], rel=1e-3)


def test_code_gains_without_a_sweep_fail(tmp_path):
    pump_sweeps(tmp_path, lambda code: 15e-6 * (1 + code))
    (tmp_path / "cp_dc_c11_e2_dn.txt").unlink()
    with pytest.raises(pfdcp.BenchError, match="missing"):
        fit.code_gains(tmp_path, {"pump_gain_a": 130e-6, "vtune_preset_v": 0.6})
