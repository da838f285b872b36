"""Figures of the hold-path bench and the first-correction study."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bench import spicerun

BENCH = Path(__file__).resolve().parent
HOLD_DECK = BENCH / "hold_path.sp"
EDGE_DECK = BENCH / "first_edge.sp"
DUMMY_DECK = BENCH / "dummy_dc.sp"
DRIVER_DECK = BENCH / "hold_path_dc.sp"
SWITCH_DECK = BENCH / "hold_path_switch.sp"
BOOST_DECK = BENCH / "hold_path_boost.sp"
DUMMY_CODES = (0, 1, 3)
WINDOW = 0.3
PASSIVE_CORNERS = ("typ", "bcs", "wcs")
PERIOD = 10e-9
FIRST_REF = 5e-9
EDGE = 50e-12
LEAD = 0.5e-9
# the logic's search holds for some 22 us; the hold drivers settle the filter within about 20 ns, so
# 0.3 us shows a steady hold
SEARCH = 0.3e-6
LOCKED_CYCLES = 10
RETARGET = 20e-9
WINDOW_MARGIN = 0.35
SETTLE_MV = 5.0
# a reference edge moves vctrl for about 2 ns; the step is read over 0.2 ns before to 3 ns after
STEP_BEFORE = 0.2e-9
STEP_AFTER = 3e-9
# the switch deck lifts the middle of R1 by this much above vctrl and C1's node
SWITCH_STEP = 10e-3
# boost on and off through the gate ramps of some 15 ns; 150 ns after each edge vctrl is settled
BOOST_ON = 10e-9
BOOST_OFF = 160e-9
BOOST_END = 310e-9


class BenchError(ValueError):
    pass


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise BenchError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: not an increasing table of numbers")
    return {name: data[:, header.index(name)] for name in header}


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    value = np.asarray(value, dtype=float) - level
    before, after = value[:-1], value[1:]
    if rising:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[hits] / (before[hits] - after[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def at(table, name, moment):
    time = table["time"]
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"{name} is not recorded at {moment * 1e9:.2f} ns")
    return float(np.interp(moment, time, table[name]))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.7e} {value}" for time, value in points) + ")"


def pulse_train(first, stop, high, width=0.6e-9):
    """Rising edges at first, first + PERIOD, ... before stop, each a pulse of width."""
    points = [(0, 0)]
    edge = first
    while edge < stop:
        points += [(edge, 0), (edge + EDGE, high), (edge + width, high), (edge + width + EDGE, 0)]
        edge += PERIOD
    return points


def schedule(kind, supply):
    """Hold, pfd_hold and feedback of one run, with the run's own timing.

    search: the filter starts at the window's bottom, a search hold of SEARCH, release, and
    locked cycles. The feedback stays low during the search, where it cannot reach the held PFDs'
    outputs, which saves time steps. low and high: the filter starts at the bottom or top of the window, three
    locked cycles, the 20 ns retarget hold with the PFDs held alongside, and then the reference
    LEAD ahead, as after a retarget to a new word.
    """
    high = "'vdd'"
    if kind == "search":
        start = WINDOW_MARGIN
        hold_on, hold_off = 2e-9, 2e-9 + SEARCH
        release = hold_off + 1e-9
        end = hold_off + 3e-9 + LOCKED_CYCLES * PERIOD
        hold = [(0, 0), (hold_on, 0), (hold_on + EDGE, high), (hold_off, high), (hold_off + EDGE, 0)]
        pfd_hold = [(0, high), (release, high), (release + EDGE, 0)]
        feedback = [(0, 0)] + pulse_train(FIRST_REF + (release // PERIOD) * PERIOD, end, high)[1:]
    elif kind in ("low", "high"):
        start = WINDOW_MARGIN if kind == "low" else supply - WINDOW_MARGIN
        hold_on = FIRST_REF + 3 * PERIOD - 3e-9
        hold_off = hold_on + RETARGET
        after = FIRST_REF + 5 * PERIOD
        end = after + 4 * PERIOD
        hold = [(0, 0), (hold_on, 0), (hold_on + EDGE, high), (hold_off, high), (hold_off + EDGE, 0)]
        pfd_hold = [(0, high), (2e-9, high), (2e-9 + EDGE, 0), (hold_on, 0), (hold_on + EDGE, high),
                    (hold_off, high), (hold_off + EDGE, 0)]
        feedback = pulse_train(FIRST_REF, after - PERIOD / 2, high) + pulse_train(after + LEAD, end, high)[1:]
    else:
        raise BenchError(f"unknown run {kind}")
    return dict(start=start, hold_on=hold_on, hold_off=hold_off, end=end, hold=hold, pfd_hold=pfd_hold,
                feedback=feedback)


def setup_text(plan):
    lines = [f"vholdin holdin 0 {pwl(plan['hold'])}",
             f"vpfdholdin pfdholdin 0 {pwl(plan['pfd_hold'])}",
             f"vfb fbs 0 {pwl(plan['feedback'])}",
             f".csparam tend={plan['end']:.4e}",
             f".ic v(vctrl)={plan['start']:.4f} v(xfilter.zero)={plan['start']:.4f} v(vtune)={plan['start']:.4f}"]
    return "\n".join(lines) + "\n"


def gap_at_edges(table, supply):
    """Largest dummy-to-vctrl gap at the reference and feedback edges while the PFDs run."""
    time = table["time"]
    level = supply / 2
    edges = np.concatenate([crossings(time, table["v(ref)"], level), crossings(time, table["v(fb0)"], level)])
    running = [edge for edge in edges if at(table, "v(pfd_hold)", edge) < level]
    if not running:
        raise BenchError("no reference or feedback edge while the PFDs run")
    gaps = [at(table, "v(xcp.dummy)", edge) - at(table, "v(vctrl)", edge) for edge in running]
    return 1e3 * max(gaps, key=abs)


def settle_time(table, start, stop, mid, tolerance):
    """Time after start from which vctrl and C1's node stay within tolerance of mid until stop."""
    time = table["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise BenchError("the hold holds too few points")
    error = np.maximum(np.abs(table["v(vctrl)"] - mid), np.abs(table["v(xfilter.zero)"] - mid))[window]
    outside = np.nonzero(error > tolerance)[0]
    if outside.size and outside[-1] == error.size - 1:
        return None
    return (time[window][outside[-1] + 1] if outside.size else time[window][0]) - start


def hold_figures(table, plan, supply):
    """Errors at the end of the hold and the step of vctrl at its release.

    The errors are taken against vref_mid as it stood before the hold, because the switches
    load vref_mid while they are closed and the centre of the window is the nominal value.
    """
    end = plan["hold_off"] - 0.1e-9
    released = plan["hold_off"] + 2e-9
    mid = at(table, "v(vref_mid)", plan["hold_on"] - 0.1e-9)
    time = table["time"]
    held = (time >= plan["hold_on"]) & (time <= plan["hold_off"])
    return {
        "vctrl_mv": 1e3 * (at(table, "v(vctrl)", end) - mid),
        "zero_mv": 1e3 * (at(table, "v(xfilter.zero)", end) - mid),
        "dummy_mv": 1e3 * (at(table, "v(xcp.dummy)", end) - at(table, "v(vctrl)", end)),
        "release_mv": 1e3 * (at(table, "v(vctrl)", released) - at(table, "v(vctrl)", end)),
        "mid_mv": 1e3 * (worst(table["v(vref_mid)"][held] - mid) if held.any() else 0.0),
        "mid_end_mv": 1e3 * (at(table, "v(vref_mid)", end) - mid),
        "settle_ns": settle_time(table, plan["hold_on"], plan["hold_off"], mid, SETTLE_MV * 1e-3),
    }


def first_step(table, supply, after):
    """vctrl step over the first reference edge after a moment, with the lead and dummy gap there."""
    time = table["time"]
    refs = crossings(time, table["v(ref)"], supply / 2)
    refs = refs[refs > after]
    if refs.size == 0:
        raise BenchError("no reference edge after the release")
    edge = refs[0]
    fbs = crossings(time, table["v(fb0)"], supply / 2)
    fbs = fbs[np.abs(fbs - edge) < PERIOD / 2]
    if fbs.size != 1:
        raise BenchError(f"{fbs.size} feedback edges near the reference edge at {edge * 1e9:.2f} ns")
    return {
        "step_mv": 1e3 * (at(table, "v(vctrl)", edge + STEP_AFTER) - at(table, "v(vctrl)", edge - STEP_BEFORE)),
        "lead_ps": 1e12 * (fbs[0] - edge),
        "gap_mv": 1e3 * (at(table, "v(xcp.dummy)", edge) - at(table, "v(vctrl)", edge)),
    }


def locked_drift(table, supply, start, stop):
    """Mean change of vctrl per reference cycle between two moments."""
    cycles = (stop - start) / PERIOD
    if cycles < 2:
        raise BenchError("the locked stretch holds fewer than two cycles")
    return 1e3 * (at(table, "v(vctrl)", stop) - at(table, "v(vctrl)", start)) / cycles


def worst(values):
    values = list(values)
    if not values:
        raise BenchError("nothing to take the worst of")
    return max(values, key=abs)


def summary(results, supply):
    """The bench's figures from the three runs' tables and plans."""
    search_table, search_plan = results["search"]
    search = hold_figures(search_table, search_plan, supply)
    if search["settle_ns"] is None:
        raise BenchError("vctrl or C1's node is still moving at the end of the search hold")
    figures = {
        "search_vctrl_mv": search["vctrl_mv"],
        "search_zero_mv": search["zero_mv"],
        "search_settle_ns": 1e9 * search["settle_ns"],
        "search_release_mv": search["release_mv"],
        "lock_drift_mv": locked_drift(search_table, supply, search_plan["hold_off"] + 2e-9 + PERIOD,
                                      search_plan["end"] - 1e-9),
    }
    gaps = [gap_at_edges(search_table, supply)]
    retarget = {}
    for kind in ("low", "high"):
        table, plan = results[kind]
        held = hold_figures(table, plan, supply)
        step = first_step(table, supply, plan["hold_off"])
        if step["lead_ps"] < 0.5 * 1e12 * LEAD:
            raise BenchError(f"the {kind} run's reference leads by {step['lead_ps']:.0f} ps after the retarget")
        retarget[kind] = held | {"step_mv": step["step_mv"], "step_gap_mv": step["gap_mv"]}
        gaps.append(gap_at_edges(table, supply))
        for name in ("vctrl_mv", "zero_mv", "release_mv", "step_mv"):
            figures[f"retarget_{name}_{kind}"] = retarget[kind][name]
    figures["retarget_vctrl_err_mv"] = abs(worst([retarget[kind]["vctrl_mv"] for kind in retarget]))
    figures["retarget_zero_err_mv"] = abs(worst([retarget[kind]["zero_mv"] for kind in retarget]))
    figures["retarget_first_step_mv"] = min(retarget[kind]["step_mv"] for kind in retarget)
    figures["vref_mid_pull_mv"] = abs(worst([search["mid_mv"]] + [retarget[kind]["mid_mv"] for kind in retarget]))
    figures["vref_mid_end_mv"] = abs(worst([search["mid_end_mv"]] + [retarget[kind]["mid_end_mv"] for kind in retarget]))
    figures["dummy_gap_mv"] = abs(worst(gaps))
    figures["hold_dummy_mv"] = abs(worst([search["dummy_mv"]] + [retarget[kind]["dummy_mv"] for kind in retarget]))
    return figures


def header_supply(header):
    match = re.search(r"(?m)^\.param vdd=([-+0-9.eE]+)\s*$", header)
    if not match:
        raise BenchError("the corner header sets no vdd")
    return float(match.group(1))


def with_passives(header, corner):
    """The header with the resistor, capacitor and HBT sections of another corner, for the crossings."""
    if corner not in PASSIVE_CORNERS:
        raise BenchError(f"unknown passive corner {corner}; use one of {', '.join(PASSIVE_CORNERS)}")
    changed, count = re.subn(r"(?m)^(\.lib \S+/corner(?:RES|CAP|HBT)\.lib (?:res|cap|hbt)_)\w+$", rf"\g<1>{corner}", header)
    if count != 3:
        raise BenchError(f"the header names {count} of the three passive corners")
    return changed


def inputs(stem, corner, temp, vdd, vddh, passives=None):
    found = spicerun.signoff_inputs()
    if found:
        header, netlist, base = found
        return header, netlist, base / f"{stem}-{corner}"
    header = spicerun.corner_header(corner, temp, vdd, vddh)
    if passives:
        header = with_passives(header, passives)
    tag = corner + "".join(f"-{key}{value:g}" for key, value in (("t", temp), ("v", vdd), ("h", vddh))
                           if value is not None) + (f"-{passives}" if passives else "")
    return header, spicerun.built_cells(), spicerun.ROOT / "build" / "run" / f"{stem}-{tag}"


def run_deck(deck, folder, header, netlist, setup_name, setup, table_name, names):
    spicerun.prepare(folder, header, netlist)
    for stale in list(folder.glob("*.txt")) + [folder / setup_name]:
        stale.unlink(missing_ok=True)
    (folder / setup_name).write_text(setup)
    spicerun.ngspice(deck, folder)
    return read_table(folder / table_name, names)


def run(corner="tt", temp=None, vdd=None, vddh=None, passives=None):
    header, netlist, base = inputs("hold_path", corner, temp, vdd, vddh, passives)
    supply = header_supply(header)
    names = ["time", "v(ref)", "v(fb0)", "v(pfd_hold)", "v(vctrl)", "v(xfilter.zero)", "v(xcp.dummy)",
             "v(vref_mid)"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    results = {}
    for kind in ("search", "low", "high"):
        plan = schedule(kind, supply)
        table = run_deck(HOLD_DECK, Path(base) / kind, header, netlist, "hold_setup.spice", setup_text(plan),
                         "hold_path.txt", names)
        results[kind] = (table, plan)
    figures = summary(results, supply)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures, base


def edge_run(corner="tt", seed=None, first_edge=35e-9, temp=None, vdd=None, vddh=None, passives=None):
    """The first-correction study: vctrl steps over four reference edges 0.5 ns ahead of the feedback."""
    header, netlist, base = inputs("first_edge", corner, temp, vdd, vddh, passives)
    supply = header_supply(header)
    folder = Path(f"{base}-{'op' if seed is None else f'seed{seed:g}'}-{first_edge * 1e9:g}ns")
    setup = f".param tref={first_edge:.4e}\n" + ("" if seed is None else f".ic v(xcp.dummy)={seed:.4f}\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    table = run_deck(EDGE_DECK, folder, header, netlist, "edge_seed.spice", setup, "first_edge.txt",
                     ["time", "v(ref)", "v(fb0)", "v(vctrl)", "v(xcp.dummy)"])
    figures = {}
    moment = first_edge - 1e-9
    for cycle in range(4):
        step = first_step(table, supply, moment)
        figures[f"step_mv_{cycle}"] = step["step_mv"]
        figures[f"gap_mv_{cycle}"] = step["gap_mv"]
        if cycle == 0:
            figures["lead_ps"] = step["lead_ps"]
        moment += PERIOD
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures, folder


def dummy_figures(tables, supply):
    """Worst dummy-to-vctrl gap and trim replica offset over the control window, for each code."""
    figures = {}
    for code, table in tables.items():
        vctrl = table["v-sweep"]
        window = (vctrl >= WINDOW - 1e-6) & (vctrl <= supply - WINDOW + 1e-6)
        if window.sum() < 5:
            raise BenchError(f"code {code}: the sweep holds too few points in the control window")
        figures[f"dummy_dc_mv_c{code}"] = 1e3 * worst((table["v(xcp.dummy)"] - vctrl)[window])
        figures[f"rep_dc_mv_c{code}"] = 1e3 * worst((table["v(xcp.rep)"] - vctrl)[window])
    figures["dummy_dc_gap_mv"] = abs(worst([figures[f"dummy_dc_mv_c{code}"] for code in tables]))
    return figures


def dummy_run(corner="tt", temp=None, vdd=None, vddh=None, passives=None):
    """The dummy node and the trim replica against a forced vctrl, every element on the dummy node."""
    header, netlist, folder = inputs("dummy_dc", corner, temp, vdd, vddh, passives)
    supply = header_supply(header)
    spicerun.prepare(folder, header, netlist)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spicerun.ngspice(DUMMY_DECK, folder)
    tables = {code: read_table(folder / f"dummy_dc_c{code}.txt", ["v-sweep", "v(xcp.dummy)", "v(xcp.rep)"])
              for code in DUMMY_CODES}
    figures = dummy_figures(tables, supply)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures, folder


def driver_figures(text, leakage):
    """Offsets and supply current of the held filter, and the worst leakage into each released node."""
    printed = spicerun.values(text)
    names = ("offset_zero_mv", "offset_vctrl_mv", "held_supply_ma")
    missing = [name for name in names if name not in printed]
    if missing:
        raise BenchError(f"the driver deck printed no {', '.join(missing)}")
    figures = {"hold_offset_zero_mv": printed["offset_zero_mv"], "hold_offset_vctrl_mv": printed["offset_vctrl_mv"],
               "hold_supply_ma": printed["held_supply_ma"]}
    if leakage["v-sweep"].size < 3:
        raise BenchError("the leakage sweep holds too few points")
    figures["leak_zero_na"] = 1e9 * worst(leakage["i(vleakz)"])
    figures["leak_vctrl_na"] = 1e9 * worst(leakage["i(vleakv)"])
    return figures


def driver_run(corner="tt", temp=None, vdd=None, vddh=None, passives=None):
    """The hold drivers at DC: held offsets against vref_mid, and leakage once released."""
    header, netlist, folder = inputs("hold_path_dc", corner, temp, vdd, vddh, passives)
    spicerun.prepare(folder, header, netlist)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spicerun.ngspice(DRIVER_DECK, folder)
    leakage = read_table(folder / "hold_path_leak.txt", ["v-sweep", "i(vleakz)", "i(vleakv)"])
    figures = driver_figures(text, leakage)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures, folder


def switch_figures(table, supply):
    """On-resistance of the boost switch over the control window, and the two halves of R1.

    The middle of R1 sits SWITCH_STEP above vctrl and C1's node in two filters, one with boost
    high and one with it low, so the switch's conductance is the difference of their currents
    into C1's node.
    """
    level = table["v-sweep"]
    window = (level >= WINDOW - 1e-6) & (level <= supply - WINDOW + 1e-6)
    if window.sum() < 5:
        raise BenchError("the switch sweep holds too few points in the control window")
    half = -table["i(vzerooff)"][window]
    near_vctrl = -table["i(vvctrloff)"][window]
    through = -table["i(vzeroon)"][window] - half
    if np.any(half <= 0) or np.any(near_vctrl <= 0) or np.any(through <= 0):
        raise BenchError("the boost switch or a half of R1 conducts the wrong way")
    ron = SWITCH_STEP / through
    middle = np.argmin(np.abs(level[window] - supply / 2))
    return {"boost_ron_max_ohm": float(ron.max()), "boost_ron_mid_ohm": float(ron[middle]),
            "boost_ron_min_ohm": float(ron.min()), "r1_half_c1_ohm": float(np.mean(SWITCH_STEP / half)),
            "r1_half_vctrl_ohm": float(np.mean(SWITCH_STEP / near_vctrl))}


def boost_schedule(start):
    points = [(0, 0), (BOOST_ON, 0), (BOOST_ON + EDGE, "'vdd'"), (BOOST_OFF, "'vdd'"), (BOOST_OFF + EDGE, 0)]
    return "\n".join([f"vboostin boostin 0 {pwl(points)}", f".csparam tend={BOOST_END:.4e}",
                      f".ic v(vctrl)={start:.4f} v(xfilter.zero)={start:.4f} v(xfilter.r1mid)={start:.4f} "
                      f"v(vtune)={start:.4f}"]) + "\n"


def boost_steps(table):
    """Settled steps, largest excursions and areas of vctrl after boost on and after boost off (mV, mV ns)."""
    time = table["time"]
    if time[0] > BOOST_ON - 1e-9 or time[-1] < BOOST_END - 1e-9:
        raise BenchError("the boost run does not cover its schedule")
    before = at(table, "v(vctrl)", BOOST_ON - 0.1e-9)
    during = at(table, "v(vctrl)", BOOST_OFF - 0.1e-9)
    after = at(table, "v(vctrl)", BOOST_END - 1e-9)
    figures = {"on_step_mv": 1e3 * (during - before), "off_step_mv": 1e3 * (after - during),
               "zero_step_mv": 1e3 * (at(table, "v(xfilter.zero)", BOOST_END - 1e-9)
                                      - at(table, "v(xfilter.zero)", BOOST_ON - 0.1e-9))}
    for name, start, stop, settled in (("on", BOOST_ON, BOOST_OFF, during), ("off", BOOST_OFF, BOOST_END, after)):
        window = (time >= start) & (time <= stop)
        if window.sum() < 3:
            raise BenchError(f"the boost run holds too few points after boost {name}")
        moved = table["v(vctrl)"][window] - (before if name == "on" else during)
        figures[f"{name}_peak_mv"] = 1e3 * worst(moved)
        figures[f"{name}_area_mv_ns"] = 1e12 * np.trapezoid(table["v(vctrl)"][window] - settled, time[window])
    return figures


def boost_run(corner="tt", temp=None, vdd=None, vddh=None, passives=None):
    """The boost switch: its on-resistance at DC, then vctrl at boost on and off from three lock points."""
    header, netlist, base = inputs("hold_path_boost", corner, temp, vdd, vddh, passives)
    supply = header_supply(header)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    folder = Path(base) / "switch"
    spicerun.prepare(folder, header, netlist)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    spicerun.ngspice(SWITCH_DECK, folder)
    figures = switch_figures(read_table(folder / "hold_path_switch.txt",
                                        ["v-sweep", "i(vzeroon)", "i(vvctrlon)", "i(vzerooff)", "i(vvctrloff)"]),
                             supply)
    names = ["time", "v(boost)", "v(vctrl)", "v(xfilter.zero)"]
    steps = {}
    for kind, start in (("low", WINDOW_MARGIN), ("mid", supply / 2), ("high", supply - WINDOW_MARGIN)):
        table = run_deck(BOOST_DECK, Path(base) / kind, header, netlist, "boost_setup.spice", boost_schedule(start),
                         "hold_path_boost.txt", names)
        steps[kind] = boost_steps(table)
        for name, value in steps[kind].items():
            figures[f"boost_{name}_{kind}"] = value
    figures["boost_step_mv"] = abs(worst([steps[kind][name] for kind in steps for name in ("on_step_mv", "off_step_mv")]))
    figures["boost_peak_mv"] = abs(worst([steps[kind][name] for kind in steps for name in ("on_peak_mv", "off_peak_mv")]))
    figures["boost_area_mv_ns"] = abs(worst([steps[kind][name] for kind in steps
                                             for name in ("on_area_mv_ns", "off_area_mv_ns")]))
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return figures, base


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold-path bench, first-correction, dummy-node, hold-driver and "
                                                 "boost-switch studies")
    parser.add_argument("study", nargs="?", choices=["hold", "edge", "dummy", "drivers", "boost"], default="hold")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--passives", choices=PASSIVE_CORNERS, help="resistor, capacitor and HBT corner, for the crossings")
    parser.add_argument("--seed", type=float, help="edge: dummy node held at this voltage for the operating point")
    parser.add_argument("--first-edge-ns", type=float, default=35.0, help="edge: first reference edge")
    args = parser.parse_args(argv)
    try:
        if args.study == "hold":
            figures, folder = run(args.corner, args.temp, args.vdd, args.vddh, args.passives)
        elif args.study == "dummy":
            figures, folder = dummy_run(args.corner, args.temp, args.vdd, args.vddh, args.passives)
        elif args.study == "drivers":
            figures, folder = driver_run(args.corner, args.temp, args.vdd, args.vddh, args.passives)
        elif args.study == "boost":
            figures, folder = boost_run(args.corner, args.temp, args.vdd, args.vddh, args.passives)
        else:
            figures, folder = edge_run(args.corner, args.seed, args.first_edge_ns * 1e-9, args.temp, args.vdd,
                                       args.vddh, args.passives)
    except (BenchError, spicerun.SimulationError) as error:
        print(f"hold_path: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
