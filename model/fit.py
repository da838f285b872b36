"""Model parameters from short block runs at one corner; each fit takes the corner header, the cells and a run folder."""

import re
import string
from pathlib import Path

import numpy as np

from bench import mmd, osc, pfdcp, sel_measure, spicerun, timing

ROOT = Path(__file__).resolve().parent.parent
PFD_DECK = ROOT / "model" / "pfd_fit.sp"
SELECTOR_DECK = ROOT / "bench" / "sel_tran.sp"
PUMP_DECK = ROOT / "bench" / "cp_dc.sp"
LOGIC_TOP = ROOT / "rtl" / "atrova_digital.sv"
REFERENCE_PERIOD = 10e-9
CODE = 1
CODES = 4
BANDS = 8
OSC_STEP = 8e-12

# feedback source offsets from the reference pulse start, one a cycle; the first two settle
PFD_SCHEDULE_PS = (100, 100, 300, -100, 200, 0, 100)
PFD_SETTLE = 2
PULSE_START = 2e-9
SELECTOR_EVENTS = 4
# middle of R1 against its ends in the boost switch's fit (V)
BOOST_STEP = 10e-3


class FitError(RuntimeError):
    pass


def header_value(header, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", header)
    if not found:
        raise FitError(f"the corner header sets no {name}")
    return float(found[-1])


def header_temperature(header):
    found = re.findall(r"(?im)^\.temp\s+([-+0-9.eE]+)\s*$", header)
    if not found:
        raise FitError("the corner header sets no temperature")
    return float(found[-1])


def fresh(folder, header, netlist, patterns):
    """Prepare a run folder and delete what an earlier run of its deck left there."""
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    for pattern in patterns:
        for stale in folder.glob(pattern):
            stale.unlink()
    return folder


def fit_oscillator(header, netlist, folder):
    """Tuning table (Hz, one row a band at the window's low end, centre and high end) and the window."""
    # the oscillator bench's own table run times each point over a few of its periods, so band 0's
    # low end keeps enough edges at ss, where it runs below 1 GHz
    table, (low, high), *_ = osc.measure_table(header, netlist, folder)
    table = np.asarray(table, dtype=float)
    osc.gains(table, low, high)
    return {"table_hz": table.tolist(), "window_v": [low, high]}


def fit_supply(header, netlist, folder, band, control, step_h=0.05, step_l=0.03):
    """Static gains of the ring from vddh and from vdd (Hz/V) at one band and control voltage."""
    folder = Path(folder)
    temperature = header_temperature(header)
    vddh, vdd = header_value(header, "vddh"), header_value(header, "vdd")
    point = [(band, control)]

    def run(name, text, conditions=None):
        return osc.measure_points(text, netlist, folder / name, point, osc.TABLE_SEGMENT, osc.TABLE_SETTLE,
                                  OSC_STEP, conditions)[0]

    nominal = run("nominal", header)
    raised_h = run("vddh", header, (temperature, vddh + step_h))
    raised = re.sub(r"(?im)^\.param\s+vdd\s*=.*$", f".param vdd={vdd + step_l:g}", header)
    raised_l = run("vdd", raised)
    return {"kvddh_hz_per_v": (raised_h - nominal) / step_h, "kvdd_hz_per_v": (raised_l - nominal) / step_l}


def fit_pump(header, netlist, folder, code=CODE):
    """Each element's UP and DN current against vctrl, from the pump's DC sweeps."""
    folder = fresh(folder, header, netlist, ["cp_dc_*.txt"])
    text = spicerun.ngspice(PUMP_DECK, folder)
    curves = [pfdcp.pump_currents(folder, code, element) for element in range(4)]
    vctrl = curves[0][0]
    for other in curves[1:]:
        if other[0].shape != vctrl.shape or np.abs(other[0] - vctrl).max() > 1e-9:
            raise FitError("the elements' sweeps differ")
    return {
        "pump_vctrl_v": vctrl.tolist(),
        "pump_up_a": [curve[1].tolist() for curve in curves],
        "pump_dn_a": [curve[2].tolist() for curve in curves],
        "ibias_cp_a": spicerun.values(text).get("ibias_ua", float("nan")) * 1e-6,
    }


def band_codes(text=None):
    """Pump code of each band, band 0 first, from the logic's BAND_CP_CODES."""
    text = LOGIC_TOP.read_text() if text is None else text
    found = re.findall(r"BAND_CP_CODES\s*=\s*16'h([0-9a-fA-F]{4})\b", text)
    if len(found) != 1:
        raise FitError("the logic's top sets no single 16-bit BAND_CP_CODES")
    table = int(found[0], 16)
    return [(table >> (2 * band)) & 3 for band in range(BANDS)]


def code_gains(pump_folder, parameters):
    """Charge gain of the four pumps at each code (A): the parameters' own at CODE, the others in the
    ratio of the DC sweeps' currents at the preset."""
    at = parameters["vtune_preset_v"]
    currents = []
    for code in range(CODES):
        curves = [pfdcp.pump_currents(pump_folder, code, element) for element in range(4)]
        currents.append(sum(np.interp(at, vctrl, up) + np.interp(at, vctrl, dn) for vctrl, up, dn, _ in curves))
    return [parameters["pump_gain_a"] * value / currents[CODE] for value in currents]


def with_code(parameters, gain):
    """Parameters with every element current scaled to a charge gain of gain (A)."""
    scale = gain / parameters["pump_gain_a"]
    return dict(parameters, pump_gain_a=gain, icp_up_a=[value * scale for value in parameters["icp_up_a"]],
                icp_dn_a=[value * scale for value in parameters["icp_dn_a"]])


def pump_at(pump, vctrl):
    """Element UP and DN currents at one control voltage, from fit_pump's curves."""
    grid = np.asarray(pump["pump_vctrl_v"], dtype=float)
    if not grid[0] <= vctrl <= grid[-1]:
        raise FitError(f"vctrl {vctrl:.3f} V lies outside the pump's sweep")
    up = [float(np.interp(vctrl, grid, curve)) for curve in pump["pump_up_a"]]
    dn = [float(np.interp(vctrl, grid, curve)) for curve in pump["pump_dn_a"]]
    return up, dn


def feedback_source(offsets, supply_name="{vdd}"):
    """PWL of 0.6 ns feedback pulses with 100 ps edges, starting offsets[k] after reference pulse k."""
    points = ["0 0"]
    for cycle, offset in enumerate(offsets):
        start = PULSE_START + cycle * REFERENCE_PERIOD + offset * 1e-12
        for time, level in ((start, "0"), (start + 100e-12, supply_name), (start + 700e-12, supply_name),
                             (start + 800e-12, "0")):
            points.append(f"{time * 1e9:.4f}n {level}")
    return "pwl(" + " ".join(points) + ")"


def pfd_records(table, supply, starts):
    """Per reference pulse: feedback error from the pulse start, net charge, UP and DN overlap."""
    time = table["time"]
    level = supply / 2
    feedback = timing.crossings(time, table["v(fb0)"], level)
    up = pfdcp.pulses(time, table["v(up0)"], level)
    down = pfdcp.pulses(time, table["v(dn0)"], level)
    current = table["i(vmeter)"]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    records = []
    for start in starts:
        near = feedback[np.abs(feedback - start) < 0.4 * REFERENCE_PERIOD]
        if near.size != 1:
            raise FitError(f"{near.size} feedback edges near {start * 1e9:.1f} ns")
        window = (start - 0.4 * REFERENCE_PERIOD, start + 0.6 * REFERENCE_PERIOD)
        if window[1] > time[-1]:
            raise FitError("the run ends inside a measured cycle")
        net = np.interp(window[1], time, charge) - np.interp(window[0], time, charge)
        pulse_up = pfdcp.pulse_in(up, start - 0.2e-9, start + 2e-9)
        pulse_down = pfdcp.pulse_in(down, start - 0.2e-9, start + 2e-9)
        if pulse_up is None or pulse_down is None:
            raise FitError(f"no UP or DN pulse near {start * 1e9:.1f} ns: the pfd is not resetting through both")
        overlap = min(pulse_up[1], pulse_down[1]) - max(pulse_up[0], pulse_down[0])
        records.append((near[0] - start, net, overlap))
    return np.array(records)


def pfd_figures(records):
    """Static offset (s), charge gain (A) and reset overlap (s) from pfd_records."""
    records = np.asarray(records, dtype=float)
    if records.ndim != 2 or records.shape[0] < 3 or records.shape[1] != 3:
        raise FitError("at least three measured cycles are needed")
    if not np.all(np.isfinite(records)):
        raise FitError("the pfd records hold values that are not numbers")
    error, charge, overlap = records.T
    if np.ptp(error) < 100e-12:
        raise FitError("the feedback errors span less than 100 ps")
    gain, intercept = np.polyfit(error, charge, 1)
    if gain <= 0:
        raise FitError(f"the net charge falls as the feedback comes later (gain {gain * 1e6:.1f} uA): "
                       "up and dn are swapped")
    offset = -intercept / gain
    if not error.min() < offset < error.max():
        raise FitError(f"the balance at {offset * 1e12:.0f} ps lies outside the errors run")
    if np.any(overlap <= 0):
        raise FitError("a cycle has no overlap of UP and DN")
    nearest = np.argsort(np.abs(error - offset))[:2]
    return {"static_offset_s": float(offset), "pump_gain_a": float(gain),
            "pfd_reset_s": float(np.mean(overlap[nearest]))}


def fit_pfd(header, netlist, folder, code=CODE):
    """Static offset (reference pulse start to feedback edge at zero net charge), charge gain and reset overlap.

    The vector pfd drives the vector pump, one feedback edge for all four elements, as in the
    pfd and pump benches, so the offset holds the reference buffer's delay and the ramp's midpoint.
    """
    folder = fresh(folder, header, netlist, ["pfd_fit.txt"])
    stop = PULSE_START + len(PFD_SCHEDULE_PS) * REFERENCE_PERIOD
    text = string.Template(PFD_DECK.read_text()).substitute(
        feedback=feedback_source(PFD_SCHEDULE_PS), stop=f"{stop * 1e9:.3f}n",
        code0="'vdd'" if code & 1 else "0", code1="'vdd'" if code >> 1 & 1 else "0")
    (folder / PFD_DECK.name).write_text(text)
    spicerun.ngspice(folder / PFD_DECK.name, folder)
    table = pfdcp.read_table(folder / "pfd_fit.txt", ["time", "v(fb0)", "v(up0)", "v(dn0)", "i(vmeter)"])
    starts = PULSE_START + REFERENCE_PERIOD * np.arange(PFD_SETTLE, len(PFD_SCHEDULE_PS))
    return pfd_figures(pfd_records(table, header_value(header, "vdd"), starts))


def selector_deck(frequency, events=SELECTOR_EVENTS):
    """The selector bench's deck at one clock frequency and with fewer modulus events."""
    text = SELECTOR_DECK.read_text()
    text, loops = re.subn(r"(?m)^foreach frequency .*$", f"foreach frequency {frequency:.6g}", text)
    text, stops = re.subn(r"(?m)^(\s*let tstop = 1n \+ )\d+(\*8\*period.*)$", rf"\g<1>{events + 2}\g<2>", text)
    if loops != 1 or stops != 1:
        raise FitError(f"{SELECTOR_DECK.name} lost its frequency loop or its stop time")
    return text


def fit_selector(header, netlist, folder, frequency=2.43e9):
    """Ring edge to feedback edge (s) through the selector's flops, converters and muxes, the
    quarter-step spacing error and the feedback edge's rise or fall time."""
    folder = fresh(folder, header, netlist, ["sel_tran_*"])
    deck = folder / SELECTOR_DECK.name
    deck.write_text(selector_deck(frequency))
    spicerun.ngspice(deck, folder)
    names = ["clk", "mod", "lead", "lag", "vdd"] + [f"fb{i}" for i in range(4)] + [f"sel{i}" for i in range(4)]
    table = sel_measure.read_table(folder / f"sel_tran_{frequency / 1e6:g}", names)
    figures = sel_measure.selector_figures(table, 1 / frequency)
    return {"selector_delay_s": figures["clk_to_fb_ps"] * 1e-12, "spacing_error_s": figures["spacing_err_ps"] * 1e-12,
            "feedback_edge_s": max(figures["fb_rise_ps"], figures["fb_fall_ps"]) * 1e-12}


def subcircuit(netlist, name):
    """Instance lines of one subcircuit in a netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise FitError(f"the netlist has no subcircuit {name}")
    pins = match.group(1).split()
    lines = [line.strip() for line in match.group(2).splitlines()
             if line.strip() and not line.lstrip().startswith(("*", "."))]
    return pins, lines


def instance(line):
    """(name, nodes, cell, parameters) of an X line."""
    tokens = line.split()
    first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    return tokens[0], tokens[1:first - 1], tokens[first - 1], " ".join(tokens[first:])


def filter_parts(netlist):
    """Resistors and capacitors of the loop filter by role, R1's pieces in order from vctrl, and C1's node."""
    pins, lines = subcircuit(netlist, "loop_filter")
    if pins[:4] != ["vctrl", "vtune", "hold", "vref_mid"]:
        raise FitError(f"loop_filter's pins are {pins}, not vctrl vtune hold vref_mid first")
    resistors, capacitors = [], []
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        name, nodes, cell, params = instance(line)
        if cell == "rppd":
            resistors.append((name, nodes[:2], line))
        elif cell in ("cap_cmim", "cparasitic"):
            capacitors.append((name, nodes[:2], line))
    ground = pins[5] if len(pins) > 5 else "vss"
    series = [part for part in resistors if set(part[1]) == {"vctrl", "vtune"}]
    if len(series) != 1:
        raise FitError("loop_filter needs one resistor from vctrl to vtune")
    loaded = {net for part in capacitors for net in part[1]} - {ground}

    # R1 runs from vctrl through bare nodes until the first node with a capacitor, which is C1's
    chain, node = [], "vctrl"
    while True:
        onward = [part for part in resistors if node in part[1] and part is not series[0] and part not in chain]
        if len(onward) != 1:
            raise FitError(f"loop_filter needs one resistor on from {node} towards C1, not {len(onward)}")
        chain.append(onward[0])
        node = [net for net in onward[0][1] if net != node][0]
        if node in loaded or node in ("vtune", ground):
            break
    roles = {"r1": chain, "r3": series, "c1": [], "c2": [], "c3": []}
    for part in capacitors:
        ends = set(part[1])
        if ground not in ends:
            raise FitError(f"{part[0]} does not go to {ground}")
        other = (ends - {ground}).pop()
        role = {node: "c1", "vctrl": "c2", "vtune": "c3"}.get(other)
        if role is None:
            raise FitError(f"{part[0]} sits on {other}, which is no filter node")
        roles[role].append(part)
    if not roles["c1"] or not roles["c3"]:
        raise FitError("loop_filter has no capacitor on C1's node or on vtune")
    return roles, node


def boost_nodes(roles, node):
    """Both ends of the piece of R1 next to C1, which the boost switch shorts."""
    if len(roles["r1"]) < 2:
        raise FitError("R1 is one piece, so the cell has no node for a boost switch")
    ends = roles["r1"][-1][1]
    return [net for net in ends if net != node][0], node


def filter_deck(netlist, vdd, step=BOOST_STEP):
    """One deck that measures every filter part alone (R from a DC current, C from an AC current),
    the hold switches' on-resistance in the whole cell, and the boost switch in two more cells."""
    roles, node = filter_parts(netlist)
    pins, _ = subcircuit(netlist, "loop_filter")
    if "boost" not in pins:
        raise FitError(f"loop_filter's pins are {pins}, with no boost")
    middle, _ = boost_nodes(roles, node)
    lines, measures = [], []
    for role, parts in roles.items():
        for index, (name, nodes, line) in enumerate(parts):
            net = f"{role}_{index}"
            rest = line.split()[len(nodes) + 1:]
            lines.append(" ".join([f"x{net}", net, "0"] + nodes[2:] + rest))
            lines.append(f"v{net} drive_{net} 0 dc 0.1 ac 1")
            lines.append(f"vsense_{net} drive_{net} {net} 0")
            measures.append(net)

    # the cell held with boost low, as the logic drives it. Currents into vctrl and into C1's node
    # give the hold switches.
    outside = {"vctrl": "cell_vctrl", "vtune": "cell_vtune", "hold": "cell_hold", "vref_mid": "cell_mid",
               "vdd": "cell_vdd", "boost": "0"}
    nets = [outside.get(pin, "0") for pin in pins]
    lines += [" ".join(["xcell"] + nets + ["loop_filter"]), f"vcell_vdd cell_vdd 0 {vdd:g}",
              f"vcell_hold cell_hold 0 {vdd:g}", f"vcell_mid cell_mid 0 {vdd / 2:g}",
              "icell_a 0 cell_vctrl dc 0", f"icell_b 0 xcell.{node} dc 0"]

    # boost cells with hold low. vctrl and C1's node sit half a step below vdd/2 and R1's middle
    # half a step above, so the switch's current is the difference of C1's sources in the two.
    low, high = vdd / 2 - step / 2, vdd / 2 + step / 2
    for state, level in (("on", "cell_vdd"), ("off", "0")):
        outside = {"vctrl": f"{state}_vctrl", "vtune": f"{state}_vtune", "hold": "0", "vref_mid": "cell_mid",
                   "vdd": "cell_vdd", "boost": level}
        nets = [outside.get(pin, "0") for pin in pins]
        lines += [" ".join([f"xboost_{state}"] + nets + ["loop_filter"]),
                  f"v{state}_vctrl {state}_vctrl 0 {low:.6g}", f"v{state}_c1 xboost_{state}.{node} 0 {low:.6g}",
                  f"v{state}_middle xboost_{state}.{middle} 0 {high:.6g}"]
    deck = ["loop filter parts alone, the hold switches and the boost switch", ".include header.spice",
            ".include cells.spice", ".global sub!", "vsub sub! 0 0"] + lines + [".control", "set num_threads=1", "op"]
    deck += [f"let i_{net} = i(vsense_{net})" for net in measures if net.startswith("r")]
    deck += [f"print i_{net}" for net in measures if net.startswith("r")]
    deck += [f"let boost_{state}_{end} = i(v{state}_{end})" for state in ("on", "off") for end in ("c1", "vctrl")]
    deck += ["print " + " ".join(f"boost_{state}_{end}" for state in ("on", "off") for end in ("c1", "vctrl"))]
    for run, change in enumerate(("", "alter icell_a dc = 1e-6", "alter icell_a dc = 0\nalter icell_b dc = 1e-6")):
        if change:
            deck += [change, "op"]
        deck += [f"let held_a{run} = v(cell_vctrl)", f"let held_b{run} = v(xcell.{node})",
                 f"print held_a{run} held_b{run}"]
    deck += ["ac lin 1 1meg 1meg"]
    deck += [f"let c_{net} = imag(i(vsense_{net})) / (2 * pi * 1e6)" for net in measures if net.startswith("c")]
    deck += [f"print c_{net}" for net in measures if net.startswith("c")]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n", roles


def switches(impedance):
    """On-resistance of the vctrl switch and of C1's switch from the 2 x 2 impedance of the held cell."""
    conductance = np.linalg.inv(np.asarray(impedance, dtype=float))
    through = -conductance[0, 1]
    to_vctrl, to_c1 = conductance[0, 0] - through, conductance[1, 1] - through
    if through <= 0 or to_vctrl <= 0 or to_c1 <= 0:
        raise FitError("the held filter does not look like two switches and R1")
    return 1 / to_vctrl, 1 / to_c1


def boost_switch(printed, step=BOOST_STEP):
    """On-resistance of the boost switch and both pieces of R1 in the cell (ohm), from the boost cells' currents."""
    names = [f"boost_{state}_{end}" for state in ("on", "off") for end in ("c1", "vctrl")]
    missing = [name for name in names if name not in printed]
    if missing:
        raise FitError(f"the boost cells printed no {', '.join(missing)}")
    on_c1, on_vctrl, off_c1, off_vctrl = (printed[name] for name in names)
    if not all(np.isfinite([on_c1, on_vctrl, off_c1, off_vctrl])):
        raise FitError("the boost cells printed values that are not numbers")
    through = on_c1 - off_c1
    if off_c1 <= 0 or off_vctrl <= 0 or on_vctrl <= 0 or through <= 0:
        raise FitError("the boost switch or a piece of R1 conducts the wrong way, or boost does not close it")
    return {"ron_boost_ohm": step / through, "r1_c1_ohm": step / off_c1, "r1_vctrl_ohm": step / off_vctrl}


def fit_filter(header, netlist, folder):
    """R1, C1, C2, R3 and C3 of the loop filter at the corner, each part simulated with the kit's
    models, the on-resistance of both hold switches and of the boost switch at vdd/2."""
    folder = fresh(folder, header, netlist, [])
    text, roles = filter_deck(netlist, header_value(header, "vdd"))
    deck = folder / "filter_fit.sp"
    deck.write_text(text)
    printed = spicerun.values(spicerun.ngspice(deck, folder))
    result = {}
    for role, parts in roles.items():
        total = 0.0
        for index in range(len(parts)):
            net = f"{role}_{index}"
            if role.startswith("r"):
                current = printed.get(f"i_{net}")
                if current is None or current <= 0:
                    raise FitError(f"no current through {parts[index][0]}")
                total += 0.1 / current
            else:
                value = printed.get(f"c_{net}")
                if value is None or value <= 0:
                    raise FitError(f"no capacitance from {parts[index][0]}")
                total += value
        result[f"{role}_{'ohm' if role.startswith('r') else 'f'}"] = total
    held = [f"held_{node}{run}" for run in range(3) for node in "ab"]
    missing = [name for name in held if name not in printed]
    if missing:
        raise FitError(f"the held cell printed no {', '.join(missing)}")
    a0, b0, a1, b1, a2, b2 = (printed[name] for name in held)
    result["ron_vctrl_ohm"], result["ron_c1_ohm"] = switches([[(a1 - a0) * 1e6, (a2 - a0) * 1e6],
                                                              [(b1 - b0) * 1e6, (b2 - b0) * 1e6]])
    cell = boost_switch(printed)
    result["ron_boost_ohm"] = cell["ron_boost_ohm"]
    result["r1_c1_ohm"] = cell["r1_c1_ohm"]
    return result


def sheet_values(netlist, corner="typ"):
    """R and C of the filter from its drawn sizes and the kit's nominal sheet values, for a check."""
    sheet = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}[corner]
    roles, _ = filter_parts(netlist)
    result = {}
    for role, parts in roles.items():
        total = 0.0
        for _, _, line in parts:
            params = dict(re.findall(r"(\w+)=([-+0-9.eE]+\w*)", line))
            number = {key.lower(): spice_number(value) for key, value in params.items()}
            if role.startswith("r"):
                total += sheet * number["l"] / number["w"] / number.get("m", 1.0)
            elif "c" in number:
                total += number["c"]
            else:
                total += 1.5e-3 * number["w"] * number["l"] * number.get("m", 1.0)
        result[f"{role}_{'ohm' if role.startswith('r') else 'f'}"] = total
    return result


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise FitError(f"{text!r} is not a number")
    return float(match.group(1)) * osc.scale(match.group(2), text)


def parameters(pump, pfd, loop_filter, selector, ring_hz, kvco_hz_per_v, vtune_preset_v, divider=None,
               supply=None, window=None):
    """The model's parameters for one band and preset, from the fits' results.

    The element currents are the DC sweep's at the preset, scaled together so that their sum
    matches the charge gain of the pfd run, because switching adds charge to short pulses.
    """
    up, dn = pump_at(pump, vtune_preset_v)
    scale = pfd["pump_gain_a"] / (0.5 * (sum(up) + sum(dn)))
    chosen = {
        "ring_hz": float(ring_hz), "kvco_hz_per_v": float(kvco_hz_per_v), "vtune_preset_v": float(vtune_preset_v),
        "icp_up_a": [value * scale for value in up], "icp_dn_a": [value * scale for value in dn],
        "pump_gain_a": pfd["pump_gain_a"], "pump_scale": scale,
        "pfd_reset_s": pfd["pfd_reset_s"], "static_offset_s": pfd["static_offset_s"],
        "selector_delay_s": selector["selector_delay_s"],
    }
    if divider:
        chosen["divider_delay_s"] = float(divider["divider_delay_s"])
    chosen.update({key: float(value) for key, value in loop_filter.items()})
    if supply:
        chosen.update({key: float(value) for key, value in supply.items()})
    if window:
        chosen["window_v"] = [float(value) for value in window]
    return chosen


def fit_divider(header, netlist, folder, frequency=2.43e9, cycles=4):
    """Ring edge to modulus edge (s) of the divider's first cell, from its own deck at ratio 16."""
    folder = fresh(folder, header, netlist, [mmd.WAVE])
    (folder / mmd.STATES).write_text(mmd.state_table([16]))
    stop = mmd.SETTLE + (cycles * 16 + 20) / frequency
    deck = folder / "mmd_run.sp"
    deck.write_text(mmd.deck_text(frequency, 20e-12, stop))
    spicerun.ngspice(deck, folder)
    figures, errors, _, _ = mmd.analyse(mmd.read_wave(folder / mmd.WAVE), header_value(header, "vdd"),
                                        settle=mmd.SETTLE)
    if errors or figures["cycles"] < 2:
        raise FitError(f"the divider miscounted at ratio 16 in {figures['cycles']} cycles")
    return {"divider_delay_s": figures["modout_delay_ps"] * 1e-12}
