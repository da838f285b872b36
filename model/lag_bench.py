"""Compile and run the lag-domain testbenches in Icarus and read what they print."""

import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "rtl"


class BenchError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def compile_top(top, sources, output, parameters=None):
    """iverilog -g2012 with the root's parameters given as -P overrides."""
    sources = [Path(source) for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if not sources or missing:
        raise BenchError(f"missing sources: {', '.join(missing) or 'none given'}")
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = [tool("iverilog"), "-g2012", "-o", str(output), "-s", top]
    for name, value in (parameters or {}).items():
        command.append(f"-P{top}.{name}={value}")
    done = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed for {top}: {done.stderr.strip()}")
    return output


def compile_bench(top, output, parameters=None):
    sources = RTL + [BENCHES / "lag_monitor.sv", BENCHES / f"{top}.sv"]
    return compile_top(top, sources, output, parameters)


def run(vvp, limit=200000):
    """Run a compiled testbench; limit counts output lines, not seconds."""
    vvp = Path(vvp)
    if not vvp.is_file():
        raise BenchError(f"no compiled testbench at {vvp}")
    done = subprocess.run([tool("vvp"), "-n", str(vvp)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}: {done.stderr.strip()}")
    if done.stdout.count("\n") > limit:
        raise BenchError(f"{vvp.name} printed more than {limit} lines")
    return done.stdout


@dataclass
class Result:
    resets: list = field(default_factory=list)
    cycles: list = field(default_factory=list)
    assertions: list = field(default_factory=list)
    fails: list = field(default_factory=list)
    mean: float = None
    word: float = None
    failures: int = None


CYCLE = re.compile(r"cycle (\d+) ratio=(\d+) sel=([01]{4})")
RESET = re.compile(r"reset ratio=(\S+) sel=(\S+)")
MEAN = re.compile(r"mean ([-+\d.]+) word ([-+\d.]+)")
FAILURES = re.compile(r"failures = (\d+)")
FAIL = re.compile(r"fail (.+) at (\d+)")
ASSERTION = re.compile(r"ERROR: (\S+:\d+): (.+)")
SCOPE = re.compile(r"\s+Time: \d+\s+Scope: \S+")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\d+[munpf]?s\)")


def parse(text):
    """Every line must be one the monitor prints; anything else is an error."""
    result = Result()
    for number, line in enumerate(text.splitlines(), 1):
        if match := CYCLE.fullmatch(line):
            index, ratio, sel = int(match[1]), int(match[2]), match[3]
            if index == 1:
                result.cycles, result.assertions = [], []
            if index != len(result.cycles) + 1:
                raise BenchError(f"line {number}: cycle {index} out of order")
            result.cycles.append((ratio, tuple(int(bit) for bit in reversed(sel))))
        elif match := RESET.fullmatch(line):
            result.resets.append((match[1], match[2]))
        elif match := MEAN.fullmatch(line):
            result.mean, result.word = float(match[1]), float(match[2])
        elif match := FAILURES.fullmatch(line):
            result.failures = int(match[1])
        elif match := FAIL.fullmatch(line):
            result.fails.append(line)
        elif match := ASSERTION.fullmatch(line):
            result.assertions.append(match[2])
        elif SCOPE.fullmatch(line) or FINISH.fullmatch(line) or not line.strip():
            continue
        else:
            raise BenchError(f"line {number} not understood: {line!r}")
    if result.failures is None or result.mean is None:
        raise BenchError("the testbench did not finish")
    if result.failures != len(result.fails):
        raise BenchError(f"{result.failures} failures counted but {len(result.fails)} printed")
    return result
