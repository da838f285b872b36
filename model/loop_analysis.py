"""Edges, time error, lock time and ripple from the loop model's output files."""

import re
from pathlib import Path

import numpy as np

from model import lag_domain

REFERENCE_PERIOD = 10e-9


class AnalysisError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"missing {path}")
    return path.read_text()


def read_wrdata(text):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise AnalysisError("wrdata file holds no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise AnalysisError(f"wrdata line {number} not numeric: {line[:80]!r}") from None
        if len(row) != len(names):
            raise AnalysisError(f"wrdata line {number} has {len(row)} columns, not {len(names)}")
        rows.append(row)
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise AnalysisError("wrdata time runs backwards")
    # points closer than the printed digits repeat a time; the later one is kept
    data = data[np.concatenate([steps > 0, [True]])]
    return {name: data[:, index] for index, name in enumerate(names)}


VCD_TIMESCALE = re.compile(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end")
VCD_VAR = re.compile(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end")


def read_vcd(text):
    """Rising and falling edge times of every 1-bit wire in an eprvcd dump."""
    scale = VCD_TIMESCALE.search(text)
    if not scale:
        raise AnalysisError("vcd has no timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    codes = {code: name for code, name in VCD_VAR.findall(text)}
    if "$enddefinitions" not in text or not codes:
        raise AnalysisError("vcd has no definitions")
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    edges = {name: {"rise": [], "fall": []} for name in codes.values()}
    state = {}
    now = None
    for line in body.split():
        if line in ("$dumpvars", "$end"):
            continue
        if line.startswith("#"):
            now = int(line[1:]) * unit
            continue
        value, code = line[0], line[1:]
        if value not in "01xz" or code not in codes:
            raise AnalysisError(f"vcd line not understood: {line!r}")
        name = codes[code]
        if now is not None and state.get(name) in ("0", "1") and value != state[name]:
            edges[name]["rise" if value == "1" else "fall"].append(now)
        state[name] = value
    return {name: {kind: np.array(times) for kind, times in found.items()} for name, found in edges.items()}


def peak_to_peak(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise AnalysisError("ripple window holds too few points")
    return float(np.max(value[window]) - np.min(value[window]))


def feedback_cycles(edges, period, elements=4):
    """Per divider cycle: the lead edge, each element's lag bit and the mean feedback edge."""
    leads = edges["lead"]["rise"]
    feedback = [edges[f"fb{index}"]["rise"] for index in range(elements)]
    cycles = []
    for lead in leads:
        bits, times = [], []
        for element in feedback:
            near = element[(element > lead - 0.25 * period) & (element < lead + 1.5 * period)]
            if len(near) != 1:
                raise AnalysisError(f"element edge missing or doubled near {lead:g} s")
            lag = int(round((near[0] - lead) / period))
            if lag not in (0, 1):
                raise AnalysisError(f"element edge {lag} periods from lead at {lead:g} s")
            bits.append(lag)
            times.append(near[0])
        cycles.append((lead, tuple(bits), float(np.mean(times))))
    return cycles


def reference_index(edges, leads):
    """For each divider cycle ending at a lead edge, the lag-domain output that set it (1 is the first)."""
    release = edges["rst_n"]["rise"]
    if len(release) != 1:
        raise AnalysisError("reset released more or less than once")
    falls = edges["lag"]["fall"]
    falls = falls[falls > release[0]]
    return np.searchsorted(falls, leads)


def checked_cycles(edges, period, fcw, mode):
    """Divider cycles after reset, each checked against the lag-domain output counted for it."""
    fcw_int, fcw_frac = lag_domain.word(fcw)
    cycles = feedback_cycles(edges, period)
    leads = np.array([cycle[0] for cycle in cycles])
    outputs = reference_index(edges, leads)
    reference = lag_domain.sequence(fcw_int, fcw_frac, mode, int(outputs[-1]) + 1)
    checked = []
    for index in range(1, len(cycles)):
        if outputs[index] < 1:
            continue
        expected = reference[outputs[index] - 1]
        ratio = int(round((leads[index] - leads[index - 1]) / period))
        if (ratio, cycles[index][1]) != (expected.divide, expected.sel):
            raise AnalysisError(
                f"cycle ending at {leads[index]:g} s divides by {ratio} with lag bits {cycles[index][1]}, "
                f"the logic asked for {expected.divide} and {expected.sel}")
        checked.append((int(outputs[index]), cycles[index][2]))
    return checked, reference


def calibrate(edges, fcw, mode, period, early, min_cycles=12, max_spread=None, after=3 * REFERENCE_PERIOD):
    """First reference edge: `early` ahead of the mean feedback edge with the modulator's pattern removed."""
    fcw_int, fcw_frac = lag_domain.word(fcw)
    exact = fcw_int + fcw_frac / lag_domain.ONE
    checked, reference = checked_cycles(edges, period, fcw, mode)
    if len(checked) < min_cycles:
        raise AnalysisError("calibration run holds too few divider cycles")

    vector = [cycle.quarters / 4 if mode == lag_domain.STA else cycle.divide for cycle in reference]
    pattern = np.concatenate([[0.0], np.cumsum(np.array(vector) - exact)])
    counts = np.array([count for count, _ in checked])
    means = np.array([mean for _, mean in checked])
    offsets = means - period * pattern[counts] - counts * REFERENCE_PERIOD
    spread = float(np.ptp(offsets))
    if spread > (0.05 * period if max_spread is None else max_spread):
        raise AnalysisError(f"mean feedback edge off its pattern by {spread:g} s")
    later = np.nonzero(means > after)[0]
    if later.size == 0:
        raise AnalysisError(f"no divider cycle after {after * 1e9:g} ns")
    first = int(counts[later[0]])
    return float(np.mean(offsets)) + first * REFERENCE_PERIOD - early, spread
