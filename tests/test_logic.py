import json
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import logic, timing  # noqa: E402
from model import lag_bench, lag_domain, logic_boundary, loop_analysis, run_model  # noqa: E402
from model.lag_domain import AVERAGING, FALLBACK  # noqa: E402

BUILD = ROOT / "build" / "rtl-tests"
CYCLES = 20000

WORDS = [(24.3, AVERAGING), (24.3001, AVERAGING), (18.0, AVERAGING), (29.9, AVERAGING),
         (30.0, AVERAGING), (19.3, FALLBACK), (24.3, FALLBACK), (27.7, FALLBACK)]


def bench(top, name, fcw, mode, cycles):
    fcw_int, fcw_frac = lag_domain.word(fcw)
    parameters = {"FCW_INT": fcw_int, "FCW_FRAC": fcw_frac, "MODE": mode, "CYCLES": cycles}
    vvp = lag_bench.compile_bench(top, BUILD / f"{name}.vvp", parameters)
    return lag_bench.parse(lag_bench.run(vvp)), fcw_int, fcw_frac


# reference known answers
def test_reference_quarter_word():
    cycles = lag_domain.sequence(24, 1 << 20, AVERAGING, 8)
    assert [cycle.quarters for cycle in cycles] == [97] * 8
    assert [cycle.sel for cycle in cycles[:4]] == [(1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (0, 0, 0, 0)]
    assert [cycle.divide for cycle in cycles[:4]] == [24, 24, 24, 25]


def test_reference_modulator_start():
    # half a step from zero state: floor of 0.5, 2.0, -1.0, 1.0
    cycles = lag_domain.sequence(20, 1 << 19, AVERAGING, 4)
    assert [cycle.quarters - 80 for cycle in cycles] == [0, 2, -1, 1]
    cycles = lag_domain.sequence(20, 1 << 21, FALLBACK, 4)
    assert [cycle.divide for cycle in cycles] == [20, 22, 19, 21]


@pytest.mark.parametrize("fcw, mode", WORDS)
def test_word(fcw, mode):
    name = f"word_{fcw}_{'fallback' if mode else 'averaging'}"
    result, fcw_int, fcw_frac = bench("tb_logic", name, fcw, mode, CYCLES)
    assert result.failures == 0, result.fails[:5]
    assert result.assertions == []
    assert result.resets == [(str(fcw_int - 16), "0000")]
    assert len(result.cycles) == CYCLES

    reference = lag_domain.sequence(fcw_int, fcw_frac, mode, CYCLES)
    assert result.cycles == [(cycle.ratio, cycle.sel) for cycle in reference]

    ratios = [ratio + 16 for ratio, _ in result.cycles]
    assert min(ratios) >= (16 if mode == FALLBACK else 17)
    assert max(ratios) <= 31
    assert all(bit in (0, 1) for _, sel in result.cycles for bit in sel)

    # four-element ratio of each cycle, then its mean against the word
    previous = 0.0
    vector = []
    for ratio, sel in result.cycles:
        vector.append(ratio + 16 + sum(sel) / 4 - previous)
        previous = sum(sel) / 4
    assert vector == [cycle.quarters / (4 if mode == AVERAGING else 1) for cycle in reference]
    assert abs(sum(vector) / CYCLES - fcw) < 1e-4

    # each element's count is the lead's count plus its lag bit
    lead = 0
    counts = [0, 0, 0, 0]
    for (ratio, sel), cycle in zip(result.cycles, reference):
        lead += ratio + 16
        base = cycle.quarters // 4 if mode == AVERAGING else cycle.divide
        counts = [count + base + bit for count, bit in zip(counts, cycle.fill)]
        assert counts == [lead + bit for bit in sel]


def test_saturation_asserts():
    result, _, _ = bench("tb_lag_domain", "saturation_30.7", 30.7, AVERAGING, 2000)
    reference = lag_domain.sequence(30, lag_domain.word(30.7)[1], AVERAGING, 2000)
    high = [index for index, cycle in enumerate(reference) if cycle.divide > 31]
    assert high, "the word never asked for more than 31"
    assert len(result.assertions) == len(high)
    assert all("saturated to 31" in line for line in result.assertions)
    assert all(result.cycles[index][0] == 15 for index in high)
    assert result.resets == [("14", "0000"), ("14", "0000")]
    assert [line.split(" at ")[0] for line in result.fails] == ["fail mean ratio off the word"]


def test_fallback_floor_saturation():
    result, _, _ = bench("tb_lag_domain", "saturation_16.5_fallback", 16.5, FALLBACK, 200)
    reference = lag_domain.sequence(16, 1 << 21, FALLBACK, 200)
    low = [index for index, cycle in enumerate(reference) if cycle.divide < 16]
    assert low and len(result.assertions) == len(low)
    assert all("saturated to 16" in line for line in result.assertions)
    assert all(result.cycles[index][0] == 0 for index in low)


def test_garbled_line_fails():
    good = "reset ratio=8 sel=0000\ncycle 1 ratio=8 sel=0001\nmean 24.25 word 24.25\nfailures = 0\n"
    assert lag_bench.parse(good).cycles == [(8, (1, 0, 0, 0))]
    with pytest.raises(lag_bench.BenchError):
        lag_bench.parse(good.replace("cycle 1 ratio=8 sel=0001", "cycle 1 ratio=8 sel=00x1"))
    with pytest.raises(lag_bench.BenchError):
        lag_bench.parse(good.replace("failures = 0\n", ""))
    with pytest.raises(lag_bench.BenchError):
        lag_bench.parse(good.replace("failures = 0", "failures = 1"))


def test_missing_vvp_fails(tmp_path):
    with pytest.raises(lag_bench.BenchError):
        lag_bench.run(tmp_path / "absent.vvp")
    with pytest.raises(lag_bench.BenchError):
        lag_bench.compile_top("tb_logic", [tmp_path / "absent.sv"], tmp_path / "absent.vvp")


@pytest.mark.parametrize("top", ["atrova_digital", "atrova_lag_domain"])
def test_synthesis(top):
    sources = " ".join(str(path.relative_to(ROOT)) for path in lag_bench.RTL)
    done = subprocess.run([lag_bench.tool("yosys"), "-p",
                           f"read_slang {sources} --top {top}; synth -top {top}; stat"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "$_DFF_NN0_" in done.stdout


# loop model measurements
PERIOD = 1 / 2.43e9


def test_model_edges_of_a_sine():
    time = np.arange(0, 20e-9, PERIOD / 40)
    found = timing.crossings(time, np.sin(2 * np.pi * 2.43e9 * time + 0.3), 0.0)
    expected = (np.arange(1, len(found) + 1) - 0.3 / (2 * np.pi)) * PERIOD
    assert np.max(np.abs(found - expected)) < 1e-14
    inverted = timing.crossings(time, -np.sin(2 * np.pi * 2.43e9 * time + 0.3), 0.0)
    assert abs((inverted[0] - found[0]) % PERIOD - PERIOD / 2) < 1e-14


def decaying(amplitude, tau=100e-9, stop=2e-6):
    count = np.arange(int(stop / PERIOD))
    return count * PERIOD + amplitude * np.exp(-count * PERIOD / tau)


@pytest.mark.parametrize("amplitude, expected", [(0.5e-9, 321.9e-9), (-0.5e-9, 321.9e-9), (1e-9, 391.2e-9)])
def test_model_settling_of_a_decay(amplitude, expected):
    crossings = decaying(amplitude)
    error = timing.time_error(crossings, 2.43e9)
    settled, offset, locked = timing.lock_time(crossings, error, 20e-12, 200e-9)
    assert locked
    assert abs(error[0] - offset - amplitude) < 1e-15
    assert abs(settled - expected) < PERIOD


def test_model_settling_fails_on_wrong_frequency_or_lost_edge():
    crossings = decaying(0.5e-9)
    error = timing.time_error(crossings, 2.43e9 * 1.001)
    assert not timing.lock_time(crossings, error, 20e-12, 200e-9)[2]
    with pytest.raises(timing.MeasurementError):
        timing.time_error(np.delete(crossings, 500), 2.43e9)
    with pytest.raises(timing.MeasurementError):
        timing.lock_time(crossings[:100], timing.time_error(crossings[:100], 2.43e9), 20e-12, 200e-9)


def test_peak_to_peak_in_both_orders():
    time = np.linspace(0, 1, 101)
    rising = np.where(time < 0.5, -2.0, 3.0)
    assert loop_analysis.peak_to_peak(time, rising, 0, 1) == 5.0
    assert loop_analysis.peak_to_peak(time, rising[::-1], 0, 1) == 5.0
    assert loop_analysis.peak_to_peak(time, rising, 0, 0.4) == 0.0


def test_wrdata_and_vcd_readers_refuse_garbage(tmp_path):
    good = "time vi\n0 1\n1e-9 2\n2e-9 3\n"
    assert list(loop_analysis.read_wrdata(good)["vi"]) == [1, 2, 3]
    with pytest.raises(loop_analysis.AnalysisError):
        loop_analysis.read_wrdata(good.replace("1e-9 2", "1e-9 nan?"))
    with pytest.raises(loop_analysis.AnalysisError):
        loop_analysis.read_wrdata(good.replace("1e-9 2", "1e-9 2 4"))
    with pytest.raises(loop_analysis.AnalysisError):
        loop_analysis.read_text(tmp_path / "absent.txt")
    vcd = vcd_text({"lag": [(1e-9, 1), (2e-9, 0)]})
    assert list(loop_analysis.read_vcd(vcd)["lag"]["fall"]) == pytest.approx([2e-9])
    with pytest.raises(loop_analysis.AnalysisError):
        loop_analysis.read_vcd(vcd.replace("#2000000", "#2000000\n1?"))
    with pytest.raises(loop_analysis.AnalysisError):
        loop_analysis.read_vcd(vcd.replace("$timescale 1 fs $end", ""))


def vcd_text(wires):
    """An eprvcd-like dump of 1-bit wires, each a list of (time, value)."""
    codes = {name: chr(33 + index) for index, name in enumerate(wires)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {code} {name} $end" for name, code in codes.items()]
    lines += ["$enddefinitions $end", "$dumpvars"] + [f"0{code}" for code in codes.values()] + ["$end"]
    events = sorted((time, codes[name], value) for name, changes in wires.items() for time, value in changes)
    for time, code, value in events:
        lines += [f"#{round(time * 1e15)}", f"{value}{code}"]
    return "\n".join(lines) + "\n"


def synthetic_loop(fcw, mode, cycles=40, start=5e-9, slip=0):
    """Open-loop edges as the model makes them, with sel taken `slip` cycles late."""
    fcw_int, fcw_frac = lag_domain.word(fcw)
    reference = lag_domain.sequence(fcw_int, fcw_frac, mode, cycles + slip + 1)
    period = 1 / (fcw * 1e8)
    wires = {"rst_n": [(2e-9, 1)], "lead": [], "lag": [], "ref": []}
    wires.update({f"fb{index}": [] for index in range(4)})
    lead = start
    for cycle in range(cycles):
        sel = reference[cycle - 1 + slip].sel if cycle else (0, 0, 0, 0)
        wires["lead"] += [(lead, 1), (lead + 2 * period, 0)]
        wires["lag"] += [(lead + period, 1), (lead + 3 * period, 0)]
        for index, bit in enumerate(sel):
            wires[f"fb{index}"] += [(lead + bit * period, 1), (lead + (bit + 2) * period, 0)]
        lead += period * reference[cycle].divide
    return vcd_text(wires), period


@pytest.mark.parametrize("mode", [AVERAGING, FALLBACK])
def test_calibration_known_answer(tmp_path, mode):
    text, period = synthetic_loop(24.3, mode)
    (tmp_path / "loop_model.vcd").write_text(text)
    ref_start, spread = run_model.calibrate(tmp_path, 24.3, mode, period, 0.5e-9)
    assert spread < 1e-13
    assert abs(ref_start - (5e-9 + 3 * 10e-9 - 0.5e-9)) < 1e-12


def test_calibration_refuses_a_slipped_selection(tmp_path):
    text, period = synthetic_loop(24.3, AVERAGING, slip=1)
    (tmp_path / "loop_model.vcd").write_text(text)
    with pytest.raises(loop_analysis.AnalysisError, match="asked for"):
        run_model.calibrate(tmp_path, 24.3, AVERAGING, period, 0.5e-9)


@pytest.mark.parametrize("start", [[], ["--low-start"]])
def test_logic_boundary_deck(start):
    folder = ROOT / "build" / "run" / "model-logic-test"
    assert logic_boundary.main(["--folder", str(folder)] + start) == 0


def test_model_locks_in_averaging():
    folder = ROOT / "build" / "run" / "model-test"
    assert run_model.main(["--folder", str(folder)]) == 0
    figures = json.loads((folder / "figures.json").read_text())
    assert "lock_ns" in figures
    assert abs(figures["initial_error_ps"] - 500) < 20
    assert figures["cycles_checked"] > 100


# mode changes on the lag side against a reference of the scaled state
def reference_update(state, fcw_int, fcw_frac, run, scale, mode):
    """One falling edge of lag: the ratio of the cycle and the lag bits after it."""
    if not run:
        state.update(residues=[0, 0, 0], pointer=0, sel=[0, 0, 0, 0])
        return 0, state["sel"]
    residues = state["residues"]
    if scale == 1:
        residues = [(residue << 2) & ((1 << 24) - 1) for residue in residues]
    elif scale == 2:
        residues = [residue >> 2 for residue in residues]
    elif scale == 3:
        residues = [0, 0, 0]
    frac = fcw_frac if mode else (fcw_frac << 2) % (1 << 22)
    value = frac + 3 * residues[0] - 3 * residues[1] + residues[2]
    step = value >> 22
    state["residues"] = [value & ((1 << 22) - 1), residues[0], residues[1]]
    if mode:
        divide = fcw_int + step
    else:
        request = 4 * fcw_int + (fcw_frac >> 20) + step
        pointer, reach = state["pointer"], state["pointer"] + request % 4
        fill = [1 if pointer <= i < reach or i + 4 < reach else 0 for i in range(4)]
        state["sel"] = [bit ^ new ^ fill[3] for bit, new in zip(state["sel"], fill)]
        state["pointer"] = reach % 4
        divide = request // 4 + fill[3]
    return min(max(divide, 16), 31) - 16, state["sel"]


UPDATE = re.compile(r"update (\d+) ratio=(\d+) sel=([01]{4}) scale=(\d) mode=([01]) run=([01])")


def mode_change_run(fcw, restart_at=0):
    fcw_int, fcw_frac = lag_domain.word(fcw)
    parameters = {"FCW_INT": fcw_int, "FCW_FRAC": fcw_frac, "CYCLES": 400, "RESTART_AT": restart_at}
    vvp = lag_bench.compile_top("tb_mode_change", lag_bench.RTL + [lag_bench.BENCHES / "tb_mode_change.sv"],
                                BUILD / f"mode_change_{fcw}_{restart_at}.vvp", parameters)
    lines = [line for line in lag_bench.run(vvp).splitlines() if line.startswith("update")]
    assert len(lines) == 400 and all(UPDATE.fullmatch(line) for line in lines)
    return fcw_int, fcw_frac, [UPDATE.fullmatch(line).groups() for line in lines]


@pytest.mark.parametrize("fcw, restart_at", [(24.3, 0), (27.9, 0), (27.9, 100), (19.1, 0)])
def test_mode_change_scales_the_state(fcw, restart_at):
    fcw_int, fcw_frac, updates = mode_change_run(fcw, restart_at)
    state = {"residues": [0, 0, 0], "pointer": 0, "sel": [0, 0, 0, 0]}
    periods, running = 0.0, 0
    scales, previous = [], "0000"
    for index, ratio, sel, scale, mode, run in updates:
        expected = reference_update(state, fcw_int, fcw_frac, run == "1", int(scale), int(mode))
        assert (int(ratio), [int(bit) for bit in reversed(sel)]) == (expected[0], expected[1]), index
        if scale != "0":
            assert previous == "0000", index
            scales.append(int(scale))
        previous = sel
        if run == "1":
            running += 1
            periods += int(ratio) + 16
            error = periods + sum(expected[1]) / 4 - running * fcw
            assert abs(error) < 2.5, index
    assert scales == ([2, 3] if restart_at else [2, 1]) * 2


def test_mode_change_reference_sees_a_missing_scale():
    fcw_int, fcw_frac, updates = mode_change_run(24.3)
    state = {"residues": [0, 0, 0], "pointer": 0, "sel": [0, 0, 0, 0]}
    mismatched = 0
    for index, ratio, sel, scale, mode, run in updates:
        expected = reference_update(state, fcw_int, fcw_frac, run == "1", 0, int(mode))
        mismatched += (int(ratio), [int(bit) for bit in reversed(sel)]) != expected
    assert mismatched > 0


# logic bench
GOOD_CASE = """case retarget
note retarget: locked again at 36.93 us, 2.670511 GHz
done retarget failures = 0
tests/rtl/tb_digital.sv:788: $finish called at 46930000000 (1fs)
"""


def test_logic_case_reader():
    case = logic.parse_case("retarget", GOOD_CASE)
    assert (case.failures, case.notes) == (0, ["locked again at 36.93 us, 2.670511 GHz"])
    failed = GOOD_CASE.replace("done retarget failures = 0",
                               "fail retarget: no lock at 40.000 us\ndone retarget failures = 1")
    assert logic.parse_case("retarget", failed).failures == 1
    saturated = GOOD_CASE.replace("note", "ERROR: rtl/atrova_lag_domain.sv:87: divide ratio 32 saturated to 31\n"
                                  "       Time: 35000000000  Scope: tb_digital.dut.lag_domain\nnote")
    assert logic.parse_case("retarget", saturated).failures == 1


@pytest.mark.parametrize("garbled", [
    GOOD_CASE.replace("done retarget failures = 0\n", ""),
    GOOD_CASE.replace("failures = 0", "failures = 1"),
    GOOD_CASE.replace("case retarget", "case refused_words"),
    GOOD_CASE.replace("note retarget", "note: retarget"),
    GOOD_CASE.replace("failures = 0", "failures = x"),
    "",
])
def test_logic_case_reader_refuses_garbage(garbled):
    with pytest.raises(logic.BenchError):
        logic.parse_case("retarget", garbled)


def test_reset_reader():
    assert logic.parse_reset("unknown band bit 2\nreset_unknown = 1\n") == (1, ["band bit 2"])
    assert logic.parse_reset("reset_unknown = 0\n") == (0, [])
    for garbled in ["unknown band bit 2\nreset_unknown = 0\n", "unknown band bit 2\n",
                    "reset_unknown = 0\nreset_unknown = 0\n", "reset_unknown = 0\nband x\n"]:
        with pytest.raises(logic.BenchError):
            logic.parse_reset(garbled)


def test_reset_test_finds_a_register_without_reset(tmp_path):
    sources = []
    for path in logic.RTL:
        text = path.read_text()
        if path.name == "atrova_sequencer.sv":
            assert "      cp_code          <= BAND_CP_CODES[1:0];\n" in text
            text = text.replace("      cp_code          <= BAND_CP_CODES[1:0];\n", "")
        (tmp_path / path.name).write_text(text)
        sources.append(tmp_path / path.name)
    clean = logic.compile_bench("tb_reset", logic.RTL + [logic.RESET], tmp_path / "clean.vvp")
    assert logic.parse_reset(logic.simulate(clean)) == (0, [])
    planted = logic.compile_bench("tb_reset", sources + [logic.RESET], tmp_path / "planted.vvp")
    assert logic.parse_reset(logic.simulate(planted)) == (2, ["cp_code bit 0", "cp_code bit 1"])


def test_logic_bench_case(tmp_path, capsys):
    assert logic.main(["--folder", str(tmp_path / "run"), "--case", "retarget"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-3:] == ["failures = 0", "cases = 1", "reset_unknown = 0"]


def test_logic_bench_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    assert logic.main(["--folder", str(tmp_path / "a"), "--case", "retarget",
                       "--parameters", str(tmp_path / "absent.txt")]) != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(logic.PARAMETERS.read_text().replace("band3_gain_hz_per_v", "band3_gain"))
    assert logic.main(["--folder", str(tmp_path / "b"), "--case", "retarget",
                       "--parameters", str(garbled)]) != 0
    short = tmp_path / "short.txt"
    short.write_text("".join(logic.PARAMETERS.read_text().splitlines(True)[:-2]))
    assert logic.main(["--folder", str(tmp_path / "c"), "--case", "retarget",
                       "--parameters", str(short)]) != 0
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["--folder", str(tmp_path / "d"), "--case", "retarget"]) != 0
    assert "not installed" in capsys.readouterr().err



def planted_case(folder, module, old, new, case):
    """One logic bench case on a copy of the logic with one line changed."""
    sources = []
    for path in logic.RTL:
        text = path.read_text()
        if path.name == module:
            assert text.count(old) == 1
            text = text.replace(old, new)
        (folder / path.name).write_text(text)
        sources.append(folder / path.name)
    vvp = logic.compile_bench("tb_digital", sources + [logic.BENCH], folder / "planted.vvp",
                              {"WAIT_CYCLES": logic.SHORT_WAIT})
    return logic.parse_case(case, logic.simulate(vvp, [f"+parameters={logic.PARAMETERS}", f"+case={case}"]))


RELEASE_LINE = "              state <= RUN;\n"
BOOST_END = "              cp_code <= BAND_CP_CODES[2 * band +: 2];\n"


@pytest.mark.parametrize("module, old, new, case, message", [
    ("atrova_sequencer.sv", "BOOST_CYCLES = 50", "BOOST_CYCLES = 49", "boost", "lasted 49 reference cycles"),
    ("atrova_sequencer.sv", "BOOST_CYCLES = 50", "BOOST_CYCLES = 51", "boost", "lasted 51 reference cycles"),
    ("atrova_sequencer.sv", BOOST_END, "", "boost", "cp_code 3 after the boost"),
    ("atrova_sequencer.sv", RELEASE_LINE, RELEASE_LINE + "              boost <= 1'b1;\n", "cold_averaging",
     "boosts at cold start"),
    ("atrova_digital.sv", "(word_written || override_written)", "(retarget)", "top_change",
     "boosts at the mode change"),
])
def test_boost_case_catches_a_planted_slip(tmp_path, module, old, new, case, message):
    result = planted_case(tmp_path, module, old, new, case)
    assert result.failures > 0
    assert any(message in line for line in result.fails)


# lock detector alone, on a sampled ring phase
LOCK_BENCH = ROOT / "tests" / "rtl" / "tb_lock.sv"
LOCK_EVENT = re.compile(r"cycle (\d+) (locked|loss_of_lock) ([01])")
LOCK_END = re.compile(r"end (\d+)")
FIRST_LOCK = 10 + 199


@pytest.fixture(scope="module")
def lock_vvp(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lock")
    return logic.compile_bench("tb_lock", logic.RTL + [LOCK_BENCH], folder / "tb_lock.vvp")


def parse_lock(text, cycles):
    events, end = [], None
    for line in text.splitlines():
        if match := LOCK_EVENT.fullmatch(line):
            events.append((int(match[1]), match[2], int(match[3])))
        elif match := LOCK_END.fullmatch(line):
            end = int(match[1])
        elif logic.FINISH.fullmatch(line) or not line.strip():
            continue
        else:
            raise logic.BenchError(f"lock bench line not understood: {line!r}")
    if end != cycles:
        raise logic.BenchError("lock bench did not finish")
    return events


def lock_run(vvp, cycles=1000, fraction=0.3, offset=0.37, drift=0.0, ramp=0.0, ramp_at=-1, double_at=-1,
             invalid_at=-1, restart_at=-1, clear_at=-1):
    arguments = [f"+fraction={fraction}", f"+offset={offset}", f"+drift={drift}", f"+ramp={ramp}",
                 f"+cycles={cycles}", f"+ramp_at={ramp_at}", f"+double_at={double_at}",
                 f"+invalid_at={invalid_at}", f"+restart_at={restart_at}", f"+clear_at={clear_at}"]
    return parse_lock(logic.simulate(vvp, arguments), cycles)


@pytest.mark.parametrize("fraction, offset", [(0.3, 0.37), (0.0, 0.52), (0.77, 0.9), (0.3001, 0.06)])
def test_lock_on_a_steady_phase(lock_vvp, fraction, offset):
    assert lock_run(lock_vvp, fraction=fraction, offset=offset) == [(FIRST_LOCK, "locked", 1)]


@pytest.mark.parametrize("drift", [0.3 / 200, -0.3 / 200, 1.0 / 200, -1.0 / 200])
def test_no_lock_on_a_walk_over_a_quarter(lock_vvp, drift):
    assert lock_run(lock_vvp, cycles=2000, drift=drift) == []


def test_lock_on_a_small_walk(lock_vvp):
    events = lock_run(lock_vvp, cycles=2000, drift=0.04 / 200)
    assert events and events[0][1:] == ("locked", 1) and len(events) == 1


@pytest.mark.parametrize("ramp", [0.01, -0.01])
def test_window_of_two_periods_while_locked(lock_vvp, ramp):
    events = lock_run(lock_vvp, ramp=ramp, ramp_at=300)
    assert len(events) == 3 and events[0] == (FIRST_LOCK, "locked", 1)
    assert events[1][1:] == ("locked", 0) and 300 + 187 <= events[1][0] <= 300 + 213
    assert events[2] == (events[1][0], "loss_of_lock", 1)


@pytest.mark.parametrize("fault", ["double_at", "invalid_at"])
def test_loss_of_lock_on_a_bad_cycle(lock_vvp, fault):
    events = lock_run(lock_vvp, **{fault: 400}, clear_at=700)
    assert events == [(FIRST_LOCK, "locked", 1), (400, "locked", 0), (400, "loss_of_lock", 1),
                      (600, "locked", 1), (700, "loss_of_lock", 0)]


def test_loss_of_lock_armed_only_by_a_lock(lock_vvp):
    events = lock_run(lock_vvp, restart_at=250, double_at=300)
    assert events == [(FIRST_LOCK, "locked", 1), (250, "locked", 0), (500, "locked", 1)]


def test_lock_reader_refuses_garbage():
    assert parse_lock("cycle 209 locked 1\nend 1000\n", 1000) == [(209, "locked", 1)]
    for garbled in ["cycle 209 locked 1\n", "cycle 209 locked 1\nend 999\n", "cycle 209 lock 1\nend 1000\n"]:
        with pytest.raises(logic.BenchError):
            parse_lock(garbled, 1000)
