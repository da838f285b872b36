"""The settling boost, and the model's word step from a record with and without it."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from bench import pfdcp, spicerun
from model import behaviour, fit, linear

BOOST_CYCLES = 50
BOOST_CODE = 3
VARIANTS = ("plain", "boost", "ideal", "ideal_boost")


def boosted(parameters, gains, code=BOOST_CODE, cycles=BOOST_CYCLES, ron_ohm=None):
    """Parameters whose pump runs at the boost code's charge gain, with the half of R1 next to C1
    shorted through ron_ohm, for `cycles` reference cycles once the retarget's hold ends.

    The filter and pump entries themselves are left as they are, so every figure but the step's
    is taken outside the boost."""
    if not gains or parameters["pump_gain_a"] <= 0:
        raise behaviour.ModelError("the boost needs the pump's charge gain at each code")
    if ron_ohm is None:
        ron_ohm = behaviour.BOOST_RON_SHARE * 0.5 * parameters["r1_ohm"]
    if ron_ohm <= 0:
        raise behaviour.ModelError("the boost switch needs a positive on-resistance")
    return dict(parameters, boost_s=cycles * behaviour.REFERENCE_PERIOD,
                boost_gain=gains[code] / parameters["pump_gain_a"], ron_boost_ohm=ron_ohm)


def boost_state(parameters):
    """The loop's parameters while the boost is on: R1's far half in parallel with the switch."""
    if "boost_gain" not in parameters:
        raise behaviour.ModelError("the parameters carry no boost")
    half = 0.5 * parameters["r1_ohm"]
    ron = parameters["ron_boost_ohm"]
    return fit.with_code(dict(parameters, r1_ohm=half + half * ron / (half + ron)),
                         parameters["pump_gain_a"] * parameters["boost_gain"])


def boost_margin(parameters, table, window, fcw=behaviour.STEP_TO):
    """Phase margin (degrees) and crossover (Hz) in the boost state at the step's word and band."""
    frequency = behaviour.exact_frequency(fcw)
    points = np.asarray(table, dtype=float)[behaviour.band_for(table, frequency)]
    gain = behaviour.gain_at(points, window, behaviour.control_for(points, window, frequency))
    return linear.phase_margin(boost_state(parameters), behaviour.word_ratio(fcw), gain)


def error_trace(folder, name, step_at, frequency, locked=None, shift=0.0, average=16 * behaviour.REFERENCE_PERIOD,
                grid=2e-9):
    """Times after the step and the averaged frequency error (ppm) of one step run, against the word
    and, with a locked run, against that run."""
    data, _ = behaviour.read_run(folder, name)
    moments = np.arange(step_at + average, data["time"][-1], grid)
    word = behaviour.average_error(data, moments, frequency, average)
    columns = [moments - step_at, word * 1e6]
    if locked is not None:
        moments = moments[moments + shift <= locked["time"][-1]]
        columns = [column[:moments.size] for column in columns]
        columns.append((word[:moments.size] - behaviour.average_error(locked, moments + shift, frequency, average)) * 1e6)
    return np.column_stack(columns)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's word step with and without the settling boost")
    parser.add_argument("record", help="model.json or fits.json of a model bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--variants", nargs="+", choices=VARIANTS, default=["plain", "boost"])
    parser.add_argument("--ron", type=float, help="boost switch on-resistance (ohm)")
    parser.add_argument("--traces", action="store_true", help="write each run's frequency error against time")
    args = parser.parse_args(argv)
    try:
        record_path = Path(args.record)
        record = json.loads(record_path.read_text())
        gains = fit.code_gains(record_path.parent / "pump", record["parameters"])
        header = spicerun.corner_header(args.corner)
        table, window = np.asarray(record["table_hz"], dtype=float), tuple(record["window_v"])
        # the step runs at the code of the band after it, as in the bench
        after = behaviour.band_for(table, behaviour.exact_frequency(behaviour.STEP_TO))
        parameters = fit.with_code(record["parameters"], gains[record.get("codes", fit.band_codes())[after]])
        # a record from a fit of the switch carries its on-resistance
        ron = args.ron if args.ron is not None else record["parameters"].get("ron_boost_ohm")
        chosen = boosted(parameters, gains, ron_ohm=ron)
        margin, crossover = boost_margin(chosen, table, window)
        folder = record_path.parent / "boost"
        results = {}
        for name in args.variants:
            start = behaviour.cpu_seconds()
            settle_s, settled, runs = behaviour.settle(folder / name, header, chosen if "boost" in name else parameters,
                                                       table, window, ideal=name.startswith("ideal"))
            results[name] = (settle_s, settled, runs, behaviour.cpu_seconds() - start)
            if args.traces:
                locked = behaviour.read_run(folder / name / "locked", "settle_locked")[0]
                for run in runs:
                    trace = error_trace(folder / name, f"settle_{run['end']}", run["step_at_s"],
                                        behaviour.exact_frequency(behaviour.STEP_TO), locked, run["lock_shift_s"])
                    np.savetxt(folder / name / f"error_{run['end']}.txt", trace, fmt="%.6g",
                               header="after_step_s error_to_word_ppm error_to_lock_ppm")
    except (OSError, ValueError, KeyError, IndexError, behaviour.ModelError, fit.FitError, pfdcp.BenchError,
            spicerun.SimulationError, linear.LinearError) as error:
        print(f"boost: {error}", file=sys.stderr)
        return 1
    print(f"note: boost of {BOOST_CYCLES} reference cycles after the hold at code {BOOST_CODE}, "
          f"{chosen['boost_gain']:.2f} times the pump current, switch {chosen['ron_boost_ohm']:.0f} ohm across "
          f"{0.5 * chosen['r1_ohm']:.0f} ohm; phase margin in the boost state {margin:.1f} deg at "
          f"{crossover / 1e6:.2f} MHz")
    for name, (settle_s, settled, runs, cpu) in results.items():
        for run in runs:
            print(f"note: {name}, vctrl at the window's {run['end']} end: {run['settle_s'] * 1e6:.3f} us against the "
                  f"locked run, {run['settle_word_s'] * 1e6:.3f} us against the word"
                  f"{'' if run['settled'] else ', not settled'}; the locked run strays "
                  f"{run['locked_stray_ppm']:.1f} ppm from the word from 1 us after the step")
        print(f"settle_{name}_us = {settle_s * 1e6:.4f}")
        print(f"settled_{name} = {int(settled)}")
        print(f"cpu_{name}_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
