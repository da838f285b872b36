"""Run the behavioural loop by hand from a 0.5 ns phase error and print its lock time."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import spicerun  # noqa: E402
from model import behaviour, lag_bench, loop_analysis  # noqa: E402

LOCK_WINDOW_S = 20e-12
# the first cut's nominal figures, for a run without a fitted record
NOMINAL = {"ring_hz": 2.43e9, "kvco_hz_per_v": 0.8e9, "vtune_preset_v": 0.6, "icp_up_a": [30e-6] * 4,
           "icp_dn_a": [30e-6] * 4, "pfd_reset_s": 160e-12, "static_offset_s": 0.0, "r1_ohm": 3.9e3,
           "c1_f": 94e-12, "c2_f": 3.1e-12, "r3_ohm": 5e3, "c3_f": 0.8e-12, "selector_delay_s": 30e-12}


def calibrate(folder, fcw, mode, period, early):
    """First reference edge `early` ahead of the mean feedback edge of a run's loop_model.vcd."""
    edges = loop_analysis.read_vcd(loop_analysis.read_text(Path(folder) / "loop_model.vcd"))
    return loop_analysis.calibrate(edges, fcw, mode, period, early)


def lock_time(edges, errors, final, window=LOCK_WINDOW_S):
    """Time from the first edge after which every error stays within window of final, or None."""
    outside = np.nonzero(np.abs(np.asarray(errors) - final) > window)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(errors) - 1:
        return None
    return float(edges[outside[-1] + 1] - edges[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural loop from a phase error, with fitted parameters")
    parser.add_argument("--record", help="fits.json written by the model bench; nominal figures without it")
    parser.add_argument("--fcw", type=float, default=24.3)
    parser.add_argument("--mode", choices=sorted(behaviour.MODES), default="sta")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--early", type=float, default=0.5e-9)
    parser.add_argument("--cycles", type=int, default=150)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder) if args.folder else ROOT / "build" / "run" / f"model-{args.mode}-{args.fcw:g}"
    try:
        parameters = json.loads(Path(args.record).read_text())["parameters"] if args.record else NOMINAL
        edges, errors = behaviour.phase_step(folder, spicerun.corner_header(args.corner), parameters, args.fcw,
                                             args.mode, args.early, 0.0, args.cycles)
        vcd = loop_analysis.read_vcd(loop_analysis.read_text(folder / "phase_step.vcd"))
        checked, _ = loop_analysis.checked_cycles(vcd, 1 / behaviour.exact_frequency(args.fcw), args.fcw,
                                                  behaviour.mode_of(args.mode))
    except (OSError, KeyError, json.JSONDecodeError, behaviour.ModelError, loop_analysis.AnalysisError,
            lag_bench.BenchError, spicerun.SimulationError) as error:
        print(error, file=sys.stderr)
        return 1
    locked = lock_time(edges, errors, parameters["static_offset_s"])
    figures = {"initial_error_ps": errors[0] * 1e12, "final_error_ps": errors[-1] * 1e12,
               "cycles_checked": len(checked)}
    if locked is not None:
        figures["lock_ns"] = locked * 1e9
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if locked is None:
        print("note: no lock within the run")
    print(f"run folder: {folder}")
    return 0 if locked is not None else 1


if __name__ == "__main__":
    sys.exit(main())
