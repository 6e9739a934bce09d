# =============================================================================
# test_attempts.py  Sizing attempts of the integrator
# =============================================================================
import importlib.util
import math
import os
import subprocess
import sys
from dataclasses import replace

import pytest

from cerloom import sizing
from conftest import ROOT

SCRIPT = ROOT / "benches" / "attempts.py"
CASES = ROOT / "tests" / "cases" / "attempts"
_spec = importlib.util.spec_from_file_location("attempts", SCRIPT)
attempts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(attempts)


def script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=env)


def device_lines(text):
    """Device lines ahead of the dummies, which the first series' schematics predate."""
    text = text.split("* dummies that end the layout's islands")[0]
    return [line for line in text.splitlines() if line.startswith("X")]


# -----------------------------------------------------------------------------
# Series
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("number, commit", [(1, "53c4a99"), (6, "88ff8a1"), (12, "cc4c775")])
def test_first_series_writes_the_schematics_it_committed(number, commit):
    committed = device_lines((CASES / f"integrator_{commit}.spice").read_text())
    assert len(committed) == 62
    assert device_lines(sizing.schematic_text(attempts.attempt(number, 1))) == committed


def test_second_series_starts_at_the_first_revision():
    assert attempts.attempt(1, 2) == attempts.attempt(12, 1)


@pytest.mark.xfail(strict=True, reason="after the second series the VREF follower took eight PB units in PF and MD "
                                       "of L = 11.2 um, so the committed sizing no longer equals the series' last")
def test_last_attempt_is_the_committed_sizing_before_the_start_sequence():
    assert attempts.attempt(max(attempts.SECOND), 2) == replace(sizing.Sizing(), start="pullups")


def test_last_attempt_is_the_committed_sizing_with_its_former_vref_follower_and_capacitors():
    former = replace(sizing.Sizing(), start="pullups", vref_source_units=2, vref_diode_l=5.6, cap_units=1,
                     vref_comp_units=1)
    assert attempts.attempt(max(attempts.SECOND), 2) == former


def test_first_series_output_unit_follows_the_mirror_unit():
    for number in attempts.FIRST:
        found = attempts.attempt(number, 1)
        assert (found.output_w, found.output_l) == (found.pmos_w, found.pmos_l)


@pytest.mark.parametrize("series", sorted(attempts.SERIES))
def test_every_attempt_writes_a_schematic(series):
    for number in attempts.SERIES[series]["changes"]:
        assert ".subckt integrator" in sizing.schematic_text(attempts.attempt(number, series))


@pytest.mark.parametrize("series, number, changed", [
    (1, 2, {"gain_m": 6, "cap_side": 36.0}),
    (1, 9, {"comp_side": 5.0}),
    (1, 11, {"startup_w": 3.6}),
    (2, 4, {"follower_sink_w": 2.25}),
    (2, 6, {"startup_w": 2.85}),
    (2, 18, {"pmos_w": 3.4, "output_w": 3.4}),
    (2, 31, {"shift_w": 48.0}),
])
def test_each_attempt_changes_only_its_own_row(series, number, changed):
    base = attempts.SERIES[series]["changes"][number][0]
    before = attempts.attempt(base, series)
    after = attempts.attempt(number, series)
    assert {name: value for name, value in vars(after).items() if value != getattr(before, name)} == changed


def test_sinks_by_current():
    assert attempts.gate_sinks(1.5) == {"follower_sink_w": 2.25}
    assert attempts.node_sinks(1.9) == {"startup_w": 2.85}


def test_unknown_series_or_attempt_raises():
    with pytest.raises(attempts.AttemptError, match="no series 3"):
        attempts.attempt(1, 3)
    with pytest.raises(attempts.AttemptError, match="no attempt 13 in series 1"):
        attempts.attempt(13, 1)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def test_least_and_greatest_in_either_order():
    assert attempts.least({"ss": 31.2, "fs": 31.1}) == ("fs", 31.1)
    assert attempts.least({"fs": 31.1, "ss": 31.2}) == ("fs", 31.1)
    assert attempts.greatest({"ss": -41.4, "ff": -41.5}) == ("ss", -41.4)
    assert attempts.greatest({"ff": -41.5, "ss": -41.4}) == ("ss", -41.4)


@pytest.mark.parametrize("values, reason", [
    ({}, "no figure"),
    ({"tt": math.nan}, "not a finite number"),
    ({"tt": "31.2"}, "not a finite number"),
    ({"tt": None}, "not a finite number"),
])
def test_missing_or_garbled_figures_raise(values, reason):
    with pytest.raises(attempts.AttemptError, match=reason):
        attempts.least(values)


def test_count_over_the_limit():
    assert attempts.count_over([1.0001, 0.9], 1.0) == 1
    assert attempts.count_over([1.0, 0.9], 1.0) == 0
    with pytest.raises(attempts.AttemptError, match="no sample"):
        attempts.count_over([], 1.0)
    with pytest.raises(attempts.AttemptError, match="not a finite number"):
        attempts.count_over([0.9, math.inf], 1.0)


def test_summary_takes_the_nearer_bound_and_the_least_corner():
    bounds = {"ac.unity_gain_khz": (60, 140), "ac.dc_gain_db": (30, None), "distortion.thd_db": (None, -40)}
    figures = {"tt": {"ac.unity_gain_khz": 138.0, "ac.dc_gain_db": 31.6, "distortion.thd_db": -41.6},
               "fs": {"ac.unity_gain_khz": 63.0, "ac.dc_gain_db": 31.4, "distortion.thd_db": -41.4}}
    found = attempts.summary(figures, bounds)
    assert found["ac.unity_gain_khz"] == ("tt", pytest.approx(2.0))
    assert found["ac.dc_gain_db"] == ("fs", pytest.approx(1.4))
    assert found["distortion.thd_db"] == ("fs", pytest.approx(1.4))
    outside = attempts.summary({"ss": {"ac.dc_gain_db": 29.9}}, bounds)
    assert outside["ac.dc_gain_db"] == ("ss", pytest.approx(-0.1))


def test_limits_come_from_the_locked_rows(tmp_path):
    assert attempts.limits()["distortion.thd_db"] == (None, -40)
    assert attempts.limits()["ac.unity_gain_khz"] == (60, 140)
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]\n")
    with pytest.raises(attempts.AttemptError, match="cannot read"):
        attempts.limits(garbled)


def test_least_device_is_read_from_the_log():
    log = "margin_mv = -83.5\nleast margin: p1 at sign -1\n"
    assert attempts.least_device(log) == "P1, sign -1"
    for garbled in ("margin_mv = 1\n", "least margin: none\n", "least margin: p1 at sign\n"):
        with pytest.raises(attempts.AttemptError, match="no least device"):
            attempts.least_device(garbled)


def test_sweep_table_needs_every_point():
    figures = {f"sweep.{name}_{point}": float(point) for point in (0, 4) for name in ("supply_na", "output_na")}
    assert attempts.sweep_table(figures, (0, 4)) == [(0, 0.0, 0.0), (4, 4.0, 4.0)]
    del figures["sweep.output_na_4"]
    with pytest.raises(attempts.AttemptError, match="output_na_4"):
        attempts.sweep_table(figures, (0, 4))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("arguments, reason", [
    (["--series", "1", "--attempt", "13"], "no attempt 13"),
    (["--attempt", "0"], "no attempt 0"),
    (["--attempt", "six"], "invalid int value"),
    (["--corner", "nokit"], "invalid choice"),
    (["--series", "1", "--corner", "sf"], "not run at sf"),
    (["--series", "3"], "invalid choice"),
    (["--samples", "-1"], "zero or more"),
])
def test_unknown_attempt_or_corner_fails(tmp_path, arguments, reason):
    result = script(*arguments, "--folder", tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr


def test_run_that_cannot_start_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = script("--series", "1", "--attempt", "12", "--corner", "tt", "--folder", tmp_path, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert "none" in result.stdout


def test_committed_sizing_prints_every_figure(tmp_path):
    last = max(attempts.SECOND)
    result = script("--attempt", last, "--corner", "tt", "--samples", "2", "--folder", tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split() == ["attempt", "corner", "current_ua", "unity_gain_khz", "dc_gain_db", "thd_db",
                                "margin_mv", "least", "device"]
    words = lines[1].split()
    assert words[:2] == [str(last), "tt"]
    current, unity, gain, thd, margin = map(float, words[2:7])
    assert 0 < current <= 1.0 and 60 <= unity <= 140 and gain >= 30 and thd <= -40
    assert any(line.startswith(f"attempt {last}: supply over 2 seeds at tt") for line in lines)


def test_sweep_prints_every_point(tmp_path):
    result = script("--sweep", "--attempt", max(attempts.SECOND), "--folder", tmp_path)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[1:]]
    assert [int(row[1]) for row in rows] == list(attempts.SWEEP_NA)
    supplies = [float(row[2]) for row in rows]
    assert supplies == sorted(supplies) and supplies[-1] > 1000
