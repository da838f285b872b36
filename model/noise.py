"""Random jitter estimate: device noise from .noise at bias points, the ring's impulse sensitivity
from charge kicks, quantization from the modulator's own sequence, all through the linearised loop."""

import math
import re
from pathlib import Path

import numpy as np

from bench import osc, spicerun, timing
from model import lag_domain, linear, loop_analysis

ROOT = Path(__file__).resolve().parent.parent
VCO = ROOT / "spice" / "vco.spice"
VCO_INCLUDE = ".include root/spice/vco.spice"
VPFD = ROOT / "spice" / "vpfd.spice"
REFERENCE_HZ = 100e6
BOLTZMANN = 1.380649e-23

# charge kicks into the first stage's positive output
KICKS = 20
KICK_SPACING = 3
KICK_CHARGE = 1e-15
KICK_FLAT = 4e-12
KICK_EDGE = 2e-12
KICK_GUARD = 1.5
WARM_UP = 5e-9
ISF_STEPS = 200
BIAS_POINTS = 16

NOISE_SWEEP = "dec 5 1k 1g"
FLICKER_TOP = 100e6
LOW, HIGH = 10e3, 50e6
REFERENCE_FLOOR_DBC = -150.0
SEQUENCE_CYCLES = 1 << 16
SEGMENT = 1 << 14

# bias line steps, each about 1% of frequency at tt; a slow ramp keeps the HBTs' steps finite
LINE_DELTAS = {"vmain": 2e-3, "vlatch": 5e-3, "vcas": 20e-3}
LINE_DELTA = 5e-3
LINE_SEGMENT = 9e-9
LINE_SETTLE = 3e-9
LINE_RAMP = 1e-9
LINE_STEP = 8e-12


class NoiseError(RuntimeError):
    pass


def ring_nodes(vco_text=None):
    """Pins of the vco subcircuit and the (positive, negative) output of each ring stage, in order."""
    text = re.sub(r"\n\+", " ", VCO.read_text() if vco_text is None else vco_text)
    match = re.search(r"(?ims)^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise NoiseError("spice/vco.spice has no subcircuit vco")
    pins = match.group(1).split()
    stages = []
    for line in match.group(2).splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and "ring_stage" in tokens:
            stages.append((tokens[1:3], tokens[3:5]))
    if len(stages) < 3:
        raise NoiseError(f"spice/vco.spice holds {len(stages)} ring stages")
    for (_, outputs), (inputs, _) in zip(stages, stages[1:]):
        if outputs != inputs:
            raise NoiseError(f"ring stage outputs {outputs} do not drive the next stage's inputs {inputs}")
    if set(stages[-1][1]) != set(stages[0][0]):
        raise NoiseError("the last ring stage does not close the ring")
    stages = [outputs for _, outputs in stages]
    return pins, stages


def deck_nets(deck, pins, stages):
    """Names of the ring's outputs in a deck that instantiates the vco as xvco."""
    match = re.search(r"(?im)^xvco\s+(.*)\s+vco\s*$", deck)
    if not match or len(match.group(1).split()) != len(pins):
        raise NoiseError("the oscillator deck has no xvco line with the vco's pins")
    outside = dict(zip(pins, match.group(1).split()))
    return [[outside.get(node, f"xvco.{node}") for node in stage] for stage in stages]


def kick_source(node, times, charge=KICK_CHARGE):
    """A PWL current into node: a trapezoid of the given charge centred on each time."""
    height = charge / (KICK_FLAT + KICK_EDGE)
    points = ["0 0"]
    for centre in times:
        start = centre - 0.5 * KICK_FLAT - KICK_EDGE
        for time, level in ((start, 0), (start + KICK_EDGE, height), (start + KICK_EDGE + KICK_FLAT, height),
                            (start + 2 * KICK_EDGE + KICK_FLAT, 0)):
            points.append(f"{time * 1e12:.4f}p {level:.6g}")
    return f"ikicks 0 {node} pwl(" + " ".join(points) + ")"


def kick_times(frequency, kicks=KICKS, spacing=KICK_SPACING, start=WARM_UP + 2e-9):
    """Kick centres spaced by a few periods and stepping a fraction of a period through the cycle."""
    period = 1 / frequency
    return start + period * (spacing * np.arange(kicks) + np.arange(kicks) / kicks)


def isf_deck(band, control, frequency, nodes, kicks):
    """The oscillator bench's one-point deck with charge kicks and every ring output written out."""
    step = 1 / (ISF_STEPS * frequency)
    stop = kicks[-1] + (KICK_SPACING + 1) / frequency
    text = osc.schedule_deck([(band, control)], stop, 0.0, step)
    flat = [node for stage in nodes for node in stage]
    control_block = "\n".join([
        ".control", "set num_threads=1", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", "set wr_singlescale",
        "set wr_vecnames", "let ring = v(outp) - v(outn)",
        "wrdata isf.txt ring " + " ".join(f"v({node})" for node in flat), ".endc"])
    text, count = re.subn(r"(?ms)^\.control.*?^\.endc", lambda _match: control_block, text)
    if count != 1:
        raise NoiseError("the oscillator deck has no control block to replace")
    return text.replace(".control", kick_source(nodes[0][0], kicks) + "\n.control", 1)


def kick_shifts(time, ring, kicks, frequency, charge=KICK_CHARGE, guard=KICK_GUARD):
    """Phase of each kick in the cycle (0 at the rising zero crossing of the ring's output) and the
    phase it moved the ring per unit charge (rad/C), from one global fit of the edge times.

    The fit holds a cubic drift of the period and one step of edge time after each kick; edges
    within guard periods after a kick, while the amplitude recovers, are left out.
    """
    kicks = np.asarray(kicks, dtype=float)
    edges = timing.crossings(time, ring, 0.0)
    period = 1 / frequency
    edges = edges[edges > kicks[0] - 3 * period]
    if edges.size < 2 * kicks.size + 6:
        raise NoiseError(f"{edges.size} edges for {kicks.size} kicks")
    measured = np.median(np.diff(edges))
    if abs(measured / period - 1) > 0.1:
        raise NoiseError(f"the ring runs at {1 / measured / 1e9:.3f} GHz, not near {frequency / 1e9:.3f} GHz")
    period = measured
    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick - 0.5 * KICK_FLAT - KICK_EDGE) & (edges < kick + guard * period))
    index = np.arange(edges.size, dtype=float)
    scaled = index / index[-1]
    columns = [np.ones_like(index), scaled, scaled ** 2, scaled ** 3]
    columns += [(edges > kick).astype(float) for kick in kicks]
    basis = np.column_stack(columns)[keep]
    if basis.shape[0] <= basis.shape[1]:
        raise NoiseError("too few edges between the kicks")
    fit, *_ = np.linalg.lstsq(basis, edges[keep], rcond=None)
    shifts = fit[4:]
    phases = []
    for kick in kicks:
        before = edges[edges < kick]
        if before.size == 0:
            raise NoiseError("a kick comes before the first edge")
        phases.append(((kick - before[-1]) / period) % 1.0)
    return np.array(phases), -2 * math.pi * shifts / period / charge, period


def periodic(phases, values):
    """A callable through samples of a function of phase in cycles, linear between them and periodic."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.size < 4 or phases.size != values.size:
        raise NoiseError("the impulse sensitivity needs four or more samples")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    wrapped = np.concatenate([phases[-1:] - 1, phases, phases[:1] + 1])
    extended = np.concatenate([values[-1:], values, values[:1]])
    return lambda at: np.interp(np.asarray(at, dtype=float) % 1.0, wrapped, extended)


def node_delays(time, columns, edge, period):
    """Delay of each node's waveform behind the kicked node's, in cycles, from one cycle after edge."""
    window = (time >= edge) & (time <= edge + 2 * period)
    rises = []
    for value in columns:
        level = 0.5 * (value[window].max() + value[window].min())
        found = timing.crossings(time[window], value[window], level)
        if found.size == 0:
            raise NoiseError("a ring node does not swing")
        rises.append(found[0])
    return np.array([((rise - rises[0]) / period) % 1.0 for rise in rises])


def bias_points(time, columns, edge, period, phases):
    """Node voltages at the given phases (cycles) of one cycle from edge."""
    moments = edge + np.asarray(phases, dtype=float) * period
    if moments.max() > time[-1]:
        raise NoiseError("the run ends inside the bias cycle")
    return np.array([[np.interp(moment, time, value) for value in columns] for moment in moments])


def ring_noise_deck(band, control, frequency, nodes, points, gains, labels):
    """The oscillator's one-point deck with every ring output held at the bias point's voltage; each
    point's .noise gives the spectrum of sum_j g_j i_j, the held currents weighted by their sensitivity."""
    text = osc.schedule_deck([(band, control)], 13e-9, 3e-9, 1 / (50 * frequency))
    flat = [node for stage in nodes for node in stage]
    # the deck's vtune resistor stands in for the filter, whose noise is counted apart
    text = re.sub(r"(?im)^(r\w*\s+(?:\S+\s+vtune|vtune\s+\S+)\s+\S+)\s*$", r"\1 noisy=0", text)
    lines = []
    for index, node in enumerate(flat):
        lines += [f"vhold{index} hold{index} 0 dc {points[0][index]:.6f}", f"vsense{index} {node} hold{index} 0",
                  f"vgain{index} gain{index} 0 dc 0"]
    lines.append("bsum nsum 0 v=" + "+".join(f"v(gain{index})*i(vsense{index})" for index in range(len(flat))))
    lines += ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k noisy=0"]
    control_block = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for label, voltages, weights in zip(labels, points, gains):
        control_block += [f"alter vhold{index} dc = {voltage:.6f}" for index, voltage in enumerate(voltages)]
        control_block += [f"alter vgain{index} dc = {weight:.6e}" for index, weight in enumerate(weights)]
        control_block += [f"noise v(nsum) vnoisein {NOISE_SWEEP}", "setplot previous",
                          f"wrdata ring_noise_{label}.txt onoise_spectrum"]
    control_block.append(".endc")
    text, count = re.subn(r"(?ms)^\.control.*?^\.endc", lambda _match: "\n".join(control_block), text)
    if count != 1:
        raise NoiseError("the oscillator deck has no control block to replace")
    return text.replace(".control", "\n".join(lines) + "\n.control", 1)


def read_spectrum(path, name="onoise_spectrum"):
    """(frequency, one-sided PSD) from a wrdata file of a noise spectrum, which is in units per root Hz."""
    data = loop_analysis.read_wrdata(loop_analysis.read_text(path))
    if name not in data:
        raise NoiseError(f"{Path(path).name} holds no {name}")
    frequency = data["frequency"] if "frequency" in data else data["time"]
    density = data[name]
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError(f"{Path(path).name} holds a negative or unreadable density")
    return frequency, density ** 2


def flicker_white(frequency, density, top=FLICKER_TOP):
    """(A, B) of density = A / f + B over the sweep up to top, fitted with relative weights."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    used = (frequency <= top) & (density > 0)
    if used.sum() < 4:
        raise NoiseError("too few points below the flicker fit's top")
    basis = np.column_stack([1 / frequency[used], np.ones(used.sum())]) / density[used, None]
    fit, *_ = np.linalg.lstsq(basis, np.ones(used.sum()), rcond=None)
    return max(float(fit[0]), 0.0), max(float(fit[1]), 0.0)


def ring_phase_noise(flicker, white, frequency):
    """Free-running ring phase PSD (rad^2/Hz, one-sided) from each bias point's A / f + B of the
    phase-rate noise. White noise averages in power over the cycle; flicker is averaged in
    amplitude, which takes every point's share with one sign, an upper bound."""
    flicker, white = np.asarray(flicker, dtype=float), np.asarray(white, dtype=float)
    if flicker.size == 0 or flicker.size != white.size:
        raise NoiseError("the bias points' fits are missing")
    frequency = np.asarray(frequency, dtype=float)
    rate = np.mean(white) + np.mean(np.sqrt(flicker)) ** 2 / frequency
    return rate / (2 * math.pi * frequency) ** 2


def pattern(fcw, mode, cycles=SEQUENCE_CYCLES):
    """Mean feedback edge against the ideal, in ring periods, and each element's select, per cycle."""
    integer, fraction = lag_domain.word(fcw)
    exact = integer + fraction / lag_domain.ONE
    reference = lag_domain.sequence(integer, fraction, mode, cycles)
    vector = np.array([cycle.quarters / 4 if mode == lag_domain.STA else cycle.divide for cycle in reference])
    mean = np.cumsum(vector - exact)
    selects = np.array([cycle.sel for cycle in reference], dtype=float)
    return mean - mean.mean(), selects


def welch(sequence, rate, segment=SEGMENT):
    """One-sided PSD of a sequence sampled at rate, Hann-windowed halves overlapping."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.size < 2 * segment:
        raise NoiseError("the sequence is shorter than two segments")
    window = np.hanning(segment)
    scale = rate * np.sum(window ** 2)
    spectra = []
    for start in range(0, sequence.size - segment + 1, segment // 2):
        piece = sequence[start:start + segment]
        piece = piece - piece.mean()
        spectra.append(np.abs(np.fft.rfft(piece * window)) ** 2)
    density = 2 * np.mean(spectra, axis=0) / scale
    return np.fft.rfftfreq(segment, 1 / rate), density


def quantization(fcw, mode, frequency, cycles=SEQUENCE_CYCLES):
    """PSD of the mean feedback edge's time error at the pfd (s^2/Hz) at frequency, and the mean width
    of an element's phase error (s), both from the modulator's own output sequence."""
    mean, selects = pattern(fcw, mode, cycles)
    period = 1 / (fcw * REFERENCE_HZ)
    grid, density = welch(mean * period, REFERENCE_HZ)
    elements = mean[:, None] + selects - selects.mean(axis=1, keepdims=True)
    return np.interp(frequency, grid[1:], density[1:]), float(np.mean(np.abs(elements))) * period


def integrate(frequency, density, low=LOW, high=HIGH):
    """Integral of a one-sided PSD over [low, high] on a log grid, trapezoidal in frequency."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError("the grid does not cover the integration band")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return float(np.trapezoid(density[inside], frequency[inside]))


def jitter(parameters, fcw, mode, sources, frequency=None):
    """Output phase PSD of each source and the integrated rms jitter (s), one word and mode.

    sources: ring (rad^2/Hz of the free ring at the word, a callable of frequency), pump_on
    (flicker A and white B of the pumps' current noise while all are on), reference_jitter_s
    (rms per reference edge, buffer), filter (callable: open-loop vtune noise, V^2/Hz).
    """
    if frequency is None:
        frequency = np.logspace(math.log10(LOW), math.log10(HIGH), 400)
    divide = fcw
    gain = parameters["kvco_hz_per_v"]
    paths = linear.transfers(parameters, frequency, divide, gain)
    time_density, width = quantization(fcw, mode, frequency)
    duty = (parameters["pfd_reset_s"] + width) * REFERENCE_HZ
    flicker, white = sources["pump_on"]
    floor = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)
    buffer = sources["reference_jitter_s"] ** 2 / (REFERENCE_HZ / 2)
    densities = {
        "ring": sources["ring"](frequency) * np.abs(paths["ring"]) ** 2,
        "pump": (duty * white + duty ** 2 * flicker / frequency) * np.abs(paths["pump"]) ** 2,
        "reference": floor * np.abs(paths["reference"]) ** 2 + buffer * np.abs(paths["time"]) ** 2,
        "filter": sources["filter"](frequency) * np.abs(paths["filter"]) ** 2,
        "quantization": time_density * np.abs(paths["time"]) ** 2,
    }
    output = fcw * REFERENCE_HZ
    rms = {name: math.sqrt(integrate(frequency, value)) / (2 * math.pi * output) for name, value in densities.items()}
    total = math.sqrt(integrate(frequency, sum(densities.values()))) / (2 * math.pi * output)
    return frequency, densities, rms, total


def run(folder, header, netlist, name, text):
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return spicerun.ngspice(deck, folder, log=f"{name}.log")


def held_fits(folder, header, netlist, band, control, frequency, nodes, bias, transform=None):
    """Flicker and white fit (A, B) of the weighted phase-rate noise at each held bias point, and the
    points' phases. bias holds the kicked run's waveforms, first settled edge, period, node delays
    and sensitivity."""
    folder = Path(folder)
    for stale in folder.glob("ring_noise_*.txt"):
        stale.unlink()
    time, columns, edge, period, delays, sensitivity_at = bias
    phases_at = np.arange(BIAS_POINTS) / BIAS_POINTS
    missing = list(range(BIAS_POINTS))
    failure = None
    # a held point whose operating point fails is tried again a little later or earlier in the cycle
    for attempt, shift in enumerate((0.0, 0.5, -0.5)):
        for label in missing:
            phases_at[label] = (label + shift) / BIAS_POINTS
        voltages = bias_points(time, columns, edge, period, phases_at[missing])
        gains = [sensitivity_at(point - delays) for point in phases_at[missing]]
        try:
            deck = ring_noise_deck(band, control, frequency, nodes, voltages, gains, missing)
            run(folder, header, netlist, f"ring_noise_{attempt}", deck if transform is None else transform(deck))
        except spicerun.SimulationError as error:
            failure = error
        missing = [label for label in missing if not (folder / f"ring_noise_{label}.txt").is_file()]
        if not missing:
            break
    else:
        raise NoiseError(f"the held ring's operating point fails at bias points {missing}: {failure}")
    fits = [flicker_white(*read_spectrum(folder / f"ring_noise_{label}.txt")) for label in range(BIAS_POINTS)]
    return phases_at, fits


def ring_estimate(header, netlist, folder, band, control, frequency, transform=None, plain=False):
    """Impulse sensitivity from one kicked transient, then .noise at the cycle's bias points.

    Returns the free-running phase-rate noise of each bias point as (A, B) of A / f + B, and the
    figures of the kick run. The ring's stages are taken as alike, so every output's sensitivity
    is the kicked node's, delayed as its waveform is. transform, when given, rewrites the text of the
    held decks, for instance to hold the bias lines; plain then also fits the unchanged decks, in a
    folder of their own, as flicker_plain and white_plain.
    """
    folder = Path(folder)
    pins, stages = ring_nodes()
    probe = osc.schedule_deck([(band, control)], 13e-9, 3e-9, 8e-12)
    nodes = deck_nets(probe, pins, stages)
    flat = [node for stage in nodes for node in stage]
    kicks = kick_times(frequency)
    (folder / "isf.txt").unlink(missing_ok=True)
    run(folder, header, netlist, "isf", isf_deck(band, control, frequency, nodes, kicks))
    data = loop_analysis.read_wrdata(loop_analysis.read_text(folder / "isf.txt"))
    missing = [name for name in ["ring"] + [f"v({node})" for node in flat] if name not in data]
    if missing:
        raise NoiseError(f"isf.txt lacks {', '.join(missing)}")
    time = data["time"]
    phases, sensitivity, period = kick_shifts(time, data["ring"], kicks, frequency)
    sensitivity_at = periodic(phases, sensitivity)

    columns = [data[f"v({node})"] for node in flat]
    edges = timing.crossings(time, data["ring"], 0.0)
    edges = edges[(edges > WARM_UP) & (edges < kicks[0] - 2 * period)]
    if edges.size == 0:
        raise NoiseError("no settled cycle before the first kick")
    delays = node_delays(time, columns, edges[0], period)
    bias = (time, columns, edges[0], period, delays, sensitivity_at)
    phases_at, fits = held_fits(folder, header, netlist, band, control, frequency, nodes, bias, transform)
    result = {
        "frequency_hz": 1 / period,
        "isf_phases": phases.tolist(),
        "isf_rad_per_c": sensitivity.tolist(),
        "node_delays": delays.tolist(),
        "bias_phases": phases_at.tolist(),
        "flicker": [fit[0] for fit in fits],
        "white": [fit[1] for fit in fits],
    }
    if plain and transform is not None:
        _, fits = held_fits(folder / "plain", header, netlist, band, control, frequency, nodes, bias)
        result.update(flicker_plain=[fit[0] for fit in fits], white_plain=[fit[1] for fit in fits])
    return result


def device_decks(netlist, vdd, preset):
    """Decks for the pumps with every element on, the filter with hold released, and the reference
    buffer with its pfd load: .noise at each one's bias point, and the buffer's edges."""
    _, filter_pins = pins_of(netlist, "loop_filter")
    buffer = buffer_output()
    filter_nets = {"vctrl": "fvctrl", "vtune": "fvtune", "hold": "fhold", "vref_mid": "fmid", "vdd": "vdd"}
    nets = [filter_nets.get(pin, "0") for pin in filter_pins]
    outputs = " ".join(f"{kind}{index}" for kind in ("pu", "pub", "pd", "pdb") for index in range(4))
    half = vdd / 2
    head = [".include header.spice", ".include cells.spice", ".include root/spice/vpfd.spice",
            ".include root/spice/vcp.spice", ".include sg13g2_stdcell.spice", ".global sub!", "vsub sub! 0 0",
            "vdd vdd 0 {vdd}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    pump = ["pumps with every element's UP and DN on, code 1, vctrl held at the preset"] + head + [
        "vbref bref 0 0.2576", "xrbias bref bsense sub! rppd w=1u l=100u m=1 b=0", "vbsense bsense 0 0",
        "fbias vdd ibias_cp vbsense 1", "vcode0 code0 0 {vdd}", "vcode1 code1 0 0",
        "von on 0 {vdd}", "voff off 0 0",
        "xcp on on on on off off off off on on on on off off off off code0 code1 ibias_cp pvctrl vdd 0 vcp",
        f"vpump pump_hold 0 dc {preset:.6f} ac 1", "vpsense pvctrl pump_hold 0", "bpump pump_noise 0 v=i(vpsense)"
    ] + control + [f"noise v(pump_noise) vpump {NOISE_SWEEP}", "setplot previous",
                   "wrdata pump_noise.txt onoise_spectrum", ".endc", ".end"]
    loop_filter = ["loop filter with hold low and a noiseless DC path on vctrl"] + head + [
        " ".join(["xfilter"] + nets + ["loop_filter"]), "vfhold fhold 0 0", f"vfmid fmid 0 dc {half:.6f} ac 1",
        "rfdc fvctrl fmid 1e12 noisy=0"
    ] + control + [f"noise v(fvtune) vfmid {NOISE_SWEEP}", "setplot previous",
                   "wrdata filter_noise.txt onoise_spectrum", ".endc", ".end"]
    reference = ["reference buffer from a 50 ohm source, the pfds held in reset as its load"] + head + [
        "vrefin refsrc 0 dc 0 ac 1 pulse(0 {vdd} 1n 100p 100p 2n 4n)", "rref refsrc ref 50", "vfb fb 0 0",
        "vpfdhold phold 0 {vdd}", f"xpfd ref fb fb fb fb phold {outputs} vdd 0 vpfd"
    ] + control + [
        f"dc vrefin {0.3 * vdd:.4f} {0.7 * vdd:.4f} 2m", f"meas dc trip when v(xpfd.{buffer})={half:.6f} cross=1",
        "alter vrefin dc = $&trip", f"noise v(xpfd.{buffer}) vrefin dec 10 1k 100g", "setplot previous",
        "wrdata buffer_noise.txt inoise_spectrum", "tran 1p 3n",
        f"meas tran in_low when v(ref)={0.4 * vdd:.6f} rise=1",
        f"meas tran in_high when v(ref)={0.6 * vdd:.6f} rise=1",
        f"meas tran out_low when v(xpfd.{buffer})={0.2 * vdd:.6f} rise=1",
        f"meas tran out_high when v(xpfd.{buffer})={0.8 * vdd:.6f} rise=1",
        f"let input_slew = {0.2 * vdd:.6f} / (in_high - in_low)", "let output_rise = out_high - out_low",
        "print input_slew output_rise", ".endc", ".end"]
    return {"pump_noise": pump, "filter_noise": loop_filter, "buffer_noise": reference}


def pins_of(netlist, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", re.sub(r"\n\+", " ", netlist))
    if not match:
        raise NoiseError(f"the netlist has no subcircuit {name}")
    return name, match.group(1).split()


def buffer_output():
    """The net that the reference buffer drives inside vpfd."""
    for line in VPFD.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] == "ref_buf":
            return tokens[2]
    raise NoiseError("spice/vpfd.spice has no ref_buf instance")


def device_estimate(header, netlist, folder, preset):
    """Pump current noise while on (A, B of A / f + B, in A^2/Hz), the filter's open-loop vtune
    noise (frequency, V^2/Hz) and the buffer's rms jitter per reference edge (s).

    The buffer's jitter is its input-referred noise at the switching point, integrated up to the
    bandwidth that its own output edge shows, over the input's slew.
    """
    folder = Path(folder)
    for stale in folder.glob("*_noise.txt"):
        stale.unlink()
    vdd = float(re.findall(r"(?im)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header)[-1])
    printed = {}
    for name, lines in device_decks(netlist, vdd, preset).items():
        printed.update(spicerun.values(run(folder, header, netlist, name, "\n".join(lines) + "\n")))
    missing = [name for name in ("input_slew", "output_rise") if name not in printed]
    if missing:
        raise NoiseError(f"the buffer deck printed no {', '.join(missing)}")
    if printed["input_slew"] <= 0 or printed["output_rise"] <= 0:
        raise NoiseError("the reference buffer's edges do not rise")
    filter_frequency, filter_density = read_spectrum(folder / "filter_noise.txt")
    buffer_frequency, buffer_density = read_spectrum(folder / "buffer_noise.txt", "inoise_spectrum")
    corner = 0.35 / printed["output_rise"]
    inside = buffer_frequency <= corner
    if inside.sum() < 3:
        raise NoiseError("the buffer's noise sweep holds too few points below its bandwidth")
    variance = float(np.trapezoid(buffer_density[inside], buffer_frequency[inside]))
    return {
        "pump_on": flicker_white(*read_spectrum(folder / "pump_noise.txt")),
        "filter_hz": filter_frequency.tolist(),
        "filter_v2_per_hz": filter_density.tolist(),
        "reference_jitter_s": math.sqrt(variance) / printed["input_slew"],
    }


def interpolated(frequency, density):
    """A callable PSD, interpolated in log-log between the .noise sweep's points."""
    frequency, density = np.log(np.asarray(frequency, dtype=float)), np.log(np.asarray(density, dtype=float))
    return lambda at: np.exp(np.interp(np.log(np.asarray(at, dtype=float)), frequency, density))


def ring_density(ring, output_hz, flicker=True):
    """The free ring's phase PSD at output_hz, scaled as the square of frequency from the kicked run.

    The held points give the ring's own devices, with their flicker at its upper bound, and a ring
    with fm_hz adds the bias lines' frequency noise over f squared. Without flicker the held points'
    flicker is left out, which bounds the estimate from below.
    """
    scale = (output_hz / ring["frequency_hz"]) ** 2
    shares = ring["flicker"] if flicker else [0.0] * len(ring["flicker"])
    lines = interpolated(ring["fm_hz"], ring["fm_hz2_per_hz"]) if "fm_hz" in ring else None

    def density(frequency):
        frequency = np.asarray(frequency, dtype=float)
        own = ring_phase_noise(shares, ring["white"], frequency)
        return scale * (own if lines is None else own + lines(frequency) / frequency ** 2)
    return density


def bias_lines(vco_text=None):
    """Inner nets that the V-to-I drives and every ring stage takes, in the V-to-I's pin order."""
    text = re.sub(r"\n\+", " ", VCO.read_text() if vco_text is None else vco_text)
    body = re.search(r"(?ims)^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise NoiseError("the oscillator text has no subcircuit vco")
    pins = set(body.group(1).split())
    instances = [line.split() for line in body.group(2).splitlines() if line.strip().lower().startswith("x")]
    converters = [tokens for tokens in instances if tokens[-1] == "vtoi"]
    stages = [tokens for tokens in instances if tokens[-1] == "ring_stage"]
    if len(converters) != 1 or not stages:
        raise NoiseError("the oscillator needs one vtoi instance and its ring stages")
    shared = set.intersection(*(set(tokens[1:-1]) for tokens in stages)) - pins
    lines = [net for net in converters[0][1:-1] if net in shared]
    if not lines:
        raise NoiseError("the V-to-I drives no net that every ring stage takes")
    return lines


def probe_vco(lines, sources, vco_text=None, held=False):
    """The oscillator with a source on each bias line between the V-to-I and the stages.

    In series (held False) a source of sources[net] moves the line by its value. Held, the line
    is driven from ground at that value, so no noise of the V-to-I reaches the stages.
    """
    text = re.sub(r"\n\+", " ", VCO.read_text() if vco_text is None else vco_text)
    out = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] == "vtoi":
            out.append(" ".join([tokens[0]] + [f"{net}_vtoi" if net in lines else net for net in tokens[1:-1]]
                                + [tokens[-1]]))
            out += [f"vprobe_{net} {net} {'0' if held else net + '_vtoi'} {sources[net]}" for net in lines]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def with_probe(deck, probe):
    """An oscillator deck with the probed oscillator in place of its include."""
    if deck.count(VCO_INCLUDE) != 1:
        raise NoiseError(f"the oscillator deck does not include the oscillator once ({VCO_INCLUDE})")
    return deck.replace(VCO_INCLUDE, probe)


def replace_control(deck, block):
    deck, count = re.subn(r"(?ms)^\.control.*?^\.endc", lambda _match: "\n".join(block), deck)
    if count != 1:
        raise NoiseError("the oscillator deck has no control block to replace")
    return deck


def line_steps_deck(band, control, lines, deltas):
    """One run at one band and control voltage: a segment at rest, then one per line moved by its delta."""
    segments = len(lines) + 1
    deck = osc.schedule_deck([(band, control)] * segments, LINE_SEGMENT, LINE_SETTLE, LINE_STEP)
    sources = {}
    for index, net in enumerate(lines):
        levels = [f"{deltas[net]:.6g}" if segment == index + 1 else "0" for segment in range(segments)]
        sources[net] = osc.pwl(levels, LINE_SEGMENT, LINE_RAMP)
    deck = with_probe(deck, probe_vco(lines, sources))
    stop = segments * LINE_SEGMENT
    return replace_control(deck, [
        ".control", "set num_threads=1", f"tran {LINE_STEP * 1e12:.4f}p {stop * 1e9:.4f}n 0 {LINE_STEP * 1e12:.4f}p",
        "set wr_singlescale", "set wr_vecnames", "wrdata line_steps.txt v(outp)-v(outn)", ".endc"])


def line_gains(time, ring, lines, deltas, segment=None, settle=None):
    """Static gain of the ring's frequency from each line (Hz/V) and its frequency at rest (Hz)."""
    segment, settle = segment or LINE_SEGMENT, settle or LINE_SETTLE
    frequencies = [osc.frequency(time, ring, index * segment + settle, (index + 1) * segment)
                   for index in range(len(lines) + 1)]
    gains = {net: (frequencies[index + 1] - frequencies[0]) / deltas[net] for index, net in enumerate(lines)}
    return gains, frequencies[0]


def line_fm_deck(band, control, lines, gains):
    """.noise at the oscillator's operating point of the lines' sum weighted by their gains (Hz)."""
    deck = osc.schedule_deck([(band, control)], LINE_SEGMENT, LINE_SETTLE, LINE_STEP)
    deck = with_probe(deck, probe_vco(lines, {net: "dc 0" for net in lines}))
    # the deck's vtune resistor stands in for the filter, whose noise is counted apart
    deck, count = re.subn(r"(?im)^(r\w*\s+(?:\S+\s+vtune|vtune\s+\S+)\s+\S+)\s*$", r"\1 noisy=0", deck)
    if count != 1:
        raise NoiseError("the oscillator deck has no single vtune resistor")
    weighted = "+".join(f"{gains[net]:.6e}*v(xvco.{net})" for net in lines)
    extra = [f"bfm fm 0 v={weighted}", "vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k noisy=0"]
    deck = deck.replace(".control", "\n".join(extra) + "\n.control", 1)
    return replace_control(deck, [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
                                  "print " + " ".join(f"v(xvco.{net})" for net in lines),
                                  f"noise v(fm) vnoisein {NOISE_SWEEP}", "setplot previous",
                                  "wrdata line_fm.txt onoise_spectrum", ".endc"])


def printed_lines(text, lines):
    """The lines' operating point voltages from what the deck printed."""
    found = spicerun.values(re.sub(r"v\(xvco\.(\w+)\)", r"line_\1", text))
    missing = [net for net in lines if f"line_{net}" not in found]
    if missing:
        raise NoiseError(f"the run printed no voltage for {', '.join(missing)}")
    return {net: found[f"line_{net}"] for net in lines}


def line_estimate(header, netlist, folder, band, control):
    """The V-to-I's noise through the bias lines: the ring's static gain from each line (Hz/V),
    the lines' voltages, and the frequency noise of their weighted sum from .noise (Hz^2/Hz).

    The lines move slowly against the ring's cycle, so their noise acts through the static gains,
    and the correlation between the lines that one V-to-I device gives is kept.
    """
    folder = Path(folder)
    for stale in ("line_steps.txt", "line_fm.txt"):
        (folder / stale).unlink(missing_ok=True)
    lines = bias_lines()
    deltas = {net: LINE_DELTAS.get(net, LINE_DELTA) for net in lines}
    run(folder, header, netlist, "line_steps", line_steps_deck(band, control, lines, deltas))
    data = loop_analysis.read_wrdata(loop_analysis.read_text(folder / "line_steps.txt"))
    columns = [name for name in data if name != "time"]
    if len(columns) != 1:
        raise NoiseError("line_steps.txt should hold one ring column")
    gains, rest_hz = line_gains(data["time"], data[columns[0]], lines, deltas)
    voltages = printed_lines(run(folder, header, netlist, "line_fm", line_fm_deck(band, control, lines, gains)),
                             lines)
    frequency, density = read_spectrum(folder / "line_fm.txt")
    return {"lines": lines, "gains_hz_per_v": gains, "voltages_v": voltages, "rest_hz": rest_hz,
            "fm_hz": frequency.tolist(), "fm_hz2_per_hz": density.tolist()}


def held_lines(lines):
    """A deck transform that holds every bias line at its operating point."""
    probe = probe_vco(lines["lines"], {net: f"dc {value:.6f}" for net, value in lines["voltages_v"].items()},
                      held=True)
    return lambda deck: with_probe(deck, probe)


def ring_with_lines(header, netlist, folder, band, control, frequency, plain=False):
    """The ring's estimate with the V-to-I taken through its bias lines and the held points taken with
    the lines held, so that each noise source is counted once."""
    folder = Path(folder)
    lines = line_estimate(header, netlist, folder / "lines", band, control)
    ring = ring_estimate(header, netlist, folder, band, control, frequency, transform=held_lines(lines),
                         plain=plain)
    ring.update({key: lines[key] for key in ("fm_hz", "fm_hz2_per_hz")})
    ring["lines"] = {key: lines[key] for key in ("lines", "gains_hz_per_v", "voltages_v", "rest_hz")}
    return ring
