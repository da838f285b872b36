"""Check the d_cosim boundary deck: the logic's outputs through bridges and kit buffers."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import spicerun  # noqa: E402
from model import cosim, lag_bench, lag_domain, loop_analysis  # noqa: E402

DECK = ROOT / "bench" / "model_logic.sp"
NAMES = [f"v(ratio{bit})" for bit in range(4)] + [f"v(sel{bit})" for bit in range(4)]


def decode(data, times, vdd):
    """ratio and sel at each time, refusing any output that sits between the rails."""
    words = []
    for when in times:
        index = int(np.searchsorted(data["time"], when))
        if index >= len(data["time"]):
            raise loop_analysis.AnalysisError(f"no sample at {when:g} s")
        levels = np.array([data[name][index] for name in NAMES]) / vdd
        if np.any((levels > 0.1) & (levels < 0.9)):
            raise loop_analysis.AnalysisError(f"output between the rails at {when:g} s: {levels}")
        bits = [int(level > 0.5) for level in levels]
        words.append((sum(bit << index for index, bit in enumerate(bits[:4])), tuple(bits[4:])))
    return words


def check(data, fcw, mode, vdd, settle=3e-9):
    """Mismatches against the reference sequence, and the word held during reset."""
    fcw_int, fcw_frac = lag_domain.word(fcw)
    lag = data["v(lag)"]
    falls = data["time"][1:][(lag[:-1] >= vdd / 2) & (lag[1:] < vdd / 2)]
    if len(falls) < 10:
        raise loop_analysis.AnalysisError("too few lag pulses")
    reference = lag_domain.sequence(fcw_int, fcw_frac, mode, len(falls))
    expected = [(cycle.ratio, cycle.sel) for cycle in reference]
    found = decode(data, falls + settle, vdd)
    during_reset = decode(data, [15e-9], vdd)[0]
    mismatches = sum(1 for got, want in zip(found, expected) if got != want)
    return mismatches, during_reset == (fcw_int - 16, (0, 0, 0, 0)), len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic boundary deck under d_cosim")
    parser.add_argument("--fcw", type=float, default=24.3)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "run" / "model-logic"))
    parser.add_argument("--low-start", action="store_true", help="rst_n low from time 0, released at 1.1 ns")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    spicerun.prepare(folder, spicerun.corner_header(args.corner), "")
    cosim.compile_logic(folder, args.fcw, lag_domain.STA)
    (folder / "model_logic.txt").unlink(missing_ok=True)
    deck = folder / DECK.name
    text = DECK.read_text()
    if args.low_start:
        text, count = re.subn(r"(?m)^vrst rst_n 0 pwl\(.*\)$", "vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})", text)
        if count != 1:
            raise loop_analysis.AnalysisError("model_logic.sp lost its vrst line")
    deck.write_text(text)
    spicerun.ngspice(deck, folder)
    vdd = spicerun.corners()[args.corner]["vdd"]
    data = loop_analysis.read_wrdata(loop_analysis.read_text(folder / "model_logic.txt"))
    mismatches, reset_ok, cycles = check(data, args.fcw, lag_domain.STA, vdd)
    print(f"boundary_cycles = {cycles}")
    print(f"boundary_mismatches = {mismatches}")
    print(f"boundary_reset_ok = {int(reset_ok)}")
    return 0 if mismatches == 0 and reset_ok else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop_analysis.AnalysisError, lag_bench.BenchError, spicerun.SimulationError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
