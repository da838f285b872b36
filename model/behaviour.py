"""The behavioural loop in ngspice: Verilog-A ring, Verilator divider and selector, Icarus logic."""

import math
import resource
import string
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import fcw as words
from bench import spicerun
from model import cosim, lag_bench, lag_domain, loop_analysis

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "model" / "loop_model.sp"
RING = ROOT / "model" / "ring.va"
WRAPPER = ROOT / "model" / "model_logic.sv"
REFERENCE_PERIOD = 10e-9
STEPS_PER_CYCLE = 50
CALIBRATION_S = 160e-9
LOCK_MARGIN_S = 0.2e-6
PATTERN_FROM_S = 1e-6
STEP_FROM, STEP_TO = 24.3, 26.7
# pumps stay held until this long before the first reference edge
HOLD_LEAD_S = 2e-9
MODES = {"sta": lag_domain.STA, "fallback": lag_domain.FALLBACK}
# boost switch on-resistance as a share of the half of R1 that it shorts, until a fitted one is given
BOOST_RON_SHARE = 0.05

REQUIRED = ("ring_hz", "kvco_hz_per_v", "vtune_preset_v", "icp_up_a", "icp_dn_a", "pfd_reset_s",
            "static_offset_s", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "selector_delay_s")


class ModelError(RuntimeError):
    pass


def mode_of(mode):
    """lag_domain's mode number from 'sta', 'fallback' or the number itself."""
    if mode in MODES:
        return MODES[mode]
    if mode in MODES.values():
        return mode
    raise ModelError(f"mode {mode!r} is not a mode; use sta or fallback")


def mode_name(mode):
    return {value: name for name, value in MODES.items()}[mode_of(mode)]


def check(parameters):
    """The parameters that every run needs, as floats, or an error naming what is missing."""
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise ModelError(f"parameters lack {', '.join(missing)}")
    for key in ("icp_up_a", "icp_dn_a"):
        if len(parameters[key]) != lag_domain.ELEMENTS:
            raise ModelError(f"{key} needs one current for each of the {lag_domain.ELEMENTS} elements")
    for key in REQUIRED:
        values = parameters[key] if isinstance(parameters[key], (list, tuple)) else [parameters[key]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ModelError(f"{key} is not a finite number")
    for key in ("ring_hz", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"):
        if parameters[key] <= 0:
            raise ModelError(f"{key} must be positive")
    return parameters


def header_value(header, name):
    found = [line.split("=", 1)[1] for line in header.splitlines()
             if line.replace(" ", "").lower().startswith(f".param{name}=")]
    if not found:
        raise ModelError(f"the corner header sets no {name}")
    return float(found[-1])


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(folder, header, fcw, mode, step_fcw=None):
    """Fill a run folder: corner header, ring.osdi, logic.vvp for the word (and step) and the selector."""
    folder = Path(folder)
    spicerun.prepare(folder, header, "")
    done = subprocess.run([lag_bench.tool("openvaf"), "-o", str(folder / "ring.osdi"), str(RING)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"openvaf failed: {done.stdout}{done.stderr}")
    integer, fraction = lag_domain.word(fcw)
    after_integer, after_fraction = lag_domain.word(fcw if step_fcw is None else step_fcw)
    parameters = {"FCW_INT": integer, "FCW_FRAC": fraction, "STEP_INT": after_integer,
                  "STEP_FRAC": after_fraction, "MODE": mode_of(mode)}
    lag_bench.compile_top("model_logic", lag_bench.RTL + [WRAPPER], folder / "logic.vvp", parameters)
    cosim.build_selector(folder)
    return folder


def linear_curve(frequency, gain, preset, window):
    """Band curve points (low, mid, high) of a ring running at frequency at the preset voltage."""
    low, high = window
    return [frequency + gain * (voltage - preset) for voltage in (low, 0.5 * (low + high), high)]


@dataclass
class Schedule:
    ref_start: float
    stop: float
    v_start: float
    step_at: float = None
    hold_s: float = 20e-9
    hold_pumps: bool = False
    retarget: bool = True
    # exact divider ratios before and after the step, in place of the logic and selector
    ideal_ratios: tuple = None


def deck_text(name, parameters, curves, window, schedule, vdd, frequency):
    """The model deck for one run, from the template."""
    check(parameters)
    low_curve, high_curve = curves
    offset = parameters["static_offset_s"]
    reset = parameters["pfd_reset_s"]
    if reset < 12e-12:
        raise ModelError(f"a reset overlap of {reset * 1e12:.1f} ps is shorter than the model's flops")
    step = 1.0 / (STEPS_PER_CYCLE * frequency)
    step_at = schedule.step_at if schedule.step_at is not None else schedule.stop + 1e-9
    boost = parameters.get("boost_s", 0.0) if schedule.retarget else 0.0
    hold_off = step_at + schedule.hold_s
    ratios = schedule.ideal_ratios or (0.0, 0.0)
    if schedule.ideal_ratios and min(ratios) <= 0:
        raise ModelError("an unquantised divider needs positive ratios")
    hold_end = schedule.stop + 1e-9 if schedule.hold_pumps else schedule.ref_start - HOLD_LEAD_S
    values = {
        "v_low": window[0], "v_high": window[1],
        "fa_low": low_curve[0], "fa_mid": low_curve[1], "fa_high": low_curve[2],
        "fb_low": high_curve[0], "fb_mid": high_curve[1], "fb_high": high_curve[2],
        "kvddh": parameters.get("kvddh_hz_per_v", 0.0),
        "step_at": step_at, "step_done": step_at + 10e-12,
        "hold_off": hold_off, "hold_done": hold_off + 10e-12,
        "retarget_on": 1.0 if schedule.retarget else 0.0,
        # the logic's pfd_hold follows hold, so the pfds stay in reset through the retarget's hold too
        "retarget_hold": (f" {step_at:.12g} 0 {step_at + 10e-12:.12g} {{vdd}} {hold_off:.12g} {{vdd}} "
                          f"{hold_off + 10e-12:.12g} 0"
                          if schedule.retarget and schedule.step_at is not None and not schedule.hold_pumps else ""),
        "ratio_a": ratios[0], "ratio_b": ratios[1],
        # the pfd's reference edge moves by the static offset; a negative offset delays the feedback
        "selector_delay": parameters["selector_delay_s"] + max(-offset, 0.0),
        "ref_delay": max(offset, 1e-12),
        "ref_start": schedule.ref_start, "hold_end": hold_end, "hold_fall": hold_end + 10e-12,
        "and_delay": reset - 11e-12,
        "c2": parameters["c2_f"], "r1_half": 0.5 * parameters["r1_ohm"], "c1": parameters["c1_f"],
        "boost_gain": parameters.get("boost_gain", 1.0), "boost_on": 1.0 if boost > 0 else 0.0,
        "boost_off": hold_off + max(boost, 20e-12), "boost_done": hold_off + max(boost, 20e-12) + 10e-12,
        "ron_boost": parameters.get("ron_boost_ohm", BOOST_RON_SHARE * 0.5 * parameters["r1_ohm"]),
        "r3": parameters["r3_ohm"], "c3": parameters["c3_f"],
        "vref_mid": parameters.get("vref_mid_v", 0.5 * vdd),
        "ron_c1": parameters.get("ron_c1_ohm", 100.0), "ron_vctrl": parameters.get("ron_vctrl_ohm", 100.0),
        "v_start": schedule.v_start, "step": step, "stop": schedule.stop, "name": name,
    }
    for element in range(lag_domain.ELEMENTS):
        values[f"feedback{element}"] = "ifb" if schedule.ideal_ratios else f"fb{element}"
        values[f"up{element}"] = parameters["icp_up_a"][element]
        values[f"dn{element}"] = parameters["icp_dn_a"][element]
    text = {key: value if isinstance(value, str) else f"{value:.12g}" for key, value in values.items()}
    return string.Template(TEMPLATE.read_text()).substitute(text)


def simulate(folder, name, text):
    """One ngspice run of a model deck; returns its CPU seconds."""
    folder = Path(folder)
    for output in (f"{name}.txt", f"{name}.vcd"):
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = cpu_seconds()
    spicerun.ngspice(deck, folder, log=f"{name}.log")
    return cpu_seconds() - before


def read_run(folder, name):
    data = loop_analysis.read_wrdata(loop_analysis.read_text(Path(folder) / f"{name}.txt"))
    for column in ("v(cycles)", "v(vctrl)", "v(vtune)"):
        if column not in data:
            raise ModelError(f"{name}.txt has no {column}")
    edges = loop_analysis.read_vcd(loop_analysis.read_text(Path(folder) / f"{name}.vcd"))
    return data, edges


def exact_frequency(fcw):
    integer, fraction = lag_domain.word(fcw)
    return (integer + fraction / lag_domain.ONE) * words.REFERENCE_HZ


def calibrate(folder, header, parameters, fcw, mode, early_s, curves, window, preset, name="calibration"):
    """First reference edge that leads the mean feedback edge by early_s, from a run with the pumps held."""
    vdd = header_value(header, "vdd")
    frequency = exact_frequency(fcw)
    schedule = Schedule(ref_start=1.0, stop=CALIBRATION_S, v_start=preset, hold_pumps=True)
    cpu = simulate(folder, name, deck_text(name, parameters, curves, window, schedule, vdd, frequency))
    _, edges = read_run(folder, name)
    leads = edges["lead"]["rise"]
    edges["lead"]["rise"] = leads[leads < CALIBRATION_S - 2.0 / frequency]
    start, _spread = loop_analysis.calibrate(edges, fcw, mode_of(mode), 1.0 / frequency, early_s)
    return start, cpu


def cycles_at(data, times):
    """Ring cycles counted at each time, by linear interpolation of the phase node."""
    time = data["time"]
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise ModelError("the run does not cover every reference edge asked for")
    return np.interp(times, time, data["v(cycles)"])


def time_error(data, edges, frequency, early_s):
    """Output time error at each reference edge against an ideal clock at frequency.

    The ideal clock is anchored so that the error is early_s at the first edge; positive is late.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ModelError("too few reference edges")
    counted = cycles_at(data, edges)
    return early_s - (counted - counted[0] - frequency * (edges - edges[0])) / frequency


def phase_step(folder, header, parameters, fcw, mode, early_s, residual, cycles):
    """Output time error at each of cycles + 1 reference edges after a phase step from lock."""
    check(parameters)
    if cycles < 1:
        raise ModelError("at least one reference cycle is needed")
    folder = build(folder, header, fcw, mode)
    vdd = header_value(header, "vdd")
    frequency = exact_frequency(fcw)
    window = parameters.get("window_v", (0.3, vdd - 0.3))
    preset = parameters["vtune_preset_v"]
    gain = parameters["kvco_hz_per_v"]
    running = parameters["ring_hz"] if residual is None else frequency * (1 + residual)

    # the edge placement is taken with the ring on the word, so that the residual drifts the run alone
    on_word = linear_curve(frequency, gain, preset, window)
    start, _ = calibrate(folder, header, parameters, fcw, mode, early_s, (on_word, on_word), window, preset)

    curve = linear_curve(running, gain, preset, window)
    stop = start + (cycles + 0.5) * REFERENCE_PERIOD
    schedule = Schedule(ref_start=start, stop=stop, v_start=preset)
    simulate(folder, "phase_step", deck_text("phase_step", parameters, (curve, curve), window, schedule, vdd,
                                             frequency))
    data, _ = read_run(folder, "phase_step")
    edges = start + REFERENCE_PERIOD * np.arange(cycles + 1)
    return edges, time_error(data, edges, frequency, early_s)


def ten_cycles(folder, header, parameters, fcw, mode, early_s, residual, cycles=10):
    """The model's answer to a phase step, started in lock: (reference_edges_s, time_error_s).

    The reference leads the mean feedback edge by early_s, and the ring runs at
    fcw x 100 MHz x (1 + residual) at the preset control voltage (a residual of None takes
    parameters['ring_hz'] instead). The time error is the output's edge time against an ideal
    clock at exactly the word, anchored to +early_s at the first reference edge; positive is late.
    Both arrays hold cycles + 1 values, the first reference edge first. mode is 'sta' or 'fallback'.

    parameters keys: ring_hz and kvco_hz_per_v (the ring at the preset control voltage
    vtune_preset_v, and its gain there), icp_up_a and icp_dn_a (each element's UP and DN current),
    pfd_reset_s (reset overlap), static_offset_s (reference pulse start to feedback edge at zero
    net charge), r1_ohm, c1_f, c2_f, r3_ohm, c3_f (filter) and selector_delay_s (ring edge to
    feedback edge); optional divider_delay_s, vref_mid_v, ron_c1_ohm, ron_vctrl_ohm,
    kvddh_hz_per_v and window_v.
    """
    return phase_step(folder, header, parameters, fcw, mode, early_s, residual, cycles)


def usable_bands(table, top=3.0e9):
    """Bands the search keeps: upwards from band 0 to the first whose centre is above top."""
    centres = np.asarray(table, dtype=float)[:, 1]
    above = np.nonzero(centres > top)[0]
    return list(range(int(above[0]) + 1 if above.size else len(centres)))


def band_for(table, frequency):
    """The usable band whose centre is nearest the frequency, as the retarget table picks it."""
    centres = np.asarray(table, dtype=float)[:, 1]
    return min(usable_bands(table), key=lambda band: abs(centres[band] - frequency))


def curve_value(points, window, voltage):
    """The ring model's frequency at a control voltage: quadratic through the three points in the
    window, straight on at the end slopes outside it."""
    low, mid, high = points
    half = 0.5 * (window[1] - window[0])
    x = (voltage - window[0] - half) / half
    if x < -1:
        return low + (x + 1) * (2 * mid - 1.5 * low - 0.5 * high)
    if x > 1:
        return high + (x - 1) * (0.5 * low - 2 * mid + 1.5 * high)
    return mid + 0.5 * x * (high - low) + 0.5 * x * x * (high + low - 2 * mid)


def control_for(points, window, frequency):
    """Control voltage inside the window at which a band's curve reaches the frequency."""
    grid = np.linspace(window[0], window[1], 601)
    values = np.array([curve_value(points, window, voltage) for voltage in grid])
    if np.any(np.diff(values) <= 0):
        raise ModelError("the band's curve does not rise over the window")
    if not values[0] <= frequency <= values[-1]:
        raise ModelError(f"{frequency / 1e9:.4f} GHz lies outside the band's {values[0] / 1e9:.4f} to "
                         f"{values[-1] / 1e9:.4f} GHz")
    return float(np.interp(frequency, values, grid))


def gain_at(points, window, voltage, delta=1e-3):
    return (curve_value(points, window, voltage + delta) - curve_value(points, window, voltage - delta)) / (2 * delta)


def average_error(data, moments, frequency, average):
    """Output frequency over the `average` before each moment, as a fraction off frequency."""
    return (cycles_at(data, moments) - cycles_at(data, moments - average)) / average / frequency - 1


def lock_shift(edges, step_at, locked_edges, locked_step_at, last=10):
    """Time to add to a step run's moment to reach the same divider cycle of the locked run.

    Both runs restart the modulator at their step, so the n-th lag edge after the step carries the
    same ratio in each; the shift is taken from the last lag edges that both runs hold."""
    ours = np.asarray(edges["lag"]["rise"], dtype=float)
    theirs = np.asarray(locked_edges["lag"]["rise"], dtype=float)
    ours, theirs = ours[ours > step_at], theirs[theirs > locked_step_at]
    common = min(ours.size, theirs.size)
    if common < last:
        raise ModelError("the step run or the locked run holds too few lag edges after the step")
    return float(np.median(theirs[common - last:common] - ours[common - last:common]))


def settle_time(data, step_at, frequency, average=16 * REFERENCE_PERIOD, tolerance=1e-4, grid=1e-9,
                locked=None, shift=0.0):
    """Time from the step until the output frequency, averaged over `average`, stays within tolerance.

    With `locked` (a run held in lock at the new word, its modulator restarted like the step's), the
    error is taken against that run's own average, `shift` seconds later, so that the modulator's
    pattern, which the locked output carries too, drops out. Returns (time, settled); settled is
    False when the run ends outside the tolerance.
    """
    time = data["time"]
    moments = np.arange(step_at + average, time[-1], grid)
    if locked is not None:
        moments = moments[moments + shift <= locked["time"][-1]]
        if moments.size and moments[0] + shift - average < locked["time"][0]:
            raise ModelError("the locked run starts too late for the step run")
    if moments.size < 10:
        raise ModelError("the run ends too soon after the step")
    error = average_error(data, moments, frequency, average)
    if locked is not None:
        error = error - average_error(locked, moments + shift, frequency, average)
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return float(moments[0] - step_at), True
    if outside[-1] == moments.size - 1:
        return float(moments[-1] - step_at), False
    return float(moments[outside[-1] + 1] - step_at), True


def spur(data, start, stop, frequency, sample=0.5e-9, top=50e6):
    """Largest spur of the output's phase between 1 / (stop - start) and top (dBc, offset in Hz).

    The phase is read from the ring's cycle count on a fine grid, less its mean and drift, and
    Hann-windowed; a tone of peak phase A (rad) stands at 20 log10(A / 2) dBc.
    """
    moments = np.arange(start, min(stop, data["time"][-1]), sample)
    if moments.size < 64:
        raise ModelError("the spur window holds too few samples")
    phase = 2 * np.pi * (cycles_at(data, moments) - frequency * (moments - start))
    phase -= np.polyval(np.polyfit(moments - start, phase, 1), moments - start)
    window = np.hanning(moments.size)
    amplitude = 2 * np.abs(np.fft.rfft(phase * window)) / window.sum()
    offsets = np.fft.rfftfreq(moments.size, sample)
    inside = (offsets >= 1.5 / (stop - start)) & (offsets <= top)
    if not inside.any():
        raise ModelError("no spur offsets inside the window")
    peak = np.argmax(np.where(inside, amplitude, 0.0))
    return 20 * math.log10(max(amplitude[peak], 1e-300) / 2), float(offsets[peak])


def ring_parameters(parameters, curves):
    """Parameters with the ring's own entries set from a band curve, for the checks of check()."""
    chosen = dict(parameters)
    chosen.setdefault("ring_hz", curves[0][1])
    chosen.setdefault("kvco_hz_per_v", 1.0)
    chosen.setdefault("vtune_preset_v", 0.0)
    return chosen


def ideal_start(edges, early_s, after=3 * REFERENCE_PERIOD):
    """First reference edge that leads the unquantised divider's first edge after `after` by early_s."""
    rises = np.asarray(edges.get("ifb", {}).get("rise", []), dtype=float)
    rises = rises[rises > after]
    if rises.size < 4:
        raise ModelError("the unquantised divider gave too few edges")
    if np.ptp(np.diff(rises)) > 1e-3 * REFERENCE_PERIOD:
        raise ModelError("the unquantised divider's edges are not evenly spaced")
    return float(rises[0] - early_s)


def word_ratio(fcw):
    return exact_frequency(fcw) / words.REFERENCE_HZ


def step_run(folder, name, header, parameters, curves, window, preset, start_fcw, stop_fcw, mode, stop_after,
             retarget, ideal):
    """One word step (or, with retarget False, a modulator restart in lock): (data, edges, step_at)."""
    vdd = header_value(header, "vdd")
    ratios = (word_ratio(start_fcw), word_ratio(stop_fcw)) if ideal else None
    chosen = ring_parameters(parameters, curves)
    if ideal:
        schedule = Schedule(ref_start=1.0, stop=CALIBRATION_S, v_start=preset, hold_pumps=True,
                            ideal_ratios=(ratios[0], ratios[0]))
        simulate(folder, f"{name}_calibration", deck_text(f"{name}_calibration", chosen, (curves[0], curves[0]), window,
                                                          schedule, vdd, exact_frequency(start_fcw)))
        _, edges = read_run(folder, f"{name}_calibration")
        start = ideal_start(edges, chosen["static_offset_s"])
    else:
        start, _ = calibrate(folder, header, chosen, start_fcw, mode, chosen["static_offset_s"],
                             (curves[0], curves[0]), window, preset, name=f"{name}_calibration")
    step_at = start + 5 * REFERENCE_PERIOD - 0.5e-9
    schedule = Schedule(ref_start=start, stop=step_at + stop_after, v_start=preset, step_at=step_at,
                        retarget=retarget, ideal_ratios=ratios)
    simulate(folder, name, deck_text(name, chosen, curves, window, schedule, vdd, exact_frequency(stop_fcw)))
    data, edges = read_run(folder, name)
    return data, edges, step_at


def settle(folder, header, parameters, table, window, start_fcw=STEP_FROM, stop_fcw=STEP_TO, mode="sta",
           run_s=3.2e-6, ideal=False):
    """Word step with the band preset from the table, run with vctrl at each end of its window
    before the step. Returns the worse settling time, whether both settled, and each run's figures.

    The settling time is read against a run held in lock at the new word whose modulator restarts at
    the same point; each run also keeps the time read against the word alone (settle_word_s)."""
    table = np.asarray(table, dtype=float)
    before, after = exact_frequency(start_fcw), exact_frequency(stop_fcw)
    band_before, band_after = band_for(table, before), band_for(table, after)

    # locked run at the new word, longer than the step runs so that a few slipped cycles still align
    points = list(table[band_after])
    locked_folder = build(Path(folder) / "locked", header, stop_fcw, mode, step_fcw=stop_fcw)
    locked, locked_edges, locked_step_at = step_run(
        locked_folder, "settle_locked", header, parameters, (points, points), window,
        control_for(points, window, after), stop_fcw, stop_fcw, mode, run_s + LOCK_MARGIN_S, False, ideal)
    # the locked run's own stray from the word once the restart has passed, which is the pattern's
    moments = np.arange(locked_step_at + PATTERN_FROM_S, locked_step_at + run_s, 1e-9)
    locked_stray = float(np.max(np.abs(average_error(locked, moments, after, 16 * REFERENCE_PERIOD))))

    folder = build(folder, header, start_fcw, mode, step_fcw=stop_fcw)
    results = []
    for end, preset in (("low", window[0]), ("high", window[1])):
        # the band before the step is scaled so that the starting word sits at this end of the window
        scale = before / curve_value(table[band_before], window, preset)
        curve_a = [value * scale for value in table[band_before]]
        data, edges, step_at = step_run(folder, f"settle_{end}", header, parameters, (curve_a, points), window, preset,
                                        start_fcw, stop_fcw, mode, run_s, True, ideal)
        shift = lock_shift(edges, step_at, locked_edges, locked_step_at)
        elapsed, settled = settle_time(data, step_at, after, locked=locked, shift=shift)
        against_word, settled_word = settle_time(data, step_at, after)
        results.append({"end": end, "settle_s": elapsed, "settled": settled, "settle_word_s": against_word,
                        "settled_word": settled_word, "band_before": band_before, "band_after": band_after,
                        "step_at_s": step_at, "lock_shift_s": shift, "locked_stray_ppm": locked_stray * 1e6,
                        "vctrl_final_v": float(data["v(vctrl)"][-1])})
    worst = worst_settle(results)
    return worst["settle_s"], all(result["settled"] for result in results), results


def worst_settle(results):
    """The run that settled last, a run that never settled before any that did."""
    if not results:
        raise ModelError("no settling runs")
    return max(results, key=lambda result: (not result["settled"], result["settle_s"]))


def spur_run(folder, header, parameters, table, window, fcw, mode="sta", settle_s=0.6e-6, window_s=2e-6):
    """Largest fractional spur (dBc) and its offset (Hz) in lock at one word, band from the table."""
    table = np.asarray(table, dtype=float)
    frequency = exact_frequency(fcw)
    band = band_for(table, frequency)
    points = list(table[band])
    preset = control_for(points, window, frequency)
    chosen = ring_parameters(parameters, (points, points))
    folder = build(folder, header, fcw, mode)
    vdd = header_value(header, "vdd")
    tag = f"{fcw:g}".replace(".", "p")
    start, _ = calibrate(folder, header, chosen, fcw, mode, chosen["static_offset_s"], (points, points), window,
                         preset, name=f"spur_{tag}_calibration")
    stop = start + settle_s + window_s
    schedule = Schedule(ref_start=start, stop=stop, v_start=preset)
    name = f"spur_{tag}"
    simulate(folder, name, deck_text(name, chosen, (points, points), window, schedule, vdd, frequency))
    data, _ = read_run(folder, name)
    return spur(data, start + settle_s, stop, frequency)
