"""Figures of the vector PFD and vector pump benches."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bench import spicerun

BENCH = Path(__file__).resolve().parent
DECKS = {"pfd": "pfd_widths.sp", "pump": "cp_dc.sp", "gain": "pfdcp_gain.sp", "ripple": "pfdcp_ripple.sp"}
RIPPLE_WINDOWS = {"fallback": (2, 5), "averaging": (7, 10)}
ELEMENTS = 4
CODES = 4
UNIT_UA = 15.0
NOMINAL_BIAS_UA = 10.0
WINDOW_MARGIN = 0.3
WIDE_MARGIN = 0.2
SETTLE_CYCLES = 2
BALANCE_PS = 55.0
SMALL_PS = 100.0
NEAR_PS = 25.0
FAR_PS = 40.0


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
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds values that are not numbers")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the sweep or time column does not increase")
    return {name: data[:, header.index(name)] for name in header}


def read_sweep(path):
    """A two-column wrdata file (sweep value, current) without names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise BenchError(f"{path}: expected two columns of three or more rows, found {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: not an increasing sweep of numbers")
    return data[:, 0], data[:, 1]


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    before, after = value[:-1], value[1:]
    if rising:
        hits = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        hits = np.nonzero((before > 0) & (after <= 0))[0]
    share = before[hits] / (before[hits] - after[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def pulses(time, value, level):
    """(start, end) of every complete high pulse."""
    starts = crossings(time, value, level, True)
    ends = crossings(time, value, level, False)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            found.append((start, later[0]))
    return found


def pulse_in(found, start, stop):
    """The widest pulse that overlaps [start, stop], or None."""
    hits = [pulse for pulse in found if pulse[1] > start and pulse[0] < stop]
    return max(hits, key=lambda pulse: pulse[1] - pulse[0]) if hits else None


def pfd_cycles(table, supply, period=10e-9):
    """One record per element and reference cycle: error, up and dn widths, overlap, hold."""
    level = supply / 2
    time = table["time"]
    refs = crossings(time, table["v(ref)"], level)
    if refs.size <= SETTLE_CYCLES:
        raise BenchError(f"only {refs.size} reference edges")
    records = []
    for element in range(ELEMENTS):
        fbs = crossings(time, table[f"v(fb{element})"], level)
        ups = pulses(time, table[f"v(up{element})"], level)
        dns = pulses(time, table[f"v(dn{element})"], level)
        for cycle, ref in enumerate(refs):
            if cycle < SETTLE_CYCLES or ref + period / 2 > time[-1]:
                continue
            near = fbs[np.abs(fbs - ref) < period / 2]
            if near.size != 1:
                raise BenchError(f"element {element}, cycle {cycle}: {near.size} feedback edges")
            error = near[0] - ref
            start, stop = min(ref, near[0]) - 0.2e-9, max(ref, near[0]) + 2e-9
            up, dn = pulse_in(ups, start, stop), pulse_in(dns, start, stop)
            hold = np.interp(ref, time, table["v(hold)"]) > level
            # a tri-state PFD with a reset delay pulses both outputs in every running cycle
            for name, pulse in (("up", up), ("dn", dn)):
                if pulse is None and not hold:
                    raise BenchError(f"element {element}, cycle {cycle}: no {name} pulse")
            window = (time > start) & (time < stop)
            peak = max(table[f"v(up{element})"][window].max(), table[f"v(dn{element})"][window].max())
            overlap = 0.0
            if up and dn:
                overlap = max(0.0, min(up[1], dn[1]) - max(up[0], dn[0]))
            records.append(dict(element=element, cycle=cycle, error=error, hold=hold, peak=peak, overlap=overlap,
                                up=up[1] - up[0] if up else 0.0, dn=dn[1] - dn[0] if dn else 0.0))
    return records


def pfd_figures(records):
    """Reset pulse at balance, transfer from phase error to up minus dn width, and hold.

    The error is taken at the block's pins, where the reference buffer and the feedback
    mux shift the balance point, so errors are counted from the fitted balance.
    """
    run = [record for record in records if not record["hold"]]
    held = [record for record in records if record["hold"]]
    if len(run) < 8 or not held:
        raise BenchError(f"{len(run)} running and {len(held)} held cycles: the schedule is incomplete")
    error = np.array([record["error"] for record in run])
    net = np.array([record["up"] - record["dn"] for record in run])
    overlap = np.array([record["overlap"] for record in run])
    if error.max() - error.min() < 1e-9:
        raise BenchError("the phase error sweep spans less than 1 ns")
    slope, offset = np.polyfit(error, net, 1)
    if slope <= 0:
        raise BenchError(f"up minus dn falls as ref leads (slope {slope:.2f}): up and dn are swapped")
    balance = -offset / slope
    near = np.abs(error - balance) <= BALANCE_PS * 1e-12
    small = np.abs(error - balance) <= SMALL_PS * 1e-12
    if not near.any() or small.sum() < 5:
        raise BenchError("too few cycles near the balance point")
    small_slope, small_offset = np.polyfit(error[small] - balance, net[small], 1)
    both_on = np.minimum([record["up"] for record in run], [record["dn"] for record in run])
    return {
        "reset_ps": 1e12 * overlap[near].mean(),
        "reset_ps_min": 1e12 * overlap.min(),
        "reset_ps_max": 1e12 * overlap.max(),
        "pfd_slope": slope,
        "pfd_balance_ps": 1e12 * balance,
        "pfd_lin_err_ps": 1e12 * np.abs(net - slope * (error - balance)).max(),
        "pfd_slope_small": small_slope,
        "pfd_small_err_ps": 1e12 * np.abs(net[small] - small_slope * (error[small] - balance)).max(),
        "both_on_ps_min": 1e12 * both_on.min(),
        "hold_peak_mv": 1e3 * max(record["peak"] for record in held),
        "hold_cycles": float(len(held)),
    }


def pump_currents(folder, code, element):
    """Up, down and mismatch of one element against vctrl, from its two sweeps."""
    folder = Path(folder)
    vctrl, both = read_sweep(folder / f"cp_dc_c{code // 2}{code % 2}_e{element}_both.txt")
    check, down = read_sweep(folder / f"cp_dc_c{code // 2}{code % 2}_e{element}_dn.txt")
    if vctrl.shape != check.shape or np.abs(vctrl - check).max() > 1e-9:
        raise BenchError(f"code {code}, element {element}: the two sweeps differ")
    i_dn = -down
    i_up = both + i_dn
    if np.any(i_dn <= 0) or np.any(i_up <= 0):
        raise BenchError(f"code {code}, element {element}: a current has the wrong sign")
    mismatch = 100 * (i_up - i_dn) / ((i_up + i_dn) / 2)
    return vctrl, i_up, i_dn, mismatch


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise BenchError("nothing to take the worst of")
    return values[np.argmax(np.abs(values))]


def pump_figures(folder, supply, bias_ua):
    """Currents at mid window for every code, and the worst mismatch and flatness."""
    if not 5 < bias_ua < 20:
        raise BenchError(f"ibias_cp of {bias_ua} uA is not a bias current")
    figures = {}
    inside, wide, flat, nominal = [], [], [], []
    for code in range(CODES):
        for element in range(ELEMENTS):
            vctrl, i_up, i_dn, mismatch = pump_currents(folder, code, element)
            window = (vctrl >= WINDOW_MARGIN - 1e-6) & (vctrl <= supply - WINDOW_MARGIN + 1e-6)
            reach = (vctrl >= WIDE_MARGIN - 1e-6) & (vctrl <= supply - WIDE_MARGIN + 1e-6)
            if window.sum() < 3:
                raise BenchError("the sweep holds too few points in the control window")
            mid_up, mid_dn = np.interp(supply / 2, vctrl, i_up), np.interp(supply / 2, vctrl, i_dn)
            inside.append(worst(mismatch[window]))
            wide.append(worst(mismatch[reach]))
            flat.append(worst(100 * (i_up[window] / mid_up - 1)))
            flat.append(worst(100 * (i_dn[window] / mid_dn - 1)))
            target = UNIT_UA * (code + 1) * bias_ua / NOMINAL_BIAS_UA
            nominal.append(worst(100 * (np.array([mid_up, mid_dn]) * 1e6 / target - 1)))
            if element == 0:
                figures[f"i_up_ua_c{code}"] = 1e6 * mid_up
                figures[f"i_dn_ua_c{code}"] = 1e6 * mid_dn
    figures["i_up_ua"] = figures["i_up_ua_c1"]
    figures["i_dn_ua"] = figures["i_dn_ua_c1"]
    figures["mismatch_pct_max"] = abs(worst(inside))
    figures["mismatch_pct_wide"] = abs(worst(wide))
    figures["flat_pct_max"] = abs(worst(flat))
    figures["mirror_err_pct"] = abs(worst(nominal))
    return figures


def gain_cycles(table, supply, period=10e-9):
    """Phase error of element 0 and net charge into vctrl over each reference cycle."""
    level = supply / 2
    time = table["time"]
    refs = crossings(time, table["v(ref)"], level)
    fbs = crossings(time, table["v(fb0)"], level)
    current = table["i(vmeter)"]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    records = []
    for cycle, ref in enumerate(refs):
        start, stop = ref - 0.4 * period, ref + 0.6 * period
        if cycle < SETTLE_CYCLES or stop > time[-1]:
            continue
        near = fbs[np.abs(fbs - ref) < period / 2]
        if near.size != 1:
            raise BenchError(f"cycle {cycle}: {near.size} feedback edges")
        records.append((near[0] - ref, np.interp(stop, time, charge) - np.interp(start, time, charge)))
    if len(records) < 5:
        raise BenchError(f"only {len(records)} measured cycles")
    return np.array(records)


def gain_figures(records):
    """Charge gain through zero error, its offset and its straightness.

    The gain near balance and the gain of the outer points are fitted apart as well,
    because the switching transients raise the gain of short pulses.
    """
    error, charge = records[:, 0], records[:, 1]
    slope, offset = np.polyfit(error, charge, 1)
    if slope <= 0:
        raise BenchError(f"the charge falls as ref leads (gain {slope * 1e6:.1f} uA): up and dn are swapped")
    balance = -offset / slope
    if not error.min() < balance < error.max():
        raise BenchError(f"the errors do not straddle the balance point at {balance * 1e12:.0f} ps")
    near = np.abs(error - balance) <= NEAR_PS * 1e-12
    far = np.abs(error - balance) >= FAR_PS * 1e-12
    if near.sum() < 3 or (far & (error > balance)).sum() < 1 or (far & (error < balance)).sum() < 1:
        raise BenchError("too few cycles near the balance point or on either side of it")
    residual = charge - (slope * error + offset)
    return {
        "gain_ua": 1e6 * slope,
        "gain_ua_near": 1e6 * np.polyfit(error[near], charge[near], 1)[0],
        "gain_ua_far": 1e6 * np.polyfit(error[far], charge[far], 1)[0],
        "q0_fc": 1e15 * offset,
        "offset_ps": 1e12 * balance,
        "gain_lin_err_fc": 1e15 * np.abs(residual).max(),
        "gain_lin_err_pct": 100 * np.abs(residual).max() / (slope * np.abs(error - balance).max()),
    }


def detrended(time, value, start, stop, cycles, points=600):
    """value on a uniform grid over whole cycles in [start, stop), less the drift of its cycle means."""
    if start < time[0] or stop > time[-1]:
        raise BenchError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    grid = start + (stop - start) * np.arange(points * cycles) / (points * cycles)
    sampled = np.interp(grid, time, value)
    means = sampled.reshape(cycles, points).mean(axis=1)
    centres = grid.reshape(cycles, points).mean(axis=1)
    return grid, sampled - np.polyval(np.polyfit(centres, means, 1), grid)


def tone(grid, value, frequency):
    """Amplitude of one frequency over a whole number of its periods."""
    return 2 * np.abs(np.mean(value * np.exp(-2j * np.pi * frequency * grid)))


def ripple_figures(table, supply, period=10e-9):
    """Peak-to-peak ripple and the reference tone on vctrl and vtune in each lock pattern."""
    time = table["time"]
    refs = crossings(time, table["v(ref)"], supply / 2)
    figures = {}
    for mode, (first, last) in RIPPLE_WINDOWS.items():
        if refs.size <= last:
            raise BenchError(f"only {refs.size} reference edges for the {mode} window")
        start, stop = refs[first], refs[first] + (last - first) * period
        for node in ("vctrl", "vtune"):
            grid, value = detrended(time, table[f"v({node})"], start, stop, last - first)
            figures[f"{node}_pp_uv_{mode}"] = 1e6 * (value.max() - value.min())
            figures[f"{node}_ref_uv_{mode}"] = 1e6 * tone(grid, value, 1 / period)
    return figures


def header_supply(header):
    match = re.search(r"(?m)^\.param vdd=([-+0-9.eE]+)\s*$", header)
    if not match:
        raise BenchError("the corner header sets no vdd")
    return float(match.group(1))


def printed(text, name):
    values = spicerun.values(text)
    if name not in values:
        raise BenchError(f"the deck did not print {name}")
    return values[name]


def run(kind, corner="tt", temp=None, vdd=None, folder=None):
    """Run one bench at one corner and return its figures."""
    deck = BENCH / DECKS[kind]
    inputs = spicerun.signoff_inputs()
    if inputs:
        header, netlist, base = inputs
        folder = Path(folder) if folder else base / f"{deck.stem}-{corner}"
    else:
        header = spicerun.corner_header(corner, temp, vdd)
        netlist = spicerun.built_cells()
        tag = corner + (f"-t{temp:g}" if temp is not None else "") + (f"-v{vdd:g}" if vdd is not None else "")
        folder = Path(folder) if folder else spicerun.ROOT / "build" / "run" / f"{deck.stem}-{tag}"
    spicerun.prepare(folder, header, netlist)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    supply = header_supply(header)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = spicerun.ngspice(deck, folder)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    if kind == "pfd":
        table = read_table(folder / "pfd_widths.txt", ["time", "v(ref)", "v(hold)"])
        figures = pfd_figures(pfd_cycles(table, supply))
    elif kind == "pump":
        bias = printed(text, "ibias_ua")
        figures = pump_figures(folder, supply, bias)
        figures["ibias_ua"] = bias
        figures["power_cp_static_mw"] = 1e-3 * printed(text, "pump_uw")
    elif kind == "ripple":
        table = read_table(folder / "pfdcp_ripple.txt", ["time", "v(ref)", "v(vctrl)", "v(vtune)"])
        figures = ripple_figures(table, supply)
    else:
        table = read_table(folder / "pfdcp_gain.txt", ["time", "v(ref)", "v(fb0)", "i(vmeter)"])
        figures = gain_figures(gain_cycles(table, supply))
        figures["power_pfd_mw"] = printed(text, "power_pfd_mw")
        figures["power_cp_mw"] = printed(text, "power_cp_mw")
        figures["power_mw"] = figures["power_pfd_mw"] + figures["power_cp_mw"]
    figures[f"cpu_s_{kind}"] = cpu
    return figures, folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="vector PFD and pump benches")
    parser.add_argument("bench", choices=sorted(DECKS) + ["all"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    kinds = sorted(DECKS) if args.bench == "all" else [args.bench]
    status = 0
    for kind in kinds:
        try:
            figures, folder = run(kind, args.corner, args.temp, args.vdd)
        except (BenchError, spicerun.SimulationError) as error:
            print(f"{kind}: {error}", file=sys.stderr)
            status = 1
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"run folder: {folder}")
    return status


if __name__ == "__main__":
    sys.exit(main())
