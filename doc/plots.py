#!/usr/bin/env python3
# =============================================================================
# plots.py  Datasheet plots and tables of the integrator
# =============================================================================
import argparse
import csv
import hashlib
import importlib.util
import json
import math
import re
import statistics as stats
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "integrator.toml"
SIGNOFF = ROOT / "build" / "signoff"
GDS = ROOT / "build" / "gds" / "integrator.gds"
DOC = ROOT / "doc"
RECORD = "datasheet_run.json"
COMMAND = "make datasheet"

MAIN = "integrator"
SAMPLES = 40
CORNER = "tt"
PAPER_FILTER_W = 630e-9
PAPER_VDD = 0.8

# Die-level figures: label, bench, printed name, unit, the row that bounds it
DIE_FIGURES = (
    ("Supply current", "supply", "current_ua", "uA", "supply_mismatch"),
    ("Unity-gain frequency", "ac", "unity_gain_khz", "kHz", "unity_gain_frequency"),
    ("DC gain", "ac", "dc_gain_db", "dB", "dc_gain"),
    ("THD", "distortion", "thd_db", "dB", "thd"),
    ("Enable settling", "enable", "settle_us", "us", "enable_settling_mismatch"),
    ("Output offset", "offset", "output_offset_pct", "% of I_b", "output_offset"),
    ("Input-referred offset", "offset", "input_offset_pct", "% of I_b", None),
)
DIE_BENCHES = tuple(dict.fromkeys(bench for _, bench, *_ in DIE_FIGURES))
HISTOGRAMS = ("current_ua", "unity_gain_khz", "output_offset_pct", "settle_us")

ROW_LABELS = {
    "supply_current": "Supply current",
    "unity_gain_frequency": "Unity-gain frequency",
    "dc_gain": "DC gain",
    "thd": "THD",
    "enable_settling": "Enable settling",
    "area": "Area",
    "enable_held": "Enable with the inputs flowing",
    "supply_disabled": "Supply with EN low",
    "crest_headroom": "Crest headroom",
}

_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class DatasheetError(ValueError):
    pass


def _script(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# -----------------------------------------------------------------------------
# Run records
# -----------------------------------------------------------------------------
def _git(*words):
    result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def record(folder, command):
    """Run a sign-off command on a clean tree and leave its command and commit in its folder.

    Sign-off empties the folder at its next run, so the record never outlives
    the run that it names.
    """
    if _git("status", "--porcelain", "--untracked-files=no"):
        raise DatasheetError("the tree holds changes not committed, so no commit would name the run")
    commit = _git("rev-parse", "--short", "HEAD")
    status = subprocess.call(command, cwd=ROOT)
    if _git("rev-parse", "--short", "HEAD") != commit:
        raise DatasheetError(f"HEAD moved from {commit} during the run, so no commit names it")
    if not Path(folder).is_dir():
        raise DatasheetError(f"{folder}: the command left no run folder")
    (Path(folder) / RECORD).write_text(json.dumps({"command": " ".join(command), "commit": commit,
                                                   "exit": status}, indent=1) + "\n")
    return status


def read_record(folder):
    """{command, commit, exit} of a recorded run."""
    path = Path(folder) / RECORD
    try:
        found = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: no readable run record ({error}); run make datasheet-runs") from None
    if not isinstance(found, dict) or not all(isinstance(found.get(key), str) and found[key]
                                              for key in ("command", "commit")):
        raise DatasheetError(f"{path}: the record lacks its command or commit")
    return found


def naming(run):
    return f"{run['command']} at commit {run['commit']}"


# -----------------------------------------------------------------------------
# Figures printed by the runs
# -----------------------------------------------------------------------------
def printed(text, source="log"):
    """{name: value} of the lines 'name = number'; a name given two values fails."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _LINE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        if not _NUMBER.fullmatch(word):
            raise DatasheetError(f"{source} line {number}: {name} is not a number ({word!r})")
        value = float(word)
        if name in found and found[name] != value:
            raise DatasheetError(f"{source} line {number}: {name} printed twice, {found[name]:g} and {value:g}")
        found[name] = value
    return found


def run_figures(folder):
    """Figures of one run folder, from the deck's log and the post script's."""
    folder = Path(folder)
    logs = [folder / "run.log"] + [folder / "post.log"] * (folder / "post.log").exists()
    found = {}
    for log in logs:
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DatasheetError(f"{log}: cannot read ({error})") from None
        found |= printed(text, log)
    return found


def sample_values(folder, bench, name, count=SAMPLES, corner=CORNER):
    """The figure `name` of samples 1 to count of a bench, in sample order."""
    base = Path(folder) / "spec" / bench
    present = sorted(path.name for path in base.glob(f"{corner}_sample_*")) if base.is_dir() else []
    expected = [f"{corner}_sample_{number}" for number in range(1, count + 1)]
    if sorted(expected) != present:
        raise DatasheetError(f"{base}: holds {len(present)} sample runs at {corner}, not samples 1 to {count}")
    values = []
    for sample in expected:
        figures = run_figures(base / sample)
        if name not in figures:
            raise DatasheetError(f"{base / sample}: no line '{name} = number'")
        values.append(figures[name])
    return values


def fallback_samples(folder, bench, count=SAMPLES, corner=CORNER):
    """Sample numbers whose operating point converged only by ngspice's transient fallback."""
    base = Path(folder) / "spec" / bench
    found = []
    for number in range(1, count + 1):
        log = base / f"{corner}_sample_{number}" / "run.log"
        try:
            text = log.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise DatasheetError(f"{log}: cannot read ({error})") from None
        if "Transient op started" in text:
            found.append(number)
    return found


def fallback_words(fallbacks):
    """A sentence naming the samples of each bench whose operating point needed the transient fallback."""
    samples = {}
    for bench, numbers in fallbacks.items():
        for number in numbers:
            samples.setdefault(number, []).append(bench)
    if not samples:
        return "Every sample's operating point converged without ngspice's transient fallback.\n"
    parts = [f"sample {number} in the {_series(benches)} run{'s' * (len(benches) > 1)}"
             for number, benches in sorted(samples.items())]
    return (f"The operating point of {_series(parts)} converged only by ngspice's transient fallback, "
            "so a node of each may float or be unsettled.\n")


def _series(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def summary(values, low=None, high=None):
    """Count, mean, sample sigma, least, greatest and the count outside [low, high]."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise DatasheetError(f"{len(values)} values give no sigma")
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError("a value is not a finite number")
    outside = sum(1 for value in values if (low is not None and value < low) or (high is not None and value > high))
    return {"count": len(values), "mean": stats.fmean(values), "sigma": stats.stdev(values),
            "least": min(values), "greatest": max(values), "outside": outside}


def spec_rows(config=CONFIG):
    """{row name: row table} of a configuration and the files it includes."""
    rows, seen, queue = {}, set(), [Path(config)]
    while queue:
        path = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            table = tomllib.loads(path.read_text())
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: cannot read the configuration ({error})") from None
        include = table.get("include", [])
        queue += [ROOT / name for name in ([include] if isinstance(include, str) else include)]
        for row in table.get("spec", []):
            rows[row["name"]] = row
    return rows


def corner_supply(name, config=CONFIG):
    """VDD of a corner of the configuration."""
    from cerloom import spice

    try:
        return spice.project_corners(config=config)[name].vdd
    except (spice.SimulationError, KeyError) as error:
        raise DatasheetError(f"no corner {name} in {config}: {error}") from None


def read_values(path):
    """{row: [(where, value)]} of sign-off's values.csv."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: the first line is not sign-off's header 'row,where,value,...'")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) < 3 or not _NUMBER.fullmatch(line[2].strip()):
            raise DatasheetError(f"{path} line {number}: not a row, a place and a number: {line}")
        found.setdefault(line[0], []).append((line[1], float(line[2])))
    return found


def row_states(report):
    """{row: met, or missed and whether it stands in signoff/pending} of the spec check in report.json."""
    try:
        items = json.loads(Path(report).read_text())["checks"]["spec"]["items"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: no spec check with its items ({error!r})") from None
    states = {}
    for item in items:
        if not isinstance(item, dict) or "name" not in item or item.get("status") not in ("pass", "fail", "error"):
            raise DatasheetError(f"{report}: a spec item without a name and a pass, fail or error: {item!r}")
        states[item["name"]] = "met" if item["status"] == "pass" else "missed, pending" if "pending" in item \
            else "missed"
    return states


def read_response(path):
    """(frequency, magnitude, phase in degrees) of the ac bench's ac.txt."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0].split() != ["frequency", "magnitude", "phase_deg"]:
        raise DatasheetError(f"{path}: the names line is not 'frequency magnitude phase_deg'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 3 or not all(_NUMBER.fullmatch(word) for word in words):
            raise DatasheetError(f"{path} line {number}: not three numbers: {line.strip()!r}")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two frequencies")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise DatasheetError(f"{path}: the frequency is not positive and rising")
    return data[:, 0], data[:, 1], data[:, 2]


def integrating_region_khz(frequency, magnitude, below=1e5):
    """Greatest |H| f below `below` Hz: the unity gain of the integrating region, in kHz."""
    frequency, magnitude = np.asarray(frequency, dtype=float), np.asarray(magnitude, dtype=float)
    band = frequency < below
    if not np.any(band):
        raise DatasheetError(f"the response holds no frequency below {below:g} Hz")
    return float(np.max(magnitude[band] * frequency[band])) / 1e3


# -----------------------------------------------------------------------------
# Equation 18 on the schematic at tt
# -----------------------------------------------------------------------------
def equation_khz(folder):
    """omega_u / 2 pi of equation 18, with M4's own current and M1's n from the schematic's operating point at tt."""
    from cerloom import devicedata, netlist, sizing

    figures, corner = sizing.loop_operating_point(folder, CORNER)
    n = figures["m1_current"] / (figures["m1_gm"] * sizing.thermal_voltage(corner.temp))
    subcircuit = netlist.parse(sizing.schematic_text(), "integrator")
    gate = devicedata.load(CORNER)["nfet"]["gate_cap_per_um2"]
    omega = sizing.built_unity_gain(subcircuit, figures["m4_current"], n, corner.temp, gate_per_um2=gate)
    cap = sizing.integrating_cap(subcircuit, gate_per_um2=gate)
    return {"khz": omega / (2 * math.pi) / 1e3, "m4_na": figures["m4_current"] * 1e9, "n": n, "cap_pf": cap * 1e12}


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------
def _figure(width=6.0, height=3.6):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt, plt.figure(figsize=(width, height), dpi=110)


def _finish(plt, figure, path, runs):
    words = "Generated by " + COMMAND + " (doc/plots.py) from " + "; ".join(naming(run) for run in runs)
    figure.text(0.01, 0.005, words, fontsize=5.5, ha="left", va="bottom", wrap=True, color="0.3")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    return path


def plot_response(folder, run, path):
    nominal = Path(folder) / "spec" / "ac" / CORNER
    frequency, magnitude, phase = read_response(nominal / "ac.txt")
    crossing = run_figures(nominal)["unity_gain_khz"]
    plt, figure = _figure(6.0, 4.4)
    top, bottom = figure.subplots(2, 1, sharex=True)
    for number in range(1, SAMPLES + 1):
        other = read_response(Path(folder) / "spec" / "ac" / f"{CORNER}_sample_{number}" / "ac.txt")
        top.semilogx(other[0], 20 * np.log10(other[1]), color="0.8", linewidth=0.5)
        bottom.semilogx(other[0], other[2], color="0.8", linewidth=0.5)
    top.semilogx(frequency, 20 * np.log10(magnitude), color="C0")
    bottom.semilogx(frequency, phase, color="C0")
    top.axhline(0, color="0.5", linewidth=0.5)
    top.axvline(crossing * 1e3, color="C3", linestyle="--", linewidth=0.8)
    top.annotate(f"unity gain {crossing:.1f} kHz", (crossing * 1e3, 0), xytext=(6, 8),
                 textcoords="offset points", fontsize=7, color="C3")
    bottom.axvline(crossing * 1e3, color="C3", linestyle="--", linewidth=0.8)
    top.set_ylabel("|i_out / i_in|, dB")
    bottom.set_ylabel("phase, deg")
    bottom.set_xlabel("frequency, Hz")
    top.set_title(f"Differential current gain at {CORNER}, extracted (grey: {SAMPLES} mismatch samples)", fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, which="both", linewidth=0.3)
        axes.tick_params(labelsize=7)
    return _finish(plt, figure, path, [run])


def plot_spectrum(folder, run, path, corners):
    fft = _script("fft", ROOT / "benches" / "fft.py")
    plt, figure = _figure()
    axes = figure.subplots()
    orders = np.arange(2, 10)
    width = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        place = Path(folder) / "spec" / "distortion" / corner
        try:
            amplitudes = fft.spectrum(*fft.read(place / fft.WAVEFORM), highest=9)
        except fft.WaveformError as error:
            raise DatasheetError(f"{place}: {error}") from None
        thd = run_figures(place)["thd_db"]
        levels = 20 * np.log10(np.maximum(amplitudes[2:], 1e-30) / amplitudes[1])
        axes.bar(orders - 0.4 + width * (index + 0.5), levels - (-120), bottom=-120, width=width,
                 label=f"{corner}, THD {thd:.1f} dB")
    axes.axhline(-40, color="C3", linestyle="--", linewidth=0.8)
    axes.set_ylim(-120, 0)
    axes.set_xticks(orders)
    axes.set_xlabel("harmonic of 1 kHz")
    axes.set_ylabel("level, dBc")
    axes.set_title("Harmonics of the output at I_b/2 differential input, extracted", fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, axis="y", linewidth=0.3)
    axes.tick_params(labelsize=7)
    return _finish(plt, figure, path, [run])


def plot_enable(folder, run, path, span_us=400.0):
    settle = _script("settle", ROOT / "benches" / "settle.py")
    place = Path(folder) / "spec" / "enable" / CORNER
    try:
        waveform = settle.read(place / settle.WAVEFORM)
        edge = settle.rise(waveform["time"], waveform["v(en)"])
    except settle.SettleError as error:
        raise DatasheetError(f"{place}: {error}") from None
    figure_us = run_figures(place)["settle_us"]
    time_us = (waveform["time"] - edge) * 1e6
    shown = (time_us > -20) & (time_us < span_us)
    plt, figure = _figure()
    axes = figure.subplots()
    for name, label in (("i(vop)", "OUTP"), ("i(von)", "OUTN")):
        axes.plot(time_us[shown], waveform[name][shown] * 1e9, label=label, linewidth=0.9)
    axes.axvline(figure_us, color="C3", linestyle="--", linewidth=0.8)
    axes.annotate(f"settled within 1 % at {figure_us:.1f} us", (figure_us, 0), xytext=(4, 6),
                  textcoords="offset points", fontsize=7, color="C3")
    level = axes.twinx()
    level.plot(time_us[shown], waveform["v(en)"][shown], color="0.6", linewidth=0.7, label="EN")
    level.set_ylabel("EN, V", fontsize=7)
    level.tick_params(labelsize=7)
    axes.set_xlabel("time after EN, us")
    axes.set_ylabel("output current, nA")
    axes.set_title(f"Output currents after EN rises at {CORNER}, zero differential input, extracted", fontsize=8)
    axes.legend(fontsize=7, loc="center right")
    axes.grid(True, linewidth=0.3)
    axes.tick_params(labelsize=7)
    return _finish(plt, figure, path, [run])


def plot_histograms(samples, limits, runs, path):
    plt, figure = _figure(6.4, 4.8)
    grid = figure.subplots(2, 2)
    labels = {name: (label, unit) for label, _, name, unit, _ in DIE_FIGURES}
    for axes, name in zip(grid.flat, HISTOGRAMS):
        values = samples[name]
        label, unit = labels[name]
        axes.hist(values, bins=12, color="C0", edgecolor="white", linewidth=0.4)
        low, high, statistic = limits[name]
        for bound in (low, high):
            if bound is not None and statistic != "sigma":
                axes.axvline(bound, color="C3", linestyle="--", linewidth=0.8)
        axes.set_title(f"{label}, {len(values)} samples", fontsize=8)
        axes.set_xlabel(unit, fontsize=7)
        axes.tick_params(labelsize=7)
    figure.suptitle(f"Mismatch at {CORNER}, extracted (dashed: the row's limit)", fontsize=8)
    return _finish(plt, figure, path, runs)


def judged(report, gds):
    """Fail unless the GDS is the one that sign-off's run read, by its hash in report.json."""
    try:
        inputs = json.loads(Path(report).read_text())["inputs"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report}: no list of the run's inputs ({error!r})") from None
    gds = Path(gds).resolve()
    key = str(gds.relative_to(ROOT)) if gds.is_relative_to(ROOT) else str(gds)
    if key not in inputs:
        raise DatasheetError(f"{report}: the run did not read {key}")
    try:
        digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    except OSError as error:
        raise DatasheetError(f"{gds}: cannot read the GDS ({error})") from None
    if digest != inputs[key]:
        raise DatasheetError(f"{key} was drawn again after the run that {report} records; run make datasheet-runs")


def plot_layout(gds, run, path, size=600):
    layout_png = _script("layout_png", DOC / "layout_png.py")
    drawn = Path(path).with_suffix(".raw.png")
    layout_png.render(gds, drawn, size, size)
    plt, figure = _figure(5.0, 5.4)
    axes = figure.subplots()
    axes.imshow(plt.imread(str(drawn)))
    axes.set_axis_off()
    axes.set_title("The integrator as drawn, build/gds/integrator.gds", fontsize=8)
    drawn.unlink()
    return _finish(plt, figure, path, [run])


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def _limit(row):
    low, high = row.get("min"), row.get("max")
    text = f"{_number(low)} to {_number(high)}" if low is not None and high is not None \
        else f"≥ {_number(low)}" if low is not None else f"≤ {_number(high)}"
    return ("σ " if row.get("statistic") == "sigma" else "") + text


def _number(value):
    text = f"{value:,.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
    return text.replace("-", "−")


def _share(value, reference):
    """value against reference, as a signed percentage."""
    return f"{(value / reference - 1) * 100:+.1f} %".replace("-", "−")


def _part(name, text):
    """A generated table between markers that the datasheet's include directives name."""
    return f".. begin {name}\n\n{text}\n.. end {name}\n"


def _list_table(columns, lines):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [columns, *lines]:
        text += [f"   * - {line[0]}"] + [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"


def corner_table(values, rows, corners, states):
    """Each row of the specification at each corner, from values.csv and report.json of the main run."""
    lines = []
    for name, row in rows.items():
        if row.get("samples") or name not in values:
            continue
        found = dict(values[name])
        cells = [_number(found[corner]) if corner in found else "" for corner in corners]
        if name == "area":
            cells = [_number(values[name][0][1])] + [""] * (len(corners) - 1)
        if name not in states:
            raise DatasheetError(f"sign-off's report gives no state of the row {name}")
        lines.append([f"{ROW_LABELS.get(name, name)}, {row.get('unit', '')}", *cells,
                      _limit(row) + " (stretch)" * bool(row.get("stretch")), states[name]])
    return _list_table(["Row", *corners, "Limit", "State"], lines)


def die_table(found, rows):
    lines = []
    for label, _, name, unit, row_name in DIE_FIGURES:
        figures = found[name]
        row = rows.get(row_name) if row_name else None
        if row is None:
            limit, over = "none", "n/a"
        elif row.get("statistic") == "sigma":
            limit = _limit(row)
            over = "σ over" if figures["sigma"] > row["max"] else "σ within"
        else:
            limit, over = _limit(row), str(figures["outside"])
        lines.append([f"{label}, {unit}", _number(figures["mean"]), _number(figures["sigma"]),
                      _number(figures["least"]), _number(figures["greatest"]), str(figures["count"]), limit, over])
    return _list_table(["Figure", "Mean", "σ", "Least", "Greatest", "Samples", "Limit", "Outside the limit"], lines)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def generate(signoff=SIGNOFF, out=DOC, gds=GDS, equation=True):
    """Every PNG and the generated tables; returns the paths written."""
    signoff, out = Path(signoff), Path(out)
    try:
        return _generate(signoff, out, gds, equation)
    finally:
        for left in out.glob(".plots.*"):
            shutil.rmtree(left, ignore_errors=True)


def _generate(signoff, out, gds, equation):
    main = signoff / MAIN
    runs = {"main": read_record(main)}
    for bench in DIE_BENCHES:
        runs[bench] = read_record(signoff / f"{MAIN}.sim.{bench}")
    judged(main / "report.json", gds)
    rows = spec_rows()

    # Die-level figures
    found, samples = {}, {}
    for _, bench, name, _, row_name in DIE_FIGURES:
        samples[name] = sample_values(signoff / f"{MAIN}.sim.{bench}", bench, name)
        row = rows.get(row_name, {}) if row_name else {}
        bounded = row.get("statistic") != "sigma"
        found[name] = summary(samples[name], row.get("min") if bounded else None, row.get("max") if bounded else None)
    fallbacks = {bench: fallback_samples(signoff / f"{MAIN}.sim.{bench}", bench) for bench in DIE_BENCHES}
    limits = {name: (rows[row_name].get("min"), rows[row_name].get("max"), rows[row_name].get("statistic"))
              for _, _, name, _, row_name in DIE_FIGURES if row_name}

    # Corner figures
    values = read_values(main / "spec" / "values.csv")
    corners = [corner for corner in ("tt", "ss", "ff", "sf", "fs")
               if any(where == corner for pairs in values.values() for where, _ in pairs)]
    if not corners:
        raise DatasheetError(f"{main / 'spec' / 'values.csv'} names no corner")

    # Every file is drawn aside first, so a run that fails midway leaves the committed set whole.
    draft = Path(tempfile.mkdtemp(prefix=".plots.", dir=out))
    written = [
        plot_response(signoff / f"{MAIN}.sim.ac", runs["ac"], draft / "integrator_ac.png"),
        plot_spectrum(main, runs["main"], draft / "integrator_thd.png", corners),
        plot_enable(main, runs["main"], draft / "integrator_enable.png"),
        plot_histograms(samples, limits, [runs[bench] for bench in ("supply", "ac", "offset", "enable")],
                        draft / "integrator_mismatch.png"),
        plot_layout(gds, runs["main"], draft / "integrator_layout.png"),
    ]

    # Tables
    ac_nominal = signoff / f"{MAIN}.sim.ac" / "spec" / "ac" / CORNER
    response = read_response(ac_nominal / "ac.txt")
    crossing = run_figures(ac_nominal)["unity_gain_khz"]
    region = integrating_region_khz(response[0], response[1])
    supply = dict(values["supply_current"]).get(CORNER)
    if supply is None:
        raise DatasheetError(f"{main / 'spec' / 'values.csv'} gives no supply_current at {CORNER}")
    vdd = corner_supply(CORNER)
    main_run = f"``{runs['main']['command']}`` at commit ``{runs['main']['commit']}``"
    die_runs = ", ".join(f"``{runs[bench]['command']}``" for bench in DIE_BENCHES)
    commits = sorted({runs[bench]["commit"] for bench in DIE_BENCHES})
    parts = [f".. Generated by {COMMAND} (doc/plots.py) from the recorded sign-off runs; "
             "edit the generator, not this file.\n",
             _part("corners", f"Figures from {main_run}.\n\n"
                   + corner_table(values, rows, corners, row_states(main / "report.json"))),
             _part("die", f"Figures from {die_runs} at commit ``{'``, ``'.join(commits)}``.\n\n"
                   + die_table(found, rows) + "\n" + fallback_words(fallbacks))]
    if equation:
        predicted = equation_khz(ROOT / "build" / "datasheet" / "equation")
        parts.append(_part("equation", _list_table(["Figure", "Value, kHz", "Equation against it", "Source"], [
            ["Equation 18, with M4's own current and M1's n", f"{predicted['khz']:.1f}", "",
             f"schematic at {CORNER}, M4 at {predicted['m4_na']:.1f} nA, n = {predicted['n']:.3f}, "
             f"C = {predicted['cap_pf']:.2f} pF"],
            ["Unity-gain crossing", f"{crossing:.1f}", _share(predicted["khz"], crossing),
             f"extracted block at {CORNER}, ``{runs['ac']['command']}`` at commit ``{runs['ac']['commit']}``"],
            ["Integrating region, greatest \\|H\\| f below 100 kHz", f"{region:.1f}", _share(predicted["khz"], region),
             "the same run's ``ac.txt``"]])))
    paper_nw = PAPER_FILTER_W * 1e9
    block_nw, die_nw = supply * vdd * 1e3, found["current_ua"]["mean"] * vdd * 1e3
    at_rest = f"{CORNER}, zero differential input"
    parts.append(_part("paper", _list_table(["Filter", "Supply, V", "Power, nW", "Against the paper", "Source"], [
        ["Low-pass filter of the paper", f"{PAPER_VDD:g}", f"{paper_nw:.0f}", "",
         "measured on the 0.18 um prototype (Section 6)"],
        [f"This block at {at_rest}", f"{vdd:g}", f"{block_nw:.0f}", _share(block_nw, paper_nw),
         f"supply row at {CORNER}, {main_run}"],
        [f"This block, mean of {found['current_ua']['count']} mismatch samples at {at_rest}", f"{vdd:g}",
         f"{die_nw:.0f}", _share(die_nw, paper_nw), f"``{runs['supply']['command']}`` at commit "
         f"``{runs['supply']['commit']}``"]])))
    tables = draft / "integrator_figures.inc"
    tables.write_text("\n".join(parts))

    placed = []
    for path in written + [tables]:
        placed.append(out / path.name)
        path.replace(placed[-1])
    draft.rmdir()
    return placed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the integrator's datasheet plots and tables from sign-off's runs.")
    commands = parser.add_subparsers(dest="action")
    recorder = commands.add_parser("record", help="run a sign-off command and record its command and commit")
    recorder.add_argument("folder", type=Path, help="the run folder that the command writes")
    recorder.add_argument("command", nargs=argparse.REMAINDER)
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="folder of the sign-off runs")
    parser.add_argument("--out", type=Path, default=DOC, help="folder for the PNGs and tables")
    parser.add_argument("--gds", type=Path, default=GDS)
    args = parser.parse_args(argv)
    try:
        if args.action == "record":
            command = args.command[1:] if args.command[:1] == ["--"] else args.command
            if not command:
                raise DatasheetError("record needs a command")
            status = record(args.folder, command)
            print(f"recorded {args.folder / RECORD} (exit {status})")
            return 0
        for path in generate(args.signoff, args.out, args.gds):
            print(path)
    except DatasheetError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
