# =============================================================================
# test_attempts.py  Sizing attempts of the integrator
# =============================================================================
import importlib.util
import os
import subprocess
import sys

import pytest

from cerloom import sizing
from conftest import ROOT

SCRIPT = ROOT / "benches" / "attempts.py"
_spec = importlib.util.spec_from_file_location("attempts", SCRIPT)
attempts = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(attempts)


def script(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=env)


def test_last_attempt_is_the_committed_sizing():
    assert attempts.attempt(max(attempts.CHANGES)) == sizing.Sizing()


@pytest.mark.parametrize("number", sorted(attempts.CHANGES))
def test_every_attempt_writes_a_schematic(number):
    assert ".subckt integrator" in sizing.schematic_text(attempts.attempt(number))


@pytest.mark.parametrize("number, changed", [
    (2, {"gain_m": 6, "cap_side": 36.0}),
    (9, {"comp_side": 5.0}),
    (11, {"startup_w": 3.6}),
])
def test_each_attempt_changes_only_its_own_row(number, changed):
    base = attempts.attempt(attempts.CHANGES[number][0])
    after = attempts.attempt(number)
    assert {name: value for name, value in vars(after).items() if value != getattr(base, name)} == changed


@pytest.mark.parametrize("arguments, reason", [
    (["--attempt", "13"], "no attempt 13"),
    (["--attempt", "0"], "no attempt 0"),
    (["--attempt", "six"], "invalid int value"),
    (["--corner", "nokit"], "invalid choice"),
])
def test_unknown_attempt_or_corner_fails(tmp_path, arguments, reason):
    result = script(*arguments, "--folder", tmp_path)
    assert result.returncode != 0
    assert reason in result.stderr


def test_run_that_cannot_start_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = script("--attempt", "12", "--corner", "tt", "--folder", tmp_path, env=env)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
    assert "none" in result.stdout


def test_committed_sizing_prints_every_figure(tmp_path):
    result = script("--attempt", "12", "--corner", "tt", "--folder", tmp_path)
    assert result.returncode == 0, result.stderr
    header, row = result.stdout.splitlines()
    assert header.split() == ["attempt", "corner", "current_ua", "unity_gain_khz", "dc_gain_db", "thd_db"]
    words = row.split()
    assert words[:2] == ["12", "tt"]
    current, unity, gain, thd = map(float, words[2:])
    assert 0 < current <= 1.0 and 60 <= unity <= 140 and gain >= 30 and thd <= -40
