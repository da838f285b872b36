"""The whole loop on transistors in lock, with a 10 MHz ripple on vddh: deterministic jitter."""

import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from bench import fcw, loop, osc, pfdcp, spicerun, timing
from model import lag_domain, loop_analysis

RIPPLE_HZ = 10e6
RIPPLE_PP = 10e-3
RIPPLE_PERIODS = 2
STEPS_PER_CYCLE = 50
# the pfds are released this long before the first reference edge
RELEASE_S = 2e-9
# one reference period longer than the loop bench's calibration: at 38 ns a ring that starts in the
# wrong phase leaves only two checked divider cycles
CALIBRATION_S = 48e-9
CALIBRATION_PROBES = loop.PROBES + ["xtop.clkp", "xtop.clkn"]
# a try this close to the word is run as the calibration itself, so the ripple run starts from
# the state whose frequency and feedback edges were read. The ring slows by some 0.02% over a
# calibration run, so a short try would read it fast.
CLOSE = 5e-3
RING_RUNS = 6
# two tries closer than this in frequency give no gain, because the ring drifts by up to 0.02%
# from one try to the next
SECANT_SPAN = 5e-4


def dj_pp(edges, frequency, start, stop):
    """Peak-to-peak time error of the rising edges in [start, stop] against an ideal clock at frequency."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 0.9 * (stop - start) * frequency:
        raise timing.MeasurementError(f"{inside.size} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.ptp(timing.time_error(inside, frequency)))


def read_output(folder, frequency, start, vdd, periods=RIPPLE_PERIODS):
    """dj_pp over each ripple period after start (the ripple's first), from the run's out.txt."""
    time, (clock, _control) = timing.read_columns(Path(folder) / "out.txt", 2)
    span = periods / RIPPLE_HZ
    if time[-1] < start + span - 0.5 / frequency:
        raise timing.MeasurementError(f"the run ends at {time[-1] * 1e9:.1f} ns, before {periods} ripple periods")
    edges = timing.crossings(time, clock, vdd / 2)
    return [dj_pp(edges, frequency, start + index / RIPPLE_HZ, start + (index + 1) / RIPPLE_HZ)
            for index in range(periods)]


def in_place_gain(tries, gain):
    """The ring's gain in place from the last two tries of one band, else gain.

    A gain more than a factor of two from the curve's is taken for drift and not used.
    """
    if len(tries) < 2:
        return gain
    (band_a, control_a, found_a), (band_b, control_b, found_b) = tries[-2:]
    if band_a != band_b or control_a == control_b or abs(found_b / found_a - 1) < SECANT_SPAN:
        return gain
    secant = (found_b - found_a) / (control_b - control_a)
    return secant if 0.5 * gain <= secant <= 2.0 * gain else gain


def calibration_try(folder, header, netlist, logic, band, vtune, step, state):
    """The calibration run at vtune, carried on from state: the ring's frequency over the run, and
    the setup and initial conditions that the ripple run repeats."""
    folder = Path(folder)
    setup = loop.setup_text(band, vtune)
    start_ic = loop.continued(state, loop.pump_state(folder / "pump", header, netlist, band, vtune))
    probes = " ".join(f"v({probe})" for probe in CALIBRATION_PROBES)
    _, cpu = loop.simulate(folder, header, netlist, logic, setup, start_ic, tref=loop.CALIBRATION_REFERENCE_S,
                           hold_end=1, hold_fall=1.1, tmax=f"{step:.4e}", tstop=f"{CALIBRATION_S:.4e}",
                           tpower=f"{CALIBRATION_S / 2:.4e}", waves="edges.txt", probes=probes)
    time, columns = timing.read_columns(folder / "edges.txt", len(CALIBRATION_PROBES))
    found = loop.ring_frequency(time, columns[-2], columns[-1], loop.RING_SETTLED_S)
    return found, {"folder": folder, "setup": setup, "start_ic": start_ic, "cpu": cpu}


def tune(folder, header, netlist, logic, frequency, step):
    """Band and control voltage that put the ring within the loop bench's tolerance of the word in place,
    the tries, and the calibration run made at that control voltage.

    The first correction follows the oscillator bench's curve. Later ones follow the secant of the
    last two short tries, because the curve's gain is some 20% off the ring's in place. A secant
    between a short try and a calibration run would hold the difference of their readings.
    """
    folder = Path(folder)
    band, controls, frequencies = loop.band_curve(header, netlist, folder / "tune0", frequency, 3)
    vtune, gain = loop.curve_point(controls, frequencies, frequency)
    found, _cpu, state = loop.ring_in_place(folder / "ring0", header, netlist, logic, band, vtune, step)
    tries = [(band, vtune, found)]
    if abs(found / frequency - 1) > 0.05:
        scale = found / frequency
        band, controls, frequencies = loop.band_curve(header, netlist, folder / "tune1", frequency / scale, 3)
        vtune, gain = loop.curve_point(controls, frequencies, frequency / scale)
        gain *= scale
        found, _cpu, state = loop.ring_in_place(folder / "ring1", header, netlist, logic, band, vtune, step,
                                                state if band == tries[-1][0] else None)
        tries.append((band, vtune, found))

    calibration = None
    for index in range(2, 2 + RING_RUNS):
        error = found / frequency - 1
        if calibration is not None and abs(error) <= loop.RING_TOLERANCE:
            break
        if calibration is None:
            gain = in_place_gain(tries, gain)
        if abs(error) > loop.RING_TOLERANCE:
            vtune += (frequency - found) / gain
        if abs(error) <= CLOSE:
            found, calibration = calibration_try(folder / f"calibration{index}", header, netlist, logic, band,
                                                 vtune, step, state)
        else:
            found, _cpu, state = loop.ring_in_place(folder / f"ring{index}", header, netlist, logic, band, vtune,
                                                    step, state)
        tries.append((band, vtune, found))
    if calibration is None or abs(found / frequency - 1) > loop.RING_TOLERANCE:
        raise spicerun.SimulationError(f"the ring stays {100 * (found / frequency - 1):.3f}% off in place "
                                       f"after {len(tries)} tries")
    return band, vtune, tries, calibration


def reference_start(folder, word, mode, frequency, vdd, offset):
    """The loop bench's reference placement, read from a calibration run that also holds the ring."""
    edges = loop.analog_edges(folder, vdd, probes=CALIBRATION_PROBES)
    edges = loop.whole_cycles(edges, CALIBRATION_S, frequency)
    averaging = lag_domain.AVERAGING if mode == "sta" else lag_domain.FALLBACK
    spread = max(0.05 / frequency, loop.RING_TOLERANCE * CALIBRATION_S)
    meeting, _spread = loop_analysis.calibrate(edges, float(word), averaging, 1.0 / frequency, loop.PHASE_ERROR_S,
                                               loop.CALIBRATION_CYCLES, spread, loop.FIRST_CYCLE_S)
    delay = loop.reference_delay(edges["refd"]["rise"], loop.CALIBRATION_REFERENCE_S)
    return meeting - offset, delay


def effort(text):
    found = {}
    for name in ("timepoints", "iterations"):
        counts = re.findall(rf"(?m)^Transient {name} = (\d+)\s*$", text)
        if not counts or int(counts[-1]) <= 0:
            raise spicerun.SimulationError(f"the ripple run reported no transient {name}")
        found[name] = int(counts[-1])
    return found["timepoints"], found["iterations"]


def run(header, netlist, folder, word=24.3, mode="sta", vdd=1.2, steps=STEPS_PER_CYCLE):
    folder = Path(folder)
    for part in ("tune", "pump", "offset", "calibration", "run"):
        shutil.rmtree(folder / part, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    integer, fraction, exact = fcw.fields(word, mode)
    frequency = exact * fcw.REFERENCE_HZ
    step = 1.0 / (frequency * steps)
    logic = loop.compile_logic(folder, integer, fraction, mode)
    before = pfdcp.cpu_seconds()

    band, vtune, tuning, calibration = tune(folder / "tune", header, netlist, logic, frequency, step)
    found = tuning[-1][2]
    tune_cpu = pfdcp.cpu_seconds() - before
    offset, offset_cpu = pfdcp.static_offset(header, netlist, folder / "offset", vtune, word, mode,
                                             loop.pump_code(band))
    start, _delay = reference_start(calibration["folder"], word, mode, frequency, vdd, offset)
    start += loop.PHASE_ERROR_S

    # the ripple starts with the first reference edge
    stop = start + RIPPLE_PERIODS / RIPPLE_HZ + 1e-9
    supply = f"sin({{vddh}} {RIPPLE_PP / 2:g} {RIPPLE_HZ:g} {start:.6e})"
    text, run_cpu = loop.simulate(folder / "run", header, netlist, logic, calibration["setup"],
                                  calibration["start_ic"], supply_h=supply, tref=f"{start:.6e}",
                                  hold_end=f"{start - RELEASE_S:.6e}", hold_fall=f"{start - RELEASE_S + 0.05e-9:.6e}",
                                  tmax=f"{step:.4e}", tstop=f"{stop:.4e}", tpower=f"{start:.4e}", waves="out.txt",
                                  probes="v(clk_out) v(vctrl)")
    figures = read_output(folder / "run", frequency, start, vdd)
    points, iterations = effort(text)

    for tried_band, tried_vtune, ran_at in tuning:
        print(f"note: in place, band {tried_band} at vtune {tried_vtune:.5f} V ran at {ran_at / 1e9:.6f} GHz")
    print(f"dj_pp_ps = {figures[-1] * 1e12:.2f}")
    for index, value in enumerate(figures[:-1], 1):
        print(f"dj_pp_period{index}_ps = {value * 1e12:.2f}")
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.5f}")
    print(f"residual_pct = {100 * (found / frequency - 1):.4f}")
    print(f"static_offset_ps = {offset * 1e12:.1f}")
    print(f"reference_start_ns = {start * 1e9:.4f}")
    print(f"steps_per_cycle = {steps}")
    print(f"power_mw = {loop.power_mw(spicerun.values(text)):.3f}")
    print(f"tries = {len(tuning)}")
    print(f"tune_cpu_s = {tune_cpu:.0f}")
    print(f"calibration_cpu_s = {calibration['cpu']:.0f}")
    print(f"offset_cpu_s = {offset_cpu:.0f}")
    print(f"run_cpu_s = {run_cpu:.0f}")
    print(f"cpu_s = {pfdcp.cpu_seconds() - before:.0f}")
    print(f"tranpoints = {points}")
    print(f"ms_per_step = {run_cpu / points * 1e3:.2f}")
    return figures[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="deterministic jitter of the transistor loop with supply ripple")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--fcw", default="24.3")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps a ring cycle")
    args = parser.parse_args(argv)
    try:
        inputs = spicerun.signoff_inputs()
        if inputs:
            header, netlist, folder = inputs
            vdd = float(spicerun.os.environ["SIGNOFF_VDD"])
        else:
            header = spicerun.corner_header(args.corner)
            netlist = spicerun.built_cells()
            folder = spicerun.ROOT / "build" / "run" / f"ripple-{args.corner}-{args.fcw}-n{args.steps}"
            vdd = spicerun.corners()[args.corner]["vdd"]
        run(header, netlist, folder, args.fcw, "sta", vdd, args.steps)
    except (spicerun.SimulationError, timing.MeasurementError, fcw.WordError, pfdcp.BenchError,
            osc.OscillatorError, loop_analysis.AnalysisError) as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
