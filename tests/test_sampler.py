from pathlib import Path

import numpy as np
import pytest

from bench import sampler
from bench.timing import MeasurementError

STEP = 2e-12
SUPPLY = 1.2
DELAY = 150e-12
LOAD = 3e-15


def sweep_table(frequency, base=None, cycles=25, flip=None, reverse=False, delay=DELAY, load=LOAD):
    """A sampler run as the deck writes it: ref stepped by 1/24 of a ring period each cycle, the
    code of the phase a fixed delay after each rising edge of ref, the flops taking it at the fall."""
    if base is None:
        base = round(2e-9 * frequency) / frequency
    period = base + 1 / (frequency * sampler.STEPS)
    time = np.arange(0.0, 1e-9 + cycles * period + 0.5e-9, STEP)
    ring = 0.3 * np.sin(2 * np.pi * frequency * time)
    edges = 1e-9 + period * np.arange(cycles + 1)
    after = np.mod(time - 1e-9, period)
    ref = np.where((time >= 1e-9) & (after < period / 2), SUPPLY, 0.0)
    bits = np.zeros((4, time.size))
    flops = np.zeros((4, time.size))
    for index, edge in enumerate(edges):
        phase = np.mod(frequency * (edge + delay), 1.0)
        eighth = int(8 * phase) % 8
        if reverse:
            eighth = (8 - eighth) % 8
        code = sampler.thermometer(eighth)
        if flip is not None:
            code ^= 1 << flip
        valid = time >= edge + 0.2e-9
        taken = time >= edge + period / 2 + 0.05e-9
        for k in range(4):
            bits[k][valid] = SUPPLY * ((code >> k) & 1)
            flops[k][taken] = SUPPLY * ((code >> k) & 1)
    table = {"time": time, "ref": ref, "ring": ring, "vdd": np.full_like(time, SUPPLY),
             "ivdd": np.full_like(time, -100e-6 / SUPPLY)}
    for k in range(4):
        table[f"phase{k}"], table[f"q{k}"] = bits[k], flops[k]
    for index, (node, current) in enumerate(zip(sampler.INPUTS, sampler.CURRENTS)):
        stage, sign = divmod(index, 2)
        voltage = 1.65 + (0.15 if sign == 0 else -0.15) * np.sin(2 * np.pi * frequency * time - stage * np.pi / 4)
        table[node] = voltage
        table[current] = load * np.gradient(voltage, time)
    return table


def kick_table(bump=0.01, code=0b1111):
    time = np.arange(0.0, 4.5e-9, STEP)
    ref = np.where((time >= 1e-9) & (np.mod(time - 1e-9, 2e-9) < 1e-9), SUPPLY, 0.0)
    table = {"time": time, "ref": ref, "vdd": np.full_like(time, SUPPLY)}
    for node in sampler.INPUTS:
        table[node] = np.full_like(time, 1.65)
    table["outp"] = table["outp"] + bump * np.exp(-((time - 1.2e-9) / 30e-12) ** 2)
    for k in range(4):
        table[f"phase{k}"] = np.where(time > 1.3e-9, SUPPLY * ((code >> k) & 1), 0.0)
    return table


def write(path, table, names):
    columns = ["time", *names]
    rows = np.column_stack([table[name] for name in columns])
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def write_folder(folder, loads=None, bumps=None, **changes):
    for tag, frequency in sampler.FREQUENCIES.items():
        load = (loads or {}).get(tag, LOAD)
        write(folder / f"sampler_{tag}", sweep_table(frequency, load=load, **changes), sampler.SWEEP_COLUMNS)
    write(folder / "sampler_100mhz", sweep_table(2.43e9, base=10e-9, cycles=3, **changes), sampler.SLOW_COLUMNS)
    for tag, code in sampler.KICK_LEVELS.items():
        bump = (bumps or {}).get(tag, 0.01)
        write(folder / f"sampler_kick_{tag}", kick_table(bump=bump, code=code), sampler.KICK_COLUMNS)


def test_thermometer_codes_follow_the_logic_table():
    assert [sampler.thermometer(eighth) for eighth in range(8)] == \
        [0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000, 0b0000]


def test_a_clean_sampler_reads_no_errors_and_its_delay():
    phases = (np.arange(24) + 0.5) / 24
    eighths = sampler.expected(phases, 0.3)
    delay, missed, margin = sampler.fit_delay(phases, eighths)
    assert missed == 0
    assert delay == pytest.approx(0.3, abs=1 / 24)
    assert 0 < margin <= 1 / 24 + 1e-9


def test_a_phase_running_backwards_is_caught():
    phases = (np.arange(24) + 0.5) / 24
    _, missed, _ = sampler.fit_delay(phases, sampler.expected(-phases, 0.3))
    assert missed >= 6


def test_a_stage_off_by_an_eighth_is_caught():
    phases = (np.arange(24) + 0.5) / 24
    eighths = sampler.expected(phases, 0.0)
    eighths[eighths == 3] = 4
    _, missed, _ = sampler.fit_delay(phases, eighths)
    assert missed >= 3


def test_the_guard_takes_either_side_of_a_near_boundary_only():
    record = {"edge": 0.0, "taken": 0b0111, "at_fall": 0b0111, "late": 0b0111}
    assert sampler.code_figures([record], [3.1 / 8], 0.0)[0] == 1
    assert sampler.code_figures([record], [3.1 / 8], 0.0, 1 / 48)[0] == 0
    assert sampler.code_figures([record], [3.3 / 8], 0.0, 1 / 48)[0] == 1
    assert sampler.code_figures([record], [1.9 / 8], 0.0, 1 / 48)[0] == 0
    assert sampler.code_figures([record], [1.7 / 8], 0.0, 1 / 48)[0] == 1


def test_codes_that_move_or_are_not_thermometer_count_as_errors():
    good = {"edge": 0.0, "taken": 0b0011, "at_fall": 0b0011, "late": 0b0011}
    moved = dict(good, late=0b0111)
    bubble = {"edge": 0.0, "taken": 0b0101, "at_fall": 0b0101, "late": 0b0101}
    assert sampler.code_figures([good], [1.5 / 8], 0.0)[0] == 0
    assert sampler.code_figures([moved], [1.5 / 8], 0.0)[0] == 1
    assert sampler.code_figures([bubble], [1.5 / 8], 0.0)[0] == 1
    assert sampler.code_figures([good], [5.5 / 8], 0.0)[0] == 1


def test_ring_phase_reads_a_known_sine_and_refuses_half_the_frequency():
    time = np.arange(0.0, 5e-9, 1e-12)
    table = {"time": time, "ring": np.sin(2 * np.pi * 3e9 * time)}
    phases, period = sampler.ring_phase(table, [1.0e-9 + 0.25 / 3e9, 2.0e-9 + 0.75 / 3e9], 3e9)
    assert period == pytest.approx(1 / 3e9, rel=1e-3)
    assert phases == pytest.approx([0.25, 0.75], abs=2e-3)
    with pytest.raises(MeasurementError):
        sampler.ring_phase(table, [2e-9], 6e9)


def test_input_load_reads_a_known_capacitance_and_its_sign():
    table = sweep_table(3e9)
    loads = sampler.input_load(table, 1e-9)
    assert all(value == pytest.approx(LOAD, rel=0.02) for value in loads.values())
    table["in"] = -table["in"]
    assert sampler.input_load(table, 1e-9)["outn"] == pytest.approx(-LOAD, rel=0.02)


def test_kickback_reads_a_known_bump_and_its_charge():
    single, double, charge, charge_diff = sampler.kickback(kick_table(bump=0.01))
    area = 0.01 * 30e-12 * np.sqrt(np.pi)
    assert single == pytest.approx(0.01, rel=0.05)
    assert double == pytest.approx(0.01, rel=0.05)
    assert charge == pytest.approx(area / sampler.SOURCE_OHMS, rel=0.02)
    assert charge_diff == pytest.approx(area / sampler.SOURCE_OHMS, rel=0.02)
    single, _, charge, _ = sampler.kickback(kick_table(bump=-0.02))
    assert single == pytest.approx(0.02, rel=0.05)
    assert charge == pytest.approx(2 * area / sampler.SOURCE_OHMS, rel=0.02)


def test_held_code_must_be_the_sign_of_the_difference():
    assert sampler.held_code_errors(kick_table(), SUPPLY, 0b1111) == 0
    assert sampler.held_code_errors(kick_table(code=0b0000), SUPPLY, 0b0000) == 0
    assert sampler.held_code_errors(kick_table(code=0b0000), SUPPLY, 0b1111) == 2
    assert sampler.held_code_errors(kick_table(code=0b1111), SUPPLY, 0b0000) == 2
    assert sampler.held_code_errors(kick_table(code=0b0111), SUPPLY, 0b1111) == 2


def test_a_clean_run_folder_reads_its_figures(tmp_path):
    write_folder(tmp_path)
    figures = sampler.figures_of(tmp_path)
    assert figures["code_errors"] == 0
    assert figures["delay_ps_3000"] == pytest.approx(1e12 * DELAY, abs=1e12 / (3e9 * 24))
    assert figures["cin_ff"] == pytest.approx(3.0, rel=0.03)
    assert figures["cin_spread_ff"] < 0.1
    assert figures["power_uw"] == pytest.approx(100.0, rel=1e-3)
    assert figures["kickback_mv"] == pytest.approx(10.0, rel=0.05)
    assert figures["settle_ps"] == pytest.approx(200.0, abs=2 * 1e12 * STEP)


@pytest.mark.parametrize("first, second", [(2e-15, 4e-15), (4e-15, 2e-15)])
def test_the_largest_load_and_kick_are_taken_in_either_order(tmp_path, first, second):
    write_folder(tmp_path, loads={"2430": first, "3000": second},
                 bumps={"2": first * 1e13, "-2": 0.005, "300": second * 1e13})
    figures = sampler.figures_of(tmp_path)
    assert figures["cin_ff"] == pytest.approx(4.0, rel=0.03)
    assert figures["cin_spread_ff"] < 0.1
    assert figures["kickback_mv"] == pytest.approx(40.0, rel=0.05)


@pytest.mark.parametrize("change", [{"flip": 2}, {"reverse": True}])
def test_a_swapped_stage_or_direction_gives_code_errors(tmp_path, change):
    write_folder(tmp_path, **change)
    assert sampler.figures_of(tmp_path)["code_errors"] > 0


def test_a_missing_file_fails(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "sampler_3000").unlink()
    with pytest.raises(MeasurementError):
        sampler.figures_of(tmp_path)


def test_a_garbled_file_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "sampler_kick_300"
    path.write_text(path.read_text()[:5000] + "\nnot a number\n")
    with pytest.raises(MeasurementError):
        sampler.figures_of(tmp_path)


def test_a_level_between_the_rails_fails():
    table = sweep_table(3e9)
    table["q1"] = np.full_like(table["q1"], 0.6)
    with pytest.raises(MeasurementError):
        sampler.cycles(table)


def test_each_run_deletes_the_tables_of_the_last(tmp_path, monkeypatch):
    from bench import spicerun
    listing = []

    def ngspice(deck, folder, log="run.log"):
        listing.append(sorted(path.name for path in Path(folder).iterdir()))
        return ""

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(spicerun, "prepare", lambda folder, header, netlist: Path(folder))
    monkeypatch.setattr(spicerun, "ngspice", ngspice)
    monkeypatch.setattr(spicerun, "corner_header", lambda *args, **kwargs: "* tt\n")
    monkeypatch.setattr(spicerun, "built_cells", lambda: "")
    write_folder(tmp_path)
    with pytest.raises(MeasurementError):
        sampler.measure("tt", tmp_path)
    assert len(listing) == 2
    assert not [name for name in listing[0] if name.startswith("sampler_")]
    assert not [name for name in listing[1] if name.startswith("sampler_")]
