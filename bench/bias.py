import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from bench import spicerun

BENCH = Path(__file__).resolve().parent
SETTLE_BAND = 5e-3
TEMPERATURES = (-40.0, -20.0, 0.0, 27.0, 50.0, 75.0, 100.0, 125.0)
RSH_TYPICAL = 260.0


class BenchError(RuntimeError):
    pass


def read_table(path, columns):
    """A wrdata file with vector names, as a dict of arrays keyed by the given column names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    width = len(lines[0].split())
    if width != len(columns):
        raise BenchError(f"{path} has {width} columns, expected {len(columns)}")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != width or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} has a garbled row")
    return {name: data[:, index] for index, name in enumerate(columns)}


def rows(text, tag, width):
    """The numbers of every `bias_row TAG ...` line that the deck echoed."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "bias_row" or words[1] != tag:
            continue
        if len(words) != width + 2:
            raise BenchError(f"bias_row {tag} has {len(words) - 2} values, expected {width}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise BenchError(f"bias_row {tag} is garbled: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"bias_row {tag} is not finite: {line.strip()}")
        found.append(values)
    if not found:
        raise BenchError(f"no bias_row {tag} in the simulator output")
    return np.array(found)


def first_rise(time, signal, level, after=0.0):
    """Interpolated time at which signal first rises through level at or after `after`, or None.

    A signal that is already above level when the window opens has not risen there, so only a
    crossing from below counts.
    """
    below = signal < level
    hits = np.nonzero(below[:-1] & ~below[1:] & (time[1:] >= after))[0]
    if not hits.size:
        return None
    index = int(hits[0]) + 1
    t0, t1, v0, v1 = time[index - 1], time[index], signal[index - 1], signal[index]
    return float(max(after, t0 + (level - v0) * (t1 - t0) / (v1 - v0)))


def value_at(time, signal, when):
    return float(np.interp(when, time, signal))


def level_near(time, signal, when, span):
    """Mean of signal within span of when, which hides the point-to-point ringing of trap."""
    near = np.abs(time - when) <= span
    if near.sum() < 2:
        return value_at(time, signal, when)
    return float(np.mean(signal[near]))


def final_level(time, signal, span):
    return level_near(time, signal, time[-1], span)


def settle_time(time, signal, start, stop, band, tail=20e-9):
    """Time from start until signal stays within band of its value at the end of [start, stop)."""
    window = (time >= start) & (time < stop)
    if window.sum() < 3:
        raise BenchError(f"too few points between {start:g} and {stop:g}")
    final = float(np.mean(signal[window & (time >= stop - tail)]))
    outside = window & (np.abs(signal - final) > band)
    if not outside.any():
        return 0.0, 0.0
    last = int(np.nonzero(outside)[0][-1])
    if time[last] >= stop - tail:
        return math.inf, float(np.max(np.abs(signal[window] - final)))
    return float(time[last + 1] - start), float(np.max(np.abs(signal[window] - final)))


def spread_pct(values, reference):
    if reference == 0:
        raise BenchError("spread against a zero reference")
    return float((np.max(values) - np.min(values)) / abs(reference) * 100.0)


def worst(values, key=abs):
    """The value of largest key; ties keep the first."""
    values = list(values)
    if not values:
        raise BenchError("no values to pick a worst from")
    return max(values, key=key)


def dc_figures(text, folder):
    op = rows(text, "op", 15)[-1]
    vddh, vdd, iring, icml0, icml1, icml2, icp, vring, vcp, vmid, vok, ivddh, ivdd, rtest, rsh = op
    figures = {
        "ibias_ring_ua": iring * 1e6, "ibias_cml0_ua": icml0 * 1e6, "ibias_cml1_ua": icml1 * 1e6,
        "ibias_cml2_ua": icml2 * 1e6, "ibias_cp_ua": icp * 1e6,
        "ibias_cp_norm_ua": icp * rsh / RSH_TYPICAL * 1e6,
        "ring_pin_v": vring, "cp_pin_v": vcp,
        "vref_mid_v": vmid, "vref_err_mv": (vmid - vdd / 2) * 1e3, "bias_ok_v": vok,
        "power_uw": (ivddh * vddh + ivdd * vdd) * 1e6,
    }

    table = rows(text, "temp", 8)
    if sorted(table[:, 0]) != sorted(TEMPERATURES):
        raise BenchError(f"temperature rows cover {table[:, 0]}, expected {TEMPERATURES}")
    table = table[np.argsort(table[:, 0])]
    temp, outputs, cp, resistor, mid = table[:, 0], table[:, 1:5], table[:, 5], table[:, 6], table[:, 7]
    ring = outputs[:, 0]
    room = int(np.nonzero(temp == 27.0)[0][0])
    kelvin = (temp + 273.15) / (27.0 + 273.15)
    figures["ibias_ring_m40_ua"] = ring[0] * 1e6
    figures["ibias_ring_27_ua"] = ring[room] * 1e6
    figures["ibias_ring_125_ua"] = ring[-1] * 1e6
    errors = (outputs / outputs[room] - kelvin[:, None]) / kelvin[:, None] * 100.0
    figures["ptat_error_pct"] = worst(errors.ravel())
    figures["out_match_pct"] = worst(spread_pct(row, np.mean(row)) for row in outputs)
    product = cp * resistor / resistor[room]
    figures["cp_spread_pct"] = spread_pct(product, product[room])
    figures["cp_raw_spread_pct"] = spread_pct(cp, cp[room])
    figures["vref_temp_err_mv"] = worst((mid - vdd / 2) * 1e3)

    regulation = []
    for name in ("ring", "cml0", "cml1", "cml2", "cp"):
        sweep = read_table(folder / f"bias_dc_{name}.dat", ("pin", "current"))
        pins = (sweep["pin"] >= 0.3 - 1e-9) & (sweep["pin"] <= 0.9 + 1e-9)
        if pins.sum() < 2:
            raise BenchError(f"bias_dc_{name}.dat does not cover 0.3 to 0.9 V")
        regulation.append(spread_pct(sweep["current"][pins], np.mean(sweep["current"][pins])))
    figures["out_reg_pct"] = worst(regulation)

    load = read_table(folder / "bias_dc_load.dat", ("current", "vmid"))
    zero = int(np.argmin(np.abs(load["current"])))
    if abs(load["current"][zero]) > 1e-9:
        raise BenchError("vref_mid load sweep misses zero current")
    slopes = [(load["vmid"][index] - load["vmid"][zero]) / (load["current"][index] - load["current"][zero])
              for index in range(len(load["current"])) if index != zero]
    figures["vref_rout_ohm"] = abs(worst(slopes))
    return figures


def vmid_figures(text, folder):
    wave = read_table(folder / "bias_vmid.dat", ("time", "open", "closed"))
    edges = (200e-9, 400e-9, 600e-9, 800e-9, 1000e-9)
    figures = {}
    for name in ("open", "closed"):
        settles, peaks = [], []
        for start, stop in zip(edges[:-1], edges[1:]):
            settle, peak = settle_time(wave["time"], wave[name], start, stop, SETTLE_BAND)
            settles.append(settle)
            peaks.append(peak)
        figures[f"vmid_{name}_settle_ns"] = worst(settles) * 1e9
        figures[f"vmid_{name}_peak_mv"] = worst(peaks) * 1e3
    return figures


START_COLUMNS = ("vddh", "vdd", "ok", "ring", "cp", "mid", "hm", "vth", "zh", "z")


def stress(case):
    """Largest voltage across a thin-oxide device on the nets that can rise above vdd."""
    return float(np.max(np.maximum.reduce([case["vddh"] - case["hm"], case["hm"], case["vth"], case["zh"],
                                           case["z"] - case["zh"]])))


def start_case(case, time):
    level = 0.5 * case["vdd"][-1]
    rise = first_rise(time, case["ok"], level)
    if rise is None:
        raise BenchError("bias_ok never rises")
    if case["ok"][-1] < level:
        raise BenchError(f"bias_ok rises at {rise * 1e6:.3f} us and falls again before the end")
    span = 1e-3 * (time[-1] - time[0])
    for name in ("ring", "cp"):
        if not final_level(time, case[name], span) > 0:
            raise BenchError(f"the {name} current ends at {final_level(time, case[name], span) * 1e6:.3f} uA")
    return {
        "t_us": rise * 1e6,
        "vddh_v": value_at(time, case["vddh"], rise),
        "share_pct": level_near(time, case["ring"], rise, span) / final_level(time, case["ring"], span) * 100.0,
        "cp_share_pct": level_near(time, case["cp"], rise, span) / final_level(time, case["cp"], span) * 100.0,
        "ring_ua": final_level(time, case["ring"], span) * 1e6,
    }


def start_figures(text, folder):
    figures, shares, trips, stresses, finals = {}, [], [], [], []
    for speed in ("fast", "slow"):
        names = ["time"] + [f"{column}_a" for column in START_COLUMNS] + [f"{column}_b" for column in START_COLUMNS]
        wave = read_table(folder / f"bias_start_{speed}.dat", names)
        for suffix, order in (("a", "vddh"), ("b", "vdd")):
            case = {column: wave[f"{column}_{suffix}"] for column in START_COLUMNS}
            label = f"start_{speed}_{order}"
            try:
                result = start_case(case, wave["time"])
            except BenchError as error:
                raise BenchError(f"{label}: {error}") from None
            for key, value in result.items():
                figures[f"{label}_{key}"] = value
            shares += [result["share_pct"] - 100.0, result["cp_share_pct"] - 100.0]
            if order == "vddh":
                trips.append(result["vddh_v"])
            stresses.append(stress(case))
            finals.append(result["ring_ua"])
    figures["start_share_err_pct"] = worst(shares)
    figures["start_vddh_min_v"] = min(trips)
    figures["start_ring_min_ua"] = min(finals)
    figures["lv_stress_v"] = max(stresses)
    return figures


ENABLE_COLUMNS = ("time", "en", "ok", "ring", "cp", "mid", "power", "vddh", "hm", "vth", "zh", "z")


def enable_figures(text, folder):
    wave = read_table(folder / "bias_enable.dat", ENABLE_COLUMNS)
    time = wave["time"]
    off = (time > 6e-6) & (time < 15e-6)
    if off.sum() < 3:
        raise BenchError("too few points with en low")
    level = 0.5 * np.max(wave["en"])
    restart = first_rise(time, wave["ok"], level, after=15e-6)
    span = 20e-9
    final = final_level(time, wave["ring"], span)
    figures = {
        "en_on_ok_v": value_at(time, wave["ok"], 4.9e-6),
        "en_off_ok_max_v": float(np.max(wave["ok"][off])),
        "en_off_ring_na": value_at(time, wave["ring"], 14.9e-6) * 1e9,
        "en_off_cp_na": value_at(time, wave["cp"], 14.9e-6) * 1e9,
        "en_off_vmid_mv": value_at(time, wave["mid"], 14.9e-6) * 1e3,
        "en_off_power_uw": value_at(time, wave["power"], 14.9e-6) * 1e6,
        "en_restart_us": math.inf if restart is None else (restart - 15e-6) * 1e6,
        "en_restart_share_pct": 0.0 if restart is None else level_near(time, wave["ring"], restart, span) / final * 100.0,
        "en_ring_final_ua": final * 1e6,
    }
    case = {name: wave[name] for name in ("vddh", "hm", "vth", "zh", "z")}
    figures["en_lv_stress_v"] = stress(case)
    return figures


BENCHES = {
    "dc": ("bias_dc.sp", dc_figures),
    "vmid": ("bias_vmid.sp", vmid_figures),
    "start": ("bias_start.sp", start_figures),
    "enable": ("bias_enable.sp", enable_figures),
}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(bench, corner, temp=None, vdd=None, vddh=None, folder=None):
    deck, measure = BENCHES[bench]
    inputs = spicerun.signoff_inputs()
    if inputs:
        header, netlist, base = inputs
        folder = Path(folder) if folder else base / f"bias_{bench}"
    else:
        header = spicerun.corner_header(corner, temp, vdd, vddh)
        netlist = spicerun.built_cells()
        suffix = "".join(f"-{key}{value:g}" for key, value in (("t", temp), ("vdd", vdd), ("vddh", vddh))
                         if value is not None)
        folder = Path(folder) if folder else spicerun.ROOT / "build" / "run" / f"bias_{bench}-{corner}{suffix}"
    spicerun.prepare(folder, header, netlist)
    for stale in folder.glob("bias_*.dat"):
        stale.unlink()
    before = cpu_seconds()
    text = spicerun.ngspice(BENCH / deck, folder)
    figures = measure(text, folder)
    figures[f"cpu_{bench}_s"] = cpu_seconds() - before
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the ptat_bias benches at one corner")
    parser.add_argument("benches", nargs="*", metavar="bench", help=f"any of {', '.join(BENCHES)}; all by default")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    args = parser.parse_args(argv)
    unknown = [bench for bench in args.benches if bench not in BENCHES]
    if unknown:
        parser.error(f"unknown bench {', '.join(unknown)}")
    failed = False
    for bench in args.benches or list(BENCHES):
        try:
            figures = run(bench, args.corner, args.temp, args.vdd, args.vddh)
        except (spicerun.SimulationError, BenchError) as error:
            print(f"{bench}: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
