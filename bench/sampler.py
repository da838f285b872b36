"""Codes, input load, kickback and power of the phase sampler, on bench/sampler.sp and bench/sampler_kick.sp."""

import argparse
import sys

import numpy as np

from bench import spicerun
from bench.sel_measure import level, mean_power, read_table, run_deck
from bench.timing import MeasurementError, crossings

SWEEP = spicerun.ROOT / "bench" / "sampler.sp"
KICK = spicerun.ROOT / "bench" / "sampler_kick.sp"
FREQUENCIES = {"2430": 2.43e9, "3000": 3.0e9}
SLOW = "100mhz"
SLOW_FREQUENCY = "2430"
# the first stage's tail node charges higher during a 5 ns reset than during the sweeps' 1.5 ns,
# which can move the delay a little, so a 100 MHz cycle near a boundary may read either side
SLOW_GUARD = 1 / 48
STEPS = 24
KICK_LEVELS = {"2": 0b1111, "-2": 0b0000, "300": 0b1111}
INPUTS = ["outp", "outn", "a1p", "a1n", "outq", "outqb", "a3p", "a3n"]
CURRENTS = ["ip", "in", "i1p", "i1n", "iq", "iqb", "i3p", "i3n"]
STAGES = [("outp", "outn"), ("a1n", "a1p"), ("outqb", "outq"), ("a3n", "a3p")]
BITS = [f"phase{k}" for k in range(4)]
FLOPS = [f"q{k}" for k in range(4)]
SWEEP_COLUMNS = ["ref", "ring", *BITS, *FLOPS, *INPUTS, *CURRENTS, "vdd", "ivdd"]
SLOW_COLUMNS = ["ref", "ring", *BITS, *FLOPS, "vdd", "ivdd"]
KICK_COLUMNS = ["ref", *INPUTS, *BITS, "vdd"]
FIT_GRID = 1024
SOURCE_OHMS = 680


def thermometer(eighth):
    """ring_phase[3:0] of one eighth, bit k high for phases from k/8 to k/8 + 1/2."""
    eighth = int(eighth) % 8
    return sum(1 << k for k in range(4) if (eighth - k) % 8 < 4)


EIGHTH_OF_CODE = {thermometer(eighth): eighth for eighth in range(8)}


def read_bits(table, names, moment, supply):
    """The code on the named columns at one moment; a level between 20% and 80% of the supply is refused."""
    code = 0
    for k, name in enumerate(names):
        value = float(np.interp(moment, table["time"], table[name]))
        if 0.2 * supply < value < 0.8 * supply:
            raise MeasurementError(f"{name} is {value:.3f} V at {moment * 1e9:.3f} ns")
        code |= int(value > supply / 2) << k
    return code


def ring_phase(table, moments, frequency):
    """The ring's phase in periods at each moment, from the rising zero crossings of I."""
    rising = crossings(table["time"], table["ring"], 0.0, rising=True)
    if rising.size < 3:
        raise MeasurementError(f"only {rising.size} ring periods")
    period = float(np.median(np.diff(rising)))
    if abs(period * frequency - 1) > 0.01:
        raise MeasurementError(f"the ring runs at {1e-9 / period:.3f} GHz, not {frequency / 1e9:g} GHz")
    phases = []
    for moment in moments:
        before = rising[rising <= moment]
        if before.size == 0:
            raise MeasurementError(f"no ring crossing before {moment * 1e9:.3f} ns")
        phases.append((moment - before[-1]) / period)
    return np.array(phases), period


def cycles(table, warm_up=1):
    """Phase, taken code, held codes and settling time of every reference cycle after warm_up.

    The flops take the code at the falling edge of ref, and the cell's outputs are read both at
    that edge and just before the next rising edge, where they must not have moved. The settling
    time is the last crossing of half the supply by any output after the rising edge."""
    time = table["time"]
    supply = 2 * level(table, "vdd")
    rising = crossings(time, table["ref"], supply / 2, rising=True)
    falling = crossings(time, table["ref"], supply / 2, rising=False)
    if rising.size < warm_up + 2:
        raise MeasurementError(f"only {rising.size} rising edges of ref")
    records = []
    for first, second in zip(rising[warm_up:-1], rising[warm_up + 1:]):
        fall = falling[(falling > first) & (falling < second)]
        if fall.size != 1:
            raise MeasurementError(f"{fall.size} falling edges of ref in one cycle")
        late = second - 0.05 * (second - fall[0])
        settle = 0.0
        for name in BITS:
            moves = np.concatenate([crossings(time, table[name], supply / 2, rising=edge) for edge in (True, False)])
            moves = moves[(moves > first) & (moves < second)]
            if moves.size:
                settle = max(settle, float(moves.max()) - first)
        records.append({"edge": first, "settle": settle,
                        "taken": read_bits(table, FLOPS, late, supply),
                        "at_fall": read_bits(table, BITS, fall[0], supply),
                        "late": read_bits(table, BITS, late, supply)})
    return records


def expected(phases, delay):
    return np.floor(8 * np.mod(phases + delay, 1.0)).astype(int) % 8


def mismatches(phases, eighths, delay, guard=0.0):
    """Eighths that are not the phase's after the delay; within guard (periods) of a boundary the
    eighth on either side is taken."""
    wrong = expected(phases, delay) != eighths
    for shift in (-guard, guard):
        wrong &= expected(phases, delay + shift) != eighths
    return int(np.sum(wrong))


def fit_delay(phases, eighths):
    """The common sampling delay (periods) that leaves the fewest wrong eighths, and that count.

    The delay is the middle of the widest run of grid values with the fewest misses, and the run's
    width is returned as the margin."""
    phases, eighths = np.asarray(phases, dtype=float), np.asarray(eighths, dtype=int)
    if phases.size == 0:
        raise MeasurementError("no cycles to fit")
    grid = np.arange(FIT_GRID) / FIT_GRID
    counts = np.array([mismatches(phases, eighths, delay) for delay in grid])
    best = counts.min()
    hits = counts == best
    if hits.all():
        return 0.0, int(best), 1.0
    start = int(np.argmin(hits))
    rolled = np.roll(hits, -start)
    runs, length, begin = [], 0, 0
    for index, hit in enumerate(np.append(rolled, False)):
        if hit and length == 0:
            begin = index
        length = length + 1 if hit else 0
        if not hit and index > 0 and rolled[index - 1]:
            runs.append((index - begin, begin))
    width, begin = max(runs)
    middle = (start + begin + (width - 1) / 2) / FIT_GRID
    return float(np.mod(middle, 1.0)), int(best), width / FIT_GRID


def code_figures(records, phases, delay=None, guard=0.0):
    """Wrong codes of one run: not a thermometer code, moved within the cycle, not the one taken,
    or not the eighth of the phase after the common delay (fitted here unless given, and then
    read with the guard)."""
    if len(records) != len(phases):
        raise MeasurementError("a phase for every cycle is needed")
    errors, good_phases, eighths = 0, [], []
    for record, phase in zip(records, phases):
        codes = {record["taken"], record["at_fall"], record["late"]}
        if len(codes) != 1 or record["taken"] not in EIGHTH_OF_CODE:
            errors += 1
            continue
        good_phases.append(phase)
        eighths.append(EIGHTH_OF_CODE[record["taken"]])
    if not good_phases:
        return errors, 0.0, 0.0
    if delay is None:
        delay, missed, margin = fit_delay(good_phases, eighths)
    else:
        missed, margin = mismatches(np.array(good_phases), np.array(eighths), delay, guard), 0.0
    return errors + missed, delay, margin


def input_load(table, start):
    """Capacitance of each input (F): the input current fitted to C dv/dt after start."""
    time = table["time"]
    window = time >= start
    loads = {}
    for node, current in zip(INPUTS, CURRENTS):
        slope = np.gradient(table[node], time)
        weight = np.gradient(time)
        power = np.sum((slope * slope * weight)[window])
        if power <= 0:
            raise MeasurementError(f"{node} does not move")
        loads[node] = float(np.sum((table[current] * slope * weight)[window]) / power)
    return loads


def kickback(table, start=0.9e-9):
    """Largest excursion (V) of any input and of any stage's difference from its level before start,
    and the largest charge (C) that one input and one stage's difference draw through the source
    resistance from the first rising edge of ref to the falling edge after it."""
    time = table["time"]
    rest, after = time < start, time >= start
    if rest.sum() < 2 or after.sum() < 2:
        raise MeasurementError("no samples before or after the first edge")
    supply = 2 * level(table, "vdd")
    rising = crossings(time, table["ref"], supply / 2, rising=True)
    falling = crossings(time, table["ref"], supply / 2, rising=False)
    if rising.size == 0 or not np.any(falling > rising[0]):
        raise MeasurementError("no whole high phase of ref")
    window = (time >= rising[0]) & (time <= falling[falling > rising[0]][0])

    def excursion(values):
        offset = values - np.median(values[rest])
        charge = abs(np.trapezoid(offset[window], time[window])) / SOURCE_OHMS
        return float(np.max(np.abs(offset[after]))), charge

    single = [excursion(table[node]) for node in INPUTS]
    double = [excursion(table[positive] - table[negative]) for positive, negative in STAGES]
    return (max(value[0] for value in single), max(value[0] for value in double),
            max(value[1] for value in single), max(value[1] for value in double))


def held_code_errors(table, supply, code):
    """Cycles whose code is not the given one while every stage is held at a fixed difference."""
    time = table["time"]
    rising = crossings(time, table["ref"], supply / 2, rising=True)
    falling = crossings(time, table["ref"], supply / 2, rising=False)
    if rising.size < 2 or falling.size < 2:
        raise MeasurementError("the kickback run has too few ref edges")
    errors = 0
    for fall in falling[falling > rising[0]]:
        try:
            errors += read_bits(table, BITS, fall, supply) != code
        except MeasurementError:
            errors += 1
    return errors


def figures_of(folder):
    figures, failures = {}, []
    errors, delays = 0, {}
    for tag, frequency in FREQUENCIES.items():
        try:
            table = read_table(folder / f"sampler_{tag}", SWEEP_COLUMNS)
            records = cycles(table)
            if len(records) < STEPS:
                raise MeasurementError(f"only {len(records)} cycles, not {STEPS}")
            phases, period = ring_phase(table, [record["edge"] for record in records], frequency)
            wrong, delays[tag], margin = code_figures(records, phases)
            errors += wrong
            figures[f"code_errors_{tag}"] = wrong
            figures[f"delay_ps_{tag}"] = 1e12 * delays[tag] * period
            figures[f"margin_ps_{tag}"] = 1e12 * margin * period
            figures[f"settle_ps_{tag}"] = 1e12 * max(record["settle"] for record in records)
            loads = input_load(table, records[0]["edge"])
            figures[f"cin_ff_{tag}"] = 1e15 * max(loads.values())
            figures[f"cin_spread_ff_{tag}"] = 1e15 * (max(loads.values()) - min(loads.values()))
        except MeasurementError as error:
            failures.append(f"{tag}: {error}")
    try:
        table = read_table(folder / f"sampler_{SLOW}", SLOW_COLUMNS)
        if SLOW_FREQUENCY not in delays:
            raise MeasurementError("no delay from the sweep at the same frequency")
        records = cycles(table)
        if len(records) < 2:
            raise MeasurementError(f"only {len(records)} cycles at 100 MHz")
        phases, _ = ring_phase(table, [record["edge"] for record in records], FREQUENCIES[SLOW_FREQUENCY])
        wrong, _, _ = code_figures(records, phases, delays[SLOW_FREQUENCY], SLOW_GUARD)
        errors += wrong
        figures["code_errors_100mhz"] = wrong
        figures["power_uw"] = 1e6 * mean_power(table, [("vdd", "ivdd")], records[0]["edge"], records[-1]["edge"])
    except MeasurementError as error:
        failures.append(f"{SLOW}: {error}")
    kicks = []
    for tag, code in KICK_LEVELS.items():
        try:
            table = read_table(folder / f"sampler_kick_{tag}", KICK_COLUMNS)
            kicks.append(kickback(table))
            errors += held_code_errors(table, 2 * level(table, "vdd"), code)
        except MeasurementError as error:
            failures.append(f"kick {tag}: {error}")
    if failures:
        raise MeasurementError("; ".join(failures), figures)
    figures["code_errors"] = errors
    figures["settle_ps"] = max(figures[f"settle_ps_{tag}"] for tag in FREQUENCIES)
    figures["cin_ff"] = max(figures[f"cin_ff_{tag}"] for tag in FREQUENCIES)
    figures["cin_spread_ff"] = max(figures[f"cin_spread_ff_{tag}"] for tag in FREQUENCIES)
    figures["kickback_mv"] = 1e3 * max(kick[0] for kick in kicks)
    figures["kickback_diff_mv"] = 1e3 * max(kick[1] for kick in kicks)
    figures["kick_charge_fc"] = 1e15 * max(kick[2] for kick in kicks)
    figures["kick_charge_diff_fc"] = 1e15 * max(kick[3] for kick in kicks)
    return figures


def measure(corner, folder):
    cpu = 0.0
    for deck in (SWEEP, KICK):
        folder, _, seconds = run_deck(deck, corner, folder)
        cpu += seconds
    figures = figures_of(folder)
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run and measure the phase sampler bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = spicerun.ROOT / "build" / "run" / f"sampler-{args.corner}"
    try:
        figures = measure(args.corner, folder)
    except (MeasurementError, spicerun.SimulationError) as error:
        partial = error.args[1] if len(error.args) > 1 else {}
        for name, value in partial.items():
            print(f"{name} = {value:.6g}")
        print(f"sampler: {error.args[0]}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
