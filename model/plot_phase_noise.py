"""Generates doc/plots/phase_noise_tt.png, the model bench's phase noise estimate by source for one word
and mode, from the record of a model bench run."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

SOURCES = ("ring", "pump", "reference", "filter", "quantization")


def curves(record, case):
    """Frequencies and each source's single-sideband phase noise (dBc/Hz), and their total."""
    if case not in record.get("phase_noise", {}):
        raise KeyError(f"the record holds no case {case!r}")
    entry = record["phase_noise"][case]
    frequency = np.asarray(entry["frequency_hz"], dtype=float)
    densities = {name: np.asarray(entry[name], dtype=float) for name in SOURCES}
    total = sum(densities.values())
    # a one-sided phase PSD of S rad^2/Hz is L = S / 2
    return frequency, {name: 10 * np.log10(value / 2) for name, value in densities.items()}, 10 * np.log10(total / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source from a model bench record")
    parser.add_argument("record")
    parser.add_argument("output")
    parser.add_argument("--case", default="sta 24.3")
    parser.add_argument("--label", required=True, help="the run that made the record, shown in the title")
    args = parser.parse_args(argv)
    try:
        record = json.loads(Path(args.record).read_text())
        frequency, parts, total = curves(record, args.case)
    except (OSError, KeyError, ValueError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in SOURCES:
        axes.semilogx(frequency, parts[name], label=name)
    axes.semilogx(frequency, total, color="black", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(max(-180, math.floor(np.min(total) / 10) * 10 - 40), math.ceil(np.max(total) / 10) * 10 + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(f"Phase noise estimate by source, {args.case}\n{args.label}, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, metadata={"Software": "python3 -m model.plot_phase_noise"})
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
