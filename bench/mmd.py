"""Ratio, sequence and speed checks of the multi-modulus divider on bench/mmd.sp."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

from bench import spicerun

DECK = spicerun.ROOT / "bench" / "mmd.sp"
STATES = "mmd_states.in"
WAVE = "mmd_wave.txt"
PARAMS = re.compile(r"(?m)^\.param freq=\S+ tchange=\S+ tstop=\S+$")
RATIO_PINS = ("v(ratio0)", "v(ratio1)", "v(ratio2)", "v(ratio3)")

STATIC = list(range(16, 32))
SETTLE = 20e-9
SEQUENCE = [16, 31, 16, 17, 30, 18, 29, 19, 28, 20, 27, 21, 26, 22, 25, 23, 24, 31, 31, 16, 16, 24, 17, 23]


class MeasureError(RuntimeError):
    pass


class Miscount(MeasureError):
    """The divider gave too few modulus cycles to count, which is a wrong division, not a failed run."""


def state_table(ratios):
    """d_state file that steps through ratios, one state a cycle, wrapping around.

    The bench drives the ratio pins through inverters, so each state holds the complement.
    """
    if not ratios or any(not 16 <= ratio <= 31 for ratio in ratios):
        raise MeasureError(f"ratios must lie in 16..31: {ratios}")
    lines = []
    for state, ratio in enumerate(ratios):
        bits = " ".join("0s" if (ratio - 16) >> bit & 1 else "1s" for bit in range(4))
        following = (state + 1) % len(ratios)
        lines += [f"{state} {bits} 1 -> {following}", f"{state} {bits} 0 -> {following}"]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise MeasureError(f"waveform file {path} has no header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"unreadable waveform file {path}: {error}") from error
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise MeasureError(f"waveform file {path} has no usable header or data")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    before, after = value[:-1] - level, value[1:] - level
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    step = time[index + 1] - time[index]
    return time[index] + step * (-before[index]) / (after[index] - before[index])


def cycle_counts(clock_rises, mod_rises):
    """Clock rising edges in each interval between consecutive modulus rising edges."""
    clock_rises = np.asarray(clock_rises)
    return [int(np.count_nonzero((clock_rises >= start) & (clock_rises < stop)))
            for start, stop in zip(mod_rises[:-1], mod_rises[1:])]


def div16_mismatch(mod_counts, div_counts, shifts=2):
    """Mismatched periods of div16 against the modulus cycles, at the best alignment.

    div16 and modp mark the same division cycle at different phases, so their sequences of
    period counts agree up to a shift of a cycle or two.
    """
    if len(div_counts) < 2 or len(mod_counts) < 2:
        raise MeasureError("too few div16 or modulus cycles to compare")
    best = None
    for shift in range(-shifts, shifts + 1):
        pairs = [(mod_counts[index], div_counts[index + shift]) for index in range(len(mod_counts))
                 if 0 <= index + shift < len(div_counts)]
        if len(pairs) < max(2, min(len(mod_counts), len(div_counts)) - shifts):
            continue
        wrong = sum(1 for left, right in pairs if left != right)
        best = wrong if best is None else min(best, wrong)
    if best is None:
        raise MeasureError("div16 and modulus cycles do not overlap")
    return best


def ratio_at(wave, when, vdd):
    """Ratio that the four pins ask for at each time in when."""
    ratios = []
    for moment in when:
        word = 0
        for bit, pin in enumerate(RATIO_PINS):
            level = np.interp(moment, wave["time"], wave[pin])
            if abs(level - vdd / 2) < vdd / 4:
                raise MeasureError(f"{pin} is between levels ({level:.3f} V) at {moment * 1e9:.3f} ns")
            word |= (level > vdd / 2) << bit
        ratios.append(16 + word)
    return ratios


def analyse(wave, vdd, skip=2, settle=0.0):
    """Figures of one run: counted against requested ratios, modulus timing, ratio change timing.

    Modulus edges before settle (the bias start-up) and the first skip cycles after it are not counted.
    """
    for name in ("time", "v(clkp)", "v(clkn)", "v(modp)", "v(modn)", "v(div16)") + RATIO_PINS:
        if name not in wave:
            raise MeasureError(f"waveform lacks {name}")
    time = wave["time"]
    clock = wave["v(clkp)"] - wave["v(clkn)"]
    modulus = wave["v(modp)"] - wave["v(modn)"]
    clock_rises = crossings(time, clock, 0.0, True)
    clock_falls = crossings(time, clock, 0.0, False)
    mod_rises = crossings(time, modulus, 0.0, True)
    mod_rises = mod_rises[mod_rises > settle]
    mod_falls = crossings(time, modulus, 0.0, False)
    if len(clock_rises) < 20:
        raise MeasureError("clock did not run")
    period = float(np.median(np.diff(clock_rises)))
    if len(mod_rises) < skip + 3:
        raise Miscount(f"only {len(mod_rises)} modulus edges")

    counts = cycle_counts(clock_rises, mod_rises)
    ends = mod_rises[1:] - 0.5 * period
    asked = ratio_at(wave, ends, vdd)
    checked = range(skip, len(counts))
    errors = [cycle for cycle in checked if counts[cycle] != asked[cycle]]

    delays, widths = [], []
    for rise in mod_rises[skip:]:
        earlier = clock_falls[clock_falls < rise]
        later = mod_falls[mod_falls > rise]
        if len(earlier) and len(later):
            delays.append(rise - earlier[-1])
            widths.append((later[0] - rise) / period)

    changes = []
    pins = np.stack([wave[pin] for pin in RATIO_PINS])
    for start, stop in zip(mod_rises[skip:-1], mod_rises[skip + 1:]):
        moments = []
        for row in pins:
            window = (time > start) & (time < stop)
            flips = crossings(time[window], row[window], vdd / 2, True)
            flops = crossings(time[window], row[window], vdd / 2, False)
            moments += list(flips) + list(flops)
        if moments:
            changes.append((max(moments) - start) / period)

    steady = time > mod_rises[skip]
    swing = np.percentile(wave["v(modp)"][steady], 99) - np.percentile(wave["v(modp)"][steady], 1)
    div_rises = crossings(time, wave["v(div16)"], vdd / 2, True)
    div_counts = cycle_counts(clock_rises, div_rises)[skip:]
    div_errors = div16_mismatch(counts[skip:], div_counts)
    figures = {
        "period_ps": period * 1e12,
        "cycles": len(checked),
        "ratios_covered": len({asked[cycle] for cycle in checked}),
        "ratio_errors": len(errors),
        "modout_delay_ps": float(np.mean(delays)) * 1e12,
        "modout_delay_spread_ps": float(np.ptp(delays)) * 1e12,
        "modout_width_periods": float(np.mean(widths)),
        "modout_swing_mv": float(swing) * 1e3,
        "div16_cycles": len(div_counts),
        "div16_errors": div_errors,
    }
    if changes:
        figures["change_min_periods"] = min(changes)
        figures["change_max_periods"] = max(changes)
    return figures, errors, counts, asked


def deck_text(freq, tchange, tstop):
    text = DECK.read_text()
    if not PARAMS.search(text):
        raise MeasureError(f"{DECK} lacks its .param line")
    return PARAMS.sub(f".param freq={freq:g} tchange={tchange:g} tstop={tstop:g}", text)


def header(corner, passives=None, crossing=None):
    text = spicerun.corner_header(corner, **(crossing or {}))
    if passives:
        text = re.sub(r"(cornerRES\.lib res_)\w+", r"\g<1>" + passives, text)
        text = re.sub(r"(cornerCAP\.lib cap_)\w+", r"\g<1>" + passives, text)
    return text


def supply(text, name):
    found = re.search(rf"(?m)^\.param {name}=(\S+)$", text)
    if not found:
        raise MeasureError(f"header lacks {name}")
    return float(found.group(1))


def simulate(corner, freq, ratios, folder, tchange=20e-12, cycles=None, passives=None, crossing=None):
    """One transient at one corner; returns its figures, errors and CPU seconds."""
    cycles = cycles or len(ratios) + 3
    tstop = SETTLE + (sum(ratios[cycle % len(ratios)] for cycle in range(cycles)) + 20) / freq
    head = header(corner, passives, crossing)
    folder = spicerun.prepare(folder, head, spicerun.built_cells())
    (folder / STATES).write_text(state_table(ratios))
    deck = folder / "mmd_run.sp"
    deck.write_text(deck_text(freq, tchange, tstop))
    wave = folder / WAVE
    if wave.exists():
        wave.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = spicerun.ngspice(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    figures, errors, counts, asked = analyse(read_wave(wave), supply(head, "vdd"), settle=SETTLE)
    measured = spicerun.values(text)
    for name, rail in (("vddh_ma", "ivddh"), ("vdd_ma", "ivdd")):
        if rail not in measured:
            raise MeasureError(f"measure {rail} failed")
        figures[name] = -1000 * measured[rail]
    figures["power_mw"] = figures["vddh_ma"] * supply(head, "vddh") + figures["vdd_ma"] * supply(head, "vdd")
    nodes = {name[6:]: value for name, value in measured.items() if name.startswith("vnode_")}
    tails = {name[6:]: value for name, value in measured.items() if name.startswith("vtail_")}
    if len(nodes) != 20 or len(tails) != 10:
        raise MeasureError("thin-oxide measures are missing")
    figures["tail_switch_vmax"] = max(nodes.values())
    # drain peak against source trough bounds the drain-source voltage from above
    figures["tail_switch_vds_bound"] = max(nodes[name] - tails[name[:-2]] for name in nodes)
    figures["cpu_s"] = cpu
    return figures, errors, counts, asked


def report(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:g}")


def folder_for(kind, corner, freq, passives=None, crossing=None):
    extra = "".join(f"-{key}{value:g}" for key, value in (crossing or {}).items())
    tag = f"{kind}-{corner}{'-' + passives if passives else ''}{extra}-{freq / 1e9:.2f}g"
    return spicerun.ROOT / "build" / "run" / f"mmd-{tag}"


def command_ratios(args):
    failed = 0
    for freq in args.freq:
        figures, errors, counts, asked = simulate(args.corner, freq, STATIC, folder_for("ratios", args.corner, freq))
        report(figures, f"f{freq / 1e9:.1f}g_")
        if figures["ratios_covered"] != 16 or errors or figures["div16_errors"]:
            failed += 1
            for cycle in errors:
                print(f"cycle {cycle}: counted {counts[cycle]}, asked {asked[cycle]}", file=sys.stderr)
    return 1 if failed else 0


def command_sequence(args):
    figures, errors, counts, asked = simulate(args.corner, args.freq[0], SEQUENCE,
                                              folder_for(f"sequence-{args.tchange * 1e12:.0f}p", args.corner, args.freq[0]),
                                              tchange=args.tchange, cycles=len(SEQUENCE) + 4)
    report(figures)
    for cycle in errors:
        print(f"cycle {cycle}: counted {counts[cycle]}, asked {asked[cycle]}", file=sys.stderr)
    return 1 if errors or figures["div16_errors"] or figures["cycles"] < len(SEQUENCE) else 0


def command_spot(args):
    crossing = {key: value for key, value in (("temp", args.temp), ("vdd", args.vdd), ("vddh", args.vddh))
                if value is not None}
    figures, errors, counts, asked = simulate(args.corner, args.freq[0], [16], folder_for("spot", args.corner, args.freq[0],
                                              args.passives, crossing), cycles=7, passives=args.passives,
                                              crossing=crossing)
    report(figures)
    return 1 if errors or figures["div16_errors"] or figures["cycles"] < 4 else 0


def divides(corner, freq, passives):
    """Whether ratio 16 divides right at freq, and the CPU seconds spent.

    Only a miscount makes a frequency fail. A run that does not finish, or whose output can't be
    read, is raised, because it says nothing about the divider.
    """
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        figures, errors, _, _ = simulate(corner, freq, [16], folder_for("fmax", corner, freq, passives), cycles=7,
                                         passives=passives)
    except Miscount as error:
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{freq / 1e9:g} GHz does not divide: {error}", file=sys.stderr)
        return False, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return not errors and not figures["div16_errors"] and figures["cycles"] >= 4, figures["cpu_s"]


def command_fmax(args):
    if not args.resolution > 0:
        raise MeasureError(f"the resolution of {args.resolution:g} Hz is not positive")
    low, cpu = args.freq[0], 0.0
    good, spent = divides(args.corner, low, args.passives)
    cpu += spent
    if not good:
        print(f"fails at {low / 1e9:g} GHz", file=sys.stderr)
        return 1
    high = low
    while True:
        high += 1e9
        good, spent = divides(args.corner, high, args.passives)
        cpu += spent
        if not good:
            break
        low = high
        if high > 12e9:
            raise MeasureError("no failing frequency below 12 GHz")
    while high - low > args.resolution:
        middle = 0.5 * (low + high)
        good, spent = divides(args.corner, middle, args.passives)
        cpu += spent
        low, high = (middle, high) if good else (low, middle)
    print(f"fmax_ghz = {low / 1e9:g}")
    print(f"fail_ghz = {high / 1e9:g}")
    print(f"cpu_s = {cpu:g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="multi-modulus divider checks")
    parser.add_argument("check", choices=("ratios", "sequence", "fmax", "spot"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--freq", type=float, nargs="+", default=[1.8e9, 3.0e9])
    parser.add_argument("--tchange", type=float, default=20e-12, help="extra delay from lag falling to the ratio change")
    parser.add_argument("--passives", choices=("typ", "bcs", "wcs"))
    parser.add_argument("--resolution", type=float, default=50e6)
    parser.add_argument("--temp", type=float, help="crossing: temperature in place of the corner's")
    parser.add_argument("--vdd", type=float, help="crossing: vdd in place of the corner's")
    parser.add_argument("--vddh", type=float, help="crossing: vddh in place of the corner's")
    args = parser.parse_args(argv)
    try:
        if args.check == "ratios":
            return command_ratios(args)
        if args.check == "sequence":
            return command_sequence(args)
        if args.check == "spot":
            return command_spot(args)
        return command_fmax(args)
    except (MeasureError, spicerun.SimulationError) as error:
        print(error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
