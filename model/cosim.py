"""Build the two co-simulated parts of the model in a run folder."""

import hashlib
import shutil
import subprocess
from pathlib import Path

from model import lag_bench, lag_domain

ROOT = Path(__file__).resolve().parent.parent
SELECTOR = ROOT / "model" / "mmd_selector.v"


def compile_logic(folder, fcw, mode):
    """logic.vvp with the word and mode as parameters of atrova_logic."""
    fcw_int, fcw_frac = lag_domain.word(fcw)
    parameters = {"FCW_INT": fcw_int, "FCW_FRAC": fcw_frac, "MODE": mode}
    return lag_bench.compile_top("atrova_logic", lag_bench.RTL, Path(folder) / "logic.vvp", parameters)


def build_selector(folder):
    """mmd_selector.so through ngspice's vlnggen, rebuilt only when the source changes."""
    folder = Path(folder)
    library = folder / "mmd_selector.so"
    stamp = folder / "mmd_selector.sha256"
    digest = hashlib.sha256(SELECTOR.read_bytes()).hexdigest()
    if library.is_file() and stamp.is_file() and stamp.read_text() == digest:
        return library
    lag_bench.tool("verilator")
    shutil.copyfile(SELECTOR, folder / SELECTOR.name)
    done = subprocess.run([lag_bench.tool("ngspice"), "vlnggen", SELECTOR.name], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or not library.is_file():
        raise lag_bench.BenchError(f"vlnggen failed: {(done.stdout + done.stderr)[-2000:]}")
    stamp.write_text(digest)
    return library
