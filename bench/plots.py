"""The datasheet's plots: the ring's tuning curves and the settling run's lock transient.

    python3 -m bench.plots tuning LOG --vdd 1.2 --label "tt, schematic, osc bench" OUT.png
    python3 -m bench.plots lock RUN_FOLDER --fcw 24.3 --start-ns S --label "..." OUT.png

LOG is what the oscillator bench printed (`name = value` lines); RUN_FOLDER is the settling run's
folder, whose edges.vcd holds the ring's edges and analog.txt vctrl, and S is the reference start
that the settling bench printed. Each plot names the run it was made from.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from bench import fcw, loop, osc, spicerun, timing
from model import loop_analysis


def tuning_points(text, vdd):
    """Control voltages and the eight bands' frequencies (GHz) at the window's low end, centre and high end."""
    found = spicerun.values(text)
    vlow = osc.deck_params(osc.SWEEP, ("vlow",))["vlow"]
    volts = np.array([vlow, vdd / 2, vdd - vlow])
    rows = []
    for band in range(osc.BANDS):
        names = [f"band{band}_low_ghz", f"band{band}_ghz", f"band{band}_high_ghz"]
        missing = [name for name in names if name not in found]
        if missing:
            raise osc.OscillatorError(f"the oscillator log has no {missing[0]}")
        rows.append([found[name] for name in names])
    return volts, np.array(rows)


def lock_trace(folder, word, mode, start):
    """Time (s) and time error (s) of the ring's edges from the first reference edge, against the
    ideal clock the settling bench anchors, and vctrl over the run."""
    _integer, _fraction, exact = fcw.fields(word, mode)
    ring = loop_analysis.read_vcd(loop_analysis.read_text(Path(folder) / "edges.vcd"))["ring"]["rise"]
    edges, error = loop.anchored_trace(ring, start, exact * fcw.REFERENCE_HZ, loop.PHASE_ERROR_S)
    time, columns = timing.read_columns(Path(folder) / "analog.txt", 6)
    return edges - start, error, time - start, columns[5]


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("kind", choices=("tuning", "lock"))
    parser.add_argument("source")
    parser.add_argument("out")
    parser.add_argument("--label", required=True, help="the run the plot comes from")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--fcw", default="24.3")
    parser.add_argument("--mode", default="sta")
    parser.add_argument("--start-ns", type=float, help="first reference edge of the loop run")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        if args.kind == "tuning":
            volts, table = tuning_points(Path(args.source).read_text(), args.vdd)
            figure, axes = pyplot.subplots(figsize=(5, 3.6), dpi=100)
            for band, row in enumerate(table):
                axes.plot(volts, row, marker="o", label=f"band {band}")
            axes.axhspan(1.8, 3.0, color="0.9", zorder=0)
            axes.set_xlabel("vtune (V)")
            axes.set_ylabel("output (GHz)")
            axes.legend(fontsize=6, ncol=2)
        else:
            if args.start_ns is None:
                raise timing.MeasurementError("the lock plot needs --start-ns")
            edges, error, time, control = lock_trace(args.source, args.fcw, args.mode, args.start_ns * 1e-9)
            figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(5, 4.2), dpi=100, sharex=True)
            top.plot(edges * 1e9, error * 1e12, lw=0.6)
            top.axhspan(-20, 20, color="0.85", zorder=0)
            top.set_ylabel("time error (ps)")
            bottom.plot(time * 1e9, control, lw=0.6)
            bottom.set_ylabel("vctrl (V)")
            bottom.set_xlabel("time from the first reference edge (ns)")
        figure.suptitle(args.label, fontsize=8)
        figure.tight_layout()
        figure.savefig(args.out)
    except (OSError, osc.OscillatorError, timing.MeasurementError, fcw.WordError, loop_analysis.AnalysisError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
