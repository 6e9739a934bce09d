# =============================================================================
# spice.py  ngspice runs at the specification's corners
# =============================================================================
"""The kit's models are loaded from its combined library, section by process,
with the resistor and capacitor corner of the locked corner swapped in.
"""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import tech

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "integrator.limits.toml"
CONFIG = ROOT / "signoff" / "integrator.toml"
RUN_LIMIT = 1800  # seconds; a hung run fails instead of holding CI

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
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationError(f"{path}: cannot read the corners ({error})") from None
    found = {}
    for row in table.get("corner", []):
        found[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                                    {"high": "high", "low": "low"}.get(row.get("res"), "nom"),
                                    {"high": "high", "low": "low"}.get(row.get("cap"), "nom"))
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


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
