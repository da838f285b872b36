"""Figures of the vector PFD and vector pump benches."""

import argparse
import re
import resource
import string
import sys
from pathlib import Path

import numpy as np

from bench import fcw, osc, osc_points, spicerun, timing
from model import lag_domain

BENCH = Path(__file__).resolve().parent
DECKS = {"pfd": "pfd_widths.sp", "pump": "cp_dc.sp"}
LOCK_DECK = BENCH / "pfdcp_lock.sp"
ELEMENTS = 4
CODES = 4
UNIT_UA = 15.0
NOMINAL_BIAS_UA = 10.0
WINDOW_MARGIN = 0.3
WIDE_MARGIN = 0.2
SETTLE_CYCLES = 2
BALANCE_PS = 55.0
SMALL_PS = 100.0

# the lock runs
WORD = 24.3
REFERENCE_PERIOD = 10e-9
FIRST_EDGE = 5e-9
PULSE_WIDTH = 0.6e-9
EDGE = 100e-12
LOCK_TMAX = 200e-12
# sweep: feedback source edge against a guessed balance, each cycle; one settles, and the long
# cycles come last because they disturb the two cycles after them by some 3 fC
GUESS_PS = -30
SWEEP_PS = (0, -80, 80, -40, 40, -20, 20, 1500, -1500)
SWEEP_SETTLE = 1
PLATEAU_PS = 1500
# pattern runs: settle cycles before a window of whole pattern periods
SETTLE_RUN = 2
MIN_WINDOW = 5
MAX_PERIOD = 40
PATTERN_FIRST = 20
HARMONICS = 5
# a run is repeated when its net charge puts it further than this from its balance: the averaging
# mode's 100 MHz tone moves about 0.2 dB a ps off balance, the fallback's about 0.05 dB
TOLERANCE = {"sta": 5e-12, "fallback": 10e-12}

# tuning: a table run of the band centres picks the band, then two points in it, either side of
# the estimated control voltage, give vtune and the gain. The relative gain only places the two
# points (the corners run 0.6 to 0.9 per volt at 2.43 GHz).
GAIN_GUESS = 0.7
POINT_SPAN = 0.03
CENTRE_START = 3e-9
# each point has a run of its own, timed at the same moment after the start: vtune behind the
# deck's 5 kohm settles with a time constant of about 1.5 ns after a step, and the self-heating
# moves the ring by some 0.02% a ns for over 10 ns after the start, the same at both points, so
# that it drops out of the gain
POINT_START = 2e-9
POINT_MEASURE = 2e-9


class BenchError(ValueError):
    pass


class OutsideWindow(BenchError):
    pass


class OutsideSweep(BenchError):
    """A balance that the swept errors do not straddle, with where it lies and where they sat."""

    def __init__(self, message, balance, centre):
        super().__init__(message)
        self.balance, self.centre = balance, centre


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the sweep or time column does not increase")
    return {name: data[:, header.index(name)] for name in header}


def read_sweep(path):
    """A two-column wrdata file (sweep value, current) without names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise BenchError(f"{path}: expected two columns of three or more rows, found {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: not an increasing sweep of numbers")
    return data[:, 0], data[:, 1]


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    before, after = value[:-1], value[1:]
    if rising:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[hits] / (before[hits] - after[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def pulses(time, value, level):
    """(start, end) of every complete high pulse."""
    starts = crossings(time, value, level, True)
    ends = crossings(time, value, level, False)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            found.append((start, later[0]))
    return found


def pulse_in(found, start, stop):
    """The widest pulse that overlaps [start, stop], or None."""
    hits = [pulse for pulse in found if pulse[1] > start and pulse[0] < stop]
    return max(hits, key=lambda pulse: pulse[1] - pulse[0]) if hits else None


def pfd_cycles(table, supply, period=10e-9):
    """One record per element and reference cycle: error, up and dn widths, overlap, hold."""
    level = supply / 2
    time = table["time"]
    refs = crossings(time, table["v(ref)"], level)
    if refs.size <= SETTLE_CYCLES:
        raise BenchError(f"only {refs.size} reference edges")
    records = []
    for element in range(ELEMENTS):
        fbs = crossings(time, table[f"v(fb{element})"], level)
        ups = pulses(time, table[f"v(up{element})"], level)
        dns = pulses(time, table[f"v(dn{element})"], level)
        for cycle, ref in enumerate(refs):
            if cycle < SETTLE_CYCLES or ref + period / 2 > time[-1]:
                continue
            near = fbs[np.abs(fbs - ref) < period / 2]
            if near.size != 1:
                raise BenchError(f"element {element}, cycle {cycle}: {near.size} feedback edges")
            error = near[0] - ref
            start, stop = min(ref, near[0]) - 0.2e-9, max(ref, near[0]) + 2e-9
            up, dn = pulse_in(ups, start, stop), pulse_in(dns, start, stop)
            hold = np.interp(ref, time, table["v(hold)"]) > level
            # a tri-state PFD with a reset delay pulses both outputs in every running cycle
            for name, pulse in (("up", up), ("dn", dn)):
                if pulse is None and not hold:
                    raise BenchError(f"element {element}, cycle {cycle}: no {name} pulse")
            window = (time > start) & (time < stop)
            peak = max(table[f"v(up{element})"][window].max(), table[f"v(dn{element})"][window].max())
            overlap = 0.0
            if up and dn:
                overlap = max(0.0, min(up[1], dn[1]) - max(up[0], dn[0]))
            records.append(dict(element=element, cycle=cycle, error=error, hold=hold, peak=peak, overlap=overlap,
                                up=up[1] - up[0] if up else 0.0, dn=dn[1] - dn[0] if dn else 0.0))
    return records


def pfd_figures(records):
    """Reset pulse at balance, transfer from phase error to up minus dn width, and hold.

    The error is taken at the block's pins, where the reference buffer and the feedback
    mux shift the balance point, so errors are counted from the fitted balance.
    """
    run = [record for record in records if not record["hold"]]
    held = [record for record in records if record["hold"]]
    if len(run) < 8 or not held:
        raise BenchError(f"{len(run)} running and {len(held)} held cycles: the schedule is incomplete")
    error = np.array([record["error"] for record in run])
    net = np.array([record["up"] - record["dn"] for record in run])
    overlap = np.array([record["overlap"] for record in run])
    if error.max() - error.min() < 1e-9:
        raise BenchError("the phase error sweep spans less than 1 ns")
    slope, offset = np.polyfit(error, net, 1)
    if slope <= 0:
        raise BenchError(f"up minus dn falls as ref leads (slope {slope:.2f}): up and dn are swapped")
    balance = -offset / slope
    near = np.abs(error - balance) <= BALANCE_PS * 1e-12
    small = np.abs(error - balance) <= SMALL_PS * 1e-12
    if not near.any() or small.sum() < 5:
        raise BenchError("too few cycles near the balance point")
    small_slope, small_offset = np.polyfit(error[small] - balance, net[small], 1)
    both_on = np.minimum([record["up"] for record in run], [record["dn"] for record in run])
    return {
        "reset_ps": 1e12 * overlap[near].mean(),
        "reset_ps_min": 1e12 * overlap.min(),
        "reset_ps_max": 1e12 * overlap.max(),
        "pfd_slope": slope,
        "pfd_balance_ps": 1e12 * balance,
        "pfd_lin_err_ps": 1e12 * np.abs(net - slope * (error - balance)).max(),
        "pfd_slope_small": small_slope,
        "pfd_small_err_ps": 1e12 * np.abs(net[small] - small_slope * (error[small] - balance)).max(),
        "both_on_ps_min": 1e12 * both_on.min(),
        "hold_peak_mv": 1e3 * max(record["peak"] for record in held),
        "hold_cycles": float(len(held)),
    }


def pump_currents(folder, code, element):
    """Up, down and mismatch of one element against vctrl, from its two sweeps."""
    folder = Path(folder)
    vctrl, both = read_sweep(folder / f"cp_dc_c{code // 2}{code % 2}_e{element}_both.txt")
    check, down = read_sweep(folder / f"cp_dc_c{code // 2}{code % 2}_e{element}_dn.txt")
    if vctrl.shape != check.shape or np.abs(vctrl - check).max() > 1e-9:
        raise BenchError(f"code {code}, element {element}: the two sweeps differ")
    i_dn = -down
    i_up = both + i_dn
    if np.any(i_dn <= 0) or np.any(i_up <= 0):
        raise BenchError(f"code {code}, element {element}: a current has the wrong sign")
    mismatch = 100 * (i_up - i_dn) / ((i_up + i_dn) / 2)
    return vctrl, i_up, i_dn, mismatch


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError("nothing to take the worst of")
    return values[np.argmax(np.abs(values))]


def pump_figures(folder, supply, bias_ua):
    """Currents at mid window for every code, and the worst mismatch and flatness."""
    if not 5 < bias_ua < 20:
        raise BenchError(f"ibias_cp of {bias_ua} uA is not a bias current")
    figures = {}
    inside, wide, flat, nominal = [], [], [], []
    for code in range(CODES):
        for element in range(ELEMENTS):
            vctrl, i_up, i_dn, mismatch = pump_currents(folder, code, element)
            window = (vctrl >= WINDOW_MARGIN - 1e-6) & (vctrl <= supply - WINDOW_MARGIN + 1e-6)
            reach = (vctrl >= WIDE_MARGIN - 1e-6) & (vctrl <= supply - WIDE_MARGIN + 1e-6)
            if window.sum() < 3:
                raise BenchError("the sweep holds too few points in the control window")
            mid_up, mid_dn = np.interp(supply / 2, vctrl, i_up), np.interp(supply / 2, vctrl, i_dn)
            inside.append(worst(mismatch[window]))
            wide.append(worst(mismatch[reach]))
            flat.append(worst(100 * (i_up[window] / mid_up - 1)))
            flat.append(worst(100 * (i_dn[window] / mid_dn - 1)))
            target = UNIT_UA * (code + 1) * bias_ua / NOMINAL_BIAS_UA
            nominal.append(worst(100 * (np.array([mid_up, mid_dn]) * 1e6 / target - 1)))
            if element == 0:
                figures[f"i_up_ua_c{code}"] = 1e6 * mid_up
                figures[f"i_dn_ua_c{code}"] = 1e6 * mid_dn
    figures["i_up_ua"] = figures["i_up_ua_c1"]
    figures["i_dn_ua"] = figures["i_dn_ua_c1"]
    figures["mismatch_pct_max"] = abs(worst(inside))
    figures["mismatch_pct_wide"] = abs(worst(wide))
    figures["flat_pct_max"] = abs(worst(flat))
    figures["mirror_err_pct"] = abs(worst(nominal))
    return figures


def pwl_pulses(starts, width=PULSE_WIDTH, edge=EDGE):
    """A 0 to vdd PWL source with one pulse from each start, 100 ps edges."""
    starts = np.asarray(starts, dtype=float)
    if starts.size == 0 or np.any(np.diff(starts) <= width + 2 * edge) or starts[0] <= 0:
        raise BenchError("the feedback pulses overlap or start before time zero")
    points = ["0 0"]
    for start in starts:
        for time, level in ((start, "0"), (start + edge, "{vdd}"), (start + edge + width, "{vdd}"),
                            (start + 2 * edge + width, "0")):
            points.append(f"{time * 1e9:.5f}n {level}")
    return "pwl(" + " ".join(points) + ")"


def one_edge(edges, centres, half, name):
    """The single edge within half of each centre."""
    found = []
    for centre in np.atleast_1d(centres):
        near = edges[np.abs(edges - centre) < half]
        if near.size != 1:
            raise BenchError(f"{near.size} {name} edges within {half * 1e9:.2f} ns of {centre * 1e9:.3f} ns")
        found.append(near[0])
    return np.array(found)


def cumulative(time, value):
    return np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))])


def window_charge(time, charge, start, stop):
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"the run does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return np.interp(stop, time, charge) - np.interp(start, time, charge)


def lock_cycles(table, supply, starts, period=REFERENCE_PERIOD):
    """Reference pin edge, each element's feedback pin edge and the pump's net charge, one row a cycle.

    The charge of a cycle is taken from 0.4 of a period before its reference edge to 0.6 after.
    """
    level = supply / 2
    time = table["time"]
    starts = np.asarray(starts, dtype=float)
    refs = one_edge(crossings(time, table["v(ref)"], level), starts + period / 20, period / 4, "reference")
    feedback = np.column_stack([one_edge(crossings(time, table[f"v(fb{element})"], level), starts, 0.4 * period,
                                         f"fb{element}") for element in range(ELEMENTS)])
    charge = cumulative(time, table["i(vmeter)"])
    charges = np.array([window_charge(time, charge, start - 0.4 * period, start + 0.6 * period) for start in starts])
    return refs, feedback, charges


def balance_fit(errors, charges):
    """Charge gain (A) and the error at which the net charge is zero, from a straight-line fit."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size < 4 or errors.shape != charges.shape:
        raise BenchError(f"{errors.size} errors for {charges.size} charges: too few to fit")
    if np.ptp(errors) < 20e-12:
        raise BenchError("the errors span less than 20 ps")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise BenchError(f"the charge falls as the feedback lags (gain {slope * 1e6:.1f} uA): up and dn are swapped")
    balance = -intercept / slope
    if not errors.min() < balance < errors.max():
        raise OutsideSweep(f"the errors do not straddle the balance at {balance * 1e12:.0f} ps", balance,
                           float(np.mean(errors)))
    residual = charges - slope * (errors - balance)
    return slope, balance, np.abs(residual).max()


def plateau(time, charge, early, late):
    """Mean current while one side alone is on, from 40% of the way from the early edge to 95%."""
    if late - early < 0.5e-9:
        raise BenchError("the one-sided pulse is shorter than 0.5 ns")
    start, stop = early + 0.4 * (late - early), early + 0.95 * (late - early)
    return window_charge(time, charge, start, stop) / (stop - start)


def sweep_figures(table, supply, sources, starts, settle=SWEEP_SETTLE, plateau_s=PLATEAU_PS * 1e-12):
    """Balance, charge gain and pump currents from the sweep run.

    sources holds each cycle's feedback source edge; a cycle that it puts plateau_s away from the
    others gives a pump current, the rest after settle are fitted.
    """
    refs, feedback, charges = lock_cycles(table, supply, starts)
    means = feedback.mean(axis=1)
    errors = means - starts
    offsets = np.asarray(sources) - starts
    up, down = int(np.argmax(offsets)), int(np.argmin(offsets))
    middle = np.median(offsets[settle:])
    if offsets[up] - middle < 0.8 * plateau_s or middle - offsets[down] < 0.8 * plateau_s:
        raise BenchError("the sweep needs one long cycle each way")
    fine = np.array([index >= settle and index not in (up, down) for index in range(starts.size)])
    gain, balance, residual = balance_fit(errors[fine], charges[fine])
    charge = cumulative(table["time"], table["i(vmeter)"])
    current_up = plateau(table["time"], charge, refs[up], means[up])
    current_dn = -plateau(table["time"], charge, means[down], refs[down])
    if current_up <= 0 or current_dn <= 0:
        raise BenchError(f"a pump current has the wrong sign (up {current_up * 1e6:.1f} uA, dn {current_dn * 1e6:.1f} uA)")
    return {
        "balance": balance,
        "gain": gain,
        "gain_residual": residual,
        "ref_delay": float(np.mean(refs - starts)),
        "fb_delay": float(np.mean(means - np.asarray(sources))),
        "i_up": current_up / ELEMENTS,
        "i_dn": current_dn / ELEMENTS,
    }


def feedback_pattern(word, mode, cycles, first=PATTERN_FIRST):
    """The mean feedback edge's pattern and each element's edge, in ring periods, for cycles in lock.

    Cycle j is the divider cycle that the logic's output first + j set. Its mean edge sits the
    pattern away from its place, as the loop's calibration counts it, and each element is lead or
    one period later.
    """
    integer, fraction, exact = fcw.fields(word, mode)
    averaging = mode == "sta"
    sequence = lag_domain.sequence(integer, fraction, lag_domain.AVERAGING if averaging else lag_domain.FALLBACK,
                                   first + cycles)
    vector = np.array([cycle.quarters / 4 if averaging else cycle.divide for cycle in sequence], dtype=float)
    pattern = np.concatenate([[0.0], np.cumsum(vector - exact)])
    rows = []
    for index in range(first, first + cycles):
        sel = np.array(sequence[index - 1].sel, dtype=float)
        rows.append(pattern[index] - sel.mean() + sel)
    return pattern[first:first + cycles], np.array(rows), sequence[first - 1:first - 1 + cycles]


def pattern_period(rows, longest=MAX_PERIOD, tolerance=1e-4):
    """Shortest number of cycles after which every element's edge repeats."""
    rows = np.asarray(rows, dtype=float)
    for period in range(1, min(longest, rows.shape[0] // 2) + 1):
        if np.abs(rows[period:] - rows[:-period]).max() <= tolerance:
            return period
    raise BenchError(f"the feedback pattern does not repeat within {longest} cycles")


def tones(time, value, start, cycles, harmonics=HARMONICS, period=REFERENCE_PERIOD, points=1000):
    """Amplitude of the reference frequency and its harmonics over whole cycles, drift removed.

    The drift is the change of the one-cycle mean from the window's first cycle to the cycle after
    its end, so a pattern that repeats within the window adds nothing at these frequencies.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    stop = start + cycles * period
    if cycles < 1 or start < time[0] or stop + period > time[-1]:
        raise BenchError(f"the run does not cover {start * 1e9:.1f} to {(stop + period) * 1e9:.1f} ns")
    grid = start + period * np.arange(points * (cycles + 1)) / points
    sampled = np.interp(grid, time, value)
    drift = (sampled[-points:].mean() - sampled[:points].mean()) / (cycles * period)
    inside = sampled[:-points] - drift * (grid[:-points] - start)
    phase = 2j * np.pi * (grid[:-points] - start) / period
    return np.array([2 * np.abs(np.mean(inside * np.exp(-harmonic * phase))) for harmonic in range(1, harmonics + 1)])


def fm_spur_dbc(amplitude, kvco, frequency):
    """Sideband of a narrowband FM: a tone of amplitude (V) at frequency on a control of gain kvco (Hz/V)."""
    if not (np.isfinite(amplitude) and amplitude > 0 and kvco > 0 and frequency > 0):
        raise BenchError(f"no spur from a tone of {amplitude} V, a gain of {kvco} Hz/V at {frequency} Hz")
    return 20 * np.log10(kvco * amplitude / frequency / 2)


def worst_spur(spurs):
    """Largest spur of a {name: dBc} table, with its name."""
    if not spurs:
        raise BenchError("no spurs to take the worst of")
    name = max(spurs, key=lambda key: spurs[key])
    return name, spurs[name]


def mode_balance(feedback, starts, pattern, charges, ring_period, gain):
    """Where the run put the mean feedback edge, pattern removed, and where its net charge says the
    balance is, both against the reference source's edge."""
    feedback, starts = np.asarray(feedback, dtype=float), np.asarray(starts, dtype=float)
    if gain <= 0 or feedback.shape[0] != starts.size or len(pattern) != starts.size or len(charges) != starts.size:
        raise BenchError("the cycles, pattern and charges of a pattern run do not match")
    place = float(np.mean(feedback.mean(axis=1) - starts - ring_period * np.asarray(pattern)))
    return place, place - float(np.mean(charges)) / gain


def lock_run(folder, header, netlist, sources, vtune, tmax=LOCK_TMAX, tpower=None, code=1):
    """Run the lock deck with the feedback source edges sources (cycle, element) and return its table."""
    folder = Path(folder)
    sources = np.asarray(sources, dtype=float)
    spicerun.prepare(folder, header, netlist)
    waves = folder / "pfdcp_lock.txt"
    waves.unlink(missing_ok=True)
    cycles = sources.shape[0]
    stop = FIRST_EDGE + (cycles - 0.4) * REFERENCE_PERIOD + 0.1e-9
    fields = {f"fb{element}": pwl_pulses(sources[:, element]) for element in range(ELEMENTS)}
    fields.update(tref=f"{FIRST_EDGE * 1e9:.4f}n", vtune=f"{vtune:.6f}", tmax=f"{tmax * 1e12:.3f}p",
                  tstop=f"{stop * 1e9:.4f}n", tpower=f"{(tpower or FIRST_EDGE) * 1e9:.4f}n", waves=waves.name,
                  code0=spicerun.tie_cell(code & 1), code1=spicerun.tie_cell(code >> 1 & 1))
    deck = folder / LOCK_DECK.name
    deck.write_text(string.Template(LOCK_DECK.read_text()).substitute(fields))
    before = cpu_seconds()
    text = spicerun.ngspice(deck, folder)
    cpu = cpu_seconds() - before
    names = ["time", "v(ref)", "i(vmeter)", "v(vtune)"] + [f"v(fb{element})" for element in range(ELEMENTS)]
    table = read_table(waves, names)
    if printed(text, "bias_ok_v") < header_supply(header) / 2:
        raise BenchError("bias_ok is low at the operating point: the bias did not start")
    return table, text, cpu


def cycle_starts(cycles):
    return FIRST_EDGE + REFERENCE_PERIOD * np.arange(cycles)


def sweep_run(folder, header, netlist, vtune, code=1, guess_ps=GUESS_PS, again=True):
    """Balance, gain, delays and pump currents with all four feedback edges together.

    A balance outside the swept errors is swept once more, centred where the first sweep's line
    puts it, because the balance moves with the corner and the pump code.
    """
    starts = cycle_starts(len(SWEEP_PS))
    sources = starts + 1e-12 * (guess_ps + np.array(SWEEP_PS))
    table, _text, cpu = lock_run(folder, header, netlist, np.repeat(sources[:, None], ELEMENTS, axis=1), vtune,
                                 code=code)
    try:
        figures = sweep_figures(table, header_supply(header), sources, starts)
    except OutsideSweep as outside:
        if not again:
            raise
        shift_ps = 1e12 * (outside.balance - outside.centre)
        figures = sweep_run(Path(folder) / "again", header, netlist, vtune, code, guess_ps + shift_ps, again=False)
        figures["cpu"] += cpu
        return figures
    figures["cpu"] = cpu
    return figures


def mode_run(folder, header, netlist, vtune, word, mode, ring_period, source_offset, gain, code=1):
    """One run of a mode's feedback pattern in lock: its balance, the tones on vtune and the power."""
    _pattern, rows, _sequence = feedback_pattern(word, mode, 2 * MAX_PERIOD)
    period = pattern_period(rows)
    window = period * int(np.ceil(MIN_WINDOW / period))
    cycles = SETTLE_RUN + window + 1
    pattern, rows, _sequence = feedback_pattern(word, mode, cycles)
    starts = cycle_starts(cycles)
    sources = starts[:, None] + source_offset + ring_period * rows
    first = starts[SETTLE_RUN] - 0.4 * REFERENCE_PERIOD
    table, text, cpu = lock_run(folder, header, netlist, sources, vtune, tpower=first, code=code)
    _refs, feedback, charges = lock_cycles(table, header_supply(header), starts)
    inside = slice(SETTLE_RUN, SETTLE_RUN + window)
    place, offset = mode_balance(feedback[inside], starts[inside], pattern[inside], charges[inside], ring_period, gain)
    return {
        "place": place,
        "offset": offset,
        "tones": tones(table["time"], table["v(vtune)"], first, window),
        "window": window,
        "power_pfd_mw": printed(text, "power_pfd_mw"),
        "power_cp_mw": printed(text, "power_cp_mw"),
        "cpu": cpu,
    }


def mode_in_lock(folder, header, netlist, vtune, word, mode, ring_period, sweep, place, repeat=True, code=1):
    """A mode's run at its own balance: at place first, moved once if the net charge says so and
    repeat is set."""
    source_offset = place - sweep["fb_delay"]
    found = mode_run(Path(folder) / "run0", header, netlist, vtune, word, mode, ring_period, source_offset,
                     sweep["gain"], code=code)
    runs, cpu = 1, found["cpu"]
    if repeat and abs(found["offset"] - found["place"]) > TOLERANCE[mode]:
        source_offset += found["offset"] - found["place"]
        found = mode_run(Path(folder) / "run1", header, netlist, vtune, word, mode, ring_period, source_offset,
                         sweep["gain"], code=code)
        runs, cpu = 2, cpu + found["cpu"]
    found.update(runs=runs, cpu=cpu)
    return found


def balance_runs(folder, header, netlist, vtune, word, modes, repeat=True, code=1):
    """The sweep, then each mode's pattern at its own balance.

    The fallback mode's balance lies within 2 ps of the averaging mode's at every corner, but 3 to
    7 ps from the sweep's, so a mode after the first starts from the first's.
    """
    _integer, _fraction, exact = fcw.fields(word, "sta")
    ring_period = 1 / (exact * fcw.REFERENCE_HZ)
    sweep = sweep_run(Path(folder) / "sweep", header, netlist, vtune, code)
    found, place = {}, sweep["balance"]
    for mode in modes:
        found[mode] = mode_in_lock(Path(folder) / mode, header, netlist, vtune, word, mode, ring_period, sweep, place,
                                   repeat, code=code)
        place = found[mode]["offset"]
    return sweep, found


def static_offset(header, netlist, folder, vtune, word=WORD, mode="sta", code=1):
    """Time (s) from the reference source's edge to the mean feedback edge at the PFD pins at which the
    pumps' net charge is zero, in lock with the mode's pattern, and the CPU seconds it took.

    vtune is the control voltage in lock. The loop's calibration finds the mean feedback edge with the
    pattern removed, so a reference started this much before it starts the loop at its balance. The
    pattern run is not repeated at the balance: one 3.4 ps away gave the same figure within 0.1 ps.
    """
    before = cpu_seconds()
    _sweep, found = balance_runs(folder, header, netlist, vtune, word, (mode,), repeat=False, code=code)
    return found[mode]["offset"], cpu_seconds() - before


def point_controls(target, centre, window, span=POINT_SPAN, relative_gain=GAIN_GUESS):
    """Two control voltages either side of where a band's centre and a guessed gain put the target."""
    vlow, vhigh = window
    middle = 0.5 * (vlow + vhigh)
    if not (target > 0 and centre > 0 and vhigh - vlow > 2 * span):
        raise BenchError("no target, centre or control window to place the tuning points")
    estimate = middle + np.log(target / centre) / relative_gain
    estimate = min(max(estimate, vlow + span), vhigh - span)
    return estimate - span, estimate + span


def two_point(target, controls, found, window, reach=2.0):
    """Control voltage and gain (Hz/V) from two measured points, which must rise and lie close to
    the target: an extrapolation beyond reach times their spacing is refused."""
    (first, second), (low, high) = controls, found
    if not second > first:
        raise BenchError("the tuning points are not in order")
    if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
        raise BenchError(f"the frequency does not rise from {first:.4f} to {second:.4f} V")
    gain = (high - low) / (second - first)
    vtune = first + (target - low) / gain
    if not window[0] <= vtune <= window[1]:
        raise OutsideWindow(f"{target / 1e9:.4f} GHz needs {vtune:.4f} V, outside the window")
    if abs(vtune - 0.5 * (first + second)) > reach * (second - first):
        raise OutsideWindow(f"{target / 1e9:.4f} GHz lies {vtune:.4f} V, too far from the points to extrapolate")
    return vtune, gain


def spur_tuning(target, header, netlist, folder):
    """Band, vtune and gain (Hz/V) that put the ring on target, the band centres and the two points.

    The centres come from one table run, started 3 ns before its first band because only the band
    nearest the target is used. Each point of the chosen band is a run of its own.
    """
    folder = Path(folder)
    window = osc.window_of(header)
    middle = 0.5 * (window[0] + window[1])
    step = 1.0 / (osc.LOOP_STEPS * target)
    points = [(band, middle) for band in range(osc.BANDS)]
    windows = osc.table_windows(points, osc.slow_guess()[:, 1], start=CENTRE_START)
    centres = osc_points.run(header, netlist, folder / "centres", points, windows, osc.TABLE_STEP)
    schedule = [(0.0, POINT_START, POINT_START + POINT_MEASURE)]
    for band in np.argsort(np.abs(np.log(target / centres)))[:2]:
        band = int(band)
        controls = point_controls(target, centres[band], window)
        found = [osc_points.run(header, netlist, folder / f"band{band}_{index}", [(band, control)], schedule,
                                step)[0] for index, control in enumerate(controls)]
        try:
            vtune, gain = two_point(target, controls, found, window)
        except OutsideWindow:
            continue
        return band, vtune, gain, centres, list(zip(controls, found))
    raise BenchError(f"neither band nearest {target / 1e9:.4f} GHz reaches it")


def mode_spurs(mode, amplitudes, kvco):
    """FM sidebands (dBc) of a mode's tones on vtune at the reference and its harmonics."""
    return {f"ref_spur_{mode}_h{harmonic}_dbc": fm_spur_dbc(amplitude, kvco, harmonic * fcw.REFERENCE_HZ)
            for harmonic, amplitude in enumerate(amplitudes, 1)}


def needs_repeat(mode, found, others, kvco):
    """Whether a pattern run off its balance must be run again there for the worst spur.

    Off balance a mode's tones read high, so a run whose spurs all lie below the worst of the
    other modes' final runs cannot set the worst and is kept.
    """
    if abs(found["offset"] - found["place"]) <= TOLERANCE[mode]:
        return False
    if not others:
        return True
    highest = max(mode_spurs(mode, found["tones"], kvco).values())
    return bool(highest >= max(max(mode_spurs(name, other["tones"], kvco).values()) for name, other in others.items()))


def spur_runs(folder, header, netlist, vtune, word, kvco, code=1):
    """The sweep, then the averaging mode at the sweep's balance and the fallback mode at the
    averaging mode's balance.

    The fallback mode is run again at its own balance when the first run is more than 10 ps from
    it, because its tone sets the spur. The averaging mode is run again at its balance only if it
    could set the spur. Its balance, the static offset, is read from a run off balance as well, as
    the ripple bench reads it.
    """
    folder = Path(folder)
    _integer, _fraction, exact = fcw.fields(word, "sta")
    ring_period = 1 / (exact * fcw.REFERENCE_HZ)
    sweep = sweep_run(folder / "sweep", header, netlist, vtune, code)
    averaging = mode_in_lock(folder / "sta", header, netlist, vtune, word, "sta", ring_period, sweep,
                             sweep["balance"], repeat=False, code=code)
    fallback = mode_in_lock(folder / "fallback", header, netlist, vtune, word, "fallback", ring_period, sweep,
                            averaging["offset"], code=code)
    if needs_repeat("sta", averaging, {"fallback": fallback}, kvco):
        again = mode_in_lock(folder / "sta" / "again", header, netlist, vtune, word, "sta", ring_period, sweep,
                             averaging["offset"], repeat=False, code=code)
        again.update(runs=2, cpu=averaging["cpu"] + again["cpu"])
        averaging = again
    return sweep, {"fallback": fallback, "sta": averaging}


def spur_bench(header, netlist, folder, word=WORD):
    """Reference spur of both modes and the static phase offset at one corner; prints its figures."""
    folder = Path(folder)
    _integer, _fraction, exact = fcw.fields(word, "sta")
    frequency = exact * fcw.REFERENCE_HZ
    before = cpu_seconds()
    band, vtune, kvco, centres, tuned = spur_tuning(frequency, header, netlist, folder / "tune")
    tune_cpu = cpu_seconds() - before
    from model import fit

    code = fit.band_codes()[band]
    sweep, modes = spur_runs(folder, header, netlist, vtune, word, kvco, code)

    spurs = {}
    for mode, found in modes.items():
        spurs.update(mode_spurs(mode, found["tones"], kvco))
    worst_name, worst_dbc = worst_spur(spurs)

    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"vtune_v = {vtune:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"band_centre_ghz = {centres[band] / 1e9:.4f}")
    for index, (control, measured) in enumerate(tuned):
        print(f"tune_point{index}_v = {control:.4f}")
        print(f"tune_point{index}_ghz = {measured / 1e9:.5f}")
    print(f"ref_spur_dbc = {worst_dbc:.2f}")
    print(f"note: the worst spur is {worst_name[9:-4].replace('_h', ', harmonic ')}")
    for mode, found in modes.items():
        print(f"ref_spur_{mode}_dbc = {max(value for name, value in spurs.items() if f'_{mode}_' in name):.2f}")
        for harmonic, amplitude in enumerate(found["tones"], 1):
            print(f"vtune_h{harmonic}_uv_{mode} = {amplitude * 1e6:.3f}")
            print(f"ref_spur_{mode}_h{harmonic}_dbc = {spurs[f'ref_spur_{mode}_h{harmonic}_dbc']:.2f}")
    print(f"static_offset_ps = {modes['sta']['offset'] * 1e12:.1f}")
    print(f"static_offset_fallback_ps = {modes['fallback']['offset'] * 1e12:.1f}")
    print(f"balance_ps = {sweep['balance'] * 1e12:.1f}")
    print(f"ref_delay_ps = {sweep['ref_delay'] * 1e12:.1f}")
    print(f"pin_offset_ps = {(sweep['balance'] - sweep['ref_delay']) * 1e12:.1f}")
    for mode, found in modes.items():
        print(f"residual_{mode}_ps = {(found['offset'] - found['place']) * 1e12:.2f}")
        print(f"runs_{mode} = {found['runs']}")
    print(f"gain_ua = {sweep['gain'] * 1e6:.1f}")
    print(f"gain_residual_fc = {sweep['gain_residual'] * 1e15:.3f}")
    print(f"i_up_ua = {sweep['i_up'] * 1e6:.2f}")
    print(f"i_dn_ua = {sweep['i_dn'] * 1e6:.2f}")
    print(f"power_pfd_mw = {modes['sta']['power_pfd_mw']:.4f}")
    print(f"power_cp_mw = {modes['sta']['power_cp_mw']:.4f}")
    print(f"tune_cpu_s = {tune_cpu:.0f}")
    print(f"sweep_cpu_s = {sweep['cpu']:.0f}")
    for mode, found in modes.items():
        print(f"{mode}_cpu_s = {found['cpu']:.0f}")
    print(f"cpu_s = {cpu_seconds() - before:.0f}")
    return worst_dbc, modes, sweep


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def header_supply(header):
    match = re.search(r"(?m)^\.param vdd=([-+0-9.eE]+)\s*$", header)
    if not match:
        raise BenchError("the corner header sets no vdd")
    return float(match.group(1))


def printed(text, name):
    values = spicerun.values(text)
    if name not in values:
        raise BenchError(f"the deck did not print {name}")
    return values[name]


def run(kind, corner="tt", temp=None, vdd=None, folder=None):
    """Run one bench at one corner and return its figures."""
    deck = BENCH / DECKS[kind]
    inputs = spicerun.signoff_inputs()
    if inputs:
        header, netlist, base = inputs
        folder = Path(folder) if folder else base / f"{deck.stem}-{corner}"
    else:
        header = spicerun.corner_header(corner, temp, vdd)
        netlist = spicerun.built_cells()
        tag = corner + (f"-t{temp:g}" if temp is not None else "") + (f"-v{vdd:g}" if vdd is not None else "")
        folder = Path(folder) if folder else spicerun.ROOT / "build" / "run" / f"{deck.stem}-{tag}"
    spicerun.prepare(folder, header, netlist)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    supply = header_supply(header)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spicerun.ngspice(deck, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if kind == "pfd":
        table = read_table(folder / "pfd_widths.txt", ["time", "v(ref)", "v(hold)"])
        figures = pfd_figures(pfd_cycles(table, supply))
    else:
        bias = printed(text, "ibias_ua")
        figures = pump_figures(folder, supply, bias)
        figures["ibias_ua"] = bias
        figures["power_cp_static_mw"] = 1e-3 * printed(text, "pump_uw")
    figures[f"cpu_s_{kind}"] = cpu
    return figures, folder


def inputs_for(corner, temp, vdd, name):
    """Header, netlist and run folder: signoff's when it runs the bench, else the corner's own."""
    inputs = spicerun.signoff_inputs()
    if inputs:
        header, netlist, base = inputs
        return header, netlist, base / name
    header = spicerun.corner_header(corner, temp, vdd)
    tag = corner + (f"-t{temp:g}" if temp is not None else "") + (f"-v{vdd:g}" if vdd is not None else "")
    return header, spicerun.built_cells(), spicerun.ROOT / "build" / "run" / f"{name}-{tag}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="vector PFD and pump benches")
    parser.add_argument("bench", choices=sorted(DECKS) + ["spur", "all"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--fcw", type=float, default=WORD)
    args = parser.parse_args(argv)
    kinds = sorted(DECKS) + ["spur"] if args.bench == "all" else [args.bench]
    status = 0
    for kind in kinds:
        try:
            if kind == "spur":
                header, netlist, folder = inputs_for(args.corner, args.temp, args.vdd, "pfdcp")
                spur_bench(header, netlist, folder, args.fcw)
                print(f"run folder: {folder}")
                continue
            figures, folder = run(kind, args.corner, args.temp, args.vdd)
        except (BenchError, spicerun.SimulationError, osc.OscillatorError, timing.MeasurementError,
                fcw.WordError, osc_points.PointError) as error:
            print(f"{kind}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"run folder: {folder}")
    return status


if __name__ == "__main__":
    sys.exit(main())
