"""Phase margin and averaging-mode jitter of a model bench record with the pump codes or filter values changed."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from bench import pfdcp
from model import behaviour, bench, fit, lag_domain, linear, noise

FILTER_KEYS = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")


class LeverError(ValueError):
    pass


def parse_codes(text):
    """Eight band codes from a string such as 00011111 (band 0 first)."""
    if len(text) != 8 or any(char not in "0123" for char in text):
        raise LeverError(f"band codes must be eight digits from 0 to 3, not {text!r}")
    return [int(char) for char in text]


def parse_filter(items):
    """Scale factors of the filter's parts from KEY=FACTOR items."""
    scales = {}
    for item in items:
        key, _, value = item.partition("=")
        if key not in FILTER_KEYS or not value:
            raise LeverError(f"filter changes are KEY=FACTOR with KEY one of {', '.join(FILTER_KEYS)}, not {item!r}")
        scales[key] = float(value)
        if not scales[key] > 0:
            raise LeverError(f"{key} needs a positive factor")
    return scales


def evaluate(record, gains, codes, scales):
    """Phase margin of each band and sta jitter of each word (s), with its ring share."""
    table, window = np.asarray(record["table_hz"], dtype=float), tuple(record["window_v"])
    base = dict(record["parameters"])
    base.update({key: base[key] * factor for key, factor in scales.items()})
    margins = []
    for band, (low, centre, high) in enumerate(table):
        gain = (high - low) / (window[1] - window[0])
        margins.append(linear.phase_margin(fit.with_code(base, gains[codes[band]]), centre / linear.REFERENCE_HZ, gain))
    devices = record["devices"]
    sources = {"pump_on": devices["pump_on"], "reference_jitter_s": devices["reference_jitter_s"],
               "filter": noise.interpolated(devices["filter_hz"], devices["filter_v2_per_hz"])}
    jitter = {}
    for fcw in bench.STA_WORDS:
        band, control, gain = bench.point(table, window, fcw)
        frequency = behaviour.exact_frequency(fcw)
        parameters = dict(fit.with_code(base, gains[codes[band]]), kvco_hz_per_v=gain, vtune_preset_v=control,
                          ring_hz=frequency)
        for flicker in (True, False):
            sources["ring"] = noise.ring_density(record["ring"], frequency, flicker)
            _, _, shares, total = noise.jitter(parameters, fcw, lag_domain.STA, sources)
            jitter[(fcw, flicker)] = (total, shares["ring"], band)
    return margins, jitter


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin and sta jitter of a model record with its levers moved")
    parser.add_argument("record", help="model.json of a model bench run")
    parser.add_argument("--codes", help="pump code of bands 0 to 7, the logic's table when absent")
    parser.add_argument("--filter", nargs="*", default=[], help="KEY=FACTOR scale of a filter part")
    args = parser.parse_args(argv)
    try:
        record_path = Path(args.record)
        record = json.loads(record_path.read_text())
        codes = fit.band_codes() if args.codes is None else parse_codes(args.codes)
        scales = parse_filter(args.filter)
        gains = fit.code_gains(record_path.parent / "pump", record["parameters"])
        margins, jitter = evaluate(record, gains, codes, scales)
    except (OSError, ValueError, KeyError, LeverError, fit.FitError, linear.LinearError, pfdcp.BenchError, noise.NoiseError) as error:
        print(f"levers: {error}", file=sys.stderr)
        return 1
    for band, (margin, crossover) in enumerate(margins):
        print(f"note: band {band}, code {codes[band]}: {margin:.1f} deg at {crossover / 1e6:.2f} MHz")
    for (fcw, flicker), (total, ring, band) in jitter.items():
        if flicker:
            white = jitter[(fcw, False)][0]
            print(f"note: sta {fcw:g} (band {band}): {total * 1e12:.2f} ps, ring {ring * 1e12:.2f}, "
                  f"{white * 1e12:.2f} without the ring stages' flicker")
    print("note: jitter figures are estimates")
    for code, gain in enumerate(gains):
        print(f"pump_gain_code{code}_ua = {gain * 1e6:.2f}")
    worst = min(range(len(margins)), key=lambda band: margins[band][0])
    print(f"pm_min_deg = {margins[worst][0]:.2f}")
    print(f"pm_min_band = {worst}")
    print(f"jitter_sta_ps = {max(value[0] for key, value in jitter.items() if key[1]) * 1e12:.3f}")
    print(f"jitter_sta_white_ps = {max(value[0] for key, value in jitter.items() if not key[1]) * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
