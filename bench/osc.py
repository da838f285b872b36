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
TABLE_STEP = 8e-12

# tune() runs at the loop run's 50 steps a cycle, because trap integration at 4 ps reads the
# ring about 0.1% slower than at 8 ps
LOOP_STEPS = 50
TUNE_TOLERANCE = 2e-4
TUNE_RUNS = 6
TUNE_PROBE = 0.02

# drift runs: the band is calibrated at one extreme and must still serve at the other
COLD = (-40.0, 1.71)
HOT = (125.0, 1.89)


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


def drift_margins(calibrated, moved):
    """Margin (percent of the centre) by which each band of moved still covers half a step around
    the centre of the same band in calibrated: one row a band, columns down and up.

    The half step is sqrt(step) - 1 of the ratio to the neighbouring centre on that side. The end
    bands use the step on their one side for both directions.
    """
    calibrated, moved = np.asarray(calibrated, dtype=float), np.asarray(moved, dtype=float)
    if calibrated.shape != moved.shape or calibrated.ndim != 2 or calibrated.shape[0] < 2:
        raise OscillatorError("the drift tables must have the same shape and two or more bands")
    spans(calibrated), spans(moved)
    centre = calibrated[:, 1]
    steps = centre[1:] / centre[:-1]
    if np.any(steps <= 1):
        raise OscillatorError("the band centres do not rise with the band")
    below = np.concatenate([[steps[0]], steps])
    above = np.concatenate([steps, [steps[-1]]])
    need_low = centre * (2 - np.sqrt(below))
    need_high = centre * np.sqrt(above)
    return 100.0 * np.column_stack([(need_low - moved[:, 0]) / centre, (moved[:, 2] - need_high) / centre])


def drift_room(cold, hot):
    """Smallest margin over bands and both directions, with its band, side and direction."""
    worst = None
    for name, calibrated, moved in (("cold to hot", cold, hot), ("hot to cold", hot, cold)):
        margins = drift_margins(calibrated, moved)
        band, side = np.unravel_index(np.argmin(margins), margins.shape)
        if worst is None or margins[band, side] < worst[0]:
            worst = (float(margins[band, side]), int(band), ("down", "up")[side], name)
    return worst


def supply_gain(time, value, start, stop, ripple_hz, amplitude):
    """Frequency deviation per volt of a sine on the supply, by a least-squares fit of each cycle's frequency."""
    if amplitude <= 0 or ripple_hz <= 0:
        raise OscillatorError("the ripple needs a positive amplitude and frequency")
    edges = timing.crossings(time, value, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 20:
        raise OscillatorError(f"{edges.size} edges in the ripple window")
    if (edges[-1] - edges[0]) * ripple_hz < 0.9:
        raise OscillatorError("the ripple window holds less than one ripple period")
    middle = 0.5 * (edges[1:] + edges[:-1])
    cycle = 1.0 / np.diff(edges)
    phase = 2 * math.pi * ripple_hz * middle
    basis = np.column_stack([np.ones_like(middle), middle - middle.mean(), np.sin(phase), np.cos(phase)])
    fit, *_ = np.linalg.lstsq(basis, cycle, rcond=None)
    return math.hypot(fit[2], fit[3]) / amplitude


def run_deck(deck, header, netlist, folder):
    spicerun.prepare(folder, header, netlist)
    spicerun.ngspice(deck, folder)
    return Path(folder)


def measure_table(header, netlist, folder):
    """Run the stepped sweep: tuning table (Hz), control window, swing range and power of the oscillator."""
    vdd, vddh = header_value(header, "vdd"), header_value(header, "vddh")
    (Path(folder) / "osc_wave.txt").unlink(missing_ok=True)
    folder = run_deck(SWEEP, header, netlist, folder)
    schedule = deck_params(SWEEP, ("segment", "settle", "segments", "vlow"))
    segment, settle, segments = schedule["segment"], schedule["settle"], int(schedule["segments"])
    time, (ring, quadrature, single, single_q, supply_h, supply_l) = timing.read_columns(folder / "osc_wave.txt", 6)
    tuning = table(time, ring, segment, settle, segments)
    table(time, quadrature, segment, settle, segments)
    swings, powers = [], []
    for index in range(segments):
        inside = (time >= index * segment + settle) & (time <= (index + 1) * segment)
        swings += [np.ptp(single[inside]), np.ptp(single_q[inside])]
        powers.append(-np.mean(supply_h[inside]) * vddh - np.mean(supply_l[inside]) * vdd)
    window = (schedule["vlow"], vdd - schedule["vlow"])
    return tuning, window, (min(swings), max(swings)), max(powers)


def measure_drift(header, netlist, folder):
    """Tuning tables at the cold and low-vddh extreme and at the hot and high-vddh one, same corner."""
    vlow, vhigh = window_of(header)
    points = [(band, control) for band in range(BANDS) for control in (vlow, 0.5 * (vlow + vhigh), vhigh)]
    tables = []
    for name, conditions in (("cold", COLD), ("hot", HOT)):
        found = measure_points(header, netlist, Path(folder) / name, points, TABLE_SEGMENT, TABLE_SETTLE,
                               TABLE_STEP, conditions)
        tables.append(found.reshape(BANDS, len(POINTS)))
    return tables


def measure_supply(header, netlist, folder, band, control):
    """Supply gain (Hz/V) at one band and control voltage, from a sine on vddh, and the run's cost a step."""
    text = SUPPLY.read_text()
    text, count = re.subn(r"(?m)^\.param band=\S+ control=\S+$", f".param band={band} control={control:.6f}", text)
    if count != 1:
        raise OscillatorError(f"{SUPPLY.name} has no .param band= control= line to set")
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
    values = deck_params(SUPPLY, ("start", "ripple", "amplitude"))
    time, (ring,) = timing.read_columns(folder / "osc_supply.txt", 1)
    return supply_gain(time, ring, values["start"], time[-1], values["ripple"], values["amplitude"]), step_cost(text)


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
    points.append(f"{len(levels) * segment * 1e9:.4f}n {levels[-1]}")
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
        r"tran .*": f"tran {step * 1e12:.4f}p {stop * 1e9:.4f}n 0 {step * 1e12:.4f}p",
    }
    for bit in range(3):
        levels = ["{vdd}" if band >> bit & 1 else "0" for band, _control in points]
        lines[rf"vband{bit} bandsrc{bit} 0 .*"] = f"vband{bit} bandsrc{bit} 0 " + pwl(levels, segment)
    if conditions is not None:
        temp, vddh = conditions
        lines[r"\* conditions:.*"] = f".temp {temp:g}\n.param vddh={vddh:g}"
    text = STEPS.read_text()
    for pattern, line in lines.items():
        text, count = re.subn(rf"(?m)^{pattern}$", lambda _match: line, text)
        if count != 1:
            raise OscillatorError(f"{STEPS.name} has no single line matching {pattern!r}")
    return text


def measure_points(header, netlist, folder, points, segment, settle, step, conditions=None):
    """Frequency at each (band, control) point of a schedule, in one run."""
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    deck = folder / STEPS.name
    deck.write_text(schedule_deck(points, segment, settle, step, conditions))
    (folder / "osc_steps.txt").unlink(missing_ok=True)
    spicerun.ngspice(deck, folder)
    time, (ring,) = timing.read_columns(folder / "osc_steps.txt", 1)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="oscillator bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--no-supply", action="store_true", help="skip the supply-gain run")
    parser.add_argument("--supply-ghz", type=float, default=SUPPLY_HZ / 1e9, help="operating point of the supply-gain run")
    parser.add_argument("--supply-band", type=int, help="band of the supply-gain run, at the top of the window")
    parser.add_argument("--no-drift", action="store_true", help="skip the two drift runs")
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
        tuning, window, swing, power = measure_table(header, netlist, Path(folder) / "sweep")
        report(tuning, window, swing, power)
        if not args.no_drift:
            cold, hot = measure_drift(header, netlist, Path(folder) / "drift")
            margin, band, side, direction = drift_room(cold, hot)
            print(f"drift_room_pct = {margin:.2f}")
            print(f"drift_worst_band = {band}")
            print(f"note: the worst drift margin is band {band}, {side}, calibrated {direction}")
        if not args.no_supply:
            if args.supply_band is not None:
                point = (args.supply_band, window[1])
            else:
                point = choose(tuning, *window, args.supply_ghz * 1e9)[:2]
            supply, (cost, iterations) = measure_supply(header, netlist, Path(folder) / "supply", *point)
            print(f"supply_band = {point[0]}")
            print(f"supply_vtune_v = {point[1]:.4f}")
            print(f"supply_gain_mhz_v = {supply / 1e6:.2f}")
            print(f"step_ms = {cost:.3f}")
            print(f"step_iterations = {iterations:.2f}")
    except (spicerun.SimulationError, timing.MeasurementError, OscillatorError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
