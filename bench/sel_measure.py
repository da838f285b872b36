"""Spacing, edge, glitch, capture-window, duty and power figures of the selector and buffer benches."""

import argparse
import io
import os
import sys
from pathlib import Path

import numpy as np

from bench import spicerun
from bench.timing import MeasurementError, crossings

FREQUENCIES = {"1p8": 1.8e9, "3p0": 3.0e9}
FILES = {"1p8": "1800", "3p0": "3000"}
PUSH_OUT = 10e-12
GLITCH_WINDOW = 300e-12
REFERENCE = 100e6
RAILS = [("vdd", "ivdd"), ("vddh", "ivddh")]
OUTPUTS = {"sel_tran": "sel_tran_*", "sel_sweep": "sel_sweep_*", "outbuf_duty": "outbuf_*"}


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            body = handle.read()
        if not body.strip():
            raise ValueError("no rows")
        data = np.loadtxt(io.StringIO(body), ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if not header or header[0] != "time" or data.shape[1] != len(header) or data.shape[0] < 2:
        raise MeasurementError(f"{path}: not a table with a time column")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in table]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    return table


def level(table, name):
    """Half the supply that a CMOS signal swings to, taken from the supply's own column."""
    supply = float(np.median(table[name]))
    if not 0.5 < supply < 3.6:
        raise MeasurementError(f"supply {name} reads {supply:g} V")
    return supply / 2


def transition_times(time, value, low, high):
    """Rise and fall times between the low and high levels, one per complete edge."""
    times = {}
    for rising in (True, False):
        start = crossings(time, value, low if rising else high, rising)
        stop = crossings(time, value, high if rising else low, rising)
        spans = []
        for moment in start:
            later = stop[stop > moment]
            if later.size:
                spans.append(later[0] - moment)
        times[rising] = np.array(spans)
    return times[True], times[False]


def worst(values):
    """The value of largest magnitude, its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("nothing to pick the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"can't pick the worst of {values.tolist()}")
    return float(values[np.argmax(np.abs(values))])


def worst_over_frequencies(figures, name, signed=False):
    """The worst of name_TAG over every frequency: the largest, or with signed the largest magnitude."""
    missing = [tag for tag in FREQUENCIES if f"{name}_{tag}" not in figures]
    if missing:
        raise MeasurementError(f"no {name} at {', '.join(missing)}")
    values = [figures[f"{name}_{tag}"] for tag in FREQUENCIES]
    if signed:
        return worst(values)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} is {values} over the frequencies")
    return float(max(values))


def selector_figures(table, period, outputs=4, warm_up=1):
    """Spacing error, delay, edges and select glitch of one selector run.

    Lead captures modp on the first clkp rising edge after modp moves, and lag one period
    later. Every fb rising edge belongs to the lead event before it, and its delay is taken
    from the lead capture edge (a lead-selected fb) or the lag one (a lag-selected fb), so lag
    minus lead delay is the spacing error against one period. Each fb edge must fall between
    its own modulus pulse and the next. The first warm_up events are left out of the delays.
    """
    time = table["time"]
    half = level(table, "vdd")
    capture = crossings(time, table["clk"], 0.0, rising=True)
    modulus = crossings(time, table["mod"], 0.0, rising=True)
    lead = crossings(time, table["lead"], half, rising=True)
    lag = crossings(time, table["lag"], half, rising=True)
    lag_fall = crossings(time, table["lag"], half, rising=False)
    if lead.size < 2 or lag.size != lead.size or modulus.size != lead.size:
        raise MeasurementError(f"{modulus.size} modulus pulses gave {lead.size} lead and {lag.size} lag edges")
    if capture.size < 3:
        raise MeasurementError("no clock in the run")
    measured = np.median(np.diff(capture))
    if abs(measured - period) > 0.01 * period:
        raise MeasurementError(f"clock period {measured:g} s, expected {period:g} s")
    if np.any(modulus >= lead) or np.any(modulus[1:] <= lead[:-1]):
        raise MeasurementError("lead edges and modulus pulses do not alternate")
    lead_capture = np.array([capture[capture > moment][0] for moment in modulus])
    if np.any(np.abs((lag - lead) - period) > 0.25 * period):
        raise MeasurementError("lag does not follow lead by one period")
    if lead.size < warm_up + 2:
        raise MeasurementError(f"only {lead.size} events")

    delays = {"lead": [], "lag": []}
    rise_times, fall_times, glitches = [], [], []
    for index in range(outputs):
        fb = table[f"fb{index}"]
        select = table[f"sel{index}"]
        rising = crossings(time, fb, half, rising=True)
        if rising.size != lead.size:
            raise MeasurementError(f"fb{index} has {rising.size} rising edges for {lead.size} events")
        for event, moment in enumerate(rising):
            if not modulus[event] < moment < (modulus[event + 1] if event + 1 < lead.size else np.inf):
                raise MeasurementError(f"fb{index} edge {event} is outside its event")
            if event < warm_up:
                continue
            chosen = "lag" if np.interp(moment, time, select) > half else "lead"
            reference = lead_capture[event] + (period if chosen == "lag" else 0.0)
            delays[chosen].append(moment - reference)
        rise, fall = transition_times(time, fb, 0.4 * half, 1.6 * half)
        rise_times.extend(rise)
        fall_times.extend(fall)

        for moment in np.concatenate([crossings(time, select, half, True), crossings(time, select, half, False)]):
            if np.interp(moment, time, table["lead"]) > half or np.interp(moment, time, table["lag"]) > half:
                raise MeasurementError(f"sel{index} moved at {moment:g} s while lead or lag was high")
            if lag_fall[lag_fall < moment].size == 0:
                raise MeasurementError(f"sel{index} moved at {moment:g} s before lag first fell")
            window = (time >= moment - 50e-12) & (time <= moment + GLITCH_WINDOW)
            glitches.append(fb[window].max() - fb[window].min())
    if not delays["lead"] or not delays["lag"]:
        raise MeasurementError("the selects never chose both lead and lag")
    if not glitches:
        raise MeasurementError("the selects never moved")

    lead_delay, lag_delay = np.array(delays["lead"]), np.array(delays["lag"])
    spacing = np.concatenate([lag_delay.max() - lead_delay, lag_delay.min() - lead_delay])
    return {
        "spacing_err_ps": worst(spacing) * 1e12,
        "clk_to_fb_ps": max(lead_delay.max(), lag_delay.max()) * 1e12,
        "fb_rise_ps": max(rise_times) * 1e12,
        "fb_fall_ps": max(fall_times) * 1e12,
        "fb_glitch_mv": max(glitches) * 1e3,
    }


def mean_power(table, rails, start, stop):
    """Mean power drawn from the rails between start and stop, in W."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2 or stop <= start:
        raise MeasurementError("no samples in the power window")
    total = 0.0
    for voltage, current in rails:
        power = -table[voltage] * table[current]
        total += np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0])
    return total


def event_power(quiet, busy, busy_span, events, rate):
    """Power at a given event rate from the quiet power and the mean power over whole events.

    The bench packs events closer than the reference does, so the energy that the events add
    above the quiet power is counted once per reference cycle.
    """
    if events < 1 or busy_span <= 0 or rate <= 0:
        raise MeasurementError("events, their span and the rate must be positive")
    if busy_span / events > 1 / rate:
        raise MeasurementError("the events are sparser than the rate asked for")
    return quiet + (busy - quiet) * busy_span / events * rate


def sweep_captures(table, period):
    """Placement, capture delay and lead pulse width of every modulus pulse of a sweep run.

    The placement is the modp differential crossing after the last clkp rising crossing, and
    the delay is lead's rising edge less the first clkp rising edge after the modulus edge.
    Each modulus pulse must give one lead pulse before the next one starts, or its delay and
    width are NaN. The first pulse of the run warms the flops up and is left out.
    """
    time = table["time"]
    half = level(table, "vdd")
    rise = crossings(time, table["clk"], 0.0, rising=True)
    data_rise = crossings(time, table["mod"], 0.0, rising=True)
    data_fall = crossings(time, table["mod"], 0.0, rising=False)
    lead_rise = crossings(time, table["lead"], half, rising=True)
    lead_fall = crossings(time, table["lead"], half, rising=False)
    if rise.size < 3 or abs(np.median(np.diff(rise)) - period) > 0.01 * period:
        raise MeasurementError("the clock is missing or not at the expected period")
    if data_rise.size < 3:
        raise MeasurementError(f"only {data_rise.size} modulus pulses")
    latency = np.median(np.diff(data_rise))

    placement, delay, width = [], [], []
    for moment in data_rise[1:]:
        ending = data_fall[data_fall > moment]
        if ending.size == 0 or moment + latency > time[-1]:
            continue
        earlier = rise[rise <= moment]
        if earlier.size == 0:
            raise MeasurementError("a modulus edge comes before the first clock edge")
        placement.append(moment - earlier[-1])
        start = lead_rise[(lead_rise > moment) & (lead_rise < moment + latency)]
        stop = lead_fall[lead_fall > start[0]] if start.size == 1 else np.array([])
        if start.size != 1 or stop.size == 0:
            delay.append(np.nan)
            width.append(np.nan)
            continue
        delay.append(start[0] - rise[rise > moment][0])
        width.append((stop[0] - start[0]) - (ending[0] - moment))
    if len(placement) < 4:
        raise MeasurementError(f"only {len(placement)} complete modulus pulses")
    return np.array(placement), np.array(delay), np.array(width)


def classify(delay, width, period):
    """Push-out of each capture and whether it failed.

    The push-out is the delay less the median, folded into one period so that a clean
    capture one edge later counts as on time. A capture fails when its push-out or the
    deviation of its pulse width is more than PUSH_OUT, or when it is missing.
    """
    delay = np.asarray(delay, dtype=float)
    width = np.asarray(width, dtype=float)
    captured = np.isfinite(delay) & np.isfinite(width)
    if captured.sum() < 3:
        raise MeasurementError("the modulus pulses were not captured")
    push = delay - np.median(delay[captured])
    push -= period * np.round(push / period)
    width_error = width - np.median(width[captured])
    failed = ~captured
    failed[captured] = (np.abs(push[captured]) > PUSH_OUT) | (np.abs(width_error[captured]) > PUSH_OUT)
    return push, width_error, failed


def window_margins(placement, failed, period):
    """Setup and hold margins around the clkp rising edge from a placement sweep.

    The setup margin is how long after the rising edge the modulus may move before a capture
    fails, the hold margin how long before it.
    """
    placement = np.asarray(placement, dtype=float)
    failed = np.asarray(failed, dtype=bool)
    if placement.size != failed.size or placement.size < 4:
        raise MeasurementError("placement and result must match and hold four or more points")
    if not failed.any():
        raise MeasurementError("no placement failed: the sweep does not reach the sampling edge")
    if failed.all():
        raise MeasurementError("every placement failed")
    order = np.argsort(placement)
    placement, failed = placement[order], failed[order]
    step = np.max(np.diff(placement))
    if step > 0.1 * period or placement[0] > step or placement[-1] < period - step:
        raise MeasurementError("the sweep does not cover one period finely")
    start, stop = placement[failed].min(), placement[failed].max()
    return start, period - stop


def duty_cycle(time, value, half, start):
    """Mean high time over whole periods after start, as a share of the period."""
    rising = crossings(time, value, half, rising=True)
    falling = crossings(time, value, half, rising=False)
    rising = rising[rising >= start]
    if rising.size < 3:
        raise MeasurementError(f"only {rising.size} rising edges after {start:g} s")
    high = []
    for first, second in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in one period")
        high.append((inside[0] - first) / (second - first))
    return float(np.mean(high))


def run_deck(deck, corner, folder, crossing=None):
    inputs = spicerun.signoff_inputs()
    if inputs:
        header, netlist, base = inputs
        folder = base / folder.name
    else:
        header, netlist = spicerun.corner_header(corner, **(crossing or {})), spicerun.built_cells()
    spicerun.prepare(folder, header, netlist)
    for stale in folder.glob(OUTPUTS[deck.stem]):
        stale.unlink()
    before = os.times()
    text = spicerun.ngspice(deck, folder)
    after = os.times()
    cpu = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    return folder, text, cpu


def selector(corner, folder, crossing=None):
    folder, text, cpu = run_deck(spicerun.ROOT / "bench" / "sel_tran.sp", corner, folder, crossing)
    figures = {}
    for tag, frequency in FREQUENCIES.items():
        table = read_table(folder / f"sel_tran_{FILES[tag]}",
                           ["clk", "mod", "lead", "lag", "vdd", "vddh", "ivdd", "ivddh", "ibias", "xdut.ckp"]
                           + [f"fb{i}" for i in range(4)] + [f"sel{i}" for i in range(4)])
        period = 1 / frequency
        result = selector_figures(table, period)
        modulus = crossings(table["time"], table["mod"], 0.0, rising=True)
        quiet = mean_power(table, RAILS, modulus[0] - 5 * period, modulus[0] - period)
        busy = mean_power(table, RAILS, modulus[0] - period / 4, modulus[-1] - period / 4)
        result["power_mw"] = 1e3 * event_power(quiet, busy, modulus[-1] - modulus[0], modulus.size - 1, REFERENCE)
        result["lv_max_v"] = max(table[name].max() for name in table if name.startswith("xdut."))
        result["ibias_v"] = float(np.median(table["ibias"]))
        for name, value in result.items():
            figures[f"{name}_{tag}"] = value
    for name in ("spacing_err_ps", "clk_to_fb_ps", "fb_rise_ps", "fb_fall_ps", "fb_glitch_mv", "power_mw",
                 "lv_max_v"):
        figures[name] = worst_over_frequencies(figures, name, signed=name == "spacing_err_ps")
    figures["cpu_s"] = cpu
    return figures


def sweep(corner, folder, crossing=None):
    folder, text, cpu = run_deck(spicerun.ROOT / "bench" / "sel_sweep.sp", corner, folder, crossing)
    period = 1 / FREQUENCIES["3p0"]
    runs = [sweep_captures(read_table(folder / f"sel_sweep_{part}", ["clk", "mod", "lead", "vdd"]), period)
            for part in ("coarse", "fine")]
    placement, delay, width = (np.concatenate(parts) for parts in zip(*runs))
    push, width_error, failed = classify(delay, width, period)
    for point in np.argsort(placement):
        print(f"placement {placement[point] * 1e12:7.1f} ps  push_out {push[point] * 1e12:7.1f} ps"
              f"  width_error {width_error[point] * 1e12:7.1f} ps  {'fail' if failed[point] else 'pass'}")
    setup, hold = window_margins(placement, failed, period)
    early = (placement < period / 2) & ~failed
    return {"setup_margin_ps": setup * 1e12, "hold_margin_ps": hold * 1e12,
            "drift_ps": np.ptp(push[early]) * 1e12, "cpu_s": cpu}


def outbuf(corner, folder, crossing=None):
    folder, text, cpu = run_deck(spicerun.ROOT / "bench" / "outbuf_duty.sp", corner, folder, crossing)
    figures, failures = {}, []
    for tag, frequency in FREQUENCIES.items():
        try:
            table = read_table(folder / f"outbuf_{FILES[tag]}", ["out", "vdd", "vddh", "ivdd", "ivddh"])
            start = table["time"][-1] - 20 / frequency
            half = level(table, "vdd")
            figures[f"duty_pct_{tag}"] = 100 * duty_cycle(table["time"], table["out"], half, start)
            rising = crossings(table["time"], table["out"], half, rising=True)
            rising = rising[rising >= start]
            figures[f"power_mw_{tag}"] = 1e3 * mean_power(table, RAILS, rising[0], rising[-1])
        except MeasurementError as error:
            failures.append(f"{tag}: {error}")
    if failures:
        raise MeasurementError("; ".join(failures), figures)
    figures["duty_err_pct"] = worst([figures[f"duty_pct_{tag}"] - 50 for tag in FREQUENCIES])
    figures["power_mw"] = worst_over_frequencies(figures, "power_mw")
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run and measure a phase selector or output buffer bench")
    parser.add_argument("bench", choices=["selector", "sweep", "outbuf"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature of a crossing, instead of the corner's")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    args = parser.parse_args(argv)
    crossing = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd), ("vddh", args.vddh))
                if value is not None}
    name = {"selector": "sel_tran", "sweep": "sel_sweep", "outbuf": "outbuf_duty"}[args.bench]
    suffix = "".join(f"-{key}{value:g}" for key, value in crossing.items())
    folder = spicerun.ROOT / "build" / "run" / f"{name}-{args.corner}{suffix}"
    measure = {"selector": selector, "sweep": sweep, "outbuf": outbuf}[args.bench]
    try:
        figures = measure(args.corner, folder, crossing)
    except (MeasurementError, spicerun.SimulationError) as error:
        partial = error.args[1] if len(error.args) > 1 else {}
        for name, value in partial.items():
            print(f"{name} = {value:.6g}")
        print(f"{args.bench}: {error.args[0]}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
