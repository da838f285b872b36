"""The ring's noise with the V-to-I taken through its bias lines, against the held points' bound alone."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from bench import osc, spicerun, timing
from model import behaviour, bench, lag_domain, loop_analysis, noise

ROOT = Path(__file__).resolve().parent.parent


def flicker_rate(ring):
    """The held points' flicker as the phase rate's A of A / f ((rad/s)^2), averaged in amplitude."""
    return float(np.mean(np.sqrt(ring["flicker"])) ** 2)


def line_flicker_rate(ring):
    """Flicker of the bias lines' frequency noise as the phase rate's A ((rad/s)^2)."""
    flicker, _ = noise.flicker_white(ring["fm_hz"], ring["fm_hz2_per_hz"])
    return (2 * np.pi) ** 2 * flicker


def plain(ring):
    """The same ring taken at the held points alone, with nothing held but its outputs."""
    return {"frequency_hz": ring["frequency_hz"], "flicker": ring["flicker_plain"], "white": ring["white_plain"]}


def sta_jitter(record, ring, words=bench.STA_WORDS):
    """Integrated jitter (s) and its ring share at each sta word, with the record's loop and this ring."""
    table, window = np.asarray(record["table_hz"], dtype=float), tuple(record["window_v"])
    devices = record["devices"]
    sources = {"pump_on": devices["pump_on"], "reference_jitter_s": devices["reference_jitter_s"],
               "filter": noise.interpolated(devices["filter_hz"], devices["filter_v2_per_hz"])}
    result = {}
    for fcw in words:
        band, control, gain = bench.point(table, window, fcw)
        frequency = behaviour.exact_frequency(fcw)
        parameters = dict(record["parameters"], kvco_hz_per_v=gain, vtune_preset_v=control, ring_hz=frequency)
        sources["ring"] = noise.ring_density(ring, frequency)
        _, _, shares, total = noise.jitter(parameters, fcw, lag_domain.STA, sources)
        result[fcw] = (total, shares["ring"])
    return result


def run(header, netlist, folder, record):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ring_flicker.json").unlink(missing_ok=True)
    start = behaviour.cpu_seconds()
    table, window = np.asarray(record["table_hz"], dtype=float), tuple(record["window_v"])
    band, control, _ = bench.point(table, window, bench.CENTRE_WORD)
    ring_hz = behaviour.curve_value(table[band], window, control)
    ring = noise.ring_with_lines(header, netlist, folder, band, control, ring_hz, plain=True)
    cpu = behaviour.cpu_seconds() - start

    bound = plain(ring)
    with_lines, held = sta_jitter(record, ring), sta_jitter(record, bound)
    lines = ring["lines"]
    for net in lines["lines"]:
        print(f"note: {net} at {lines['voltages_v'][net]:.4f} V, ring gain {lines['gains_hz_per_v'][net] / 1e9:.3f} GHz/V")
    for fcw in with_lines:
        print(f"note: sta {fcw:g}: {with_lines[fcw][0] * 1e12:.2f} ps rms (ring {with_lines[fcw][1] * 1e12:.2f}) with "
              f"the lines, {held[fcw][0] * 1e12:.2f} ps (ring {held[fcw][1] * 1e12:.2f}) from the held points alone")
    print("note: jitter figures are estimates")
    rates = {"held": flicker_rate(bound), "lines": line_flicker_rate(ring), "own": flicker_rate(ring)}
    print(f"band = {band}")
    print(f"control_v = {control:.4f}")
    print(f"ring_ghz = {lines['rest_hz'] / 1e9:.4f}")
    print(f"held_flicker = {rates['held']:.4g}")
    print(f"line_flicker = {rates['lines']:.4g}")
    print(f"own_flicker = {rates['own']:.4g}")
    print(f"flicker_ratio = {(rates['lines'] + rates['own']) / rates['held']:.3f}")
    print(f"held_white = {float(np.mean(bound['white'])):.4g}")
    print(f"own_white = {float(np.mean(ring['white'])):.4g}")
    print(f"jitter_sta_held_ps = {max(value[0] for value in held.values()) * 1e12:.3f}")
    print(f"jitter_sta_lines_ps = {max(value[0] for value in with_lines.values()) * 1e12:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    (folder / "ring_flicker.json").write_text(json.dumps(ring, indent=1, default=float))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="the ring's noise through its bias lines against the held points alone")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", required=True, help="model.json of a model bench run at the same corner")
    args = parser.parse_args(argv)
    try:
        record = json.loads(Path(args.record).read_text())
        header, netlist = spicerun.corner_header(args.corner), spicerun.built_cells()
        return run(header, netlist, ROOT / "build" / "run" / f"ring-flicker-{args.corner}", record)
    except (OSError, ValueError, KeyError, noise.NoiseError, osc.OscillatorError, spicerun.SimulationError,
            timing.MeasurementError, loop_analysis.AnalysisError) as error:
        print(f"ring_flicker: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
