"""Run folders and ngspice runs for the atrova benches.

Under signoff the corner header and the cell netlists come from $SIGNOFF_HEADER and
$SIGNOFF_NETLIST. By hand, `python3 -m bench.spicerun DECK --corner tt` writes the same
header from the locked corners and takes the cells from build/xschem.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "atrova.limits.toml"
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT_SPICEINIT).is_file():
        raise SimulationError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_header(name, temp=None, vdd=None, vddh=None):
    """The model and parameter lines of one locked corner, as signoff writes them."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name}; the corners are {', '.join(table)}")
    corner = table[name]
    models = str(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models")
    process = corner["process"]
    lines = [f"* {name}"]
    lines += [f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerMOShv.lib mos_{process}"]
    for kind in ("res", "cap", "hbt"):
        lines.append(f".lib {models}/corner{kind.upper()}.lib {kind}_{corner.get(kind, 'typ')}")
    lines.append(f".lib {models}/cornerDIO.lib dio_{process}")
    lines.append(f".temp {corner['temp'] if temp is None else temp}")
    lines.append(f".param vdd={corner['vdd'] if vdd is None else vdd}")
    params = dict(corner.get("params", {}))
    if vddh is not None:
        params["vddh"] = vddh
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def built_cells():
    folder = ROOT / "build" / "xschem"
    files = sorted(folder.glob("*.spice"))
    if not files:
        raise SimulationError("no netlists in build/xschem; run `make netlist` first")
    return "".join(path.read_text() for path in files)


def prepare(folder, header, netlist):
    """Fill a run folder: header.spice, cells.spice, .spiceinit and the root link."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    # the kit's file names the kit by $PDK, which is another kit's name in some shells
    init = (pdk_root() / KIT_SPICEINIT).read_text().replace("$PDK_ROOT/$PDK", str(pdk_root() / "ihp-sg13g2"))
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\nset ngbehavior=hsa\n")
    link = folder / "root"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(ROOT)
    return folder


def environment():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


FATAL = re.compile(r"(?im)^(error\b.*|.*\bfatal\b.*|.*singular matrix.*|.*timestep too small.*|.*could not find .*|.*unknown (?:subckt|model).*)$")


def ngspice(deck, folder, log="run.log"):
    """Run one deck in batch mode inside folder and return what it printed."""
    folder = Path(folder)
    deck = Path(deck)
    target = folder / deck.name
    if deck.resolve() != target.resolve():
        shutil.copyfile(deck, target)
    done = subprocess.run(["ngspice", "-b", target.name], cwd=folder, env=environment(),
                          capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    fatal = [line for line in FATAL.findall(text) if "warning" not in line.lower()]
    if done.returncode != 0 or fatal:
        reason = fatal[0] if fatal else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck.name} in {folder}: {reason}")
    return text


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def values(text):
    """Every `name = number` line that ngspice printed, the last of each name winning."""
    found = {}
    for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", text):
        found[name.lower()] = float(number)
    return found


def tie_cell(high):
    """The kit's tie cell for a static logic level."""
    return "sg13g2_tiehi" if high else "sg13g2_tielo"


def signoff_inputs():
    """Header and netlist text of a signoff run and the run's own folder, or None when run by hand.

    The folder is a subfolder of $SIGNOFF_DIR, because signoff keeps the command's log there and a
    bench empties its folder before it runs."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header:
        return None
    if not netlist or not Path(netlist).is_file() or not Path(header).is_file():
        raise SimulationError("signoff gave a header but no readable netlist")
    folder = Path(os.environ["SIGNOFF_DIR"]) / "run"
    folder.mkdir(parents=True, exist_ok=True)
    return Path(header).read_text(), Path(netlist).read_text(), folder


def outputs(text):
    """Files that a deck's wrdata and write lines name outright; a name built from variables is left out."""
    return re.findall(r"(?im)^[ \t]*(?:wrdata|write)[ \t]+([^\s$]+)(?=\s|$)", text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--vddh", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    deck = Path(args.deck).resolve()
    folder = Path(args.folder) if args.folder else ROOT / "build" / "run" / f"{deck.stem}-{args.corner}"
    prepare(folder, corner_header(args.corner, args.temp, args.vdd, args.vddh), built_cells())
    for name in outputs(deck.read_text()):
        (folder / name).unlink(missing_ok=True)
    try:
        text = ngspice(deck, folder)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in values(text).items():
        print(f"{name} = {value:g}")
    print(f"run folder: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
