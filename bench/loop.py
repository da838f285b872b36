"""The closed loop on transistors: preset, a 0.5 ns phase error, lock time and power."""

import argparse
import resource
import shutil
import string
import subprocess
import sys
from pathlib import Path

from bench import fcw, osc, spicerun, timing
from model import lag_domain, loop_analysis

DECK = Path(__file__).with_name("loop.sp")
STEPS_PER_CYCLE = 50
RUN_S = 1.5e-6
PHASE_ERROR_S = 0.5e-9
LOCK_WINDOW_S = 20e-12
TAIL_S = 200e-9
CALIBRATION_S = 150e-9
PROBES = ["rst_n", "lag", "xtop.lead", "xtop.fb0", "xtop.fb1", "xtop.fb2", "xtop.fb3"]
CODE = 1


def compile_logic(folder, integer, fraction, mode):
    sources = sorted(str(path) for path in (spicerun.ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise spicerun.SimulationError("no logic sources in rtl/")
    target = Path(folder) / "logic.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "atrova_logic",
               f"-Patrova_logic.FCW_INT={integer}", f"-Patrova_logic.FCW_FRAC={fraction}",
               f"-Patrova_logic.MODE={0 if mode == 'sta' else 1}", *sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spicerun.SimulationError(f"iverilog failed: {done.stderr.strip()}")
    return target


def tie(net, high):
    cell = "sg13g2_tiehi" if high else "sg13g2_tielo"
    return f"xtie_{net} {net} vddl 0 {cell}"


def setup_text(band, vtune):
    """Static controls from kit tie cells, and the preset filter and ring."""
    lines = [tie(f"band{bit}", band >> bit & 1) for bit in range(3)]
    lines += [tie(f"code{bit}", CODE >> bit & 1) for bit in range(2)]
    lines += [tie("en", True), tie("hold", False)]
    lines += [f".ic v(vctrl)={vtune:.6f} v(vtune)={vtune:.6f} v(xtop.xfilter.zero)={vtune:.6f}"]
    lines += [osc.kick_ic("xtop.xvco")]
    return "\n".join(lines) + "\n"


def write_deck(folder, **values):
    text = string.Template(DECK.read_text()).substitute({key: str(value) for key, value in values.items()})
    path = Path(folder) / "loop.sp"
    path.write_text(text)
    return path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, header, netlist, logic, setup, **values):
    spicerun.prepare(folder, header, netlist)
    shutil.copyfile(logic, Path(folder) / "logic.vvp")
    (Path(folder) / "loop_setup.spice").write_text(setup)
    deck = write_deck(folder, **values)
    before = cpu_seconds()
    text = spicerun.ngspice(deck, folder)
    return text, cpu_seconds() - before


def analog_edges(folder, vdd):
    """Rising and falling crossings of the calibration run's CMOS nets, named as the model's."""
    time, columns = timing.read_columns(Path(folder) / "edges.txt", len(PROBES))
    edges = {}
    for probe, value in zip(PROBES, columns):
        name = probe.split(".")[-1]
        edges[name] = {"rise": timing.crossings(time, value, vdd / 2, rising=True),
                       "fall": timing.crossings(time, value, vdd / 2, rising=False)}
    return edges


def reference_start(folder, word, mode, frequency, vdd):
    """First reference edge, 0.5 ns ahead of where the free-running feedback puts it."""
    edges = analog_edges(folder, vdd)
    averaging = lag_domain.AVERAGING if mode == "sta" else lag_domain.FALLBACK
    start, _spread = loop_analysis.calibrate(edges, float(word), averaging, 1.0 / frequency, PHASE_ERROR_S)
    return start


def analyse(folder, frequency, reference_start, vdd):
    time, (clock, _control) = timing.read_columns(Path(folder) / "out.txt", 2)
    edges = timing.crossings(time, clock, vdd / 2)
    edges = edges[edges >= reference_start]
    error = timing.time_error(edges, frequency)
    locked_at, _offset, locked = timing.lock_time(edges, error, LOCK_WINDOW_S, TAIL_S)
    return locked_at - reference_start, locked


def run(header, netlist, folder, word=24.3, mode="sta", vdd=1.2):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    integer, fraction, exact = fcw.fields(word, mode)
    frequency = exact * fcw.REFERENCE_HZ
    logic = compile_logic(folder, integer, fraction, mode)
    band, vtune, kvco = osc.tune(frequency, header, netlist, folder / "tune")
    setup = setup_text(band, vtune)
    step = 1.0 / (frequency * STEPS_PER_CYCLE)

    # free run with the pumps held, no reference
    probes = " ".join(f"v({probe})" for probe in PROBES)
    _, calibration_cpu = simulate(folder / "calibration", header, netlist, logic, setup, tref=1,
                                  hold_end=1, hold_fall=1.1, tmax=f"{step:.4e}", tstop=f"{CALIBRATION_S:.4e}",
                                  tpower=f"{CALIBRATION_S / 2:.4e}", waves="edges.txt", probes=probes)
    start = reference_start(folder / "calibration", word, mode, frequency, vdd)

    text, loop_cpu = simulate(folder / "run", header, netlist, logic, setup, tref=f"{start:.6e}",
                              hold_end=f"{start - 2e-9:.6e}", hold_fall=f"{start - 1.95e-9:.6e}",
                              tmax=f"{step:.4e}", tstop=f"{RUN_S:.4e}", tpower=f"{RUN_S - TAIL_S:.4e}",
                              waves="out.txt", probes="v(clk_out) v(vctrl)")
    found = spicerun.values(text)
    if "power_w" not in found:
        raise spicerun.SimulationError("the loop run printed no power")
    points = found.get("tranpoints")
    lock_s, locked = analyse(folder / "run", frequency, start, vdd)

    print(f"band = {band}")
    print(f"vtune_preset_v = {vtune:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    if not locked:
        print(f"note: the time error never settled within +-{LOCK_WINDOW_S * 1e12:g} ps; lock_ns is the run's length")
    print(f"lock_ns = {lock_s * 1e9:.1f}")
    print(f"power_mw = {found['power_w'] * 1e3:.3f}")
    print(f"cpu_s = {loop_cpu:.0f}")
    print(f"calibration_cpu_s = {calibration_cpu:.0f}")
    if points:
        print(f"tranpoints = {points:.0f}")
        print(f"ms_per_step = {loop_cpu / points * 1e3:.2f}")
    return lock_s, found["power_w"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", default="sta")
    parser.add_argument("--fcw", default="24.3")
    args = parser.parse_args(argv)
    try:
        inputs = spicerun.signoff_inputs()
        if inputs:
            header, netlist, folder = inputs
            vdd = float(spicerun.os.environ["SIGNOFF_VDD"])
        else:
            header = spicerun.corner_header(args.corner)
            netlist = spicerun.built_cells()
            folder = spicerun.ROOT / "build" / "run" / f"loop-{args.corner}-{args.mode}-{args.fcw}"
            vdd = spicerun.corners()[args.corner]["vdd"]
        run(header, netlist, folder, args.fcw, args.mode, vdd)
    except (spicerun.SimulationError, timing.MeasurementError, fcw.WordError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
