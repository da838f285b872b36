"""Generates doc/plots/settle_ff.png, the word step's averaged frequency error against time, from the
traces that ``python3 -m model.boost RECORD --corner CORNER --traces`` writes."""

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

TOLERANCE_PPM = 100
# (variant folder, column, label)
CURVES = (("plain", 1, "against the word"), ("plain", 2, "against the locked run"),
          ("ideal", 1, "unquantised divider, against the word"), ("boost", 2, "with the boost, against the locked run"))


def traces(folder, end):
    """The curves that exist for one end of the window: (label, times in us, error in ppm)."""
    found = []
    for variant, column, label in CURVES:
        path = Path(folder) / variant / f"error_{end}.txt"
        if not path.is_file():
            continue
        table = np.loadtxt(path, ndmin=2)
        if table.shape[1] < 3 or table.shape[0] < 10:
            raise ValueError(f"{path} holds too few rows or columns")
        found.append((f"{variant}, {label}", table[:, 0] * 1e6, table[:, column]))
    if not found:
        raise ValueError(f"no error traces under {folder}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="averaged frequency error of the model's word step against time")
    parser.add_argument("folder", help="the boost folder beside the record")
    parser.add_argument("output")
    parser.add_argument("--end", choices=("low", "high"), default="low")
    parser.add_argument("--label", required=True, help="the run that made the traces, shown in the title")
    args = parser.parse_args(argv)
    try:
        curves = traces(args.folder, args.end)
    except (OSError, ValueError) as error:
        print(f"plot_settle: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, time, error in curves:
        axes.plot(time, error, linewidth=0.9, label=label)
    for level in (-TOLERANCE_PPM, TOLERANCE_PPM):
        axes.axhline(level, color="black", linewidth=0.6, linestyle="--")
    axes.set_ylim(-400, 400)
    axes.set_xlabel("time after the step (us)")
    axes.set_ylabel("16-cycle frequency error (ppm)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    label = textwrap.fill(f"{args.label}, model", 90)
    axes.set_title(f"Word step 24.3 to 26.7, vctrl at the window's {args.end} end\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, metadata={"Software": "python3 -m model.plot_settle"})
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
