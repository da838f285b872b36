"""Short oscillator runs on the oscillator bench's table deck, for benches that need a band,
a control voltage or a gain at their own corner."""

from pathlib import Path

import numpy as np

from bench import osc, spicerun


class PointError(RuntimeError):
    pass


def run(header, netlist, folder, points, windows, step):
    """Ring frequency over each window of one table-deck run.

    points are (band, control) in schedule order and windows (start, measure from, measure to),
    one a point.
    """
    folder = Path(folder)
    windows = np.asarray(windows, dtype=float)
    if len(points) == 0 or windows.shape != (len(points), 3):
        raise PointError("every point needs one window")
    spicerun.prepare(folder, header, netlist)
    wave = folder / "osc_wave.txt"
    wave.unlink(missing_ok=True)
    deck = folder / "osc_points.sp"
    deck.write_text(osc.table_deck(points, windows, step))
    spicerun.ngspice(deck, folder)
    time, (ring, *_rest) = osc.read_wave(wave, 7)
    if time[-1] < windows[-1, 2] - 1e-12:
        raise PointError(f"the run in {folder} ends at {time[-1] * 1e9:.2f} ns, before its last window")
    return np.array([osc.cycle_frequency(time, ring, start, stop) for _begin, start, stop in windows])
