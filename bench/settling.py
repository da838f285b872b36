"""Settling from a 0.5 ns phase error with a behavioural oscillator and divider fitted at the corner."""

import argparse
import shutil
import string
import sys
from pathlib import Path

import numpy as np

from bench import fcw, loop, osc, sel_measure, spicerun, timing
from model import cosim, fit, lag_domain, loop_analysis

DECK = Path(__file__).with_name("settling.sp")
PHASE_ERROR_S = loop.PHASE_ERROR_S
CALIBRATION_S = 160e-9
CALIBRATION_REFERENCE_S = 20e-9
CURVE_POINTS = 7
# the analog blocks left on transistors switch only around the reference edges, so the step
# limit is set by the pump pulses and the filter, not by the ring
MAX_STEP_S = 200e-12


class SettlingError(RuntimeError):
    pass


def write_deck(folder, curve, delay, edge, vtune, code, tref, hold_end, stop):
    controls, frequencies = curve
    # d_osc extrapolates beyond its table: the end points are repeated a volt out so that a
    # control voltage past the window keeps the curve's end slope
    controls = np.concatenate([[controls[0] - 1.0], controls, [controls[-1] + 1.0]])
    slope_low = (frequencies[1] - frequencies[0]) / (curve[0][1] - curve[0][0])
    slope_high = (frequencies[-1] - frequencies[-2]) / (curve[0][-1] - curve[0][-2])
    frequencies = np.concatenate([[max(frequencies[0] - slope_low, 0.1 * frequencies[0])], frequencies,
                                  [frequencies[-1] + slope_high]])
    values = {
        "control": " ".join(f"{value:.6f}" for value in controls),
        "frequency": " ".join(f"{value:.6e}" for value in frequencies),
        "delay": f"{delay:.4e}",
        "edge": f"{edge:.4e}",
        "vtune": f"{vtune:.6f}",
        "tref": f"{tref:.6e}",
        "hold_end": f"{hold_end:.6e}",
        "hold_fall": f"{hold_end + 50e-12:.6e}",
        "code0": spicerun.tie_cell(code & 1),
        "code1": spicerun.tie_cell(code >> 1 & 1),
        "tstep": f"{MAX_STEP_S / 10:.4e}",
        "tstop": f"{stop:.4e}",
        "tmax": f"{MAX_STEP_S:.4e}",
    }
    path = Path(folder) / "settling.sp"
    path.write_text(string.Template(DECK.read_text()).substitute(values))
    return path


def simulate(folder, header, netlist, logic, library, **values):
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    for stale in ("edges.vcd", "analog.txt"):
        (folder / stale).unlink(missing_ok=True)
    shutil.copyfile(logic, folder / "logic.vvp")
    shutil.copyfile(library, folder / "mmd_selector.so")
    deck = write_deck(folder, **values)
    before = loop.cpu_seconds()
    text = spicerun.ngspice(deck, folder)
    edges = loop_analysis.read_vcd(loop_analysis.read_text(folder / "edges.vcd"))
    return text, edges, loop.cpu_seconds() - before


def analog_delay(folder, edges, vdd, reference_start):
    """Delay of the feedback bridges and buffers, and of the reference path to the pfd inputs."""
    time, columns = timing.read_columns(Path(folder) / "analog.txt", 6)
    refd, feedback = columns[0], columns[1:5]
    delays = []
    for index, value in enumerate(feedback):
        analog = timing.crossings(time, value, vdd / 2)
        digital = edges[f"fb{index}_d"]["rise"]
        digital = digital[digital < time[-1] - 1e-9]
        following = np.searchsorted(analog, digital)
        if digital.size < 3 or following[-1] >= analog.size:
            raise SettlingError(f"feedback {index} has {analog.size} analog and {digital.size} digital edges")
        delays.append(analog[following] - digital)
    delays = np.concatenate(delays)
    if delays.min() <= 0 or delays.max() > 1e-9:
        raise SettlingError("a feedback edge did not reach its pfd input within 1 ns")
    # crossings are read between accepted time points, so the delay is the mean of many edges
    if np.ptp(delays) > loop.SPREAD_S:
        raise SettlingError(f"the feedback path's delay spreads over {np.ptp(delays) * 1e12:.1f} ps")
    return float(np.mean(delays)), loop.reference_delay(timing.crossings(time, refd, vdd / 2), reference_start)


def calibrate(folder, header, netlist, logic, library, word, mode, frequency, vdd, offset, **fits):
    """Reference start that puts the loop 0.5 ns from its balance, with offset the PFDs' and pumps'
    static offset (reference source edge to feedback edge at the PFD inputs at zero net charge)."""
    text, edges, cpu = simulate(folder, header, netlist, logic, library, tref=CALIBRATION_REFERENCE_S,
                                hold_end=2 * CALIBRATION_S, stop=CALIBRATION_S, **fits)
    edges["rst_n"] = edges.pop("reset_d")
    for index in range(4):
        edges[f"fb{index}"] = edges[f"fb{index}_d"]
    edges = loop.whole_cycles(edges, CALIBRATION_S, frequency)
    feedback_delay, reference_delay = analog_delay(folder, edges, vdd, CALIBRATION_REFERENCE_S)
    averaging = lag_domain.AVERAGING if mode == "sta" else lag_domain.FALLBACK
    meeting, spread = loop_analysis.calibrate(edges, float(word), averaging, 1.0 / frequency, 0.0)
    # the loop run takes the bridges' and buffers' delay out of the divider's, so its feedback
    # reaches the pfds when the calibration's digital feedback did
    start = meeting - offset - PHASE_ERROR_S
    notes = {"feedback_delay_ps": feedback_delay * 1e12, "reference_delay_ps": reference_delay * 1e12,
             "calibration_spread_ps": spread * 1e12, "calibration_cpu_s": cpu}
    return start, feedback_delay, notes


def run(header, netlist, folder, word=24.3, mode="sta", vdd=1.2, run_s=loop.RUN_S):
    folder = loop.fresh(folder)
    integer, fraction, exact = fcw.fields(word, mode)
    frequency = exact * fcw.REFERENCE_HZ
    before = loop.cpu_seconds()

    band, controls, frequencies = loop.band_curve(header, netlist, folder / "oscillator", frequency, CURVE_POINTS)
    selector = fit.fit_selector(header, netlist, folder / "fit_selector", frequency)
    delay, edge = selector["selector_delay_s"], selector["feedback_edge_s"]
    code = loop.pump_code(band)
    offset = fit.fit_pfd(header, netlist, folder / "fit_pfd", code)["static_offset_s"]
    vtune, gain = loop.curve_point(controls, frequencies, frequency)
    fit_cpu = loop.cpu_seconds() - before

    logic = cosim.compile_logic(folder, float(word), lag_domain.AVERAGING if mode == "sta" else lag_domain.FALLBACK)
    library = cosim.build_selector(folder)
    fits = {"curve": (controls, frequencies), "delay": delay, "edge": edge, "vtune": vtune, "code": code}
    start, feedback_delay, notes = calibrate(folder / "calibration", header, netlist, logic, library, word, mode,
                                             frequency, vdd, offset, **fits)

    if feedback_delay >= delay:
        raise SettlingError(f"the feedback bridges take {feedback_delay * 1e12:.0f} ps of the divider's "
                            f"{delay * 1e12:.0f} ps")
    fits["delay"] = delay - feedback_delay
    text, edges, loop_cpu = simulate(folder / "run", header, netlist, logic, library, tref=start,
                                     hold_end=start - 2e-9, stop=run_s, **fits)
    lock_s, ring, error = loop.lock_time(edges["ring"]["rise"], start, frequency)

    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_v = {gain / 1e6:.1f}")
    print(f"divider_delay_ps = {delay * 1e12:.1f}")
    print(f"static_offset_ps = {offset * 1e12:.1f}")
    print(f"reference_start_ns = {start * 1e9:.4f}")
    for name, value in notes.items():
        print(f"{name} = {value:.2f}")
    print(f"initial_error_ps = {error[0] * 1e12:.1f}")
    print(f"final_error_ps = {np.mean(error[ring > ring[-1] - loop.TAIL_S]) * 1e12:.2f}")
    print(f"lock_ns = {lock_s * 1e9:.1f}")
    print(f"fit_cpu_s = {fit_cpu:.0f}")
    print(f"run_cpu_s = {loop_cpu:.0f}")
    print(f"cpu_s = {loop.cpu_seconds() - before:.0f}")
    print(f"tranpoints = {loop.effort(text)[0]}")
    return lock_s


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling run with a behavioural oscillator and divider")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", default="sta")
    parser.add_argument("--fcw", default="24.3")
    parser.add_argument("--run-ns", type=float, default=loop.RUN_S * 1e9)
    args = parser.parse_args(argv)
    try:
        inputs = spicerun.signoff_inputs()
        if inputs:
            header, netlist, folder = inputs
            vdd = float(spicerun.os.environ["SIGNOFF_VDD"])
        else:
            header = spicerun.corner_header(args.corner)
            netlist = spicerun.built_cells()
            folder = spicerun.ROOT / "build" / "run" / f"settling-{args.corner}-{args.mode}-{args.fcw}"
            vdd = spicerun.corners()[args.corner]["vdd"]
        run(header, netlist, folder, args.fcw, args.mode, vdd, args.run_ns * 1e-9)
    except (SettlingError, spicerun.SimulationError, timing.MeasurementError, fcw.WordError,
            osc.OscillatorError, loop_analysis.AnalysisError, sel_measure.MeasurementError, fit.FitError) as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
