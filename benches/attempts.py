# =============================================================================
# attempts.py  Sizing attempts of the integrator, rerun on the benches
# =============================================================================
"""Each attempt is a cerloom.sizing variant, rerun on the sign-off benches
through the project's runner, with the THD from fft.py as in sign-off.

The first series is the first revision's, at tt, ss and ff, ending at the
sizing of commit cc4c775. The second is the second revision's, at five
corners with the headroom bench and the supply over mismatch seeds, ending
at today's Sizing() with the gate pull-ups in place of the start sequence,
which came after it (benches/start_attempts.py holds that series). The sweep mode gives the supply and the output
difference against a static differential input at tt.

    build/venv/bin/python benches/attempts.py [--series 1|2] [--attempt N] [--corner NAME] [--samples N]
    build/venv/bin/python benches/attempts.py --sweep [--attempt N]
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cerloom import sizing, spice  # noqa: E402

FIGURES = ("supply.current_ua", "ac.unity_gain_khz", "ac.dc_gain_db", "distortion.thd_db")
HEADROOM = "headroom.margin_mv"
JOBS = 3
SEEDS = 10
SWEEP_NA = (0, 4, 8, 12, 20, 30)


class AttemptError(ValueError):
    pass


# -----------------------------------------------------------------------------
# First series, the first revision
# -----------------------------------------------------------------------------
# Choices that the first revision did not have yet, at the values its
# schematics used. Both series start the block by the gate pull-ups alone, as
# their schematics did before the start sequence. The output mirror's unit follows the mirror unit.
FIRST_FIXED = dict(start="pullups", shift="nmos", output_l=4.0, source_w=2.0, source_l=4.0, follower_sink_w=0.75,
                   follower_sink_l=2.0, copy_source="VREF", sink_l=2.0, vref_diode_l=1.6,
                   bias_switch_w=0.42, cap_units=1, vref_comp_units=1, vref_source_units=2)
FIRST_START = dict(gain_m=4, loop_l=2.0, loop_w13=60.0, loop_w24=120.0, pmos_w=4.0, follower_w=100.0,
                   cap_side=28.0, comp_side=22.0, startup_w=3.0)
FIRST = {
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


# -----------------------------------------------------------------------------
# Second series, the second revision
# -----------------------------------------------------------------------------
def mirror(w, l):
    """Mirror units and output units of w/l um."""
    return dict(pmos_w=w, pmos_l=l, output_w=w, output_l=l)


def gate_sinks(current_na):
    """Sinks N1 and N2 of L = 2 um, ratioed to the reference diode's 40 nA in 30/1."""
    return dict(follower_sink_w=round(current_na / 40 * 30 * 2, 4))


def node_sinks(current_na):
    """Sinks NK of L = 2 um on each integrating node."""
    return dict(startup_w=round(current_na / 40 * 30 * 2, 4))


PMOS_SHIFT_2 = dict(shift="pmos", shift_w=2.0, shift_l=1.0, copy_source="VSS")
PMOS_SHIFT_6 = dict(shift="pmos", shift_w=6.0, shift_l=1.0) | gate_sinks(1.5)
CORE_M12 = dict(gain_m=12, pmos_w=2.25, pmos_l=8.0, output_w=1.125, output_l=4.0, source_w=1.0, source_l=8.0,
                cap_side=36.8)
SECOND = {
    1: ("first 12", {}),
    2: (1, mirror(4.5, 8.0)),
    3: (1, dict(follower_w=150.0)),
    4: (1, gate_sinks(1.5)),
    5: (1, dict(gain_m=4, cap_side=42.5)),
    6: (1, node_sinks(1.9)),
    7: (1, CORE_M12),
    8: (7, node_sinks(1.3)),
    9: (1, PMOS_SHIFT_2),
    10: (7, PMOS_SHIFT_2),
    11: (1, PMOS_SHIFT_6),
    12: (7, PMOS_SHIFT_6),
    13: (14, mirror(6.75, 4.0)),
    14: (11, dict(shift_w=24.0, source_w=1.4, source_l=4.0, vref_diode_l=5.6, sink_l=6.0) | node_sinks(1.9)),
    15: (14, mirror(4.5, 4.0) | dict(output_w=2.25, output_l=2.0) | node_sinks(1.8)),
    16: (15, gate_sinks(2.0) | dict(shift_w=32.0)),
    17: (14, gate_sinks(2.0) | dict(shift_w=32.0)),
    18: (14, mirror(3.4, 4.0)),
    19: (18, dict(cap_side=56.0)),
    20: (19, node_sinks(1.8)),
    21: (18, mirror(4.0, 4.0)),
    22: (18, dict(gain_m=7, cap_side=56.0)),
    23: (22, node_sinks(2.0)),
    24: (29, mirror(4.8, 5.6)),
    25: (29, mirror(6.8, 8.0)),
    26: (29, dict(gain_m=8, cap_side=60.0)),
    27: (29, gate_sinks(1.0) | dict(shift_w=16.0)),
    28: (29, mirror(4.5, 4.0)),
    29: (23, mirror(3.7, 4.0)),
    30: (31, mirror(4.8, 5.6)),
    31: (29, dict(shift_w=48.0)),
    32: (31, dict(bias_switch_w=4.2)),
}

SERIES = {
    1: dict(changes=FIRST, corners=("tt", "ss", "ff"), benches=("supply", "ac", "distortion"), samples=0),
    2: dict(changes=SECOND, corners=("tt", "ss", "ff", "sf", "fs"), benches=("supply", "ac", "distortion", "headroom"),
            samples=SEEDS),
}


def attempt(number, series=2):
    """The Sizing of one attempt of a series."""
    if series not in SERIES:
        raise AttemptError(f"no series {series}; the series are {', '.join(map(str, SERIES))}")
    changes = SERIES[series]["changes"]
    if number not in changes:
        raise AttemptError(f"no attempt {number} in series {series}; its attempts are 1 to {max(changes)}")
    base, change = changes[number]
    if series == 1:
        start = attempt(base, 1) if base else replace(sizing.Sizing(), **FIRST_FIXED, **FIRST_START)
        found = replace(start, **change)
        return replace(found, output_w=found.pmos_w).check()
    if isinstance(base, str):
        start = attempt(int(base.split()[1]), 1)
    else:
        start = attempt(base, 2)
    return replace(start, **change).check()


# -----------------------------------------------------------------------------
# Figures of a series
# -----------------------------------------------------------------------------
def least(values):
    """(key, value) of the smallest of {key: value}; an empty or unreadable map raises."""
    return _pick(values, min)


def greatest(values):
    """(key, value) of the largest of {key: value}; an empty or unreadable map raises."""
    return _pick(values, max)


def _pick(values, choose):
    if not values:
        raise AttemptError("no figure was given")
    bad = [str(key) for key, value in values.items()
           if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)]
    if bad:
        raise AttemptError(f"the figure of {', '.join(bad)} is not a finite number")
    key = choose(values, key=values.get)
    return key, values[key]


def count_over(values, limit):
    """How many of values exceed limit; a value at the limit meets it."""
    if not values:
        raise AttemptError("no sample was given")
    _pick(dict(enumerate(values)), min)
    return sum(1 for value in values if value > limit)


def limits(path=spice.LIMITS):
    """{figure: (min, max)} of the locked rows, None where a row has no bound."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AttemptError(f"{path}: cannot read the rows ({error})") from None
    return {row["figure"]: (row.get("min"), row.get("max")) for row in rows if "figure" in row}


def least_device(log):
    """Device and sign that set the headroom bench's margin, from its log."""
    match = re.search(r"^least margin: (\S+) at sign (-?1)\s*$", log, re.M)
    if not match or match.group(1) == "none":
        raise AttemptError("the headroom run names no least device")
    return f"{match.group(1).upper()}, sign {match.group(2)}"


def summary(figures, bounds):
    """Least margin of each bounded figure over corners: {figure: (corner, margin)}.

    figures maps corner to {figure: value}. A margin is the distance inside
    the nearer bound, negative outside it.
    """
    found = {}
    for figure, (low, high) in bounds.items():
        values = {corner: row[figure] for corner, row in figures.items() if figure in row}
        if not values:
            continue
        margins = {}
        for corner, value in values.items():
            sides = [value - low] if low is not None else []
            sides += [high - value] if high is not None else []
            margins[corner] = min(sides)
        found[figure] = least(margins)
    return found


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def body(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    return text.split("\n", 1)[1].rsplit(".end", 1)[0]


def run(design, corner, bench, folder, seed=None):
    """{figure: value} of one bench on one sizing at one corner, mismatch seed optional."""
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "integrator.spice"
    schematic.write_text(sizing.schematic_text(design))
    deck = SWEEP if bench == "sweep" else body(bench)
    printed = spice.run(f"* attempt, {bench}", f'.include "{schematic}"\n{deck}', spice.project_corners()[corner],
                        folder, seed)
    if bench == "distortion":
        post = subprocess.run([sys.executable, str(ROOT / "benches" / "fft.py")], capture_output=True, text=True,
                              env=os.environ | {"SIGNOFF_DIR": str(folder)})
        if post.returncode != 0:
            raise spice.SimulationError(post.stderr.strip() or f"fft.py failed in {folder}")
        printed |= spice.figures(post.stdout)
    if bench == "headroom":
        printed["least_device"] = least_device((folder / "run.log").read_text())
    return {f"{bench}.{name}": value for name, value in printed.items()}


def measure(jobs, folder, workers=JOBS):
    """{job: {figure: value} or the reason it failed}; a job is (series, number, corner, bench, seed)."""
    def one(job):
        series, number, corner, bench, seed = job
        where = Path(folder) / f"series{series}" / str(number) / corner / (bench if seed is None else f"{bench}_{seed}")
        try:
            return job, run(attempt(number, series), corner, bench, where, seed)
        except (spice.SimulationError, AttemptError, RuntimeError, OSError) as error:
            return job, str(error)

    # Longest runs first
    order = sorted(jobs, key=lambda job: job[3] != "distortion")
    with ThreadPoolExecutor(workers) as pool:
        return dict(pool.map(one, order))


# -----------------------------------------------------------------------------
# Static offset sweep, design review section 9.1
# -----------------------------------------------------------------------------
# The differential input is v(x) in nA, split equally between INP and INN.
SWEEP = """
.param ib = 40n
.csparam ib = {ib}
VDD  vdd  0 {vdd}
VEN  en   0 {vdd}
IB   0 ibias {ib}
VX   x    0 0
BINP 0 inp   I = {ib} + v(x) * 0.5e-9
BINN 0 inn   I = {ib} - v(x) * 0.5e-9
VOP  outp omp 0
VON  outn omn 0
VMP  omp  0 {vdd/2}
VMN  omn  0 {vdd/2}
XDUT vdd 0 en ibias inp inn outp outn integrator
.control
dc VX 0 30 0.5
let supply_na = -i(vdd) * 1e9
let output_na = (i(vop) - i(von)) * 1e9
""" + "".join(f"""meas dc supply_na_{point} find supply_na at={point}
meas dc output_na_{point} find output_na at={point}
""" for point in SWEEP_NA) + ".endc\n"


def sweep_table(figures, points=SWEEP_NA):
    """[(input nA, supply nA, output nA)] of one sweep; a missing point raises."""
    rows = []
    for point in points:
        names = (f"sweep.supply_na_{point}", f"sweep.output_na_{point}")
        missing = [name for name in names if name not in figures]
        if missing:
            raise AttemptError(f"the sweep printed no {', '.join(missing)}")
        rows.append((point, figures[names[0]], figures[names[1]]))
    return rows


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def series_jobs(series, numbers, corners, samples):
    setup = SERIES[series]
    jobs = [(series, number, corner, bench, None) for number in numbers for corner in corners
            for bench in setup["benches"]]
    jobs += [(series, number, "tt", "supply", seed) for number in numbers for seed in range(1, samples + 1)]
    return jobs


def report(series, numbers, corners, samples, found):
    """Print the series' table and summary; return the notes of failed runs."""
    setup = SERIES[series]
    shown = FIGURES + ((HEADROOM,) if "headroom" in setup["benches"] else ())
    names = [figure.split(".")[1] for figure in shown]
    print(f"{'attempt':>7} {'corner':>6} " + " ".join(f"{name:>16}" for name in names)
          + (f" {'least device':>14}" if HEADROOM in shown else ""))
    notes = []
    bounds = {figure: bound for figure, bound in limits().items() if figure in FIGURES}
    for number in numbers:
        rows = {}
        for corner in corners:
            figures = {}
            for bench in setup["benches"]:
                result = found[(series, number, corner, bench, None)]
                if isinstance(result, str):
                    notes.append(f"attempt {number} at {corner}, {bench}: {result}")
                else:
                    figures.update(result)
            rows[corner] = figures
            cells = [f"{figures[figure]:>16.4g}" if figure in figures else f"{'none':>16}" for figure in shown]
            device = f" {figures.get('headroom.least_device', 'none'):>14}" if HEADROOM in shown else ""
            print(f"{number:>7} {corner:>6} " + " ".join(cells) + device)
            missing = [figure for figure in shown if figure not in figures]
            if missing and not any(note.startswith(f"attempt {number} at {corner},") for note in notes):
                notes.append(f"attempt {number} at {corner} printed no {', '.join(missing)}")
        for figure, (corner, margin) in summary(rows, bounds).items():
            print(f"attempt {number}: least margin of {figure} {margin:.2f} at {corner}")
        headroom = {corner: row[HEADROOM] for corner, row in rows.items() if HEADROOM in row}
        if headroom:
            corner, margin = least(headroom)
            print(f"attempt {number}: least {HEADROOM} {margin:.1f} mV at {corner} "
                  f"({rows[corner]['headroom.least_device']})")
        if samples:
            supplies = []
            for seed in range(1, samples + 1):
                result = found[(series, number, "tt", "supply", seed)]
                if isinstance(result, str) or "supply.current_ua" not in result:
                    notes.append(f"attempt {number} at tt, seed {seed}: {result if isinstance(result, str) else 'no supply'}")
                else:
                    supplies.append(result["supply.current_ua"])
            if len(supplies) == samples:
                print(f"attempt {number}: supply over {samples} seeds at tt {min(supplies):.3f} to "
                      f"{max(supplies):.3f} uA, {count_over(supplies, 1.0)} over 1 uA")
    return notes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/attempts.py", description=__doc__.split("\n\n")[0])
    parser.add_argument("--series", type=int, default=2, choices=sorted(SERIES))
    parser.add_argument("--attempt", type=int, action="append", dest="attempts", metavar="N")
    parser.add_argument("--corner", action="append", dest="corners", choices=spice.PROCESSES)
    parser.add_argument("--samples", type=int, metavar="N", help=f"mismatch seeds at tt (series 2: {SEEDS})")
    parser.add_argument("--sweep", action="store_true", help="supply against a static input at tt instead")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at a time (default {JOBS})")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "attempts")
    arguments = parser.parse_args(argv)
    series = arguments.series
    try:
        changes = SERIES[series]["changes"]
        numbers = arguments.attempts or ([1, max(changes)] if arguments.sweep else sorted(changes))
        for number in numbers:
            attempt(number, series)
        corners = arguments.corners or SERIES[series]["corners"]
        unknown = [corner for corner in corners if corner not in SERIES[series]["corners"]]
        if unknown:
            raise AttemptError(f"series {series} is not run at {', '.join(unknown)}")
        samples = SERIES[series]["samples"] if arguments.samples is None else arguments.samples
        if samples < 0 or arguments.jobs < 1:
            raise AttemptError("the samples must be zero or more and the jobs one or more")
    except AttemptError as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1

    if arguments.sweep:
        found = measure([(series, number, "tt", "sweep", None) for number in numbers], arguments.folder,
                        arguments.jobs)
        print(f"{'attempt':>7} {'input_na':>9} {'supply_na':>10} {'output_na':>10}")
        notes = []
        for number in numbers:
            result = found[(series, number, "tt", "sweep", None)]
            try:
                if isinstance(result, str):
                    raise AttemptError(result)
                for point, supply, output in sweep_table(result):
                    print(f"{number:>7} {point:>9} {supply:>10.1f} {output:>10.1f}")
            except AttemptError as error:
                notes.append(f"attempt {number}, sweep: {error}")
    else:
        found = measure(series_jobs(series, numbers, corners, samples), arguments.folder, arguments.jobs)
        notes = report(series, numbers, corners, samples, found)
    for note in notes:
        print(note, file=sys.stderr)
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
