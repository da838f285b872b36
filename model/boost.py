"""The model's word step from a model bench record, with and without the settling boost."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from bench import pfdcp, spicerun
from model import behaviour, fit

BOOST_S = 0.5e-6
BOOST_CODE = 3


def boosted(parameters, gains, code=BOOST_CODE, duration=BOOST_S):
    """Parameters whose pump runs at the boost code's charge gain, with R1 halved, for duration after a step."""
    if not gains or parameters["pump_gain_a"] <= 0:
        raise behaviour.ModelError("the boost needs the pump's charge gain at each code")
    return dict(parameters, boost_s=duration, boost_gain=gains[code] / parameters["pump_gain_a"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's word step with and without the settling boost")
    parser.add_argument("record", help="model.json of a model bench run")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    try:
        record_path = Path(args.record)
        record = json.loads(record_path.read_text())
        parameters = record["parameters"]
        gains = fit.code_gains(record_path.parent / "pump", parameters)
        header = spicerun.corner_header(args.corner)
        table, window = np.asarray(record["table_hz"], dtype=float), tuple(record["window_v"])
        folder = record_path.parent / "boost"
        results = {}
        for name, chosen in (("plain", parameters), ("boost", boosted(parameters, gains))):
            start = behaviour.cpu_seconds()
            settle_s, settled, runs = behaviour.settle(folder / name, header, chosen, table, window)
            results[name] = (settle_s, settled, runs, behaviour.cpu_seconds() - start)
    except (OSError, ValueError, KeyError, behaviour.ModelError, pfdcp.BenchError, spicerun.SimulationError) as error:
        print(f"boost: {error}", file=sys.stderr)
        return 1
    boost_gain = gains[BOOST_CODE] / parameters["pump_gain_a"]
    print(f"note: boost of {BOOST_S * 1e6:g} us at code {BOOST_CODE}, {boost_gain:.2f} times the pump current, "
          "R1 halved")
    for name, (settle_s, settled, runs, cpu) in results.items():
        for run in runs:
            print(f"note: {name}, vctrl at the window's {run['end']} end: {run['settle_s'] * 1e6:.3f} us"
                  f"{'' if run['settled'] else ', not settled'}")
        print(f"settle_{name}_us = {settle_s * 1e6:.4f}")
        print(f"settled_{name} = {int(settled)}")
        print(f"cpu_{name}_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
