"""Oscillator bench: tuning table over the eight bands, band overlap and supply gain."""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bench import spicerun, timing

SWEEP = Path(__file__).with_name("osc.sp")
SUPPLY = Path(__file__).with_name("osc_supply.sp")
STEPS = Path(__file__).with_name("osc_steps.sp")
BANDS = 8
POINTS = ("low", "mid", "high")
MIN_EDGES = 4
SUPPLY_HZ = 2.43e9

# schedule runs: a table segment leaves 2.5 ns for the references to settle after a step,
# and a single point starts from its own operating point
TABLE_SEGMENT, TABLE_SETTLE = 6.5e-9, 2.5e-9
POINT_SEGMENT, POINT_SETTLE = 13e-9, 3e-9
EDGE = 100e-12
# every pwl runs on past the end of the transient: with its last point on the stop time, ngspice
# ran past the stop (19.2 ns of a 19.2 ns run became 37 ns and more)
RUN_OVER = 1e-9
# and the transient stops a little after the last segment: stopped on it, a 19.2 ns run failed
# there with a time step too small
RUN_TAIL = 50.3e-12
TABLE_STEP = 10e-12
SUPPLY_STEP = 12e-12

# tune() runs at the loop run's 50 steps a cycle, because trap integration at 4 ps reads the
# ring about 0.1% slower than at 8 ps
LOOP_STEPS = 50
TUNE_TOLERANCE = 2e-4
TUNE_RUNS = 6
TUNE_PROBE = 0.02

# a table takes one run for each control point, with the bands swept at a fixed control voltage.
# The frequency creeps for some 10 ns after the start and longer after a step of vtune: band 7 at
# 0.3 V rises 0.6% from 1 to 11 ns, and at the window's centre it is still 0.17% low 13 ns after a
# step from 0.3 V. Setting the HBTs' thermal nodes to their running values leaves the creep as it
# is, so it is not thermal. Each point is timed over MEASURE_PERIODS of a guessed frequency, which
# for a corner's own table is a slow guess and for a drift run that corner's table.
START_SETTLE = 10e-9
BAND_SETTLE = 0.4e-9
MEASURE_PERIODS = 2.4
MEASURE_FLOOR = 0.6e-9
SLOW_GUESS = 1.0e9
SLOW_STEP = 1.13
# a drift run's window end can run at 0.8 of its corner's table (ss, -40 C against 125 C), so the
# guess is taken well below it
GUESS_MARGIN = 0.65
MIN_CROSSINGS = 5

# a table run that finds no operating point is run again from one found at other conditions;
# the sweep deck's own options line and the nodes its sources drive are kept out of the seed
NOMINAL = (27.0, 1.8, 1.2)
SWEEP_OPTIONS = ".options method=trap rshunt=1e12 klu"
DRIVEN = {"vddh", "vdd", "vbiash", "vbiasl", "vload", "vloadl", "sub!", "tunesrc", "bandsrc0", "bandsrc1", "bandsrc2"}
OP_FAILED = re.compile(r"(?i)op failed|operating point")

# drift runs: temperature, vddh and vdd at the four extremes
PAIRS = ((-40.0, 1.71, 1.14), (-40.0, 1.89, 1.26), (125.0, 1.71, 1.14), (125.0, 1.89, 1.26))
# the band search measures upwards from band 0 and stops after the first centre above 3.0 GHz;
# its count of div16 over 256 reference cycles resolves 6.25 MHz of the ring
SEARCH_TOP = 3.0e9
COUNT_HZ = 6.25e6
WORDS = (1.8e9, 3.0e9)
# a drift run measures the bands the search could pick at the corner with this much drift between
# pairs; drift_margins refuses a table that falls short
PAIR_DRIFT = 0.12


class OscillatorError(ValueError):
    pass


def deck_params(path, names):
    """Numeric .param values of a deck, such as its schedule, with SPICE suffixes."""
    text = Path(path).read_text()
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([-+0-9.eE]+)([a-zA-Z]*)", text)
        if not match:
            raise OscillatorError(f"{Path(path).name} has no .param {name}")
        found[name] = float(match.group(1)) * scale(match.group(2), name)
    return found


SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def scale(suffix, name):
    """The factor of a SPICE scale suffix; units after it (5ns, 10megHz) are ignored."""
    suffix = suffix.lower()
    for key in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if suffix.startswith(key):
            return SUFFIX[key]
    if suffix and suffix[0] not in "sv":
        raise OscillatorError(f"can't read the suffix {suffix!r} of {name}")
    return 1.0


def frequency(time, value, start, stop):
    """Mean frequency from the rising zero crossings of a differential signal in [start, stop]."""
    edges = timing.crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_EDGES:
        raise OscillatorError(f"{edges.size} rising edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    periods = np.diff(edges)
    if periods.max() > 1.5 * np.median(periods) or periods.min() < 0.5 * np.median(periods):
        raise OscillatorError(f"uneven periods between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (edges.size - 1) / (edges[-1] - edges[0])


def read_wave(path, columns):
    """An ngspice wrdata file as timing.read_columns gives it, with repeated time points dropped.

    ngspice now and then writes one time point many times over (22 times at 32.4 ns in a drift
    run), so a row whose time equals the one before is dropped; time that runs back still fails.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise timing.MeasurementError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise timing.MeasurementError(f"{path}: expected {2 * columns} columns, found {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise timing.MeasurementError(f"{path}: holds values that are not numbers")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise timing.MeasurementError(f"{path}: time runs back")
    data = data[np.concatenate([[True], steps > 0])]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def cycle_frequency(time, value, start, stop):
    """Mean frequency from the zero crossings of a differential signal in [start, stop], both ways.

    An odd count of crossings is kept, so that whole periods are timed and an uneven duty cycle
    drops out.
    """
    edges = np.sort(np.concatenate([timing.crossings(time, value, 0.0, rising=True),
                                    timing.crossings(time, value, 0.0, rising=False)]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < MIN_CROSSINGS:
        raise OscillatorError(f"{edges.size} crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    if edges.size % 2 == 0:
        edges = edges[:-1]
    halves = np.diff(edges)
    if halves.max() > 1.5 * np.median(halves) or halves.min() < 0.5 * np.median(halves):
        raise OscillatorError(f"uneven half periods between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return 0.5 * (edges.size - 1) / (edges[-1] - edges[0])


def table_points(window, bands=range(BANDS)):
    """(band, control) of every segment of a table run: bands up at the low end, down at the
    centre and up again at the high end."""
    vlow, vhigh = window
    bands = list(bands)
    if not vhigh > vlow:
        raise OscillatorError("the control window is empty")
    if len(bands) < 2 or not all(0 <= band < BANDS for band in bands) or bands != sorted(set(bands)):
        raise OscillatorError(f"a table run needs two or more bands of 0 to {BANDS - 1}, in order")
    points = []
    for index, control in enumerate((vlow, 0.5 * (vlow + vhigh), vhigh)):
        order = bands if index % 2 == 0 else bands[::-1]
        points += [(band, control) for band in order]
    return points


def slow_guess():
    """A frequency table below what any corner gives, to time a corner's own table run."""
    return SLOW_GUESS * np.outer(SLOW_STEP ** np.arange(BANDS), [0.85, 1.0, 1.15])


def table_windows(points, guess, start=START_SETTLE, band=BAND_SETTLE):
    """Start, measurement start and end of each segment of a run at one control voltage. Each
    point is timed over MEASURE_PERIODS of its guessed frequency (one a band)."""
    if not points:
        raise OscillatorError("the schedule is empty")
    if len({control for _band, control in points}) != 1:
        raise OscillatorError("a table run holds one control voltage")
    guess = np.asarray(guess, dtype=float)
    if guess.shape != (BANDS,) or not np.all(np.isfinite(guess) & (guess > 0)):
        raise OscillatorError(f"the guessed frequencies must be {BANDS} positive numbers, one a band")
    windows, time = [], 0.0
    for index, (number, _control) in enumerate(points):
        settle = start if index == 0 else band
        measure = max(MEASURE_FLOOR, MEASURE_PERIODS / guess[number])
        windows.append((time, time + settle, time + settle + measure))
        time += settle + measure
    return np.array(windows)


def tabulate(points, measured):
    """The BANDS x POINTS table (columns low, centre and high) from measurements in schedule order;
    a band the schedule leaves out is a row of nan."""
    controls = sorted({control for _band, control in points})
    if len(controls) != len(POINTS) or len(measured) != len(points):
        raise OscillatorError("the schedule does not hold three control points")
    result = np.full((BANDS, len(POINTS)), np.nan)
    for (band, control), value in zip(points, measured):
        result[band, controls.index(control)] = value
    scheduled = sorted({band for band, _control in points})
    if not np.all(np.isfinite(result[scheduled])):
        raise OscillatorError("the schedule leaves a control point of a band out")
    return result


def table(time, value, segment, settle, segments=BANDS * len(POINTS)):
    """Frequency of each band (row) at each control point (column) from one stepped run."""
    if segments != BANDS * len(POINTS):
        raise OscillatorError(f"the schedule has {segments} segments, not {BANDS * len(POINTS)}")
    if time[-1] < segments * segment - 1e-12:
        raise OscillatorError(f"the run ends at {time[-1] * 1e9:.1f} ns, before its last segment")
    result = np.empty((BANDS, len(POINTS)))
    for index in range(segments):
        start = index * segment + settle
        result[index // len(POINTS), index % len(POINTS)] = frequency(time, value, start, (index + 1) * segment)
    return result


def overlaps(tuning):
    """Overlap of each pair of adjacent bands, in percent of the narrower band's span."""
    tuning = np.asarray(tuning, dtype=float)
    if tuning.ndim != 2 or tuning.shape[0] < 2 or tuning.shape[1] < 2:
        raise OscillatorError("the tuning table needs two or more bands and control points")
    if not np.all(np.isfinite(tuning) & (tuning > 0)):
        raise OscillatorError("the tuning table holds a frequency that is not a positive number")
    low, high = tuning.min(axis=1), tuning.max(axis=1)
    result = []
    for band in range(tuning.shape[0] - 1):
        if np.median(tuning[band + 1]) <= np.median(tuning[band]):
            raise OscillatorError(f"band {band + 1} is not above band {band}")
        narrower = min(high[band] - low[band], high[band + 1] - low[band + 1])
        if narrower <= 0:
            raise OscillatorError(f"band {band} or {band + 1} does not tune")
        shared = min(high[band], high[band + 1]) - max(low[band], low[band + 1])
        result.append(100.0 * shared / narrower)
    return np.array(result)


def gains(tuning, vlow, vhigh):
    """Oscillator gain of each band over the control window, absolute (Hz/V) and per unit of frequency."""
    tuning = np.asarray(tuning, dtype=float)
    if tuning.ndim != 2 or tuning.shape[1] < 2:
        raise OscillatorError("the tuning table needs a row a band and two or more control points")
    if not np.all(np.isfinite(tuning) & (tuning > 0)):
        raise OscillatorError("the tuning table holds a frequency that is not a positive number")
    if vhigh <= vlow:
        raise OscillatorError("the control window is empty")
    if np.any(np.diff(tuning, axis=1) <= 0):
        band = int(np.nonzero(np.any(np.diff(tuning, axis=1) <= 0, axis=1))[0][0])
        raise OscillatorError(f"band {band} does not rise with vtune")
    slope = (tuning[:, -1] - tuning[:, 0]) / (vhigh - vlow)
    return slope, slope / tuning[:, tuning.shape[1] // 2]


def spans(tuning):
    """Half the span of each band over the window, in percent of its centre."""
    tuning = np.asarray(tuning, dtype=float)
    if tuning.ndim != 2 or tuning.shape[1] != len(POINTS) or not np.all(np.isfinite(tuning) & (tuning > 0)):
        raise OscillatorError("the tuning table needs positive low, centre and high columns")
    return 50.0 * (tuning[:, 2] - tuning[:, 0]) / tuning[:, 1]


def drift_table(table):
    """A drift table, its first and its last measured band.

    A drift table has a row a band from band 0 up, columns low, centre and high (Hz). A run that
    left bands out at either end gives them as rows of nan.
    """
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(POINTS):
        raise OscillatorError("a drift table needs two or more bands of low, centre and high")
    measured = np.all(np.isfinite(table), axis=1)
    left_out = np.all(np.isnan(table), axis=1)
    if not np.all(measured | left_out) or measured.sum() < 2:
        raise OscillatorError("a drift table holds a frequency that is not a positive number")
    first, last = int(np.argmax(measured)), len(measured) - 1 - int(np.argmax(measured[::-1]))
    if not np.all(measured[first:last + 1]):
        raise OscillatorError("a drift table leaves out a band between measured ones")
    block = table[first:last + 1]
    if np.any(block <= 0):
        raise OscillatorError("a drift table holds a frequency that is not a positive number")
    if np.any(np.diff(block, axis=1) <= 0):
        raise OscillatorError("a band in a drift table does not rise with vtune")
    if np.any(np.diff(block[:, 1]) <= 0):
        raise OscillatorError("the band centres do not rise with the band")
    return table, first, last


def usable_bands(centres, top=SEARCH_TOP):
    """How many bands the search measures: from band 0 up to the first whose centre is above top."""
    above = np.nonzero(np.asarray(centres, dtype=float) > top)[0]
    return int(above[0]) + 1 if above.size else len(centres)


def choice_ranges(centres, words=WORDS, count=COUNT_HZ, first=0, bands=BANDS):
    """(band, lowest word, highest word) of every band the search picks for some word.

    centres are those of bands first, first + 1 and so on, out of bands. The search takes the
    usable band whose count is nearest the word's, so a band serves the words between the
    midpoints to its neighbours' centres, widened by one count either way. Centres that leave
    out bands below must start below the lowest word less a count, and centres that leave out
    bands above must reach above the search's top, or the search's choice is not known.
    """
    centres = np.asarray(centres, dtype=float)
    if first > 0 and centres[0] > words[0] - count:
        raise OscillatorError(f"the drift table starts at band {first}, whose centre is above the lowest word")
    usable = usable_bands(centres)
    if first + len(centres) < bands and usable == len(centres) and centres[-1] <= SEARCH_TOP:
        raise OscillatorError(f"the drift table ends at band {first + len(centres) - 1}, below the search's top")
    used = centres[:usable]
    edges = np.concatenate([[-np.inf], 0.5 * (used[1:] + used[:-1]), [np.inf]])
    ranges = []
    for index in range(usable):
        low, high = max(edges[index] - count, words[0]), min(edges[index + 1] + count, words[1])
        if low <= high:
            ranges.append((first + index, low, high))
    return ranges


def drift_margins(tables, words=WORDS, count=COUNT_HZ):
    """Margin (percent of the word) that each temperature and supply pair leaves on the band the
    search chose at each pair: an array [chosen at, running at, band].

    tables holds one drift table a pair. The margin of a band is the least of (high - word) and
    (word - low) over the words it serves, over the word; it is negative where the band cannot
    reach a word inside the control window, and nan for a band the search gives no word.
    """
    tables = [drift_table(table) for table in tables]
    if not tables:
        raise OscillatorError("there are no drift tables")
    margins = np.full((len(tables), len(tables), BANDS), np.nan)
    for chosen, (table, first, last) in enumerate(tables):
        for band, low_word, high_word in choice_ranges(table[first:last + 1, 1], words, count, first, len(table)):
            for running, (other, other_first, other_last) in enumerate(tables):
                if not other_first <= band <= other_last:
                    raise OscillatorError(f"drift table {running} has no band {band}")
                low, high = other[band, 0], other[band, 2]
                margins[chosen, running, band] = 100.0 * min((high - high_word) / high_word, (low_word - low) / low_word)
    if np.all(np.isnan(margins)):
        raise OscillatorError("no band serves the words")
    return margins


def drift_room(tables, words=WORDS, count=COUNT_HZ):
    """Least drift margin (percent) with its band, the pair that chose the band and the pair it ran at."""
    margins = drift_margins(tables, words, count)
    chosen, running, band = np.unravel_index(np.nanargmin(margins), margins.shape)
    return float(margins[chosen, running, band]), int(band), int(chosen), int(running)


def supply_gains(time, value, start, onset, skip, stop, ripples):
    """Frequency deviation per volt of each supply sine, fitted together to every cycle's frequency.

    ripples holds (frequency, amplitude) of sines that all start at onset. The cycles from start
    to onset fix the mean frequency, and those from onset + skip to stop, after the first response
    has died down, carry the sines; so a window of half a period of the slowest sine serves.
    """
    frequencies = [ripple for ripple, _amplitude in ripples]
    if not ripples or any(ripple <= 0 or amplitude <= 0 for ripple, amplitude in ripples):
        raise OscillatorError("every ripple needs a positive frequency and amplitude")
    if len(set(frequencies)) != len(frequencies):
        raise OscillatorError("two ripples at one frequency can't be told apart")
    if not start < onset and onset + skip < stop:
        raise OscillatorError("the quiet part and the ripple window must follow each other")
    if (stop - onset - skip) * min(frequencies) < 0.45:
        raise OscillatorError("the ripple window holds less than half a period of the slowest ripple")
    edges = timing.crossings(time, value, 0.0)
    middle = 0.5 * (edges[1:] + edges[:-1])
    cycle = 1.0 / np.diff(edges)
    quiet = (edges[:-1] >= start) & (edges[1:] <= onset)
    rippled = (edges[:-1] >= onset + skip) & (edges[1:] <= stop)
    if quiet.sum() < 8 or rippled.sum() < 40:
        raise OscillatorError(f"{quiet.sum()} quiet and {rippled.sum()} rippled cycles are too few to fit")
    keep = quiet | rippled
    columns = [np.ones(keep.sum())]
    for ripple in frequencies:
        phase = 2 * math.pi * ripple * (middle[keep] - onset)
        columns += [np.where(rippled[keep], np.sin(phase), 0.0), np.where(rippled[keep], np.cos(phase), 0.0)]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), cycle[keep], rcond=None)
    return [math.hypot(fit[1 + 2 * index], fit[2 + 2 * index]) / amplitude
            for index, (_ripple, amplitude) in enumerate(ripples)]


def run_deck(deck, header, netlist, folder):
    spicerun.prepare(folder, header, netlist)
    spicerun.ngspice(deck, folder)
    return Path(folder)


def measure_table(header, netlist, folder, conditions=None, step=TABLE_STEP, bands=range(BANDS), guess=None,
                  seed=None):
    """Tuning table (Hz, a row a band), control window, swing range, power and the V-to-I's vmid,
    at the header's corner or at conditions (temperature, vddh, vdd), from one run a control point."""
    vdd = conditions[2] if conditions is not None and len(conditions) > 2 else header_value(header, "vdd")
    vddh = conditions[1] if conditions is not None else header_value(header, "vddh")
    vlow = deck_params(SWEEP, ("vlow",))["vlow"]
    window = (vlow, vdd - vlow)
    points = table_points(window, bands)
    guess = slow_guess() if guess is None else GUESS_MARGIN * np.asarray(guess, dtype=float)
    controls = sorted({control for _band, control in points})
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    found, swings, powers, vmids = {}, [], [], []
    for index, control in enumerate(controls):
        column = [point for point in points if point[1] == control]
        windows = table_windows(column, guess[:, index])
        name = f"osc_{POINTS[index]}"
        (folder / "osc_wave.txt").unlink(missing_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text(table_deck(column, windows, step, conditions, seed))
        spicerun.ngspice(deck, folder, log=f"{name}.log")
        time, (ring, quadrature, single, single_q, supply_h, supply_l, vmid) = read_wave(folder / "osc_wave.txt", 7)
        if time[-1] < windows[-1, 2] - 1e-12:
            raise OscillatorError(f"the run at {control:.3f} V ends at {time[-1] * 1e9:.1f} ns, before its last segment")
        for point, (_begin, start, stop) in zip(column, windows):
            frequency_found = cycle_frequency(time, ring, start, stop)
            if abs(cycle_frequency(time, quadrature, start, stop) / frequency_found - 1) > 0.01:
                raise OscillatorError(f"I and Q disagree on the frequency between {start * 1e9:.2f} and "
                                      f"{stop * 1e9:.2f} ns at {control:.3f} V")
            found[point] = frequency_found
            inside = (time >= start) & (time <= stop)
            swings += [np.ptp(single[inside]), np.ptp(single_q[inside])]
            powers.append(-np.mean(supply_h[inside]) * vddh - np.mean(supply_l[inside]) * vdd)
        vmids.append(float(np.mean(vmid)))
    return tabulate(points, [found[point] for point in points]), window, (min(swings), max(swings)), max(powers), \
        float(np.mean(vmids))


def steps_pwl(levels, boundaries, stop, edge=EDGE):
    """PWL points that hold levels[i] from boundaries[i] on, with a ramp of one edge where the level changes."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = boundaries[index]
            points += [f"{boundary * 1e9:.4f}n {levels[index - 1]}", f"{(boundary + edge) * 1e9:.4f}n {levels[index]}"]
    points.append(f"{(stop + RUN_OVER) * 1e9:.4f}n {levels[-1]}")
    return "pwl(" + " ".join(points) + ")"


def conditions_lines(conditions):
    temp, vddh, *rest = conditions
    lines = f".temp {temp:g}\n.param vddh={vddh:g}"
    return lines + (f"\n.param vdd={rest[0]:g}" if rest else "")


def rewrite(template, lines):
    text = template.read_text()
    for pattern, line in lines.items():
        text, count = re.subn(rf"(?m)^{pattern}$", lambda _match: line, text)
        if count != 1:
            raise OscillatorError(f"{template.name} has no single line matching {pattern!r}")
    return text


def nodeset_lines(seed):
    """.nodeset lines for node voltages, a few to a line."""
    items = [f"v({name})={value:.5g}" for name, value in sorted(seed.items())]
    return "".join(".nodeset " + " ".join(items[index:index + 8]) + "\n" for index in range(0, len(items), 8))


def operating_point(header, netlist, folder, conditions=None):
    """Node voltages of the table deck's operating point, device-internal and driven nodes left out."""
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    lines = {r"tran .*": "op\nprint all", r"rusage .*": "* no transient", r"wrdata .*": "* no waves"}
    if conditions is not None:
        lines[r"\* conditions:.*"] = conditions_lines(conditions)
    deck = folder / "osc_op.sp"
    deck.write_text(rewrite(SWEEP, lines))
    text = spicerun.ngspice(deck, folder)
    found = {name: float(value) for name, value in
             re.findall(rf"(?m)^([a-z][\w.!]*) = ({spicerun.NUMBER})$", text)
             if "#" not in name and name not in DRIVEN}
    if len(found) < 100:
        raise OscillatorError(f"the operating point in {folder} printed {len(found)} nodes")
    return found


def table_deck(points, windows, step, conditions=None, seed=None):
    """The table deck for points in schedule order, optionally at conditions of its own and with
    node voltages (seed) to start the operating point from."""
    windows = np.asarray(windows, dtype=float)
    stop = windows[-1, 2]
    lines = {
        r"vtune tunesrc 0 .*": "vtune tunesrc 0 " + steps_pwl([f"{control:.6f}" for _band, control in points],
                                                              windows[:, 0], stop),
        r"tran .*": f"tran {step * 1e12:.4f}p {(stop + RUN_TAIL) * 1e9:.4f}n 0 {step * 1e12:.4f}p",
    }
    for bit in range(3):
        levels = ["{vdd}" if band >> bit & 1 else "0" for band, _control in points]
        lines[rf"vband{bit} bandsrc{bit} 0 .*"] = f"vband{bit} bandsrc{bit} 0 " + steps_pwl(levels, windows[:, 0], stop)
    if conditions is not None:
        lines[r"\* conditions:.*"] = conditions_lines(conditions)
    if seed:
        lines[r"\.options .*"] = nodeset_lines(seed) + SWEEP_OPTIONS
    return rewrite(SWEEP, lines)


def corner_conditions(header):
    """Temperature, vddh and vdd of a corner header."""
    match = re.search(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", header)
    if not match:
        raise OscillatorError("the corner header sets no temperature")
    return float(match.group(1)), header_value(header, "vddh"), header_value(header, "vdd")


def pair_bands(tuning):
    """Bands a drift run measures: those the search could pick for a word at any pair, from the
    corner's own table with room for the drift between pairs."""
    centres = np.asarray(tuning, dtype=float)[:, 1]
    below = np.nonzero(centres <= WORDS[0] * (1 - PAIR_DRIFT))[0]
    above = np.nonzero(centres > SEARCH_TOP * (1 + PAIR_DRIFT))[0]
    first = int(below[-1]) if below.size else 0
    last = int(above[0]) if above.size else BANDS - 1
    return range(first, max(last, first + 1) + 1)


def measure_drift(header, netlist, folder, tuning, step=TABLE_STEP):
    """Tables at the four temperature and supply pairs of the header's process corner. Each is
    timed from the corner's own table, which also stands for the pair the corner itself is at, and
    starts its operating point from the corner's."""
    own = corner_conditions(header)
    bands = pair_bands(tuning)
    seed = operating_point(header, netlist, Path(folder) / "seed")
    tables = []
    for pair in PAIRS:
        if np.allclose(pair, own):
            tables.append(np.asarray(tuning, dtype=float))
            continue
        name = f"t{pair[0]:g}-h{pair[1]:g}-v{pair[2]:g}"
        try:
            found, *_rest = measure_table(header, netlist, Path(folder) / name, pair, step, bands, tuning, seed)
        except spicerun.SimulationError as error:
            # the corner's node voltages can lead the first Newton steps astray at another supply and
            # temperature (ss at -40 C and 1.89 V with KLU), so that pair runs again from no seed
            if not OP_FAILED.search(str(error)):
                raise
            print(f"note: {error}; run again from no seed at {describe(pair)}")
            found, *_rest = measure_table(header, netlist, Path(folder) / f"{name}-unseeded", pair, step, bands,
                                          tuning)
        tables.append(found)
    return tables


def measure_supply(header, netlist, folder, band, control, step=SUPPLY_STEP):
    """Gains (Hz/V) from vddh and from vdd at one band and control voltage, and the run's cost a step."""
    text = SUPPLY.read_text()
    text, count = re.subn(r"(?m)^\.param band=\S+ control=\S+$", f".param band={band} control={control:.6f}", text)
    if count != 1:
        raise OscillatorError(f"{SUPPLY.name} has no .param band= control= line to set")
    values = deck_params(SUPPLY, ("start", "onset", "skip", "stop", "ripple", "amplitude"))
    text, count = re.subn(r"(?m)^tran .*$", f"tran {step * 1e12:.4f}p {(values['stop'] + RUN_TAIL) * 1e9:.4f}n 0 "
                          f"{step * 1e12:.4f}p", text)
    if count != 1:
        raise OscillatorError(f"{SUPPLY.name} has no tran line to set")
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    deck = folder / SUPPLY.name
    deck.write_text(text)
    (folder / "osc_supply.txt").unlink(missing_ok=True)
    text = spicerun.ngspice(deck, folder)
    found = spicerun.values(text)
    vdd = header_value(header, "vdd")
    bits = [found.get(f"band_bit{bit}") for bit in range(3)]
    if None in bits or sum((value > vdd / 2) << bit for bit, value in enumerate(bits)) != band:
        raise OscillatorError(f"the supply run did not hold band {band}")
    time, (ring,) = read_wave(folder / "osc_supply.txt", 1)
    if time[-1] < values["stop"] - 1e-12:
        raise OscillatorError(f"the supply run ends at {time[-1] * 1e9:.1f} ns")
    ripples = [(values["ripple"], values["amplitude"]), (2 * values["ripple"], values["amplitude"])]
    high, low = supply_gains(time, ring, values["start"], values["onset"], values["skip"], values["stop"], ripples)
    return high, low, step_cost(text)


def step_cost(text):
    """CPU milliseconds and Newton iterations per accepted time step, from ngspice's rusage lines."""
    found = {}
    for name, pattern in (("time", r"Transient analysis time = (\S+)"), ("points", r"Transient timepoints = (\d+)"),
                          ("iterations", r"Transient iterations = (\d+)")):
        match = re.search(pattern, text)
        if not match:
            raise OscillatorError(f"the run printed no {name} of its transient")
        found[name] = float(match.group(1))
    if found["points"] <= 0:
        raise OscillatorError("the transient has no time points")
    return 1e3 * found["time"] / found["points"], found["iterations"] / found["points"]


def pwl(levels, segment, edge=EDGE):
    """PWL points that hold each level for one segment, with a ramp of one edge after each boundary."""
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        boundary = index * segment
        points += [f"{boundary * 1e9:.4f}n {levels[index - 1]}", f"{(boundary + edge) * 1e9:.4f}n {levels[index]}"]
    points.append(f"{(len(levels) * segment + RUN_OVER) * 1e9:.4f}n {levels[-1]}")
    return "pwl(" + " ".join(points) + ")"


def schedule_deck(points, segment, settle, step, conditions=None):
    """The schedule deck for (band, control) points, optionally at a temperature and vddh of its own."""
    if not points:
        raise OscillatorError("the schedule is empty")
    for band, _control in points:
        if not 0 <= band < BANDS:
            raise OscillatorError(f"there is no band {band}")
    stop = len(points) * segment
    lines = {
        r"\.param segment=.*": f".param segment={segment * 1e9:.4f}n settle={settle * 1e9:.4f}n segments={len(points)}",
        r"vtune tunesrc 0 .*": "vtune tunesrc 0 " + pwl([f"{control:.6f}" for _band, control in points], segment),
        r"tran .*": f"tran {step * 1e12:.4f}p {(stop + RUN_TAIL) * 1e9:.4f}n 0 {step * 1e12:.4f}p",
    }
    for bit in range(3):
        levels = ["{vdd}" if band >> bit & 1 else "0" for band, _control in points]
        lines[rf"vband{bit} bandsrc{bit} 0 .*"] = f"vband{bit} bandsrc{bit} 0 " + pwl(levels, segment)
    if conditions is not None:
        lines[r"\* conditions:.*"] = conditions_lines(conditions)
    return rewrite(STEPS, lines)


def measure_points(header, netlist, folder, points, segment, settle, step, conditions=None):
    """Frequency at each (band, control) point of a schedule, in one run."""
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    deck = folder / STEPS.name
    deck.write_text(schedule_deck(points, segment, settle, step, conditions))
    (folder / "osc_steps.txt").unlink(missing_ok=True)
    spicerun.ngspice(deck, folder)
    time, (ring,) = read_wave(folder / "osc_steps.txt", 1)
    if time[-1] < len(points) * segment - 1e-12:
        raise OscillatorError(f"the run ends at {time[-1] * 1e9:.1f} ns, before its last segment")
    return np.array([frequency(time, ring, index * segment + settle, (index + 1) * segment)
                     for index in range(len(points))])


def window_of(header):
    vdd = header_value(header, "vdd")
    vlow = deck_params(SWEEP, ("vlow",))["vlow"]
    return vlow, vdd - vlow


def refine(measure, target, start, slope, window, tolerance=TUNE_TOLERANCE, runs=TUNE_RUNS, probe=TUNE_PROBE):
    """Secant search for the control voltage at which measure(v) is on target.

    Returns the control voltage of the best run and the slope (Hz/V) between it and its nearest
    other run. A second run is always made, at least probe volts away, so that the slope is measured.
    """
    vlow, vhigh = window
    if slope <= 0:
        raise OscillatorError("the starting slope must be positive")
    if not vlow <= start <= vhigh:
        raise OscillatorError(f"the start {start:.4f} V is outside the window")
    tried = []
    control = start
    while len(tried) < runs:
        found = measure(control)
        if not found > 0:
            raise OscillatorError(f"no frequency at {control:.4f} V")
        tried.append((control, found))
        if len(tried) >= 2:
            (v0, f0), (v1, f1) = tried[-2], tried[-1]
            if f1 != f0 and abs(v1 - v0) > 1e-6:
                slope = (f1 - f0) / (v1 - v0)
            if slope <= 0:
                raise OscillatorError(f"the frequency does not rise with vtune near {v1:.4f} V")
        best = min(tried, key=lambda point: abs(point[1] / target - 1))
        if len(tried) >= 2 and abs(best[1] / target - 1) <= tolerance:
            break
        following = control + (target - found) / slope
        if len(tried) == 1 and abs(following - control) < probe:
            following = control + probe if control + probe <= vhigh else control - probe
        if following < vlow or following > vhigh:
            if control in (vlow, vhigh):
                raise OscillatorError(f"{target / 1e9:.4f} GHz lies beyond the window")
            following = min(max(following, vlow), vhigh)
        control = following
    else:
        best = min(tried, key=lambda point: abs(point[1] / target - 1))
        if abs(best[1] / target - 1) > tolerance:
            raise OscillatorError(f"{runs} runs came no closer than {abs(best[1] / target - 1) * 100:.3f}% to the target")
    nearest = min((point for point in tried if point is not best), key=lambda point: abs(point[0] - best[0]))
    if abs(nearest[0] - best[0]) < 1e-6:
        raise OscillatorError("two runs at the same control voltage give no slope")
    return best[0], (nearest[1] - best[1]) / (nearest[0] - best[0])


def tune_points(measure, target, window):
    """Band, control voltage, gain and the frequency found there, from measure(points, precise).

    The band is taken from the centres and then the ends of the nearest bands, and the control
    voltage is refined by single-point runs in that band.
    """
    vlow, vhigh = window
    middle = 0.5 * (vlow + vhigh)
    centres = np.asarray(measure([(band, middle) for band in range(BANDS)], False), dtype=float)
    if centres.shape != (BANDS,) or np.any(centres <= 0):
        raise OscillatorError("the band centres are missing")
    if target < 0.5 * centres.min() or target > 2.0 * centres.max():
        raise OscillatorError(f"no band reaches {target / 1e9:.4f} GHz")
    for band in np.argsort(np.abs(np.log(target / centres)))[:2]:
        band = int(band)
        low, high = measure([(band, vlow), (band, vhigh)], False)
        if not low < centres[band] < high:
            raise OscillatorError(f"band {band} does not rise with vtune")
        if low <= target <= high:
            break
    else:
        raise OscillatorError(f"no band reaches {target / 1e9:.4f} GHz")
    start = float(np.interp(target, [low, centres[band], high], [vlow, middle, vhigh]))
    slope = (high - low) / (vhigh - vlow)
    found = {}

    def point(control):
        found[control] = measure([(band, control)], True)[0]
        return found[control]

    vtune, gain = refine(point, target, start, slope, window)
    return band, vtune, gain, found[vtune]


def kick_ic(instance):
    """A 200 uA, 300 ps current pulse into the first stage, so the ring starts at once.

    It stands in for an .ic on the ring, whose latch pairs make the operating point fail to converge.
    """
    name = re.sub(r"\W", "_", instance)
    return f"ikick_{name} 0 {instance}.a1p pulse(0 200u 0 50p 50p 200p 1)"


def choose(tuning, vlow, vhigh, target):
    """Band, control voltage and gain (Hz/V) that put the ring on target, nearest the window's centre."""
    tuning = np.asarray(tuning, dtype=float)
    volts = np.linspace(vlow, vhigh, tuning.shape[1])
    best = None
    for band, row in enumerate(tuning):
        if not row[0] <= target <= row[-1]:
            continue
        vtune = float(np.interp(target, row, volts))
        distance = abs(vtune - volts[len(volts) // 2])
        if best is None or distance < best[0]:
            best = (distance, band, vtune)
    if best is None:
        raise OscillatorError(f"no band reaches {target / 1e9:.4f} GHz")
    _, band, vtune = best
    segment = min(int(np.searchsorted(volts, vtune)), len(volts) - 1)
    segment = max(segment, 1)
    slope = (tuning[band, segment] - tuning[band, segment - 1]) / (volts[segment] - volts[segment - 1])
    return band, vtune, slope


def tune(target, header, netlist, folder):
    """Band, vtune and gain (Hz/V) that put the ring within 0.05% of target at the header's corner."""
    return tune_runs(target, header, netlist, folder)[:3]


def tune_runs(target, header, netlist, folder):
    folder = Path(folder)
    step = 1.0 / (LOOP_STEPS * target)
    runs = []

    def measure(points, precise):
        name = f"point{len(runs)}" if precise else f"table{len(runs)}"
        runs.append(name)
        segment, settle = (POINT_SEGMENT, POINT_SETTLE) if precise else (TABLE_SEGMENT, TABLE_SETTLE)
        return measure_points(header, netlist, folder / name, points, segment, settle, step)

    return tune_points(measure, target, window_of(header))


def header_value(header, name):
    match = re.search(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header)
    if not match:
        raise OscillatorError(f"the corner header sets no {name}")
    return float(match.group(1))


def describe(pair):
    temp, vddh, vdd = pair
    return f"{temp:g} C, {vddh:g} V and {vdd:g} V"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(tuning, window, swing, power):
    tuning = np.asarray(tuning, dtype=float)
    if tuning.shape != (BANDS, len(POINTS)):
        raise OscillatorError(f"the tuning table is {tuning.shape}, not {BANDS} bands by {len(POINTS)} points")
    vlow, vhigh = window
    slope, relative = gains(tuning, vlow, vhigh)
    overlap = overlaps(tuning)
    for band in range(BANDS):
        low, mid, high = tuning[band] / 1e9
        print(f"band{band}_ghz = {mid:.4f}")
        print(f"band{band}_low_ghz = {low:.4f}")
        print(f"band{band}_high_ghz = {high:.4f}")
        print(f"band{band}_kvco_mhz_v = {slope[band] / 1e6:.1f}")
    print(f"band0_centre_ghz = {tuning[0, 1] / 1e9:.4f}")
    print(f"band7_centre_ghz = {tuning[7, 1] / 1e9:.4f}")
    print(f"span_min_pct = {spans(tuning).min():.2f}")
    print(f"f_min_ghz = {tuning.min() / 1e9:.4f}")
    print(f"f_max_ghz = {tuning.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap.min():.2f}")
    print(f"step_max = {np.max(tuning[1:, 1] / tuning[:-1, 1]):.4f}")
    print(f"kvco_rel_min_per_v = {relative.min():.4f}")
    print(f"kvco_rel_max_per_v = {relative.max():.4f}")
    print(f"swing_min_mv = {swing[0] * 1e3:.1f}")
    print(f"swing_max_mv = {swing[1] * 1e3:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")


def print_supply(header, netlist, folder, point):
    supply, low, (cost, iterations) = measure_supply(header, netlist, Path(folder) / "supply", *point)
    print(f"supply_band = {point[0]}")
    print(f"supply_vtune_v = {point[1]:.4f}")
    print(f"supply_gain_mhz_v = {supply / 1e6:.2f}")
    print(f"vdd_gain_mhz_v = {low / 1e6:.2f}")
    print(f"step_ms = {cost:.3f}")
    print(f"step_iterations = {iterations:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--no-supply", action="store_true", help="skip the supply-gain run")
    parser.add_argument("--supply-ghz", type=float, default=SUPPLY_HZ / 1e9, help="operating point of the supply-gain run")
    parser.add_argument("--supply-band", type=int, help="band of the supply-gain run, at the top of the window")
    parser.add_argument("--supply-vtune", type=float, metavar="V",
                        help="with --supply-band, run the supply-gain run alone at this control voltage")
    parser.add_argument("--no-drift", action="store_true", help="skip the drift runs")
    parser.add_argument("--tune", type=float, metavar="GHZ", help="run tune() alone for this frequency")
    args = parser.parse_args(argv)
    try:
        inputs = spicerun.signoff_inputs()
        if inputs:
            header, netlist, folder = inputs
        else:
            header = spicerun.corner_header(args.corner, args.temp, args.vdd, args.vddh)
            netlist = spicerun.built_cells()
            name = "-".join([args.corner] + [f"{key}{value:g}" for key, value in
                                             (("t", args.temp), ("v", args.vdd), ("h", args.vddh)) if value is not None])
            folder = spicerun.ROOT / "build" / "run" / f"osc-{name}"
        if args.tune is not None:
            before = cpu_seconds()
            band, vtune, gain, found = tune_runs(args.tune * 1e9, header, netlist, Path(folder) / "tune")
            print(f"tune_band = {band}")
            print(f"tune_vtune_v = {vtune:.5f}")
            print(f"tune_kvco_mhz_v = {gain / 1e6:.1f}")
            print(f"tune_error_pct = {100 * (found / (args.tune * 1e9) - 1):.4f}")
            print(f"tune_cpu_s = {cpu_seconds() - before:.1f}")
            return 0
        before = cpu_seconds()
        if args.supply_vtune is not None:
            if args.supply_band is None:
                raise OscillatorError("--supply-vtune needs --supply-band")
            print_supply(header, netlist, folder, (args.supply_band, args.supply_vtune))
            print(f"cpu_s = {cpu_seconds() - before:.0f}")
            return 0
        try:
            tuning, window, swing, power, vmid = measure_table(header, netlist, Path(folder) / "sweep")
        except spicerun.SimulationError as error:
            if not OP_FAILED.search(str(error)):
                raise
            print(f"note: {error}; run again from the operating point at {describe(NOMINAL)}")
            seed = operating_point(header, netlist, Path(folder) / "seed", NOMINAL)
            tuning, window, swing, power, vmid = measure_table(header, netlist, Path(folder) / "sweep", seed=seed)
        report(tuning, window, swing, power)
        print(f"vmid_v = {vmid:.4f}")
        if not args.no_drift:
            tables = measure_drift(header, netlist, Path(folder) / "drift", tuning)
            margin, band, chosen, running = drift_room(tables)
            print(f"drift_room_pct = {margin:.2f}")
            print(f"drift_worst_band = {band}")
            print(f"note: the least drift room is band {band}, chosen at {describe(PAIRS[chosen])} and run at "
                  f"{describe(PAIRS[running])}")
            for pair, table in zip(PAIRS, tables):
                print(f"note: at {describe(pair)} the band centres are "
                      + " ".join(f"{centre / 1e9:.3f}" for centre in table[:, 1]) + " GHz")
        if not args.no_supply:
            if args.supply_band is not None:
                point = (args.supply_band, window[1])
            else:
                point = choose(tuning, *window, args.supply_ghz * 1e9)[:2]
            print_supply(header, netlist, folder, point)
        print(f"cpu_s = {cpu_seconds() - before:.0f}")
    except (spicerun.SimulationError, timing.MeasurementError, OscillatorError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
