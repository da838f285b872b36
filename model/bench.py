"""The model bench: block fits at one corner, then settling, phase margin, jitter estimate and spurs."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from bench import osc, pfdcp, sel_measure, spicerun, timing
from model import behaviour, boost, fit, lag_bench, lag_domain, linear, loop_analysis, noise

ROOT = Path(__file__).resolve().parent.parent
STA_WORDS = (18.3, 24.3, 29.9)
FALLBACK_WORDS = (19.3, 24.3, 27.7)
SPUR_WORDS = (24.3, 24.01)
CENTRE_WORD = 24.3
STEP_WORD = behaviour.STEP_TO


def point(table, window, fcw):
    """Band, control voltage and gain (Hz/V) that put the fitted ring on a word."""
    frequency = behaviour.exact_frequency(fcw)
    band = behaviour.band_for(table, frequency)
    control = behaviour.control_for(table[band], window, frequency)
    return band, control, behaviour.gain_at(table[band], window, control)


def margins(parameters, table, window, codes=None, gains=None):
    """Phase margin and crossover of each band at its centre, with the band's own gain and pump code."""
    result = []
    for band, (low, centre, high) in enumerate(table):
        gain = (high - low) / (window[1] - window[0])
        chosen = parameters if codes is None else fit.with_code(parameters, gains[codes[band]])
        margin, crossover = linear.phase_margin(chosen, centre / linear.REFERENCE_HZ, gain)
        result.append((band, margin, crossover, gain))
    return result


def jitter_cases(base, table, window, ring, devices, flicker=True, codes=None, gains=None):
    """Integrated jitter of each word and mode, with each word's own band and gain."""
    sources = {"pump_on": devices["pump_on"], "reference_jitter_s": devices["reference_jitter_s"],
               "filter": noise.interpolated(devices["filter_hz"], devices["filter_v2_per_hz"])}
    cases = {}
    for mode, words in (("sta", STA_WORDS), ("fallback", FALLBACK_WORDS)):
        for fcw in words:
            band, control, gain = point(table, window, fcw)
            coded = base if codes is None else fit.with_code(base, gains[codes[band]])
            parameters = dict(coded, kvco_hz_per_v=gain, vtune_preset_v=control,
                              ring_hz=behaviour.exact_frequency(fcw))
            sources["ring"] = noise.ring_density(ring, behaviour.exact_frequency(fcw), flicker)
            cases[(mode, fcw)] = noise.jitter(parameters, fcw, lag_domain.STA if mode == "sta" else lag_domain.FALLBACK,
                                              sources)
    return cases


def worst_case(cases, mode):
    """The (mode, word) of a mode whose integrated jitter is largest."""
    chosen = [case for case in cases if case[0] == mode]
    if not chosen:
        raise noise.NoiseError(f"no jitter case in the {mode} mode")
    return max(chosen, key=lambda case: cases[case][3])


def boost_half(parameters, tolerance=0.02):
    """The fitted boost switch, and R1's piece next to C1 within tolerance of the half that the model shorts."""
    if "ron_boost_ohm" not in parameters or "r1_c1_ohm" not in parameters:
        raise fit.FitError("the filter fit gave no boost switch")
    half = 0.5 * parameters["r1_ohm"]
    if abs(parameters["r1_c1_ohm"] - half) > tolerance * half:
        raise fit.FitError(f"R1's piece next to C1 is {parameters['r1_c1_ohm']:.0f} ohm, but the model's boost "
                           f"shorts half of R1 ({half:.0f} ohm)")
    return parameters["ron_boost_ohm"]


def run(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for record in ("fits.json", "model.json"):
        (folder / record).unlink(missing_ok=True)
    start = behaviour.cpu_seconds()
    oscillator = fit.fit_oscillator(header, netlist, folder / "osc")
    table, window = np.array(oscillator["table_hz"]), tuple(oscillator["window_v"])
    band, control, gain = point(table, window, CENTRE_WORD)
    ring_hz = behaviour.curve_value(table[band], window, control)
    supply = fit.fit_supply(header, netlist, folder / "supply", band, control)
    pump = fit.fit_pump(header, netlist, folder / "pump")
    pfd = fit.fit_pfd(header, netlist, folder / "pfd")
    selector = fit.fit_selector(header, netlist, folder / "selector")
    loop_filter = fit.fit_filter(header, netlist, folder / "filter")
    base = fit.parameters(pump, pfd, loop_filter, selector, ring_hz, gain, control, supply=supply, window=window)
    boost_half(base)
    fitted_cpu = behaviour.cpu_seconds() - start

    devices = noise.device_estimate(header, netlist, folder / "devices", control)
    ring = noise.ring_estimate(header, netlist, folder / "ring", band, control, ring_hz)
    noise_cpu = behaviour.cpu_seconds() - start - fitted_cpu
    (folder / "fits.json").write_text(json.dumps({"parameters": base, "table_hz": table.tolist(), "window_v": window,
                                                  "ring": ring, "devices": devices}, indent=1, default=float))

    codes, gains = fit.band_codes(), fit.code_gains(folder / "pump", base)

    def coded(fcw):
        return fit.with_code(base, gains[codes[behaviour.band_for(table, behaviour.exact_frequency(fcw))]])

    bands = margins(base, table, window, codes, gains)
    # the step runs at the pump code of the band after it, which the logic presets with the band,
    # and at the boost code for the boost's cycles after the hold
    stepped = boost.boosted(coded(STEP_WORD), gains, ron_ohm=base["ron_boost_ohm"])
    boost_pm, boost_crossover = boost.boost_margin(stepped, table, window)
    settle_s, settled, settle_runs = behaviour.settle(folder / "settle", header, stepped, table, window)
    spurs = [behaviour.spur_run(folder / "spur", header, coded(fcw), table, window, fcw) for fcw in SPUR_WORDS]
    cases = jitter_cases(base, table, window, ring, devices, codes=codes, gains=gains)
    white = jitter_cases(base, table, window, ring, devices, flicker=False, codes=codes, gains=gains)
    cpu = behaviour.cpu_seconds() - start

    sta = worst_case(cases, "sta")
    fallback = worst_case(cases, "fallback")
    worst_band = min(bands, key=lambda entry: entry[1])
    worst_spur = max(range(len(SPUR_WORDS)), key=lambda index: spurs[index][0])
    print(f"note: settling boost for {boost.BOOST_CYCLES} reference cycles after the hold at code {boost.BOOST_CODE}, "
          f"{stepped['boost_gain']:.2f} times the pump current, switch {stepped['ron_boost_ohm']:.0f} ohm across "
          f"{0.5 * stepped['r1_ohm']:.0f} ohm; phase margin in the boost state (not the row) {boost_pm:.1f} deg at "
          f"{boost_crossover / 1e6:.2f} MHz")
    for end in settle_runs:
        print(f"note: settling with vctrl at the window's {end['end']} end: {end['settle_s'] * 1e6:.3f} us against "
              f"the locked run, {end['settle_word_s'] * 1e6:.3f} us against the word, "
              f"band {end['band_before']} to {end['band_after']}{'' if end['settled'] else ', not settled by the end of the run'}")
    print(f"note: in lock at {STEP_WORD:g} the 16-cycle average strays up to {settle_runs[0]['locked_stray_ppm']:.1f} ppm "
          "from the word from 1 us after the modulator's restart")
    for entry in bands:
        print(f"note: band {entry[0]}, pump code {codes[entry[0]]}: phase margin {entry[1]:.1f} deg at "
              f"{entry[2] / 1e6:.2f} MHz, gain {entry[3] / 1e6:.0f} MHz/V")
    print("note: charge gain of the four pumps by code " + ", ".join(f"{gain * 1e6:.1f}" for gain in gains) + " uA")
    for (mode, fcw), (_, _, shares, total) in cases.items():
        parts = ", ".join(f"{name} {value * 1e12:.2f}" for name, value in shares.items())
        print(f"note: jitter estimate, {mode} {fcw:g}: {total * 1e12:.2f} ps rms ({parts})")
    for fcw, (level, offset) in zip(SPUR_WORDS, spurs):
        print(f"note: largest fractional spur at {fcw:g}: {level:.1f} dBc at {offset / 1e6:.2f} MHz")
    print("note: jitter figures are estimates from .noise at bias points, the ring's impulse sensitivity and "
          "the modulator's sequence through the linearised loop, with the ring's flicker at its upper bound; "
          "the _white figures leave the ring's flicker out and bound the estimate from below")
    print(f"settle_us = {settle_s * 1e6:.4f}")
    print(f"settled = {int(settled)}")
    print(f"settle_word_us = {max(end['settle_word_s'] for end in settle_runs) * 1e6:.4f}")
    print(f"pm_min_deg = {worst_band[1]:.2f}")
    print(f"pm_min_band = {worst_band[0]}")
    print(f"jitter_sta_ps = {cases[sta][3] * 1e12:.3f}")
    print(f"jitter_sta_fcw = {sta[1]:g}")
    print(f"jitter_sta_white_ps = {white[worst_case(white, 'sta')][3] * 1e12:.3f}")
    print(f"jitter_fallback_ps = {cases[fallback][3] * 1e12:.3f}")
    print(f"jitter_fallback_fcw = {fallback[1]:g}")
    print(f"jitter_fallback_white_ps = {white[worst_case(white, 'fallback')][3] * 1e12:.3f}")
    print(f"frac_spur_dbc = {spurs[worst_spur][0]:.2f}")
    print(f"frac_spur_offset_mhz = {spurs[worst_spur][1] / 1e6:.3f}")
    print(f"ron_boost_ohm = {stepped['ron_boost_ohm']:.2f}")
    print(f"r1_c1_ohm = {base['r1_c1_ohm']:.1f}")
    print(f"static_offset_ps = {base['static_offset_s'] * 1e12:.1f}")
    print(f"pump_gain_ua = {base['pump_gain_a'] * 1e6:.2f}")
    print(f"pump_gain_step_ua = {coded(STEP_WORD)['pump_gain_a'] * 1e6:.2f}")
    print(f"pfd_reset_ps = {base['pfd_reset_s'] * 1e12:.1f}")
    print(f"selector_delay_ps = {base['selector_delay_s'] * 1e12:.1f}")
    print(f"ring_isf_rad_per_fc_max = {max(abs(value) for value in ring['isf_rad_per_c']) * 1e-15:.4f}")
    print(f"fit_cpu_s = {fitted_cpu:.0f}")
    print(f"noise_cpu_s = {noise_cpu:.0f}")
    print(f"cpu_s = {cpu:.0f}")

    record = {"parameters": base, "codes": codes, "code_gains_a": gains, "table_hz": table.tolist(),
              "window_v": list(window), "ring": ring,
              "devices": devices, "settle": settle_runs, "bands": bands,
              "spurs": [[fcw, level, offset] for fcw, (level, offset) in zip(SPUR_WORDS, spurs)],
              "phase_noise": {f"{mode} {fcw:g}": {"frequency_hz": list(value[0]),
                                                  **{name: list(density) for name, density in value[1].items()}}
                              for (mode, fcw), value in cases.items()}}
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    return 0


ERRORS = (behaviour.ModelError, fit.FitError, noise.NoiseError, linear.LinearError, loop_analysis.AnalysisError,
          lag_bench.BenchError, spicerun.SimulationError, timing.MeasurementError, osc.OscillatorError,
          pfdcp.BenchError, sel_measure.MeasurementError)


def main(argv=None):
    parser = argparse.ArgumentParser(description="model bench: block fits, settling, phase margin, jitter, spurs")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        inputs = spicerun.signoff_inputs()
        if inputs:
            header, netlist, folder = inputs
        else:
            header, netlist = spicerun.corner_header(args.corner), spicerun.built_cells()
            folder = ROOT / "build" / "run" / f"model-{args.corner}"
        return run(header, netlist, folder)
    except ERRORS as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
