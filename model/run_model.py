"""Run the behavioural loop: build the logic and selector, calibrate the reference, lock, measure."""

import argparse
import json
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import spicerun, timing  # noqa: E402
from model import cosim, lag_bench, lag_domain, loop_analysis  # noqa: E402

DECK = ROOT / "model" / "loop_model.sp"
RING = ROOT / "model" / "ring.va"
OSDI = ROOT / "build" / "osdi" / "ring.osdi"
MODES = {"averaging": lag_domain.AVERAGING, "fallback": lag_domain.FALLBACK}


def ring_osdi():
    if not OSDI.is_file() or OSDI.stat().st_mtime < RING.stat().st_mtime:
        OSDI.parent.mkdir(parents=True, exist_ok=True)
        done = subprocess.run([lag_bench.tool("openvaf"), "-o", str(OSDI), str(RING)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise loop_analysis.AnalysisError(f"openvaf failed: {done.stdout}{done.stderr}")
    return OSDI


def deck_text(ref_start, stop, title):
    text = DECK.read_text()
    text, first = re.subn(r"(?m)^\.param ref_start=\S+$", f".param ref_start={ref_start:.6e}", text)
    text, second = re.subn(r"(?m)^tran (\S+) \S+ 0 (\S+)$", rf"tran \1 {stop:.4e} 0 \2", text)
    if first != 1 or second != 1:
        raise loop_analysis.AnalysisError("loop_model.sp lost its ref_start or tran line")
    return text.replace("atrova behavioural loop, FCW 24.3", title, 1)


def simulate(folder, name, text):
    """One ngspice run; returns its CPU seconds, ngspice and the co-simulators together."""
    deck = folder / name
    deck.write_text(text)
    for output in ("loop_model.txt", "loop_model.vcd"):
        (folder / output).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    spicerun.ngspice(deck, folder, log=f"{deck.stem}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def calibrate(folder, fcw, mode, period, early):
    edges = loop_analysis.read_vcd(loop_analysis.read_text(folder / "loop_model.vcd"))
    return loop_analysis.calibrate(edges, fcw, mode, period, early)


def measure(folder, fcw, mode, ref_start, stop, ripple_window):
    data = loop_analysis.read_wrdata(loop_analysis.read_text(folder / "loop_model.txt"))
    time = data["time"]
    fcw_int, fcw_frac = lag_domain.word(fcw)
    frequency = (fcw_int + fcw_frac / lag_domain.ONE) / loop_analysis.REFERENCE_PERIOD
    crossings = timing.crossings(time, data["vi"], 0.0)
    error = timing.time_error(crossings, frequency)
    settled, offset, locked = timing.lock_time(crossings, error, 20e-12, 200e-9)
    if not locked:
        raise loop_analysis.AnalysisError("no settling: the time error leaves +-20 ps in the settled tail")
    error = error - offset
    before = error[(crossings > ref_start - loop_analysis.REFERENCE_PERIOD) & (crossings < ref_start)]
    tail = crossings > stop - 200e-9

    # every closed-loop cycle must still divide as the logic asked
    edges = loop_analysis.read_vcd(loop_analysis.read_text(folder / "loop_model.vcd"))
    checked, _ = loop_analysis.checked_cycles(edges, 1.0 / frequency, fcw, mode)
    references = edges["ref"]["rise"]
    phase = [reference - mean for reference in references[references > stop - 200e-9]
             for _, mean in checked if abs(reference - mean) < 2e-9]
    if len(phase) < 10:
        raise loop_analysis.AnalysisError("too few reference edges in the settled tail")
    start = stop - ripple_window
    return {
        "lock_ns": (settled - ref_start) * 1e9,
        "lock_at_ns": settled * 1e9,
        "initial_error_ps": float(np.mean(before)) * 1e12,
        "settled_error_pp_ps": float(np.ptp(error[tail])) * 1e12,
        "pfd_error_mean_ps": float(np.mean(phase)) * 1e12,
        "pfd_error_pp_ps": float(np.ptp(phase)) * 1e12,
        "vctrl_ripple_mv": loop_analysis.peak_to_peak(time, data["v(vctrl)"], start, stop) * 1e3,
        "vtune_ripple_mv": loop_analysis.peak_to_peak(time, data["v(vtune)"], start, stop) * 1e3,
        "vctrl_final_v": float(np.mean(data["v(vctrl)"][time > stop - 200e-9])),
        "cycles_checked": len(checked),
    }, crossings, error


def main(argv=None):
    parser = argparse.ArgumentParser(description="behavioural loop model with the logic in d_cosim")
    parser.add_argument("--fcw", type=float, default=24.3)
    parser.add_argument("--mode", choices=MODES, default="averaging")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, default=1.5e-6)
    parser.add_argument("--early", type=float, default=0.5e-9)
    parser.add_argument("--calibration", type=float, default=300e-9)
    parser.add_argument("--ripple-window", type=float, default=500e-9)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    mode = MODES[args.mode]
    folder = Path(args.folder) if args.folder else ROOT / "build" / "run" / f"model-{args.mode}"

    spicerun.prepare(folder, spicerun.corner_header(args.corner), "")
    ring_osdi()
    cosim.compile_logic(folder, args.fcw, mode)
    cosim.build_selector(folder)
    period = 1.0 / (args.fcw * 1e8)

    title = f"atrova behavioural loop, FCW {args.fcw}, {args.mode}"
    cpu_calibration = simulate(folder, "loop_model_calibration.sp",
                               deck_text(1.0, args.calibration, title + ", open loop"))
    ref_start, spread = calibrate(folder, args.fcw, mode, period, args.early)
    cpu_run = simulate(folder, "loop_model.sp", deck_text(ref_start, args.stop, title))
    figures, crossings, error = measure(folder, args.fcw, mode, ref_start, args.stop, args.ripple_window)
    figures.update({"ref_start_ns": ref_start * 1e9, "calibration_spread_ps": spread * 1e12,
                    "cpu_s": cpu_run, "cpu_calibration_s": cpu_calibration})

    np.savetxt(folder / "time_error.txt", np.column_stack([crossings, error]), header="time error")
    (folder / "figures.json").write_text(json.dumps(figures, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {folder}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop_analysis.AnalysisError, lag_bench.BenchError, spicerun.SimulationError,
            timing.MeasurementError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
