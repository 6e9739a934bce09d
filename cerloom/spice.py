# =============================================================================
# spice.py  ngspice runs at the specification's corners
# =============================================================================
"""The kit's models are loaded from its combined library, section by process,
with the resistor and capacitor corner of the locked corner swapped in.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import tech

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
CONFIG = ROOT / "signoff" / "integrator.toml"
RUN_LIMIT = 1800  # seconds; a hung run fails instead of holding CI
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SKEWS = ("low", "high")  # res and cap, nominal when absent

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|unable to open|could not find a valid modelname|"
                    r"undefined parameter|no such command|simulation\(s\) aborted|singular matrix|"
                    r"too (few|many) parameters for subcircuit|unknown subckt", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def corners(path=LIMITS):
    """{name: Corner} of the locked specification."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: cannot read the corners ({error})") from None
    rows = table.get("corner", [])
    if not isinstance(rows, list):
        raise SimulationError(f"{path}: corner is not a list of tables")
    found = {}
    for row in rows:
        corner = _corner(row, path)
        if corner.name in found:
            raise SimulationError(f"{path}: corner {corner.name} is given twice")
        found[corner.name] = corner
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def _corner(row, path):
    if not isinstance(row, dict):
        raise SimulationError(f"{path}: a corner is not a table")
    name = row.get("name")
    if not isinstance(name, str) or not name.strip():
        raise SimulationError(f"{path}: a corner has no name")
    where = f"{path}: corner {name}"
    for key in ("process", "vdd", "temp"):
        if key not in row:
            raise SimulationError(f"{where} has no {key}")
    if row["process"] not in PROCESSES:
        raise SimulationError(f"{where}: process {row['process']!r} is not one of {', '.join(PROCESSES)}")
    numbers = {}
    for key in ("vdd", "temp"):
        value = row[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SimulationError(f"{where}: {key} = {value!r} is not a number")
        numbers[key] = float(value)
    if not numbers["vdd"] > 0:
        raise SimulationError(f"{where}: vdd = {row['vdd']!r} is not above zero")
    skews = {}
    for key in ("res", "cap"):
        value = row.get(key, "nom")
        if key in row and value not in SKEWS:
            raise SimulationError(f"{where}: {key} = {value!r} is not low or high")
        skews[key] = value
    return Corner(name, row["process"], numbers["vdd"], numbers["temp"], skews["res"], skews["cap"])


def project_corners(limits=LIMITS, config=CONFIG):
    """{name: Corner} of the locked specification and the project's own corners after it."""
    found = corners(limits)
    added = corners(config)
    clash = sorted(set(found) & set(added))
    if clash:
        raise SimulationError(f"{config} names corner {', '.join(clash)} again")
    return found | added


def library(root=None):
    root = Path(root) if root else tech.pdk_root() / tech.KIT / "libs.tech" / "combined"
    path = root / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"the kit's model library {path} is missing")
    return path


def model_lines(corner, mismatch=False, root=None):
    """The kit's model cards for corner, with whole paths."""
    path = library(root)
    section = corner.process + ("_mm" if mismatch else "")
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SimulationError(f"{path} has no section {section}")
    lines = []
    for line in match.group(1).splitlines():
        words = line.split()
        if not words or not line.startswith("."):
            continue
        if words[0] == ".include":
            name = words[1].strip("\"'")
            name = name.replace("parameters_res_nom", f"parameters_res_{corner.res}")
            name = name.replace("parameters_cap_nom", f"parameters_cap_{corner.cap}")
            if corner.res != "nom" or corner.cap != "nom":
                typical = {"nom": "typical"}
                name = name.replace("res_typical__cap_typical",
                                    f"res_{typical.get(corner.res, corner.res)}__cap_{typical.get(corner.cap, corner.cap)}")
            include = path.parent / name
            if not include.is_file():
                raise SimulationError(f"{path} section {section} includes {include}, which is missing")
            lines.append(f'.include "{include}"')
        elif words[0] == ".lib":
            raise SimulationError(f"{path} section {section} calls another section, which this runner does not expand")
        else:
            lines.append(line.strip())
    return lines


def header(corner, seed=None, root=None):
    lines = model_lines(corner, seed is not None, root)
    lines += [f".option seed={seed or 1}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


def run(title, body, corner, folder, seed=None, root=None):
    """Write and run one deck in folder; return {name: value} of every figure it printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = folder / "deck.sp"
    deck.write_text(f"{title}\n{header(corner, seed, root)}{body}\n.end\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT, env={"PATH": _path(), "HOME": str(folder), "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice did not finish {deck} within {RUN_LIMIT} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    error = _ERROR.search(log)
    if result.returncode != 0 or error:
        reason = error.group(0).strip() if error else f"exit {result.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {reason}; see {folder / 'run.log'}")
    return figures(log)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def _path():
    return os.environ.get("PATH", "/usr/bin:/bin")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def read_deck(path):
    """(title, body) of a deck file, its closing .end dropped."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SimulationError(f"{path}: cannot read the deck ({error})") from None
    title, _, body = text.partition("\n")
    lines = body.rstrip().splitlines()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    if not title.strip() or not any(line.strip() and not line.startswith("*") for line in lines):
        raise SimulationError(f"{path} holds no title line and netlist")
    for line in lines:
        if re.match(r"\s*\.(lib|temp)\b", line, re.I):
            raise SimulationError(f"{path} sets its own {line.split()[0]}; the runner supplies the corner")
    return title, "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cerloom.spice",
                                     description="Run one deck at a corner of the specification on the kit's models.")
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", required=True, metavar="NAME")
    parser.add_argument("--folder", type=Path, help="run folder (default build/spice/DECK/CORNER)")
    arguments = parser.parse_args(argv)
    try:
        table = corners()
        if arguments.corner not in table:
            raise SimulationError(f"unknown corner {arguments.corner}; the specification has {', '.join(table)}")
        title, body = read_deck(arguments.deck)
        folder = arguments.folder or ROOT / "build" / "spice" / arguments.deck.stem / arguments.corner
        printed = run(title, body, table[arguments.corner], folder)
        if not printed:
            raise SimulationError(f"{arguments.deck} printed no figure at {arguments.corner}")
    except (SimulationError, RuntimeError) as error:
        print(f"spice: {error}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
