"""Short oscillator runs on the oscillator bench's table deck, for benches that need a band,
a control voltage or a gain at their own corner."""

import re
from pathlib import Path

import numpy as np

from bench import osc, spicerun

SOLUTION = re.compile(r"Initial Transient Solution\s*\n-+\s*\n\s*\nNode\s+Voltage\s*\n-+\s+-+\s*\n(.*?)\n\s*\n",
                      re.DOTALL)


class PointError(RuntimeError):
    pass


def initial_solution(text, skip=()):
    """Node voltages of the operating point that ngspice printed before a transient.

    Device-internal nodes and source branches (names with #) and the nodes in skip are left out.
    """
    match = SOLUTION.search(text)
    if not match:
        raise PointError("the run printed no initial transient solution")
    found = {}
    for line in match.group(1).splitlines():
        words = line.split()
        if len(words) != 2:
            raise PointError(f"unreadable line in the initial solution: {line.strip()!r}")
        name, value = words
        try:
            number = float(value)
        except ValueError:
            raise PointError(f"unreadable voltage in the initial solution: {line.strip()!r}") from None
        if "#" not in name and name not in skip:
            found[name] = number
    if len(found) < 10:
        raise PointError(f"the initial solution holds {len(found)} usable nodes")
    return found


def run(header, netlist, folder, points, windows, step, seed=None):
    """Ring frequency over each window of one table-deck run, and what ngspice printed.

    points are (band, control) in schedule order and windows (start, measure from, measure to),
    one a point. seed holds node voltages to start the operating point from.
    """
    folder = Path(folder)
    windows = np.asarray(windows, dtype=float)
    if len(points) == 0 or windows.shape != (len(points), 3):
        raise PointError("every point needs one window")
    spicerun.prepare(folder, header, netlist)
    wave = folder / "osc_wave.txt"
    wave.unlink(missing_ok=True)
    deck = folder / "osc_points.sp"
    deck.write_text(osc.table_deck(points, windows, step, seed=seed))
    text = spicerun.ngspice(deck, folder)
    time, (ring, *_rest) = osc.read_wave(wave, 7)
    if time[-1] < windows[-1, 2] - 1e-12:
        raise PointError(f"the run in {folder} ends at {time[-1] * 1e9:.2f} ns, before its last window")
    return np.array([osc.cycle_frequency(time, ring, start, stop) for _begin, start, stop in windows]), text
