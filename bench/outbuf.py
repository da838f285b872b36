"""Duty cycle and power of the output buffer at 1.8 and 3.0 GHz, on bench/outbuf_duty.sp."""

import argparse
import sys

import numpy as np

from bench import spicerun
from bench.sel_measure import RAILS, level, mean_power, read_table, run_deck, worst
from bench.timing import MeasurementError, crossings

DECK = spicerun.ROOT / "bench" / "outbuf_duty.sp"
FREQUENCIES = {"1p8": 1.8e9, "3p0": 3.0e9}
FILES = {"1p8": "outbuf_1800", "3p0": "outbuf_3000"}
COLUMNS = ["out", "vdd", "vddh", "ivdd", "ivddh"]
MEASURED_PERIODS = 20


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


def run_figures(table, frequency):
    """Duty cycle (percent) and power (mW) over the last periods of one run."""
    start = table["time"][-1] - MEASURED_PERIODS / frequency
    half = level(table, "vdd")
    duty = 100 * duty_cycle(table["time"], table["out"], half, start)
    rising = crossings(table["time"], table["out"], half, rising=True)
    rising = rising[rising >= start]
    if rising.size < MEASURED_PERIODS // 2:
        raise MeasurementError(f"only {rising.size} output periods at {frequency / 1e9:g} GHz")
    measured = np.median(np.diff(rising))
    if abs(measured * frequency - 1) > 0.01:
        raise MeasurementError(f"the output runs at {1e-9 / measured:.3f} GHz, not {frequency / 1e9:g} GHz")
    return duty, 1e3 * mean_power(table, RAILS, rising[0], rising[-1])


def figures_of(folder):
    """Every figure of one run folder; a frequency that fails is named in the error with the rest."""
    figures, failures = {}, []
    for tag, frequency in FREQUENCIES.items():
        try:
            table = read_table(folder / FILES[tag], COLUMNS)
            figures[f"duty_pct_{tag}"], figures[f"power_mw_{tag}"] = run_figures(table, frequency)
        except MeasurementError as error:
            failures.append(f"{tag}: {error}")
    if failures:
        raise MeasurementError("; ".join(failures), figures)
    figures["duty_err_pct"] = worst([figures[f"duty_pct_{tag}"] - 50 for tag in FREQUENCIES])
    figures["power_mw"] = max(figures[f"power_mw_{tag}"] for tag in FREQUENCIES)
    return figures


def measure(corner, folder, crossing=None, passives=None):
    folder, text, cpu = run_deck(DECK, corner, folder, crossing, passives, list(FILES.values()))
    figures = figures_of(folder)
    figures["cpu_s"] = cpu
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run and measure the output buffer bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, help="temperature of a crossing, instead of the corner's")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--passives", choices=("typ", "bcs", "wcs"), help="passive corner against the MOS corner")
    args = parser.parse_args(argv)
    crossing = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd), ("vddh", args.vddh))
                if value is not None}
    suffix = "".join(f"-{key}{value:g}" for key, value in crossing.items())
    suffix += f"-{args.passives}" if args.passives else ""
    folder = spicerun.ROOT / "build" / "run" / f"outbuf_duty-{args.corner}{suffix}"
    try:
        figures = measure(args.corner, folder, crossing, args.passives)
    except (MeasurementError, spicerun.SimulationError) as error:
        partial = error.args[1] if len(error.args) > 1 else {}
        for name, value in partial.items():
            print(f"{name} = {value:.6g}")
        print(f"outbuf: {error.args[0]}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
