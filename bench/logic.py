"""Self-checking logic bench around the behavioural loop, and the reset test, in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "tb_digital.sv"
RESET = ROOT / "tests" / "rtl" / "tb_reset.sv"
PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters_tt.txt"

# the sequencer's 150 us wait is cut to 10 us except in the case that needs it
SHORT_WAIT = 1000
FULL_WAIT = 15000

CASES = [
    "cold_averaging", "cold_fallback",
    "offset_averaging_24.3", "offset_averaging_24.3001", "offset_averaging_27.7",
    "offset_averaging_29.9", "offset_fallback_24.3", "offset_fallback_24.3001",
    "offset_fallback_27.7",
    "refused_words", "override_at_reset", "silent_ring", "band_edges", "supply_ramp",
    "short_band", "jitter_fallback", "retarget", "boost", "mode_change", "top_change", "failing_calibration",
]
FULL_WAIT_CASES = {"supply_ramp"}

# vvp prints no more than this many lines for one case
LINE_LIMIT = 2000


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def compile_bench(top, sources, output, parameters=None):
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise BenchError(f"missing sources: {', '.join(missing)}")
    command = [tool("iverilog"), "-g2012", "-o", str(output), "-s", top]
    command += [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    done = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if done.returncode != 0 or not Path(output).is_file():
        raise BenchError(f"iverilog failed for {top}: {done.stderr.strip()}")
    return output


def simulate(vvp, arguments=()):
    done = subprocess.run([tool("vvp"), "-n", str(vvp), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"vvp {' '.join(arguments)} exited with {done.returncode}: "
                         f"{(done.stdout + done.stderr).strip()[-2000:]}")
    if done.stdout.count("\n") > LINE_LIMIT:
        raise BenchError(f"vvp {' '.join(arguments)} printed more than {LINE_LIMIT} lines")
    return done.stdout


@dataclass
class Case:
    name: str
    failures: int = None
    fails: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    notes: list = field(default_factory=list)


CASE = re.compile(r"case (\S+)")
NOTE = re.compile(r"note (\S+): (.+)")
FAIL = re.compile(r"fail (\S+): (.+)")
DONE = re.compile(r"done (\S+) failures = (\d+)")
ERROR = re.compile(r"ERROR: \S+:\d+: (.+)")
SCOPE = re.compile(r"\s+Time: \d+\s+Scope: \S+")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d*[munpf]?s\)")


def parse_case(name, text):
    """Every line must be one the bench prints; a saturation error counts as a failure."""
    case = Case(name)
    started = False
    for number, line in enumerate(text.splitlines(), 1):
        if match := CASE.fullmatch(line):
            if match[1] != name or started:
                raise BenchError(f"{name}: line {number} starts case {match[1]}")
            started = True
        elif match := NOTE.fullmatch(line):
            case.notes.append(match[2])
        elif match := FAIL.fullmatch(line):
            if match[1] != name:
                raise BenchError(f"{name}: line {number} is a failure of {match[1]}")
            case.fails.append(match[2])
        elif match := DONE.fullmatch(line):
            if match[1] != name or case.failures is not None:
                raise BenchError(f"{name}: line {number} ends case {match[1]}")
            case.failures = int(match[2])
        elif match := ERROR.fullmatch(line):
            case.errors.append(match[1])
        elif SCOPE.fullmatch(line) or FINISH.fullmatch(line) or not line.strip():
            continue
        else:
            raise BenchError(f"{name}: line {number} not understood: {line!r}")
    if not started or case.failures is None:
        raise BenchError(f"{name}: the case did not finish")
    if case.failures != len(case.fails):
        raise BenchError(f"{name}: {case.failures} failures counted but {len(case.fails)} printed")
    case.failures += len(case.errors)
    return case


UNKNOWN = re.compile(r"unknown (.+)")
RESET_UNKNOWN = re.compile(r"reset_unknown = (\d+)")


def parse_reset(text):
    """Unknown outputs after reset; the count must match the outputs listed."""
    listed, count = [], None
    for number, line in enumerate(text.splitlines(), 1):
        if match := UNKNOWN.fullmatch(line):
            listed.append(match[1])
        elif match := RESET_UNKNOWN.fullmatch(line):
            if count is not None:
                raise BenchError(f"reset test: line {number} repeats the count")
            count = int(match[1])
        elif FINISH.fullmatch(line) or not line.strip():
            continue
        else:
            raise BenchError(f"reset test: line {number} not understood: {line!r}")
    if count is None:
        raise BenchError("reset test: no reset_unknown line")
    if count != len(listed):
        raise BenchError(f"reset test: {count} unknown outputs counted but {len(listed)} listed")
    return count, listed


def run(folder, parameters, cases):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not Path(parameters).is_file():
        raise BenchError(f"no parameter file at {parameters}")

    short = compile_bench("tb_digital", RTL + [BENCH], folder / "tb_short.vvp", {"WAIT_CYCLES": SHORT_WAIT})
    full = compile_bench("tb_digital", RTL + [BENCH], folder / "tb_full.vvp", {"WAIT_CYCLES": FULL_WAIT})
    reset = compile_bench("tb_reset", RTL + [RESET], folder / "tb_reset.vvp")

    results = []
    for name in cases:
        vvp = full if name in FULL_WAIT_CASES else short
        text = simulate(vvp, [f"+parameters={parameters}", f"+case={name}"])
        (folder / f"{name}.log").write_text(text)
        results.append(parse_case(name, text))

    text = simulate(reset)
    (folder / "reset.log").write_text(text)
    return results, parse_reset(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench around the behavioural loop, and the reset test")
    default_folder = Path(os.environ["SIGNOFF_DIR"]) / "logic" if "SIGNOFF_DIR" in os.environ \
        else ROOT / "build" / "logic"
    parser.add_argument("--folder", type=Path, default=default_folder)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    args = parser.parse_args(argv)
    try:
        results, (unknown, listed) = run(args.folder, args.parameters.resolve(), args.case or CASES)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    for case in results:
        print(f"{case.name}: {case.failures} failed")
        for line in case.fails + [f"saturation: {error}" for error in case.errors] + case.notes:
            print(f"  {line}")
    for name in listed:
        print(f"unknown after reset: {name}")
    print(f"the sequencer's 150 us wait was cut to {SHORT_WAIT * 10 // 1000} us in every case but "
          f"{', '.join(sorted(FULL_WAIT_CASES))}")
    print(f"failures = {sum(case.failures for case in results)}")
    print(f"cases = {len(results)}")
    print(f"reset_unknown = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
