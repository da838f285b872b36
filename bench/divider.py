"""Divider and phase selector on transistors: every ratio and the jumps between 16 and 31."""

import argparse
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench import osc, osc_points, spicerun
from bench.timing import MeasurementError, crossings

DECK = Path(__file__).with_name("divider.sp")
WAVE = "divider_wave.txt"
COLUMNS = ["v(clkp)", "v(clkn)", "v(modp)", "v(modn)", "v(lead)", "v(lag)", "v(fb0)", "v(fb1)", "v(fb2)",
           "v(fb3)", "v(sel0)", "v(sel1)", "v(sel2)", "v(sel3)", "v(ratio0)", "v(ratio1)", "v(ratio2)",
           "v(ratio3)", "v(div16)"]

# one ratio a cycle after two of start-up: every ratio, 16 to 31 and back, and large steps between
RATIOS = [16, 16, 31, 16, 17, 30, 18, 29, 19, 28, 20, 27, 21, 26, 22, 25, 23, 24]
# the logic's select words are a thermometer of the DWA pointer (element 3 never lags); every
# pointer step from 0 to 3 occurs
POINTERS = [0, 0, 1, 3, 0, 2, 2, 3, 1, 0, 3, 3, 0, 1, 2, 0, 0, 3]
WARM_UP = 2
STEPS_PER_CYCLE = 16
# the first modulus edge comes 10 to 15 ns after the supplies ramp at the corners, 27 ns at ss, -40 C
# and low supply
START_S = 15e-9
# no time step is longer than this: at 21 ps (16 steps a period at 3.0 GHz) Newton stopped the
# run in the selector's npn13G2 at ss, at 0.8 to 20 ns, and 16.7 ps ran through
MAX_STEP = 16.7e-12
FULL_SCALE_HZ = 3.0e9
# the centres' run starts 3 ns before band 0, whose centre is far below 3.0 GHz at every corner
CENTRE_START = 3e-9
# ibias_ring of the bias block's schematic at -40, 27 and 125 C (bias_dc.sp), in uA
BIAS_UA = {"tt": {-40.0: 15.54, 27.0: 20.01, 125.0: 26.41},
           "ss": {-40.0: 14.10, 27.0: 18.14, 125.0: 23.91},
           "ff": {-40.0: 17.29, 27.0: 22.28, 125.0: 29.42}}


class DividerError(RuntimeError):
    pass


def select_word(pointer):
    if not 0 <= pointer <= 3:
        raise DividerError(f"there is no DWA pointer {pointer}")
    return (1 << pointer) - 1


def sequence_source(ratios, pointers):
    """SystemVerilog of a sequencer that plays the ratio and select words on the logic's edges.

    As in the lag domain, the ratio register loads on the rising edge of lag and the selects
    on its falling edge, one entry a divider cycle, wrapping around.
    """
    if len(ratios) != len(pointers) or len(ratios) < 2:
        raise DividerError("the ratio and select lists must match and hold two or more cycles")
    for ratio in ratios:
        if not 16 <= ratio <= 31:
            raise DividerError(f"ratio {ratio} is outside 16 to 31")
    words = [select_word(pointer) for pointer in pointers]
    entries = "\n".join(f"      {index}: begin ratio_next = 4'd{ratio - 16}; sel_next = 4'b{word:04b}; end"
                         for index, (ratio, word) in enumerate(zip(ratios, words)))
    return f"""`timescale 1ns/1ps

module divider_sequence (
  input  logic       lag,
  input  logic       rst_n,
  output logic [3:0] ratio,
  output logic [3:0] sel
);

  logic [7:0] index;
  logic [3:0] ratio_next;
  logic [3:0] sel_next;

  always_comb begin
    ratio_next = 4'd0;
    sel_next = 4'd0;
    case (index)
{entries}
      default: ;
    endcase
  end

  always_ff @(posedge lag or negedge rst_n)
    if (!rst_n)
      ratio <= 4'd{ratios[0] - 16};
    else
      ratio <= ratio_next;

  always_ff @(negedge lag or negedge rst_n)
    if (!rst_n) begin
      sel   <= 4'b{words[0]:04b};
      index <= 8'd1;
    end else begin
      sel   <= sel_next;
      index <= index == 8'd{len(ratios) - 1} ? 8'd0 : index + 8'd1;
    end

endmodule
"""


def compile_sequence(folder, ratios, pointers):
    folder = Path(folder)
    source = folder / "divider_sequence.sv"
    source.write_text(sequence_source(ratios, pointers))
    target = folder / "logic.vvp"
    if target.exists():
        target.unlink()
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "divider_sequence", str(source)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise DividerError(f"iverilog failed: {done.stderr.strip()}")
    return target


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"unreadable waveform file {path}: {error}") from None
    if not names or names[0] != "time" or data.shape[0] < 10 or data.shape[1] != len(names):
        raise MeasurementError(f"waveform file {path} has no usable header or data")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"waveform file {path} is garbled")
    wave = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise MeasurementError(f"waveform file {path} lacks {', '.join(missing)}")
    return wave


def word_at(wave, pins, moment, vdd):
    word = 0
    for bit, pin in enumerate(pins):
        level = np.interp(moment, wave["time"], wave[pin])
        if abs(level - vdd / 2) < vdd / 4:
            raise MeasurementError(f"{pin} is between levels ({level:.3f} V) at {moment * 1e9:.3f} ns")
        word |= int(level > vdd / 2) << bit
    return word


def analyse(wave, vdd, warm_up=WARM_UP):
    """Miscounts and margins of one run.

    Cycle k ends at lead's rising edge k. Its length is the number of clkp rising edges since
    edge k-1, held against the ratio on the pins half a period before edge k. Element i's edge k
    must come sel_i periods after lead's, where sel is read at edge k; the lead-to-fb delay of
    the lead-selected edges is taken off first. A missing or extra edge is a miscount as well.
    """
    time = wave["time"]
    half = vdd / 2
    clock = wave["v(clkp)"] - wave["v(clkn)"]
    modulus = wave["v(modp)"] - wave["v(modn)"]
    clock_rises = crossings(time, clock, 0.0, True)
    if clock_rises.size < 40:
        raise MeasurementError("the clock did not run")
    period = float(np.median(np.diff(clock_rises)))
    # a lead edge near the end of the run has its element edges cut off
    lead = crossings(time, wave["v(lead)"], half, True)
    lead = lead[lead < time[-1] - 4 * period]
    lag = crossings(time, wave["v(lag)"], half, True)
    if lead.size < warm_up + 3:
        raise MeasurementError(f"only {lead.size} lead edges")
    ratio_pins = [f"v(ratio{bit})" for bit in range(4)]
    select_pins = [f"v(sel{index})" for index in range(4)]

    miscounts, asked_ratios = [], []
    for index in range(warm_up - 1, lead.size):
        asked = 16 + word_at(wave, ratio_pins, lead[index] - period / 2, vdd)
        asked_ratios.append(asked)
        if index < warm_up:
            continue
        length = int(np.count_nonzero((clock_rises > lead[index - 1]) & (clock_rises <= lead[index])))
        if length != asked:
            miscounts.append(f"cycle {index}: {length} periods, {asked} asked")

    selects = [word_at(wave, select_pins, moment, vdd) for moment in lead]
    offsets = {}
    for element in range(4):
        rises = crossings(time, wave[f"v(fb{element})"], half, True)
        counted = rises[(rises > lead[warm_up] - period / 2) & (rises < lead[-1] + 3.5 * period)]
        if counted.size > lead.size - warm_up:
            miscounts.append(f"element {element}: {counted.size} edges for {lead.size - warm_up} lead edges")
        for index in range(warm_up, lead.size):
            nearby = rises[(rises > lead[index] - period / 2) & (rises < lead[index] + 3.5 * period)]
            if nearby.size != 1:
                miscounts.append(f"element {element} edge {index}: {nearby.size} edges near lead")
                continue
            offsets[(element, index)] = nearby[0] - lead[index]
    lead_selected = [value for (element, index), value in offsets.items() if not selects[index] >> element & 1]
    base = float(np.median(lead_selected)) if lead_selected else float("nan")
    for (element, index), value in offsets.items():
        late = int(round((value - base) / period)) if lead_selected else -1
        wanted = selects[index] >> element & 1
        if late != wanted:
            miscounts.append(f"element {element} edge {index}: {late} periods after lead, {wanted} asked")

    lag_late = [lag[lag > moment][0] - moment for moment in lead[warm_up:] if np.any(lag > moment)]
    if len(lag_late) < lead.size - warm_up or np.any(np.abs(np.array(lag_late) - period) > period / 4):
        miscounts.append("lag is not one period after lead")

    # modulus against the selector's sampling edge, ratio pins against the modulus
    modulus_rises = crossings(time, modulus, 0.0, True)
    modulus_rises = modulus_rises[modulus_rises > lead[warm_up - 1] - 20 * period]
    setup, hold, changes = [], [], []
    for index, moment in enumerate(modulus_rises):
        before, after = clock_rises[clock_rises <= moment], clock_rises[clock_rises > moment]
        if before.size and after.size:
            hold.append(moment - before[-1])
            setup.append(after[0] - moment)
        if index + 1 < modulus_rises.size:
            window = (time > moment) & (time < modulus_rises[index + 1])
            moves = [crossings(time[window], wave[pin][window], half, rising) for pin in ratio_pins
                     for rising in (True, False)]
            moves = np.concatenate(moves)
            if moves.size:
                changes.append((moves.max() - moment) / period)
    lead_fall = crossings(time, wave["v(lead)"], half, False)
    lag_fall = crossings(time, wave["v(lag)"], half, False)
    after_lag, before_lead = [], []
    for pin in select_pins:
        for moment in np.concatenate([crossings(time, wave[pin], half, True), crossings(time, wave[pin], half, False)]):
            if moment < lead[warm_up - 1]:
                continue
            if np.interp(moment, time, wave["v(lead)"]) > half or np.interp(moment, time, wave["v(lag)"]) > half:
                miscounts.append(f"{pin[2:-1]} moved at {moment * 1e9:.3f} ns while lead or lag was high")
                after_lag.append(0.0)
                before_lead.append(0.0)
                continue
            fallen = lag_fall[lag_fall < moment]
            coming = lead[lead > moment]
            if fallen.size:
                after_lag.append(moment - fallen[-1])
            if coming.size:
                before_lead.append(coming[0] - moment)
    if not setup or not after_lag or not changes:
        raise MeasurementError("no modulus edge, ratio change or select move to time")
    figures = {
        "period_ps": period * 1e12,
        "cycles": lead.size - warm_up,
        "ratios_covered": len(set(asked_ratios[1:])),
        "miscount": len(miscounts),
        "modulus_setup_ps": min(setup) * 1e12,
        "modulus_hold_ps": min(hold) * 1e12,
        "ratio_change_periods": max(changes),
        "select_after_lag_ps": min(after_lag) * 1e12,
        "select_before_lead_ps": min(before_lead) * 1e12,
        "lead_to_fb_ps": base * 1e12,
    }
    return figures, miscounts, asked_ratios


def jumps(ratios):
    return {(first, second) for first, second in zip(ratios[:-1], ratios[1:])}


def run_deck(folder, header, netlist, frequency, ratios, pointers, bias, start=START_S, steps=STEPS_PER_CYCLE):
    folder = Path(folder)
    spicerun.prepare(folder, header, netlist)
    compile_sequence(folder, ratios, pointers)
    stop = (sum(ratios) + 8) / frequency + start
    step = min(1.0 / (steps * frequency), MAX_STEP)
    values = {"freq": f"{frequency:.6e}", "step": f"{step:.4e}", "stop": f"{stop:.4e}",
              "bias": f"{bias:.4e}"}
    deck = folder / DECK.name
    deck.write_text(string.Template(DECK.read_text()).substitute(values))
    wave = folder / WAVE
    if wave.exists():
        wave.unlink()
    before = cpu_seconds()
    text = spicerun.ngspice(deck, folder)
    return read_wave(wave), text, cpu_seconds() - before


def bias_current(header):
    """The bias block's 20 uA line at the header's MOS process and temperature, in A."""
    process = re.search(r"(?m)^\.lib \S*cornerMOSlv\.lib mos_(\w+)\s*$", header)
    temperature = re.search(r"(?m)^\.temp\s+(\S+)\s*$", header)
    if not process or not temperature or process.group(1) not in BIAS_UA:
        raise DividerError("the corner header names no known MOS process or no temperature")
    points = BIAS_UA[process.group(1)]
    fit = np.polyfit(list(points), list(points.values()), 2)
    return float(np.polyval(fit, float(temperature.group(1)))) * 1e-6


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def usable_band(centres):
    """The highest band the search uses: the first whose centre is above 3.0 GHz, else the last."""
    centres = np.asarray(centres, dtype=float)
    if centres.shape != (osc.BANDS,) or not np.all(centres > 0):
        raise DividerError("the band centres are missing")
    above = np.nonzero(centres > FULL_SCALE_HZ)[0]
    return int(above[0]) if above.size else osc.BANDS - 1


def top_of_band(header, netlist, folder):
    """Band and top frequency of the highest band the search uses: the first centre above 3.0 GHz.

    The centres come from a table run of the oscillator bench's deck at the window's centre. The top is
    a run of that band alone at the top of the window, at the finer step of the loop runs.
    """
    vlow, vhigh = osc.window_of(header)
    middle = 0.5 * (vlow + vhigh)
    guess = osc.slow_guess()
    points = [(band, middle) for band in range(osc.BANDS)]
    centres = osc_points.run(header, netlist, Path(folder) / "centres", points,
                             osc.table_windows(points, guess[:, 1], start=CENTRE_START), osc.TABLE_STEP)
    band = usable_band(centres)
    step = 1.0 / (osc.LOOP_STEPS * centres[band] * 1.1)
    points = [(band, vhigh)]
    top = osc_points.run(header, netlist, Path(folder) / "top", points, osc.table_windows(points, guess[:, 2]), step)
    return band, float(top[0]), centres


def main(argv=None):
    parser = argparse.ArgumentParser(description="divider and phase selector on transistors")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--freq", type=float, nargs="+", help="clock frequencies in GHz instead of 3.0 and the top band's")
    parser.add_argument("--start-ns", type=float, default=START_S * 1e9,
                        help="time allowed for the first modulus edge, longer at a slow and cold crossing")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="time steps a clock period")
    args = parser.parse_args(argv)
    try:
        inputs = spicerun.signoff_inputs()
        if inputs:
            header, netlist, folder = inputs
        else:
            header = spicerun.corner_header(args.corner, args.temp, args.vdd, args.vddh)
            netlist = spicerun.built_cells()
            name = "-".join([args.corner] + [f"{key}{value:g}" for key, value in
                                             (("t", args.temp), ("v", args.vdd), ("h", args.vddh)) if value is not None])
            folder = spicerun.ROOT / "build" / "run" / f"divider-{name}"
        folder = Path(folder)
        vdd = osc.header_value(header, "vdd")
        start = cpu_seconds()
        if args.freq:
            frequencies = {f"{value:g}g": value * 1e9 for value in args.freq}
        else:
            band, top, centres = top_of_band(header, netlist, folder / "band")
            print(f"top_band = {band}")
            print(f"top_band_centre_ghz = {centres[band] / 1e9:.4f}")
            print(f"top_ghz = {top / 1e9:.4f}")
            print(f"cpu_s_band = {cpu_seconds() - start:.1f}")
            frequencies = {"3g": FULL_SCALE_HZ, "top": top}
        bias = bias_current(header)
        print(f"ibias_ua = {bias * 1e6:.2f}")
        total = 0
        for tag, frequency in frequencies.items():
            wave, text, cpu = run_deck(folder / f"run-{tag}", header, netlist, frequency, RATIOS, POINTERS, bias,
                                       args.start_ns * 1e-9, args.steps)
            figures, miscounts, asked = analyse(wave, vdd)
            for line in miscounts:
                print(f"note: {tag}: {line}")
            if figures["ratios_covered"] != 16 or not {(16, 31), (31, 16)} <= jumps(asked):
                raise DividerError(f"the {tag} run did not cover every ratio and both jumps between 16 and 31")
            total += figures["miscount"]
            for name, value in figures.items():
                print(f"{name}_{tag} = {value:.6g}")
            print(f"cpu_s_{tag} = {cpu:.1f}")
        print(f"miscount = {total}")
        print(f"cpu_s = {cpu_seconds() - start:.1f}")
    except (spicerun.SimulationError, MeasurementError, osc.OscillatorError, osc_points.PointError,
            DividerError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
