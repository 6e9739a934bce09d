# =============================================================================
# attempts.py  Sizing attempts of the integrator, rerun on the benches
# =============================================================================
"""Each attempt is a cerloom.sizing variant, and the last is the committed
sizing. Every attempt runs the supply, ac and distortion benches at tt, ss
and ff through the project's runner, and fft.py gives the THD as in sign-off.

    build/venv/bin/python benches/attempts.py [--attempt N] [--corner NAME]
"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cerloom import sizing, spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FIGURES = ("supply.current_ua", "ac.unity_gain_khz", "ac.dc_gain_db", "distortion.thd_db")
WORKERS = 4


# -----------------------------------------------------------------------------
# Attempts, each as the one it starts from
# -----------------------------------------------------------------------------
FIRST = dict(gain_m=4, loop_l=2.0, loop_w13=60.0, loop_w24=120.0, pmos_w=4.0, follower_w=100.0,
             cap_side=28.0, comp_side=22.0, startup_w=3.0)
CHANGES = {
    1: (None, {}),
    2: (1, dict(gain_m=6, cap_side=36.0)),
    3: (2, dict(loop_w13=120.0, loop_w24=240.0, cap_side=20.0)),
    4: (1, dict(loop_l=1.0, loop_w13=30.0, loop_w24=60.0, cap_side=44.0)),
    5: (4, dict(gain_m=6, cap_side=52.0)),
    6: (5, dict(pmos_w=2.0, follower_w=200.0)),
    7: (6, dict(loop_w13=40.0, loop_w24=80.0)),
    8: (6, dict(pmos_w=2.5)),
    9: (6, dict(comp_side=5.0)),
    10: (9, dict(pmos_w=2.25, follower_w=300.0)),
    11: (10, dict(startup_w=3.6)),
    12: (10, dict(startup_w=3.4)),
}


def attempt(number):
    """The Sizing of one attempt."""
    if number not in CHANGES:
        raise ValueError(f"no attempt {number}; the attempts are 1 to {max(CHANGES)}")
    base, change = CHANGES[number]
    start = attempt(base) if base else replace(sizing.Sizing(), **FIRST)
    return replace(start, **change).check()


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def body(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return text.split("\n", 1)[1].rsplit(".end", 1)[0]


def run(number, corner, bench, folder):
    """{figure: value} of one bench on one attempt at one corner."""
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "integrator.spice"
    schematic.write_text(sizing.schematic_text(attempt(number)))
    printed = spice.run(f"* attempt {number}, {bench}", f'.include "{schematic}"\n{body(bench)}',
                        spice.corners()[corner], folder)
    if bench == "distortion":
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "fft.py")], capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": str(folder)})
        if post.returncode != 0:
            raise spice.SimulationError(post.stderr.strip() or f"fft.py failed in {folder}")
        printed |= spice.figures(post.stdout)
    return {f"{bench}.{name}": value for name, value in printed.items()}


def measure(numbers, corners, folder):
    """{(attempt, corner): ({figure: value}, [reason of each failed run])}."""
    jobs = [(number, corner, bench) for number in numbers for corner in corners
            for bench in ("supply", "ac", "distortion")]

    def one(job):
        number, corner, bench = job
        try:
            return job, run(number, corner, bench, Path(folder) / str(number) / corner / bench)
        except (spice.SimulationError, RuntimeError) as error:
            return job, str(error)

    found = {(number, corner): ({}, []) for number in numbers for corner in corners}
    with ThreadPoolExecutor(WORKERS) as pool:
        for (number, corner, bench), result in pool.map(one, jobs):
            figures, failures = found[(number, corner)]
            if isinstance(result, str):
                failures.append(f"{bench}: {result}")
            else:
                figures.update(result)
    return found


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/attempts.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("--attempt", type=int, action="append", dest="attempts", metavar="N")
    parser.add_argument("--corner", action="append", dest="corners", choices=CORNERS)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "attempts")
    arguments = parser.parse_args(argv)
    try:
        numbers = arguments.attempts or sorted(CHANGES)
        for number in numbers:
            attempt(number)
    except (ValueError, sizing.SizingError) as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1

    found = measure(numbers, arguments.corners or CORNERS, arguments.folder)
    names = [figure.split(".")[1] for figure in FIGURES]
    print(f"{'attempt':>7} {'corner':>6} " + " ".join(f"{name:>16}" for name in names))
    notes = []
    for (number, corner), (figures, failures) in found.items():
        cells = [f"{figures[figure]:>16.4g}" if figure in figures else f"{'none':>16}" for figure in FIGURES]
        print(f"{number:>7} {corner:>6} " + " ".join(cells))
        notes += [f"attempt {number} at {corner}, {failure}" for failure in failures]
        missing = [figure for figure in FIGURES if figure not in figures]
        if missing and not failures:
            notes.append(f"attempt {number} at {corner} printed no {', '.join(missing)}")
    for note in notes:
        print(note, file=sys.stderr)
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
