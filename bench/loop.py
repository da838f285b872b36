"""Ten reference cycles on transistors, started in lock with a 0.5 ns phase error."""

import argparse
import re
import resource
import shutil
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench import fcw, osc, spicerun, timing
from model import behaviour, fit, lag_domain, loop_analysis

DECK = Path(__file__).with_name("loop.sp")
PUMP_DECK = Path(__file__).with_name("loop_pump.sp")
RING_DECK = Path(__file__).with_name("loop_ring.sp")
# the ring alone gives the V-to-I's nets from its own operating point, so its run is two steps long
RING_SETTLE_S = 40e-12
RING_SETTLE_STEP_S = 20e-12
RING_SLOW = ("xvtoi.", "vmain", "vlatch", "vcas", "unit")
STEPS_PER_CYCLE = 50
CYCLES = 10
PHASE_ERROR_S = 0.5e-9
# the whole settling: its length, the lock window and the settled tail that must follow
RUN_S = 1.5e-6
LOCK_WINDOW_S = 20e-12
TAIL_S = 200e-9
REFERENCE_S = 10e-9
# the logic checks a divider cycle only from the first lag edge after its reset, so a ring whose
# lead edge falls just before the reset ends leaves two checked cycles in 38 ns
CALIBRATION_S = 48e-9
CALIBRATION_CYCLES = 3
# the first reference edge comes at the first divider cycle after this, once the logic runs
FIRST_CYCLE_S = 18e-9
# the ten cycles start one divider cycle earlier: every run carries on from a ring already running
# at its preset, so the logic's first whole cycle after reset can take the reference
RUN_FIRST_CYCLE_S = 8e-9
# the free run's edges over this span before the first reference edge anchor the ideal clock
ANCHOR_S = 8e-9
PROBES = ["rst_n", "lag", "xtop.lead", "xtop.fb0", "xtop.fb1", "xtop.fb2", "xtop.fb3", "xtop.xpfd.refd"]
# the calibration's reference runs from here with the PFDs held, to time its path to the PFDs
CALIBRATION_REFERENCE_S = 5e-9
SPREAD_S = 40e-12
# the start: supplies ramp from zero in 1 ns, and the state at 3 ns seeds the loop runs
RAMP = "pwl(0 0 1n {%s})"
SNAPSHOT_S = 3e-9
# nets the snapshot leaves to others: the bias and its output nets (its own operating point;
# the snapshot's are those of a bias that has not started), the filter and control nets (the
# preset), the ring (its operating point, the kick and the ring alone's V-to-I), and the sources
PUMP_OWN = ("xtop.xbias.", "xtop.xpfd.", "xtop.xcp.", "xtop.xfilter.", "xtop.ibias_cp", "xtop.vref_mid",
            "xtop.bias_ok") + tuple(f"xtop.{kind}{index}" for kind in ("up", "upb", "dn", "dnb") for index in range(4))
OWN_START = ("xtop.xvco.", "xtop.ibias_") + PUMP_OWN
RING_OUTPUTS = {f"xtop.{name}" for name in ("clkp", "clkn", "clkq", "clkqb", "a1p", "a1n", "a3p", "a3n")}
NOT_SEEDED = RING_OUTPUTS | {"vctrl", "vtune", "vddh", "vdda", "vddl", "sub!", "refsrc", "ref", "rst_n",
                             "pfd_hold_in", "band0", "band1", "band2", "code0", "code1", "en", "hold",
                             "pfd_hold"}
# the ring in its place: a short run with the PFDs held reads its frequency, because the
# oscillator bench's load models put it about 2% off what the divider, selector and buffer do.
# The divider pulls the ring by some 0.2 ps once a cycle, so a try reads the frequency over at
# least one whole divider cycle, and its error from that pull stays under 20 ppm.
RING_RUN_S = 12.5e-9
RING_SETTLED_S = 1.5e-9
RING_TOLERANCE = 1e-4
RING_RUNS = 6
# the first try only finds the ring's offset in place (about 2% at every corner), so it is short
RING_FIRST_S = 6.5e-9
# the gain in place is taken from two tries at least this far apart in frequency, so that the
# drift of some 0.01 to 0.02% from one try to the next moves it by a few percent at most
GAIN_SPAN = 2e-3
# once the gain in place is known, a ring this close to the word is corrected by the calibration
# run itself, whose reading over 36 ns then gives the residual. The try before it must have come
# by a step of no more than this too: after the second try's step of 2.5% at tt the ring still
# walked by 800 ppm over the try, so its reading put the calibration 490 ppm off.
CALIBRATION_RANGE = 1e-2
CALIBRATION_RUNS = 3


def compile_logic(folder, integer, fraction, mode):
    sources = sorted(str(path) for path in (spicerun.ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spicerun.SimulationError("no logic sources in rtl/")
    target = Path(folder) / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "atrova_logic",
               f"-Patrova_logic.FCW_INT={integer}", f"-Patrova_logic.FCW_FRAC={fraction}",
               f"-Patrova_logic.MODE={0 if mode == 'sta' else 1}", *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spicerun.SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return target


def tie(net, high):
    return f"xtie_{net} {net} vddl 0 {spicerun.tie_cell(high)}"


def pump_code(band):
    """The pump code that the logic's table presets with the band."""
    return fit.band_codes()[band]


def setup_text(band, vtune):
    """Static controls from kit tie cells, and the preset filter and ring."""
    lines = [tie(f"band{bit}", band >> bit & 1) for bit in range(3)]
    lines += [tie(f"code{bit}", pump_code(band) >> bit & 1) for bit in range(2)]
    lines += [tie("en", True), tie("hold", False)]
    lines += [f".ic v(vctrl)={vtune:.6f} v(vtune)={vtune:.6f} v(xtop.xfilter.zero)={vtune:.6f}"]
    lines += [osc.kick_ic("xtop")]
    return "\n".join(lines) + "\n"


def write_deck(folder, name="loop.sp", **values):
    values.setdefault("supply_h", "{vddh}")
    values.setdefault("supply_a", "{vdd}")
    values.setdefault("initial", ".include start_ic.spice")
    text = string.Template(DECK.read_text()).substitute({key: str(value) for key, value in values.items()})
    path = Path(folder) / name
    path.write_text(text)
    return path


# nets of the held PFDs, pumps, filter and bias that their own operating point sets, named as in
# the loop deck; the bias outputs to the other blocks are left to the loop deck's own operating point
PUMP_NETS = re.compile(r"(xbias\.|xpfd\.|xcp\.|xfilter\.|(up|upb|dn|dnb)[0-3]$|ibias_cp$|vref_mid$|bias_ok$)")


def pump_state(folder, header, netlist, band, vtune):
    """Initial conditions for the bias, PFDs, pumps with their amplifier and the filter, from their
    operating point with the PFDs held and the control nets at vtune."""
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    code = pump_code(band)
    values = {"vtune": f"{vtune:.6f}", "code0": spicerun.tie_cell(code & 1), "code1": spicerun.tie_cell(code >> 1 & 1)}
    deck = folder / PUMP_DECK.name
    deck.write_text(string.Template(PUMP_DECK.read_text()).substitute(values))
    return pump_lines(spicerun.ngspice(deck, folder, log="pump.log"))


def pump_lines(text):
    """The loop deck's initial conditions from the `print all` of the pump deck's operating point."""
    lines = []
    for name, number in re.findall(rf"(?m)^\s*([\w.]+)\s*=\s*({spicerun.NUMBER})\s*$", text):
        if PUMP_NETS.match(name) and "#" not in name and f"xtop.{name}" not in PRESET:
            lines.append(f".ic v(xtop.{name})={float(number):.6g}")
    if sum(line.startswith(".ic v(xtop.xcp.") for line in lines) < 10 or not any("xbias" in line for line in lines):
        raise spicerun.SimulationError("the pump and bias operating point printed too few nets")
    return lines


def raw_last_point(path):
    """Names and values of the last point of an ASCII or binary raw file, node voltages only."""
    data = Path(path).read_bytes()
    marker = next((mark for mark in (b"Binary:\n", b"Values:\n") if mark in data), None)
    if marker is None:
        raise spicerun.SimulationError(f"{Path(path).name} is not a raw file")
    head, body = data.split(marker, 1)
    text = head.decode(errors="replace").split("\n")
    try:
        count = int(next(line for line in text if line.startswith("No. Variables:")).split()[-1])
        start = text.index("Variables:")
    except (StopIteration, ValueError) as error:
        raise spicerun.SimulationError(f"{Path(path).name} has no variable list") from error
    fields = [text[start + 1 + k].split() for k in range(count)]
    if marker == b"Binary:\n":
        if len(body) < 8 * count or len(body) % (8 * count):
            raise spicerun.SimulationError(f"{Path(path).name} holds a partial point")
        last = np.frombuffer(body[-8 * count:], dtype="<f8")[1:]
    else:
        numbers = body.decode().split()
        if len(numbers) < count + 1 or len(numbers) % (count + 1):
            raise spicerun.SimulationError(f"{Path(path).name} holds a partial point")
        last = [float(value) for value in numbers[-(count + 1):][2:]]
    return {field[1][2:-1]: float(value) for field, value in zip(fields[1:], last)
            if field[2] == "voltage" and field[1].startswith("v(")}


PRESET = {"vctrl", "vtune", "xtop.xfilter.zero"}
SOURCES = NOT_SEEDED - PRESET - RING_OUTPUTS
# the V-to-I and its outputs to the ring's tails, which the whole deck's operating point sets
VTOI_OWN = ("xtop.xvco.xvtoi.", "xtop.xvco.vmain", "xtop.xvco.vlatch", "xtop.xvco.vcas")


def continued(state, pump):
    """Initial conditions that carry on from a biased run's last point with a new preset.

    Nothing in the deck is an inductor, so the node voltages are its whole state. The bias, PFDs,
    pumps and filter take `pump`, their own operating point at the new preset, because the pump's
    amplifier and dummy node hold the old control voltage and would pull the new one away. The
    V-to-I is left to the deck's own operating point at the new preset: carried on, its cascode
    bias (vcas, 22 ns through R3 and C3) walks for tens of nanoseconds and moves the ring by some
    0.04% over a calibration run.
    """
    lines = [f".ic v({name})={value:.6g}" for name, value in sorted(state.items())
             if "#" not in name and name not in PRESET and name not in SOURCES
             and not name.startswith(PUMP_OWN + VTOI_OWN)]
    if not any(name.startswith("xtop.xvco.") for name in state):
        raise spicerun.SimulationError("the state to carry on from holds no oscillator nets")
    return "\n".join(lines + list(pump)) + "\n"


def seeded(state):
    """Initial conditions for every net the snapshot may set (device-internal nets excluded)."""
    return [f".ic v({name})={value:.6g}" for name, value in sorted(state.items())
            if "#" not in name and name not in NOT_SEEDED and not name.startswith(OWN_START)]


def ring_state(folder, header, netlist, band, vtune, bias):
    """Initial conditions for the V-to-I and band nets, from the ring alone after RING_SETTLE_S,
    with the bias started from `bias`, the loop's bias lines."""
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    # the V-to-I's state is wanted here, not the ring's frequency, so the ring is resolved coarsely
    step = RING_SETTLE_STEP_S
    values = {"vtune": f"{vtune:.6f}", "step": f"{step:.4e}", "stop": f"{RING_SETTLE_S:.4e}",
              "keep": f"{RING_SETTLE_S - 2 * step:.4e}", "bias": "\n".join(line.replace("v(xtop.", "v(") for line in bias)}
    values.update({f"band{bit}": "{vdd}" if band >> bit & 1 else "0" for bit in range(3)})
    deck = folder / "loop_ring.sp"
    deck.write_text(string.Template(RING_DECK.read_text()).substitute(values))
    spicerun.ngspice(deck, folder, log="ring.log")
    state = raw_last_point(folder / "ring.raw")
    lines = [f".ic v(xtop.{name})={value:.6g}" for name, value in sorted(state.items())
             if name.startswith("xvco.") and name[5:].startswith(RING_SLOW) and "#" not in name]
    if not any("xvtoi" in line for line in lines):
        raise spicerun.SimulationError("the ring alone gave no V-to-I nets")
    return lines


def start_state(folder, header, netlist, logic, setup, band, vtune):
    """The first loop run's initial conditions: the bias, PFDs, pumps and filter at their own
    operating point, the V-to-I from the ring alone, the rest from a ramp.

    The whole deck has no operating point that ngspice finds (the divider latches see a
    balanced clock from the ring's), and its bias needs some 200 ns to start from zero. So
    the latches, gates and mirrors take their state from a 3 ns run after a supply ramp.
    """
    folder = Path(folder)
    lines = pump_state(folder / "pump", header, netlist, band, vtune)
    spicerun.prepare(folder, header, netlist)
    shutil.copyfile(logic, folder / "logic.vvp")
    (folder / "loop_setup.spice").write_text(setup)
    step = SNAPSHOT_S / 400
    control = (f"set filetype=ascii\ntran {step:.4e} {SNAPSHOT_S:.4e} {SNAPSHOT_S - 2 * step:.4e} {step:.4e} uic\n"
               "write snapshot.raw")
    deck = write_deck(folder, "snapshot.sp", supply_h=RAMP % "vddh", supply_a=RAMP % "vdd", initial="",
                      tref=1, hold_end=1, hold_fall=1.1, control=control)
    spicerun.ngspice(deck, folder, log="snapshot.log")
    bias = [line for line in lines if line.startswith(".ic v(xtop.xbias.")]
    lines += seeded(raw_last_point(folder / "snapshot.raw"))
    lines += ring_state(folder / "ring", header, netlist, band, vtune, bias)
    return "\n".join(lines) + "\n"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


RUN_CONTROL = """tran $tmax $tstop 0 $tmax
rusage traniter tranpoints
$state
meas tran idd_h avg i(vddh) from=$tpower to=$tstop
meas tran idd_a avg i(vdda) from=$tpower to=$tstop
meas tran vdd_h avg v(vddh) from=$tpower to=$tstop
meas tran vdd_a avg v(vdda) from=$tpower to=$tstop
wrdata $waves $probes
$ring"""


def simulate(folder, header, netlist, logic, setup, start, **values):
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    shutil.copyfile(logic, folder / "logic.vvp")
    (folder / "loop_setup.spice").write_text(setup)
    (folder / "start_ic.spice").write_text(start)
    (folder / values["waves"]).unlink(missing_ok=True)
    (folder / "state.raw").unlink(missing_ok=True)
    (folder / "ring.txt").unlink(missing_ok=True)
    keep = values.pop("keep_state", False)
    values["state"] = "set filetype=binary\nwrite state.raw\nset filetype=ascii" if keep else ""
    values["ring"] = "wrdata ring.txt v(xtop.clkp) v(xtop.clkn)" if values.pop("ring", False) else ""
    control = string.Template(RUN_CONTROL).substitute(
        {key: values.pop(key) for key in ("tmax", "tstop", "tpower", "waves", "probes", "state", "ring")})
    deck = write_deck(folder, control=control, **values)
    before = cpu_seconds()
    text = spicerun.ngspice(deck, folder)
    return text, cpu_seconds() - before


def power_mw(found):
    """Power drawn from both analog rails, from the run's averaged currents and voltages.

    ngspice gives a source that delivers power a negative current.
    """
    missing = [name for name in ("idd_h", "idd_a", "vdd_h", "vdd_a") if name not in found]
    if missing:
        raise spicerun.SimulationError(f"the run printed no {', '.join(missing)}")
    power = -(found["idd_h"] * found["vdd_h"] + found["idd_a"] * found["vdd_a"])
    if not power > 0:
        raise spicerun.SimulationError(f"the rails deliver {power * 1e3:.3f} mW, not a positive power")
    return power * 1e3


def analog_edges(folder, vdd, name="edges.txt", probes=PROBES):
    """Rising and falling crossings of a run's CMOS nets, named as the model's."""
    time, columns = timing.read_columns(Path(folder) / name, len(probes))
    edges = {}
    for probe, value in zip(probes, columns):
        key = probe.split(".")[-1]
        edges[key] = {"rise": timing.crossings(time, value, vdd / 2, rising=True),
                      "fall": timing.crossings(time, value, vdd / 2, rising=False)}
    return edges


def reference_delay(crossings, first, spread=SPREAD_S):
    """Delay from the reference source's edges, the first at `first` and then every reference period,
    to their crossings at the PFD inputs (the reference buffer and the 100 ps ramp's midpoint)."""
    crossings = np.asarray(crossings, dtype=float)
    crossings = crossings[crossings > first]
    if crossings.size < 2:
        raise timing.MeasurementError(f"the reference reached the PFDs {crossings.size} times")
    delays = crossings - first - REFERENCE_S * np.arange(crossings.size)
    # crossings are read between accepted time points, so the delay is the mean of several edges
    if np.ptp(delays) > spread or not 0 < delays.mean() < 1e-9:
        raise timing.MeasurementError(f"the reference path's delays run from {delays.min() * 1e12:.1f} to "
                                      f"{delays.max() * 1e12:.1f} ps")
    return float(delays.mean())


def whole_cycles(edges, stop, frequency):
    """The edges with every lead edge within two ring periods of the run's end left out, because
    the feedback edges of its cycle were cut off."""
    leads = np.asarray(edges["lead"]["rise"], dtype=float)
    edges["lead"]["rise"] = leads[leads < stop - 2.0 / frequency]
    return edges


def reference_start(folder, word, mode, frequency, vdd, offset, stop=CALIBRATION_S, after=FIRST_CYCLE_S):
    """First edge of the reference source that puts the loop 0.5 ns from its balance, and the
    reference path's delay to the PFD inputs.

    offset is the static offset of the PFDs and pumps: the time from the reference source's edge to
    the feedback edge at the PFD inputs at which the net charge is zero. It holds the reference
    path's delay, which the calibration run measures too, and the charge balance of the pumps.
    """
    edges = whole_cycles(analog_edges(folder, vdd), stop, frequency)
    averaging = lag_domain.AVERAGING if mode == "sta" else lag_domain.FALLBACK
    # the ring is tuned to within RING_TOLERANCE, so its edges may walk that far off the pattern
    spread = max(0.05 / frequency, RING_TOLERANCE * stop)
    meeting, _spread = loop_analysis.calibrate(edges, float(word), averaging, 1.0 / frequency, PHASE_ERROR_S,
                                               CALIBRATION_CYCLES, spread, after)
    delay = reference_delay(edges["refd"]["rise"], CALIBRATION_REFERENCE_S)
    return meeting - offset, delay


def ring_frequency(time, positive, negative, start):
    edges = timing.crossings(time, positive - negative, 0.0)
    edges = edges[edges > start]
    if len(edges) < 4:
        raise spicerun.SimulationError(f"the ring gave {len(edges)} edges after {start * 1e9:.1f} ns")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def ring_in_place(folder, header, netlist, logic, band, vtune, step, previous=None, stop=RING_RUN_S):
    """Frequency of the ring with every block around it, from a short run with the PFDs held, and
    that run's last point. The first run starts from the composed state, later ones carry on from
    the previous run's last point."""
    setup = setup_text(band, vtune)
    if previous is None:
        start_ic = start_state(Path(folder) / "start", header, netlist, logic, setup, band, vtune)
    else:
        start_ic = continued(previous, pump_state(Path(folder) / "pump", header, netlist, band, vtune))
    _, cpu = simulate(folder, header, netlist, logic, setup, start_ic, tref=1, hold_end=1, hold_fall=1.1,
                      tmax=f"{step:.4e}", tstop=f"{stop:.4e}", tpower=f"{stop / 2:.4e}",
                      waves="ring.txt", probes="v(xtop.clkp) v(xtop.clkn)", keep_state=True)
    time, (positive, negative) = timing.read_columns(Path(folder) / "ring.txt", 2)
    return ring_frequency(time, positive, negative, RING_SETTLED_S), cpu, raw_last_point(Path(folder) / "state.raw")


def band_curve(header, netlist, folder, target, points):
    """The band whose centre is nearest target, and its frequency at `points` control voltages
    evenly over the window, from two runs of the oscillator bench's deck."""
    vlow, vhigh = osc.window_of(header)
    step = 1.0 / (osc.LOOP_STEPS * target)
    centres = osc.measure_points(header, netlist, Path(folder) / "centres",
                                 [(band, 0.5 * (vlow + vhigh)) for band in range(osc.BANDS)],
                                 osc.TABLE_SEGMENT, osc.TABLE_SETTLE, step)
    band = int(np.argmin(np.abs(np.log(centres / target))))
    controls = np.linspace(vlow, vhigh, points)
    frequencies = osc.measure_points(header, netlist, Path(folder) / f"band{band}",
                                     [(band, control) for control in controls],
                                     osc.TABLE_SEGMENT, osc.TABLE_SETTLE, step)
    return band, controls, frequencies


def curve_point(controls, frequencies, target):
    """Control voltage at which a rising tuning curve gives target, by linear interpolation, and
    the curve's slope there."""
    controls, frequencies = np.asarray(controls, float), np.asarray(frequencies, float)
    if controls.shape != frequencies.shape or controls.size < 2:
        raise osc.OscillatorError("the tuning curve needs two or more points of control and frequency")
    if np.any(np.diff(controls) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise osc.OscillatorError("the tuning curve does not rise with the control voltage")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise osc.OscillatorError(f"the band spans {frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz, "
                                  f"not {target / 1e9:.4f} GHz")
    segment = int(np.clip(np.searchsorted(frequencies, target), 1, controls.size - 1))
    slope = (frequencies[segment] - frequencies[segment - 1]) / (controls[segment] - controls[segment - 1])
    return float(np.interp(target, frequencies, controls)), float(slope)


def in_place_gain(log, frequency):
    """The ring's gain in place (Hz/V) from the two tries of the last try's band that lie furthest
    apart in frequency, or None while no two lie GAIN_SPAN apart."""
    band = log[-1][0]
    tried = [(vtune, found) for tried_band, vtune, found in log if tried_band == band]
    pairs = [(first, second) for index, first in enumerate(tried) for second in tried[index + 1:]]
    if not pairs:
        return None
    (v0, f0), (v1, f1) = max(pairs, key=lambda pair: abs(pair[1][1] - pair[0][1]))
    if abs(f1 - f0) < GAIN_SPAN * frequency:
        return None
    if v1 == v0 or not (f1 - f0) / (v1 - v0) > 0:
        raise spicerun.SimulationError(f"the ring in place does not rise with vtune ({f0 / 1e9:.6f} GHz at "
                                       f"{v0:.5f} V, {f1 / 1e9:.6f} GHz at {v1:.5f} V)")
    return (f1 - f0) / (v1 - v0)


def next_control(log, kvco, frequency):
    """Control voltage of the next try: a step along the gain in place once two tries give it, else
    along the oscillator bench's curve. A ring within RING_TOLERANCE keeps its control voltage."""
    _band, vtune, found = log[-1]
    if abs(found / frequency - 1) <= RING_TOLERANCE:
        return vtune
    gain = in_place_gain(log, frequency)
    return vtune + (frequency - found) / (kvco if gain is None else gain)


def first_try(folder, header, netlist, logic, frequency, step):
    """The band whose centre is nearest the word, the control voltage that its curve on the
    oscillator bench gives, and a short first try in place there.

    The curve is taken again for a word scaled by the try's error when the ring runs more than 5%
    off in place. Returns the band, control voltage, the curve's gain, the tries, their CPU time and
    the last try's last point.
    """
    folder = Path(folder)
    band, controls, frequencies = band_curve(header, netlist, folder / "tune0", frequency, 3)
    vtune, kvco = curve_point(controls, frequencies, frequency)
    found, cpu, state = ring_in_place(folder / "ring0", header, netlist, logic, band, vtune, step, stop=RING_FIRST_S)
    log = [(band, vtune, found)]
    if abs(found / frequency - 1) > 0.05:
        scale = found / frequency
        band, controls, frequencies = band_curve(header, netlist, folder / "tune1", frequency / scale, 3)
        vtune, kvco = curve_point(controls, frequencies, frequency / scale)
        kvco *= scale
        found, more, state = ring_in_place(folder / "ring1", header, netlist, logic, band, vtune, step,
                                           state if band == log[-1][0] else None)
        cpu += more
        log.append((band, vtune, found))
    return band, vtune, kvco, log, cpu, state


def tune_in_place(folder, header, netlist, logic, frequency, step):
    """Band and control voltage that put the ring within RING_TOLERANCE of the word inside the whole
    deck, by short tries in place.

    After the first try the control voltage is corrected along the oscillator bench's curve, and
    from then on along the gain in place that the tries themselves give (``in_place_gain``).
    Returns the band, control voltage, the curve's gain, the tries, their CPU time and the last
    try's last point, from which the loop runs carry on.
    """
    folder = Path(folder)
    band, vtune, kvco, log, cpu, state = first_try(folder, header, netlist, logic, frequency, step)
    for index in range(2, 2 + RING_RUNS):
        if abs(log[-1][2] / frequency - 1) <= RING_TOLERANCE:
            break
        vtune = next_control(log, kvco, frequency)
        found, more, state = ring_in_place(folder / f"ring{index}", header, netlist, logic, band, vtune, step,
                                           state)
        cpu += more
        log.append((band, vtune, found))
    if abs(log[-1][2] / frequency - 1) > RING_TOLERANCE:
        raise spicerun.SimulationError(f"the ring stays {100 * (log[-1][2] / frequency - 1):.3f}% off in place")
    return band, vtune, kvco, log, cpu, state


def calibration_run(folder, header, netlist, logic, band, vtune, step, state):
    """The calibration run at vtune, carried on from `state` with the PFDs held and the reference
    running from CALIBRATION_REFERENCE_S. Returns the ring's frequency over the run, its CPU time,
    and the setup and starting state, which the ten cycles repeat."""
    folder = Path(folder)
    setup = setup_text(band, vtune)
    start_ic = continued(state, pump_state(folder / "pump", header, netlist, band, vtune))
    probes = " ".join(f"v({probe})" for probe in PROBES)
    _, cpu = simulate(folder, header, netlist, logic, setup, start_ic, tref=CALIBRATION_REFERENCE_S, hold_end=1,
                      hold_fall=1.1, tmax=f"{step:.4e}", tstop=f"{CALIBRATION_S:.4e}",
                      tpower=f"{CALIBRATION_S / 2:.4e}", waves="edges.txt", probes=probes, ring=True)
    time, (positive, negative) = timing.read_columns(folder / "ring.txt", 2)
    return ring_frequency(time, positive, negative, RING_SETTLED_S), cpu, setup, start_ic


def tune_and_calibrate(folder, header, netlist, logic, frequency, step):
    """Tries in place, then calibration runs until the ring's frequency over a calibration run is
    within RING_TOLERANCE of the word.

    Once the gain in place is known and the ring is within CALIBRATION_RANGE, reached by a step no
    larger than that, the next correction is made by a calibration run. Every calibration run
    carries on from the last short try, so a run that misses is repeated at a corrected control
    voltage from the same point. Returns the band, control voltage, the curve's gain, the readings
    with their kinds, the CPU time of the tries and of the calibration runs, the accepted
    calibration's folder, and the setup and starting state.
    """
    folder = Path(folder)
    band, vtune, kvco, log, tune_cpu, state = first_try(folder / "tune", header, netlist, logic, frequency, step)
    kinds = ["try"] * len(log)
    tries, calibrations, calibration_cpu = len(log), 0, 0.0
    while True:
        error = log[-1][2] / frequency - 1
        vtune = next_control(log, kvco, frequency)
        steady = len(log) > 1 and abs(log[-1][2] - log[-2][2]) <= CALIBRATION_RANGE * frequency
        if abs(error) <= RING_TOLERANCE or (steady and abs(error) <= CALIBRATION_RANGE and in_place_gain(log, frequency)):
            if calibrations == CALIBRATION_RUNS:
                raise spicerun.SimulationError(f"the ring stays {100 * error:.4f}% off over {calibrations} "
                                               "calibration runs")
            place = folder / ("calibration" if calibrations == 0 else f"calibration{calibrations}")
            found, cpu, setup, start_ic = calibration_run(place, header, netlist, logic, band, vtune, step, state)
            calibrations += 1
            calibration_cpu += cpu
            log.append((band, vtune, found))
            kinds.append("calibration")
            if abs(found / frequency - 1) <= RING_TOLERANCE:
                return band, vtune, kvco, log, kinds, tune_cpu, calibration_cpu, place, setup, start_ic
        else:
            if tries == 1 + RING_RUNS:
                raise spicerun.SimulationError(f"the ring stays {100 * error:.3f}% off in place")
            found, cpu, state = ring_in_place(folder / "tune" / f"ring{tries + 1}", header, netlist, logic, band,
                                              vtune, step, state)
            tries += 1
            tune_cpu += cpu
            log.append((band, vtune, found))
            kinds.append("try")


def effort(text):
    """Accepted time points and Newton iterations that ngspice's rusage reported for the run."""
    found = {}
    for name in ("timepoints", "iterations"):
        counts = re.findall(rf"(?m)^Transient {name} = (\d+)\s*$", text)
        if not counts or int(counts[-1]) <= 0:
            raise spicerun.SimulationError(f"the loop run reported no transient {name}")
        found[name] = int(counts[-1])
    return found["timepoints"], found["iterations"]


def anchored_trace(edges, start, frequency, early, span=ANCHOR_S):
    """Output edges from the first reference edge on, and their time error against the ideal clock.

    The reference was placed `early` ahead of where the free-running feedback would meet it, so
    the ideal clock at the word has its first edge `early` before the free run's next edge, which
    the edges in `span` before the reference extrapolate.
    """
    edges = np.asarray(edges, dtype=float)
    before = edges[(edges >= start - span) & (edges < start)]
    after = edges[edges >= start]
    if before.size < 5 or after.size < 3:
        raise timing.MeasurementError(f"{before.size} free-running edges before the reference and "
                                      f"{after.size} after it")
    slope, intercept = np.polyfit(np.arange(before.size), before, 1)
    if abs(slope * frequency - 1) > 0.01:
        raise timing.MeasurementError(f"the free run's period is {slope * frequency:.4f} of the word's")
    origin = intercept + slope * before.size - early
    return after, timing.anchored_error(after, origin, frequency)


def lock_time(output, start, frequency):
    """Time from the first reference edge until the output stays within the lock window of the ideal
    clock, with its time error trace; a loop that does not settle raises timing.NotSettled."""
    edges, error = anchored_trace(output, start, frequency, PHASE_ERROR_S)
    return timing.settled(edges, error, LOCK_WINDOW_S, TAIL_S, PHASE_ERROR_S) - start, edges, error


def error_at(edges, error, when):
    """Time error interpolated at a time inside the run's edges; before the first edge after the
    first reference edge, it is that edge's."""
    if not edges[0] - REFERENCE_S <= when <= edges[-1]:
        raise timing.MeasurementError(f"no output edges around {when * 1e9:.2f} ns")
    return float(np.interp(when, edges, error))


def correction_pct(edges, error, start, cycles=CYCLES, early=PHASE_ERROR_S):
    """Share of the phase error removed after `cycles` reference cycles, positive for the right sign."""
    return 100.0 * (1.0 - error_at(edges, error, start + cycles * REFERENCE_S) / early)


def count_errors(edges, period, word, mode, start, stop):
    """Divider cycles ending in [start, stop] whose length in ring periods differs from what the logic
    asked, plus element edges that are missing, doubled or on the wrong side of lead."""
    fcw_int, fcw_frac = lag_domain.word(float(word))
    averaging = lag_domain.AVERAGING if mode == "sta" else lag_domain.FALLBACK
    leads = edges["lead"]["rise"]
    outputs = loop_analysis.reference_index(edges, leads)
    if outputs.size == 0:
        raise timing.MeasurementError("the run holds no divider cycles")
    asked = lag_domain.sequence(fcw_int, fcw_frac, averaging, int(outputs[-1]) + 1)
    errors = cycles = 0
    for index in range(1, leads.size):
        if not start <= leads[index] <= stop or outputs[index] < 1:
            continue
        cycles += 1
        expected = asked[outputs[index] - 1]
        if round((leads[index] - leads[index - 1]) / period) != expected.divide:
            errors += 1
        for element in range(4):
            feedback = edges[f"fb{element}"]["rise"]
            near = feedback[(feedback > leads[index] - 0.25 * period) & (feedback < leads[index] + 1.5 * period)]
            if near.size != 1 or round((near[0] - leads[index]) / period) != expected.sel[element]:
                errors += 1
    if cycles < CYCLES - 1:
        raise timing.MeasurementError(f"only {cycles} divider cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return errors, cycles


def model_agreement(folder, header, netlist, word, mode, frequency, residual, kvco, vtune, pfd, measured):
    """Largest gap between the model's and the transistors' time error at the reference edges, as a
    share of the phase error, with the model fitted at the same corner and started with the same
    residual and the same distance from its balance."""
    folder = Path(folder)
    pump = fit.fit_pump(header, netlist, folder / "fit_pump", pfd["pump_code"])
    loop_filter = fit.fit_filter(header, netlist, folder / "fit_filter")
    selector = fit.fit_selector(header, netlist, folder / "fit_selector", frequency)
    parameters = fit.parameters(pump, pfd, loop_filter, selector, frequency * (1 + residual), kvco, vtune)
    # the model places its reference early_s ahead of the mean feedback edge and balances at the
    # static offset, so it is given the offset on top and its error is taken from its balance
    offset = pfd["static_offset_s"]
    _, modelled = behaviour.ten_cycles(folder / "run", header, parameters, float(word), mode, PHASE_ERROR_S + offset,
                                       residual, CYCLES)
    modelled = np.asarray(modelled) - offset
    if modelled.size != len(measured):
        raise timing.MeasurementError(f"the model gave {modelled.size} reference edges, not {len(measured)}")
    return 100.0 * float(np.max(np.abs(modelled - np.asarray(measured)))) / PHASE_ERROR_S, modelled


def fresh(folder):
    """An empty run folder, so no file of an earlier run is read as this run's."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run(header, netlist, folder, word=24.3, mode="sta", vdd=1.2, model=True, full=False):
    folder = fresh(folder)
    integer, fraction, exact = fcw.fields(word, mode)
    frequency = exact * fcw.REFERENCE_HZ
    logic = compile_logic(folder, integer, fraction, mode)
    step = 1.0 / (frequency * STEPS_PER_CYCLE)
    before = cpu_seconds()
    band, vtune, kvco, tuning, kinds, tune_cpu, calibration_cpu, place, setup, start_ic = tune_and_calibrate(
        folder, header, netlist, logic, frequency, step)
    pfd = dict(fit.fit_pfd(header, netlist, folder / "fit_pfd", pump_code(band)), pump_code=pump_code(band))
    offset = pfd["static_offset_s"]
    residual = tuning[-1][2] / frequency - 1
    probes = " ".join(f"v({probe})" for probe in PROBES)
    start, delay = reference_start(place, word, mode, frequency, vdd, offset, after=RUN_FIRST_CYCLE_S)

    stop = RUN_S if full else start + (CYCLES + 0.3) * REFERENCE_S
    text, loop_cpu = simulate(folder / "run", header, netlist, logic, setup, start_ic, tref=f"{start:.6e}",
                              hold_end=f"{start - 2e-9:.6e}", hold_fall=f"{start - 1.95e-9:.6e}",
                              tmax=f"{step:.4e}", tstop=f"{stop:.4e}", tpower=f"{start:.4e}",
                              waves="edges.txt", probes="v(clk_out) v(vctrl) " + probes)
    power = power_mw(spicerun.values(text))
    points, iterations = effort(text)
    run_edges = analog_edges(folder / "run", vdd, probes=["clk_out", "vctrl"] + PROBES)
    output, error = anchored_trace(run_edges["clk_out"]["rise"], start, frequency, PHASE_ERROR_S)
    errors, cycles = count_errors(run_edges, 1.0 / frequency, word, mode, start, stop)
    correction = correction_pct(output, error, start)

    for kind, (tried_band, tried_vtune, ran_at) in zip(kinds, tuning):
        print(f"note: in place ({kind}), band {tried_band} at vtune {tried_vtune:.5f} V ran at {ran_at / 1e9:.6f} GHz")
    print(f"tries_in_place = {kinds.count('try')}")
    print(f"calibration_runs = {kinds.count('calibration')}")
    print(f"band = {band}")
    print(f"pump_code = {pump_code(band)}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"residual_ppm = {residual * 1e6:.1f}")
    print(f"reference_start_ns = {start * 1e9:.4f}")
    print(f"reference_delay_ps = {delay * 1e12:.1f}")
    print(f"static_offset_ps = {offset * 1e12:.1f}")
    print(f"cycles_checked = {cycles}")
    print(f"count_errors = {errors}")
    print(f"correction_pct = {correction:.2f}")
    measured = [error_at(output, error, start + index * REFERENCE_S) for index in range(CYCLES + 1)]
    for index in range(0, CYCLES + 1, 2):
        print(f"error_{index}_ps = {measured[index] * 1e12:.1f}")
    print(f"power_mw = {power:.3f}")
    if full:
        lock_s, _, _ = lock_time(run_edges["clk_out"]["rise"], start, frequency)
        print(f"lock_ns = {lock_s * 1e9:.1f}")
    if model:
        agreement_cpu = cpu_seconds()
        agreement, modelled = model_agreement(folder / "model", header, netlist, word, mode, frequency, residual,
                                              kvco, vtune, pfd, measured)
        for index in range(0, CYCLES + 1, 2):
            print(f"model_error_{index}_ps = {modelled[index] * 1e12:.1f}")
        print(f"agreement_pct = {agreement:.2f}")
        print(f"model_cpu_s = {cpu_seconds() - agreement_cpu:.0f}")
    print(f"tune_cpu_s = {tune_cpu:.0f}")
    print(f"calibration_cpu_s = {calibration_cpu:.0f}")
    print(f"run_cpu_s = {loop_cpu:.0f}")
    print(f"cpu_s = {cpu_seconds() - before:.0f}")
    print(f"tranpoints = {points}")
    print(f"iterations_per_step = {iterations / points:.2f}")
    print(f"ms_per_step = {loop_cpu / points * 1e3:.2f}")
    return errors, correction, power


def main(argv=None):
    parser = argparse.ArgumentParser(description="ten reference cycles on transistors, started in lock")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", default="sta")
    parser.add_argument("--fcw", default="24.3")
    parser.add_argument("--no-model", action="store_true", help="leave out the model's ten cycles")
    parser.add_argument("--full", action="store_true",
                        help="run the whole 1.5 us settling on transistors instead of ten cycles (hours of CPU)")
    args = parser.parse_args(argv)
    try:
        inputs = spicerun.signoff_inputs()
        if inputs:
            header, netlist, folder = inputs
            vdd = float(spicerun.os.environ["SIGNOFF_VDD"])
        else:
            header = spicerun.corner_header(args.corner)
            netlist = spicerun.built_cells()
            kind = "loop-full" if args.full else "loop"
            folder = spicerun.ROOT / "build" / "run" / f"{kind}-{args.corner}-{args.mode}-{args.fcw}"
            vdd = spicerun.corners()[args.corner]["vdd"]
        run(header, netlist, folder, args.fcw, args.mode, vdd, model=not args.no_model, full=args.full)
    except (spicerun.SimulationError, timing.MeasurementError, fcw.WordError, loop_analysis.AnalysisError,
            osc.OscillatorError, fit.FitError, behaviour.ModelError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
